* ---------------------------------------------------------------------------
* csr_strong_keeper.spice  --  single-rail C-element with a full-width keeper
* ---------------------------------------------------------------------------
.subckt hdr_csr_1 A B Q VDD VSS
* pull-up stack
XP_A X A P_MID VDD sg13_hv_pmos w=1.33u l=0.45u
XP_B P_MID B VDD VDD sg13_hv_pmos w=1.33u l=0.45u
* pull-down stack
XN_A X A N_MID VSS sg13_hv_nmos w=1.33u l=0.45u
XN_B N_MID B VSS VSS sg13_hv_nmos w=1.33u l=0.45u
* output inverter
XP_Q Q X VDD VDD sg13_hv_pmos w=1.33u l=0.45u
XN_Q Q X VSS VSS sg13_hv_nmos w=1.33u l=0.45u
* keeper as wide as the stacks
XP_KEEP X Q VDD VDD sg13_hv_pmos w=1.33u l=0.45u
XN_KEEP X Q VSS VSS sg13_hv_nmos w=1.33u l=0.45u
.ends hdr_csr_1
