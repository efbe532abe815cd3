// ---------------------------------------------------------------------------
// railpairs_pair.v  --  one dual-rail pair with unequal pin loads
// ---------------------------------------------------------------------------
// Pin loads from railpairs_typ.lib: A_T 5 + 4 = 9 fF, A_F 3 fF.
module rail_block (A_T, A_F, Y, Z, VDD, VSS);
  input  A_T, A_F;
  output Y, Z;
  inout  VDD, VSS;

  hdr_and2_1 load_t (.A(A_T), .B(A_T), .Y(Y));
  hdr_inv_1  load_f (.A(A_F), .Y(Z));
  hdr_tap_1  tap ();
endmodule
