* ---------------------------------------------------------------------------
* upset_layout_csr_garbled.spice  --  hdr_csr_1 with one cut device line
* ---------------------------------------------------------------------------
.subckt hdr_csr_1 A B Q VDD VSS
* pull-up stack
MP_A X A P_MID VDD sg13_hv_pmos w=1.33u l=0.45u
MP_B P_MID B VDD VDD sg13_hv_pmos w=1.33u l=0.45u
* pull-down stack
MN_A X A N_MID VSS sg13_hv_nmos w=1.33u l=
MN_B N_MID B VSS VSS sg13_hv_nmos w=1.33u l=0.45u
* output inverter
MP_Q Q X VDD VDD sg13_hv_pmos w=1.33u l=0.45u
MN_Q Q X VSS VSS sg13_hv_nmos w=1.33u l=0.45u
* keeper
MP_KEEP X Q VDD VDD sg13_hv_pmos w=0.76u l=3.33u
MN_KEEP X Q VSS VSS sg13_hv_nmos w=0.50u l=3.33u
.ends hdr_csr_1
