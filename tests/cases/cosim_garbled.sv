// d_cosim wrapper cut short in its port list

`timescale 1ns / 1ps

module sar_logic_cosim_trim (
    input  logic [3:0] to_logic,
    output logic [8:
