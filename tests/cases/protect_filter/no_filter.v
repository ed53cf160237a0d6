// no filter at all, for tests/test_protect_filter.py
module no_filter (A, Y);
  input A;
  output Y;

  wire a1;

  cleat_inv_1 first (.A(A), .Y(a1));
  cleat_buf_4 second (.A(a1), .X(Y));
endmodule
