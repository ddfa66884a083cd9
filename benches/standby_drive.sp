napstak standby with the drive present, which the datasheet forbids: device stress

.param fin=2.45e9 rf_amplitude=1.262 rf_start=0.5u
.include $ROOT/benches/board/testbed.spice
.param en_start=0 en_fall=1n en_rise=1
vvpa vpa 0 {vdd}
vvcore vcore 0 {vcore}

* Without a DC path at every node the standby operating point of the whole
* macro falls back to ngspice's transient one, which leaves the stack's
* floating drains wherever its ramp did. 1e15 ohm to ground on every node
* carries femtoamps, far below the stack's leakage.
.option rshunt=1e15

* The macro is in standby from time zero with its gate at vss, and 6 dBm is
* applied at 0.5 us. The peaks are taken over the last 50 ns of 0.15 us of
* drive, and over the whole drive, whose first 100 ns hold the worst.
.control
set num_threads=1
save v(load) v(vcore)
+ v(xtop.xanalog.xstack.g1) v(xtop.xanalog.xstack.g2) v(xtop.xanalog.xstack.g3) v(xtop.xanalog.xstack.g4)
+ v(xtop.xanalog.xstack.n1) v(xtop.xanalog.xstack.n2) v(xtop.xanalog.xstack.n3) v(xtop.xanalog.xstack.d4)
tran 5n 0.651u

let vds1 = v(xtop.xanalog.xstack.n1)
let vds2 = v(xtop.xanalog.xstack.n2) - v(xtop.xanalog.xstack.n1)
let vds3 = v(xtop.xanalog.xstack.n3) - v(xtop.xanalog.xstack.n2)
let vds4 = v(xtop.xanalog.xstack.d4) - v(xtop.xanalog.xstack.n3)
let vgd1 = v(xtop.xanalog.xstack.g1) - v(xtop.xanalog.xstack.n1)
let vgd2 = v(xtop.xanalog.xstack.g2) - v(xtop.xanalog.xstack.n2)
let vgd3 = v(xtop.xanalog.xstack.g3) - v(xtop.xanalog.xstack.n3)
let vgd4 = v(xtop.xanalog.xstack.g4) - v(xtop.xanalog.xstack.d4)
let drive_vds_v = 0
let drive_vgd_v = 0
let drive_vgd_all_v = 0
foreach k 1 2 3 4
  meas tran vds_high max vds$k from=0.6u to=0.65u
  meas tran vgd_low min vgd$k from=0.6u to=0.65u
  meas tran vgd_high max vgd$k from=0.6u to=0.65u
  meas tran vgd_low_all min vgd$k from=0.5u to=0.65u
  meas tran vgd_high_all max vgd$k from=0.5u to=0.65u
  let vgd_peak = max(abs(vgd_low), abs(vgd_high))
  echo "drive_vds{$k}_v = $&vds_high"
  echo "drive_vgd{$k}_v = $&vgd_peak"
  let drive_vds_v = max(drive_vds_v, vds_high)
  let drive_vgd_v = max(drive_vgd_v, vgd_peak)
  let drive_vgd_all_v = max(drive_vgd_all_v, max(abs(vgd_low_all), abs(vgd_high_all)))
end
meas tran n1_mean avg v(xtop.xanalog.xstack.n1) from=0.6u to=0.65u
meas tran n1_mean_early avg v(xtop.xanalog.xstack.n1) from=0.55u to=0.6u
meas tran g1_low min v(xtop.xanalog.xstack.g1) from=0.6u to=0.65u
let n1_drift_v = n1_mean - n1_mean_early
meas tran load_rms rms v(load) from=0.6u to=0.65u
let leak_dbm = 10*log10(load_rms^2/50/1e-3)

echo "drive_vds_v = $&drive_vds_v"
echo "drive_vgd_v = $&drive_vgd_v"
echo "drive_vgd_all_v = $&drive_vgd_all_v"
echo "n1_mean_v = $&n1_mean"
echo "n1_drift_v = $&n1_drift_v"
echo "g1_low_v = $&g1_low"
echo "leak_dbm = $&leak_dbm"
.endc
.end
