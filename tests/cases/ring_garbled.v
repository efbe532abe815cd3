// gate-level slice with a connection that is no .PIN(NET)
module hdr_slice (Ri_T, Ri_F, Ai_T, Ai_F, RST_T, RST_F, Ro_T, Ro_F, Ao_T, Ao_F, VDD, VSS);
  input  Ri_T, Ri_F, Ai_T, Ai_F, RST_T, RST_F;
  output Ro_T, Ro_F, Ao_T, Ao_F;
  inout  VDD, VSS;
  hdr_and2_1  set_Ro_t1_and2 (.A(Ao_F), .B csc0_T, .Y(set_Ro_t1));
endmodule
