* ---------------------------------------------------------------------------
* rsnor_one_inverter.spice  --  NOR RS latch with one inverter per output
* ---------------------------------------------------------------------------
.subckt hdr_rsnor_1 S R Q QN VDD VSS
* QI = NOR(R, QNI)
XN_QI_R QI R VSS VSS sg13_hv_nmos w=1.33u l=0.45u
XN_QI_N QI QNI VSS VSS sg13_hv_nmos w=1.33u l=0.45u
XP_QI_R P1 R VDD VDD sg13_hv_pmos w=1.33u l=0.45u
XP_QI_N QI QNI P1 VDD sg13_hv_pmos w=1.33u l=0.45u
* QNI = NOR(S, QI)
XN_QNI_S QNI S VSS VSS sg13_hv_nmos w=1.33u l=0.45u
XN_QNI_Q QNI QI VSS VSS sg13_hv_nmos w=1.33u l=0.45u
XP_QNI_S P2 S VDD VDD sg13_hv_pmos w=1.33u l=0.45u
XP_QNI_Q QNI QI P2 VDD sg13_hv_pmos w=1.33u l=0.45u
* each output from the opposite inner node
XP_Q Q QNI VDD VDD sg13_hv_pmos w=1.33u l=0.45u
XN_Q Q QNI VSS VSS sg13_hv_nmos w=1.33u l=0.45u
XP_QN QN QI VDD VDD sg13_hv_pmos w=1.33u l=0.45u
XN_QN QN QI VSS VSS sg13_hv_nmos w=1.33u l=0.45u
.ends hdr_rsnor_1
