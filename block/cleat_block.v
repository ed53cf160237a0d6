// cleat_block: a small structural block that uses every logic cell of the library, for the
// OpenROAD flow scripts (SYNTH_NETLIST_FILES: no synthesis). Taps and fillers are the
// flow's; each new cell adds instances here. Supplies are joined by the flow's global_connect.
//
//   CLK   -> clock tree of cleat_clkbuf_2, a root, two branches and four leaves -> CKO[3:0];
//            the second branch reaches its leaves through the SET filter cleat_clkfilt_2
//   A[i]  -> three cleat_inv_1 -> cleat_buf_4 -> four cleat_inv_1 -> Y[4i+3:4i], i = 0..3
//   B     -> chain of four cleat_buf_4 across the block -> two cleat_inv_1 -> Z[1:0],
//            and cleat_buf_2 -> four cleat_inv_1 -> V[3:0]
//   D     -> tapered driver cleat_inv_1, _2, _4, _8 -> eight cleat_inv_2 -> W[7:0]
//   cleat_tie -> HI[1:0], LO[1:0]

module cleat_block (CLK, A, B, D, CKO, Y, Z, V, W, HI, LO);
  input CLK;
  input [3:0] A;
  input B;
  input D;
  output [3:0] CKO;
  output [15:0] Y;
  output [1:0] Z;
  output [3:0] V;
  output [7:0] W;
  output [1:0] HI;
  output [1:0] LO;

  wire ck_root, ck_b0, ck_b1, ck_b1f;
  wire [3:0] a1, a2, a3, af;
  wire b1, b2, b3, b4, bv;
  wire d1, d2, d4, d8;

  // clock tree
  cleat_clkbuf_2 ck0 (.A(CLK), .X(ck_root));
  cleat_clkbuf_2 ck1_0 (.A(ck_root), .X(ck_b0));
  cleat_clkbuf_2 ck1_1 (.A(ck_root), .X(ck_b1));
  cleat_clkfilt_2 ck1_1f (.CLK(ck_b1), .X(ck_b1f));
  cleat_clkbuf_2 ck2_0 (.A(ck_b0), .X(CKO[0]));
  cleat_clkbuf_2 ck2_1 (.A(ck_b0), .X(CKO[1]));
  cleat_clkbuf_2 ck2_2 (.A(ck_b1f), .X(CKO[2]));
  cleat_clkbuf_2 ck2_3 (.A(ck_b1f), .X(CKO[3]));

  // inverter chains, each ending in a drive-4 buffer with a fanout of four
  cleat_inv_1 a0_i1 (.A(A[0]), .Y(a1[0]));
  cleat_inv_1 a0_i2 (.A(a1[0]), .Y(a2[0]));
  cleat_inv_1 a0_i3 (.A(a2[0]), .Y(a3[0]));
  cleat_buf_4 a0_b (.A(a3[0]), .X(af[0]));
  cleat_inv_1 a0_f0 (.A(af[0]), .Y(Y[0]));
  cleat_inv_1 a0_f1 (.A(af[0]), .Y(Y[1]));
  cleat_inv_1 a0_f2 (.A(af[0]), .Y(Y[2]));
  cleat_inv_1 a0_f3 (.A(af[0]), .Y(Y[3]));

  cleat_inv_1 a1_i1 (.A(A[1]), .Y(a1[1]));
  cleat_inv_1 a1_i2 (.A(a1[1]), .Y(a2[1]));
  cleat_inv_1 a1_i3 (.A(a2[1]), .Y(a3[1]));
  cleat_buf_4 a1_b (.A(a3[1]), .X(af[1]));
  cleat_inv_1 a1_f0 (.A(af[1]), .Y(Y[4]));
  cleat_inv_1 a1_f1 (.A(af[1]), .Y(Y[5]));
  cleat_inv_1 a1_f2 (.A(af[1]), .Y(Y[6]));
  cleat_inv_1 a1_f3 (.A(af[1]), .Y(Y[7]));

  cleat_inv_1 a2_i1 (.A(A[2]), .Y(a1[2]));
  cleat_inv_1 a2_i2 (.A(a1[2]), .Y(a2[2]));
  cleat_inv_1 a2_i3 (.A(a2[2]), .Y(a3[2]));
  cleat_buf_4 a2_b (.A(a3[2]), .X(af[2]));
  cleat_inv_1 a2_f0 (.A(af[2]), .Y(Y[8]));
  cleat_inv_1 a2_f1 (.A(af[2]), .Y(Y[9]));
  cleat_inv_1 a2_f2 (.A(af[2]), .Y(Y[10]));
  cleat_inv_1 a2_f3 (.A(af[2]), .Y(Y[11]));

  cleat_inv_1 a3_i1 (.A(A[3]), .Y(a1[3]));
  cleat_inv_1 a3_i2 (.A(a1[3]), .Y(a2[3]));
  cleat_inv_1 a3_i3 (.A(a2[3]), .Y(a3[3]));
  cleat_buf_4 a3_b (.A(a3[3]), .X(af[3]));
  cleat_inv_1 a3_f0 (.A(af[3]), .Y(Y[12]));
  cleat_inv_1 a3_f1 (.A(af[3]), .Y(Y[13]));
  cleat_inv_1 a3_f2 (.A(af[3]), .Y(Y[14]));
  cleat_inv_1 a3_f3 (.A(af[3]), .Y(Y[15]));

  // a buffer chain, which placement stretches across the block
  cleat_buf_4 b_1 (.A(B), .X(b1));
  cleat_buf_4 b_2 (.A(b1), .X(b2));
  cleat_buf_4 b_3 (.A(b2), .X(b3));
  cleat_buf_4 b_4 (.A(b3), .X(b4));
  cleat_inv_1 b_z0 (.A(b4), .Y(Z[0]));
  cleat_inv_1 b_z1 (.A(b4), .Y(Z[1]));

  // a drive-2 buffer on a net of four loads
  cleat_buf_2 b_v (.A(b4), .X(bv));
  cleat_inv_1 b_v0 (.A(bv), .Y(V[0]));
  cleat_inv_1 b_v1 (.A(bv), .Y(V[1]));
  cleat_inv_1 b_v2 (.A(bv), .Y(V[2]));
  cleat_inv_1 b_v3 (.A(bv), .Y(V[3]));

  // a tapered driver, each stage twice the one before, into eight drive-2 loads
  cleat_inv_1 d_1 (.A(D), .Y(d1));
  cleat_inv_2 d_2 (.A(d1), .Y(d2));
  cleat_inv_4 d_4 (.A(d2), .Y(d4));
  cleat_inv_8 d_8 (.A(d4), .Y(d8));
  cleat_inv_2 d_w0 (.A(d8), .Y(W[0]));
  cleat_inv_2 d_w1 (.A(d8), .Y(W[1]));
  cleat_inv_2 d_w2 (.A(d8), .Y(W[2]));
  cleat_inv_2 d_w3 (.A(d8), .Y(W[3]));
  cleat_inv_2 d_w4 (.A(d8), .Y(W[4]));
  cleat_inv_2 d_w5 (.A(d8), .Y(W[5]));
  cleat_inv_2 d_w6 (.A(d8), .Y(W[6]));
  cleat_inv_2 d_w7 (.A(d8), .Y(W[7]));

  // constant outputs
  cleat_tie tie_0 (.HI(HI[0]), .LO(LO[0]));
  cleat_tie tie_1 (.HI(HI[1]), .LO(LO[1]));
endmodule
