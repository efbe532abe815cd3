* ---------------------------------------------------------------------------
* s2dr_inverter_only.spice  --  converter made of one inverter, Y_T = A
* ---------------------------------------------------------------------------
.subckt hdr_s2dr_1 A Y_T Y_F VDD VSS
* the true rail is the input itself
RT A Y_T 1
* the false rail is one inverter of it
XN_F Y_F A VSS VSS sg13_hv_nmos w=1.33u l=0.45u
XP_F Y_F A VDD VDD sg13_hv_pmos w=1.33u l=0.45u
.ends hdr_s2dr_1
