.subckt pa_stack out in vb1 vb2 vb3 vb4 vpa vss source_sense

* STACK
* Junction areas and perimeters are the drawn totals over all fingers.
XM1 n1 g1 s1 pw1 sky130_fd_pr__nfet_01v8 w=800 nf=200 l=0.25 ad=116.6 as=116.6 pd=862.3 ps=862.3 $ common source, 4 um fingers kept for the 1:50 replica
XM2 n2 g2 n1 pw2 sky130_fd_pr__nfet_01v8 w=1600 nf=400 l=0.15 ad=264.8 as=264.8 pd=1737.7 ps=1737.7 $ wider than M3, so M2 takes less of the swing at ff_cold and still carries the knee current at ss_hot
XM3 n3 g3 n2 pw3 sky130_fd_pr__nfet_01v8 w=1200 nf=300 l=0.15 ad=198.6 as=198.6 pd=1303.3 ps=1303.3 $ lower Ron at the knee than an 800 um device, without retuning the output network
XM4 d4 g4 n3 pw4 sky130_fd_pr__nfet_01v8 w=1200 nf=300 l=0.15 ad=198.6 as=198.6 pd=1303.3 ps=1303.3 $ as M3

* SOURCE STRAP
* M1's current returns to vss through its strap. source_sense taps the strap at
* the current centroid, so the replica's source sits at M1's own source potential.
* Sizes are as drawn, at the kit's nominal sheet resistance.
RSTRAP s1 vss sky130_fd_pr__res_generic_m3 w=111.8 l=5.9 $ 2.5 mohm, the only part shared with the replica
RSENSE s1 source_sense sky130_fd_pr__res_generic_m4 w=1 l=6 $ 0.28 ohm, carries only the replica current

* PAD ROUTES
RIN in g1 sky130_fd_pr__res_generic_m2 w=4 l=4 $ 0.13 ohm to the in pin at the block edge
RPAD d4 out sky130_fd_pr__res_generic_m3 w=144.4 l=3 $ 1 mohm, the drain plate into the out bar

* GATE CAPACITORS
* Sized in transient to share the drain swing, not by the small-signal rule, which gave caps about 5x too small.
XC2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, g2 follows the drains enough for M1 to take its share at ff_cold
XC3 g3 vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, balances M2 against M3 at ff_cold
XC4 g4 vss sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75 $ 0.19 pF with the gate route's own capacitance, larger gives M4 more of the swing at ff_cold

* GATE FEEDS
XRF1 vb1 g1 vss sky130_fd_pr__res_high_po_0p35 l=2 $ about 2.6 kohm, with 1.5 pF of gate about 4 ns
XRF2 vb2 g2 vss sky130_fd_pr__res_high_po_0p35 l=2 $ about 2.6 kohm, 8 ns with C2
XRF3 vb3 g3 vss sky130_fd_pr__res_high_po_0p35 l=9 $ about 10 kohm, about 20 ns with C3 and the gate
XRF4 vb4 g4 vss sky130_fd_pr__res_high_po_0p35 l=9

* WELL TIES
* Each tie is a short metal1 strap to its tap, so every well keeps its own net name.
* 1.6 um of 1.2 um metal1, 0.17 ohm each.
RPW1 s1 pw1 sky130_fd_pr__res_generic_m1 w=1.2 l=1.6
RDN1 vpa dnw1 sky130_fd_pr__res_generic_m1 w=1.2 l=1.6
RPW2 n1 pw2 sky130_fd_pr__res_generic_m1 w=1.2 l=1.6
RDN2 pw2 dnw2 sky130_fd_pr__res_generic_m1 w=1.2 l=1.6
RPW3 n2 pw3 sky130_fd_pr__res_generic_m1 w=1.2 l=1.6
RDN3 pw3 dnw3 sky130_fd_pr__res_generic_m1 w=1.2 l=1.6
RPW4 n3 pw4 sky130_fd_pr__res_generic_m1 w=1.2 l=1.6
RDN4 pw4 dnw4 sky130_fd_pr__res_generic_m1 w=1.2 l=1.6

* WELL JUNCTIONS
* Magic extracts no pw2dn or ps2dn device, and LVS refuses a device that the
* layout lacks, so the schematic holds no well diode. The extraction gives each
* junction as a capacitor from its drawn area and perimeter (deep n-wells of
* 118.4 um by 10.4 um for M1, 202.4 um for M2 and 154.4 um for M3 and M4).

.ends
