* ---------------------------------------------------------------------------
* hdr_tielo_1.spice  --  HV tie to logic 0
* ---------------------------------------------------------------------------
.subckt hdr_tielo_1 Y VDD VSS
MN_ZERO Y ONE VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MP_ONE ONE Y VDD VDD sg13_hv_pmos w=1.33u l=0.45u
.ends hdr_tielo_1
