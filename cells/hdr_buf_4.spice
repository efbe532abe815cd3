* ---------------------------------------------------------------------------
* hdr_buf_4.spice  --  HV buffer, drive 4
* ---------------------------------------------------------------------------
.subckt hdr_buf_4 A Y VDD VSS
* input inverter
MN_AN AN A VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MP_AN AN A VDD VDD sg13_hv_pmos w=1.33u l=0.45u
* output inverter, four fingers
MN_Y0 Y AN VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MN_Y1 Y AN VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MN_Y2 Y AN VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MN_Y3 Y AN VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MP_Y0 Y AN VDD VDD sg13_hv_pmos w=1.33u l=0.45u
MP_Y1 Y AN VDD VDD sg13_hv_pmos w=1.33u l=0.45u
MP_Y2 Y AN VDD VDD sg13_hv_pmos w=1.33u l=0.45u
MP_Y3 Y AN VDD VDD sg13_hv_pmos w=1.33u l=0.45u
.ends hdr_buf_4
