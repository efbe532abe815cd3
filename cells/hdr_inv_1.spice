* ---------------------------------------------------------------------------
* hdr_inv_1.spice  --  HV inverter
* ---------------------------------------------------------------------------
.subckt hdr_inv_1 A Y VDD VSS
MN Y A VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MP Y A VDD VDD sg13_hv_pmos w=1.33u l=0.45u
.ends hdr_inv_1
