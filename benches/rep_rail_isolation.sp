* rep_rail_isolation -- Q_T delay of hdr_rep_1 against the load on Q_F
* ---------------------------------------------------------------------------
* rep_rail_isolation.sp  --  rail-to-rail load coupling of hdr_rep_1
* ---------------------------------------------------------------------------

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* reset, spacer, then set
VAF a_f 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
VAT a_t 0 pwl(0 0 6n 0 6.1n {vdd})

* light and heavy load on the false rail
X1 a_t a_f q_t1 q_f1 vdd vss hdr_rep_1
X2 a_t a_f q_t2 q_f2 vdd vss hdr_rep_1
CT1 q_t1 0 10f
CF1 q_f1 0 1f
CT2 q_t2 0 10f
CF2 q_f2 0 80f

.tran 2p 12n

* The shift is a magnitude, so a faster output under the heavy load counts
* against the limit as well.
.meas tran delay_light trig v(a_t) val={vdd/2} rise=1 targ v(q_t1) val={vdd/2} rise=1
.meas tran delay_heavy trig v(a_t) val={vdd/2} rise=1 targ v(q_t2) val={vdd/2} rise=1
.meas tran qt_shift_pct param='100*abs(delay_heavy-delay_light)/delay_light'
.end
