.subckt latch_swap vcore vss swap sense ref inp inn

* INPUT EXCHANGE
* With swap low the latch sees ref on inp and sense on inn; with swap high the
* two are exchanged, so the latch's offset enters the search with the other
* sign and averages out over pairs of searches. The switches carry no DC
* current. sense and ref sit near vcore, where the pfet conducts.
* Junction areas are first estimates, 0.29 w and 2 (w + 0.29).
XIn swap_n swap vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88   $ minimum logic inverter
XIp swap_n swap vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XRPN ref swap_n inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRPP ref swap inp vcore sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ about 600 ohm, so the latch's kick lands on the 1 pF loads
XSNN sense swap_n inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNP sense swap inn vcore sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPN sense swap inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPP sense swap_n inp vcore sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNN ref swap inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNP ref swap_n inn vcore sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWP inp vss 5f   $ wire estimate
CWN inn vss 5f   $ wire estimate
.ends
