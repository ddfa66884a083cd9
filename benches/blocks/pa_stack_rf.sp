pa_stack rf drive with the board networks
.include $ROOT/benches/board/input_match.spice
.include $ROOT/benches/board/output_network.spice

.param fin=2.45e9
.param vbias=0.8

* SUPPLIES
VPA vpa 0 {vdd}
VCHOKE vpa choke 0
VSTACK vss 0 0

* RF SOURCE
VAMP amp 0 1.262 $ open-circuit amplitude for 6 dBm available
BRF rfs 0 v = v(amp)*sin(2*pi*{fin}*time)*min(time/10n, 1) $ 10 ns envelope ramp
VFIN fsense 0 {fin} $ carries fin into the control block
RS rfs src 50
XIN src rfin input_match

* BOTTOM GATE BIAS
VB1 bias1 0 {vbias}
RB1 bias1 vb1 5k $ current DAC output impedance

* STACK AND BIAS
XPA out rfin vb1 vb2 vb3 vb4 vpa vss ssense vc2 vc3 vc4 pa_stack
XGB vpa 0 vb2 vb3 vb4 vc2 vc3 vc4 gate_bias

* OUTPUT
XON out choke load output_network
RL load 0 50

* THIRD HARMONIC CHECK
* A separate copy of the output network with M4's output capacitance, driven by a unit AC current.
XONZ dz vpaz loadz output_network
VPAZ vpaz 0 0
RLZ loadz 0 50
COUTZ dz 0 0.73p $ drawn stack's output capacitance at 7.35 GHz from pa_stack_cout
IZ 0 dz dc 0 ac 1

.control
set num_threads=1
let f0 = @VFIN[dc]
let vpa_v = @VPA[dc]
let per = 1/f0
let nper = 40
let tstop = 250e-9
let win = nper*per

* QUIESCENT CURRENT
* The bottom-gate bias is found by a secant search on a no-RF transient, as the calibration loop does.
alter VAMP dc = 0
let vb = 0.8
let vbp = 0
let iqp = 0
let it = 0
let slope = 0.2
while it lt 5
  alter VB1 dc = vb
  tran 0.1n 40n
  meas tran iqm avg i(VSTACK) from=30n to=40n
  let iq = iqm
  if it gt 0
    let step = vb - vbp
    if abs(step) gt 1e-9
      let slope = (iq - iqp)/step
    end
  end
  let vbp = vb
  let iqp = iq
  let vb = vb + (10e-3 - iq)/slope
  let it = it + 1
end
alter VB1 dc = vbp
tran 0.1n 40n
meas tran iqm avg i(VSTACK) from=30n to=40n
let iq_ma = iqm*1e3
let vb1_v = vbp
echo "iq_ma = $&iq_ma"
echo "vb1_v = $&vb1_v"

* RF RUN
alter VAMP dc = 1.262
tran 4p 250n 0 4p
let t1 = tstop - 2*win
let t2 = tstop - win
let ck = cos(2*pi*f0*time)
let sk = sin(2*pi*f0*time)
let vlc = v(load)*ck
let vls = v(load)*sk
let vgc = v(xpa.g1)*ck
let vgs = v(xpa.g1)*sk
meas tran ac1 integ vlc from=t1 to=t2
meas tran as1 integ vls from=t1 to=t2
meas tran ac2 integ vlc from=t2 to=tstop
meas tran as2 integ vls from=t2 to=tstop
meas tran gc2 integ vgc from=t2 to=tstop
meas tran gs2 integ vgs from=t2 to=tstop
meas tran ich avg i(VCHOKE) from=t2 to=tstop
meas tran ipa avg i(VPA) from=t2 to=tstop
let a1 = 2/win*sqrt(ac1^2 + as1^2)
let a2 = 2/win*sqrt(ac2^2 + as2^2)
let p1 = a1^2/100
let p2 = a2^2/100
let pout_dbm = 10*log10(p2/1e-3)
let settle_db = abs(10*log10(p2/p1))
let g1_amp_v = 2/win*sqrt(gc2^2 + gs2^2)
let psupply_mw = -ipa*vpa_v*1e3
let de_pct = 100*p2/(ich*vpa_v)
echo "pout_dbm = $&pout_dbm"
echo "de_pct = $&de_pct"
echo "psupply_mw = $&psupply_mw"
echo "settle_db = $&settle_db"
echo "g1_amp_v = $&g1_amp_v"

* DEVICE STRESS
let vds1 = v(xpa.n1)
let vds2 = v(xpa.n2) - v(xpa.n1)
let vds3 = v(xpa.n3) - v(xpa.n2)
let vds4 = v(xpa.d4) - v(xpa.n3)
let vgd1 = abs(v(xpa.g1) - v(xpa.n1))
let vgd2 = abs(v(xpa.g2) - v(xpa.n2))
let vgd3 = abs(v(xpa.g3) - v(xpa.n3))
let vgd4 = abs(v(xpa.g4) - v(xpa.d4))
let vds1_peak_v = vecmax(vds1)
let vds2_peak_v = vecmax(vds2)
let vds3_peak_v = vecmax(vds3)
let vds4_peak_v = vecmax(vds4)
let vgd1_peak_v = vecmax(vgd1)
let vgd2_peak_v = vecmax(vgd2)
let vgd3_peak_v = vecmax(vgd3)
let vgd4_peak_v = vecmax(vgd4)
let vds_peak_v = max(max(vds1_peak_v, vds2_peak_v), max(vds3_peak_v, vds4_peak_v))
let vgd_peak_v = max(max(vgd1_peak_v, vgd2_peak_v), max(vgd3_peak_v, vgd4_peak_v))
echo "vds1_peak_v = $&vds1_peak_v"
echo "vds2_peak_v = $&vds2_peak_v"
echo "vds3_peak_v = $&vds3_peak_v"
echo "vds4_peak_v = $&vds4_peak_v"
echo "vgd1_peak_v = $&vgd1_peak_v"
echo "vgd2_peak_v = $&vgd2_peak_v"
echo "vgd3_peak_v = $&vgd3_peak_v"
echo "vgd4_peak_v = $&vgd4_peak_v"
echo "vds_peak_v = $&vds_peak_v"
echo "vgd_peak_v = $&vgd_peak_v"

* WELL JUNCTIONS
let rev1 = vecmin(v(xpa.dnw1) - v(xpa.pw1))
let rev2 = vecmin(v(xpa.dnw1) - v(vss))
let rev3 = vecmin(v(xpa.dnw2) - v(vss))
let rev4 = vecmin(v(xpa.dnw3) - v(vss))
let rev5 = vecmin(v(xpa.dnw4) - v(vss))
let well_reverse_min_v = min(min(min(rev1, rev2), min(rev3, rev4)), rev5)
echo "well_reverse_min_v = $&well_reverse_min_v"

* THIRD HARMONIC LOAD
let f3 = 3*f0
ac lin 1 $&f3 $&f3
let z3_re_ohm = real(v(dz))
let z3_im_ohm = imag(v(dz))
echo "z3_re_ohm = $&z3_re_ohm"
echo "z3_im_ohm = $&z3_im_ohm"
.endc
.end
