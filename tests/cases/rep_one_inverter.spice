* ---------------------------------------------------------------------------
* rep_one_inverter.spice  --  gRS repeater with one inverter per rail
* ---------------------------------------------------------------------------
.subckt hdr_rep_1 A_T A_F Q_T Q_F VDD VSS
* set and reset
XN_SET F A_T VSS VSS sg13_hv_nmos w=1.33u l=0.45u
XN_RESET T A_F VSS VSS sg13_hv_nmos w=1.33u l=0.45u
* keeper inverters
XP_KEEPT T F VDD VDD sg13_hv_pmos w=0.76u l=0.45u
XN_KEEPT T F VSS VSS sg13_hv_nmos w=1.33u l=0.45u
XP_KEEPF F T VDD VDD sg13_hv_pmos w=0.76u l=0.45u
XN_KEEPF F T VSS VSS sg13_hv_nmos w=1.33u l=0.45u
* each rail from the opposite storage node
XP_QT Q_T F VDD VDD sg13_hv_pmos w=1.33u l=0.45u
XN_QT Q_T F VSS VSS sg13_hv_nmos w=1.33u l=0.45u
XP_QF Q_F T VDD VDD sg13_hv_pmos w=1.33u l=0.45u
XN_QF Q_F T VSS VSS sg13_hv_nmos w=1.33u l=0.45u
.ends hdr_rep_1
