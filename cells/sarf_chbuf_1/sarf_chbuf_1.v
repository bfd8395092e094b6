`timescale 1ns/1ps
// SARF chain buffer, drive 1: X = A
module sarf_chbuf_1 (A, X);
  input  A;
  output X;
  buf (X, A);
  specify
    (A => X) = (0.1, 0.1);
  endspecify
endmodule
