* ---------------------------------------------------------------------------
* hdr_buf_1.spice  --  HV buffer, drive 1
* ---------------------------------------------------------------------------
.subckt hdr_buf_1 A Y VDD VSS
* input inverter
MN_AN AN A VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MP_AN AN A VDD VDD sg13_hv_pmos w=0.76u l=0.45u
* output inverter
MN_Y Y AN VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MP_Y Y AN VDD VDD sg13_hv_pmos w=1.33u l=0.45u
.ends hdr_buf_1
