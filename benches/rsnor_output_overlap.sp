* rsnor_output_overlap -- time Q and QN of hdr_rsnor_1 are both high, loads 1 and 21 fF
* ---------------------------------------------------------------------------
* rsnor_output_overlap.sp  --  output overlap of hdr_rsnor_1 at skewed loads
* ---------------------------------------------------------------------------

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* reset, hold, set, hold, reset
VR r 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 14n 0 14.1n {vdd})
VS s 0 pwl(0 0 6n 0 6.1n {vdd} 12n {vdd} 12.1n 0)

* heavy QN for the set, heavy Q for the reset
X1 s r q1 qn1 vdd vss hdr_rsnor_1
X2 s r q2 qn2 vdd vss hdr_rsnor_1
CQ1 q1 0 1f
CN1 qn1 0 21f
CQ2 q2 0 21f
CN2 qn2 0 1f

* both outputs above VDD / 2
BSET set_both 0 V = (v(q1) > {vdd/2}) * (v(qn1) > {vdd/2})
BRESET reset_both 0 V = (v(q2) > {vdd/2}) * (v(qn2) > {vdd/2})

.tran 2p 24n
.meas tran set_overlap integ v(set_both) from=5n to=12n
.meas tran reset_overlap integ v(reset_both) from=13n to=24n
.meas tran overlap_ps param='1e12*max(set_overlap, reset_overlap)'
.end
