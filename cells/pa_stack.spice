.subckt pa_stack out in vb1 vb2 vb3 vb4 vpa vss source_sense

* STACK
* Junction areas are first estimates for 4 um fingers: ad = as = 0.29 w, pd = ps = 2 (w + 0.58 nf).
XM1 n1 g1 s1 pw1 sky130_fd_pr__nfet_01v8 w=800 nf=200 l=0.25 ad=232 as=232 pd=1832 ps=1832 $ common source, 4 um fingers kept for the 1:50 replica
XM2 n2 g2 n1 pw2 sky130_fd_pr__nfet_01v8 w=1200 nf=300 l=0.15 ad=348 as=348 pd=2748 ps=2748 $ as wide as M3, so it carries the peak current with M1 still out of deep triode at ss_hot
XM3 n3 g3 n2 pw3 sky130_fd_pr__nfet_01v8 w=1200 nf=300 l=0.15 ad=348 as=348 pd=2748 ps=2748 $ 1.5x M2, lower on-resistance at the current peak
XM4 d4 g4 n3 pw4 sky130_fd_pr__nfet_01v8 w=1200 nf=300 l=0.15 ad=348 as=348 pd=2748 ps=2748 $ as M3

* SOURCE STRAP
* M1's current returns to vss through its strap. source_sense taps the strap at
* the current centroid, so the replica's source sits at M1's own source potential.
RSTRAP s1 vss sky130_fd_pr__res_generic_m2 w=20 l=10 $ centroid to vss pad, hand estimate
RSENSE s1 source_sense sky130_fd_pr__res_generic_m1 w=1 l=20 $ Kelvin tap, carries only the replica current

* PAD ROUTES
RIN in g1 sky130_fd_pr__res_generic_m4 w=20 l=400 $ input route, 400 um of 20 um metal4, about 0.9 ohm
RPAD d4 out sky130_fd_pr__res_generic_m5 w=40 l=200 $ output route, 200 um of 40 um metal5, about 0.14 ohm

* GATE CAPACITORS
* Sized in transient to share the drain swing, not by the small-signal rule, which gave caps about 5x too small.
XC2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1 $ 8 pF, holds g2 near RF ground so M2 stays on at the current peak
XC3 g3 vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6 $ 0.63 pF
XC4 g4 vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0 $ 0.25 pF, smaller would unload M4 but costs 0.3 dB per step

* GATE FEEDS
XRF1 vb1 g1 vss sky130_fd_pr__res_high_po_0p35 l=2 $ about 2.6 kohm, with 1.5 pF of gate about 4 ns
XRF2 vb2 g2 vss sky130_fd_pr__res_high_po_0p35 l=2 $ about 2.6 kohm, 24 ns with C2
XRF3 vb3 g3 vss sky130_fd_pr__res_high_po_0p35 l=9 $ about 10 kohm, about 20 ns with C3 and the gate
XRF4 vb4 g4 vss sky130_fd_pr__res_high_po_0p35 l=9

* WELL TIES
* Each tie is a short metal1 strap to its tap, so every well keeps its own net name.
RPW1 s1 pw1 sky130_fd_pr__res_generic_m1 w=10 l=2
RDN1 vpa dnw1 sky130_fd_pr__res_generic_m1 w=10 l=2
RPW2 n1 pw2 sky130_fd_pr__res_generic_m1 w=10 l=2
RDN2 pw2 dnw2 sky130_fd_pr__res_generic_m1 w=10 l=2
RPW3 n2 pw3 sky130_fd_pr__res_generic_m1 w=10 l=2
RDN3 pw3 dnw3 sky130_fd_pr__res_generic_m1 w=10 l=2
RPW4 n3 pw4 sky130_fd_pr__res_generic_m1 w=10 l=2
RDN4 pw4 dnw4 sky130_fd_pr__res_generic_m1 w=10 l=2

* WELL JUNCTIONS
* M1 and M2 are drawn about 100 um by 14 um, M3 and M4 about 150 um by 14 um, wells enclosing them by 3 um.
XDPW1 pw1 dnw1 sky130_fd_pr__model__parasitic__diode_pw2dn area=1400 perim=230 $ isolated p-well of M1
XDSUB1 vss dnw1 sky130_fd_pr__model__parasitic__diode_ps2dn area=2100 perim=250
XDSUB2 vss dnw2 sky130_fd_pr__model__parasitic__diode_ps2dn area=2100 perim=250
XDSUB3 vss dnw3 sky130_fd_pr__model__parasitic__diode_ps2dn area=3100 perim=350
XDSUB4 vss dnw4 sky130_fd_pr__model__parasitic__diode_ps2dn area=3100 perim=350

* WIRING
CW1 g1 vss 20f $ wire estimate
CWIN in vss 80f $ wire estimate, pad included
CWG2 g2 vss 10f $ wire estimate
CWG3 g3 vss 10f $ wire estimate
CWG4 g4 vss 10f $ wire estimate
CWN1 n1 vss 30f $ wire estimate
CWN2 n2 vss 30f $ wire estimate
CWN3 n3 vss 30f $ wire estimate
CWD4 d4 vss 30f $ wire estimate
CWOUT out vss 80f $ wire estimate, pad included

.ends
