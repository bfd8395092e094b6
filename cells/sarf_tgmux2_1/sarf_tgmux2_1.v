// sarf_tgmux2_1 - transmission-gate 2:1 routing mux with restoring output
// X = S ? A1 : A0.  S and SN come from a configuration bit (Q, QN) and are
// complementary; the model follows S (SN only selects in the circuit).
`timescale 1ns/1ps
module sarf_tgmux2_1 (A0, A1, S, SN, X);
  input  A0;
  input  A1;
  input  S;
  input  SN;
  output X;

  assign X = S ? A1 : A0;

  specify
    (A0 => X) = (0.1, 0.1);
    (A1 => X) = (0.1, 0.1);
    (S  => X) = (0.1, 0.1);
    (SN => X) = (0.1, 0.1);
  endspecify
endmodule
