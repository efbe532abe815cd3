* ---------------------------------------------------------------------------
* cdr_unbuffered.spice  --  gRS C-element with outputs on the storage nodes
* ---------------------------------------------------------------------------
.subckt hdr_cdr_1 A_T A_F B_T B_F Q_T Q_F VDD VSS
* set stack
XN_SET_A Q_F A_T N_SET VSS sg13_hv_nmos w=1.33u l=0.45u
XN_SET_B N_SET B_T VSS VSS sg13_hv_nmos w=1.33u l=0.45u
* reset stack
XN_RESET_A Q_T A_F N_RESET VSS sg13_hv_nmos w=1.33u l=0.45u
XN_RESET_B N_RESET B_F VSS VSS sg13_hv_nmos w=1.33u l=0.45u
* keeper inverters
XP_KEEPT Q_T Q_F VDD VDD sg13_hv_pmos w=0.76u l=0.45u
XN_KEEPT Q_T Q_F VSS VSS sg13_hv_nmos w=1.33u l=0.45u
XP_KEEPF Q_F Q_T VDD VDD sg13_hv_pmos w=0.76u l=0.45u
XN_KEEPF Q_F Q_T VSS VSS sg13_hv_nmos w=1.33u l=0.45u
.ends hdr_cdr_1
