napstak calibration at another temperature and pad supply, for a held setting

* The calibration's temperature and pad supply come from conditions.spice,
* which the held-setting bench writes beside this deck.
.param fin=2.45e9 rf_amplitude=0 rf_start=1
.include $ROOT/benches/board/testbed.spice
.include conditions.spice
.csparam cal_temp={cal_temp}
vvpa vpa 0 {cal_vpa}
vvcore vcore 0 {vcore}

.control
set num_threads=1
option temp=$&cal_temp
save i(vchoke) v(vcore) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xtop.half)
+ v(xtop.quarter)
tran 5n 17.51u

meas tran core_v find v(vcore) at=17.5u
meas tran done_v find v(done) at=17.5u
if done_v lt core_v/2
  echo "calibration did not finish"
  quit
end
meas tran iq avg i(vchoke) from=17u to=17.5u

* FINAL SETTING
* Each bit as 0 or 1, and the setting in LSB with the half and quarter cells
let setting = 0
let weight = 32
foreach node code5 code4 code3 code2 code1 code0 xtop.half xtop.quarter
  let level = -1
  meas tran level find v($node) at=17.5u
  if level lt 0
    echo "the final setting could not be read"
    quit
  end
  let high = level gt core_v/2
  let setting = setting + weight*high
  let weight = weight/2
end
foreach bit code5 code4 code3 code2 code1 code0
  meas tran level find v($bit) at=17.5u
  let high = level gt core_v/2
  echo "bit_{$bit} = $&high"
end
foreach cell half quarter
  meas tran level find v(xtop.$cell) at=17.5u
  let high = level gt core_v/2
  echo "bit_{$cell} = $&high"
end

let iq_ma = iq*1e3
echo "cal_iq_ma = $&iq_ma"
echo "setting_lsb = $&setting"
.endc
.end
