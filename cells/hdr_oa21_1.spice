* ---------------------------------------------------------------------------
* hdr_oa21_1.spice  --  HV OR-AND, OAI21 and output inverter
* ---------------------------------------------------------------------------
.subckt hdr_oa21_1 A1 A2 B Y VDD VSS
* OAI21, YB = !((A1 | A2) & B)
MN_B YB B N_MID VSS sg13_hv_nmos w=1.33u l=0.45u
MN_A1 N_MID A1 VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MN_A2 N_MID A2 VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MP_B YB B VDD VDD sg13_hv_pmos w=1.33u l=0.45u
MP_A1 YB A1 P_MID VDD sg13_hv_pmos w=1.33u l=0.45u
MP_A2 P_MID A2 VDD VDD sg13_hv_pmos w=1.33u l=0.45u
* output inverter
MN_Y Y YB VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MP_Y Y YB VDD VDD sg13_hv_pmos w=1.33u l=0.45u
.ends hdr_oa21_1
