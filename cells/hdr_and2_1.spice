* ---------------------------------------------------------------------------
* hdr_and2_1.spice  --  HV AND2, NAND2 and output inverter
* ---------------------------------------------------------------------------
.subckt hdr_and2_1 A B Y VDD VSS
* NAND2, YB = !(A & B)
MN_A YB A N_MID VSS sg13_hv_nmos w=1.33u l=0.45u
MN_B N_MID B VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MP_A YB A VDD VDD sg13_hv_pmos w=1.33u l=0.45u
MP_B YB B VDD VDD sg13_hv_pmos w=1.33u l=0.45u
* output inverter
MN_Y Y YB VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MP_Y Y YB VDD VDD sg13_hv_pmos w=1.33u l=0.45u
.ends hdr_and2_1
