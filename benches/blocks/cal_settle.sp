napstak calibration settling and search against a static search

* The macro calibrates in a transient. In the same run a copy of its bias
* blocks steps through every code with each replica copy selected in turn,
* 50 ns a code, which gives the settled vb1 of each trial code and the code
* that each of the six searches would find with settled inputs and an ideal
* latch. Operating points of the whole deck would each solve the macro too.
.param fin=2.45e9 rf_amplitude=0 rf_start=1
.include $ROOT/benches/board/testbed.spice
vvpa vpa 0 {vdd}
vvcore vcore 0 {vcore}

* BIAS COPY STEPPING THROUGH THE CODES
* The DAC, the copy switches, the replica and the divider, with the half and
* quarter cells off as during the searches. No DC current flows through the
* feed, so the stack is left out; its Kelvin strap stays. Code n of copy k is
* held from sweep_start + (64 (k - 1) + n) dwell on, and bit edges are eased
* over 2 ns by the RC at each input.
xdac_s vcore 0 ibias_s d0_s d1_s d2_s d3_s d4_s d5_s 0 0 vcore vcore vb2_s vb1_s feed_s bias_dac
xgates_s vpa 0 vb2_s vb3_s vb4_s vc2_s vc3_s vc4_s gate_bias
xselect_s vcore 0 vb1_s sel1_s sel2_s sel3_s sel4_s sel5_s sel6_s gr1_s gr2_s gr3_s gr4_s gr5_s gr6_s
+ replica_select
xreplica_s vcore vpa 0 gr1_s gr2_s gr3_s gr4_s gr5_s gr6_s vb2_s iref_s sense_s ref_s sense_tap_s replica
rtap_s sense_tap_s 0 sky130_fd_pr__res_generic_m4 w=1 l=6   $ the stack's Kelvin strap
xcurrents_s iref_s ibias_s vcore bias_currents

.param sweep_start=0.2u dwell=50n
.func step_index() {floor(max(time - sweep_start, 0)/dwell)}
.func code_now() {step_index() - 64*floor(step_index()/64)}
.func copy_now() {min(floor(step_index()/64), 5) + 1}
.func bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}
bd0 d0_r 0 v = {vcore}*bit(code_now(), 1)
bd1 d1_r 0 v = {vcore}*bit(code_now(), 2)
bd2 d2_r 0 v = {vcore}*bit(code_now(), 4)
bd3 d3_r 0 v = {vcore}*bit(code_now(), 8)
bd4 d4_r 0 v = {vcore}*bit(code_now(), 16)
bd5 d5_r 0 v = {vcore}*bit(code_now(), 32)
bs1 sel1_r 0 v = {vcore}*(copy_now() == 1)
bs2 sel2_r 0 v = {vcore}*(copy_now() == 2)
bs3 sel3_r 0 v = {vcore}*(copy_now() == 3)
bs4 sel4_r 0 v = {vcore}*(copy_now() == 4)
bs5 sel5_r 0 v = {vcore}*(copy_now() == 5)
bs6 sel6_r 0 v = {vcore}*(copy_now() == 6)
.subckt easing in out
r1 in out 1k
c1 out 0 2p
.ends easing
xe0 d0_r d0_s easing
xe1 d1_r d1_s easing
xe2 d2_r d2_s easing
xe3 d3_r d3_s easing
xe4 d4_r d4_s easing
xe5 d5_r d5_s easing
xe6 sel1_r sel1_s easing
xe7 sel2_r sel2_s easing
xe8 sel3_r sel3_s easing
xe9 sel4_r sel4_s easing
xe10 sel5_r sel5_s easing
xe11 sel6_r sel6_s easing

* RUN LENGTH
* The sweep takes 384 dwells; done comes 58.5 clock periods after 0.5 us.
vperiod period_value 0 {clock_period}
.param stop_time={max(sweep_start + 384*dwell + 0.1u, 0.5u + 60*clock_period)}
.tran 5n {stop_time}

.control
set num_threads=1
save v(period_value) v(vb1_s) v(sense_s) v(ref_s) v(vcore) v(done) v(xtop.xanalog.vb1) v(code5) v(code4) v(code3)
+ v(code2) v(code1) v(code0) v(xtop.half) v(xtop.quarter)
run
meas tran period find v(period_value) at=1u
let t_done = 0.5e-6 + 59*period
meas tran core_v find v(vcore) at=$&t_done
meas tran done_v find v(done) at=$&t_done
if done_v lt core_v/2
  echo "calibration did not finish"
  quit
end

* TRIALS
* The first trial is set on the falling edge 22.5 periods after 0.5 us and the
* latch fires on each following rising edge; vb1 is taken 1 ns before it.
let trial_vb1 = vector(36)
let trial_code = vector(36)
let trial = 0
let edge = 0.5e-6 + 23*period - 1e-9
while trial lt 36
  meas tran level_vb1 find v(xtop.xanalog.vb1) at=$&edge
  let trial_vb1[trial] = level_vb1
  let code_value = 0
  let weight = 32
  foreach index 5 4 3 2 1 0
    meas tran level find v(code$index) at=$&edge
    let code_value = code_value + weight*(level gt core_v/2)
    let weight = weight/2
  end
  let trial_code[trial] = code_value
  let trial = trial + 1
  let edge = edge + period
end
let sar_value = 0
let weight = 32
foreach bit code5 code4 code3 code2 code1 code0 xtop.half xtop.quarter
  meas tran level find v($bit) at=$&t_done
  let sar_value = sar_value + weight*(level gt core_v/2)
  let weight = weight/2
end

* STATIC SWEEP AND SEARCH
* Each code's vb1 from copy 1's pass; each copy's search keeps the largest
* code whose replica current stays below iref. Its threshold, where the
* replica carries iref, is interpolated between that code and the next on
* the sense-minus-ref voltage.
let sweep_vb1 = vector(64)
let split = vector(64)
let static_sum = 0
let threshold_sum = 0
let copy = 0
while copy lt 6
  let found = 0
  let code_value = 0
  while code_value lt 64
    let moment = 0.2e-6 + (64*copy + code_value + 1)*50e-9 - 1e-9
    meas tran sense_level find v(sense_s) at=$&moment
    meas tran ref_level find v(ref_s) at=$&moment
    let split[code_value] = sense_level - ref_level
    if copy eq 0
      meas tran level_vb1 find v(vb1_s) at=$&moment
      let sweep_vb1[code_value] = level_vb1
    end
    if sense_level ge ref_level
      let found = code_value
    end
    let code_value = code_value + 1
  end
  let threshold = found
  if split[found] ge 0
    if found lt 63
      let threshold = found + split[found]/(split[found] - split[found + 1])
    end
  end
  let copy_number = copy + 1
  echo "copy{$&copy_number}_static_code = $&found"
  echo "copy{$&copy_number}_threshold_lsb = $&threshold"
  let static_sum = static_sum + found
  let threshold_sum = threshold_sum + threshold
  let copy = copy + 1
end
let static_value = (floor((2*static_sum + 1)/3) + 2)/4
let threshold_mean = threshold_sum/6

let lsb_v = (sweep_vb1[63] - sweep_vb1[0])/63
let worst_lsb = 0
let trial = 0
while trial lt 36
  let error_lsb = abs(trial_vb1[trial] - sweep_vb1[trial_code[trial]])/lsb_v
  let worst_lsb = max(worst_lsb, error_lsb)
  let trial = trial + 1
end
* SEARCH AGAINST THE STATIC SEARCH AND THE THRESHOLD
* code_error_lsb is the applied setting against the same average of the
* static codes; near a code boundary a latch offset or kick of a fraction of
* an LSB moves a copy's code by one, so the setting is also given against the
* copies' mean threshold, where quantization alone leaves half an LSB.
let code_error = sar_value - static_value
let threshold_error = sar_value - threshold_mean
echo "settle_error_lsb = $&worst_lsb"
echo "sar_code_lsb = $&sar_value"
echo "static_code_lsb = $&static_value"
echo "code_error_lsb = $&code_error"
echo "threshold_lsb = $&threshold_mean"
echo "threshold_error_lsb = $&threshold_error"
.endc
.end
