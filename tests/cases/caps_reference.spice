* reference: Magic's flat form
.subckt stack out g1 vss
X0 out g1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
C0 g1 out 2.0e-14
C1 out vss 3.0e-15
C2 g1 vss 1.5e-15
C3 net_n1_2_m3 out 1.0e-16
.ends
