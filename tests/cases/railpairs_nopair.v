// ---------------------------------------------------------------------------
// railpairs_nopair.v  --  a true rail with no false rail beside it
// ---------------------------------------------------------------------------
module rail_block (A_T, B, Y, Z, VDD, VSS);
  input  A_T, B;
  output Y, Z;
  inout  VDD, VSS;

  hdr_and2_1 load_t (.A(A_T), .B(B), .Y(Y));
  hdr_inv_1  load_b (.A(B), .Y(Z));
endmodule
