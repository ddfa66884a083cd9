.subckt replica vcore vpa vss vb1 vb2 iref sense ref source_sense

* REPLICA STACK
* Junction areas are first estimates, 0.29 w and 2 (w + 0.58 nf).
XM1R n1r vb1 s1r vss sky130_fd_pr__nfet_01v8 w=16 nf=4 l=0.25 ad=4.64 as=4.64 pd=36.64 ps=36.64   $ 1:50 of M1, same finger and L
XM2R sense vb2 n1r n1r sky130_fd_pr__nfet_01v8 w=24 nf=6 l=0.15 ad=6.96 as=6.96 pd=54.96 ps=54.96   $ 1:50 of M2, same finger and L

* SOURCE RETURN
RSR s1r source_sense sky130_fd_pr__res_generic_m1 w=1 l=20   $ to the stack's Kelvin tap, hand estimate

* WELLS
* The p-well and deep n-well of M2R are shorted, so only its substrate diode is modeled.
XDPW1 vss vpa sky130_fd_pr__model__parasitic__diode_pw2dn area=60 perim=32   $ M1R p-well, 8 x 7.5 um
XDNW1 vss vpa sky130_fd_pr__model__parasitic__diode_ps2dn area=100 perim=40   $ M1R deep n-well, 10 x 10 um
XDNW2 vss n1r sky130_fd_pr__model__parasitic__diode_ps2dn area=100 perim=40   $ M2R deep n-well, tied to its own p-well
C_n1r n1r vss 5f   $ wire estimate

* SENSE AND REFERENCE LOADS
* The MIM bottom plates sit on vss, so their plate parasitic loads nothing.
XRS vcore sense vss sky130_fd_pr__res_high_po w=4 l=20.27   $ 0.35 V at 200 uA, 4 um wide for matching
XRR vcore ref vss sky130_fd_pr__res_high_po w=4 l=20.225   $ 0.21 % below XRS for the replica's ratio error at tt
XCS sense vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ about 1 pF
XCR ref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ matches XCS
R_iref ref iref sky130_fd_pr__res_generic_m1 w=1 l=2   $ short metal strap
C_sense sense vss 20f   $ wire estimate
C_ref ref vss 20f   $ wire estimate
.ends
