* ---------------------------------------------------------------------------
* hdr_rep_1.spice  --  gRS dual-rail repeater with buffered rails
* ---------------------------------------------------------------------------
.subckt hdr_rep_1 A_T A_F Q_T Q_F VDD VSS
* set and reset
MN_SET F A_T VSS VSS sg13_hv_nmos w=1.33u l=0.45u
MN_RESET T A_F VSS VSS sg13_hv_nmos w=1.33u l=0.45u
* keeper inverters
* The keeper PMOS stays at the canvas minimum of 0.76u, because it sets the
* write trip point and the critical charge of the high node.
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
.ends hdr_rep_1
