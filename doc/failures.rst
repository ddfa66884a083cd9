Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.
Every figure here is from a schematic run at tt, made with ``signoff sim``
through the bench named in the entry, unless the entry says otherwise.

Bias DAC missed its centre code
-------------------------------
The first cut put the 10 mA point at code 23.8 with an LSB of 5.9 % of Iq
(``bias_dac_span``).
The load resistor was too long, so vb1 at code 32 sat 40 mV above M1's
gate-source voltage at 10 mA. We shortened the res_high_po load from 7 um to
5.6 um and cut the offset cell from 8 to 4 units, which also brought the LSB
to 4.9 %.

Arrayed devices hid their mismatch
----------------------------------
Mismatch runs of a 40-unit array of DAC cells (a design deck that the project
does not keep) showed a false error of up to 1.7 LSB at the 31 to 32 carry.
The kit scales a device's mismatch by its ``mult`` parameter, not by the
instance multiplier ``m``, so an ``m=32`` cell carried one unit's threshold
error on all 32 units. Every arrayed device now carries ``mult`` equal to
``m``.

Sense and reference resistors mismatched
----------------------------------------
At 2 um wide, Rs and Rr differ by about 0.9 % sigma, by hand calculation from
the kit's res_high_po body and head mismatch coefficients, against the 0.3 %
that the calibration budget gives them. Both are now 4 um wide, which the same
calculation puts at about 0.4 %. That is still above the budget, so the pair
is widened again when mismatch is closed.

Inline comments in SPICE cells
------------------------------
A ``*`` after a device line is not a comment in ngspice and was read as part of
the instance. Inline comments use ``$``. A control-language vector named ``ge``
also collides with the ``ge`` operator, so such names are avoided.

Gate capacitors from the small-signal rule
------------------------------------------
The stacked-FET rule gave C2 to C4 of 0.25, 0.11 and 0.07 pF. With them the
upper gates followed their sources, M2 could not conduct at the current peak,
and the output was 8 dBm (``pa_stack_rf``). The capacitors were sized in transient instead, on
each device's Vds and Vgd peaks (C2 8 pF, C3 0.63 pF, C4 0.25 pF).

Wider upper devices detuned the output
--------------------------------------
Widening M3 and M4 from 800 to 1200 um alone lost 1.2 dB (``pa_stack_rf``), because the added
capacitance upset the swing sharing and the output tuning. C3 and C4 were
scaled with the width and the output network was retuned for 0.39 pF at M4's
drain.

RF turn-on overshoot
--------------------
A step start of the RF drive added an overshoot to the run-wide stress peaks
(M4 reached 2.00 V against 1.91 V in steady state, ``pa_stack_rf``). The bench generator now
ramps its envelope over 10 ns, as a real one does.

Latch offset with a strong tail
-------------------------------
With a 2/0.15 tail the input pair ran at about 0.9 V overdrive, so the
regenerative nfets' offset reached the input at about 0.45 and the trip point
had 4.6 mV sigma (``strongarm_trip`` with 20 samples). A weak 0.5/2 tail keeps the pair near threshold, which
brings that share to about 0.05 and the sigma to 2.3 mV.

Latch kickback
--------------
With a fast tail and fast precharge devices, the pair's channel charge reached
the inputs at once, about 27 mV at the rising edge and 41 mV at reset (``strongarm_trip``). A
slow tail and weak precharge pfets spread it over a few ns, about 10 mV at tt.
Dummy input devices driven by the clock only moved the spike in time and were
dropped.

Input pad left open
-------------------
The first pa_stack joined ``in`` to nothing, since g1 was its own net, so the
operating point of ``pa_stack_rf`` failed with a singular matrix at the input.
A metal route from ``in`` to g1 closes it.

Logic started without a reset
-----------------------------
The co-simulated logic acts on the edges of rst_n. With rst_n low from time
zero it saw no edge and held code 0 until the first falling clock edge. The
bench now starts rst_n high and pulls it low at 50 ns, as a power-on reset
pulse would.

Control-language traps in the benches
-------------------------------------
- ``<`` and ``>`` redirect output in the ngspice control language, so a
  comparison written with them wrote files and gave nonsense. The benches use
  ``lt`` and ``gt``.
- A vector of the control language shadowed a node of the same name after the
  first analysis, which left one block bench with no RF drive (-275 dBm).
- A ``save`` list also limits what a later ``op``, ``ac`` or ``sp`` analysis
  keeps, so the S-parameters and the operating points of the analog copy were
  missing until they were saved.
- A search of the bottom-gate bias in ``pa_stack_rf`` diverged because it
  read the source current with the wrong sign.
- Vectors belong to the plot of the analysis that made them. Values carried
  from an operating point back to the transient's plot go through a shell
  variable.

Co-simulated outputs dropped a change
-------------------------------------
One sample of a whole ``signoff run`` (``cal``, tt, sample 2, schematic)
calibrated to 3.35 mA at code 15 while the logic had decided code 31, and the same deck, rerun with ngspice by hand, gave code 31 on every one of
64 runs. Under valgrind, ngspice 45's d_cosim model compares each output
with XSPICE event memory that it never initialised, so the first change of an
output pin is dropped whenever that memory happens to hold the new value. Here
bit 4 never rose at the pins. The d_cosim shell now drives every pin high,
then low from the first reset edge, and hands the pins to the logic at the
next rising clock edge, so each pin's memory holds a real value before the
logic drives it. The logic itself is unchanged.
