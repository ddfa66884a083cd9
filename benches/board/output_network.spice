.subckt output_network drain vpa load

* DRAIN FEED
LCH vpa drain 7.18n
RCH vpa drain 3.31k $ choke loss, Q = 30 at 2.45 GHz

* SECOND HARMONIC SHORT
* With the choke it also tunes out the drain capacitance (0.39 pF) at 3 f0, so the trap below sees an open.
L2 drain t2 2.65n
R2 t2 t2c 1.36 $ Q = 30 at 2.45 GHz
C2 t2c 0 0.399p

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
