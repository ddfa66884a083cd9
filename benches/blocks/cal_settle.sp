napstak calibration settling and search against a static sweep

* The macro calibrates in a transient. A second copy of its analog blocks,
* set by sources, gives the settled vb1 of each trial code and the code that a
* search with settled inputs and an ideal latch would find.
.param fin=2.45e9 rf_amplitude=0 rf_start=1
.include $ROOT/benches/board/testbed.spice
vvpa vpa 0 {vdd}
vvcore vcore 0 {vcore}

* ANALOG COPY AT A FIXED CODE
xcopy rf_in_s rf_out_s vpa vcore 0 iref_s ibias_s 0 comp_s d5_s d4_s d3_s d2_s d1_s d0_s half_s
+ napstak_analog
xcurrents_s iref_s ibias_s bias_currents
xmatch_s rf_src_s rf_in_s input_match
rsrc_s rf_src_s 0 50
xout_s rf_out_s vpa load_s output_network
rload_s load_s 0 50
vd0 d0_s 0 0
vd1 d1_s 0 0
vd2 d2_s 0 0
vd3 d3_s 0 0
vd4 d4_s 0 0
vd5 d5_s 0 0
vhalf half_s 0 0

.control
set num_threads=1
save v(xcopy.vb1) v(xcopy.sense) v(xcopy.ref) v(vcore) v(done) v(xtop.xanalog.vb1) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 5n 10u
meas tran core_v find v(vcore) at=10u

* TRIALS
* Each latch edge is at k + 0.5 us; vb1 is taken 1 ns before it.
let trial_vb1 = vector(6)
let trial_code = vector(6)
let trial = 0
foreach edge 3.499e-6 4.499e-6 5.499e-6 6.499e-6 7.499e-6 8.499e-6
  meas tran level_vb1 find v(xtop.xanalog.vb1) at=$edge
  let trial_vb1[trial] = level_vb1
  let code_now = 0
  let weight = 32
  foreach index 5 4 3 2 1 0
    meas tran level find v(code$index) at=$edge
    let code_now = code_now + weight*(level gt core_v/2)
    let weight = weight/2
  end
  let trial_code[trial] = code_now
  let trial = trial + 1
end
let sar_code = 0
let weight = 32
foreach index 5 4 3 2 1 0
  meas tran level find v(code$index) at=10u
  let sar_code = sar_code + weight*(level gt core_v/2)
  let weight = weight/2
end

* STATIC SWEEP
* Half cell off, as in the trials.
let sweep_vb1 = vector(64)
let sweep_above = vector(64)
let code_now = 0
while code_now lt 64
  let remainder = code_now
  let weight = 32
  foreach index 5 4 3 2 1 0
    let high = remainder ge weight
    let remainder = remainder - weight*high
    let drive = high*core_v
    alter vd$index = $&drive
    let weight = weight/2
  end
  op
  let op_vb1 = v(xcopy.vb1)
  let op_above = v(xcopy.sense) lt v(xcopy.ref)
  set carried_vb1 = "$&op_vb1"
  set carried_above = "$&op_above"
  destroy
  setplot tran1
  let sweep_vb1[code_now] = $carried_vb1
  let sweep_above[code_now] = $carried_above
  let code_now = code_now + 1
end

* The search keeps the largest code whose replica current stays below iref.
let static_code = 0
let code_now = 0
while code_now lt 64
  if sweep_above[code_now] eq 0
    let static_code = code_now
  end
  let code_now = code_now + 1
end

let lsb_v = (sweep_vb1[63] - sweep_vb1[0])/63
let worst_lsb = 0
let trial = 0
while trial lt 6
  let error_lsb = abs(trial_vb1[trial] - sweep_vb1[trial_code[trial]])/lsb_v
  echo "trial{$&trial}_error_lsb = $&error_lsb"
  let worst_lsb = max(worst_lsb, error_lsb)
  let trial = trial + 1
end
let code_error = sar_code - static_code
echo "settle_error_lsb = $&worst_lsb"
echo "sar_code = $&sar_code"
echo "static_code = $&static_code"
echo "code_error = $&code_error"
.endc
.end
