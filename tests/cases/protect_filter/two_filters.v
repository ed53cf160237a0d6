// two filters in a small clock tree, for tests/test_protect_filter.py
module two_filters (CLK, CKO);
  input CLK;
  output [3:0] CKO;

  wire ck_root, ck_a, ck_b;

  cleat_clkbuf_2 root (.A(CLK), .X(ck_root));
  cleat_clkfilt_2 filter_a (.CLK(ck_root), .X(ck_a));
  cleat_clkfilt_2 filter_b (.CLK(ck_root), .X(ck_b));
  cleat_clkbuf_2 leaf0 (.A(ck_a), .X(CKO[0]));
  cleat_clkbuf_2 leaf1 (.A(ck_a), .X(CKO[1]));
  cleat_buf_4 leaf2 (.A(ck_b), .X(CKO[2]));
  cleat_inv_1 leaf3 (.A(ck_b), .Y(CKO[3]));
endmodule
