* cdr_write_margin -- write trip point and flip of each stack input of hdr_cdr_1
* ---------------------------------------------------------------------------
* cdr_write_margin.sp  --  write trip point of hdr_cdr_1
* ---------------------------------------------------------------------------

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* opposite state, spacer, held input, slow ramp, then the same with a 2 ns ramp
VOPP  opp  0 pwl(0 {vdd} 20n {vdd} 20.2n 0 1120n 0 1120.2n {vdd} 1140n {vdd} 1140.2n 0)
VHOLD hold 0 pwl(0 0 30n 0 30.2n {vdd} 1100n {vdd} 1100.2n 0 1160n 0 1160.2n {vdd})
VRAMP ramp 0 pwl(0 0 50n 0 1050n {vdd} 1100n {vdd} 1100.2n 0 1200n 0 1202n {vdd})

* one cell per ramped input, rising rail on up_INPUT
XA_T ramp opp  hold opp  up_a_t dn_a_t vdd vss hdr_cdr_1
XB_T hold opp  ramp opp  up_b_t dn_b_t vdd vss hdr_cdr_1
XA_F opp  ramp opp  hold dn_a_f up_a_f vdd vss hdr_cdr_1
XB_F opp  hold opp  ramp dn_b_f up_b_f vdd vss hdr_cdr_1

* loads
CUA_T up_a_t 0 10f
CDA_T dn_a_t 0 10f
CUB_T up_b_t 0 10f
CDB_T dn_b_t 0 10f
CUA_F up_a_f 0 10f
CDA_F dn_a_f 0 10f
CUB_F up_b_f 0 10f
CDB_F dn_b_f 0 10f

.tran 0.1n 1215n 0 2n

.control
run
let half = v(vdd)[0] / 2

foreach input a_t b_t a_f b_f

  * trip point
  * The input is read where the rail crosses, one buffer delay after the
  * storage node, which is under 1 mV of a 1 us ramp. A cell that was not put
  * in the opposite state, or never writes, reports a trip point of 1.
  meas tran level_before_ramp find v(up_$input) at=49n
  meas tran level_after_ramp find v(up_$input) at=1099n
  let trip = 1
  if level_before_ramp < half & level_after_ramp > half
    meas tran input_at_trip find v(ramp) when v(up_$input)=$&half rise=1 from=49n to=1099n
    let trip = input_at_trip / (2 * half)
  end

  * flip within 10 ns
  meas tran level_before_flip find v(up_$input) at=1199n
  meas tran level_after_flip find v(up_$input) at=1210n
  let flip = 0
  if level_before_flip < half & level_after_flip > half
    let flip = 1
  end

  echo "trip_$input = $&trip"
  echo "flip_$input = $&flip"
end
.endc
.end
