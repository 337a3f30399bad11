// d_cosim wrapper for the converter benches, vectors listed MSB first in the deck

`timescale 1ns / 1ps

// The output vector stays at 32 bits or fewer, because ngspice 45's Icarus bridge stalls
// on a wider one as soon as one of its low bits is high, and a second instance cannot
// carry the rest: Icarus runs one simulation a process ("This VVP simulation has already
// run and can not be reused"). DOUT is therefore left out. A bench reads each code at the
// end of cycle 13 from the N array's controls, which hold bits 9 to 1, and from the
// comparator, which holds bit 0, just before DVALID rises.
module sar_logic_cosim (
    input  logic [3:0]  to_logic,
    output logic [30:0] from_logic
);

  logic [9:0] dout;

  sar_logic register (
      .clk      (to_logic[3]),
      .rst_n    (to_logic[2]),
      .cal      (to_logic[1]),
      .comp     (to_logic[0]),
      .sample   (from_logic[30]),
      .comp_clk (from_logic[29]),
      .cal_short(from_logic[28]),
      .trim_half(from_logic[27]),
      .dvalid   (from_logic[26]),
      .trim     (from_logic[25:20]),
      .dp       (from_logic[19:10]),
      .dn       (from_logic[9:0]),
      .dout     (dout)
  );

endmodule
