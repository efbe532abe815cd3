* ---------------------------------------------------------------------------
* characterise_hdr_inv_1.spice  --  extracted HV inverter, as Magic wrote it
* ---------------------------------------------------------------------------
.subckt hdr_inv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.4522p pd=3.34u as=0.4522p ps=3.34u w=1.33u l=0.45u pre_layout=0
X1 Y A VDD VDD sg13_hv_pmos ad=0.4522p pd=3.34u as=0.4522p ps=3.34u w=1.33u l=0.45u pre_layout=0
Cw0 A VDD 2.8855e-16
Cw1 A VSS 4.2185e-16
Cw2 A Y 2.1432e-16
Cw3 VDD VSS 1.3864e-16
Cw4 VDD Y 8.101e-17
Cw5 VSS Y 1.4251e-16
.ends hdr_inv_1
