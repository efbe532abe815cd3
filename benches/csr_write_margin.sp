* csr_write_margin -- rising and falling write trip point and flip of each input of hdr_csr_1
* ---------------------------------------------------------------------------
* csr_write_margin.sp  --  write trip points of hdr_csr_1
* ---------------------------------------------------------------------------

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* rising write, cleared by both inputs low before the slow and the 2 ns ramp
VHOLDR hold_r 0 pwl(0 0 30n 0 30.2n {vdd} 1110n {vdd} 1110.2n 0 1160n 0 1160.2n {vdd})
VRAMPR ramp_r 0 pwl(0 0 50n 0 1050n {vdd} 1100n {vdd} 1100.2n 0 1200n 0 1202n {vdd})

* falling write, the same levels inverted
VHOLDF hold_f 0 pwl(0 {vdd} 30n {vdd} 30.2n 0 1110n 0 1110.2n {vdd} 1160n {vdd} 1160.2n 0)
VRAMPF ramp_f 0 pwl(0 {vdd} 50n {vdd} 1050n 0 1100n 0 1100.2n {vdd} 1200n {vdd} 1202n 0)

* one cell per ramped input and edge
XRISE_A ramp_r hold_r q_rise_a vdd vss hdr_csr_1
XRISE_B hold_r ramp_r q_rise_b vdd vss hdr_csr_1
XFALL_A ramp_f hold_f q_fall_a vdd vss hdr_csr_1
XFALL_B hold_f ramp_f q_fall_b vdd vss hdr_csr_1

* loads
CRISE_A q_rise_a 0 10f
CRISE_B q_rise_b 0 10f
CFALL_A q_fall_a 0 10f
CFALL_B q_fall_b 0 10f

* The step limit of 2 ns gives the same trip points as 0.5 ns to within
* 0.001 x VDD in less than half the run time.
.tran 0.1n 1215n 0 2n

.control
run
let half = v(vdd)[0] / 2

foreach input a b

  * rising trip point
  * A cell that was not cleared to Q = 0, or never writes, reports 1.
  meas tran level_before_ramp find v(q_rise_$input) at=49n
  meas tran level_after_ramp find v(q_rise_$input) at=1099n
  let trip = 1
  if level_before_ramp < half & level_after_ramp > half
    meas tran input_at_trip find v(ramp_r) when v(q_rise_$input)=$&half rise=1 from=49n to=1099n
    let trip = input_at_trip / (2 * half)
  end
  echo "trip_rise_$input = $&trip"

  * rising flip within 10 ns
  meas tran level_before_flip find v(q_rise_$input) at=1199n
  meas tran level_after_flip find v(q_rise_$input) at=1210n
  let flip = 0
  if level_before_flip < half & level_after_flip > half
    let flip = 1
  end
  echo "flip_rise_$input = $&flip"

  * falling trip point
  * A cell that was not set to Q = 1, or never writes, reports 0.
  meas tran level_before_ramp find v(q_fall_$input) at=49n
  meas tran level_after_ramp find v(q_fall_$input) at=1099n
  let trip = 0
  if level_before_ramp > half & level_after_ramp < half
    meas tran input_at_trip find v(ramp_f) when v(q_fall_$input)=$&half fall=1 from=49n to=1099n
    let trip = input_at_trip / (2 * half)
  end
  echo "trip_fall_$input = $&trip"

  * falling flip within 10 ns
  meas tran level_before_flip find v(q_fall_$input) at=1199n
  meas tran level_after_flip find v(q_fall_$input) at=1210n
  let flip = 0
  if level_before_flip > half & level_after_flip < half
    let flip = 1
  end
  echo "flip_fall_$input = $&flip"
end
.endc
.end
