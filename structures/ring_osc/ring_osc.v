// Test structure A: routing ring oscillators (issue 6).
// Three rings of N hops, each hop a routing mux followed by an enabled
// tri-state buffer, closed through a NAND2 whose other input is the ring's
// enable (EN = 0 parks the ring with every node at a rail):
//   ring_tg4: sarf_tgmux4_1 + sarf_tbuf_2   (mux path A0, selects tied as config bits)
//   ring_tg2: sarf_tgmux2_1 + sarf_tbuf_2
//   ring_kit: sg13g2_mux4_1 + sg13g2_ebufn_2 (the kit reference, built the same way)
// The NAND output feeds hop 0 and, through a sg13g2_buf_1, a divide-by-16
// ripple counter of sg13g2_dfrbp_1 (reset by rst_n) whose last stage is the
// ring's output port: a ring near 100-300 MHz comes out at 6-20 MHz, which
// an IO pad carries into a probe or counter.
module ring_osc (en_tg4, en_tg2, en_kit, rst_n, out_tg4, out_tg2, out_kit);
  input  en_tg4, en_tg2, en_kit, rst_n;
  output out_tg4, out_tg2, out_kit;
  ring_tg4 #(.N(16)) u_tg4 (.en(en_tg4), .rst_n(rst_n), .out(out_tg4));
  ring_tg2 #(.N(16)) u_tg2 (.en(en_tg2), .rst_n(rst_n), .out(out_tg2));
  ring_kit #(.N(16)) u_kit (.en(en_kit), .rst_n(rst_n), .out(out_kit));
endmodule

// Closing gate, tap buffer and divider, shared by the three rings.
module ring_close (en, last, first, rst_n, out);
  input en, last, rst_n;
  output first, out;
  wire tap;
  wire [3:0] q, qn;
  sg13g2_nand2_1 close (.A(en), .B(last), .Y(first));
  sg13g2_buf_1   tapbuf (.A(first), .X(tap));
  sg13g2_dfrbp_1 div0 (.CLK(tap),  .D(qn[0]), .RESET_B(rst_n), .Q(q[0]), .Q_N(qn[0]));
  sg13g2_dfrbp_1 div1 (.CLK(qn[0]), .D(qn[1]), .RESET_B(rst_n), .Q(q[1]), .Q_N(qn[1]));
  sg13g2_dfrbp_1 div2 (.CLK(qn[1]), .D(qn[2]), .RESET_B(rst_n), .Q(q[2]), .Q_N(qn[2]));
  sg13g2_dfrbp_1 div3 (.CLK(qn[2]), .D(qn[3]), .RESET_B(rst_n), .Q(q[3]), .Q_N(qn[3]));
  assign out = q[3];
endmodule

module ring_tg4 (en, rst_n, out);
  parameter N = 16;
  input en, rst_n;
  output out;
  wire [N:0] r;
  wire [N-1:0] m;
  genvar i;
  generate for (i = 0; i < N; i = i + 1) begin : hop
    sarf_tgmux4_1 mux (.A0(r[i]), .A1(1'b0), .A2(1'b0), .A3(1'b0),
                       .S0(1'b0), .S0N(1'b1), .S1(1'b0), .S1N(1'b1), .X(m[i]));
    sarf_tbuf_2 buf_ (.A(m[i]), .TE_B(1'b0), .Z(r[i+1]));
  end endgenerate
  ring_close c (.en(en), .last(r[N]), .first(r[0]), .rst_n(rst_n), .out(out));
endmodule

module ring_tg2 (en, rst_n, out);
  parameter N = 16;
  input en, rst_n;
  output out;
  wire [N:0] r;
  wire [N-1:0] m;
  genvar i;
  generate for (i = 0; i < N; i = i + 1) begin : hop
    sarf_tgmux2_1 mux (.A0(r[i]), .A1(1'b0), .S(1'b0), .SN(1'b1), .X(m[i]));
    sarf_tbuf_2 buf_ (.A(m[i]), .TE_B(1'b0), .Z(r[i+1]));
  end endgenerate
  ring_close c (.en(en), .last(r[N]), .first(r[0]), .rst_n(rst_n), .out(out));
endmodule

module ring_kit (en, rst_n, out);
  parameter N = 16;
  input en, rst_n;
  output out;
  wire [N:0] r;
  wire [N-1:0] m;
  genvar i;
  generate for (i = 0; i < N; i = i + 1) begin : hop
    sg13g2_mux4_1 mux (.A0(r[i]), .A1(1'b0), .A2(1'b0), .A3(1'b0), .S0(1'b0), .S1(1'b0), .X(m[i]));
    sg13g2_ebufn_2 buf_ (.A(m[i]), .TE_B(1'b0), .Z(r[i+1]));
  end endgenerate
  ring_close c (.en(en), .last(r[N]), .first(r[0]), .rst_n(rst_n), .out(out));
endmodule
