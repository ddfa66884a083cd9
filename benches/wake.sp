napstak wake: output and stress with the drive keyed 1.9 us after en rises

.param fin=2.45e9 rf_amplitude=1.262 rf_start=15.6u
.include $ROOT/benches/board/testbed.spice
vvpa vpa 0 {vdd}
vvcore vcore 0 {vcore}

* The macro calibrates with en high (done at 15.1 us) and is driven from
* 15.6 to 15.65 us, which gives the settled output at its code. en falls
* 0.4 us after the drive stops, and the macro spends 2 us in standby, where
* its gate discharges to vss. en rises at 18.0625 us; the drive is keyed
* again 1.9 us later, the least delay the datasheet allows, and the run ends
* 2 us after en rose. The output after the wake is compared with the first
* drive's at the same age of the drive, 50 ns, which takes the drive's own
* turn-on out of the comparison.
.param en_fall={0.5u + 62.25*clock_period} en_rise={0.5u + 70.25*clock_period}
.param rf_stop=15.65u rf_restart={en_rise + 1.9u}
vwake wake_value 0 {en_rise}
vrestart restart_value 0 {rf_restart}

.control
set num_threads=1
save v(load) v(done) v(vcore) v(fin_value) v(wake_value) v(restart_value)
+ v(xtop.xanalog.xstack.g1) v(xtop.xanalog.xstack.g2) v(xtop.xanalog.xstack.g3) v(xtop.xanalog.xstack.g4)
+ v(xtop.xanalog.xstack.n1) v(xtop.xanalog.xstack.n2) v(xtop.xanalog.xstack.n3) v(xtop.xanalog.xstack.d4)
tran 5n 20.07u

meas tran core_v find v(vcore) at=1u
meas tran f0 find v(fin_value) at=1u
meas tran t_wake find v(wake_value) at=1u
meas tran t_drive find v(restart_value) at=1u
meas tran done_v find v(done) at=15.6u
if done_v lt core_v/2
  echo "calibration did not finish before the drive"
  quit
end

* SETTLED OUTPUT
* 20 whole periods ending as the first drive stops, after 50 ns of drive.
let window = 20/f0
let phase = 2*pi*f0*time
let v_cos = v(load)*cos(phase)
let v_sin = v(load)*sin(phase)
meas tran ref_cos integ v_cos from=15.6418u to=15.65u
meas tran ref_sin integ v_sin from=15.6418u to=15.65u
let settled = ((2*ref_cos/window)^2 + (2*ref_sin/window)^2)/100

* OUTPUT AFTER THE WAKE
* 20 whole periods ending every 50 ns from 50 ns after the drive is keyed
* until 2 us after en rose.
let count = 2
let power = vector(count)
let index = 0
while index lt count
  let t_end = t_drive + (index + 1)*50e-9
  let t_begin = t_end - window
  meas tran part_cos integ v_cos from=$&t_begin to=$&t_end
  meas tran part_sin integ v_sin from=$&t_begin to=$&t_end
  let power[index] = ((2*part_cos/window)^2 + (2*part_sin/window)^2)/100
  let index = index + 1
end

* WAKE TIME
* From en rising to the end of the last window more than 0.5 dB from the
* settled output, or to the end of the first window if none is. A last window
* still outside gives 2.05 us. The first window, at the same age of the
* drive as the settled one, gives the error 1.95 us after en rose.
let wake_us = (t_drive - t_wake)*1e6 + 0.05
let index = 0
while index lt count
  if abs(10*log10(power[index]/settled)) gt 0.5
    let wake_us = (t_drive - t_wake)*1e6 + (index + 2)*0.05
  end
  let index = index + 1
end
let wake_error_db = 10*log10(power[0]/settled)
let settled_pout_dbm = 10*log10(settled/1e-3)

* STRESS FROM THE DRIVE'S RETURN
let vds1 = v(xtop.xanalog.xstack.n1)
let vds2 = v(xtop.xanalog.xstack.n2) - v(xtop.xanalog.xstack.n1)
let vds3 = v(xtop.xanalog.xstack.n3) - v(xtop.xanalog.xstack.n2)
let vds4 = v(xtop.xanalog.xstack.d4) - v(xtop.xanalog.xstack.n3)
let vgd1 = v(xtop.xanalog.xstack.g1) - v(xtop.xanalog.xstack.n1)
let vgd2 = v(xtop.xanalog.xstack.g2) - v(xtop.xanalog.xstack.n2)
let vgd3 = v(xtop.xanalog.xstack.g3) - v(xtop.xanalog.xstack.n3)
let vgd4 = v(xtop.xanalog.xstack.g4) - v(xtop.xanalog.xstack.d4)
let wake_vds_peak_v = 0
let wake_vgd_peak_v = 0
foreach k 1 2 3 4
  meas tran vds_high max vds$k from=$&t_drive to=20.06u
  meas tran vgd_low min vgd$k from=$&t_drive to=20.06u
  meas tran vgd_high max vgd$k from=$&t_drive to=20.06u
  let wake_vds_peak_v = max(wake_vds_peak_v, vds_high)
  let wake_vgd_peak_v = max(wake_vgd_peak_v, max(abs(vgd_low), abs(vgd_high)))
end
meas tran g1_at_drive avg v(xtop.xanalog.xstack.g1) from=19.91u to=19.96u

echo "wake_us = $&wake_us"
echo "wake_error_db = $&wake_error_db"
echo "settled_pout_dbm = $&settled_pout_dbm"
echo "g1_at_drive_v = $&g1_at_drive"
echo "wake_vds_peak_v = $&wake_vds_peak_v"
echo "wake_vgd_peak_v = $&wake_vgd_peak_v"
.endc
.end
