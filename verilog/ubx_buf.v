// CML buffer, Y = A, on a complementary pair.
module ubx_buf (A, A_N, Y, Y_N);
  input A, A_N;
  output Y, Y_N;

  assign Y = A;
  assign Y_N = A_N;
endmodule
