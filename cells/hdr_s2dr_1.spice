* ---------------------------------------------------------------------------
* hdr_s2dr_1.spice  --  single-rail to dual-rail converter, Y_T = A, Y_F = !A
* ---------------------------------------------------------------------------
.subckt hdr_s2dr_1 A Y_T Y_F VDD VSS
* input inverter, AN = !A, the latch's reset
MN_AN AN A VSS VSS sg13_hv_nmos w=1.25u l=0.45u
MP_AN AN A VDD VDD sg13_hv_pmos w=1.25u l=0.45u
* set NOR, QNI = !(A | QI)
* On a rising A, A and AN are both high for an inverter delay, so QI and
* QNI are both low. On a falling A both are low and the latch holds until
* AN rises, so QNI rises only after QI has fallen.
MN_SET QNI A VSS VSS sg13_hv_nmos w=1.25u l=0.45u
MN_SETFB QNI QI VSS VSS sg13_hv_nmos w=1.25u l=0.45u
MP_SET P_SET A VDD VDD sg13_hv_pmos w=1.25u l=0.45u
MP_SETFB QNI QI P_SET VDD sg13_hv_pmos w=1.25u l=0.45u
* reset NOR, QI = !(AN | QNI)
* In each PMOS stack the input that moves last sits at the output node:
* QI on the set side, AN on the reset side.
MN_RESET QI AN VSS VSS sg13_hv_nmos w=1.25u l=0.45u
MN_RESETFB QI QNI VSS VSS sg13_hv_nmos w=1.25u l=0.45u
MP_RESETFB P_RESET QNI VDD VDD sg13_hv_pmos w=1.25u l=0.45u
MP_RESET QI AN P_RESET VDD sg13_hv_pmos w=1.25u l=0.45u
* Y_T buffer, two inverters from QI
MP_QB QB QI VDD VDD sg13_hv_pmos w=1.25u l=0.45u
MN_QB QB QI VSS VSS sg13_hv_nmos w=1.25u l=0.45u
MP_YT Y_T QB VDD VDD sg13_hv_pmos w=1.25u l=0.45u
MN_YT Y_T QB VSS VSS sg13_hv_nmos w=1.25u l=0.45u
* Y_F buffer, two inverters from QNI
MP_QNB QNB QNI VDD VDD sg13_hv_pmos w=1.25u l=0.45u
MN_QNB QNB QNI VSS VSS sg13_hv_nmos w=1.25u l=0.45u
MP_YF Y_F QNB VDD VDD sg13_hv_pmos w=1.25u l=0.45u
MN_YF Y_F QNB VSS VSS sg13_hv_nmos w=1.25u l=0.45u
.ends hdr_s2dr_1
