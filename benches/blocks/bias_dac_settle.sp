bias_dac settle
* SUPPLIES AND BIAS
vcore vcore 0 {vcore}
ibias ibias 0 10u
rbias ibias 0 100meg

* CODE INPUTS
* Code 16 until 2 us, 32 until 8 us, then 16 again. Edges are 1 ns through 1 kohm, as from a logic gate.
vd0 d0s 0 0
vd1 d1s 0 0
vd2 d2s 0 0
vd3 d3s 0 0
vd4 d4s 0 pwl(0 {vcore} 2u {vcore} 2.001u 0 8u 0 8.001u {vcore})
vd5 d5s 0 pwl(0 0 2u 0 2.001u {vcore} 8u {vcore} 8.001u 0)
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
tran 0.5n 14u 0 2n
meas tran v16 avg v(vb1) from=1.5u to=2u
meas tran v32 avg v(vb1) from=7.5u to=8u
meas tran v16b avg v(vb1) from=13.5u to=14u
meas tran up500 find v(vb1) at=2.5u
meas tran down500 find v(vb1) at=8.5u
meas tran im16 avg i(vdm1) from=1.5u to=2u
meas tran im32 avg i(vdm1) from=7.5u to=8u
let lsb = (v32 - v16)/16
let up_err = (up500 - v32)/lsb
let down_err = (down500 - v16b)/lsb
let lsb_mv = 1000*lsb
let ma16 = -1000*im16
let ma32 = -1000*im32
echo "lsb_mv = $&lsb_mv"
echo "settle_up_lsb = $&up_err"
echo "settle_down_lsb = $&down_err"
echo "im_code16_ma = $&ma16"
echo "im_code32_ma = $&ma32"
.endc
.end
