.subckt clock_gate vcore vss clk en clk_latch

* LATCH CLOCK
* The latch fires only while en is high. A runt pulse when en moves during a
* high phase gives a decision that the logic never reads, because it holds
* the search from en low until the hold after en rises has run out.
* Junction areas are first estimates, 0.29 w and 2 (w + 0.29).
XNA gated_n clk mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ series pair at twice the inverter nfet
XNB mid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA gated_n clk vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XPB gated_n en vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XIn clk_latch gated_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the latch's tail and four precharge gates, about 20 fF
XIp clk_latch gated_n vcore vcore sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CW clk_latch vss 5f   $ wire estimate
.ends
