* ---------------------------------------------------------------------------
* hdr_rsnor_1.spice  --  NOR RS latch with two-inverter output buffers
* ---------------------------------------------------------------------------
.subckt hdr_rsnor_1 S R Q QN VDD VSS
* set NOR, QNI = !(S | QI)
MN_SET QNI S VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MN_SETFB QNI QI VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MP_SET P_SET S VDD VDD sg13_hv_pmos w=1.33u l=0.45u
MP_SETFB QNI QI P_SET VDD sg13_hv_pmos w=1.33u l=0.45u
* reset NOR, QI = !(R | QNI)
MN_RESET QI R VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MN_RESETFB QI QNI VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MP_RESET P_RESET R VDD VDD sg13_hv_pmos w=1.33u l=0.45u
MP_RESETFB QI QNI P_RESET VDD sg13_hv_pmos w=1.33u l=0.45u
* Q buffer
* Each output is taken through two inverters from the inner node of its
* own sense. With one inverter, the rising output followed the faster
* falling node and Q and QN were both above VDD / 2 for 270 ps.
MP_QB QB QI VDD VDD sg13_hv_pmos w=1.33u l=0.45u
MN_QB QB QI VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MP_Q Q QB VDD VDD sg13_hv_pmos w=1.33u l=0.45u
MN_Q Q QB VSS VSS sg13_hv_nmos w=1.33u l=0.45u
* QN buffer
MP_QNB QNB QNI VDD VDD sg13_hv_pmos w=1.33u l=0.45u
MN_QNB QNB QNI VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MP_QN QN QNB VDD VDD sg13_hv_pmos w=1.33u l=0.45u
MN_QN QN QNB VSS VSS sg13_hv_nmos w=1.33u l=0.45u
.ends hdr_rsnor_1
