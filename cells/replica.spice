.subckt replica vcore vpa vss gr1 gr2 gr3 gr4 gr5 gr6 vb2 iref sense ref source_sense

* REPLICA COPIES
* Six 1:50 pairs, each selected by its own M1r gate; an unselected gate sits at
* vss, so only one copy carries current and no switch is in the current path.
* M1r: one row of 24 fingers, copy k on fingers 4(k-1) to 4k-1, behind 20
* dummies at each end, so every finger carries an M1 finger's current in the
* kit's diffusion-stress model (sa, sb from the drawn row: 0.29 um end strip,
* 0.54 um pitch). Each copy stays one contiguous device because the kit scales
* its corner threshold shift with the instance's total width; a copy split in
* two halves reads 1.1 % high at ff_hot.
* M2r: each copy in its own deep n-well on its own n1r, one dummy at each end.
* Junction areas are the drawn ones, 0.58 um2 (M1R) and 0.66 um2 (M2R) a finger.
XM1R1 n1r1 gr1 s1r s1r sky130_fd_pr__nfet_01v8 w=16 nf=4 l=0.25 ad=2.32 as=2.32 pd=17.16 ps=17.16 sa=11.09 sb=21.89 sd=0.29   $ 1:50 of M1, same finger and L
XM1R2 n1r2 gr2 s1r s1r sky130_fd_pr__nfet_01v8 w=16 nf=4 l=0.25 ad=2.32 as=2.32 pd=17.16 ps=17.16 sa=13.25 sb=19.73 sd=0.29
XM1R3 n1r3 gr3 s1r s1r sky130_fd_pr__nfet_01v8 w=16 nf=4 l=0.25 ad=2.32 as=2.32 pd=17.16 ps=17.16 sa=15.41 sb=17.57 sd=0.29
XM1R4 n1r4 gr4 s1r s1r sky130_fd_pr__nfet_01v8 w=16 nf=4 l=0.25 ad=2.32 as=2.32 pd=17.16 ps=17.16 sa=17.57 sb=15.41 sd=0.29
XM1R5 n1r5 gr5 s1r s1r sky130_fd_pr__nfet_01v8 w=16 nf=4 l=0.25 ad=2.32 as=2.32 pd=17.16 ps=17.16 sa=19.73 sb=13.25 sd=0.29
XM1R6 n1r6 gr6 s1r s1r sky130_fd_pr__nfet_01v8 w=16 nf=4 l=0.25 ad=2.32 as=2.32 pd=17.16 ps=17.16 sa=21.89 sb=11.09 sd=0.29
XM2R1 sense vb2 n1r1 n1r1 sky130_fd_pr__nfet_01v8 w=32 nf=8 l=0.15 ad=5.28 as=5.28 pd=34.64 ps=34.64 sa=0.79 sb=0.79 sd=0.33   $ 1:50 of M2, same finger and L
XM2R2 sense vb2 n1r2 n1r2 sky130_fd_pr__nfet_01v8 w=32 nf=8 l=0.15 ad=5.28 as=5.28 pd=34.64 ps=34.64 sa=0.79 sb=0.79 sd=0.33
XM2R3 sense vb2 n1r3 n1r3 sky130_fd_pr__nfet_01v8 w=32 nf=8 l=0.15 ad=5.28 as=5.28 pd=34.64 ps=34.64 sa=0.79 sb=0.79 sd=0.33
XM2R4 sense vb2 n1r4 n1r4 sky130_fd_pr__nfet_01v8 w=32 nf=8 l=0.15 ad=5.28 as=5.28 pd=34.64 ps=34.64 sa=0.79 sb=0.79 sd=0.33
XM2R5 sense vb2 n1r5 n1r5 sky130_fd_pr__nfet_01v8 w=32 nf=8 l=0.15 ad=5.28 as=5.28 pd=34.64 ps=34.64 sa=0.79 sb=0.79 sd=0.33
XM2R6 sense vb2 n1r6 n1r6 sky130_fd_pr__nfet_01v8 w=32 nf=8 l=0.15 ad=5.28 as=5.28 pd=34.64 ps=34.64 sa=0.79 sb=0.79 sd=0.33

* SOURCE RETURN
RSR s1r source_sense sky130_fd_pr__res_generic_m1 w=1 l=10   $ drawn strap to the stack's Kelvin tap, 1.24 ohm

* WELLS
* Magic extracts no pw2dn or ps2dn diode, so the well junctions are left to its
* area capacitance (0.12 fF/um2) in the extracted netlist. M1r's deep n-well
* goes to vpa; each M2r's to its own p-well.

* SENSE AND REFERENCE LOADS
* Each resistor is two 8 um segments in series, interleaved with the other's.
* The MIM bottom plates sit on vss, so their plate parasitic loads nothing.
XRS1 vcore rs_mid vss sky130_fd_pr__res_high_po w=8 l=14.03   $ 0.25 V at 200 uA over both segments, leaving M2r headroom at vb2 0.51 vpa; 8 um wide for 0.2 % sigma
XRS2 rs_mid sense vss sky130_fd_pr__res_high_po w=8 l=14.03
XRR1 vcore rr_mid vss sky130_fd_pr__res_high_po w=8 l=13.95   $ together 0.5 % below XRS for the replica's ratio error at tt
XRR2 rr_mid ref vss sky130_fd_pr__res_high_po w=8 l=13.95
XCS sense vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ about 1 pF
XCR ref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ matches XCS
R_iref ref iref sky130_fd_pr__res_generic_m1 w=1 l=2   $ drawn strap, 0.25 ohm
.ends
