napstak RF at 2.45 GHz on a setting held from another calibration

* The analog blocks run at the setting that held_cal.sp found, with no logic;
* conditions.spice, which the held-setting bench writes beside this deck,
* gives each bit as 0 or 1. The drive starts from the operating point, since
* the bias has long settled when a held setting is used.
.param fin=2.45e9 rf_amplitude=1.262 rf_start=10n drive=250n
.include conditions.spice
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
vvpa vpa 0 {vdd}
vvcore vcore 0 {vcore}
.option rshunt=1e15

* ANALOG BLOCKS AT THE HELD SETTING
* As after a calibration: latch clock stopped, no replica copy selected, feed closed
.subckt held_macro rf_in rf_out vpa vcore vss iref ibias en
xanalog rf_in rf_out vpa vcore vss iref ibias vss en comp
+ code5 code4 code3 code2 code1 code0 half quarter vss vss vss vss vss vss vss vss
+ napstak_analog
vcode5 code5 vss {held_code5*vcore}
vcode4 code4 vss {held_code4*vcore}
vcode3 code3 vss {held_code3*vcore}
vcode2 code2 vss {held_code2*vcore}
vcode1 code1 vss {held_code1*vcore}
vcode0 code0 vss {held_code0*vcore}
vhalf half vss {held_half*vcore}
vquarter quarter vss {held_quarter*vcore}
.ends held_macro

xtop rf_in rf_out vpa vcore 0 iref ibias vcore held_macro
xrf rf_src 0 rf_source amplitude={rf_amplitude} fin={fin} start={rf_start}
xmatch rf_src rf_in input_match
vchoke vpa choke_feed 0
xout rf_out choke_feed load output_network
rload load 0 50
xcurrents iref ibias vcore bias_currents
vfin fin_value 0 {fin}
vrfstart rf_start_value 0 {rf_start}
vend end_value 0 {rf_start + drive}
.csparam held_step={held_step}
.csparam held_stop={rf_start + drive + 1n}

.control
set num_threads=1
save v(load) i(vchoke) v(vpa) i(vvpa) v(vcore) i(vvcore) v(fin_value) v(rf_start_value) v(end_value)
+ v(xtop.xanalog.xstack.g1) v(xtop.xanalog.xstack.g2) v(xtop.xanalog.xstack.g3) v(xtop.xanalog.xstack.g4)
+ v(xtop.xanalog.xstack.n1) v(xtop.xanalog.xstack.n2) v(xtop.xanalog.xstack.n3) v(xtop.xanalog.xstack.d4)
+ v(xtop.xanalog.xstack.pw1) v(xtop.xanalog.xstack.dnw1) v(xtop.xanalog.xstack.dnw2) v(xtop.xanalog.xstack.dnw3) v(xtop.xanalog.xstack.dnw4)
+ v(xtop.xanalog.xstack.c2_b) v(xtop.xanalog.xstack.c3_1) v(xtop.xanalog.xstack.c3_2) v(xtop.xanalog.xstack.c3_3) v(xtop.xanalog.xstack.c3_b)
+ v(xtop.xanalog.xstack.c4_1) v(xtop.xanalog.xstack.c4_2) v(xtop.xanalog.xstack.c4_3) v(xtop.xanalog.xstack.c4_4) v(xtop.xanalog.xstack.c4_5) v(xtop.xanalog.xstack.c4_b)
tran $&held_step $&held_stop

meas tran f0 find v(fin_value) at=1n
meas tran t_rf find v(rf_start_value) at=1n
meas tran t_end find v(end_value) at=1n
meas tran iq_idle avg i(vchoke) from=2n to=$&t_rf
.include $ROOT/benches/board/rf_figures.spice

let iq_idle_ma = iq_idle*1e3
echo "pout_dbm = $&pout_dbm"
echo "de_pct = $&de_pct"
echo "vds_peak_v = $&vds_peak_v"
echo "vgd_peak_v = $&vgd_peak_v"
echo "cap_peak_v = $&cap_peak_v"
echo "well_reverse_min_v = $&well_reverse_min_v"
echo "settle_db = $&settle_db"
echo "iq_idle_ma = $&iq_idle_ma"
.endc
.end
