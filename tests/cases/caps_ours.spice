* ours: the same capacitance, Magic's own units and a split element
.subckt stack out g1 vss
X0 out g1 vss vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.15
C0 out g1 20f
C1 vss out 1.5f
C2 vss out 1.5f
C3 g1 vss 0.0015p
C4 m3_100_200# out 0.1f
.ends
