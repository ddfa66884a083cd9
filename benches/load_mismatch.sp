napstak into a 2:1 load mismatch at one phase, calibration then RF at fin

.param fin=2.45e9 rf_amplitude=1.262 rf_start=18.2u phase=0

* MISMATCHED LOAD
* Reflection 1/3 at the given phase (degrees) against 50 ohm, made at fin by
* R, a fixed 2 nH and a series C that leaves the wanted reactance.
.param radian=0.01745329252 omega={6.283185307*fin}
.param gamma_re={cos(phase*radian)/3} gamma_im={sin(phase*radian)/3}
.param denominator={(1 - gamma_re)^2 + gamma_im^2}
.param load_r={50*(1 - gamma_re^2 - gamma_im^2)/denominator}
.param load_x={100*gamma_im/denominator}
.param load_c={1/(omega*(omega*2n - load_x))}

.include $ROOT/napstak.spice
.include $ROOT/benches/board/input_match.spice
.include $ROOT/benches/board/output_network.spice
.include $ROOT/benches/board/sources.spice
.include $ROOT/cells/pa_stack.spice
.include $ROOT/cells/gate_bias.spice
.include $ROOT/cells/bias_dac.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/replica_select.spice
.include $ROOT/cells/latch_swap.spice
.include $ROOT/cells/clock_gate.spice
.include $ROOT/cells/strongarm.spice

xtop rf_in rf_out vpa vcore 0 iref ibias clk rst_n en done code5 code4 code3 code2 code1 code0 napstak
xrf rf_src 0 rf_source amplitude={rf_amplitude} fin={fin} start={rf_start}
xmatch rf_src rf_in input_match
vchoke vpa choke_feed 0
xout rf_out choke_feed load output_network
vload load load_r_top 0
rload load_r_top load_l {load_r}
lload load_l load_c 2n
cload load_c 0 {load_c}
xcontrol clk rst_n en control
xcurrents iref ibias en bias_currents
vvpa vpa 0 {vdd}
vvcore vcore 0 {vcore}
vfin fin_value 0 {fin}
vrfstart rf_start_value 0 {rf_start}

.control
set num_threads=1
save v(load) i(vload) i(vchoke) v(vpa) v(fin_value) v(rf_start_value) v(done) v(vcore)
+ v(xtop.xanalog.xstack.g1) v(xtop.xanalog.xstack.g2) v(xtop.xanalog.xstack.g3) v(xtop.xanalog.xstack.g4)
+ v(xtop.xanalog.xstack.n1) v(xtop.xanalog.xstack.n2) v(xtop.xanalog.xstack.n3) v(xtop.xanalog.xstack.d4)
tran 5n 18.451u

meas tran f0 find v(fin_value) at=1u
meas tran t_rf find v(rf_start_value) at=1u
let t_end = 18.45e-6
let t_mid = t_end - 20/f0

* POWER INTO THE LOAD
let p_load = v(load)*i(vload)
let p_drain = v(vpa)*i(vchoke)
meas tran load_avg avg p_load from=$&t_mid to=$&t_end
meas tran drain_avg avg p_drain from=$&t_mid to=$&t_end
let pout_dbm = 10*log10(load_avg/1e-3)
let de_pct = 100*load_avg/drain_avg

* DEVICE STRESS
let vds1 = v(xtop.xanalog.xstack.n1)
let vds2 = v(xtop.xanalog.xstack.n2) - v(xtop.xanalog.xstack.n1)
let vds3 = v(xtop.xanalog.xstack.n3) - v(xtop.xanalog.xstack.n2)
let vds4 = v(xtop.xanalog.xstack.d4) - v(xtop.xanalog.xstack.n3)
let vgd1 = v(xtop.xanalog.xstack.g1) - v(xtop.xanalog.xstack.n1)
let vgd2 = v(xtop.xanalog.xstack.g2) - v(xtop.xanalog.xstack.n2)
let vgd3 = v(xtop.xanalog.xstack.g3) - v(xtop.xanalog.xstack.n3)
let vgd4 = v(xtop.xanalog.xstack.g4) - v(xtop.xanalog.xstack.d4)
let vds_peak_v = 0
let vgd_peak_v = 0
foreach k 1 2 3 4
  meas tran vds_high max vds$k from=$&t_rf to=$&t_end
  meas tran vds_low min vds$k from=$&t_rf to=$&t_end
  meas tran vgd_high max vgd$k from=$&t_rf to=$&t_end
  meas tran vgd_low min vgd$k from=$&t_rf to=$&t_end
  let vds_peak = max(abs(vds_high), abs(vds_low))
  let vgd_peak = max(abs(vgd_high), abs(vgd_low))
  echo "vds{$k}_peak_v = $&vds_peak"
  echo "vgd{$k}_peak_v = $&vgd_peak"
  let vds_peak_v = max(vds_peak_v, vds_peak)
  let vgd_peak_v = max(vgd_peak_v, vgd_peak)
end

meas tran done_v find v(done) at=$&t_rf
meas tran core_v find v(vcore) at=$&t_rf
if done_v lt core_v/2
  echo "calibration did not finish before the RF start"
  quit
end

echo "pout_dbm = $&pout_dbm"
echo "de_pct = $&de_pct"
echo "vds_peak_v = $&vds_peak_v"
echo "vgd_peak_v = $&vgd_peak_v"
.endc
.end
