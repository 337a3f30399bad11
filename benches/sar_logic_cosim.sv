// d_cosim wrapper for the converter benches, vectors listed MSB first in the deck

`timescale 1ns / 1ps

// The output vector stays at 32 bits because ngspice 45's Icarus bridge stalls
// on a wider one as soon as one of its low bits is high. DVALID is left out, so
// benches read DOUT in cycle 15, where it has been stable since cycle 14.
module sar_logic_cosim (
    input  logic [2:0]  to_logic,
    output logic [31:0] from_logic
);

  logic dvalid;

  sar_logic register (
      .clk     (to_logic[2]),
      .rst_n   (to_logic[1]),
      .comp    (to_logic[0]),
      .sample  (from_logic[31]),
      .comp_clk(from_logic[30]),
      .dp      (from_logic[29:20]),
      .dn      (from_logic[19:10]),
      .dout    (from_logic[9:0]),
      .dvalid  (dvalid)
  );

endmodule
