.subckt bias_dac vcore vss ibias d0 d1 d2 d3 d4 d5 half quarter isolate en vb2 vb1 feed

* MIRROR
* Junction areas and perimeters are first estimates, 0.29 w and 2 (w + 0.58 nf).
XMREF ibias ibias vcore vcore sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=4 mult=4   $ 4 units, so one unit carries ibias/4
C_pgate ibias vss 30f   $ wire estimate

* DATA INVERTERS
XId0n d0_n d0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=2.46 ps=2.46   $ minimum logic inverter
XId0p d0_n d0 vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.76 ps=3.76   $ twice the nfet
XId1n d1_n d1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=2.46 ps=2.46   $ minimum logic inverter
XId1p d1_n d1 vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.76 ps=3.76   $ twice the nfet
XId2n d2_n d2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=2.46 ps=2.46   $ minimum logic inverter
XId2p d2_n d2 vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.76 ps=3.76   $ twice the nfet
XId3n d3_n d3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=2.46 ps=2.46   $ minimum logic inverter
XId3p d3_n d3 vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.76 ps=3.76   $ twice the nfet
XId4n d4_n d4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=2.46 ps=2.46   $ minimum logic inverter
XId4p d4_n d4 vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.76 ps=3.76   $ twice the nfet
XId5n d5_n d5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=2.46 ps=2.46   $ minimum logic inverter
XId5p d5_n d5 vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.76 ps=3.76   $ twice the nfet
XIhalfn half_n half vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=2.46 ps=2.46   $ minimum logic inverter
XIhalfp half_n half vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.76 ps=3.76   $ twice the nfet
XIquartern quarter_n quarter vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=2.46 ps=2.46   $ minimum logic inverter
XIquarterp quarter_n quarter vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.76 ps=3.76   $ twice the nfet
XIisolaten isolate_n isolate vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=2.46 ps=2.46   $ minimum logic inverter
XIisolatep isolate_n isolate vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.76 ps=3.76   $ twice the nfet
XIenn sleep en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=2.46 ps=2.46   $ minimum logic inverter
XIenp sleep en vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.76 ps=3.76   $ twice the nfet

* BINARY CELLS
* Each cell steers its current to vb1 or to vss, so the sources never turn off and the mirror gate is not kicked by a code change.
* mult repeats m on every arrayed device because the kit scales its mismatch by mult alone.
XS0 t0 ibias vcore vcore sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ 1 unit
XON0 vb1 d0_n t0 vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16   $ steering pair, same density as the unit
XOFF0 vss d0 t0 vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XS1 t1 ibias vcore vcore sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=2 mult=2   $ 2 units
XON1 vb1 d1_n t1 vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=2 mult=2   $ steering pair, same density as the unit
XOFF1 vss d1 t1 vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=2 mult=2
XS2 t2 ibias vcore vcore sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=4 mult=4   $ 4 units
XON2 vb1 d2_n t2 vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=4 mult=4   $ steering pair, same density as the unit
XOFF2 vss d2 t2 vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=4 mult=4
XS3 t3 ibias vcore vcore sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=8 mult=8   $ 8 units
XON3 vb1 d3_n t3 vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=8 mult=8   $ steering pair, same density as the unit
XOFF3 vss d3 t3 vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=8 mult=8
XS4 t4 ibias vcore vcore sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=16 mult=16   $ 16 units
XON4 vb1 d4_n t4 vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=16 mult=16   $ steering pair, same density as the unit
XOFF4 vss d4 t4 vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=16 mult=16
XS5 t5 ibias vcore vcore sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=32 mult=32   $ 32 units
XON5 vb1 d5_n t5 vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=32 mult=32   $ steering pair, same density as the unit
XOFF5 vss d5 t5 vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=32 mult=32

* HALF CELL
XSH1 th1 ibias vcore vcore sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ two units in series for half the current
XSH2 th ibias th1 vcore sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XONH vb1 half_n th vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XOFFH vss half th vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* QUARTER CELL
XSQ1 tq1 ibias vcore vcore sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ four units in series for a quarter of the current
XSQ2 tq2 ibias tq1 vcore sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XSQ3 tq3 ibias tq2 vcore sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XSQ4 tq ibias tq3 vcore sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XONQ vb1 quarter_n tq vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XOFFQ vss quarter tq vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* OFFSET CELL
XSO to ibias vcore vcore sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=20 mult=20   $ 20 units, so the corners land near code 32
XONO vb1 vss to vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=20 mult=20   $ always on, matches the switch drop

* OUTPUT LOAD
* The diode runs near M1's own density, so the code trims a mirror and the
* setting holds its current as the die's temperature and pad supply move.
* The shunt's current falls as the die warms, which leaves the diode more of
* the code's current when hot; that cancels the level shift and the higher
* drain that M1 sees against the diode. M1's drain follows vb2, so the sink,
* gated from vb2, takes more of the code's current at a higher pad supply.
XRL vb1 dgate vss sky130_fd_pr__res_high_po w=2 l=1.4   $ small level shift, keeps the LSB near 5 %
XRSH dgate vss vss sky130_fd_pr__res_high_po_0p35 l=10   $ about 12 kohm, most of the code's current at the diode's Vgs
XSK dgate vb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.15 as=0.15 pd=2.16 ps=2.16   $ a few uA, long so its current follows vb2 gently
XMD dgate dgate vss vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.25 ad=2.32 as=2.32 pd=18.32 ps=18.32   $ M1's finger and L, 1:100 of M1
C_vb1 vb1 vss 100f   $ wire estimate

* FEED SWITCH
* Opened during the searches, so each trial settles on vb1 alone and not into
* the board's DC block behind the stack's gate feed; it carries no DC current.
* Low-threshold devices, because at ss, -40 C and a 1.62 V core rail vb1 sits
* near 0.86 V, where a standard pair turns almost off (42 kohm) and g1 would
* take tens of us to follow vb1 after done.
XFN vb1 isolate_n feed vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ a few hundred ohm at ss_cold, small against the 2.6 kohm feed
XFP vb1 isolate feed vcore sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ the low-threshold pfet's least L
C_feed feed vss 20f   $ wire estimate

* STANDBY
* With en low the gate line is held at vcore, so every cell is off whatever
* ibias does, and vb1 and the feed are pulled to vss. The feed has its own
* pull-down because the feed switch may be open if the clock stopped during a
* search; the stack's gate then discharges through the 2.6 kohm feed. The
* line is not held at its working voltage through standby, since its charge
* would leak away over a long standby and the wake would then depend on how
* long the standby lasted. From vcore, ibias brings it back in about 0.5 us.
XPU ibias en vcore vcore sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ holds the line against an ibias left on
XPDV vb1 sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long, so it leaks little from vb1 while off
XPDF feed sleep vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ about 1 kohm, small against the 2.6 kohm feed
.ends
