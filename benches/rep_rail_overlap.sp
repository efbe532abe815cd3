* rep_rail_overlap -- time both rails of hdr_rep_1 are high, loads 1 and 21 fF
* ---------------------------------------------------------------------------
* rep_rail_overlap.sp  --  rail overlap of hdr_rep_1 at skewed loads
* ---------------------------------------------------------------------------

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* reset, spacer, set, spacer, reset
VAF a_f 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 14n 0 14.1n {vdd})
VAT a_t 0 pwl(0 0 6n 0 6.1n {vdd} 12n {vdd} 12.1n 0)

* heavy false rail for the set, heavy true rail for the reset
X1 a_t a_f q_t1 q_f1 vdd vss hdr_rep_1
X2 a_t a_f q_t2 q_f2 vdd vss hdr_rep_1
CT1 q_t1 0 1f
CF1 q_f1 0 21f
CT2 q_t2 0 21f
CF2 q_f2 0 1f

* both rails above VDD / 2
BSET set_both 0 V = (v(q_t1) > {vdd/2}) * (v(q_f1) > {vdd/2})
BRESET reset_both 0 V = (v(q_t2) > {vdd/2}) * (v(q_f2) > {vdd/2})

.tran 2p 24n
.meas tran set_overlap integ v(set_both) from=5n to=12n
.meas tran reset_overlap integ v(reset_both) from=13n to=24n
.meas tran overlap_ps param='1e12*max(set_overlap, reset_overlap)'
.end
