* ---------------------------------------------------------------------------
* hdr_fill_4.spice  --  row fill of four sites
* ---------------------------------------------------------------------------
.subckt hdr_fill_4 VDD VSS
.ends hdr_fill_4
