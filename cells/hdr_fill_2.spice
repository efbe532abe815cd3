* ---------------------------------------------------------------------------
* hdr_fill_2.spice  --  row fill of two sites
* ---------------------------------------------------------------------------
.subckt hdr_fill_2 VDD VSS
.ends hdr_fill_2
