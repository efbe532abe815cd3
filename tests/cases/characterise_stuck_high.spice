* ---------------------------------------------------------------------------
* characterise_stuck_high.spice  --  inverter without its pull-down
* ---------------------------------------------------------------------------
.subckt hdr_inv_1 A Y VDD VSS
X1 Y A VDD VDD sg13_hv_pmos ad=0.4522p pd=3.34u as=0.4522p ps=3.34u w=1.33u l=0.45u pre_layout=0
Cw2 A Y 2.1432e-16
.ends hdr_inv_1
