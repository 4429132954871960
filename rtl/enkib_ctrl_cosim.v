// Vector wrapper of the controller for ngspice's d_cosim, which reorders separate ports.
`timescale 1ns / 1ps
module enkib_ctrl_cosim (
  input  wire [2:0]  inputs,   // {cmp, rst_n, clk}
  output wire [16:0] outputs   // {rotate, chop, enable, lock, code}
);

  enkib_ctrl controller (
    .clk    (inputs[0]),
    .rst_n  (inputs[1]),
    .cmp    (inputs[2]),
    .code   (outputs[8:0]),
    .lock   (outputs[9]),
    .enable (outputs[10]),
    .chop   (outputs[11]),
    .rotate (outputs[16:12])
  );

  // Under d_cosim every flip-flop starts at 0 and an asynchronous reset acts only on an edge, so the synchroniser
  // would sit at 0 and the state flip-flops would miss the reset until the first clock. Starting it released lets
  // the reset pin's first fall reach every flip-flop at power-on, where silicon holds them by the level.
  initial controller.reset_sync = 2'b11;

endmodule
