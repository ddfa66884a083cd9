replica ratio
* SUPPLIES AND BIAS
vpa vpa 0 {vdd}
vcore vcore 0 {vcore}
vb2 vb2 0 {0.51*vdd}
vb1 vb1 0 0.8
iref iref 0 200u
rref iref 0 100meg
vss vssr 0 0

* COPIES
* One copy's gate follows vb1 at a time; the others sit at vss.
vgr1 gr1 0 0
vgr2 gr2 0 0
vgr3 gr3 0 0
vgr4 gr4 0 0
vgr5 gr5 0 0
vgr6 gr6 0 0
xrep vcore vpa vssr gr1 gr2 gr3 gr4 gr5 gr6 vb2 iref sense ref vssr replica
csense sense 0 20f   $ latch input
cref ref 0 20f   $ latch input

* MAIN STACK STAND-IN
* M1 and M2 as drawn, with the stress parameters of their rows.
xm1 n1 vb1 0 0 sky130_fd_pr__nfet_01v8 w=800 nf=200 l=0.25 ad=116.6 as=116.6 pd=862.3 ps=862.3 sa=0.29 sb=0.29 sd=0.29
xm2 n2 vb2 n1 n1 sky130_fd_pr__nfet_01v8 w=1600 nf=400 l=0.15 ad=264.8 as=264.8 pd=1737.7 ps=1737.7 sa=0.31 sb=0.31 sd=0.33
vn2 n2h n2 0
vmid n2h 0 {vdd/2}

.control
set num_threads=1
save all @m.xrep.xm2r1.msky130_fd_pr__nfet_01v8[vdsat]
dc vb1 0.6 1.0 0.002
let imain = i(vn2)
meas dc vb10 find v(vb1) when imain=10m
set vb1set = "$&vb10"
alter vb1 dc = $&vb10

* EACH COPY IN TURN
let ratio_sum = 0
foreach copy 1 2 3 4 5 6
  alter vgr$copy dc = $vb1set
  op
  let ratio_copy = 100*(50*i(vss)/i(vn2) - 1)
  set carried = "$&ratio_copy"
  if $copy eq 1
    let detail_vn1 = v(n1)
    let detail_vn1r = v(xrep.n1r1)
    let detail_vds2r = v(sense) - v(xrep.n1r1)
    let detail_vdsat2r = @m.xrep.xm2r1.msky130_fd_pr__nfet_01v8[vdsat]
    let detail_imain = i(vn2)
    let detail_irep = i(vss)
    let detail_vsense = v(sense)
    let detail_vref = v(ref)
    let detail_icore = i(vcore)
    set carried_vn1 = "$&detail_vn1"
    set carried_vn1r = "$&detail_vn1r"
    set carried_vds2r = "$&detail_vds2r"
    set carried_vdsat2r = "$&detail_vdsat2r"
    set carried_imain = "$&detail_imain"
    set carried_irep = "$&detail_irep"
    set carried_vsense = "$&detail_vsense"
    set carried_vref = "$&detail_vref"
    set carried_icore = "$&detail_icore"
  end
  destroy
  setplot dc1
  echo "copy{$copy}_ratio_err_pct = $carried"
  let ratio_sum = ratio_sum + $carried
  alter vgr$copy dc = 0
end

* COPY 1 IN DETAIL
let vn1 = $carried_vn1
let vn1r = $carried_vn1r
let vds2r = $carried_vds2r
let vdsat2r = $carried_vdsat2r
let imain = $carried_imain
let irep = $carried_irep
let vsense = $carried_vsense
let vref = $carried_vref
let icore = $carried_icore
let ratio_err = ratio_sum/6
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
