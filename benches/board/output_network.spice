.subckt output_network drain vpa load

* DRAIN FEED
LCH vpa drain 3.23n
RCH vpa drain 1.49k $ choke loss, Q = 30 at 2.45 GHz

* SECOND HARMONIC SHORT
* With the choke it also tunes out the stack's output capacitance at 3 f0, so the trap below sees an open.
* Tuned for 0.71 pF at rf_out at 7.35 GHz, the schematic stack's at tt (pa_stack_cout). The drawn
* stack gives 0.73 pF, and a retune for it moved no row by more than 0.06 dB or 3 mV.
L2 drain t2 1.51n
R2 t2 t2c 0.775 $ Q = 30 at 2.45 GHz
C2 t2c 0 0.698p

* THIRD HARMONIC BLOCK
L3 drain t3 0.753n
R3 t3 a 0.387
C3 drain a 0.622p

* MATCH TO 50 OHM
C5 a 0 0.0237p
L4 a t4 1.4n
R4 t4 t5 0.717
CB t5 load 19.9p $ DC block

.ends
