.subckt strongarm vcore vss clk inp inn comp
* Junction areas are first estimates until layout: ad = as = 0.29 w, pd = ps = 2 (w + 0.58 nf).

* TAIL AND INPUT PAIR
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16  $ weak, keeps the pair near threshold for gain
xinp xa inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=36.6 ps=36.6  $ 8 um2 gate, about 1.7 mV sigma
xinn xb inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=36.6 ps=36.6  $ same as xinp

* REGENERATIVE PAIRS
xlna oa ob xa vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3  $ offset enters at about 1/20
xlnb ob oa xb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3  $ same as xlna
xlpa oa ob vcore vcore sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=2 ad=0.58 as=0.58 pd=6.32 ps=6.32  $ long l against pfet mismatch
xlpb ob oa vcore vcore sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=2 ad=0.58 as=0.58 pd=6.32 ps=6.32  $ same as xlpa

* PRECHARGE
* All four are weak on purpose. A fast reset empties the input pair's channel at once and kicks both inputs by
* about 40 mV. Spread over a few ns it stays near 10 mV, and 500 ns of reset is still ample.
xpoa oa clk vcore vcore sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16  $ reset in about 5 ns at ss_cold
xpob ob clk vcore vcore sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16  $ same as xpoa
xpxa xa clk vcore vcore sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16  $ clears memory on the pair drains
xpxb xb clk vcore vcore sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16  $ same as xpxa

* OUTPUT INVERTERS
* They keep the set-reset latch state off oa and ob, which would otherwise load the two sides unequally.
xina sa oa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16  $ small load on oa
xipa sa oa vcore vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16  $ 2:1 for pfet mobility
xinb sb ob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16  $ same as xina
xipb sb ob vcore vcore sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16  $ same as xipa

* NOR SET-RESET LATCH
* sa sets comp and sb clears it. Both are low while clk is low, so comp holds through reset.
xnsa compb sa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16  $ as the inverter nfet
xnqa compb comp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16  $ as the inverter nfet
xpsa pa sa vcore vcore sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ series pair, twice the inverter pfet
xpqa compb comp pa vcore sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ same as xpsa
xnsb comp sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16  $ same as xnsa
xnqb comp compb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16  $ same as xnqa
xpsb pb sb vcore vcore sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ same as xpsa
xpqb comp compb pb vcore sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ same as xpsa

* WIRING
cwtail tail vss 2f  $ wire estimate
cwxa xa vss 1f  $ wire estimate
cwxb xb vss 1f  $ wire estimate
cwoa oa vss 2f  $ wire estimate
cwob ob vss 2f  $ wire estimate
cwsa sa vss 1f  $ wire estimate
cwsb sb vss 1f  $ wire estimate
cwcompb compb vss 1f  $ wire estimate
.ends
