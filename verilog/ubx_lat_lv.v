// Low-voltage CML latch, transparent while CK is high, on complementary pairs.
module ubx_lat_lv (D, D_N, CK, CK_N, Q, Q_N);
  input D, D_N, CK, CK_N;
  output reg Q;
  output Q_N;

  always @*
    if (CK)
      Q = D;

  assign Q_N = ~Q;
endmodule
