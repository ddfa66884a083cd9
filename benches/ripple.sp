napstak output spur from 40 MHz ripple on the pad supply

.param fin=2.45e9 rf_amplitude=1.262 rf_start=18.2u
.include $ROOT/benches/board/testbed.spice
vvpa vpa 0 sin({vdd} 20m 40e6)
vvcore vcore 0 {vcore}
.control
set num_threads=1
save v(load) v(fin_value) v(done) v(vcore)
tran 5n 18.451u

* WINDOW
* 100 ns holds whole periods of the carrier, both sidebands and the ripple.
* It starts 150 ns into the drive; 250 ns into it the spur read 0.4 dB lower
* at tt (-52.7 against -52.3 dBc, CI runs of the release 0.6 sources).
meas tran f0 find v(fin_value) at=1u
let t_end = 18.45e-6
let t_begin = t_end - 100e-9

* SIDEBANDS AGAINST THE CARRIER
let amplitudes = vector(3)
let index = 0
foreach offset -40e6 0 40e6
  let phase = 2*pi*(f0 + $offset)*time
  let v_cos = v(load)*cos(phase)
  let v_sin = v(load)*sin(phase)
  meas tran part_cos integ v_cos from=$&t_begin to=$&t_end
  meas tran part_sin integ v_sin from=$&t_begin to=$&t_end
  let amplitudes[index] = 2*sqrt(part_cos^2 + part_sin^2)/100e-9
  let index = index + 1
end
let spur_dbc = 20*log10(max(amplitudes[0], amplitudes[2])/amplitudes[1])
meas tran done_v find v(done) at=$&t_begin
meas tran core_v find v(vcore) at=$&t_begin
if done_v lt core_v/2
  echo "calibration did not finish before the RF start"
  quit
end
let carrier_dbm = 10*log10(amplitudes[1]^2/100/1e-3)
echo "spur_dbc = $&spur_dbc"
echo "carrier_dbm = $&carrier_dbm"
.endc
.end
