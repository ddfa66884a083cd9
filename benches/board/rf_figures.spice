* RF FIGURES OF A DRIVEN MACRO
* Control lines shared by the decks that drive the stack. They expect f0, t_rf
* and t_end, and the stack under xtop.xanalog.
* The last 20 whole periods are reported. The settling figure compares them
* with a window 100 ns earlier, so a drift as slow as the gate feeds shows.
let window = 20/f0
let t_mid = t_end - window
let t_early_end = t_end - 100e-9
let t_begin = t_early_end - window

* FUNDAMENTAL INTO THE LOAD
let phase = 2*pi*f0*time
let v_cos = v(load)*cos(phase)
let v_sin = v(load)*sin(phase)
meas tran cos_early integ v_cos from=$&t_begin to=$&t_early_end
meas tran sin_early integ v_sin from=$&t_begin to=$&t_early_end
meas tran cos_late integ v_cos from=$&t_mid to=$&t_end
meas tran sin_late integ v_sin from=$&t_mid to=$&t_end
let p_early = ((2*cos_early/window)^2 + (2*sin_early/window)^2)/100
let p_late = ((2*cos_late/window)^2 + (2*sin_late/window)^2)/100
let pout_dbm = 10*log10(p_late/1e-3)
let settle_db = abs(10*log10(p_late/p_early))

* SUPPLIES
let p_vpa = -v(vpa)*i(vvpa)
let p_vcore = -v(vcore)*i(vvcore)
let p_drain = v(vpa)*i(vchoke)
meas tran pa_avg avg p_vpa from=$&t_mid to=$&t_end
meas tran core_avg avg p_vcore from=$&t_mid to=$&t_end
meas tran drain_avg avg p_drain from=$&t_mid to=$&t_end
let psupply_mw = (pa_avg + core_avg)*1e3
let de_pct = 100*p_late/drain_avg

* DEVICE STRESS
* Peaks over the whole RF part of the run, settling included.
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

* GATE CAPACITORS
* Each MOS capacitor's gate against its bulk, over the RF part of the run: the
* thin oxide's stress above, the edge of inversion below.
let cap1 = v(xtop.xanalog.xstack.g2) - v(xtop.xanalog.xstack.c2_b)
let cap2 = v(xtop.xanalog.xstack.g3) - v(xtop.xanalog.xstack.c3_1)
let cap3 = v(xtop.xanalog.xstack.c3_2) - v(xtop.xanalog.xstack.c3_1)
let cap4 = v(xtop.xanalog.xstack.c3_2) - v(xtop.xanalog.xstack.c3_3)
let cap5 = v(xtop.xanalog.xstack.c3_b) - v(xtop.xanalog.xstack.c3_3)
let cap6 = v(xtop.xanalog.xstack.g4) - v(xtop.xanalog.xstack.c4_1)
let cap7 = v(xtop.xanalog.xstack.c4_2) - v(xtop.xanalog.xstack.c4_1)
let cap8 = v(xtop.xanalog.xstack.c4_2) - v(xtop.xanalog.xstack.c4_3)
let cap9 = v(xtop.xanalog.xstack.c4_4) - v(xtop.xanalog.xstack.c4_3)
let cap10 = v(xtop.xanalog.xstack.c4_4) - v(xtop.xanalog.xstack.c4_5)
let cap11 = v(xtop.xanalog.xstack.c4_b) - v(xtop.xanalog.xstack.c4_5)
let cap_peak_v = 0
let cap_low_v = 10
foreach k 1 2 3 4 5 6 7 8 9 10 11
  meas tran cap_high max cap$k from=$&t_rf to=$&t_end
  meas tran cap_low min cap$k from=$&t_rf to=$&t_end
  let cap_peak_v = max(cap_peak_v, cap_high)
  let cap_low_v = min(cap_low_v, cap_low)
end

* TOP DRAIN
* M4's drain inside the output route, where the class-F terminations are set
let d4_cos = v(xtop.xanalog.xstack.d4)*cos(phase)
let d4_sin = v(xtop.xanalog.xstack.d4)*sin(phase)
meas tran d4_cos_late integ d4_cos from=$&t_mid to=$&t_end
meas tran d4_sin_late integ d4_sin from=$&t_mid to=$&t_end
meas tran d4_low min v(xtop.xanalog.xstack.d4) from=$&t_mid to=$&t_end
let d4_fundamental_v = sqrt((2*d4_cos_late/window)^2 + (2*d4_sin_late/window)^2)

* BOTTOM GATE
meas tran g1_high max v(xtop.xanalog.xstack.g1) from=$&t_mid to=$&t_end
meas tran g1_low min v(xtop.xanalog.xstack.g1) from=$&t_mid to=$&t_end
let g1_amplitude_v = (g1_high - g1_low)/2

* WELLS
* Reverse bias of every junction that is not shorted: M1's p-well to its
* deep n-well, and each deep n-well to the substrate, over the whole run.
let well_pw1 = v(xtop.xanalog.xstack.dnw1) - v(xtop.xanalog.xstack.pw1)
meas tran well_min_pw1 min well_pw1 from=0 to=$&t_end
let well_reverse_min_v = well_min_pw1
foreach k 1 2 3 4
  meas tran well_min_dnw min v(xtop.xanalog.xstack.dnw$k) from=0 to=$&t_end
  meas tran well_mean_dnw avg v(xtop.xanalog.xstack.dnw$k) from=$&t_mid to=$&t_end
  let well_reverse_min_v = min(well_reverse_min_v, well_min_dnw)
  echo "dnw{$k}_mean_v = $&well_mean_dnw"
end
foreach node c2_b c3_1 c3_3 c4_1 c4_3 c4_5
  meas tran well_mean_cap avg v(xtop.xanalog.xstack.$node) from=$&t_mid to=$&t_end
  echo "{$node}_mean_v = $&well_mean_cap"
end
