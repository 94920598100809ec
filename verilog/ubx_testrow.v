// Test row of every row cell: TOUT toggles on each falling edge of TIN.
module ubx_testrow (TIN, TOUT, IREF);
  input TIN, IREF;
  output reg TOUT;

  // The loop of two latches powers up in either state, so TOUT starts unknown.
  always @(negedge TIN)
    TOUT <= ~TOUT;
endmodule
