* hdr_slice holding a cell that no netlist defines
.subckt hdr_slice Ri_T Ri_F Ai_T Ai_F RST_T RST_F Ro_T Ro_F Ao_T Ao_F VDD VSS
Xlatch Ri_T Ri_F Ro_T Ro_F VDD VSS hdr_nand9_1
.ends hdr_slice
