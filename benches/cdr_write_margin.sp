* ---------------------------------------------------------------------------
* cdr_write_margin.sp  --  write trip point of hdr_cdr_1
* ---------------------------------------------------------------------------
.param vdd=3.3

* cell and loads
X1 A_T A_F B_T B_F Q_T Q_F VDD VSS hdr_cdr_1
VVDD VDD 0 {vdd}
VVSS VSS 0 0
CQT Q_T VSS 10f
CQF Q_F VSS 10f

* reset pulses, slow set ramp, fast set ramp
VBT B_T VSS {vdd}
VAF A_F VSS pwl(0 {vdd} 20n {vdd} 20.2n 0 1150n 0 1150.2n {vdd} 1170n {vdd} 1170.2n 0)
VBF B_F VSS pwl(0 {vdd} 20n {vdd} 20.2n 0 1150n 0 1150.2n {vdd} 1170n {vdd} 1170.2n 0)
VAT A_T VSS pwl(0 0 50n 0 1050n {vdd} 1100n {vdd} 1100.2n 0 1200n 0 1202n {vdd})

.tran 0.1n 1220n 0 0.5n

.control
run
let half = v(vdd)[0] / 2

* trip point
* A_T is read where Q_T crosses, which trails T by one buffer delay (under 1 mV of ramp).
* A failed reset or write reports trip_frac = 1 or flip = 0.
meas tran q_ramp_start find v(q_t) at=49n
meas tran q_ramp_end find v(q_t) at=1099n
if q_ramp_start < half & q_ramp_end > half
  meas tran a_trip find v(a_t) when v(q_t)=$&half rise=1 from=49n to=1099n
  let trip_frac = a_trip / (2 * half)
else
  let trip_frac = 1
end

* flip check
meas tran q_flip_start find v(q_t) at=1199n
meas tran q_flip find v(q_t) at=1210n
if q_flip_start < half & q_flip > half
  let flip = 1
else
  let flip = 0
end

echo "trip_frac = $&trip_frac"
echo "flip = $&flip"
.endc
.end
