`timescale 1ns/1ps
// SARF tri-state routing buffer, drive 4: Z = A when TE_B = 0, high impedance when TE_B = 1
module sarf_tbuf_4 (A, TE_B, Z);
  input  A;
  input  TE_B;
  output Z;
  bufif0 (Z, A, TE_B);
  specify
    (A => Z) = (0.1, 0.1);
    (TE_B => Z) = (0.1, 0.1, 0.1, 0.1, 0.1, 0.1);
  endspecify
endmodule
