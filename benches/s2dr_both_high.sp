* s2dr_both_high -- time Y_T and Y_F of hdr_s2dr_1 are both high, 0.1 and 2 ns slews, loads 1 and 21 fF
* ---------------------------------------------------------------------------
* s2dr_both_high.sp  --  both-high time of the converter at four slew and load points
* ---------------------------------------------------------------------------
* Slews are 20-80 %, so each straight ramp is slew / 0.6 long. A rises at
* 2 ns and falls at 12 ns (ramp centres). The light output is 1 fF and the
* heavy one 21 fF, the rail-pair limit of 20 fF apart, in both orders.

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* inputs, 0.1 ns and 2 ns slews
.param rf = {0.1n / 0.6}
.param rs = {2n / 0.6}
VAF af 0 pwl(0 0 {2n - rf/2} 0 {2n + rf/2} {vdd} {12n - rf/2} {vdd} {12n + rf/2} 0)
VAS as 0 pwl(0 0 {2n - rs/2} 0 {2n + rs/2} {vdd} {12n - rs/2} {vdd} {12n + rs/2} 0)

* fast input, light Y_T and heavy Y_F, then the reverse
X1 af yt1 yf1 vdd vss hdr_s2dr_1
CT1 yt1 0 1f
CF1 yf1 0 21f
X2 af yt2 yf2 vdd vss hdr_s2dr_1
CT2 yt2 0 21f
CF2 yf2 0 1f

* slow input, the same two load orders
X3 as yt3 yf3 vdd vss hdr_s2dr_1
CT3 yt3 0 1f
CF3 yf3 0 21f
X4 as yt4 yf4 vdd vss hdr_s2dr_1
CT4 yt4 0 21f
CF4 yf4 0 1f

* both outputs above VDD / 2
B1 hb1 0 V = (v(yt1) > {vdd/2}) * (v(yf1) > {vdd/2})
B2 hb2 0 V = (v(yt2) > {vdd/2}) * (v(yf2) > {vdd/2})
B3 hb3 0 V = (v(yt3) > {vdd/2}) * (v(yf3) > {vdd/2})
B4 hb4 0 V = (v(yt4) > {vdd/2}) * (v(yf4) > {vdd/2})

.tran 1p 22n

* both-high time over both edges, from after power-up to the end
.meas tran both1 integ v(hb1) from=1n to=22n
.meas tran both2 integ v(hb2) from=1n to=22n
.meas tran both3 integ v(hb3) from=1n to=22n
.meas tran both4 integ v(hb4) from=1n to=22n
.meas tran fast_yt1_yf21_ps param='1e12*both1'
.meas tran fast_yt21_yf1_ps param='1e12*both2'
.meas tran slow_yt1_yf21_ps param='1e12*both3'
.meas tran slow_yt21_yf1_ps param='1e12*both4'

* gap between the falling and the rising output's VDD / 2 crossings at the
* fast input with light Y_T and heavy Y_F, on each edge of A
.meas tran yf_fall when v(yf1)={vdd/2} fall=1 from=1n to=11n
.meas tran yt_rise when v(yt1)={vdd/2} rise=1 from=1n to=11n
.meas tran yt_fall when v(yt1)={vdd/2} fall=1 from=11n to=22n
.meas tran yf_rise when v(yf1)={vdd/2} rise=1 from=11n to=22n
.meas tran gap_a_rise_ps param='1e12*(yt_rise - yf_fall)'
.meas tran gap_a_fall_ps param='1e12*(yf_rise - yt_fall)'

* the same gap at the other three points, and the least of all eight
.meas tran yf2_fall when v(yf2)={vdd/2} fall=1 from=1n to=11n
.meas tran yt2_rise when v(yt2)={vdd/2} rise=1 from=1n to=11n
.meas tran yt2_fall when v(yt2)={vdd/2} fall=1 from=11n to=22n
.meas tran yf2_rise when v(yf2)={vdd/2} rise=1 from=11n to=22n
.meas tran yf3_fall when v(yf3)={vdd/2} fall=1 from=1n to=11n
.meas tran yt3_rise when v(yt3)={vdd/2} rise=1 from=1n to=11n
.meas tran yt3_fall when v(yt3)={vdd/2} fall=1 from=11n to=22n
.meas tran yf3_rise when v(yf3)={vdd/2} rise=1 from=11n to=22n
.meas tran yf4_fall when v(yf4)={vdd/2} fall=1 from=1n to=11n
.meas tran yt4_rise when v(yt4)={vdd/2} rise=1 from=1n to=11n
.meas tran yt4_fall when v(yt4)={vdd/2} fall=1 from=11n to=22n
.meas tran yf4_rise when v(yf4)={vdd/2} rise=1 from=11n to=22n
.meas tran least_gap_ps param='1e12*min(min(min(yt_rise - yf_fall, yf_rise - yt_fall),
+ min(yt2_rise - yf2_fall, yf2_rise - yt2_fall)), min(min(yt3_rise - yf3_fall, yf3_rise - yt3_fall),
+ min(yt4_rise - yf4_fall, yf4_rise - yt4_fall)))'
.end
