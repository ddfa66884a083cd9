.subckt gate_bias vpa vss vb2 vb3 vb4 vc2 vc3 vc4

* DIVIDER
* The divider stays on in standby, so it alone sets the standby current from
* vpa: 496 kohm, 423 kohm at the low resistor corner, at most 8.5 uA at 3.6 V.
* Opening it would leave a tap at vpa or at vss. The end contacts (about
* 590 ohm each) are counted in the taps' ratios.
XRA vpa vb4 vss sky130_fd_pr__res_high_po_0p35 l=4.09 $ vb4 38 mV under vpa, so M4 keeps its drive at the knee
XRB vb4 vb3 vss sky130_fd_pr__res_high_po_0p35 l=99.46 $ vb3 near 0.77 vpa, more drive for M3 at the knee
XRC1 vb3 vc4 vss sky130_fd_pr__res_high_po_0p35 l=82.46 $ vc4 0.42 vpa under vb4 for the g4 chain
XRC2 vc4 vb2 vss sky130_fd_pr__res_high_po_0p35 l=28.50 $ vb2 near 0.52 vpa, less M1 stress at ff_hot and in standby for the same ss_hot power
XRD1 vb2 vc3 vss sky130_fd_pr__res_high_po_0p35 l=73.39 $ vc3 0.42 vpa under vb3 for the g3 chain
XRD2 vc3 vc2 vss sky130_fd_pr__res_high_po_0p35 l=104.08
XRD3 vc2 vss vss sky130_fd_pr__res_high_po_0p35 l=46.66 $ vc2 0.42 vpa under vb2 for the g2 capacitor

* TAP FILTERS
XC4 vb4 vss sky130_fd_pr__cap_mim_m3_1 w=51 l=51 $ with about 5.4 kohm above it the vb4 tap filters above about 6 MHz
XC3 vb3 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
XCC4 vc4 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCC3 vc3 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCC2 vc2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* WIRING
CW2 vb2 vss 10f $ wire estimate
CW3 vb3 vss 10f $ wire estimate
CW4 vb4 vss 10f $ wire estimate
CWC2 vc2 vss 10f $ wire estimate
CWC3 vc3 vss 10f $ wire estimate
CWC4 vc4 vss 10f $ wire estimate

.ends
