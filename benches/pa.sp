napstak calibration, then RF at fin

.param fin=2.45e9 rf_amplitude=1.262 rf_start=18.2u
.include $ROOT/benches/board/testbed.spice
vvpa vpa 0 {vdd}
vvcore vcore 0 {vcore}

* THIRD-HARMONIC LOAD
* A copy of the output network with the drawn stack's output capacitance
* (0.73 pF at 7.35 GHz, pa_stack_cout at tt) gives the impedance at M4's
* intrinsic drain. The network itself was tuned for 0.71 pF.
xout_z drain_z vpa_z load_z output_network
vpa_z vpa_z 0 0
rload_z load_z 0 50
cout_z drain_z 0 0.73p
iz 0 drain_z dc 0 ac 1

.control
set num_threads=1
save v(load) i(vchoke) v(vpa) i(vvpa) v(vcore) i(vvcore) v(fin_value) v(rf_start_value) v(drain_z)
+ v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xtop.half) v(xtop.quarter)
+ v(xtop.xanalog.xstack.g1) v(xtop.xanalog.xstack.g2) v(xtop.xanalog.xstack.g3) v(xtop.xanalog.xstack.g4)
+ v(xtop.xanalog.xstack.n1) v(xtop.xanalog.xstack.n2) v(xtop.xanalog.xstack.n3) v(xtop.xanalog.xstack.d4)
+ v(xtop.xanalog.xstack.pw1) v(xtop.xanalog.xstack.dnw1) v(xtop.xanalog.xstack.dnw2) v(xtop.xanalog.xstack.dnw3) v(xtop.xanalog.xstack.dnw4)
+ v(xtop.xanalog.xstack.c2_b) v(xtop.xanalog.xstack.c3_1) v(xtop.xanalog.xstack.c3_2) v(xtop.xanalog.xstack.c3_3) v(xtop.xanalog.xstack.c3_b)
+ v(xtop.xanalog.xstack.c4_1) v(xtop.xanalog.xstack.c4_2) v(xtop.xanalog.xstack.c4_3) v(xtop.xanalog.xstack.c4_4) v(xtop.xanalog.xstack.c4_5) v(xtop.xanalog.xstack.c4_b)
* The RF part runs at the simulator's own steps, about 6 ps at ss_hot, where
* the output reads about 0.07 dB above a run at 2 ps steps (held_setting runs
* at 2 ps).
tran 5n 18.451u

* WINDOWS
meas tran f0 find v(fin_value) at=1u
meas tran t_rf find v(rf_start_value) at=1u
let t_end = 18.45e-6
.include $ROOT/benches/board/rf_figures.spice

* FINAL CODE
meas tran core_v find v(vcore) at=$&t_rf
meas tran done_v find v(done) at=$&t_rf
let code = 0
let weight = 32
foreach bit code5 code4 code3 code2 code1 code0 xtop.half xtop.quarter
  meas tran level find v($bit) at=$&t_rf
  let code = code + weight*(level gt core_v/2)
  let weight = weight/2
end
if done_v lt core_v/2
  echo "calibration did not finish before the RF start"
  quit
end

echo "pout_dbm = $&pout_dbm"
echo "de_pct = $&de_pct"
echo "psupply_mw = $&psupply_mw"
echo "vds_peak_v = $&vds_peak_v"
echo "vgd_peak_v = $&vgd_peak_v"
echo "g1_amplitude_v = $&g1_amplitude_v"
echo "d4_min_v = $&d4_low"
echo "d4_fundamental_v = $&d4_fundamental_v"
echo "well_reverse_min_v = $&well_reverse_min_v"
echo "cap_peak_v = $&cap_peak_v"
echo "cap_low_v = $&cap_low_v"
echo "settle_db = $&settle_db"
echo "code = $&code"

let f3 = 3*f0
ac lin 1 $&f3 $&f3
let z3_real = real(v(drain_z))
let z3_imag = imag(v(drain_z))
echo "z3_real_ohm = $&z3_real"
echo "z3_imag_ohm = $&z3_imag"
.endc
.end
