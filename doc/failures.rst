Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Bias DAC missed its centre code
-------------------------------
The first cut put the 10 mA point at code 23.8 with an LSB of 5.9 % of Iq.
The load resistor was too long, so vb1 at code 32 sat 40 mV above M1's
gate-source voltage at 10 mA. We shortened the res_high_po load from 7 um to
5.6 um and cut the offset cell from 8 to 4 units, which also brought the LSB
to 4.9 %.

Arrayed devices hid their mismatch
----------------------------------
Mismatch runs of the DAC showed a false error of up to 1.7 LSB at the 31 to 32
carry. The kit scales a device's mismatch by its ``mult`` parameter, not by the
instance multiplier ``m``, so an ``m=32`` cell carried one unit's threshold
error on all 32 units. Every arrayed device now carries ``mult`` equal to ``m``.

Sense and reference resistors mismatched
----------------------------------------
At 2 um wide, Rs and Rr mismatched by about 1.4 % sigma, most of the budget
that the plan gives them. Both are now 4 um wide (about 0.9 %).

Inline comments in SPICE cells
------------------------------
A ``*`` after a device line is not a comment in ngspice and was read as part of
the instance. Inline comments use ``$``. A control-language vector named ``ge``
also collides with the ``ge`` operator, so such names are avoided.
