// Tail reference mirror: IREF in, VBN out; no logic, so a black box for netlisting.
(* blackbox *)
module ubx_bias (IREF, VBN);
  inout IREF;
  inout VBN;
endmodule
