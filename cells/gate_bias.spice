.subckt gate_bias vpa vss vb2 vb3 vb4

* DIVIDER
XRA vpa vb4 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ shortest the kit draws, so vb4 sits at vpa and M4 keeps its drive at the knee
XRB vb4 vb3 vss sky130_fd_pr__res_high_po_0p35 l=29 $ vb3 near 0.76 vpa, more drive for M3 at the knee
XRC vb3 vb2 vss sky130_fd_pr__res_high_po_0p35 l=33.1
XRD vb2 vss vss sky130_fd_pr__res_high_po_0p35 l=65.15 $ vb2 near 0.51 vpa, as high as M2r headroom allows with a 0.25 V drop on Rs

* TAP FILTERS
XC4 vb4 vss sky130_fd_pr__cap_mim_m3_1 w=51 l=51 $ with about 1.46 kohm above it the vb4 tap only filters above about 21 MHz
XC3 vb3 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4

* WIRING
CW2 vb2 vss 10f $ wire estimate
CW3 vb3 vss 10f $ wire estimate
CW4 vb4 vss 10f $ wire estimate

.ends
