// d_cosim wrapper with DVALID added to a full 32-bit output vector

`timescale 1ns / 1ps

module sar_logic_cosim (
    input  logic [3:0]  to_logic,
    output logic [32:0] from_logic
);

  logic       cal_short;
  logic [5:0] trim;
  logic       trim_half;

  sar_logic register (
      .clk      (to_logic[3]),
      .rst_n    (to_logic[2]),
      .cal      (to_logic[1]),
      .comp     (to_logic[0]),
      .sample   (from_logic[32]),
      .comp_clk (from_logic[31]),
      .cal_short(cal_short),
      .dp       (from_logic[30:21]),
      .dn       (from_logic[20:11]),
      .dout     (from_logic[10:1]),
      .dvalid   (from_logic[0]),
      .trim     (trim),
      .trim_half(trim_half)
  );

endmodule
