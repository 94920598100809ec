// Level-shifting CML clock driver, Y = A, on a complementary pair.
module ubx_ckdrv (A, A_N, Y, Y_N);
  input A, A_N;
  output Y, Y_N;

  assign Y = A;
  assign Y_N = A_N;
endmodule
