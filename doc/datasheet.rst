napstak datasheet
=================

napstak is a 2.45 GHz transmit power amplifier macro on SKY130 for the radio
of a wireless microcontroller. Four stacked nfet_01v8 devices, each in its own
deep n-well, deliver 16 dBm or more into 50 ohm from the 3.3 V pad supply with
6 dBm available at the input. The upper gates float at RF on chains of MOS
capacitors of the stack's own oxide, in series with MIM feet that take only
the DC, so the drain swing divides between the four devices in the same way
at either capacitor corner and none of them sees more than 2.0 V. The board's output network loads the stack as
continuous class-F, with the second harmonic reactive and the third open.

At start-up the macro calibrates its own quiescent current. Six 1:50 replicas
of the two lower devices, a StrongARM latch and a 6-bit successive-approximation
search, run once on each replica, set the bottom-gate bias through a current
DAC to the mean of the six codes, so the stack idles at 10 mA at any corner,
at the temperature and pad supply where it calibrated. The calibration takes
51 cycles of the 4 MHz clock after the reset is released and then holds its
setting until the next reset, through any number of standbys. The held
setting does not follow later changes of temperature or supply, but the DAC's
load keeps the idle current near 10 mA as they move (8.85 to 10.66 mA on
settings carried across the ranges at ss_hot and ff_cold, Held setting). With en low the macro draws about 7 uA from vpa and well under 1 uA
from vcore, and it comes back at its held setting within 2 us of en rising.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 8 60

   * - Port
     - Type
     - Function
   * - rf_in
     - input
     - Bottom gate, AC-coupled through the input match
   * - rf_out
     - output
     - Top drain, fed from vpa through the output network's choke
   * - vpa
     - supply
     - Pad supply of the stack and the gate bias divider
   * - vcore
     - supply
     - Core rail of the DAC, replica, latch and logic
   * - vss
     - ground
     - Substrate and sources
   * - iref
     - input
     - Reference current sunk by the host, Iq/50 (200 uA)
   * - ibias
     - input
     - Bias current of the DAC, sunk by the host (10 uA)
   * - clk
     - input
     - Calibration clock for the latch and the logic
   * - rst_n
     - input
     - Active low; the search starts when it rises
   * - en
     - input
     - Standby when low, core domain, asynchronous to clk
   * - done
     - output
     - High when the code is final
   * - code[5:0]
     - output
     - DAC code, for observation

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Pad supply vpa
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Core rail vcore
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Carrier frequency
     - 2.2
     - 2.45
     - 2.7
     - GHz
   * - Available input power, 50 ohm source
     -
     - 6
     -
     - dBm
   * - Calibration clock
     -
     - 4
     -
     - MHz
   * - Reference current iref
     -
     - 200
     -
     - uA
   * - DAC bias current ibias
     -
     - 10
     -
     - uA

The input match and the output network are board parts, modelled as lumped
networks with inductor Q of 15 and 30 (benches/board). The input match holds a
383 ohm shunt at the gate side of its 33 pF DC block and a trap at 4.9 GHz,
which give a small-signal S11, at the calibrated bias, of -12.2 dB or better
from 2.2 to 2.7 GHz at every corner. Under the 6 dBm drive the match is poorer
at the low band edge. The macro must see no RF while it calibrates, and the
RF may start 3 us after done rises, when the bottom gate has followed the
final setting into the match's DC block. A larger DC block slows the wake (100 pF: 3.2 us at tt).

Electrical characteristics
--------------------------

Every figure below comes from one whole sign-off run of the release 0.6
sources with the held-setting bias DAC (``signoff run signoff/napstak.toml``
in CI's ``.ci/run`` on a fresh clone of commit dac4c86, 2026-12-22), with pa_stack and the replica extracted
from their layouts (capacitance only, the deep n-well junctions at the kit's
diode capacitance at their bias, sa, sb and sd from the drawn diffusion) and
the bias DAC, gate bias divider, copy switches, latch swap and latch as
schematics. The plots are drawn from the same run by ``make datasheet``. RF
figures are at 6 dBm available and 2.45 GHz.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
     - Unit
   * - Output power
     - 18.00
     - 19.39
     - 16.10
     - 19.77
     - 18.53
     - >= 16
     - dBm
   * - Drain efficiency
     - 44.4
     - 49.2
     - 37.8
     - 50.9
     - 43.2
     - >= 30
     - %
   * - Peak Vds, worst device
     - 1.70 (M4)
     - 1.93 (M4)
     - 1.52 (M4)
     - 1.96 (M3)
     - 1.88 (M1)
     - <= 2.0
     - V
   * - Peak Vgd, worst device
     - 1.53
     - 1.67
     - 1.48
     - 1.73
     - 1.78
     - <= 2.0
     - V
   * - Peak gate-to-bulk voltage of a gate capacitor
     - 1.75
     - 1.94
     - 1.55
     - 1.98
     - 1.92
     - <= 2.0
     - V
   * - Supply power, vpa and vcore
     - 143.1
     - 177.3
     - 108.5
     - 187.0
     - 165.7
     - <= 240 at tt
     - mW
   * - Quiescent current, calibrated
     - 9.91
     - 10.00
     - 10.24
     - 10.06
     - 10.09
     - 9 to 11
     - mA
   * - Quiescent current at the reset code
     - 12.39
     - 14.08
     - 9.38
     - 15.63
     - 11.00
     -
     - mA
   * - Final setting, code with half and quarter cells
     - 27.5
     - 25.5
     - 34.5
     - 23.5
     - 30.5
     -
     - LSB
   * - Worst small-signal S11 at the calibrated bias, 2.2 to 2.7 GHz
     - -13.1
     - -13.2
     - -12.2
     - -14.0
     - -13.3
     - <= -10
     - dB
   * - Least stability factor K, 0.1 to 10 GHz
     - 3.30
     - 2.00
     - 3.21
     - 2.64
     - 4.53
     - > 1 (goal)
     -
   * - Worst replica copy's current a finger against M1's
     - 0.41
     - 1.10
     - 0.90
     - 0.38
     - 0.31
     - <= 0.5 at tt and ff_hot
     - %

The corners are tt (3.3 V, 1.8 V, 27 C), ss_cold (3.6 V, 1.62 V, -40 C, high
resistors and capacitors), ss_hot (3.0 V, 1.62 V, 85 C, low), ff_cold (3.6 V,
1.98 V, -40 C, high) and ff_hot (3.6 V, 1.98 V, 85 C, low). Each transistor
corner is paired with the capacitor corner that hurts it.

At tt we also measured:

- Output power 17.96 and 17.24 dBm at 2.2 and 2.7 GHz, with drain efficiency 44.7 and 37.9 %
  (limits 15 dBm and 25 %).
- Small-signal S11 at the calibrated bias of -13.1, -16.5 and -16.5 dB at 2.2,
  2.45 and 2.7 GHz.
- Spur from 20 mV of 40 MHz ripple on vpa: -52.3 dBc (limit -40 dBc).
- Calibrated quiescent current over 20 mismatch samples: 9.80 to 10.24 mA, 1.09 % sigma over mean. Before
  calibration the same samples spread 3.12 %. Over 300 samples at tt
  (``make cal300``, release 0.5 sources, not rerun) the calibrated spread was
  1.22 % against 2.20 % before calibration, and over 100 samples at ff_hot
  (``make cal100_ff_hot``, same) 1.22 %.
- Every deep n-well junction stays at least 0.111 V reverse-biased over the
  whole run (ff_cold), and the output settles within 0.029 dB (ss_hot).

The margins on the binding rows are thin: 0.10 dB of output at ss_hot and
43 mV of Vds at ff_cold. The pa bench drives the stack at the simulator's own
steps, about 6 ps at ss_hot, where it reads about 0.07 dB above a run at
2 ps steps on the same setting (16.01 dBm, a design run of the held-setting
deck), so at ss_hot the output's real margin is a few hundredths of a dB.

Behavioural model
-----------------

The package ``model`` describes the amplifier at one corner. Gain in dB and
insertion phase are polynomials of the available input power, fitted to a
transient whose drive rises 20 dB in 400 ns at a fixed code, and set to the
settled values of a held drive at 6 dBm. A change of the pad supply scales the
AM-AM curve along the line of unit slope by 20 log10((vpa - Vk)/(vpa0 - Vk)),
and adds a phase pushing. A bias error moves the small-signal gain as a DC and
AC sweep over the 64 codes gives it, and only the share 1/(1 + (a/a_bias)^2) of
that change is left at a source amplitude a. The model is memoryless, so its
two-tone figure holds for tone spacings well below 1.8 MHz, where the stack's
self-bias follows the envelope.

The figures below come from the model bench of the same sign-off run. The
model is fitted to runs of the extracted stack at tt and compared with the
macro's own extracted ``pa`` run.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 10

   * - Figure at tt
     - Value
     - Limit
     - Unit
   * - Model against the calibrated macro, output at 6 dBm
     - 0.039
     - <= 0.5
     - dB
   * - Total output of two tones at -25 dBc IMD3
     - 14.27
     - >= 11 (goal)
     - dBm
   * - Knee Vk of the supply pushing
     - 1.06
     -
     - V
   * - Phase pushing
     - 13.0
     -
     - deg/V

The phase pushing was 3.9 deg/V in release 0.5 and 12.7 deg/V in release 0.6. The model reads its supply
step 150 ns after the step, and the taps of the divider, now 3.3 times its
former resistance, follow vpa with time constants near a microsecond, so
they have not caught up by then; this was not separated further. The ramp
runs at steps of at most 8 ps (4 ps before), which moved the model's output
by 0.013 dB at tt.

Below the crossing, the gain's expansion puts a hump in the IMD3 curve. The
model bench reports it 0.191 dB below -25 dBc, but that margin is the spacing
of the bench's 400-point drive grid, not the hump's height (design review,
third round, R27). The model's margin is taken off the grid with the model's
repair in release 0.9.

.. image:: img/am_am_pm.png

.. image:: img/pout_frequency.png

Calibration
-----------

While rst_n is low the code is 32 with the half-LSB cell on, the first replica
is selected, and the stack sees no RF. rst_n is asserted asynchronously and
its release is taken through two flops on the falling clock edge; the logic
then holds the reset setting for twelve more falling edges, 3 us at 4 MHz, in
which the DAC comes up from standby. Six searches follow,
one on each replica, each of six trials on the falling clock edges, MSB first,
with the half and quarter cells off. During the searches a switch cuts the DAC
from the stack's gate feed, so each trial settles on the DAC's own small load
and not into the board's DC block. The latch compares the selected replica's
drop on its sense resistor with the reference current's drop on a matched
resistor at each rising edge, and a replica current above iref clears the
trial bit. On alternate searches the latch inputs are exchanged and its
decision inverted, so the latch offset enters three searches with each sign.
After the sixth search the logic applies the mean of the six codes plus half an
LSB, rounded to a quarter LSB through the half and quarter cells, closes the
feed switch, deselects the replicas and raises done. One LSB is 4.7 % of Iq
at tt (``bias_dac_span``, a design run).

The DAC's output load sets vb1 from the code's current. A diode-connected
nfet_01v8 with M1's finger and L, 1:100 of M1, runs near M1's own current
density under a short res_high_po level shift, so the code trims what is in
effect a current mirror. A res_high_po shunt across the diode and a long nfet
gated from vb2 each take part of the code's current. The shunt takes more when
the die is cold and the nfet more when the pad supply is high, so they offset
the level shift and M1's drain, which follows vb2. The offset cell carries 20
units, so the corners land between 23.5 and 34.5 LSB.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Step, in falling clock edges from the first that sees rst_n high
     - Edges
   * - Reset synchroniser
     - 0 and 1
   * - Hold at the reset setting
     - 2 to 13
   * - Search of replica k (k = 1 to 6)
     - 6k + 8 to 6k + 13
   * - Setting applied, done high
     - 50

When en is released after rst_n (a reset during standby), every step comes
one edge later, counted from the first falling edge that sees en high.

.. image:: img/calibration_trace.png

The calibration logic has a self-checking testbench (every threshold from
below code 0 to above code 63 for six replicas with four latch offsets, resets
held and pulsed at every edge, releases swept across a falling edge, a clock
stopped after every trial), a reset test in Icarus with every input unknown
until reset, also with the clock started after the release, and the stock
OpenROAD flow on sky130hd. The testbench also covers standby: a reset during
standby, en and rst_n released together and swept across a falling edge, en
falling at every edge of a calibration, en toggled during the hold, and en
low after done with the clock running and stopped (987 cases). In the same
sign-off run the flow gives no routing or DRC violation, setup slack 22.2 ns (slow) and 23.8 ns (fast)
of the 250 ns period with the port budgets, hold slack 0.52 ns (slow) and 0.12 ns (fast) with a 5 %
derate, and a highest clock of 71.3 MHz for the register paths at the slow
corner.

Held setting
~~~~~~~~~~~~

The calibration sets 10 mA at the temperature and pad supply where it runs,
and the setting then holds until the next reset. It does not follow later
changes of temperature or supply, but the DAC's load keeps the idle current
near 10 mA as they move. The ``held_setting`` bench calibrates the macro, with
its logic, at the far end of the temperature range, of the pad supply range,
or of both, and then drives the held setting at the corner at a 2 ps maximum
step for 400 ns. In the same sign-off run:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Calibrated at
     - ss_hot (85 C, 3.0 V): Iq, output
     - ff_cold (-40 C, 3.6 V): Iq, peak Vds
     - Limit
   * - The far temperature, the corner's pad supply
     - 10.66 mA, 16.07 dBm
     - 8.85 mA, 1.95 V
     - >= 16 dBm, <= 2.0 V
   * - The far temperature and the far pad supply
     - 10.66 mA, 16.07 dBm
     - 9.45 mA, 1.95 V
     - >= 16 dBm, <= 2.0 V
   * - The corner's temperature, the far pad supply
     - 9.82 mA, 16.02 dBm
     - 10.06 mA, 1.95 V
     - >= 16 dBm, <= 2.0 V

Peak abs(Vgd) stays at or below 1.74 V in every case at ff_cold. The held
current rises with temperature at the slow corner and falls slightly with it
at the fast one. It also follows ibias (hand calculation, design review,
held setting), which the rules under Standby and wake bound. A reset restores
10 mA at the present conditions.

Standby and wake
----------------

With en low the stack's bottom gate is pulled to vss, the bias DAC's gate
line is held at vcore so that no DAC cell conducts, vb1 goes to vss (which
turns the selected replica copy off), and the latch's clock is gated off. The
gate bias divider stays on, so the upper gates keep their bias and no device
sees more than 2.0 V. The code, the half and quarter cells and done hold
through standby. After en rises the DAC comes up at the held setting and the
bottom gate recharges the DC block; no search runs. A search that was running
when en fell is abandoned (done low, code 32 with the half cell) and runs
again in full once en is back, after the twelve-edge hold; a reset during
standby waits for en the same way.

.. list-table::
   :header-rows: 1
   :widths: 50 14 14 12 10

   * - Figure (CI run, ``standby`` and ``wake``)
     - tt
     - Range over the corners
     - Limit
     - Unit
   * - Current from vpa in standby
     - 7.38
     - 7.04 to 8.85
     - <= 10 at tt
     - uA
   * - Current from vcore in standby
     - 0.054
     - 0.048 to 0.744
     - <= 5 at tt
     - uA
   * - DC Vds and abs(Vgd) of any device in standby (M1)
     - 1.76
     - 1.59 to 1.96
     - <= 2.0
     - V
   * - Quiescent current 2.5 us after a wake at the held code
     - 9.91
     - 9.91 to 10.22
     - 9 to 11
     - mA
   * - Quiescent current after a calibration released in standby
     - 9.91
     - 9.91 to 10.24
     - 9 to 11
     - mA
   * - Wake time, drive keyed 1.9 us after en (ss_hot, ff_cold)
     - -
     - 1.95, 1.95
     - <= 2
     - us
   * - Peak Vds, abs(Vgd) after the wake (ss_hot; ff_cold)
     - -
     - 1.51, 1.48; 1.98, 1.67
     - <= 2.0
     - V
   * - Peak abs(Vgd) with 6 dBm in standby, forbidden (ff_cold, ss_cold)
     - -
     - 2.49, 2.43
     - none (forbidden)
     - V

Rules for the radio:

- iref and ibias must be on and settled when en rises; the benches switch
  them with en, so a reference block that starts later needs its own lead.
- ibias must not drift with temperature or supply after the calibration. A
  held setting moves about 2.5 % of Iq for each 1 % of ibias at ss_hot.
- Drive must be off before en falls and may be keyed no earlier than 1.9 us
  after en rises, and only with done high. With 6 dBm applied in standby M1
  takes 2.49 V (ff_cold) and 2.43 V (ss_cold) across its gate and drain (``standby_drive``, ff_cold and
  ss_cold), because its gate sits at vss while its drain floats near vb2.
- en must stay high from the reset's release until done; if it falls in the
  last clock period of a calibration, the final step may keep a decision read
  as standby began (at most a sixth of an LSB on the setting).
- vcore must be present whenever vpa is, and a reset is needed after vcore
  returns. vpa must be settled 10 us before the reset's release, since the
  divider's taps settle with time constants near a microsecond.
- vpa must take at least 10 us to rise from 0 V, because the lower taps lag a
  faster ramp and M3 and the gate capacitors then see more than 2.0 V.
- en must be low before vpa is removed, because with en high the wells of M3
  and M4 are pulled below vss as vpa falls.

Device stress
-------------

At ff_cold the drain swing is largest. In the same sign-off run (extracted
core) the four devices share it within 0.13 V, and M3 carries the most
(1.96 V). Each gate capacitor of the chains stays between 1.00 and 1.98 V
gate to bulk, in inversion and within the thin oxide's 2.0 V. The stack's rows now
carry their drawn sa, sb and sd, which give every finger about 10 % more
current at a given bias than the netlists of release 0.4; the calibration
sets the bias, so the peaks moved by at most 0.02 V. In releases 0.4 and 0.5
the worst peaks came in the first 12 ns of RF (at ff_cold in release 0.5, M3
1.97 V there and 1.90 V in the last 20 periods; waveforms read at ss_hot and
ff_cold, design review, release 0.5); the pa bench's waveforms were not read
again on the release 0.6 sources or since. At a 2:1 load mismatch at tt the worst device reached 1.93 V
(M4, 40 + j30 ohm, ``make mismatch`` on the release 0.4 sources; not rerun).

.. image:: img/stress_ff_cold.png

Layout
------

The stack with its gate capacitor chains occupies 75,941 um2 and the replica
8,117 um2 (bounding boxes, from the same sign-off run). The replica holds its
six M1r copies in one 64-gate row with 20 dummies at each end, each M2r copy
in its own deep n-well, and Rs and Rr interleaved between dummy strips. The
chains' MIM feet hold about 13,500 um2 of MIM. Both blocks are clean in
Magic's DRC and match their schematics in netgen LVS in their own sign-off
configurations (``signoff run signoff/pa_stack.toml`` and
``signoff/replica.toml``, both SIGNOFF PASS in the same CI run).

.. list-table::
   :header-rows: 0

   * - .. image:: img/pa_stack.png
     - .. image:: img/replica.png

Limits not met
--------------

Every row of the specification is met at every locked corner, and so is
every standby, wake and held-setting row of the project's own. The margins
are thin (0.10 dB of output at ss_hot at the pa bench's steps, 0.02 dB on a
held setting at 2 ps steps, 43 mV of Vds at ff_cold), and the design's own
targets of 16.3 dBm and 1.9 V, and 2.0 V at the band edges at ff_cold (2.02 V
at 2.7 GHz, a design run of ``pa`` on the same sources), are not reached. The replica's copies
carry 0.9 % (ss_hot) and 1.1 % (ss_cold) less a finger than M1 in the kit's
model, against the 0.5 % that the project holds at tt and ff_hot. Drive in
standby, which this datasheet forbids, puts up to 2.49 V on M1. These are
listed in ``signoff/pending``.
