napstak calibration at the corner, no RF

.param fin=2.45e9 rf_amplitude=0 rf_start=1
.include $ROOT/benches/board/testbed.spice
vvpa vpa 0 {vdd}
vvcore vcore 0 {vcore}

.control
set num_threads=1
save i(vchoke) v(vcore) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xtop.half)
+ v(xtop.quarter)
tran 5n 17.51u

* DONE
* Six searches of six trials end on the 51st falling edge after the release
* (15.1 us); the feed then closes and the gate settles into the DC block.
meas tran core_v find v(vcore) at=17.5u
meas tran done_v find v(done) at=17.5u
if done_v lt core_v/2
  echo "calibration did not finish"
  quit
end
meas tran done_at when v(done)=0.8 rise=last
if done_at gt 15.5e-6
  echo "calibration finished late"
  quit
end

* STACK CURRENT
* The choke current at DC is the stack's own current, which leaves through
* M1's source; nothing else in the stack conducts at DC.
meas tran iq_precal avg i(vchoke) from=2.0u to=2.5u
meas tran iq avg i(vchoke) from=17u to=17.5u

* FINAL CODE
* In LSB: the six-bit code, the half cell and the quarter cell.
let bits = 0
let weight = 32
foreach bit code5 code4 code3 code2 code1 code0 xtop.half xtop.quarter
  let level = -1
  meas tran level find v($bit) at=17.5u
  if level lt 0
    echo "the final code could not be read"
    quit
  end
  let bits = bits + weight*(level gt core_v/2)
  let weight = weight/2
end
let code = floor(bits)

* SEARCH TRACE
* The code just after each falling edge from the first trial on, for the datasheet
let edge = 1
let moment = 6.175e-6
while edge le 37
  let trial_code = 0
  let weight = 32
  foreach bit code5 code4 code3 code2 code1 code0
    meas tran level find v($bit) at=$&moment
    let trial_code = trial_code + weight*(level gt core_v/2)
    let weight = weight/2
  end
  echo "trace{$&edge}_code = $&trial_code"
  let edge = edge + 1
  let moment = moment + 0.25e-6
end

let iq_precal_ma = iq_precal*1e3
let iq_ma = iq*1e3
echo "iq_precal_ma = $&iq_precal_ma"
echo "iq_ma = $&iq_ma"
echo "code = $&code"
echo "code_lsb = $&bits"
.endc
.end
