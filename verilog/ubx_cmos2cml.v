// CMOS to CML converter, Y = A, from one rail-to-rail input to a complementary pair.
module ubx_cmos2cml (A, Y, Y_N);
  input A;
  output Y, Y_N;

  assign Y = A;
  assign Y_N = ~A;
endmodule
