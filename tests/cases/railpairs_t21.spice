* ---------------------------------------------------------------------------
* railpairs_t21.spice  --  A_T 21 fF heavier: 9 + 18 against 3 + 3
* ---------------------------------------------------------------------------
* Written in the form of signoff extract: flat, capacitors Cw in farads.
.subckt rail_block A_T A_F Y Z VDD VSS
X0 load_t_n_mid A_T load_t_yb VSS sg13_hv_nmos ad=0.26932p pd=1.735u as=0.4522p ps=3.34u w=1.33u l=0.45u pre_layout=0
X1 VSS A_T load_t_n_mid VSS sg13_hv_nmos ad=0.2527p pd=1.71u as=0.26932p ps=1.735u w=1.33u l=0.45u pre_layout=0
X2 load_t_yb A_T VDD VDD sg13_hv_pmos ad=0.26932p pd=1.735u as=0.4522p ps=3.34u w=1.33u l=0.45u pre_layout=0
X3 Y load_t_yb VSS VSS sg13_hv_nmos ad=0.798p pd=3.86u as=0.2527p ps=1.71u w=1.33u l=0.45u pre_layout=0
X4 Y load_t_yb VDD VDD sg13_hv_pmos ad=0.798p pd=3.86u as=0.2527p ps=1.71u w=1.33u l=0.45u pre_layout=0
X5 Z A_F VSS VSS sg13_hv_nmos ad=0.4522p pd=3.34u as=0.4522p ps=3.34u w=1.33u l=0.45u pre_layout=0
X6 Z A_F VDD VDD sg13_hv_pmos ad=0.4522p pd=3.34u as=0.4522p ps=3.34u w=1.33u l=0.45u pre_layout=0
Cw0 A_T VSS 1.3e-14
Cw1 A_T VDD 4e-15
Cw2 A_F A_T 1e-15
Cw3 A_F VSS 2e-15
Cw5 VDD VSS 3.0895e-16
Cw6 Y VSS 2.0002e-16
Cw7 Z VSS 1.6289e-16
Cw8 load_t_yb VSS 4.1473e-16
.ends rail_block
