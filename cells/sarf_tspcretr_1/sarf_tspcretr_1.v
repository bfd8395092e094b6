// sarf_tspcretr_1 : retention TSPC flip-flop with asynchronous active-low reset.
// Q takes D at the rising edge of CLK; Q = 0 while RESET_B = 0.
// RETB = 1: normal operation (keeper off).  RETB = 0: retention mode, to be used
// with CLK parked low; the state is held by an internal keeper loop.  RETB does not
// change the logic function, so it only appears in a timing check.
`timescale 1ns/1ps
`celldefine
module sarf_tspcretr_1 (D, CLK, RETB, RESET_B, Q);
  input  D, CLK, RETB, RESET_B;
  output Q;
  reg    Q;
  reg    notifier;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else          Q <= D;

  specify
    (posedge CLK => (Q +: D)) = (0.17, 0.17);
    (negedge RESET_B => (Q +: 1'b0)) = (0.14, 0.14);
    $setup(D, posedge CLK, 0.10, notifier);
    $hold(posedge CLK, D, 0.05, notifier);
    $setup(RETB, posedge CLK, 0.10, notifier);
    $hold(posedge CLK, RETB, 0.05, notifier);
    $recovery(posedge RESET_B, posedge CLK, 0.10, notifier);
    $removal(posedge RESET_B, posedge CLK, 0.05, notifier);
  endspecify
endmodule
`endcelldefine
