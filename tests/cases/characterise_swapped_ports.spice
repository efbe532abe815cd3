* ---------------------------------------------------------------------------
* characterise_swapped_ports.spice  --  inverter with its pins out of order
* ---------------------------------------------------------------------------
.subckt hdr_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1.33u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=1.33u l=0.45u
.ends hdr_inv_1
