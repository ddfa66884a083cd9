replica finger current against an M1 finger in the kit's stress model

* M1 as drawn: one row of 200 fingers, end strips and spacing 0.29 um. The
* replica cell brings its own sa and sb; M2r is held in triode (gate at the pad
* supply), so each copy's M1r drain sits near the forced sense node and M1's
* drain is set to the same voltage.
vg g 0 0.7
vcore vcore 0 {vcore}
vpa vpa 0 {vdd}
vsense sense 0 1.0
vm1 dm1 0 1.0
vss vssr 0 0
vgr1 gr1 0 0
vgr2 gr2 0 0
vgr3 gr3 0 0
vgr4 gr4 0 0
vgr5 gr5 0 0
vgr6 gr6 0 0
xm1 dm1 g 0 0 sky130_fd_pr__nfet_01v8 w=800 nf=200 l=0.25 ad=116.6 as=116.6 pd=862.3 ps=862.3 sa=0.29 sb=0.29 sd=0.29
xrep vcore vpa vssr gr1 gr2 gr3 gr4 gr5 gr6 vpa 0 sense ref vssr replica
* The extracted replica's resistor bodies are nodes with capacitance only, so
* every operating point failed over to a transient one, which at
* tt_low_supply_cold was read before the replica had settled. A tera-ohm
* shunt on every node lets the operating point converge directly.
.option rshunt=1e12

xunstressed dflat g 0 0 sky130_fd_pr__nfet_01v8 w=16 nf=4 l=0.25 ad=2.32 as=2.32 pd=17.16 ps=17.16
vflat dflat 0 1.0
xshort dshort g 0 0 sky130_fd_pr__nfet_01v8 w=16 nf=4 l=0.25 ad=2.32 as=2.32 pd=17.16 ps=17.16 sa=0.83 sb=0.83 sd=0.29
vshort dshort 0 1.0

.control
set num_threads=1

* GATE FOR 50 UA A FINGER
dc vg 0.4 1.0 0.002
let ifinger = -i(vm1)/200
meas dc vgate find v(g) when ifinger=50u
set gate_level = "$&vgate"
alter vg dc = $gate_level

* EACH COPY IN TURN
* A copy's ratio is its current a finger against an M1 finger's at the same
* gate and drain voltage.
let worst = 0
let total = 0
foreach copy 1 2 3 4 5 6
  alter vgr$copy dc = $gate_level
  op
  let drain_level = v(xrep.n1r$copy)
  set carried_drain = "$&drain_level"
  destroy
  setplot dc1
  alter vm1 dc = $carried_drain
  op
  let ratio = (i(vss)/4)/(-i(vm1)/200)
  set carried = "$&ratio"
  destroy
  setplot dc1
  echo "copy{$copy}_finger_ratio = $carried"
  let total = total + $carried
  let worst = max(worst, abs($carried - 1))
  alter vgr$copy dc = 0
  alter vm1 dc = 1.0
end
let mean_ratio = total/6
let worst_pct = 100*worst
echo "vgate_v = $gate_level"
echo "finger_ratio = $&mean_ratio"
echo "finger_ratio_worst_pct = $&worst_pct"

* A COPY WITH NO STRESS PARAMETERS, AND ONE BEHIND A SINGLE DUMMY
op
let unstressed = (-i(vflat)/4)/(-i(vm1)/200)
let one_dummy = (-i(vshort)/4)/(-i(vm1)/200)
echo "unstressed_ratio = $&unstressed"
echo "one_dummy_ratio = $&one_dummy"
.endc
.end
