napstak standby and wake, no RF: standby stress and currents, a calibration released in standby, a wake at the held code

.param fin=2.45e9 rf_amplitude=0 rf_start=1
.include $ROOT/benches/board/testbed.spice
vvpa vpa 0 {vdd}
vvcore vcore 0 {vcore}

* Without a DC path at every node the standby operating point of the whole
* macro falls back to ngspice's transient one, which leaves the stack's
* floating drains wherever its ramp did. 1e15 ohm to ground on every node
* carries femtoamps, far below the stack's leakage.
.option rshunt=1e15

* The macro is in standby from time zero, so the operating point holds the
* stack's floating nodes at their standby level. The reset is released at
* 2.5625 us while en is still low, and en rises one period later, so the search
* must wait for en and then for the hold. After done (15.6 us), a second
* standby from 17.5625 to 19.0625 us ends in a wake at the held code. Each en
* edge comes a quarter period after a rising clock edge, as the reset's
* release does.
.param en_start=0 en_fall=1n en_rise={0.5u + 9.25*clock_period}
+ en_fall2={0.5u + 68.25*clock_period} en_rise2={0.5u + 74.25*clock_period}

.control
set num_threads=1
save i(vchoke) i(vvpa) i(vvcore) v(vcore) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xtop.half) v(xtop.quarter) v(xtop.isolate)
+ v(xtop.xanalog.xstack.g1) v(xtop.xanalog.xstack.g2) v(xtop.xanalog.xstack.g3) v(xtop.xanalog.xstack.g4)
+ v(xtop.xanalog.xstack.n1) v(xtop.xanalog.xstack.n2) v(xtop.xanalog.xstack.n3) v(xtop.xanalog.xstack.d4)
tran 5n 22.01u

meas tran core_v find v(vcore) at=22u

* STANDBY DEVICE VOLTAGES
* DC values in the first standby, after the logic has settled. A node that
* still moves by more than 10 mV over the last microsecond is not yet at its
* standby level.
let vds1 = v(xtop.xanalog.xstack.n1)
let vds2 = v(xtop.xanalog.xstack.n2) - v(xtop.xanalog.xstack.n1)
let vds3 = v(xtop.xanalog.xstack.n3) - v(xtop.xanalog.xstack.n2)
let vds4 = v(xtop.xanalog.xstack.d4) - v(xtop.xanalog.xstack.n3)
let vgd1 = v(xtop.xanalog.xstack.g1) - v(xtop.xanalog.xstack.n1)
let vgd2 = v(xtop.xanalog.xstack.g2) - v(xtop.xanalog.xstack.n2)
let vgd3 = v(xtop.xanalog.xstack.g3) - v(xtop.xanalog.xstack.n3)
let vgd4 = v(xtop.xanalog.xstack.g4) - v(xtop.xanalog.xstack.d4)
let standby_vds_v = 0
let standby_vgd_v = 0
let drift_v = 0
foreach k 1 2 3 4
  meas tran vds_end find vds$k at=2.5u
  meas tran vds_before find vds$k at=1.5u
  meas tran vgd_end find vgd$k at=2.5u
  meas tran vgd_before find vgd$k at=1.5u
  echo "standby_vds{$k}_v = $&vds_end"
  echo "standby_vgd{$k}_v = $&vgd_end"
  let standby_vds_v = max(standby_vds_v, abs(vds_end))
  let standby_vgd_v = max(standby_vgd_v, abs(vgd_end))
  let drift_v = max(drift_v, max(abs(vds_end - vds_before), abs(vgd_end - vgd_before)))
end
if drift_v gt 0.01
  echo "a stack node still moves by $&drift_v V in standby"
  quit
end
meas tran vpa_first avg i(vvpa) from=2u to=2.5u
meas tran vcore_first avg i(vvcore) from=2u to=2.5u

* SEARCH AFTER THE WAKE
* Nothing may move while en is low. The first trial sets isolate, which must
* come no earlier than the hold after en rises.
meas tran isolate_early max v(xtop.isolate) from=0.6u to=2.8u
if isolate_early gt core_v/2
  echo "a search ran during standby"
  quit
end
meas tran search_start when v(xtop.isolate)=0.9 rise=1 td=1u
let search_delay_us = (search_start - 2.8125e-6)*1e6
meas tran done_v find v(done) at=17.5u
if done_v lt core_v/2
  echo "the calibration after the wake did not finish"
  quit
end
meas tran iq_search avg i(vchoke) from=17u to=17.5u
let searched = 0
let weight = 32
foreach bit code5 code4 code3 code2 code1 code0 xtop.half xtop.quarter
  let level = -1
  meas tran level find v($bit) at=17.5u
  if level lt 0
    echo "the code after the search could not be read"
    quit
  end
  let searched = searched + weight*(level gt core_v/2)
  let weight = weight/2
end

* STANDBY CURRENTS
* In the second standby, after the macro ran, so the DAC's mirror gate holds
* its working charge as it would on silicon.
meas tran vpa_sleep avg i(vvpa) from=18.5u to=19u
meas tran vcore_sleep avg i(vvcore) from=18.5u to=19u
meas tran iq_sleep avg i(vchoke) from=18.5u to=19u

* WAKE AT THE HELD CODE
* The code, half and quarter must hold through the second standby, done stays
* high and no search runs. The stack current is read 2.5 us after en rises.
meas tran done_low min v(done) from=17.5u to=22u
if done_low lt core_v/2
  echo "done fell during the second standby or wake"
  quit
end
meas tran isolate_late max v(xtop.isolate) from=17.5u to=22u
if isolate_late gt core_v/2
  echo "a search ran after the wake at the held code"
  quit
end
meas tran iq_wake avg i(vchoke) from=21.5u to=22u
let held = 0
let weight = 32
foreach bit code5 code4 code3 code2 code1 code0 xtop.half xtop.quarter
  meas tran level find v($bit) at=22u
  let held = held + weight*(level gt core_v/2)
  let weight = weight/2
end

* WAKE TIME OF THE STACK CURRENT
* From en rising to the last time the current is more than 2 % from its value
* 2.5 us after en rose.
let iq_error = abs(i(vchoke)/iq_wake - 1)
meas tran iq_settled when iq_error=0.02 fall=last from=19.07u to=22u
let iq_wake_us = (iq_settled - 19.0625e-6)*1e6

let standby_first_vpa_ua = -vpa_first*1e6
let standby_first_vcore_ua = -vcore_first*1e6
let standby_vpa_ua = -vpa_sleep*1e6
let standby_vcore_ua = -vcore_sleep*1e6
let iq_sleep_ua = iq_sleep*1e6
let iq_wake_search_ma = iq_search*1e3
let iq_wake_ma = iq_wake*1e3
let code_change_lsb = held - searched
echo "standby_vds_v = $&standby_vds_v"
echo "standby_vgd_v = $&standby_vgd_v"
echo "standby_first_vpa_ua = $&standby_first_vpa_ua"
echo "standby_first_vcore_ua = $&standby_first_vcore_ua"
echo "search_delay_us = $&search_delay_us"
echo "code_lsb = $&searched"
echo "iq_wake_search_ma = $&iq_wake_search_ma"
echo "standby_vpa_ua = $&standby_vpa_ua"
echo "standby_vcore_ua = $&standby_vcore_ua"
echo "iq_sleep_ua = $&iq_sleep_ua"
echo "code_change_lsb = $&code_change_lsb"
echo "iq_wake_ma = $&iq_wake_ma"
echo "iq_wake_us = $&iq_wake_us"
.endc
.end
