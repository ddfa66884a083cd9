napstak small-signal stability and input match at the calibrated bias

* The macro calibrates in a transient. A second copy of its analog blocks is
* then set to the code found and measured in an S-parameter run, since an
* AC analysis starts from its own operating point and not from a transient.
.param fin=2.45e9 rf_amplitude=0 rf_start=1
.include $ROOT/benches/board/testbed.spice
vvpa vpa 0 {vdd}
vvcore vcore 0 {vcore}

* The AC analyses solve the calibrated macro's operating point, which without
* a DC path at every node falls back to a slow transient one. 1e15 ohm to
* ground on every node gives that path and carries femtoamps.
.option rshunt=1e15

* ANALOG COPY AT A FIXED CODE
.include $ROOT/benches/board/fixed_code_copy.spice

* PORTS
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
xmatch_s port1 rf_in_s input_match
xout_s rf_out_s vpa port2 output_network
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
save v(vcore) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xtop.half)
+ v(xtop.quarter)
tran 5n 16.01u

meas tran core_v find v(vcore) at=16u
meas tran done_v find v(done) at=16u
if done_v lt core_v/2
  echo "calibration did not finish"
  quit
end
let code = 0
let weight = 32
foreach index 5 4 3 2 1 0
  meas tran level find v(code$index) at=16u
  let high = level gt core_v/2
  let code = code + weight*high
  let drive = high*core_v
  alter vd$index = $&drive
  let weight = weight/2
end
foreach cell half quarter
  meas tran level find v(xtop.$cell) at=16u
  let high = level gt core_v/2
  let code = code + weight*high
  let drive = high*core_v
  alter v$cell = $&drive
  let weight = weight/2
end
set carried_code = "$&code"

* STABILITY
* 100 points a decade, because at 40 the dip near 1.1 GHz falls between samples.
save all
sp dec 100 0.1g 10g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k_factor = (1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(delta)^2)/(2*abs(s_1_2*s_2_1))
let k_real = real(k_factor)
let k_min = vecmin(k_real)
let at_min = k_real le k_min
let k_min_ghz = vecmax(at_min*real(frequency))/1e9
echo "k_min = $&k_min"
echo "k_min_ghz = $&k_min_ghz"
let gain_db = vecmax(db(s_2_1))
echo "s21_max_db = $&gain_db"
let s21_db = db(s_2_1)
meas sp s21_fin_db find s21_db at=2.45e9

* INPUT MATCH IN BAND
sp lin 51 2.2g 2.7g
let s11_band = db(s_1_1)
meas sp s11_2g2_db find s11_band at=2.2e9
meas sp s11_2g45_db find s11_band at=2.45e9
meas sp s11_2g7_db find s11_band at=2.7e9
let s11_db = vecmax(s11_band)
echo "s11_db = $&s11_db"
echo "code = $carried_code"
.endc
.end
