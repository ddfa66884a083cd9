napstak calibration settling and search against a static search

* The macro calibrates in a transient. A copy of its bias blocks, set by
* sources, gives the settled vb1 of each trial code and the code that each of
* the six searches would find with settled inputs and an ideal latch.
.param fin=2.45e9 rf_amplitude=0 rf_start=1
.include $ROOT/benches/board/testbed.spice
vvpa vpa 0 {vdd}
vvcore vcore 0 {vcore}

* BIAS COPY AT A FIXED CODE
* The DAC, the copy switches, the replica and the divider, set by sources,
* with half and quarter cells off as during the searches. No DC current flows
* through the feed, so the stack is left out; its Kelvin strap stays.
xdac_s vcore 0 ibias_s d0_s d1_s d2_s d3_s d4_s d5_s 0 0 isolate_s vb1_s feed_s bias_dac
xgates_s vpa 0 vb2_s vb3_s vb4_s vc2_s vc3_s vc4_s gate_bias
xselect_s vcore 0 vb1_s sel1_s sel2_s sel3_s sel4_s sel5_s sel6_s gr1_s gr2_s gr3_s gr4_s gr5_s gr6_s
+ replica_select
xreplica_s vcore vpa 0 gr1_s gr2_s gr3_s gr4_s gr5_s gr6_s vb2_s iref_s sense_s ref_s sense_tap_s replica
rtap_s sense_tap_s 0 sky130_fd_pr__res_generic_m4 w=1 l=6   $ the stack's Kelvin strap
xcurrents_s iref_s ibias_s bias_currents
vd0 d0_s 0 0
vd1 d1_s 0 0
vd2 d2_s 0 0
vd3 d3_s 0 0
vd4 d4_s 0 0
vd5 d5_s 0 0
vsel1 sel1_s 0 0
vsel2 sel2_s 0 0
vsel3 sel3_s 0 0
vsel4 sel4_s 0 0
vsel5 sel5_s 0 0
vsel6 sel6_s 0 0
visolate isolate_s 0 {vcore}

.control
set num_threads=1
save v(vb1_s) v(sense_s) v(ref_s) v(vcore) v(done) v(xtop.xanalog.vb1) v(code5) v(code4) v(code3)
+ v(code2) v(code1) v(code0) v(xtop.half) v(xtop.quarter)
tran 5n 14u
meas tran core_v find v(vcore) at=14u
meas tran done_v find v(done) at=14u
if done_v lt core_v/2
  echo "calibration did not finish"
  quit
end
let vcore_v = core_v
set core_level = "$&vcore_v"

* TRIALS
* The first trial is set on the falling edge at 4.125 us and the latch fires
* on each following rising edge, every 250 ns; vb1 is taken 1 ns before it.
let trial_vb1 = vector(36)
let trial_code = vector(36)
let trial = 0
let edge = 4.249e-6
while trial lt 36
  meas tran level_vb1 find v(xtop.xanalog.vb1) at=$&edge
  let trial_vb1[trial] = level_vb1
  let code_now = 0
  let weight = 32
  foreach index 5 4 3 2 1 0
    meas tran level find v(code$index) at=$&edge
    let code_now = code_now + weight*(level gt core_v/2)
    let weight = weight/2
  end
  let trial_code[trial] = code_now
  let trial = trial + 1
  let edge = edge + 0.25e-6
end
let sar_value = 0
let weight = 32
foreach bit code5 code4 code3 code2 code1 code0 xtop.half xtop.quarter
  meas tran level find v($bit) at=14u
  let sar_value = sar_value + weight*(level gt core_v/2)
  let weight = weight/2
end

* STATIC SWEEP OF VB1
let sweep_vb1 = vector(64)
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
  let op_vb1 = v(vb1_s)
  set carried_vb1 = "$&op_vb1"
  destroy
  setplot tran1
  let sweep_vb1[code_now] = $carried_vb1
  let code_now = code_now + 1
end

* STATIC SEARCH OF EACH COPY
* The search keeps the largest code whose replica current stays below iref.
let static_sum = 0
foreach copy 1 2 3 4 5 6
  alter vsel$copy = $core_level
  let found = 0
  let weight = 32
  while weight ge 1
    let candidate = found + weight
    let remainder = candidate
    let bit_weight = 32
    foreach index 5 4 3 2 1 0
      let high = remainder ge bit_weight
      let remainder = remainder - bit_weight*high
      let drive = high*$core_level
      alter vd$index = $&drive
      let bit_weight = bit_weight/2
    end
    op
    let op_above = v(sense_s) lt v(ref_s)
    set carried_above = "$&op_above"
    destroy
    setplot tran1
    if $carried_above eq 0
      let found = candidate
    end
    let weight = weight/2
  end
  alter vsel$copy = 0
  echo "copy{$copy}_static_code = $&found"
  let static_sum = static_sum + found
end
let static_value = (floor((2*static_sum + 1)/3) + 2)/4

let lsb_v = (sweep_vb1[63] - sweep_vb1[0])/63
let worst_lsb = 0
let trial = 0
while trial lt 36
  let error_lsb = abs(trial_vb1[trial] - sweep_vb1[trial_code[trial]])/lsb_v
  let worst_lsb = max(worst_lsb, error_lsb)
  let trial = trial + 1
end
let code_error = sar_value - static_value
echo "settle_error_lsb = $&worst_lsb"
echo "sar_code_lsb = $&sar_value"
echo "static_code_lsb = $&static_value"
echo "code_error_lsb = $&code_error"
.endc
.end
