// The model alone: a held 10 mV difference, then the plates shorted, each followed by decisions at two trim codes

`timescale 1ns / 1ps

module model_short_tb;

  real vinp = 0.905;
  real vinn = 0.895;
  logic sample = 1'b0;
  logic comp_clk = 1'b1;
  logic cal_short = 1'b0;
  logic trim_half = 1'b0;
  logic [5:0] trim = 6'd32;
  logic [9:0] dp = 10'b10_0000_0000;
  logic [9:0] dn = 10'b10_0000_0000;
  logic comp;

  sar_adc_model core (
      .vinp     (vinp),
      .vinn     (vinn),
      .sample   (sample),
      .comp_clk (comp_clk),
      .cal_short(cal_short),
      .trim     (trim),
      .trim_half(trim_half),
      .dp       (dp),
      .dn       (dn),
      .comp     (comp)
  );

  task automatic decide(input string label, input logic [5:0] code);
    trim = code;
    #10 comp_clk = 1'b0;
    #20 $display("%s trim %0d comp %b", label, code, comp);
    comp_clk = 1'b1;
  endtask

  initial begin
    #10 sample = 1'b1;
    #200 sample = 1'b0;
    decide("held", 31);
    decide("held", 33);

    #10 cal_short = 1'b1;
    #250 cal_short = 1'b0;
    decide("shorted", 31);
    decide("shorted", 33);
    $finish;
  end

endmodule
