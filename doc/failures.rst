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

Stack current-limited at the slow corner
----------------------------------------
The first cut gave 14.93 dBm at ss_hot and 2.21 V on M2 at ff_cold (``pa``,
release 0.1). C2 held g2 at RF ground at vb2 = 0.43 vpa, so at the current
peak M2 ran out of gate drive, n1 fell to 0.13 V and the drain never reached
its knee (fundamental 2.11 V at d4). We widened M2 to 1600 um, raised vb2 to
0.51 vpa and vb3 to 0.76 vpa, tied vb4 to vpa through the shortest divider
resistor, and cut C2 to 3.2 pF so that M1 takes its share of the swing. The
design runs behind each step are summarised in the design review (R9).

Output network tuned for an assumed capacitance
-----------------------------------------------
The output network absorbed 0.39 pF at M4's drain, a figure carried over from
the first cut and never measured. ``pa_stack_cout`` gave 0.71 pF at rf_out at
7.35 GHz at tt on the schematic of that time (0.70 to 0.72 pF over the
corners). Retuning the choke and the second-harmonic trap for 0.71 pF lowered
the drain peak at ff_cold, since the third harmonic is no longer pulled off
its open. On the extracted stack ``pa_stack_cout`` gives 0.73 pF at tt (0.71
to 0.76 pF over the corners). A retune for 0.73 pF moved ss_hot by -0.06 dB and the ff_cold Vds
peak by -3 mV in ``pa_stack_rf`` on the extracted stack, so the network stays
as it is. The small-signal third-harmonic impedance that ``pa`` prints at tt
on the extracted stack is far more sensitive: 651 - j100 ohm with 0.71 pF
absorbed, 419 - j322 ohm with 0.73 pF.

Divider taps moved together
---------------------------
While raising vb3 and vb4 by shortening the top resistors of the gate_bias
divider, vb2 rose with them to 0.51 to 0.52 vpa in several design runs, above
the replica's headroom at that time. The gains of those runs were partly vb2's.
The bottom resistor is now computed from the vb2 target for every change of the
upper ones.

Replica headroom at high pad supply and low core rail
-----------------------------------------------------
With vb2 at 0.49 vpa and a 0.35 V drop on Rs, M2r kept only 0.073 V above its
saturation voltage at ff, 85 C, high resistors, vpa 3.6 V and vcore 1.62 V
(``replica_ratio`` at ff_hot_low_core, schematic). Rs and Rr were shortened for a 0.25 V
drop, which keeps 0.114 V at vb2 = 0.51 vpa. The latch offset (1.98 mV sigma,
``strongarm_trip`` with 100 samples, schematic) is then 0.8 % of Iq.

Stale replica trim
------------------
Rr was 0.21 % shorter than Rs, set for the first cut's ratio error. After M2
and M2r grew and the replica's source strap was drawn, ``replica_ratio`` gave
-0.50 % at tt on the schematic, so Rr is now 0.5 % shorter than Rs.

Extracted stack too slow to simulate
------------------------------------
Magic's netlist of the stack keeps its 1,100 fingers apart, and one ``pa`` run
on it did not finish within signoff's 30-minute limit. The project's own
extraction (``layout/extract_pa_stack.tcl``) merges the parallel fingers. Its
first form gave each merged fet as one 4 um finger with M = nf, which would
have given M1 the mismatch of a single finger, so each merged fet is rewritten
as one device of nf fingers, as in the schematic.

Well junctions after extraction
-------------------------------
Magic extracts no pw2dn or ps2dn diode, and LVS refuses them in the schematic,
so the schematics lost their diode instances when the blocks were drawn. The
extracted netlists carry the deep n-wells as fixed area capacitance (about
0.29 to 0.50 pF per well to the substrate), roughly twice the kit's junction
capacitance at the reverse bias they see, by hand calculation from the kit's
ps2dn model. A netlist of our own with the kit's
diodes put back fails signoff's check that it is an extraction of the cell.
The extra load on n1 to n3 gave M4 a larger share of the swing than on the
schematic (2.04 V at ff_cold in ``pa`` with the stack and replica extracted,
before the resizing), so the gate capacitors were sized again on the
extracted stack. The well bias figure still reads the node voltages.

Stack rows too long for the caps
--------------------------------
At 400 fingers M2's row reached under C2 and under RF3's column, and the n2
plate shorted to the g3 route's landing (LVS). C2 is now anchored 20 um left of
M2's row, RF3 stands above its gate route, and C3 and C4 moved 4 um right.

Bias error taken as an input shift
----------------------------------
The model first applied the small-signal gain change of a bias error as a
shift of the drive along the AM-AM curve. At 6 dBm that predicted -0.14 dB for
the stack at 10.0 mA against 10.54 mA, where the transistors move by 0.02 dB.
Four runs at fixed codes held at 6 dBm (build/model_dev/codes, extracted stack,
tt) gave 17.62, 17.79, 17.94 and 18.10 dBm at 5.2, 7.7, 10.5 and 14.8 mA, so the
large-signal output moves by only about 5 % of the small-signal gain change:
the driven stack sets its own average current. The model now takes the share
left at drive from a code step in the ramp transient and lets it fall as
1 / (1 + (a/a_bias)^2) with the source amplitude a.

Code step slower than its window
--------------------------------
The first code step (32 to 24 at 6 dBm) was read from the last window of its
100 ns and gave -0.09 dB, half of what the fixed-code runs give. The output
still fell with a time constant near 80 ns, because the bottom gate follows
the DAC through its output resistance. The bench now fits one time constant
to the windows after the step and takes the settled value (-0.18 dB at tt,
``signoff sim signoff/napstak.toml model --corner tt`` on the extracted stack,
build/model_dev/sim1).

Model decks without the kit's compatibility mode
------------------------------------------------
The model's decks first failed with "could not find a valid modelname" on the
extracted stack's wide fets. ngspice needs ``set ngbehavior=hsa`` for SKY130's
binned models, which signoff writes into the start-up file that
SPICE_USERINIT_DIR names. The model bench runs under signoff, which sets it;
a run by hand must set it too.

Ramp faster than the self-bias
------------------------------
The model's AM-AM was first taken from the rising ramp alone, which passes
6 dBm at about 400 ns. There the stack's average current had not caught up
with the drive, and the output read 17.80 dBm where the held drive gave
17.93 dBm, so error_db (0.11 dB at tt) was mostly the bench's own lag
(``signoff sim signoff/napstak.toml model --corner tt`` on the extracted
stack, build/model_dev/sim1). The held windows before the code step now set
the settled gain at 6 dBm.

Held drive extrapolated past its data
-------------------------------------
The first fix of the ramp's lag fitted one time constant to the held windows
too. After the drive falls from 8 to 6 dBm they drift by only 0.014 dB, and
the fit ran to its longest time constant and gave 18.03 dBm, where a run held
at 6 dBm for 300 ns at the same code gives 17.94 dBm (build/model_dev/codes,
extracted stack, tt). The held point is now the mean of its last two windows,
and only the code and supply steps, which move by tenths of a dB, are
extrapolated, with the time constant bounded at twice the window.

Two-tone through an unbounded polynomial
----------------------------------------
The first two-tone search read -8 dBc of IMD3 at its lowest drive. The
envelope of two tones passes through zero, and the gain polynomial, fitted
from -13 to 8 dBm, was evaluated at -60 dBm and below, far outside its data
(re-analysis of the build/model_dev/run3 ramp at tt). The polynomials now hold
their edge values outside the fitted drive, and the search keeps the two
tones' peak envelope inside it.

Planted model faults that moved too little
------------------------------------------
A fault in the calibration path moves error_db only if the calibrated current
lands far from 10 mA, because the driven stack's output changes by only
0.46 dB per factor e of Iq at 6 dBm. Three slips were run through ``pa`` at tt
on the extracted stack first (build/model_dev/fault1 to fault3): the latch's
tail gate on vcore (code 60, 18.36 dBm), iref and ibias swapped at the
macro's instance (code 0, but the DAC then runs at 20 times its current,
18.34 dBm) and the replica's two gates swapped (code 11, 17.26 dBm). Against
17.90 dBm clean none clears 0.5 dB with margin. vb2 written twice at the
replica's instance makes the replica carry more than iref at every code, so
the search ends at code 0 and the macro gives 16.39 dBm (build/model_dev/fault4,
the tt deck of that run with the instance line changed). That one is the
planted fault.

Stack current lost in the bias sweep
------------------------------------
The bias deck first printed an empty current at every code. The current was
kept in a vector of the operating point's plot, and the AC run that followed
made another plot current, where the echo found no such vector. The current
is now held in a shell variable before the AC run, and the bench fails on any
line of the sweep that does not hold three numbers.

Extraction that matched only in total
-------------------------------------
The merged extraction of release 0.3 agreed with Magic's flat one in total
capacitance (4,069.5 against 4,071.8 fF), but each device cell's p-well was
extracted in its own cell and joined the substrate net. pw2 to pw4 and vss
vanished from the netlist and pw1 carried 2,242 fF against Magic's 185 fF
(``layout/node_caps.py`` on the release 0.3 script's output against
``signoff extract layout/magic_flat.toml pa_stack``). About 0.8 pF sat on
wrong nodes, among it each upper gate's capacitance to its own p-well, which
is gate-source capacitance and not capacitance to ground. The stack is now
flattened before its fingers merge, and the build fails when any named node
differs from Magic's flat extraction by more than 5 %. On the faithful netlist
the release 0.3 stack gives 17.46 dBm at tt instead of 17.90 dBm.

Gate capacitors that followed the MIM corner
--------------------------------------------
At the re-paired corners the release 0.3 stack, extracted flat, gave
14.98 dBm at ss_hot (low capacitors) and 2.02 V on M4 at ss_cold (high
capacitors), through ``signoff sim signoff/napstak.toml pa``. Each upper gate
divides its swing as a MIM against the device's own Cgs, and the MIM moves
-11 to +12 % with its corner while Cgs does not. The gate capacitors are now
chains of nfet_01v8 capacitors held in inversion, in series with a MIM block
many times larger that only takes the DC.

Gate capacitor to the drain fed the wrong phase
-----------------------------------------------
A MOS capacitor from each upper gate to its own drain, the other candidate
that sees only the device's Vgd, gave 4.45 to 9.09 dBm on the stack bench
(``pa_stack_rf`` on a candidate cell with the extraction's wiring). The drain
swings in phase with the source and further, so the capacitor pulls the gate
along with the drain and the gate-source swing collapses to about 0.06 V,
leaving the whole swing on M1. Kept beside the MIMs, it acts as a smaller
capacitor to ground that swings through depletion. It was dropped.

Wiring gate-drain capacitance was part of the sharing
-----------------------------------------------------
Crossing the drain plates over the gate rails on metal4 halved the wiring
gate-drain capacitance (79 to 42 fF on g4 to d4), which raised ss_hot from
14.98 to 15.31 dBm but raised M4 from 2.02 to 2.13 V at ss_cold and to
2.09 V at ff_cold (``signoff sim signoff/napstak.toml pa``, MIM gate
capacitors unchanged). The wiring capacitance had been acting as part of each
gate's division, so the gate capacitors were sized again on the repaired
wiring.

A constant the deck could not read
----------------------------------
The first load-mismatch deck failed at every phase on ``pi`` in a ``.param``
line, which ngspice does not define in the compatibility mode that signoff
sets. The deck now writes the constants out.

Junction test that loaded the whole kit
---------------------------------------
The first tests of the junction step took 135 s, because each ngspice run
loaded the kit's whole typical library for two diode cards. The step now reads
the two diode cards and the typical corner's multipliers alone.

Extraction of the MOS capacitors
--------------------------------
The first extraction of the stack with its MOS capacitor chains was cut short
and then gave capacitor junctions about 160 times too large. ext2spice writes
a perimeter over 1,000 um as ``1.26984k``, which the finger merge did not read,
and for a fet whose drain is its source Magic puts the whole net's diffusion on
one device, which the merge then multiplied by the finger count. The merge now
reads the ``k`` suffix and shares each such net's diffusion among its devices
by finger count.

Chains sized on the old wiring
------------------------------
The chains first sized on the release 0.3 wiring put M4 at 2.06 to 2.08 V at
ss_cold and ff_cold once the drain plates crossed the gate rails on metal4,
and the top capacitor of the g4 chain left inversion (0.87 V) at ss_hot
(``pa_stack_rf`` on candidate cells with the repaired extraction's wiring).
The chains were sized again on that wiring, with about 22 % less capacitance
on g3 and g4 and the chain taps 0.42 vpa under their gates, and once more on
the drawn chains' own extraction, which gave 2.03 V on M4 at ss_cold
(``signoff sim signoff/napstak.toml pa``) until the g4 chain lost another
15 % and the g2 and g3 chains gained 15 and 10 %.

A DC block that slowed the calibration
--------------------------------------
The board match puts a 100 pF DC block at the rf_in pin, behind which a
383 ohm shunt goes to ground. During calibration that block hangs on vb1
through the 2.6 kohm gate feed, a time constant of about 260 ns against the
500 ns low phase, so a 16-LSB trial step is still 1.25 to 2.6 LSB short at
the latch edge (``cal_settle`` at eleven crossings of ``make crossings``;
release 0.3 had 0.03 to 0.14 LSB). The searches still end on the static code
there and every calibration row is met, but the margin is gone. A 20 pF block
with the second section's inductor at 2.2 nH brings the settling back to 0.016
to 0.089 LSB at the locked corners with S11 at most -13.0 dB (design runs in
build/cb/d), but it lowers the gate drive at ss_hot and the output row failed
there in CI at 15.99 dBm (``signoff run signoff/napstak.toml`` in a fresh clone
of commit 9a51fb6). A 33 pF block left 0.36 LSB at tt. The release keeps the
100 pF block and lists the settling in the pending list; the cure is a match
that keeps the drive with a smaller block, or a vb1 decoupled from the gate
feed.

A replica in short diffusion
----------------------------
The release 0.4 replica put its four M1r fingers behind one dummy at each
end, so each finger saw 0.83 um of diffusion to its edges against the 200-finger
row of M1. No netlist passed sa and sb, so every run treated the two alike. With
the drawn values passed, a replica finger carries 0.879 of an M1 finger's
current at tt and 0.892 at ff_hot (``finger_stress``, "one_dummy_ratio"), which
would set Iq about 13 % high on silicon. The replica's M1r row now has 20
dummies at each end, the stack and the replica pass sa, sb and sd from the
drawn diffusion in their schematics and in the project's own extractions
(``layout/stress.py``), and a row of the project's own holds the worst copy
within 0.5 % at tt and ff_hot.

A copy split for a common centroid
----------------------------------
The first arrangement of the six copies split each into two pairs of fingers,
mirrored about the row's centre, each pair its own instance (w = 8, nf = 2).
The kit scales a corner's threshold shift with the instance's total width, so
at ff, 85 C such a copy carried 1.0 to 1.2 % more a finger than M1 against
0.5 to 0.6 % for contiguous four-finger copies (design runs of the bare
devices at 1.0 V of drain, 20 dummies, outside the project). Each copy is now one
contiguous device of four fingers; the six copies together are centred in the
row, and the calibration's mean over them cancels a linear gradient.

A feed switch that did not conduct at ss_cold
---------------------------------------------
The first feed switch between vb1 and the gate feed was a pair of standard
nfet_01v8 and pfet_01v8 devices, 10 um wide. At ss, -40 C with a 1.62 V core
rail, vb1 sits near 0.86 V and the pair measured 8 kohm at 0.80 V and 42 kohm
at 0.86 V (review finding V1, its own runs), so g1 would have taken 15 to
28 us to follow the final code after done and the RF rows would have run at a
wrong bias. The switch is now of nfet_01v8_lvt (20 um, L 0.15) and
pfet_01v8_lvt (20 um, L 0.35), and the copy select switches are low-threshold
as well.

Calibration bench read the half cell at the wrong level
-------------------------------------------------------
The first six-copy ``cal`` bench read the half and quarter cells as
v(xtop.xanalog.half), a node that does not exist at that level (the cells'
ports are the macro's own nets, v(xtop.half)). ngspice printed an error, the
failed measure kept its last value, and the bench still printed a code. The
code reading now fails the bench when a level cannot be read.

Operating points of the whole macro in cal_settle
-------------------------------------------------
``cal_settle`` found each code's settled vb1 with an ``op`` of its copy of the
analog blocks, 64 times, but every ``op`` also solved the calibrating macro of
the same deck, which needs source stepping and a transient fallback each time.
That is why ``make crossings`` of release 0.4 finished the bench at 11 of 31
cases. The copy of the bias blocks now steps through every code of every
replica copy, 50 ns a code, inside the same transient.

A replica ratio read from an unsettled operating point
------------------------------------------------------
At one crossing (tt, 3.0 V, -40 C) ``finger_stress`` on the extracted replica
printed copy ratios of 2.2 against about 1.0 at every other case (``make
crossings``, build/crossings_blocks). Magic extracts each resistor body as a
node with capacitance only, so every operating point of the bench fell over to
ngspice's transient one, and there it was read before the replica had
settled. The bench now sets a 1e12 ohm shunt on every node, the operating
points converge directly, and the case gives 0.997 (0.39 %) with the other
corners unchanged.

A secant search that converged
------------------------------
``pa_stack_rf`` finds the stack's bottom-gate bias by five secant steps. At
two crossings (tt, 3.6 V pad with a 1.62 V core rail, and ss, 3.6 V, 85 C with
low resistors and high capacitors) it reached the bias exactly before the
fifth step, the next step divided by zero, and signoff voided both runs
although their figures printed (``make crossings``, build/crossings_blocks).
The slope is now updated only from a step that moved the bias.

A standby divider that moved the taps
-------------------------------------
The first standby cut opened the gate bias divider at its foot with a 5 V
nfet and left a 3.3 times longer divider with the same taps in parallel. In
standby at tt vb2 rose from 1.75 V to 2.13 V and vpa drew 23.7 uA
(``standby``, first version). With the foot open, the current of both upper
strings flows through the standby divider's lower segments alone, so the taps
climb. The main divider would have to open at both ends, which needs a 5 V
pfet and a level shifter at vpa. The divider is now one string, 3.3 times its
former resistance (496 kohm), never switched.

A DAC mirror that held its charge for too short a time
------------------------------------------------------
With the DAC's gate line pulled to vcore in standby, the stack current came
back 0.45 us after en rose, the time ibias needs to pull the 10 pF line down
(``standby`` at tt, first version). Two ways of holding the line at its
working voltage instead were tried. A header pfet that cut the cells'
sources let the held line follow them down to -0.58 V, which forward-biases
the switch junction at the line. Cutting the cells on their drain side kept
the line still, but the fresh review of the changed plan computed that its
charge leaks away through the open switch (the unit current 28 % low after
100 ms at ff, 85 C), so a wake after a long standby would be as slow as from
vcore and slower than the benches, which hold standby for 2 us, could show.
The line is pulled to vcore again, so every wake starts from the same state
and the bench sees the slowest one: the stack current is within 2 % 1.45 to
1.84 us after en rises at the five corners (``standby``).

A DC block that slowed the wake
-------------------------------
After a standby the DAC (about 100 uA) must put about 0.8 V back on the
board's DC block through the gate feed. With 100 pF the stack current took
3.2 us to come within 2 % at tt (``standby``). The DC block is now 33 pF.
With the DAC restarting from vcore the current is within 2 % 1.45 to 1.84 us
after en rises at the five corners (``standby``). It costs about 0.06 dB of
output at ss_hot on the stack's block bench (``pa_stack_rf``, 16.34 to
16.29 dBm) and 0.11 dB in the macro (``pa``, 16.21 dBm in release 0.5 to 16.10 dBm in
CI's run of commit 28bb787, together with the divider and hold changes).

A standby operating point that was not one
------------------------------------------
The standby bench read M1's drain at 1.57 V at tt and 5 mV higher a
microsecond later, against 1.76 V from a converged operating point (in the
version that held the DAC's gate line, whose held and cut nodes had no DC
path). The operating point fell over to ngspice's transient one, which left
the stack's floating drains where its ramp did; the whole macro's standby
operating point does so without the held line too. The standby benches now set a 1e15 ohm shunt on every node, which
lets the operating point converge and carries femtoamps.

An en fall that reached the search registers unsynchronised
-----------------------------------------------------------
The en synchroniser is cleared asynchronously so that an en low is kept while
the clock is stopped. Its output first fed the search registers directly, so
an en fall within a setup time of the edge that raises done could let some
registers take the abandon path and others the final step, and done would
stay high over a mixed setting. One more flop, sampled on the falling edge,
now feeds every search register (``logic``, 987 cases).

Simulations that crashed when the logic library was replaced
------------------------------------------------------------
Copying a rebuilt sar_cal_cosim.so over the one that running ngspice
processes had loaded crashed all of them (exit codes -11 and -7, ``standby``
and ``wake`` design runs). The Makefile moves the new library into place,
which keeps the old file alive for running processes; copies by hand do the
same now.

A sign-off run over its 30 minutes
----------------------------------
The first ``.ci/run`` with standby and wake took 36 min 44 s on 8 cores. The
wake bench ran 1.25 us of drive and started last, the model's drive ramp ran
at 4 ps steps in the planted model fault too, and the longer hold added 2 us
to every calibrating run. Eight workers instead of seven made every run
slower (a pa run 415 to 538 s against 259 to 323 s), since the model bench's
three decks and the stack's own configuration already add processes, so the
macro stays on seven. The wake bench now reads 50 ns windows, its rows come
first among the project's own, kfactor's operating point converges with a
1e15 ohm shunt (181 to 139 s at tt), cal ends 2 us sooner, the ripple's drive
starts 100 ns later, the model's ramp takes 8 ps steps (error_db 0.002 to
0.015 dB at tt) and ``make test`` builds its prerequisites side by side. The
run before the last two changes took 30 min 18 s.

A held setting that lost its current as the die warmed
-------------------------------------------------------
The setting found at start-up is held until the next reset, but the bias DAC
put a level shift of about 0.1 V (its 5.6 um load resistor) on top of a diode
at a quarter of M1's density. That shift barely moves with temperature, while
the gate-voltage difference that it stands for grows as the die warms, so at a
held code the stack lost about a fifth of its current from -40 to 85 C. At
ss_hot a die calibrated at -40 C (setting 31.5 LSB) idled at 8.24 mA at 85 C
and gave 15.90 dBm, 15.88 dBm with the calibration at 3.6 V (``held_setting``
at 1 ps steps and 250 ns of drive, on the release 0.6 DAC). The pad supply
moved it too, because M1's drain follows vb2 and the DAC does not: a setting
found at 3.6 V lost about 5 % at 3.0 V (design review, release 0.7). The
diode now runs near M1's own density with a short level shift, a shunt
resistor across the diode takes more current when cold, and a long nfet gated
from vb2 takes more when the pad supply is high.

Breakpoint trains that set no breakpoints
-----------------------------------------
The RF benches forced small steps with a pulse source of zero width, which
ngspice 45 turns into breakpoints only at its first edges, so the drive ran at
the simulator's own steps: 6.25 ps on average at ss_hot (40,132 points over
251 ns of the pa bench, a design run). A pulse with equal rise, width and fall
does set every edge, but each breakpoint costs about four short steps. The
trains are gone and the benches say which steps they take. At those steps the
pa bench reads the output at ss_hot about 0.07 dB above a run at 2 ps steps
(16.08 against 16.01 dBm on the same setting). The held-setting bench runs
at a fixed 2 ps maximum step, where halving the step moved the output by
0.005 dB (15.907 against 15.902 dBm at ss_hot on the release 0.6 DAC, 250 ns
of drive). Halving it once more, to 0.5 ps, raised the output by 0.12 dB
(16.020 dBm) with trapezoidal and Gear integration alike, while vb2 drifted
upward under the drive 2.4 times as fast as at 1 ps; this was not explained,
and the 2 ps figure is the lower of the two.
