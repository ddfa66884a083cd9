bias_dac span
* SUPPLIES AND BIAS
vcore vcore 0 {vcore}
ibias ibias 0 10u
rbias ibias 0 100meg

* CODE INPUTS
* The code is swept as one voltage and split into bits. The 0.5 offset keeps floor() away from the steps.
vcode code 0 0.5
bd0 d0s 0 v = {vcore}*(floor(v(code)) - 2*floor(v(code)/2))
bd1 d1s 0 v = {vcore}*(floor(v(code)/2) - 2*floor(v(code)/4))
bd2 d2s 0 v = {vcore}*(floor(v(code)/4) - 2*floor(v(code)/8))
bd3 d3s 0 v = {vcore}*(floor(v(code)/8) - 2*floor(v(code)/16))
bd4 d4s 0 v = {vcore}*(floor(v(code)/16) - 2*floor(v(code)/32))
bd5 d5s 0 v = {vcore}*(floor(v(code)/32) - 2*floor(v(code)/64))
vhalf halfs 0 0
vquarter quarters 0 0
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
rhalf halfs half 1k
rquarter quarters quarter 1k

vvb2 vb2 0 1.72   $ the divider's upper-gate tap at 3.3 V
xdac vcore 0 ibias d0 d1 d2 d3 d4 d5 half quarter 0 vcore vb2 vb1 feed bias_dac

* MAIN GATE STAND-IN
xrfeed feed g1 0 sky130_fd_pr__res_high_po w=1 l=15
cg1 g1 0 3p
xm1 dm1 g1 0 0 sky130_fd_pr__nfet_01v8 w=800 nf=200 l=0.25 ad=232 as=232 pd=1832 ps=1832
vdm1 dm1 0 0.8

* REPLICA GATE STAND-IN
xm1r dr vb1 0 0 sky130_fd_pr__nfet_01v8 w=16 nf=4 l=0.25 ad=4.64 as=4.64 pd=36.64 ps=36.64
vdr dr 0 0.8

.control
set num_threads=1
dc vcode 0.5 63.5 1
let im = -i(vdm1)
let idac = -i(vcore)
meas dc vb1_c0 find v(vb1) at=0.5
meas dc vb1_c32 find v(vb1) at=32.5
meas dc vb1_c63 find v(vb1) at=63.5
meas dc im_c0 find im at=0.5
meas dc im_c32 find im at=32.5
meas dc im_c63 find im at=63.5
meas dc icore_c32 find idac at=32.5
meas dc im_c31 find im at=31.5
let code10 = -1
meas dc cross10 find v(code) when im=10m
let code10 = cross10 - 0.5
let lo = floor(code10) + 0.5
let hi = lo + 1
let lsb_pct = 0
if code10 ge 0
  meas dc im_lo find im at=$&lo
  meas dc im_hi find im at=$&hi
  let lsb_pct = 100*(im_hi - im_lo)/10m
end
echo "vb1_code0_v = $&vb1_c0"
echo "vb1_code32_v = $&vb1_c32"
echo "vb1_code63_v = $&vb1_c63"
let ma0 = 1000*im_c0
let ma32 = 1000*im_c32
let ma63 = 1000*im_c63
let ua32 = 1e6*icore_c32
echo "im_code0_ma = $&ma0"
echo "im_code32_ma = $&ma32"
echo "im_code63_ma = $&ma63"
echo "code_10ma = $&code10"
echo "lsb_pct = $&lsb_pct"
echo "icore_code32_ua = $&ua32"

* CARRY STEP
* The step from code 31 to 32 against the mean step, in LSB
let carry_dnl_lsb = (im_c32 - im_c31)/((im_c63 - im_c0)/63) - 1
echo "carry_dnl_lsb = $&carry_dnl_lsb"

* HALF AND QUARTER CELLS
* Each cell's step at code 32, in LSB of the mean step
meas dc core_v find v(vcore) at=32.5
let lsb_a = (im_c63 - im_c0)/63
set lsb_level = "$&lsb_a"
set base_level = "$&im_c32"
alter vcode dc = 32.5
alter vhalf dc = $&core_v
op
let half_lsb = (-i(vdm1) - $base_level)/$lsb_level
set carried_half = "$&half_lsb"
destroy
alter vhalf dc = 0
alter vquarter dc = $&core_v
op
let quarter_lsb = (-i(vdm1) - $base_level)/$lsb_level
echo "half_cell_lsb = $carried_half"
echo "quarter_cell_lsb = $&quarter_lsb"
.endc
.end
