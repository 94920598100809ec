// CML to CMOS converter, Y = A, from a complementary pair to one rail-to-rail output.
module ubx_cml2cmos (A, A_N, Y);
  input A, A_N;
  output Y;

  assign Y = A;
endmodule
