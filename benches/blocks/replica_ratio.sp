replica ratio
* SUPPLIES AND BIAS
vpa vpa 0 {vdd}
vcore vcore 0 {vcore}
vb2 vb2 0 {0.51*vdd}
vb1 vb1 0 0.8
iref iref 0 200u
rref iref 0 100meg
vss vssr 0 0

xrep vcore vpa vssr vb1 vb2 iref sense ref vssr replica
csense sense 0 20f   $ latch input
cref ref 0 20f   $ latch input

* MAIN STACK STAND-IN
xm1 n1 vb1 0 0 sky130_fd_pr__nfet_01v8 w=800 nf=200 l=0.25 ad=232 as=232 pd=1832 ps=1832
xm2 n2 vb2 n1 n1 sky130_fd_pr__nfet_01v8 w=1600 nf=400 l=0.15 ad=464 as=464 pd=3664 ps=3664
vn2 n2h n2 0
vmid n2h 0 {vdd/2}

.control
set num_threads=1
save all @m.xrep.xm2r.msky130_fd_pr__nfet_01v8[vdsat]
dc vb1 0.6 1.0 0.002
let imain = i(vn2)
meas dc vb10 find v(vb1) when imain=10m
set vb1set = "$&vb10"
alter vb1 dc = $&vb10
tran 10n 4u
let im = i(vn2)
let ir = i(vss)
meas tran imain avg im from=3u to=4u
meas tran irep avg ir from=3u to=4u
meas tran vn1 avg v(n1) from=3u to=4u
meas tran vn1r avg v(xrep.n1r) from=3u to=4u
meas tran vsense avg v(sense) from=3u to=4u
meas tran vref avg v(ref) from=3u to=4u
meas tran icore avg i(vcore) from=3u to=4u
let vdsr = v(sense) - v(xrep.n1r)
let vdsat = @m.xrep.xm2r.msky130_fd_pr__nfet_01v8[vdsat]
meas tran vds2r avg vdsr from=3u to=4u
meas tran vdsat2r avg vdsat from=3u to=4u
let ratio_err = 100*(50*irep/imain - 1)
let margin = vds2r - vdsat2r
let ima = 1000*imain
let iua = 1e6*irep
let dn1 = 1000*(vn1r - vn1)
echo "vb1_v = $vb1set"
echo "imain_ma = $&ima"
echo "irep_ua = $&iua"
echo "ratio_err_pct = $&ratio_err"
echo "n1_v = $&vn1"
echo "n1r_v = $&vn1r"
echo "n1r_minus_n1_mv = $&dn1"
echo "m2r_vds_v = $&vds2r"
echo "m2r_vdsat_v = $&vdsat2r"
echo "m2r_margin_v = $&margin"
echo "sense_v = $&vsense"
echo "ref_v = $&vref"
let split = 1000*(vsense - vref)
echo "sense_minus_ref_mv = $&split"
let icore_ua = -1e6*icore
echo "icore_ua = $&icore_ua"
.endc
.end
