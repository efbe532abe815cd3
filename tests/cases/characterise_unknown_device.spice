* ---------------------------------------------------------------------------
* characterise_unknown_device.spice  --  inverter with a thin-oxide device
* ---------------------------------------------------------------------------
.subckt hdr_inv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=1.33u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=1.33u l=0.45u
.ends hdr_inv_1
