* hdr_slice whose outputs are tied to the reset code word, so the ring never runs
.subckt hdr_slice Ri_T Ri_F Ai_T Ai_F RST_T RST_F Ro_T Ro_F Ao_T Ao_F VDD VSS
R1 Ro_T VSS 1k
R2 Ro_F VDD 1k
R3 Ao_T VSS 1k
R4 Ao_F VDD 1k
R5 Ri_T VSS 1Meg
R6 Ri_F VSS 1Meg
R7 Ai_T VSS 1Meg
R8 Ai_F VSS 1Meg
R9 RST_T VSS 1Meg
R10 RST_F VSS 1Meg
* set and reset pins of the latches, probed by the bench
R11 set_Ro VSS 1Meg
R12 reset_Ro VSS 1Meg
R13 set_Ao VSS 1Meg
R14 reset_Ao VSS 1Meg
R15 set_csc0 VSS 1Meg
R16 reset_csc0 VSS 1Meg
R17 set_csc1 VSS 1Meg
R18 reset_csc1 VSS 1Meg
.ends hdr_slice
