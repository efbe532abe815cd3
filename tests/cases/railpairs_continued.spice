* ---------------------------------------------------------------------------
* railpairs_continued.spice  --  railpairs_t20.spice with scale suffixes
* ---------------------------------------------------------------------------
* Continuation lines and SPICE scale factors (f, fF, p) instead of exponents.
.subckt rail_block A_T A_F
+ Y Z VDD VSS
X0 load_t_n_mid A_T load_t_yb VSS sg13_hv_nmos
+ ad=0.26932p pd=1.735u as=0.4522p ps=1.735u w=1.33u l=0.45u
X5 Z A_F VSS VSS sg13_hv_nmos ad=0.4522p pd=3.34u as=0.4522p ps=3.34u w=1.33u l=0.45u
X6 Z A_F VDD VDD sg13_hv_pmos ad=0.4522p pd=3.34u as=0.4522p ps=3.34u w=1.33u l=0.45u
Cw0 A_T VSS 12f
Cw1 A_T VDD 4fF
Cw2 A_F A_T
+ 0.001p
Cw3 A_F VSS 2000a
Cw6 Y VSS 0.2f
Cw7 Z VSS 0.16f
.ends
.end
