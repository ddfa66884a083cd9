.subckt replica vcore vpa vss vb1 vb2 iref sense ref source_sense

* REPLICA STACK
* Junction areas are the drawn ones, 0.58 um2 (M1R) and 0.66 um2 (M2R) a finger.
* A dummy finger at each end of both devices is tied to the source and left out here.
XM1R n1r vb1 s1r s1r sky130_fd_pr__nfet_01v8 w=16 nf=4 l=0.25 ad=2.32 as=2.32 pd=17.16 ps=17.16   $ 1:50 of M1, same finger and L
XM2R sense vb2 n1r n1r sky130_fd_pr__nfet_01v8 w=32 nf=8 l=0.15 ad=5.28 as=5.28 pd=34.64 ps=34.64   $ 1:50 of M2, same finger and L

* SOURCE RETURN
RSR s1r source_sense sky130_fd_pr__res_generic_m1 w=1 l=10   $ drawn strap to the stack's Kelvin tap, 1.24 ohm

* WELLS
* Magic extracts no pw2dn or ps2dn diode, so the well junctions are left to its
* area capacitance (0.12 fF/um2) in the extracted netlist.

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
