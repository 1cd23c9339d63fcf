// Single-vector wrapper of sar_logic for the mixed-signal simulator.

`timescale 1ns / 1ps

module sar_cosim (
  input  logic [2:0]  inputs,   // {clk, rst_n, comp}
  output logic [29:0] outputs   // {ctrl, valid, code}
);

  sar_logic core (
    .clk   (inputs[2]),
    .rst_n (inputs[1]),
    .comp  (inputs[0]),
    .ctrl  (outputs[29:11]),
    .code  (outputs[9:0]),
    .valid (outputs[10])
  );

endmodule
