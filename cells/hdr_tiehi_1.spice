* ---------------------------------------------------------------------------
* hdr_tiehi_1.spice  --  HV tie to logic 1
* ---------------------------------------------------------------------------
.subckt hdr_tiehi_1 Y VDD VSS
MN_ZERO ZERO Y VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MP_ONE Y ZERO VDD VDD sg13_hv_pmos w=1.33u l=0.45u
.ends hdr_tiehi_1
