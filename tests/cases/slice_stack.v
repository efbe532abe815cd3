// Test case of the slice abstract, written for tests/test_slice.py: two
// slices stacked at the 11.76 um pitch, the handshake of the lower one wired
// to the upper one, reset shared.
module slice_stack (Ri_T, Ri_F, Ao_T, Ao_F, Ro_T, Ro_F, Ai_T, Ai_F, RST_T, RST_F, VDD, VSS);
  input  Ri_T, Ri_F, Ai_T, Ai_F, RST_T, RST_F;
  output Ro_T, Ro_F, Ao_T, Ao_F;
  inout  VDD, VSS;
  wire   mid_r_T, mid_r_F, mid_a_T, mid_a_F;

  hdr_slice lower (.Ri_T(Ri_T), .Ri_F(Ri_F), .Ai_T(mid_a_T), .Ai_F(mid_a_F), .RST_T(RST_T), .RST_F(RST_F),
                   .Ro_T(mid_r_T), .Ro_F(mid_r_F), .Ao_T(Ao_T), .Ao_F(Ao_F), .VDD(VDD), .VSS(VSS));
  hdr_slice upper (.Ri_T(mid_r_T), .Ri_F(mid_r_F), .Ai_T(Ai_T), .Ai_F(Ai_F), .RST_T(RST_T), .RST_F(RST_F),
                   .Ro_T(Ro_T), .Ro_F(Ro_F), .Ao_T(mid_a_T), .Ao_F(mid_a_F), .VDD(VDD), .VSS(VSS));
endmodule
