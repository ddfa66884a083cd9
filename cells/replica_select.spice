.subckt replica_select vcore vss vb1 sel1 sel2 sel3 sel4 sel5 sel6 gr1 gr2 gr3 gr4 gr5 gr6

* COPY GATES
* A selected copy's M1r gate follows vb1 through a transmission gate; the others
* are held at vss. No DC current flows, so the selected gate sits exactly at vb1.
* The gate pair is of low-threshold devices, since a standard pair is near
* 1 Mohm at ss, -40 C with vb1 at 0.86 V and a 1.62 V core rail.
* Junction areas are first estimates, 0.29 w and 2 (w + 0.29).
XIS1n sel1_n sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88   $ minimum logic inverter
XIS1p sel1_n sel1 vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XTN1 vb1 sel1 gr1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ a few kohm into the 40 fF copy gate at ss_cold, settled in ns
XTP1 vb1 sel1_n gr1 vcore sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the low-threshold pfet's least L
XPD1 gr1 sel1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum size, only holds an unselected gate
CW1 gr1 vss 10f   $ wire estimate, switch to the replica row

XIS2n sel2_n sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIS2p sel2_n sel2 vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XTN2 vb1 sel2 gr2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP2 vb1 sel2_n gr2 vcore sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD2 gr2 sel2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
CW2 gr2 vss 10f

XIS3n sel3_n sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIS3p sel3_n sel3 vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XTN3 vb1 sel3 gr3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP3 vb1 sel3_n gr3 vcore sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD3 gr3 sel3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
CW3 gr3 vss 10f

XIS4n sel4_n sel4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIS4p sel4_n sel4 vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XTN4 vb1 sel4 gr4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP4 vb1 sel4_n gr4 vcore sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD4 gr4 sel4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
CW4 gr4 vss 10f

XIS5n sel5_n sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIS5p sel5_n sel5 vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XTN5 vb1 sel5 gr5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP5 vb1 sel5_n gr5 vcore sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD5 gr5 sel5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
CW5 gr5 vss 10f

XIS6n sel6_n sel6 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIS6p sel6_n sel6 vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XTN6 vb1 sel6 gr6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP6 vb1 sel6_n gr6 vcore sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD6 gr6 sel6_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
CW6 gr6 vss 10f
.ends
