// sarf_tspc_1 - true single-phase-clock D flip-flop (Yuan-Svensson, 11 T)
// Q takes D at the rising edge of CLK.
`timescale 1ns/1ps
module sarf_tspc_1 (D, CLK, Q);
  input  D;
  input  CLK;
  output Q;
  reg    Q;
  reg    notifier;

  always @(posedge CLK) Q <= D;
  always @(notifier) Q <= 1'bx;

  specify
    (posedge CLK => (Q +: D)) = (0.1, 0.1);
    $setup(D, posedge CLK, 0.1, notifier);
    $hold(posedge CLK, D, 0.05, notifier);
  endspecify
endmodule
