* hdr_or2_1 as a resistor from A to Y, for bench tests without models
.subckt hdr_or2_1 A B Y VDD VSS
R1 A Y 1k
R2 B VSS 1Meg
.ends hdr_or2_1
