// sarf_cgret_2 - latch-based integrated clock gate with a retention-control
// output (GCLK drive 2, RETB drive 1).  A latch, transparent while CLK is low, holds GATE:
// GCLK = CLK & L, RETB = L.  RETB is 1 while the gated clock runs and 0 while
// GATE is low and the clock is parked low, enabling the retention loop of
// the TSPC flops fed by GCLK.
`timescale 1ns/1ps
module sarf_cgret_2 (CLK, GATE, GCLK, RETB);
  input  CLK;
  input  GATE;
  output GCLK;
  output RETB;
  reg    L;
  reg    notifier;

  always @(CLK or GATE) if (!CLK) L = GATE;
  always @(notifier) L = 1'bx;

  assign GCLK = CLK & L;
  assign RETB = L;

  specify
    (CLK => GCLK) = (0.1, 0.1);
    (GATE => RETB) = (0.1, 0.1);
    (negedge CLK => (RETB +: GATE)) = (0.1, 0.1);
    $setup(GATE, posedge CLK, 0.1, notifier);
    $hold(posedge CLK, GATE, 0.05, notifier);
  endspecify
endmodule
