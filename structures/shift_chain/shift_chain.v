// Test structure B: configuration shift chains (issue 6).
// A 64-stage chain of sarf_cfgbit_1, clocked through one sarf_cgret_1 (GCLK
// to every CLK, RETB to every RETB, both distributed by the flow: CTS builds
// the GCLK tree, repair_design buffers RETB), with a sarf_chbuf_1 on the data
// between 8-stage segments (a tile boundary in a fabric), beside an equal
// 64-stage chain of sg13g2_dfrbp_1 on its own clock.  tap_* is the output of
// stage 8 (the first 8-stage segment), so_* the end of each chain.
module shift_chain (clk_s, gate_s, si_s, tap_s, so_s, clk_k, rst_n, si_k, tap_k, so_k);
  input  clk_s, gate_s, si_s, clk_k, rst_n, si_k;
  output tap_s, so_s, tap_k, so_k;

  // SARF chain
  wire gclk, retb;
  wire [63:0] qs;
  wire [64:0] ds;
  sarf_cgret_1 cg (.CLK(clk_s), .GATE(gate_s), .GCLK(gclk), .RETB(retb));
  assign ds[0] = si_s;
  genvar i;
  generate for (i = 0; i < 64; i = i + 1) begin : s
    sarf_cfgbit_1 bit_ (.D(ds[i]), .CLK(gclk), .RETB(retb), .Q(qs[i]), .QN());
    if (i % 8 == 7 && i != 63) begin : seg
      sarf_chbuf_1 cb (.A(qs[i]), .X(ds[i+1]));
    end else begin : nb
      assign ds[i+1] = qs[i];
    end
  end endgenerate
  assign tap_s = qs[7];
  assign so_s  = qs[63];

  // kit chain
  wire [64:0] qk;
  assign qk[0] = si_k;
  generate for (i = 0; i < 64; i = i + 1) begin : k
    sg13g2_dfrbp_1 ff (.CLK(clk_k), .D(qk[i]), .RESET_B(rst_n), .Q(qk[i+1]), .Q_N());
  end endgenerate
  assign tap_k = qk[8];
  assign so_k  = qk[64];
endmodule
