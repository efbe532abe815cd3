* ---------------------------------------------------------------------------
* hdr_cdr_1.spice  --  gRS dual-rail C-element with buffered rails
* ---------------------------------------------------------------------------
.subckt hdr_cdr_1 A_T A_F B_T B_F Q_T Q_F VDD VSS
* set stack
MN_SET_A F A_T N_SET VSS sg13_hv_nmos w=1.33u l=0.45u
MN_SET_B N_SET B_T VSS VSS sg13_hv_nmos w=1.33u l=0.45u
* reset stack
MN_RESET_A T A_F N_RESET VSS sg13_hv_nmos w=1.33u l=0.45u
MN_RESET_B N_RESET B_F VSS VSS sg13_hv_nmos w=1.33u l=0.45u
* keeper inverters
* The keeper PMOS sits at the canvas minimum, which must be 0.76u: it sets
* both the write trip point and the critical charge of the high node.
MP_KEEPT T F VDD VDD sg13_hv_pmos w=0.76u l=0.45u
MN_KEEPT T F VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MP_KEEPF F T VDD VDD sg13_hv_pmos w=0.76u l=0.45u
MN_KEEPF F T VSS VSS sg13_hv_nmos w=1.33u l=0.45u
* true rail buffer
MP_TB TB T VDD VDD sg13_hv_pmos w=1.33u l=0.45u
MN_TB TB T VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MP_QT Q_T TB VDD VDD sg13_hv_pmos w=1.33u l=0.45u
MN_QT Q_T TB VSS VSS sg13_hv_nmos w=1.33u l=0.45u
* false rail buffer
MP_FB FB F VDD VDD sg13_hv_pmos w=1.33u l=0.45u
MN_FB FB F VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MP_QF Q_F FB VDD VDD sg13_hv_pmos w=1.33u l=0.45u
MN_QF Q_F FB VSS VSS sg13_hv_nmos w=1.33u l=0.45u
.ends hdr_cdr_1
