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

At start-up the macro calibrates its own quiescent current. A 1:50 replica of
the two lower devices, a StrongARM latch and a 6-bit successive-approximation
search set the bottom-gate bias through a current DAC, so the stack idles at
10 mA at any corner. The calibration takes seven cycles of the 1 MHz clock and
then holds its code until the next reset.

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
     - 1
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
383 ohm shunt at the gate side of its DC block and a trap at 4.9 GHz, which
give S11 of -13.7 dB or better from 2.2 to 2.7 GHz at every corner. The macro
must see no RF while it calibrates.

Electrical characteristics
--------------------------

Every figure below comes from one whole sign-off run of the release 0.4
sources (``signoff run signoff/napstak.toml``, 2026-12-21), with pa_stack and
replica extracted from their layouts (capacitance only, the deep n-well
junctions at the kit's diode capacitance at their bias) and the bias DAC, gate
bias divider and latch as schematics. The plots are drawn from the same run by
``make datasheet``. RF figures are at 6 dBm available and 2.45 GHz.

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
     - 17.98
     - 19.36
     - 16.05
     - 19.73
     - 18.51
     - >= 16
     - dBm
   * - Drain efficiency
     - 43.7
     - 48.4
     - 37.2
     - 50.2
     - 42.7
     - >= 30
     - %
   * - Peak Vds, worst device
     - 1.72 (M4)
     - 1.95 (M4)
     - 1.54 (M4)
     - 1.96 (M3)
     - 1.90 (M1)
     - <= 2.0
     - V
   * - Peak Vgd, worst device
     - 1.55
     - 1.70
     - 1.51
     - 1.76
     - 1.81
     - <= 2.0
     - V
   * - Peak gate-to-bulk voltage of a gate capacitor
     - 1.76
     - 1.94
     - 1.55
     - 1.98
     - 1.92
     - <= 2.0
     - V
   * - Supply power, vpa and vcore
     - 144.7
     - 179.4
     - 109.4
     - 188.3
     - 167.3
     - <= 240 at tt
     - mW
   * - Quiescent current, calibrated
     - 10.12
     - 10.61
     - 10.14
     - 9.77
     - 9.77
     - 9 to 11
     - mA
   * - Quiescent current at the reset code
     - 10.06
     - 12.93
     - 7.55
     - 14.14
     - 8.54
     -
     - mA
   * - Final code
     - 31
     - 27
     - 38
     - 24
     - 34
     -
     -
   * - Worst S11, 2.2 to 2.7 GHz
     - -14.9
     - -14.6
     - -13.7
     - -14.1
     - -14.9
     - <= -10
     - dB
   * - Least stability factor K, 0.1 to 10 GHz
     - 2.99
     - 1.68
     - 3.04
     - 2.55
     - 4.45
     - > 1 (goal)
     -

The corners are tt (3.3 V, 1.8 V, 27 C), ss_cold (3.6 V, 1.62 V, -40 C, high
resistors and capacitors), ss_hot (3.0 V, 1.62 V, 85 C, low), ff_cold (3.6 V,
1.98 V, -40 C, high) and ff_hot (3.6 V, 1.98 V, 85 C, low). Each transistor
corner is paired with the capacitor corner that hurts it.

At tt we also measured:

- Output power 18.01 dBm at 2.2 GHz and 17.20 dBm at 2.7 GHz, with drain
  efficiency 44.5 % and 37.6 % (limits 15 dBm and 25 %).
- S11 of -15.0, -16.1 and -14.9 dB at 2.2, 2.45 and 2.7 GHz.
- Spur from 20 mV of 40 MHz ripple on vpa: -53.6 dBc (limit -40 dBc).
- Calibrated quiescent current over 20 mismatch samples: 9.45 to 10.49 mA.
  Before calibration the same samples spread 2.16 % (sigma over mean).
- Every deep n-well junction stays at least 0.109 V reverse-biased over the
  whole run (ff_cold), and the output settles within 0.014 dB (ss_hot).

The margins on the binding rows are thin: 0.05 dB of output at ss_hot and
37 mV of Vds at ff_cold.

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
     - 0.044
     - <= 0.5
     - dB
   * - Total output of two tones at -25 dBc IMD3
     - 14.48
     - >= 11 (goal)
     - dBm
   * - Knee Vk of the supply pushing
     - 1.14
     -
     - V
   * - Phase pushing
     - 3.9
     -
     - deg/V

Below the crossing, the gain's expansion puts a hump in the IMD3 curve. The
model bench reports it 0.10 dB below -25 dBc, but that margin is the spacing
of the bench's 400-point drive grid, not the hump's height (design review,
third round, R27). The model's margin is taken off the grid in the next
release.

.. image:: img/am_am_pm.png

.. image:: img/pout_frequency.png

Calibration
-----------

While rst_n is low the code is 32 with the half-LSB cell on, and the stack sees
no RF. After rst_n rises the logic runs six trials on the falling clock edges,
MSB first, with the half cell off. The latch compares the replica's drop on its
sense resistor with the reference current's drop on a matched resistor at each
rising edge, and a replica current above iref clears the trial bit. After the
last trial the half cell comes back on and done rises, which centres the
quantization error. One LSB is about 5 % of Iq at tt.

.. image:: img/calibration_trace.png

The calibration logic has a self-checking testbench (every threshold from
below code 0 to above code 63 with four latch offsets, and resets in
mid-search), a reset test in Icarus with every input unknown until reset, and
the stock OpenROAD flow on sky130hd. In the same sign-off run the flow gives no routing or DRC
violation, setup slack 97.5 ns (slow) and 99.0 ns (fast), hold slack 0.83 ns
(slow) and 0.22 ns (fast) with a 5 % derate, and a highest clock of 262 MHz
for the register paths at the slow corner.

Device stress
-------------

At ff_cold the drain swing is largest. In the same sign-off run (extracted
core) the four devices share it within 0.12 V, and M3 carries the most
(1.96 V). That peak, like M4's, comes in the first 12 ns of RF; settled, M3
and M4 peak at 1.89 and 1.85 V. Each gate capacitor of the chains stays
between 1.01 and 1.98 V gate to bulk, in inversion and within the thin
oxide's 2.0 V. The waveforms behind these peaks were read at ss_hot and
ff_cold (design review, release 0.4). At a 2:1 load mismatch at tt the worst
device reaches 1.93 V (M4, 40 + j30 ohm, ``make mismatch``).

.. image:: img/stress_ff_cold.png

Layout
------

The stack with its gate capacitor chains occupies 75,941 um2 and the replica
3,911 um2 (bounding boxes, from the same sign-off run). The chains' MIM feet
hold about 13,500 um2 of MIM. Both blocks are clean in Magic's DRC
and match their schematics in netgen LVS in their own sign-off configurations
(``signoff run signoff/pa_stack.toml`` and ``signoff/replica.toml``, both
SIGNOFF PASS on the release 0.4 sources).

.. list-table::
   :header-rows: 0

   * - .. image:: img/pa_stack.png
     - .. image:: img/replica.png

Limits not met
--------------

Every row of the specification is met at every locked corner, and every row
of the ``pa`` and ``cal`` benches at the 31 crossings of its ranges that
``make crossings`` runs. The margins are thin
(0.05 dB of output at ss_hot, 37 mV of Vds at ff_cold), and the design's own
targets of 16.3 dBm and 1.9 V, and 2.0 V at the band edges at ff_cold (2.02 V
at 2.7 GHz), are not reached. They are listed in ``signoff/pending``.
