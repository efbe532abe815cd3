* ---------------------------------------------------------------------------
* hdr_fill_1.spice  --  row fill of one site
* ---------------------------------------------------------------------------
.subckt hdr_fill_1 VDD VSS
.ends hdr_fill_1
