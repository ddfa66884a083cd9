.subckt input_match src g1side

* DC BLOCK
CB src a 20p

* SERIES ARM
* Left well short of resonance with the gate, so g1 swings about 0.8 V at tt instead of the full matched swing.
LIN a b 2n
RIN b g1side 2.05 $ Q = 15 at 2.45 GHz

* SHUNT ARM
CSH a 0 0.1p

.ends
