* ---------------------------------------------------------------------------
* characterise_no_subckt.spice  --  inverter devices with no subcircuit
* ---------------------------------------------------------------------------
X0 Y A VSS VSS sg13_hv_nmos w=1.33u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=1.33u l=0.45u
