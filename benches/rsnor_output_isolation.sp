* rsnor_output_isolation -- Q delay of hdr_rsnor_1 against the load on QN
* ---------------------------------------------------------------------------
* rsnor_output_isolation.sp  --  output load coupling of hdr_rsnor_1
* ---------------------------------------------------------------------------

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* reset, hold, then set
VR r 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
VS s 0 pwl(0 0 6n 0 6.1n {vdd})

* light and heavy load on QN
X1 s r q1 qn1 vdd vss hdr_rsnor_1
X2 s r q2 qn2 vdd vss hdr_rsnor_1
CQ1 q1 0 10f
CN1 qn1 0 1f
CQ2 q2 0 10f
CN2 qn2 0 80f

.tran 2p 12n

* The shift is a magnitude, so a faster output under the heavy load counts
* against the limit as well.
.meas tran delay_light trig v(s) val={vdd/2} rise=1 targ v(q1) val={vdd/2} rise=1
.meas tran delay_heavy trig v(s) val={vdd/2} rise=1 targ v(q2) val={vdd/2} rise=1
.meas tran q_shift_pct param='100*abs(delay_heavy-delay_light)/delay_light'
.end
