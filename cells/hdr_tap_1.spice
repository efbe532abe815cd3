* ---------------------------------------------------------------------------
* hdr_tap_1.spice  --  substrate and well tie
* ---------------------------------------------------------------------------
.subckt hdr_tap_1 VDD VSS
.ends hdr_tap_1
