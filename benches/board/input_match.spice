.subckt input_match src g1side

* FIRST SECTION
CSH1 src 0 3.4p
LIN1 src a 1.5n
RIN1 a b 1.54 $ Q = 15 at 2.45 GHz

* SECOND SECTION
CSH2 b 0 10p
LIN2 b c 2.1n
RIN2 c d 2.16 $ Q = 15 at 2.45 GHz

* GATE LOAD
* RSH in parallel with the gate's own loss under drive (about 380 ohm) sets g1 at 0.85 to 0.89 V
* from 6 dBm available. The two sections match that node to 50 ohm from 2.2 to 2.7 GHz.
RSH d 0 383 $ on the board, since an on-chip res_high_po would follow the resistor corner

* SECOND HARMONIC TRAP
* Shorts g1 at 4.9 GHz. Without it M1's Vgd peak is 0.12 to 0.15 V higher at ff_hot and ff_cold,
* because the gate's second harmonic deepens the trough of g1 at the peak of n1. It costs about
* 0.1 dB of output at tt and ss_hot. Its reactance at f0 is taken up by the two sections.
LTR d e 2n
RTR e f 2.05 $ Q = 15 at 2.45 GHz
CTR f 0 0.5p

CB d g1side 33p $ DC block at the rf_in pin, so RSH and the trap draw no bias current; small, so the gate recharges in about 1 us after standby

.ends
