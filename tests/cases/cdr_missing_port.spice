* ---------------------------------------------------------------------------
* cdr_missing_port.spice  --  deliberate test case, hdr_cdr_1 without VSS port
* ---------------------------------------------------------------------------
* The VSS port is left out on purpose, so the subckt has seven ports.
.subckt hdr_cdr_1 A_T A_F B_T B_F Q_T Q_F VDD
* set stack
XN_SET_A F A_T N_SET VSS sg13_hv_nmos w=1.33u l=0.45u
XN_SET_B N_SET B_T VSS VSS sg13_hv_nmos w=1.33u l=0.45u
* reset stack
XN_RESET_A T A_F N_RESET VSS sg13_hv_nmos w=1.33u l=0.45u
XN_RESET_B N_RESET B_F VSS VSS sg13_hv_nmos w=1.33u l=0.45u
* keeper inverters
XP_KEEPT T F VDD VDD sg13_hv_pmos w=0.76u l=0.45u
XN_KEEPT T F VSS VSS sg13_hv_nmos w=1.33u l=0.45u
XP_KEEPF F T VDD VDD sg13_hv_pmos w=0.76u l=0.45u
XN_KEEPF F T VSS VSS sg13_hv_nmos w=1.33u l=0.45u
* true rail buffer
XP_TB TB T VDD VDD sg13_hv_pmos w=1.33u l=0.45u
XN_TB TB T VSS VSS sg13_hv_nmos w=1.33u l=0.45u
XP_QT Q_T TB VDD VDD sg13_hv_pmos w=1.33u l=0.45u
XN_QT Q_T TB VSS VSS sg13_hv_nmos w=1.33u l=0.45u
* false rail buffer
XP_FB FB F VDD VDD sg13_hv_pmos w=1.33u l=0.45u
XN_FB FB F VSS VSS sg13_hv_nmos w=1.33u l=0.45u
XP_QF Q_F FB VDD VDD sg13_hv_pmos w=1.33u l=0.45u
XN_QF Q_F FB VSS VSS sg13_hv_nmos w=1.33u l=0.45u
.ends hdr_cdr_1
