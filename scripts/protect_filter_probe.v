// the SET filter between clock buffers, and a data path with a fanout of sixteen (protect_filter_probe.sh)

module protect_probe (CLK, D, CKO, Q);
  input CLK;
  input D;
  output [5:0] CKO;
  output [15:0] Q;

  wire ck_root, ck_filt;
  wire d1, d2, d3, d4;

  // clock through the filter
  cleat_clkbuf_2 ck_root_buf (.A(CLK), .X(ck_root));
  cleat_clkfilt_2 ck_filter (.CLK(ck_root), .X(ck_filt));
  cleat_clkbuf_2 ck_leaf0 (.A(ck_filt), .X(CKO[0]));
  cleat_clkbuf_2 ck_leaf1 (.A(ck_filt), .X(CKO[1]));
  cleat_clkbuf_2 ck_leaf2 (.A(ck_filt), .X(CKO[2]));
  cleat_clkbuf_2 ck_leaf3 (.A(ck_filt), .X(CKO[3]));
  cleat_buf_4 ck_leaf4 (.A(ck_filt), .X(CKO[4]));
  cleat_buf_4 ck_leaf5 (.A(ck_filt), .X(CKO[5]));

  // data path with a wide fanout at its end
  cleat_inv_1 d_inv0 (.A(D), .Y(d1));
  cleat_buf_4 d_buf0 (.A(d1), .X(d2));
  cleat_buf_4 d_buf1 (.A(d2), .X(d3));
  cleat_inv_1 d_inv1 (.A(d3), .Y(d4));
  cleat_inv_1 q_inv0 (.A(d4), .Y(Q[0]));
  cleat_inv_1 q_inv1 (.A(d4), .Y(Q[1]));
  cleat_inv_1 q_inv2 (.A(d4), .Y(Q[2]));
  cleat_inv_1 q_inv3 (.A(d4), .Y(Q[3]));
  cleat_inv_1 q_inv4 (.A(d4), .Y(Q[4]));
  cleat_inv_1 q_inv5 (.A(d4), .Y(Q[5]));
  cleat_inv_1 q_inv6 (.A(d4), .Y(Q[6]));
  cleat_inv_1 q_inv7 (.A(d4), .Y(Q[7]));
  cleat_inv_1 q_inv8 (.A(d4), .Y(Q[8]));
  cleat_inv_1 q_inv9 (.A(d4), .Y(Q[9]));
  cleat_inv_1 q_inv10 (.A(d4), .Y(Q[10]));
  cleat_inv_1 q_inv11 (.A(d4), .Y(Q[11]));
  cleat_inv_1 q_inv12 (.A(d4), .Y(Q[12]));
  cleat_inv_1 q_inv13 (.A(d4), .Y(Q[13]));
  cleat_inv_1 q_inv14 (.A(d4), .Y(Q[14]));
  cleat_inv_1 q_inv15 (.A(d4), .Y(Q[15]));
endmodule
