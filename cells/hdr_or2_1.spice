* ---------------------------------------------------------------------------
* hdr_or2_1.spice  --  HV OR2, NOR2 and output inverter
* ---------------------------------------------------------------------------
.subckt hdr_or2_1 A B Y VDD VSS
* NOR2, YB = !(A | B)
MN_A YB A VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MN_B YB B VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MP_A YB A P_MID VDD sg13_hv_pmos w=1.33u l=0.45u
MP_B P_MID B VDD VDD sg13_hv_pmos w=1.33u l=0.45u
* output inverter
MN_Y Y YB VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MP_Y Y YB VDD VDD sg13_hv_pmos w=1.33u l=0.45u
.ends hdr_or2_1
