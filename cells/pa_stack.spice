.subckt pa_stack out in vb1 vb2 vb3 vb4 vpa vss source_sense vc2 vc3 vc4

* STACK
* Junction areas and perimeters are the drawn totals over all fingers; sa, sb
* and sd are the drawn row's end strips and spacing, for the kit's stress model.
XM1 n1 g1 s1 pw1 sky130_fd_pr__nfet_01v8 w=800 nf=200 l=0.25 ad=116.6 as=116.6 pd=862.3 ps=862.3 sa=0.29 sb=0.29 sd=0.29 $ common source, 4 um fingers kept for the 1:50 replica
XM2 n2 g2 n1 pw2 sky130_fd_pr__nfet_01v8 w=1600 nf=400 l=0.15 ad=264.8 as=264.8 pd=1737.7 ps=1737.7 sa=0.31 sb=0.31 sd=0.33 $ carries the knee current at ss_hot with M1 still saturated
XM3 n3 g3 n2 pw3 sky130_fd_pr__nfet_01v8 w=1600 nf=400 l=0.15 ad=264.8 as=264.8 pd=1737.7 ps=1737.7 sa=0.31 sb=0.31 sd=0.33 $ 1600 um, more current at the ss_hot knee for the same gate drive
XM4 d4 g4 n3 pw4 sky130_fd_pr__nfet_01v8 w=1600 nf=400 l=0.15 ad=264.8 as=264.8 pd=1737.7 ps=1737.7 sa=0.31 sb=0.31 sd=0.33 $ as M3

* SOURCE STRAP
* M1's current returns to vss through its strap. source_sense taps the strap at
* the current centroid, so the replica's source sits at M1's own source potential.
* Sizes are as drawn, at the kit's nominal sheet resistance.
RSTRAP s1 vss sky130_fd_pr__res_generic_m3 w=111.8 l=5.9 $ 2.5 mohm, the only part shared with the replica
RSENSE s1 source_sense sky130_fd_pr__res_generic_m4 w=1 l=6 $ 0.28 ohm, carries only the replica current

* PAD ROUTES
RIN in g1 sky130_fd_pr__res_generic_m2 w=4 l=4 $ 0.13 ohm to the in pin at the block edge
RPAD d4 out sky130_fd_pr__res_generic_m3 w=192.4 l=3 $ 0.7 mohm, the drain plate into the out bar

* GATE CAPACITORS
* Each upper gate divides its swing against a chain of nfet_01v8 capacitors of
* the stack's own oxide, held in inversion, in series with a MIM foot to vss
* that only takes the DC. The MIM's corner then moves the division by a fifth
* of its spread on g2 and a tenth on g3 and g4. Neighbours in a chain are
* joined gate to gate or bulk to bulk, so the bias nodes alternate between vbK
* and vcK (0.42 vpa lower) and no capacitor sees more than 2.0 V. Widths fall down a chain because each
* bulk node's well takes part of the current, so every capacitor of a chain
* sees about the same swing.
* Junction areas and perimeters are the drawn totals: 0.29 um strips of 4 um,
* nf + 1 strips in each generator row (four rows for MC2a, two for the others).
XMC2a c2_b g2 c2_b c2_b sky130_fd_pr__nfet_01v8 w=1556 nf=389 l=0.5 ad=227.94 as=227.94 pd=1685.97 ps=1685.97 $ g2 swings under 0.45 V, so one capacitor stays in inversion
XCB2 c2_b vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, drawn as 4 x 4 units of 25 um, about three times MC2a
XRC2_1 vc2 c2_b vss sky130_fd_pr__res_high_po_0p35 l=19.95 $ about 20 kohm, far above the chain's reactance

XMC3a c3_1 g3 c3_1 c3_1 sky130_fd_pr__nfet_01v8 w=696 nf=174 l=0.5 ad=102.08 as=102.08 pd=755.04 ps=755.04 $ four in series for 1.7 V of g3 swing
XMC3b c3_1 c3_2 c3_1 c3_1 sky130_fd_pr__nfet_01v8 w=524 nf=131 l=0.5 ad=77.14 as=77.14 pd=570.57 ps=570.57
XMC3c c3_3 c3_2 c3_3 c3_3 sky130_fd_pr__nfet_01v8 w=520 nf=130 l=0.5 ad=76.56 as=76.56 pd=566.28 ps=566.28
XMC3d c3_3 c3_b c3_3 c3_3 sky130_fd_pr__nfet_01v8 w=456 nf=114 l=0.5 ad=67.28 as=67.28 pd=497.64 ps=497.64
XCB3 c3_b vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ drawn as 2 x 2 units of 25 um, about nine times the chain
XRC3_1 vc3 c3_1 vss sky130_fd_pr__res_high_po_0p35 l=19.95
XRC3_2 vb3 c3_2 vss sky130_fd_pr__res_high_po_0p35 l=19.95
XRC3_3 vc3 c3_3 vss sky130_fd_pr__res_high_po_0p35 l=19.95
XRC3_4 vb3 c3_b vss sky130_fd_pr__res_high_po_0p35 l=19.95

XMC4a c4_1 g4 c4_1 c4_1 sky130_fd_pr__nfet_01v8 w=308 nf=77 l=0.5 ad=45.82 as=45.82 pd=338.91 ps=338.91 $ six in series for 2.8 V of g4 swing
XMC4b c4_1 c4_2 c4_1 c4_1 sky130_fd_pr__nfet_01v8 w=216 nf=54 l=0.5 ad=32.48 as=32.48 pd=240.24 ps=240.24
XMC4c c4_3 c4_2 c4_3 c4_3 sky130_fd_pr__nfet_01v8 w=216 nf=54 l=0.5 ad=32.48 as=32.48 pd=240.24 ps=240.24
XMC4d c4_3 c4_4 c4_3 c4_3 sky130_fd_pr__nfet_01v8 w=168 nf=42 l=0.5 ad=25.52 as=25.52 pd=188.76 ps=188.76
XMC4e c4_5 c4_4 c4_5 c4_5 sky130_fd_pr__nfet_01v8 w=168 nf=42 l=0.5 ad=25.52 as=25.52 pd=188.76 ps=188.76
XMC4f c4_5 c4_b c4_5 c4_5 sky130_fd_pr__nfet_01v8 w=148 nf=37 l=0.5 ad=22.62 as=22.62 pd=167.31 ps=167.31
XCB4 c4_b vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ about fifteen times the chain
XRC4_1 vc4 c4_1 vss sky130_fd_pr__res_high_po_0p35 l=19.95
XRC4_2 vb4 c4_2 vss sky130_fd_pr__res_high_po_0p35 l=19.95
XRC4_3 vc4 c4_3 vss sky130_fd_pr__res_high_po_0p35 l=19.95
XRC4_4 vb4 c4_4 vss sky130_fd_pr__res_high_po_0p35 l=19.95
XRC4_5 vc4 c4_5 vss sky130_fd_pr__res_high_po_0p35 l=19.95
XRC4_6 vb4 c4_b vss sky130_fd_pr__res_high_po_0p35 l=19.95

* GATE FEEDS
XRF1 vb1 g1 vss sky130_fd_pr__res_high_po_0p35 l=2 $ about 2.6 kohm, with 1.5 pF of gate about 4 ns
XRF2 vb2 g2 vss sky130_fd_pr__res_high_po_0p35 l=2 $ about 2.6 kohm
XRF3 vb3 g3 vss sky130_fd_pr__res_high_po_0p35 l=9 $ about 10 kohm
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
RDC2 c2_b dnw_c2 sky130_fd_pr__res_generic_m1 w=1.2 l=1.6
RDC3_1 c3_1 dnw_c3_1 sky130_fd_pr__res_generic_m1 w=1.2 l=1.6
RDC3_3 c3_3 dnw_c3_3 sky130_fd_pr__res_generic_m1 w=1.2 l=1.6
RDC4_1 c4_1 dnw_c4_1 sky130_fd_pr__res_generic_m1 w=1.2 l=1.6
RDC4_3 c4_3 dnw_c4_3 sky130_fd_pr__res_generic_m1 w=1.2 l=1.6
RDC4_5 c4_5 dnw_c4_5 sky130_fd_pr__res_generic_m1 w=1.2 l=1.6

* WELL JUNCTIONS
* Magic extracts no pw2dn or ps2dn device, and LVS refuses a device that the
* layout lacks, so the schematic holds no well diode. The extraction gives each
* junction as a capacitor, at the kit's diode capacitance at its bias.

.ends
