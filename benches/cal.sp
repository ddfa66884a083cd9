napstak calibration at the corner, no RF

.param fin=2.45e9 rf_amplitude=0 rf_start=1
.include $ROOT/benches/board/testbed.spice
vvpa vpa 0 {vdd}
vvcore vcore 0 {vcore}

.control
set num_threads=1
save i(vchoke) v(vcore) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 5n 11u

* STACK CURRENT
* The choke current at DC is the stack's own current, which leaves through
* M1's source; nothing else in the stack conducts at DC.
meas tran iq_precal avg i(vchoke) from=2.0u to=2.5u
meas tran iq avg i(vchoke) from=10.5u to=11u

* FINAL CODE
meas tran core_v find v(vcore) at=11u
meas tran done_v find v(done) at=11u
let bits = 0
let weight = 32
foreach bit code5 code4 code3 code2 code1 code0
  meas tran level find v($bit) at=11u
  let bits = bits + weight*(level gt core_v/2)
  let weight = weight/2
end

* SEARCH TRACE
* The code just after each falling edge from the first trial on, for the datasheet
let edge = 1
foreach moment 3.3u 4.3u 5.3u 6.3u 7.3u 8.3u 9.3u
  let trial_code = 0
  let weight = 32
  foreach bit code5 code4 code3 code2 code1 code0
    meas tran level find v($bit) at=$moment
    let trial_code = trial_code + weight*(level gt core_v/2)
    let weight = weight/2
  end
  echo "trace{$&edge}_code = $&trial_code"
  let edge = edge + 1
end

if done_v lt core_v/2
  echo "calibration did not finish"
  quit
end
let iq_precal_ma = iq_precal*1e3
let iq_ma = iq*1e3
echo "iq_precal_ma = $&iq_precal_ma"
echo "iq_ma = $&iq_ma"
echo "code = $&bits"
.endc
.end
