Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
specification and the plan, each hunting one kind of failure by hand
calculation with the kit's model cards. Their faults merge into the eight rows
below, and the plan carries each fix. The last column gives the run that covers
the row in release 0.1 and what it gave. Every run is on schematics with
estimated wire loads. The figures of ``pa`` and ``cal`` come from
``signoff run signoff/napstak.toml``, the others from
``signoff sim benches/blocks/blocks.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - DAC range. vb1 as the DAC current into res_high_po alone misses the
       10 mA point at ss, -40 C with low resistors (top code gives about
       0.59 V against 0.70 V) and at ff, 85 C with high resistors (code 0
       gives 0.47 V against 0.45 V).
     - high
     - The DAC current flows through a diode-connected nfet_01v8 with M1's L
       and finger width in series with the res_high_po load, so vb1 tracks
       the threshold and the code trims only the rest.
     - ``bias_dac_span`` at the five corners and eight crossings of
       transistor and resistor corners at -40 and 85 C. At tt vb1 spans
       0.622 to 0.937 V over codes 0 to 63 and the 10 mA point is code 31.97
       (LSB 4.9 % of Iq). Over all 13 runs the 10 mA point lies between codes
       26.2 (ff, high resistors, -40 C) and 38.2 (ss, low resistors, 85 C),
       at least 19 codes from either end.
   * - R2
     - Calibration budget. A 16 x 0.15 um replica gives 3.4 % sigma of Iq,
       and all 20 fixed samples pass only about 79 times in 100.
     - high
     - M1 and M1r at L = 0.25 um, M1r one instance with nf, Rs and Rr at least
       2 um wide (4 um drawn), LSB 5 % of Iq at tt, DAC unit sigma under 1.5 %.
     - The locked row ``iq_calibrated_mismatch`` (``cal``, 20 samples). In
       ``signoff run`` the 20 samples at tt give 9.58 to 10.72 mA. Design
       runs of 20 samples with ``signoff sim`` (other seeds) gave 9.43 to
       10.60 mA at tt and 9.10 to 10.42 mA at ff_cold, the closest to a
       limit. The 300-sample run for the tail was not made.
   * - R3
     - vb1 settling. The main bottom gate hangs on vb1 through its feed
       resistor, so at 5 MHz a 16-LSB step is still about 1.2 LSB short at the
       latch edge and the search can end up to 1.7 LSB off.
     - high
     - Clock at 1 MHz, and DAC load and feed resistor sized so a 16-LSB step
       settles to a quarter LSB at the replica within the 500 ns low phase.
     - ``cal_settle``: vb1 at each latch edge against the settled vb1 of the
       same code, and the search's code against a static sweep with an ideal
       comparison. Worst trial error 0.030 LSB at tt, 0.080 LSB at ss_cold and
       0.020 LSB at ff_hot. The search and the sweep agree at all three
       (codes 32, 29 and 36). ``bias_dac_settle`` gives 1e-4 LSB for a
       16-LSB step 500 ns after the edge at tt.
   * - R4
     - Latch kickback. sense and ref behind 3 kohm with 65 and 12 fF dip by
       0.09 and 0.28 V when the input pair fires, a one-sided error near the
       whole offset budget.
     - high
     - Equal 1 pF MIM capacitors on sense and ref, replica wells off sense,
       latch offset budget 3.5 mV with kickback.
     - ``strongarm_trip`` with both inputs behind 1.75 kohm res_high_po and
       1 pF MIM, 1 mV steps. At tt the trip lies within 0.5 mV of zero
       (the step's resolution), the largest kick on an input is 9.6 mV and
       its differential part 0.21 mV. Over 20 mismatch samples the trip point
       has 2.28 mV sigma. The cal run printing the replica current at the
       final code and one above was not made.
   * - R5
     - Replica headroom and ratio. sense at vcore - 0.6 V leaves M2r at
       0.375 V Vds (ratio off 1 to 2 %), and below saturation at vpa 3.6 V
       with vcore 1.62 V. 1 Mohm across iref and ibias adds 0.6 and 9.5 %.
     - medium
     - Rs drop about 0.35 V, M2r kept 0.1 V above saturation at that
       crossing, the remaining ratio error removed by the size of Rr, bench
       sources with 100 Mohm, Iq taken as the stack's own current.
     - ``replica_ratio``: 50 I(M1r)/I(M1) - 1 is -0.21 % at tt and -0.55 %
       at vpa 3.6 V with vcore 1.62 V, where M2r has 0.52 V Vds, 0.42 V above
       its saturation voltage. n1 and n1r differ by 8.9 mV at tt.
   * - R6
     - Gate-drain stress. With 0.8 V on the bottom gate, Vgd at ff_hot is
       2.02 V, and 2.07 V with the sharing spread.
     - medium
     - Bottom-gate amplitude bounded at the fast corners, gate capacitors
       tuned on the larger of Vds and Vgd of each device.
     - ``pa`` prints each device's peaks. Vgd peaks at 1.47 V at tt (M1),
       1.61 V at ff_cold and 1.51 V at ff_hot (M2), with a bottom-gate
       amplitude of 0.92 V at tt and 0.90 V at the fast corners. Vds is the
       binding one: M2 reaches 2.21 V and M3 2.09 V at ff_cold, and M2
       2.06 V at ff_hot, so the ``vds_peak`` row is pending.
   * - R7
     - Wells. Tying M4's deep n-well to rf_out loads the open third, and M1
       was not in deep n-well.
     - medium
     - All four in deep n-well: M1's to vpa, M2 to M4 tied to their own
       p-wells, nothing on rf_out.
     - ``pa`` prints the least reverse bias of every junction that is not
       shorted over the whole run: 0.128 V at tt, 0.099 V at ff_cold and
       0.085 V at ss_cold, all reverse. The AC run of pa_stack for the
       capacitance at rf_out at 7.35 GHz was not made. The third-harmonic
       impedance below assumes 0.39 pF at M4's drain.
   * - R8
     - Harmonic plane. The open third set at the rf_out pin leaves 0.26 pF
       of M4's output capacitance inside it and pulls ss_hot to about
       15.7 dBm.
     - medium
     - Terminations set at M4's intrinsic drain with the output capacitance
       absorbed into the output network.
     - ``pa`` prints the third-harmonic impedance at M4's intrinsic drain,
       1002 - j315 ohm, next to 17.56 dBm and 44.1 % at tt. ss_hot gives
       14.93 dBm and 34.1 %, so the ``pout`` row is pending there.

Second round: closing the corners and drawing the core
======================================================

The first cut was read as at a review (netlists, the drain and gate waveforms
of ``pa`` at tt, ss_hot and ff_cold, the sign-off values, a 100-sample
calibration run), and the new parts of the plan went to a reviewer with the
specification, the plan and the locked limits. Unless a row says otherwise,
the figures below come from ``signoff run signoff/napstak.toml`` with pa_stack
and replica extracted from their layouts and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R9
     - The stack is current-limited. At ss_hot the drain minimum was 1.12 V
       and the fundamental at d4 2.11 V (14.93 dBm); at ff_cold M2 took
       2.21 V while M1 took 1.37 V.
     - high
     - M2 widened to 1600 um, vb2 raised to 0.51 vpa, vb3 to 0.76 vpa and vb4
       to vpa, C2 cut from 8 to 3.2 pF, C3 0.5 pF, C4 0.19 pF, sized on the
       extracted stack. The output network retuned for the measured drain
       capacitance (R7).
     - ``pa`` prints d4's minimum and fundamental and each device's peaks.
       See the table below. pout holds at every locked corner (16.17 dBm at
       ss_hot) and vds_peak too (1.93 V at ff_cold). The plan's own targets
       are not reached: 2.43 V of fundamental at ss_hot against 2.47 V, and
       1.93 V against 1.85 V at ff_cold, with the four shares within 6 %.
   * - R10
     - vb2 above 0.49 vpa leaves M2r under its 0.1 V floor at ff, 85 C, high
       resistors, vpa 3.6 V, vcore 1.62 V.
     - high
     - vb2 at 0.51 vpa needed the plan's alternative: Rs drop cut to 0.25 V
       (two 14.03 um segments), latch offset then 0.8 % of Iq.
     - ``replica_ratio`` at ff_hot_low_core, schematic: M2r 0.114 V above
       saturation, ratio error -0.62 %. ``signoff run signoff/replica.toml`` at that
       corner: 9.74 mA.
   * - R11, R12
     - The model cannot fail, and its CPU time.
     - medium
     - Belongs to the model of release 0.3.
     - Not built in this release; the model rows stand in the pending list.
   * - R13
     - Ground return shared by M1 and M1r.
     - medium
     - Kelvin port source_sense at the middle of M1's source plate. The drawn
       strap to vss is 111.8 um of metal3 (2.5 mohm); with the plate between
       tap and strap the shared part is about 2.9 mohm. The tap is 1 by 6 um
       of metal4 (0.28 ohm) and M1r's own strap 1.24 ohm of metal1, all in
       both schematics as the kit's metal resistors.
     - ``cal`` on the drawn stack and replica: 10.02 mA at tt and 10.41 mA at
       ss_cold (``signoff run signoff/replica.toml``). The planted fault that
       leaves out the tap's via3 fails LVS (``signoff run
       signoff/pa_stack.toml``, faults).
   * - R14
     - Calibration widened the spread at tt.
     - medium
     - Each term measured alone (table below); Rs and Rr widened to 8 um.
     - ``make terms`` and ``make cal300``, results below.
   * - R15
     - No crossing of the specification's ranges was run.
     - medium
     - ``pa``, ``cal`` and every block bench run at 15 crossings.
     - ``make crossings``. Eleven cases meet every row. Four miss and could
       not be mended, and stand in the pending list with their figures (see
       Crossings below).
   * - R16
     - The settle figure compared two adjacent windows.
     - low
     - The earlier window now ends 100 ns before the last one.
     - settle_db is 0.018 to 0.048 dB at the locked corners and at most
       0.071 dB at the crossings.
   * - R17
     - K below 1 (stretch).
     - low
     - A bottom-gate stabiliser was tried on the board side: 15 ohm in
       parallel with 8 pF in series with the gate.
     - ``kfactor``: K rises from 0.68 to 1.10 to 1.48 to 2.14 over the locked
       corners, at 0.66 to 0.69 dB less S21 at 2.45 GHz. ``pa`` on
       ``benches/blocks/blocks.toml`` with the drawn core: 17.90 to 17.67 dBm and 41.8 to 41.3 %
       at tt, 16.17 to 15.90 dBm and 36.9 to 36.2 % at ss_hot, which misses
       the output row. The stabiliser is not kept.

The extra runs that release 0.1 left out:

- R4. ``cal_final_code``, with the stack and replica extracted, holds a copy
  of the analog blocks at the code that calibration found and at one code
  above, half cell off. At tt the drop on Rs is 0.978 of the drop on Rr at
  code 31 and 1.028 at code 32, and the two bracket 1 at all 15 crossings,
  so the search stops on the right code.
- R7 and R8. ``pa_stack_cout`` gives 0.73 pF in parallel with about 90 ohm at
  rf_out at 7.35 GHz at tt on the drawn stack, and 0.71 to 0.77 pF over the
  corners and crossings. The output network was tuned for the 0.71 pF of the
  schematic stack. With the drawn stack's 0.73 pF, ``pa`` gives 419 - j322 ohm at
  M4's intrinsic drain at the third harmonic, against 651 - j100 ohm with
  0.71 pF. A retune for 0.73 pF moved no row by more than 0.06 dB or 3 mV
  (``pa_stack_rf`` on the extracted stack), so the rows do not hang on the
  exact small-signal open.

Drain and device stress before and after, ``pa``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - d4 minimum (V)
     - d4 fundamental (V)
     - Vds peak M1 / M2 / M3 / M4 (V)
     - Output (dBm)
   * - ss_hot
     - release 0.1, schematic
     - 1.12
     - 2.11
     - 0.99 / 1.55 / 1.42 / 1.55
     - 14.93
   * - ss_hot
     - release 0.2, extracted
     - 0.80
     - 2.43
     - 1.35 / 1.38 / 1.33 / 1.71
     - 16.17
   * - tt
     - release 0.1, schematic
     - 0.78
     - 2.86
     - 1.18 / 1.84 / 1.68 / 1.78
     - 17.56
   * - tt
     - release 0.2, extracted
     - 0.63
     - 2.97
     - 1.58 / 1.60 / 1.57 / 1.83
     - 17.90
   * - ff_cold
     - release 0.1, schematic
     - 0.48
     - 3.58
     - 1.37 / 2.21 / 2.02 / 1.96
     - 19.53
   * - ff_cold
     - release 0.2, extracted
     - 0.46
     - 3.57
     - 1.82 / 1.86 / 1.85 / 1.93
     - 19.50

The waveforms behind the release 0.2 rows were read at ss_hot, ff_cold and
ff_hot on the decks of the sign-off run (drawn core), with the bias nodes
saved as well: the drain at d4, each device's Vds and Vgd over the last two
periods, and vb1 to vb4 from the RF start. The four Vds waveforms peak
together at the drain peak, M4's the highest at every corner, and the largest
Vgd is M1's at the drain peak (-1.76 V at the fast corners). vb2 and vb3 dip
by up to 0.11 V when the RF starts and are back within 5 mV of their earlier
values by the last window. vb1 carries 60 to 80 mV of RF from g1 through the
feed resistor, which reaches the replica's gate but not the calibration, since
the code is final before the RF starts.

The design runs between the two held vb1 from an ideal source through 5 kohm
(``pa_stack_rf``, first on the schematic with the sizes changed in a copy,
then on the extracted stack). Along the way every step that gave the slow
corner output took it from the fast corner's stress: on the extracted stack,
C4 of 0.25, 0.20 and 0.17 pF gave 16.08, 15.95 and 15.79 dBm at ss_hot against
2.05, 1.94 and 1.87 V at ff_cold, about 0.15 dB for every 0.1 V. Raising vb2
from 0.49 to 0.51 vpa moved that line by about 0.3 dB, which is the margin
that the release holds. A lower or higher fundamental load (50 to 75 ohm)
only lost output at ss_hot.

Review of the changed plan
--------------------------

The changes above (M2 beyond M3's width, vb2 at 0.51 vpa, the retuned output
network, the extraction with merged fingers and linear well capacitance) went
to one more reviewer with the specification and the changed plan only, who
worked by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - C1
     - The MIM corner moves C2 to C4 by about 13 %, which no locked corner
       covers. With high capacitors at cold M4 takes more of the swing, with
       low capacitors at ss_hot the upper gates lose drive.
     - high
     - None in this release. The gate capacitors trade ss_hot output against
       stress at ff_cold (R9), and no single set meets both across the
       capacitor corner. A cure needs a change of architecture (wider M3 and
       M4 with the output network retuned again, or a top-gate bias that
       tracks temperature).
     - ``make crossings``: 2.16 V at ff, -40 C, high capacitors; 2.05 V at tt,
       -40 C, high capacitors; 2.20 V at ss, -40 C, 3.6 V; 15.50 dBm at ss,
       85 C, low capacitors. All four are listed in the pending list.
   * - C2
     - The extraction carries each deep n-well as a fixed capacitance of
       0.38 to 0.50 pF to the substrate, about 0.2 pF more per node than the
       kit's junction at its bias, and the schematics carry no well junction.
     - medium
     - Not mended. The wells are internal nets of pa_stack, and a netlist of
       our own with the kit's diodes put back fails signoff's check that it is
       an extraction of the cell. The gate capacitors were sized on the
       extraction as it is, which loads n1 to n3 more than the silicon would.
     - No run covers it. The reviewer's phasor estimate is about +0.05 V on
       M4 at ff_cold with the real junctions.
   * - C3
     - The top divider resistor is about 1.46 kohm (0.5 um res_high_po_0p35
       with its heads), not 0.85 kohm, so with the 5.2 pF tap capacitor the
       vb4 tap filters at about 21 MHz and passes part of a 40 MHz ripple.
     - low
     - None. The ripple row holds with margin.
     - ``ripple`` at tt on the drawn core: -53.5 dBc against -40 dBc.
   * - C4
     - The latch share rises to 0.8 to 1.4 % of Iq with the 0.25 V drop, and
       M1r's return strap (about 0.3 mV at 200 uA) is a systematic term not in
       the budget.
     - low
     - M1r's own strap (1.24 ohm) is inside the ratio error that
       ``replica_ratio`` measures and the Rr trim removes. The 0.28 ohm tap in
       the stack adds about 0.06 mV, under 0.1 % of Iq. The latch is left as it
       is.
     - ``make cal300`` and the locked 20-sample row, results below.

Calibration error, term by term
-------------------------------

Each term was measured on its own at tt with ``make terms`` (100 mismatch
samples of the block bench, on the drawn replica except ``replica_ratio``,
which reads M2r by device name and runs on the schematic), and the whole loop
with ``make cal300`` (300 samples of ``cal`` on the drawn stack and replica).

.. list-table::
   :header-rows: 1

   * - Term
     - Bench
     - Budget
     - Measured
   * - Replica against main device
     - ``replica_ratio``
     - 2.1 to 2.3 % sigma
     - 2.30 % sigma
   * - Latch offset with kickback
     - ``strongarm_trip``
     - 1.4 % sigma at a 0.25 V drop
     - 1.98 mV sigma, 0.80 % of Iq against the 249 mV drop
   * - Rs against Rr
     - ``sense_pair``
     - 0.3 % sigma
     - 0.24 % sigma
   * - DAC step at the 31 to 32 carry
     - ``bias_dac_span``
     - 0.1 LSB sigma
     - 0.098 LSB sigma
   * - Quantization, centred
     - ``bias_dac_span``
     - plus or minus half an LSB
     - LSB 4.9 % of Iq at tt (4.0 to 6.3 % over the crossings)

``make cal300`` at tt gives 9.10 to 10.87 mA over 300 samples, mean 10.00 mA,
sigma 0.30 mA (2.96 %), and no sample outside 9 to 11 mA. Before calibration
the same samples spread 1.84 % sigma around 10.52 mA. Calibration removes the
process and temperature error (8.8 to 12.8 mA at the reset code over the
corners) but adds the replica's own mismatch, so at tt the calibrated spread
stays wider than the uncalibrated one, as in the first cut.

Crossings
---------

``make crossings`` runs ``pa`` and ``cal`` at each case with the drawn stack
and replica, and every block bench at the same cases (the benches on the core
rail alone only at the cases that move the core rail, the process or the
passives). A case is given as process, pad supply, core rail, temperature and
resistor and capacitor corner.

.. list-table::
   :header-rows: 1

   * - Case
     - Conditions
     - pa: dBm, %, worst Vds, worst Vgd (V)
     - cal: mA
     - Met, mended or listed
   * - ff_low_supply_cold
     - ff, 3.0 V, 1.62 V, -40 C, nominal
     - 17.72, 44.1, 1.79, 1.42
     - 9.68
     - met
   * - ff_low_supply_hot
     - ff, 3.0 V, 1.62 V, 85 C, nominal
     - 16.32, 36.2, 1.57, 1.40
     - 9.78
     - met
   * - tt_low_supply_cold
     - tt, 3.0 V, 1.62 V, -40 C, nominal
     - 17.38, 42.4, 1.81, 1.45
     - 9.80
     - met
   * - tt_low_supply_hot
     - tt, 3.0 V, 1.62 V, 85 C, nominal
     - 16.15, 36.0, 1.62, 1.34
     - 9.90
     - met
   * - ss_rlow_cold
     - ss, 3.0 V, 1.62 V, -40 C, low
     - 16.83, 39.3, 1.73, 1.48
     - 10.07
     - met
   * - ss_rlow_hot
     - ss, 3.0 V, 1.62 V, 85 C, low
     - 15.50, 32.7, 1.56, 1.37
     - 10.04
     - output missed, listed
   * - ff_rhigh_cold
     - ff, 3.6 V, 1.98 V, -40 C, high
     - 19.90, 50.1, 2.16 (M4), 1.71
     - 9.62
     - Vds missed, listed
   * - ff_rhigh_hot
     - ff, 3.6 V, 1.98 V, 85 C, high
     - 18.58, 42.2, 1.89, 1.77
     - 9.79
     - met
   * - tt_rhigh_cold
     - tt, 3.3 V, 1.8 V, -40 C, high
     - 18.81, 47.3, 2.05 (M4), 1.49
     - 10.03
     - Vds missed, listed
   * - tt_rhigh_hot
     - tt, 3.3 V, 1.8 V, 85 C, high
     - 17.63, 40.7, 1.83, 1.54
     - 10.19
     - met
   * - tt_rlow_cold
     - tt, 3.3 V, 1.8 V, -40 C, low
     - 18.27, 43.2, 1.85, 1.50
     - 9.91
     - met
   * - tt_rlow_hot
     - tt, 3.3 V, 1.8 V, 85 C, low
     - 17.00, 36.6, 1.66, 1.55
     - 9.87
     - met
   * - tt_high_supply_low_core
     - tt, 3.6 V, 1.62 V, 27 C, nominal
     - 18.83, 43.8, 1.95, 1.71
     - 10.28
     - met
   * - ff_hot_low_core
     - ff, 3.6 V, 1.62 V, 85 C, high
     - 18.58, 42.2, 1.89, 1.77
     - 9.74
     - met
   * - ss_cold_high_supply
     - ss, 3.6 V, 1.62 V, -40 C, high
     - 19.57, 48.6, 2.20 (M4), 1.64
     - 10.50
     - Vds missed, listed

Settling stays within 0.071 dB and every well junction at least 0.099 V
reverse at every case. Of the block benches, the 10 mA point of the DAC lies
between codes 26.2 and 38.2, the worst settling error of a search trial is
0.14 LSB (ff_hot_low_core), the latch trips within its 1 mV step, the replica
ratio error stays within 1 % but for ss_cold_high_supply (-1.37 %), M2r keeps
at least 0.114 V over saturation, the sense pair stays at 0.52 % (the Rr trim),
the stack's output capacitance lies between 0.71 and 0.77 pF, and the search
stops on the code whose Rs drop is just under Rr's at every case.

No case was mended, so none was added as a corner of the sign-off
configuration. The four misses share the cause that C1 above describes, and
stand in the pending list with their figures.

Three attempts at the four misses are recorded in doc/attempts, each run at
the four crossings and the five locked corners on the extracted stack with
the change edited into its netlist:

- Attempt 1 ties vb4 to vpa, stiffens the divider and shortens the upper feed
  resistors. It mends tt_rhigh_cold (1.94 V) and takes 0.14 V off the other
  two cold misses, which stay over 2.0 V.
- Attempt 2 adds resized gate capacitors. It mends ss_cold_high_supply too,
  but moves the stress at ff_rhigh_cold from M4 to M3 (2.08 V), and
  ss_rlow_hot stays at 15.55 dBm.
- Attempt 3 keeps attempt 1's bias and makes M3 and M4 low-threshold devices
  at 1600 and 2000 um with the output network retuned for 0.89 pF. It mends
  all four (16.07 dBm, 1.98, 1.79 and 1.94 V) and raises ss_hot to 16.74 dBm,
  with margins of 0.07 dB and 20 mV. The stack is not redrawn for it, and the
  extraction it ran on still carries the wells of the 1200 um devices.

The drawn core stays at release 0.2's design, so the four rows remain in the
pending list with these records.

Third round: the model
======================

R11 and R12 of the first round are covered as planned. The model bench holds
the stack at fixed codes and never runs the calibration loop, and it runs the
macro's own ``pa`` deck at the same corner for the comparison. The planted
fault (``tests/faults/replica_gates_on_vb2.patch``) writes vb2 twice at the
replica's instance. The search then ends at code 0 and the macro gives
16.39 dBm at tt, against 17.90 dBm clean (the tt deck of ``pa`` with the
instance line changed, run outside signoff in build/model_dev/fault4, extracted stack),
so error_db moves by about 1.5 dB. In CI the fault's sign-off run failed the
agreement row as planned (faults check, 3 of 3). The model's CPU time at
tt on the extracted stack is in the README.

The waveforms behind the release 0.3 figures were read at ss_hot and ff_cold
on the decks of CI's sign-off run, rerun outside signoff with the drain, the
gates and the bias taps written out (build/waves, extracted core). Both runs
reproduce CI's figures (16.17 and 19.50 dBm). The top drain swings from 0.80
to 5.25 V at ss_hot and from 0.46 to 6.97 V at ff_cold in the last 20 periods.
Each device's largest Vds of the run falls in the first 12 ns of RF for M3 and
M4 (1.93 V on M4 at ff_cold against 1.89 V in the last periods) and in
settled operation for M1 and M2 (1.82 and 1.85 V at ff_cold), and no device's
Vds minimum in the last periods drops below 0.06 V. The worst Vgd is M1's,
-1.75 V at ff_cold. vb2 and vb3 dip by up to 0.11 V at the RF start. In the
last periods every tap's mean is back within 5 mV of its idle value, and the
taps carry RF of 60 to 80 mV (vb1) and up to 22 mV (vb2 and vb3).

Two changes of the model's plan came out of the first runs (Design failures,
"Bias error taken as an input shift" and "Code step slower than its window").
The ramp transient now also steps the code from 32 to 24 at 6 dBm, and the
bias error left at drive is taken from that step. A reviewer who saw only the
specification and the changed plan worked cases through it against the runs
in build/model_dev. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - M1
     - The ramp outruns the stack's self-bias. At 6 dBm it reads 17.79 to
       17.86 dBm where the held drive at the same code reads 17.93 dBm, so
       the model sat 0.13 dB low for a reason of the bench, not the circuit.
     - medium
     - The held windows before the code step set the gain and phase at
       6 dBm. The ramp gives the shape, and the correction fades towards
       small drive with the bias share. The bench prints the difference
       (ramp_lag_db).
     - ``model`` at tt on the runs of build/model_dev/sim1: error_db 0.017 dB
       (0.114 dB before), ramp_lag_db 0.137 dB. Against four runs held at
       6 dBm at codes 20, 26, 32 and 40 the model is within 0.05 dB.
   * - M2
     - The IMD3 figure sits on a hump of the gain's expansion that peaks
       near -27 dBc at a lower drive. A hump 0.2 dB higher, or a steeper
       AM-PM, moves the figure from about 15 dBm to 7 to 9 dBm. The model is
       memoryless, and the self-bias (about 90 ns) makes a real two-tone
       response depend on the tone spacing.
     - medium
     - The curves are now set from settled points (M1). The bench prints
       the hump's margin below -25 dBc (imd3_margin_db). The figure is
       stated for tone spacings well below 1.8 MHz, where the self-bias
       follows the envelope.
     - ``model`` at tt, build/model_dev/sim1 runs: 15.05 dBm with a margin
       of only 0.25 dB. The third round found this margin to be the drive
       grid's spacing, not the hump's (R27, R30), and the claim that the
       figure is fragile was withdrawn from the datasheet.
   * - M3
     - A two-tone search that found no crossing failed the whole bench, so
       the binding error_db went unprinted for the sake of a stretch row.
     - low
     - error_db is printed first and the two-tone figure is left out, with
       the reason on stderr, when it finds no crossing.
     - ``tests/model/test_twotone.py`` (no crossing raises); bench order
       read in model/bench.py.
   * - M4
     - The supply step starts as the code returns from 24 to 32, so the
       last window still carries the code's tail (0.41 degrees of phase,
       0.01 dB).
     - low
     - The supply windows are fitted with one time constant, as the code
       step is, and the settled values set the knee and the phase pushing.
     - build/model_dev/sim1 runs: knee 1.30 V, phase pushing 2.06 degrees
       per volt (3.54 from the last window).
   * - M5
     - The planted fault leaves every block run and every model parameter
       unchanged. A model that ignored its block runs would still catch it.
     - low
     - None. The fault acts where the block runs cannot see it, as R11
       asks. The parameters themselves are covered by the model's tests
       (a known polynomial, a known cubic's IMD3, garbled outputs).
     - ``signoff run signoff/napstak.toml``, faults check;
       ``make pytest``.
   * - M6
     - error_db compares the model at 10 mA with the macro at its own
       calibrated current, which may lie anywhere in 9 to 11 mA and adds up
       to about 0.04 dB of error that is not the model's.
     - low
     - None; the comparison stays at the specified 10 mA. The bench prints
       the current of the macro's final code from the code sweep
       (iq_macro_code_ma).
     - ``model`` at tt: code 31, 10.04 mA by the code sweep.

Release 0.4: the drawn core at the capacitor corners that hurt it
=================================================================

Release 0.3 was run at corners its lock did not hold, with the waveforms read
at the two worst, and its layout scripts, calibration, logic and model were
read against Magic's flat extraction and unseen cases. A fresh reviewer then
read the changed plan by hand calculation. The findings are R18 to R35 below.
The lock now pairs each transistor corner with the capacitor corner that
hurts it (ss_hot low R and C, ss_cold at 3.6 V with high R and C, ff_cold high
R and C). No limit was eased.

Extraction, node by node
------------------------

The build now extracts the stack flat before its fingers merge, and
``layout/node_caps.py`` compares every named node's total capacitance with
Magic's own flat extraction (``signoff extract layout/magic_flat.toml
pa_stack``), failing beyond 5 %. The release 0.3 script's netlist against the
same reference, on the release 0.3 layout:

.. list-table::
   :header-rows: 1

   * - Node
     - Release 0.3 merged (fF)
     - Magic flat (fF)
     - Error
   * - pw1
     - 2,241.8
     - 185.4
     - +1,109 %
   * - pw2, pw3, pw4
     - missing (on pw1)
     - 321.9, 244.9, 244.7
     -
   * - vss
     - missing (on pw1)
     - 1,244.1
     -
   * - g1 to g4, n1 to n3, d4, s1
     - within 0.61 %
     -
     -

The flat merged netlist of the same layout matched every named node to
0.01 %. The table of the signed-off layout is printed by every build
(``make layout``, step ``node_caps``), and is repeated below for the release
0.4 stack.

For the release 0.4 stack (``make layout`` on the release 0.4 sources), every
named node against Magic's flat extraction, in fF:

.. list-table::
   :header-rows: 1

   * - Node
     - Ours
     - Magic flat
     - Error
   * - c2_b
     - 1,647.86
     - 1,647.86
     - 0.00%
   * - c3_1
     - 628.97
     - 628.97
     - 0.00%
   * - c3_2
     - 316.89
     - 316.89
     - 0.00%
   * - c3_3
     - 493.71
     - 493.71
     - -0.00%
   * - c3_b
     - 379.77
     - 379.77
     - 0.00%
   * - c4_1
     - 289.91
     - 289.91
     - -0.00%
   * - c4_2
     - 138.39
     - 138.39
     - 0.00%
   * - c4_3
     - 214.38
     - 214.38
     - 0.00%
   * - c4_4
     - 110.35
     - 110.35
     - 0.00%
   * - c4_5
     - 177.10
     - 177.10
     - 0.00%
   * - c4_b
     - 145.89
     - 145.89
     - 0.00%
   * - d4
     - 415.68
     - 415.68
     - 0.00%
   * - dnw1
     - 307.08
     - 307.08
     - 0.00%
   * - dnw2
     - 521.02
     - 521.02
     - 0.00%
   * - dnw3
     - 521.11
     - 521.11
     - 0.00%
   * - dnw4
     - 524.23
     - 524.23
     - 0.00%
   * - dnw_c2
     - 675.05
     - 675.05
     - -0.00%
   * - dnw_c3_1
     - 604.28
     - 604.28
     - 0.00%
   * - dnw_c3_3
     - 464.73
     - 464.73
     - 0.00%
   * - dnw_c4_1
     - 299.66
     - 299.66
     - -0.00%
   * - dnw_c4_3
     - 223.36
     - 223.36
     - 0.00%
   * - dnw_c4_5
     - 185.32
     - 185.32
     - 0.00%
   * - g1
     - 154.77
     - 154.77
     - 0.00%
   * - g2
     - 669.65
     - 669.65
     - -0.00%
   * - g3
     - 425.31
     - 425.31
     - 0.00%
   * - g4
     - 316.27
     - 316.27
     - -0.00%
   * - in
     - 0.76
     - 0.76
     - 0.00%
   * - n1
     - 584.07
     - 584.07
     - -0.00%
   * - n2
     - 785.18
     - 785.18
     - 0.00%
   * - n3
     - 785.16
     - 785.16
     - -0.00%
   * - out
     - 61.66
     - 61.66
     - 0.00%
   * - pw1
     - 188.47
     - 188.47
     - 0.00%
   * - pw2
     - 328.38
     - 328.38
     - -0.00%
   * - pw3
     - 328.45
     - 328.45
     - -0.00%
   * - pw4
     - 328.84
     - 328.84
     - 0.00%
   * - s1
     - 177.90
     - 177.90
     - 0.00%
   * - source_sense
     - 1.37
     - 1.37
     - 0.00%
   * - vb1
     - 0.63
     - 0.63
     - 0.00%
   * - vb2
     - 0.63
     - 0.63
     - 0.00%
   * - vb3
     - 21.21
     - 21.21
     - 0.00%
   * - vb4
     - 18.12
     - 18.12
     - 0.00%
   * - vc2
     - 22.54
     - 22.54
     - 0.00%
   * - vc3
     - 25.57
     - 25.57
     - 0.00%
   * - vc4
     - 26.68
     - 26.68
     - 0.00%
   * - vpa
     - 0.89
     - 0.89
     - 0.00%
   * - vss
     - 3,823.04
     - 3,823.04
     - -0.00%

The deep n-well junctions come next (R22). signoff refuses the kit's diode in
the project's extracted netlist ("is not an extraction of this cell:
model__parasitic__diode_ps2dn: 1 in the layout, 0 in the schematic") and in
the schematic, because Magic extracts none ("0 in the layout, 1 in the
schematic"), so ``layout/junctions.py`` replaces each junction's linear
capacitance by the kit's diode capacitance at its bias (the well's mean
voltage over the last window of ``pa`` at tt), with the drawn area and
perimeter measured from the GDS. For the release 0.3 layout:

.. list-table::
   :header-rows: 1

   * - Junction
     - Area (um2)
     - Perimeter (um)
     - Bias (V)
     - Magic (fF)
     - Kit at bias (fF)
   * - substrate to dnw1
     - 1,231.4
     - 257.6
     - 3.300
     - 169.2
     - 179.8
   * - substrate to dnw2
     - 2,105.0
     - 425.6
     - 0.875
     - 285.2
     - 390.9
   * - substrate to dnw3
     - 1,605.8
     - 329.6
     - 1.658
     - 217.4
     - 267.5
   * - substrate to dnw4
     - 1,605.8
     - 329.6
     - 2.442
     - 218.4
     - 246.7
   * - pw1 to dnw1
     - 970.3
     - 249.4
     - 3.300
     - 123.4
     - 252.0

For the release 0.4 stack, with the chains' six wells (``make layout`` on the
release 0.4 sources, biases from ``pa`` at tt on the first sizing of the
chains; the final sizing moves them by 8 mV at most in the sign-off run's
``pa`` at tt):

.. list-table::
   :header-rows: 1

   * - Junction
     - Area (um2)
     - Perimeter (um)
     - Bias (V)
     - Magic (fF)
     - Kit at bias (fF)
   * - substrate to dnw1
     - 1,231.4
     - 257.6
     - 3.300
     - 169.1
     - 179.8
   * - substrate to dnw2
     - 2,105.0
     - 425.6
     - 0.925
     - 284.8
     - 387.2
   * - substrate to dnw3
     - 2,105.0
     - 425.6
     - 1.688
     - 284.4
     - 345.4
   * - substrate to dnw4
     - 2,105.0
     - 425.6
     - 2.459
     - 285.6
     - 319.1
   * - substrate to dnw_c2
     - 2,795.6
     - 234.2
     - 0.352
     - 354.5
     - 343.8
   * - substrate to dnw_c3_1
     - 2,505.3
     - 216.8
     - 1.131
     - 317.7
     - 253.8
   * - substrate to dnw_c3_3
     - 1,924.8
     - 182.1
     - 1.129
     - 245.6
     - 205.3
   * - substrate to dnw_c4_1
     - 1,238.8
     - 141.0
     - 1.893
     - 159.9
     - 131.7
   * - substrate to dnw_c4_3
     - 922.2
     - 122.0
     - 1.894
     - 120.4
     - 108.5
   * - substrate to dnw_c4_5
     - 763.9
     - 112.5
     - 1.894
     - 100.7
     - 96.8
   * - pw1 to dnw1
     - 970.3
     - 249.4
     - 3.300
     - 123.4
     - 252.0

The junctions stay linear, at their tt bias, and the pending list keeps a
'tool:' row for it.

Gate division against the capacitor corner
------------------------------------------

The candidates were compared on the stack bench (``pa_stack_rf``: the stack
with the board networks, vb1 searched to 10 mA through 5 kohm, 6 dBm
available), each as a schematic cell with every capacitor of the flat
extraction of the release 0.3 layout appended, through ``signoff sim
--schematic`` at the five locked corners and three crossings with R and C
apart. omega (Cgs + Cx) / gm is taken at the quiescent point with Cx the
extracted gate-source wiring (192, 151 and 145 fF on g2 to g4). Voltages are
peaks, gate swings fundamental amplitudes.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Corner
     - pout (dBm), DE (%)
     - Vds M1 / M2 / M3 / M4 (V)
     - g2 / g3 / g4 swing (V)
     - omega (Cgs + Cx) / gm, M2 / M3 / M4
   * - MIM (release 0.3)
     - tt
     - 17.52, 41.0
     - 1.67 / 1.58 / 1.53 / 1.67
     - 0.39 / 1.34 / 2.15
     - 0.092 / 0.077 / 0.076
   * -
     - ss_hot
     - 14.98, 31.3
     - 1.45 / 1.38 / 1.21 / 1.45
     - 0.34 / 1.09 / 1.68
     - 0.107 / 0.088 / 0.087
   * -
     - ss_cold
     - 19.29, 48.4
     - 1.80 / 1.71 / 1.83 / 2.02
     - 0.40 / 1.47 / 2.50
     - 0.088 / 0.074 / 0.073
   * -
     - ff_cold
     - 19.81, 51.7
     - 1.87 / 1.83 / 1.99 / 1.97
     - 0.44 / 1.61 / 2.72
     - 0.070 / 0.060 / 0.061
   * - MIM, M3 and M4 at 1600 um
     - ss_hot
     - 15.48, 34.0
     - 1.47 / 1.42 / 1.24 / 1.42
     - 0.34 / 1.11 / 1.75
     - 0.107 / 0.103 / 0.102
   * -
     - ss_cold
     - 19.56, 50.5
     - 1.79 / 1.79 / 1.85 / 1.99
     - 0.40 / 1.48 / 2.55
     - 0.087 / 0.085 / 0.084
   * -
     - ff_cold
     - 19.95, 52.4
     - 1.86 / 1.88 / 1.98 / 1.96
     - 0.44 / 1.60 / 2.73
     - 0.070 / 0.069 / 0.070
   * - MOS capacitor to each gate's drain, no MIM
     - tt
     - 6.72, 6.6
     - 2.16 / 0.93 / 0.95 / 1.08
     - gate-source swing 0.07 / 0.06 / 0.06
     - as the MIM
   * -
     - ff_cold
     - 9.09, 9.1
     - 2.48 / 1.00 / 1.01 / 1.06
     -
     -
   * - MOS chains to a MIM foot, M3 and M4 at 1600 um
     - tt
     - 18.22, 46.0
     - 1.65 / 1.62 / 1.59 / 1.74
     - 0.36 / 1.30 / 2.21
     - 0.092 / 0.090 / 0.089
   * -
     - ss_hot
     - 16.20, 38.5
     - 1.43 / 1.42 / 1.30 / 1.54
     - 0.30 / 1.05 / 1.76
     - 0.107 / 0.103 / 0.102
   * -
     - ss_cold
     - 19.61, 50.8
     - 1.81 / 1.79 / 1.83 / 1.99
     - 0.40 / 1.48 / 2.55
     - 0.087 / 0.085 / 0.084
   * -
     - ff_cold
     - 19.99, 52.6
     - 1.88 / 1.88 / 1.96 / 1.97
     - 0.44 / 1.59 / 2.72
     - 0.070 / 0.069 / 0.070

How much of the capacitor corner each candidate passes, taking the low or high
corner against typical capacitors at the same transistor corner:

.. list-table::
   :header-rows: 1

   * - Case
     - MIM
     - MIM, wider M3 and M4
     - MOS chains
   * - ss_hot output
     - 0.45 dB
     - 0.35 dB
     - 0.03 dB
   * - worst Vds at ff_cold
     - 0.08 V
     - 0.06 V
     - 0.01 V
   * - M4's Vds at ss_cold
     - 0.11 V
     - 0.11 V
     - 0.01 V

Wider M3 and M4 alone pass 0.75 to 1.0 of the MIM spread. The gate-to-drain
capacitor pulls the gate along with the drain, so the gate-source swing
collapses and the whole swing lands on M1 (Design failures, "Gate capacitor to
the drain fed the wrong phase"). The MOS chains follow no capacitor corner:
each is a chain of nfet_01v8 capacitors at L = 0.5 um held in inversion
(1.2 to 1.44 V of DC each, 0.9 to 2.0 V over the swing), joined gate to gate
and bulk to bulk so that the bias nodes alternate between the gate's own tap
and a tap 0.40 vpa below it, on a MIM foot six to ten times larger that only
takes the DC. g2 needs one capacitor (0.44 V of swing at most), g3 four
(1.6 V) and g4 six (2.7 V). Note that the simulated models here hold
nfet_01v8's oxide at 4.148 nm at every corner, so the chains and Cgs both stay
put in simulation, and only the MIM moves. With any candidate the ratio
omega (Cgs + Cx) / gm stays at 0.06 to 0.11, below the plan's 0.13.

With the capacitor corner taken out, the sharing still trades ss_hot output
against stress at 3.6 V, at about 0.08 V on the worst device for each 0.2 dB
at ss_hot. A stack that saturates at ss_hot swings about 3.8 V at d4 at 3.6 V,
so the four Vds peaks add to about 7.8 V, or 1.95 V a device with perfect
sharing. The 1.9 V target of the plan is therefore out of reach at 3.6 V with
the 50 ohm load line, and the margin is put on the binding limits instead.

The findings
------------

Unless a row says otherwise, figures come from ``signoff sim
signoff/napstak.toml pa --corner ...`` on the release 0.4 sources, with the
stack and replica extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 27 36

   * - ID
     - Failing case
     - Severity
     - Fix, or the release that takes it
     - Test or run, and result
   * - R18
     - Capacitor corner. At ss, 3.0 V, 85 C with low capacitors the drawn
       core gave 15.50 dBm; at 3.6 V, -40 C with high capacitors M4 took
       2.14 to 2.20 V.
     - high
     - Lock re-paired. Gate capacitors made of chains of nfet_01v8
       capacitors on MIM feet, M3 and M4 at 1600 um.
     - ``pa`` at the five locked corners: 16.05 dBm at ss_hot, M4 at
       1.95 V at ss_cold, M3 at 1.96 V at ff_cold. ``make crossings``
       below. The stack bench comparison above.
   * - R19
     - The merged extraction put about 0.8 pF on wrong nodes while its total
       matched Magic's.
     - high
     - Flat before merging; every named node held to Magic's flat extraction
       within 5 %, failing the build.
     - ``make layout`` (``node_caps``): the release 0.3 script's netlist
       fails on pw1 to pw4 and vss; the release 0.4 netlist matches every
       node to 0.01 %. Table below.
   * - R20
     - The m2 gate rails under the m3 drain plates added 76 to 107 fF of
       wiring Cgd per device.
     - medium
     - Plates cross the rails on metal4, strips rise alone, gate rails moved
       out.
     - Magic's flat extraction of the repaired layout: g1-n1 76.3 to
       34.4 fF, g2-n2 107.5 to 53.5 fF, g3-n3 81.4 to 40.2 fF, g4-d4 79.4
       to 41.8 fF. About 18 fF of what is left lies inside the kit's device.
   * - R21
     - C2 fed M2's row from one end through about 7 ohm of rail.
     - medium
     - Split in the repair (about 3.5 ohm to the far finger). The redraw
       with the chains undid it: MC2a's one well sits at the west end of M2's
       row, so the far fingers again see the whole rail. Open for release
       0.5, where MC2a is split into two wells, one at each end.
     - Layout read after the redraw. No run covers the lag, which the lumped
       extraction cannot show.
   * - R22
     - Deep n-well junctions as fixed capacitors, 10 to 27 % below the kit's
       diode at bias.
     - low
     - Each junction at the kit's diode capacitance at its bias, from the
       drawn area and perimeter; the diode itself is refused by signoff, so a
       'tool:' row stands in the pending list.
     - ``make layout`` (``junctions``): table below.
   * - R23
     - The replica's fingers carry 0.875 of an M1 finger's current in the
       kit's stress model; no netlist passes sa and sb.
     - high
     - Release 0.5.
     - None in this release.
   * - R24
     - Calibrated spread 2.86 % sigma against 2.01 % uncalibrated at tt.
     - high
     - Release 0.5.
     - None in this release. The 20-sample row stays met (signoff run).
   * - R25
     - Reset released without a synchroniser.
     - high
     - Release 0.5.
     - None in this release.
   * - R26
     - S11 -2.2 dB at 2.45 GHz, K 0.68 near 1.1 GHz.
     - medium
     - Board match of two L-C sections with a 383 ohm shunt at the gate and
       a trap at 4.9 GHz.
     - ``kfactor`` in the sign-off run: S11 at most -13.7 dB from 2.2 to
       2.7 GHz (-14.9 dB at tt) and K at least 1.68 from 0.1 to 10 GHz at the
       five locked corners, so the stretch row on K is now met. The match was
       designed on the release 0.3 stack (-13.2 dB and K 1.50 there).
   * - R27
     - The model clips gain, not output; pushing from a step; the IMD3 margin
       is the grid's spacing.
     - medium
     - Release 0.5. The claim that the IMD3 figure is fragile is withdrawn
       now (R30).
     - None in this release.
   * - R28
     - 2:1 load mismatch: 2.08 V on M4 at 40 + j30 ohm at tt.
     - medium
     - Printed now; protection after power control.
     - ``make mismatch``: table below.
   * - R29
     - No enable; the datasheet lacks what an integrator needs.
     - medium
     - Release 0.5.
     - None in this release.
   * - R30
     - Two claims rested on the faults above.
     - low
     - "keeps all of Magic's capacitance" now reads per node; the IMD3
       fragility claim is withdrawn from the datasheet and README.
     - This document; README; datasheet.
   * - R31
     - A gate-to-source MIM lowers each upper device's cut-off; wider devices
       alone pass most of the MIM spread.
     - high
     - Not used. Chains of the stack's own oxide instead.
     - The stack bench comparison above (wider M3 and M4 pass 0.75 to 1.0
       of the spread, the chains 0.03 dB and 0.01 V).
   * - R32
     - A bottom gate at vss with the drive present overstresses M1.
     - high
     - Release 0.5 (standby) and 0.6 (power levels).
     - None in this release.
   * - R33
     - Standby core current.
     - high
     - Release 0.5.
     - None in this release.
   * - R34
     - An on-chip res_high_po shunt moves the drive the wrong way at both
       re-paired corners.
     - medium
     - The resistive part sits on the board.
     - ``kfactor`` and ``pa`` at every locked corner with the board match.
   * - R35
     - CI time grows with copies, levels and wake runs.
     - medium
     - The new long runs are make targets (``make crossings``,
       ``make mismatch``).
     - CI wall time in the README.

Electromigration of the bars
----------------------------

The out and vss bars were checked against the kit's rule at 90 C (metal3 and
metal4 6.8 mA/um DC and 14.9 mA/um RMS, metal5 10.17 and 22.34 mA/um; via3
0.48 mA and via4 2.49 mA a cut), taking the whole current along a bar to one
tap, so the level above may tap it anywhere, and treating the 150 mA peak as
RMS. The redraw with the chains kept both bars' heights.

.. list-table::
   :header-rows: 1

   * - Path
     - DC capacity
     - RMS capacity
     - Load at 50 mA DC, 150 mA
   * - vss bar, 6 um of metal3, metal4 and metal5
     - 142.6 mA
     - 312.8 mA
     - 35 %, 48 %
   * - vss bar where metal4 is cut for source_sense
     - 101.8 mA
     - 223.4 mA
     - 49 %, 67 %
   * - out bar, 4 um of metal3, metal4 and metal5
     - 95.1 mA
     - 208.6 mA
     - 53 %, 72 %
   * - drain plates over the gate rails, metal4 at least 108 um wide
     - 737 mA
     - 1,615 mA
     - under 10 %

The old 4 um vss bar would have carried 101 % of the RMS limit at the Kelvin
cut, so it was widened to 6 um.

Waveforms behind the figures
----------------------------

The ``pa`` decks of the sign-off run at ss_hot and ff_cold were run again with
the drain, every stack node, every chain node and the bias taps written out
(build/waves). The four Vds peaks of the last two periods line up with the
drain peak but for M1, whose Vds peaks near the drain's trough as its gate
swings up. At ff_cold M3 and M4 reach their run-wide peaks (1.96 and 1.90 V)
in the first 12 ns of RF, against 1.89 and 1.85 V settled, so the stress row
binds on the turn-on, as in release 0.3; at ss_hot M4's 1.54 V is also a
turn-on peak (1.51 V settled). The worst Vgd is M1's at both corners
(-1.76 V at ff_cold, +1.50 V at ss_hot). Every chain capacitor stays between
0.91 and 1.55 V at ss_hot and between 1.01 and 1.98 V at ff_cold, the top
capacitor of the g4 chain (MC4a) at both ends. vb1 carries 140 to 160 mV of
RF peak to peak. vb2, vb3 and the chain taps carry up to 30 mV and move by
under 2 mV at ss_hot; at ff_cold vb2 and vc4 settle 11 mV low and vb3 and vc3
6 mV low, which the output's settling figure (0.003 dB) already includes.

Crossings
---------

``make crossings`` ran ``pa`` and ``cal`` at 31 cases with the drawn stack
and replica (build/crossings), 16 of them with the resistor and capacitor
corners apart. A case is given as process, pad supply, core rail, temperature
and resistor and capacitor corner. Every case meets every binding row. The
worst cases are the locked corners themselves or lie within 1 mV and 0.01 dB
of them (ff with high R and low C at 3.6 V, 85 C against ff_hot; ss with high
R and low C at 3.0 V, 85 C against ss_hot), so no case was added as a corner
of the sign-off configuration. At 3.0 V the least gate-to-bulk voltage of a
chain capacitor falls to 0.86 V, under the 0.9 V that the stretch row prints,
because the chains' taps scale with vpa.

.. list-table::
   :header-rows: 1

   * - Case
     - Conditions
     - pa: dBm, %, worst Vds, worst Vgd (V)
     - Chain capacitors, max / min (V)
     - cal: mA
   * - ff_low_supply_cold
     - ff, 3.0 V, 1.62 V, -40 C, nominal
     - 17.69, 45.6, 1.66 (M4), 1.60
     - 1.63 / 0.86
     - 9.81
   * - ff_low_supply_hot
     - ff, 3.0 V, 1.62 V, 85 C, nominal
     - 16.53, 38.5, 1.50 (M1), 1.47
     - 1.58 / 0.89
     - 9.89
   * - tt_low_supply_cold
     - tt, 3.0 V, 1.62 V, -40 C, nominal
     - 17.38, 44.0, 1.67 (M4), 1.62
     - 1.61 / 0.87
     - 9.91
   * - tt_low_supply_hot
     - tt, 3.0 V, 1.62 V, 85 C, nominal
     - 16.36, 38.4, 1.54 (M4), 1.49
     - 1.57 / 0.89
     - 9.99
   * - ss_rlow_cold
     - ss, 3.0 V, 1.62 V, -40 C, low
     - 17.15, 43.1, 1.68 (M4), 1.64
     - 1.59 / 0.89
     - 10.20
   * - ss_rlow_hot
     - ss, 3.0 V, 1.62 V, 85 C, low
     - 16.05, 37.2, 1.54 (M4), 1.51
     - 1.55 / 0.91
     - 10.14
   * - ff_rhigh_cold
     - ff, 3.6 V, 1.98 V, -40 C, high
     - 19.73, 50.2, 1.96 (M3), 1.76
     - 1.98 / 1.01
     - 9.77
   * - ff_rhigh_hot
     - ff, 3.6 V, 1.98 V, 85 C, high
     - 18.55, 42.9, 1.90 (M1), 1.80
     - 1.92 / 1.04
     - 9.91
   * - tt_rhigh_cold
     - tt, 3.3 V, 1.8 V, -40 C, high
     - 18.56, 46.8, 1.81 (M4), 1.59
     - 1.78 / 0.94
     - 10.17
   * - tt_rhigh_hot
     - tt, 3.3 V, 1.8 V, 85 C, high
     - 17.53, 41.1, 1.67 (M1), 1.57
     - 1.74 / 0.97
     - 10.30
   * - tt_rlow_cold
     - tt, 3.3 V, 1.8 V, -40 C, low
     - 18.51, 46.7, 1.79 (M4), 1.59
     - 1.78 / 0.95
     - 10.04
   * - tt_rlow_hot
     - tt, 3.3 V, 1.8 V, 85 C, low
     - 17.47, 40.8, 1.68 (M1), 1.58
     - 1.74 / 0.97
     - 9.97
   * - tt_high_supply_low_core
     - tt, 3.6 V, 1.62 V, 27 C, nominal
     - 18.91, 45.7, 1.85 (M1), 1.75
     - 1.93 / 1.03
     - 9.90
   * - ff_hot_low_core
     - ff, 3.6 V, 1.62 V, 85 C, high
     - 18.55, 42.9, 1.90 (M1), 1.80
     - 1.92 / 1.04
     - 9.86
   * - ss_cold_high_supply
     - ss, 3.6 V, 1.62 V, -40 C, high
     - 19.36, 48.4, 1.95 (M4), 1.70
     - 1.94 / 1.03
     - 10.61
   * - ss_rhigh_clow_3v0_cold
     - ss, 3.0 V, 1.62 V, -40 C, R high, C low
     - 17.18, 43.1, 1.70 (M4), 1.65
     - 1.59 / 0.88
     - 10.55
   * - ss_rhigh_clow_3v0_hot
     - ss, 3.0 V, 1.62 V, 85 C, R high, C low
     - 16.06, 37.2, 1.56 (M4), 1.51
     - 1.55 / 0.91
     - 10.12
   * - ss_rhigh_clow_3v6_cold
     - ss, 3.6 V, 1.98 V, -40 C, R high, C low
     - 19.35, 48.4, 1.94 (M4), 1.71
     - 1.94 / 1.03
     - 10.11
   * - ss_rhigh_clow_3v6_hot
     - ss, 3.6 V, 1.98 V, 85 C, R high, C low
     - 18.21, 42.0, 1.86 (M1), 1.74
     - 1.89 / 1.06
     - 10.23
   * - ff_rlow_chigh_3v0_cold
     - ff, 3.0 V, 1.62 V, -40 C, R low, C high
     - 17.68, 45.6, 1.65 (M4), 1.59
     - 1.63 / 0.86
     - 9.58
   * - ff_rlow_chigh_3v0_hot
     - ff, 3.0 V, 1.62 V, 85 C, R low, C high
     - 16.50, 38.5, 1.50 (M1), 1.46
     - 1.58 / 0.89
     - 9.57
   * - ff_rlow_chigh_3v6_cold
     - ff, 3.6 V, 1.98 V, -40 C, R low, C high
     - 19.71, 50.2, 1.96 (M3), 1.76
     - 1.98 / 1.01
     - 9.87
   * - ff_rlow_chigh_3v6_hot
     - ff, 3.6 V, 1.98 V, 85 C, R low, C high
     - 18.53, 42.8, 1.90 (M1), 1.80
     - 1.92 / 1.04
     - 9.77
   * - ss_rlow_chigh_3v0_cold
     - ss, 3.0 V, 1.62 V, -40 C, R low, C high
     - 17.17, 43.2, 1.69 (M4), 1.64
     - 1.59 / 0.88
     - 10.20
   * - ss_rlow_chigh_3v0_hot
     - ss, 3.0 V, 1.62 V, 85 C, R low, C high
     - 16.10, 37.4, 1.55 (M4), 1.51
     - 1.56 / 0.91
     - 10.14
   * - ss_rlow_chigh_3v6_cold
     - ss, 3.6 V, 1.98 V, -40 C, R low, C high
     - 19.34, 48.3, 1.93 (M4), 1.70
     - 1.94 / 1.03
     - 10.01
   * - ss_rlow_chigh_3v6_hot
     - ss, 3.6 V, 1.98 V, 85 C, R low, C high
     - 18.21, 42.0, 1.86 (M1), 1.73
     - 1.89 / 1.06
     - 10.33
   * - ff_rhigh_clow_3v0_cold
     - ff, 3.0 V, 1.62 V, -40 C, R high, C low
     - 17.67, 45.5, 1.66 (M4), 1.60
     - 1.63 / 0.86
     - 9.59
   * - ff_rhigh_clow_3v0_hot
     - ff, 3.0 V, 1.62 V, 85 C, R high, C low
     - 16.50, 38.4, 1.50 (M1), 1.47
     - 1.58 / 0.89
     - 9.80
   * - ff_rhigh_clow_3v6_cold
     - ff, 3.6 V, 1.98 V, -40 C, R high, C low
     - 19.72, 50.2, 1.96 (M3), 1.77
     - 1.98 / 1.01
     - 9.77
   * - ff_rhigh_clow_3v6_hot
     - ff, 3.6 V, 1.98 V, 85 C, R high, C low
     - 18.53, 42.8, 1.91 (M1), 1.81
     - 1.92 / 1.04
     - 9.91

The block benches ran at the same 31 cases (build/crossings_blocks).
``pa_stack_rf`` gives 16.25 to 19.82 dBm with the worst Vds 1.97 V
(ff_rhigh_cold) and the worst Vgd 1.87 V, the stack's output capacitance at
7.35 GHz lies between 0.78 and 0.83 pF (``pa_stack_cout``, 30 of the 31 cases
printed), and the sense pair stays at 0.52 % (``sense_pair``). ``cal_settle``
ran at 11 cases before it was stopped, and showed the board's 100 pF DC block
holding vb1 back by 1.25 to 2.6 LSB at the latch edge (Design failures, "A DC
block that slowed the calibration"), with every search still ending on the
static code. ``cal_final_code`` did not run. Both stand in the pending list.

At the band edges, ff_cold gives 1.90 V (M3) at 2.2 GHz and 2.02 V (M3) at
2.7 GHz against the plan's 2.0 V, ss_cold 1.92 and 1.99 V (M4), and ss_hot
15.91 and 15.29 dBm (``signoff sim signoff/napstak.toml pa --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot``, whose corner list also runs the band
edges). The specification holds the band edges at tt only, where they are met;
the 2.02 V is listed in the pending list.

Load mismatch
-------------

``make mismatch`` runs the macro at tt into a 2:1 load at four phases
(build/mismatch), after calibration, at 6 dBm available. The load is made at
2.45 GHz by a resistor, a 2 nH inductor and a series capacitor, so its
harmonic impedances are those of that series circuit.

.. list-table::
   :header-rows: 1

   * - Phase
     - Load at 2.45 GHz (ohm)
     - pout (dBm)
     - DE (%)
     - Vds M1 / M2 / M3 / M4 (V)
     - Worst Vgd (V)
   * - 0
     - 100
     - 17.01
     - 34.7
     - 1.74 / 1.91 / 1.79 / 1.82
     - 1.53
   * - 90
     - 40 + j30
     - 16.43
     - 38.1
     - 1.69 / 1.63 / 1.78 / 1.93
     - 1.58
   * - 180
     - 25
     - 17.79
     - 39.8
     - 1.51 / 1.43 / 1.55 / 1.71
     - 1.55
   * - 270
     - 40 - j30
     - 18.27
     - 38.8
     - 1.61 / 1.60 / 1.43 / 1.47
     - 1.49

Where the review found 2.08 V on M4 at 40 + j30 ohm for release 0.3, the worst
device now stays at or under 1.93 V at every phase. No row holds it yet; protection comes after
power control.

Release 0.5: a calibration that holds on silicon
================================================

Release 0.4 was run at 11 crossings outside the project's set, into a 2:1 load
and with 1 dB more drive, and its stack netlist was compared node by node with
Magic's flat extraction. The findings R36 to R42 came from those runs; one
fresh reviewer then read the changed plan by hand and with a Monte Carlo of
the calibration budget (R43 to R47). Release 0.5 takes the calibration rows
(R23, R24, R25, R37, R40, R42, R47) and leaves the others to the releases
named below. No limit was eased.

The calibration now runs six searches, one on each of six 1:50 replica copies
selected by their M1r gates, with the latch inputs exchanged on alternate
searches, and applies the mean code plus half an LSB rounded to a quarter
LSB through new half and quarter cells. The DAC is cut from the stack's gate
feed by a switch during the searches, and the bench clock is 4 MHz. The
changed plan went to one more reviewer who saw only the specification and the
plan (V1 to V3). Unless a row says otherwise, the runs below are
``signoff sim`` of the named bench on the release 0.5 sources, with pa_stack
and the replica extracted by the project's own merging step.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R36
     - One fixed operating point ties the worst output to the worst stress:
       2.00 V at 7 dBm available and 2.18 V into a 2:1 load at ff_cold.
     - high
     - Releases 0.7 (levels) and 0.8 (swing guard).
     - None in this release.
   * - R37
     - A 16-LSB trial is 1.25 to 2.6 LSB short at the latch edge because vb1
       charges the 100 pF DC block through the gate feed.
     - high
     - A switch opens the feed during the searches, so vb1 carries only the
       DAC's load; compared with the other candidates below.
     - ``cal_settle``: the worst trial lies 0.017 (ss_hot), 0.046 (ss_cold), 0.018 (ff_cold) and 0.020 LSB (ff_hot) from its settled vb1 at the latch edge, and 0.010 LSB at tt; the crossings are in the table below. Candidates compared below.
   * - R38
     - The stress rows bind in the first 12 ns of RF at ff_cold.
     - medium
     - Release 0.8.
     - None in this release.
   * - R39
     - 2.02 V on M3 at 2.7 GHz at ff_cold; no row holds band-edge stress.
     - medium
     - Release 0.8; listed.
     - ``pa`` at ff_cold, 2.7 GHz, release 0.5 sources: 2.02 V on M3 (1.90 V at 2.2 GHz); in the pending list.
   * - R40
     - ``make crossings`` did not finish its calibration block benches.
     - medium
     - ``cal_settle`` no longer solves the whole macro once a code (Design
       failures, "Operating points of the whole macro in cal_settle");
       ``cal_final_code`` is replaced by its static search of each copy.
     - ``make crossings`` on the release 0.5 sources: every bench at all 31 cases, table below.
   * - R41
     - MC2a in one well at the west end of M2's row.
     - medium
     - Release 0.7, with the stack's redraw.
     - None in this release.
   * - R42
     - CI takes 21.5 minutes, with the three configurations one after
       another.
     - medium
     - The drawn blocks' configurations run beside the macro's, one core
       each; the model decks already ran side by side; the long runs stay
       make targets.
     - ``.ci/run`` on a fresh clone of commit 01c2b52 with an empty HOME: 1,781 s of wall time on 8 cores (29 min 41 s), of which the macro's rows took 1,173 s and its four faults 460 s; the stack's configuration (987 s of rows on one core) and the replica's finished beside it. The model bench took 918.6 s of CPU over its three decks. The margin to 30 minutes is thin; the calibration part of every pa, cal, ripple and kfactor run is the next place to save.
   * - R43
     - A search started on a rising bias (wake) decides its MSB with vb1 6 to
       18 LSB low.
     - high
     - Every reset release passes a two-flop synchroniser and a hold of four
       falling edges; with the feed open vb1 settles in nanoseconds, so the
       hold covers the DAC mirror's restart. en and its cases come with
       release 0.6.
     - ``logic`` (release cases) and ``cal_settle`` (first trial of each
       search within the worst trial figure of R37).
   * - R44
     - The gate_bias divider draws 22.6 uA from vpa.
     - high
     - Release 0.6.
     - None in this release.
   * - R45
     - No window for a swing guard with 3 dB steps.
     - high
     - Release 0.8.
     - None in this release.
   * - R46
     - The differential target leaves 0.06 dB for the balun.
     - medium
     - Release 1.0.
     - None in this release.
   * - R47
     - Four copies rounded to the half cell give 1.60 to 1.72 % sigma.
     - medium
     - Six copies and a quarter cell; with six codes the mean plus half an LSB
       never falls on a quarter-LSB tie (4S + 3 is never a multiple of 6), so
       no tie rule is needed.
     - ``make cal300``: 1.22 % over 300 samples at tt (budget 1.27 %); the logic's rounding is checked against the bench's own reference over the threshold sweep, which reaches the sums 0 and 378 and all four quarter values (``logic``).
   * - R23
     - The replica's fingers carry 0.875 of an M1 finger's current.
     - high
     - M1r in one 64-gate row, 20 dummies at each end; sa, sb and sd in the
       schematics and the project's own extractions.
     - ``finger_stress`` and the project's row ``replica_finger_stress``:
       table below.
   * - R24
     - Calibrated spread 2.86 % against 2.01 % uncalibrated.
     - high
     - Six copies, latch swap, quarter cell.
     - ``make cal300`` and ``make cal100_ff_hot``: table below.
   * - R25
     - No synchroniser on the reset release; a trial register with its own
       synchronous reset escapes both logic benches.
     - high
     - Asynchronous assertion, a two-flop synchroniser on the falling edge,
       the hold; the fault is planted.
     - ``logic``: 726 cases, 0 failures (short pulse inside a high phase,
       release before the clock, release swept from -2 to +2 ns across a
       falling edge, clock stopped after every trial, reset in each of the
       six searches). ``logic_reset``: 0 unknown outputs, also with the clock
       started 3 us after the release. The planted trial register fault
       fails the logic bench (``signoff run``, faults).
   * - V1
     - Review of the changed plan: the feed switch of standard devices is
       8 to 110 kohm at ss, -40 C with a 1.62 V core rail (vb1 near 0.86 V),
       so g1 follows the final code only after 15 to 28 us.
     - high
     - Low-threshold devices for the feed switch (20 um each) and the copy
       select switches; the RF starts 3 us after done.
     - ``cal`` at ss_cold reads Iq 3.9 to 4.4 us after done: 9.99 mA; ``pa`` at ss_cold, whose RF starts 3.1 us after done, changes by 0.008 dB over its last 100 ns (``settle_db``).
   * - V2
     - Review: calibration at 1 MHz takes most of CI (about 50 s a run, 25
       calibrating runs and 9 pa runs).
     - medium
     - Bench clock 4 MHz, since no trial waits for the DC block any more.
     - ``cal`` at tt: the ``signoff sim`` call with the deck at 1 MHz (45 us of calibration) took 111 s of wall time on a quiet core, about 45 s of it signoff's own Magic extraction of the stack; the deck at 4 MHz (10.75 us) took 44 s of analysis time alone (ngspice's rusage). The small steps at the clock edges set most of the cost, so a faster clock saves less than its ratio.
   * - V3
     - Review: the copy ratio moves about 1 % between corners, from the kit's
       width-scaled corner shift (0.993 for a 16 um copy against 0.965 for
       M1) and M2r's lower Vds.
     - low
     - Kept; the systematic term is in the budget, and the corner rows hold
       with margin. Drawing M1 as 16 um instances only to match a model
       artefact was not done.
     - ``replica_ratio`` (schematic, every copy in turn at the vb1 that gives M1 10 mA): the mean of the six copies against 1:50 is -0.59 % at tt, -1.06 % at ss_hot, -1.57 % at ss_cold (M2r at 0.33 V of Vds), +0.02 % at ff_cold and +0.07 % at ff_hot. ``cal`` at the five locked corners lands at 9.85 to 10.26 mA.

Replica stress
--------------

``finger_stress`` runs the replica cell with each copy selected in turn, M2r held
in triode so each copy's M1r drain sits at a known voltage, against an M1 of
the drawn row (200 fingers, sa = sb = sd = 0.29 um) at the same gate and drain
voltage, with the gate set for 50 uA a finger. The ratio is a copy's current
a finger against M1's. "One dummy" is a copy behind a single dummy at each
end, as drawn in release 0.4, and "no stress" a copy without sa and sb, as
every netlist of release 0.4 had it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Six copies
     - Worst copy
     - One dummy
     - No stress
   * - tt
     - 0.9959 to 0.9972
     - 0.41 %
     - 0.879
     - 0.902
   * - ss_hot
     - 0.9910 to 0.9921
     - 0.90 %
     - 0.886
     - 0.906
   * - ss_cold
     - 0.9890 to 0.9904
     - 1.10 %
     - 0.860
     - 0.885
   * - ff_cold
     - 1.0024 to 1.0038
     - 0.38 %
     - 0.868
     - 0.894
   * - ff_hot
     - 1.0019 to 1.0031
     - 0.31 %
     - 0.892
     - 0.913

The tt row is from the schematic, the others from the extracted replica (both
carry the same sa and sb, and the ff_hot figures agree to four places). The
project's row ``replica_finger_stress`` holds the worst copy within 0.5 % at
tt and ff_hot; the stretch row over every corner misses at ss_hot and ss_cold
and stands in the pending list (V3). Copies 1 and 6, nearest the row's ends,
differ from copies 3 and 4 by 0.13 %, which the mean over the six cancels to
first order.

Trial settling
--------------

The candidates of the plan were compared on ``cal_settle`` at ss_hot and
ff_cold: vb1 at each of the 36 latch edges against the settled vb1 of the same
code, taken from a copy of the bias blocks stepping through every code in the
same transient. The candidates without the switch ran on a copy of the release
0.5 sources with the switch's control tied to vss (feed always closed), and the
settling time of each was set through the bench clock (``--at
clock_period``): a settling cycle per trial at 1 MHz gives a trial 1.5 us, the
low phase of a 333 kHz clock, and the slower clock is 250 kHz. A larger feed
alone (about 120 kohm) was not built: its 12 us tail into the DC block would
also break the 2 us wake of release 0.6 (R43).

.. list-table::
   :header-rows: 1

   * - Candidate
     - Settling a trial
     - Six searches
     - Worst trial, ss_hot (LSB)
     - Worst trial, ff_cold (LSB)
   * - Feed closed, 1 MHz (release 0.4's timing)
     - 500 ns
     - 43 us
     - 1.39
     - 2.31
   * - Feed closed, a settling cycle per trial at 1 MHz
     - 1.5 us
     - 79 us
     - 0.157
     - 0.398
   * - Feed closed, 250 kHz clock
     - 2 us
     - 172 us
     - 0.055
     - 0.167
   * - Feed switch open during the searches, 4 MHz (kept)
     - 125 ns
     - 10.75 us
     - 0.017
     - 0.018

The switch is kept. A settling cycle per trial still leaves 0.40 LSB at
ff_cold; the 250 kHz clock settles within a quarter LSB at both corners
(0.17 LSB at ff_cold) but makes the calibration 172 us long, against 10.75 us
with the switch, in every calibrating run. Its cost is one more period after done, when g1 follows the
final setting into the DC block through the switch and the feed (V1); the pa
bench starts RF 3.1 us after done. At the locked corners the worst trial is
0.017 (ss_hot), 0.046 (ss_cold), 0.018 (ff_cold) and 0.020 LSB (ff_hot), and
0.010 LSB at tt. The output at ss_hot is 16.21 dBm (``pa``,
release 0.5 sources), against 16.05 dBm in release 0.4; the stack's rows now
carry their stress parameters, with which each finger of M1 to M4 carries
about 10 % more current at a given bias than without them.

Calibrated spread
-----------------

``make cal300`` calibrates 300 mismatch samples at tt and ``make
cal100_ff_hot`` 100 at ff_hot (``signoff sim signoff/napstak.toml cal``,
default seed, pa_stack and the replica extracted). Sigma is the standard
deviation over the mean. The spread before calibration is the stack's current
at the reset code in the same samples.

.. list-table::
   :header-rows: 1

   * - Run
     - Samples
     - Calibrated Iq
     - Sigma
     - Outside 9 to 11 mA
     - Sigma before calibration
   * - Release 0.4, tt (design review, R24)
     - 100
     -
     - 2.86 %
     -
     - 2.01 %
   * - ``make cal300``, tt
     - 300
     - 9.709 to 10.408 mA, mean 10.031 mA
     - 1.22 %
     - 0
     - 2.20 %
   * - ``make cal100_ff_hot``, ff_hot
     - 100
     - 9.693 to 10.318 mA, mean 9.990 mA
     - 1.22 %
     - 0
     - 2.07 %

The tt figure lies close to the 1.27 % of the budget's Monte Carlo for six
copies with the quarter cell, and the calibrated spread is now well below the
uncalibrated one. No sample misses the 9 to 11 mA window at either corner.

Each term measured on its own at tt (``make terms``, 100 mismatch samples,
``replica_ratio`` on the schematic):

.. list-table::
   :header-rows: 1

   * - Term
     - Bench, figure
     - Sigma
     - Share of Iq
     - Release 0.4
   * - One replica copy against M1
     - ``replica_ratio``, copy1_ratio_err_pct
     - 2.33 %
     - 2.33 %
     - 2.30 %
   * - Mean of the six copies against M1
     - ``replica_ratio``, ratio_err_pct
     - 1.08 %
     - 1.08 %
     -
   * - Latch trip point, with the swap cell in front
     - ``strongarm_trip``, trip_mv
     - 1.86 mV
     - 0.75 % a search, cancelled in pairs by the swap
     - 0.80 %
   * - DAC step at the 31 to 32 carry
     - ``bias_dac_span``, carry_dnl_lsb
     - 0.084 LSB
     - 0.41 %
     - 0.48 %
   * - Rs against Rr
     - ``sense_pair``, pair_error_pct
     - 0.21 %
     - 0.21 %
     - 0.24 %

The mean of six copies spreads a little more than one copy's 2.33 % over the
square root of six (0.95 %), since M1's own mismatch and the shared Rs and Rr
enter every copy alike. With the quantization that six dithered codes and the
quarter cell leave (about 0.5 %, budget), these terms add to about 1.3 %,
against the 1.22 % measured over 300 samples.

Crossings
---------

``make crossings`` ran the macro's ``cal`` and the block benches at the 31
crossings of the project's set (15 with resistor and capacitor corners
together, 16 apart), on the release 0.5 sources with pa_stack and the replica
extracted (build/crossings_cal, build/crossings_blocks, build/crossings_pa,
build/crossings_core, build/crossings_ratio). The first ``pa`` runs at eight
of the crossings were stopped by signoff's 30-minute time-out while twelve
other design runs shared the machine; they were run again with a 60-minute
limit. ``finger_stress`` was run again at every crossing after its fix
(Design failures, "A replica ratio read from an unsettled operating point").
In the table "setting against threshold" is the applied setting against the
copies' mean threshold (quantization alone leaves up to half an LSB), and
"against static codes" is the applied setting against the same average of
the static search's codes; a copy whose threshold lies within a latch offset
of a code boundary moves the second by a quarter LSB or more while the first
stays small.

.. list-table::
   :header-rows: 1

   * - Case
     - Worst trial (LSB)
     - Setting against threshold (LSB)
     - Against static codes (LSB)
     - Calibrated Iq (mA)
     - Worst copy ratio (%)
     - pout (dBm)
     - Vds, Vgd (V)
   * - ff_low_supply_cold
     - 0.023
     - -0.15
     - +0.00
     - 9.87
     - 0.44
     - 17.78
     - 1.65, 1.59
   * - ff_low_supply_hot
     - 0.008
     - -0.24
     - +0.00
     - 9.87
     - 0.25
     - 16.63
     - 1.52, 1.46
   * - tt_low_supply_cold
     - 0.041
     - -0.02
     - +0.00
     - 10.00
     - 0.39
     - 17.49
     - 1.67, 1.61
   * - tt_low_supply_hot
     - 0.015
     - -0.04
     - +0.00
     - 10.00
     - 0.42
     - 16.49
     - 1.53, 1.48
   * - ss_rlow_cold
     - 0.046
     - -0.19
     - +0.00
     - 9.95
     - 1.00
     - 17.27
     - 1.67, 1.63
   * - ss_rlow_hot
     - 0.017
     - +0.50
     - +0.25
     - 10.25
     - 0.90
     - 16.21
     - 1.54, 1.50
   * - ff_rhigh_cold
     - 0.018
     - +0.27
     - +0.75
     - 10.15
     - 0.38
     - 19.80
     - 1.97, 1.78
   * - ff_rhigh_hot
     - 0.024
     - -0.43
     - +0.00
     - 9.76
     - 0.19
     - 18.62
     - 1.91, 1.83
   * - tt_rhigh_cold
     - 0.023
     - +0.14
     - +0.00
     - 10.11
     - 0.44
     - 18.65
     - 1.80, 1.58
   * - tt_rhigh_hot
     - 0.006
     - +0.28
     - +0.00
     - 10.18
     - 0.48
     - 17.63
     - 1.70, 1.60
   * - tt_rlow_cold
     - 0.025
     - +0.49
     - +0.00
     - 10.24
     - 0.34
     - 18.61
     - 1.78, 1.57
   * - tt_rlow_hot
     - 0.013
     - +0.14
     - +0.00
     - 10.07
     - 0.37
     - 17.58
     - 1.70, 1.60
   * - tt_high_supply_low_core
     - 0.026
     - -0.27
     - +0.00
     - 9.92
     - 0.41
     - 19.00
     - 1.88, 1.78
   * - ff_hot_low_core
     - 0.011
     - +0.35
     - +0.00
     - 10.26
     - 0.19
     - 18.64
     - 1.91, 1.83
   * - ss_cold_high_supply
     - 0.046
     - -0.21
     - +0.00
     - 9.99
     - 1.10
     - 19.44
     - 1.94, 1.73
   * - ss_rhigh_clow_3v0_cold
     - 0.048
     - -0.25
     - +0.00
     - 9.93
     - 1.10
     - 17.29
     - 1.69, 1.63
   * - ss_rhigh_clow_3v0_hot
     - 0.015
     - -0.06
     - +0.00
     - 10.04
     - 1.01
     - 16.22
     - 1.55, 1.50
   * - ss_rhigh_clow_3v6_cold
     - 0.017
     - -0.03
     - +0.00
     - 10.06
     - 1.10
     - 19.42
     - 1.94, 1.73
   * - ss_rhigh_clow_3v6_hot
     - 0.013
     - +0.08
     - +0.00
     - 10.11
     - 1.01
     - 18.29
     - 1.88, 1.77
   * - ff_rlow_chigh_3v0_cold
     - 0.014
     - -0.35
     - +0.00
     - 9.77
     - 0.49
     - 17.78
     - 1.64, 1.59
   * - ff_rlow_chigh_3v0_hot
     - 0.024
     - +0.31
     - +0.00
     - 10.10
     - 0.31
     - 16.65
     - 1.52, 1.46
   * - ff_rlow_chigh_3v6_cold
     - 0.025
     - +0.20
     - +0.00
     - 10.05
     - 0.49
     - 19.79
     - 1.97, 1.78
   * - ff_rlow_chigh_3v6_hot
     - 0.014
     - -0.27
     - +0.00
     - 9.85
     - 0.31
     - 18.61
     - 1.92, 1.83
   * - ss_rlow_chigh_3v0_cold
     - 0.042
     - -0.19
     - +0.00
     - 9.95
     - 1.00
     - 17.30
     - 1.68, 1.63
   * - ss_rlow_chigh_3v0_hot
     - 0.016
     - +0.49
     - +0.25
     - 10.25
     - 0.90
     - 16.24
     - 1.54, 1.50
   * - ss_rlow_chigh_3v6_cold
     - 0.017
     - +0.31
     - +0.00
     - 10.21
     - 1.00
     - 19.42
     - 1.93, 1.73
   * - ss_rlow_chigh_3v6_hot
     - 0.011
     - -0.08
     - +0.00
     - 10.02
     - 0.90
     - 18.29
     - 1.87, 1.76
   * - ff_rhigh_clow_3v0_cold
     - 0.027
     - +0.30
     - +0.00
     - 10.15
     - 0.38
     - 17.79
     - 1.65, 1.59
   * - ff_rhigh_clow_3v0_hot
     - 0.010
     - +0.43
     - +0.00
     - 10.23
     - 0.19
     - 16.64
     - 1.53, 1.46
   * - ff_rhigh_clow_3v6_cold
     - 0.010
     - +0.52
     - +1.00
     - 10.31
     - 0.38
     - 19.81
     - 1.96, 1.79
   * - ff_rhigh_clow_3v6_hot
     - 0.009
     - -0.43
     - +0.00
     - 9.76
     - 0.19
     - 18.60
     - 1.92, 1.83

Every case finished. Over the 31 cases every trial lies within 0.048 LSB of
its settled vb1 at the latch edge, the applied setting lies within -0.43 to
+0.52 LSB of the copies' mean threshold, and the calibrated Iq within 9.76 to
10.31 mA. ``pa`` gives at least 16.21 dBm and 38.0 % (ss, 3.0 V, 85 C, low
resistors), at most 1.97 V of Vds and 1.83 V of Vgd, at most 1.99 V on a gate
capacitor's oxide, and at least 0.081 V of reverse bias on every well
junction. Of the block benches, ``pa_stack_rf`` gives at least 16.34 dBm and
at most 1.97 V (the two cases its secant search voided were run again after
its fix, build/t_rf2), ``pa_stack_cout`` 0.78 to 1.60 pF, ``sense_pair``
0.52 % at every case (the Rr trim), and ``replica_ratio`` (schematic) -1.57 to
+0.22 % for the mean of the six copies with M2r at least 0.109 V above its
saturation voltage. On the core rail alone (eight cases of transistor and
resistor corners at both temperature ends) the 10 mA point lies between codes
26.2 and 38.2, the quarter and half cells give 0.251 to 0.258 and 0.515 to
0.529 LSB, a 16-LSB DAC step settles within 0.001 LSB, and the latch trips at
0.50 to 0.52 mV and decides within 7.5 ns. No case missed a row, so none was
added as a corner of the sign-off configuration.

Waveforms read
--------------

The ``pa`` decks of CI's run of commit 01c2b52 at ss_hot and ff_cold were run
again with the drain, the stack's inner nodes, the gates, vb1, the feed and
vb2 written out (build/waves, outside CI), and read over the whole run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vds M1 / M2 / M3 / M4, run-wide (V)
     - Same, last 20 periods (V)
     - Worst abs(Vgd) (V)
     - d4 peak, last 20 periods
     - g1 against vb1, 1 / 2 / 3 us after done
   * - ss_hot
     - 1.47 / 1.42 / 1.34 / 1.54
     - 1.47 / 1.42 / 1.31 / 1.51
     - 1.50 (M1)
     - 5.30 V
     - -1.2 / -0.13 / -0.01 mV
   * - ff_cold
     - 1.87 / 1.85 / 1.97 / 1.90
     - 1.87 / 1.85 / 1.90 / 1.84
     - 1.78 (M1)
     - 7.17 V (1.99 vpa)
     - 4.3 / 0.69 / 0.11 mV

As in release 0.4, M4 at both corners and M3 at ff_cold take their run-wide
peaks in the first 12 ns of RF (R38), and M1 and M2 in settled operation. With the feed closed again after
done, g1 follows the final vb1 within a quarter LSB (about 1.2 mV) by 2 us at
both corners, and within 0.12 mV when the RF starts. Under RF vb1 carries 93
to 100 mV peak to peak from the gate feed and the feed node 97 to 183 mV; vb2
moves 5 mV up at ss_hot and 13 mV down at ff_cold against its value before the
RF.

Release 0.6: standby and wake
=============================

napstak gains an input en. With en low the stack's bottom gate is at vss, the
bias DAC's gate line is held at vcore (so no cell conducts), vb1 and the gate
feed are pulled to vss, the latch's clock is gated off and the references are
off (the benches switch iref and ibias with en). The gate bias divider stays
on and alone sets the standby current from vpa. The code, half and quarter
cells and done are held through standby; a wake after done needs no new
search. A reset or a search abandoned in standby is followed, once en is back,
by a hold of 12 falling edges and a full calibration. Release 0.6 takes R29
(the enable; the datasheet's other sections wait for release 0.9), R32 (drive
in standby), R33, R43 and R44. The changed plan went to one fresh reviewer who
saw only the specification and the plan (W1 to W9 below). Unless a row says
otherwise, the runs are ``signoff sim`` of the named bench on the release 0.6
sources, with pa_stack and the replica extracted by the project's own merging
step.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R29
     - No enable.
     - medium
     - en, core domain, standby when low.
     - ``standby`` at the five locked corners: rows below; datasheet, Standby and wake.
   * - R32
     - Drive present in standby: M1's gate at vss swings below vss while n1
       floats near vb2.
     - high
     - The datasheet forbids drive in standby and keys the drive no earlier
       than 1.9 us after en rises; the stress with drive in standby is
       printed.
     - ``standby_drive`` at ff_cold and ss_cold: 2.49 and 2.43 V of abs(Vgd) on M1 in the first 100 ns (stretch row, in the pending list). ``wake``: with the drive keyed 1.9 us after en the stack stays within 2.0 V, table below.
   * - R33
     - The replica, iref, ibias and the DAC draw about 0.45 mA in standby.
     - high
     - The DAC's gate line is held at vcore, vb1 goes to vss (so the
       replica's selected copy is off), the latch clock is gated, and the
       references follow en.
     - ``standby``: current from vcore in standby, table below. Planted fault ``dac_pullup_on_vss`` (the line's pull-up tied to vss): 10.76 uA at tt against 0.05 uA, caught by the standby vcore row.
   * - R43
     - A search started on a rising bias decides its MSB short.
     - high
     - en passes a synchroniser cleared by en and one more flop; a running
       search is abandoned in standby; every search waits 12 falling edges
       after both releases (3 us at 4 MHz).
     - ``logic``: 987 cases, none missed, in 12 groups (reset in standby, en and reset released together, en falling at every edge of a calibration, en toggled during the hold, en low after done with the clock running and stopped, en low with the clock stopped). ``standby``: the calibration released in standby sets Iq within 9 to 11 mA at every locked corner.
   * - R44
     - The divider draws 22.6 uA at 3.3 V and cannot simply be opened.
     - high
     - One divider of 3.3 times the resistance (496 kohm, 423 kohm at the low
       resistor corner), never switched; vb2 moved from 0.53 to 0.52 vpa.
       Compared below with two other dividers; ff_cold stress and the ripple
       spur run again.
     - ``standby``: current from vpa, table below; ``pa`` at ff_cold and ``ripple`` in the CI run.

Divider and DC block
--------------------

The stack's block bench (``pa_stack_rf``, vb1 set for 10 mA, 6 dBm) compared
the release 0.5 divider, the same taps at 3.3 times the resistance, and the
latter with vb2 moved down by 36 mV at 3.6 V; then the board's DC block at
the rf_in pin with the last divider.

.. list-table::
   :header-rows: 1

   * - Case
     - Output at ss_hot
     - Peak Vds at ff_cold
     - Peak Vds at ff_hot
   * - Divider of release 0.5 (146 kohm), 100 pF
     - 16.335 dBm
     - 1.972 V
     - 1.968 V
   * - 3.3 times, same taps, 100 pF
     - 16.366 dBm
     - 1.980 V
     - 1.974 V
   * - 3.3 times, vb2 at 0.52 vpa, 100 pF
     - 16.344 dBm
     - 1.968 V
     - 1.938 V
   * - Same, 47 pF
     - 16.314 dBm
     - 1.964 V
     -
   * - Same, 33 pF
     - 16.286 dBm
     - 1.959 V
     -

A divider opened at its foot with a standby divider beside it was tried first
and moved the taps (Design failures, "A standby divider that moved the
taps"). The DC block sets the wake: after standby the DAC must put about
0.8 V back on it through the gate feed, and with 100 pF the stack current
came within 2 % of its final value 3.2 us after en at tt, with 47 pF 1.6 us,
with 33 pF 1.16 us (``standby``, design runs with the DAC's gate line held
through standby, since replaced). 33 pF was taken; the S11 at tt stays at
-13.1 dB (``kfactor``).

The fresh review
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - W1
     - The wake assumes iref and ibias are valid as en rises; a reference
       that starts late would leave the DAC unbiased or decide the MSB on a
       wrong iref.
     - high
     - Datasheet rule: iref and ibias on and settled when en rises (a
       reference block enabled ahead of en). No ready input in this release.
     - None: the benches switch the references with en; a late reference is not simulated.
   * - W2
     - The plan held the DAC's gate line through standby; its charge leaks
       (unit current 28 % low after 100 ms at ff, 85 C, by the reviewer's
       small deck), so a wake after a long standby is slower than any bench
       shows, and a drive keyed early meets an unbiased stack.
     - high
     - The gate line is pulled to vcore in standby again, so every wake
       starts from the same state, the slowest, and the benches see it; the
       drive delay is set from it (1.9 us).
     - ``standby``: Iq within 2 % 1.45 to 1.84 us after en at the five corners (design run); ``wake`` at ss_hot and ff_cold, table below.
   * - W3
     - Supplies absent in standby: without vcore the gate pull-downs are off
       and the logic loses its state; without vpa a search ends at full
       scale with done high.
     - high
     - Datasheet rules: vcore present whenever vpa is, a reset after vcore
       returns, vpa settled 10 us before the reset's release.
     - None: no supply-sequence bench; listed as open below.
   * - W4
     - en falling in the last period of a calibration lets the final step
       commit a decision read after the analog side went to standby, with
       done high.
     - medium
     - Kept: the final step is taken at the first fall after en falls, so
       one of six codes may be off by one LSB, a sixth of an LSB on the
       setting (about 0.8 % of Iq). Datasheet: en must stay high until done.
     - ``logic``: the four cases that end this way are checked as such.
   * - W5
     - The wake bench ended before its 2 us limit and took its settled
       output from its own last window.
     - medium
     - The settled output comes from a drive window before standby at the
       same code; the last window ends 2 us after en and a miss there gives
       2.05 us.
     - ``wake`` in the CI run: 1.95 us at ss_hot and ff_cold (the drive keyed 1.9 us after en); 1.95 us after en the output is 0.069 dB under (ss_hot) and 0.007 dB over (ff_cold) the drive before standby at the same age of the drive.
   * - W6
     - M1's standby Vds rests on the ratio of M1's and M2's leakage; 40 mV of
       margin at ff_hot; at -40 C the operating point is sensitive to gmin.
     - medium
     - Standby operating point with a 1e15 ohm shunt on every node (Design
       failures, "A standby operating point that was not one").
     - ``standby``: rows below. Not run with a smaller gmin, nor at ss or tt with 3.6 V and 85 C.
   * - W7
     - Datasheet rules a radio team needs are missing.
     - medium
     - Datasheet, Standby and wake: drive off before en falls, drive keyed
       1.9 us after en and only with done high, en high until done, a 33 pF
       DC block at most, references and supplies as in W1 and W3.
     - Datasheet.
   * - W8
     - The divider's taps settle 3.4 times slower after vpa comes up.
     - low
     - Datasheet: vpa settled 10 us before the reset's release.
     - None; the benches start from an operating point.
   * - W9
     - The standby current figures did not name their resistor corner and
       took the wrong total.
     - low
     - The divider is 150.4 kohm with its end contacts before scaling; the
       figures below name their corners.
     - ``standby``, table below.

Standby and wake figures
------------------------

The standby, wake and standby-drive figures of CI's ``.ci/run`` on a fresh
clone of commit 28bb787 (SIGNOFF PASS for all three configurations, 24 min
56 s on 8 cores):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Current from vpa in standby (uA)
     - 7.38
     - 7.53
     - 7.87
     - 7.04
     - 8.85
   * - Current from vcore in standby (uA)
     - 0.053
     - 0.047
     - 0.054
     - 0.051
     - 0.612
   * - DC Vds of M1 in standby (V)
     - 1.76
     - 1.82
     - 1.59
     - 1.90
     - 1.96
   * - Iq 2.5 us after a wake at the held code (mA)
     - 10.06
     - 9.88
     - 10.16
     - 10.19
     - 10.17
   * - Iq after a calibration released in standby (mA)
     - 10.10
     - 9.93
     - 10.20
     - 10.24
     - 10.20
   * - Wake time, drive keyed 1.9 us after en (us)
     - 
     - 
     - 1.95
     - 1.95
     - 
   * - Peak Vds after the wake (V)
     - 
     - 
     - 1.51
     - 1.98
     - 
   * - Peak abs(Vgd) after the wake (V)
     - 
     - 
     - 1.48
     - 1.67
     - 
   * - Peak abs(Vgd), 6 dBm in standby (V)
     - 
     - 2.43
     - 
     - 2.49
     - 

The standby current from vpa is the divider's, 7.0 to 8.9 uA, highest at
ff_hot with the low resistor corner at 3.6 V; from vcore it is leakage. The
drive is keyed 1.9 us after en rises because the DAC restarts from vcore and
the bottom gate recharges the DC block in 1.45 to 1.84 us (stack current
within 2 %, design runs of ``standby``); g1 is within 4 mV of its final value
when the drive comes (0.807 V at ss_hot, 0.810 V at ff_cold). The turn-on peak
at ff_cold, 1.98 V, is the same turn-on that binds the pa bench's stress
(1.96 V there; both benches ran the drive at the simulator's own steps).

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - C1
     - CI took 36 min 44 s with the release 0.6 benches, over 30 minutes.
     - medium
     - Shorter wake windows, the wake rows first among the project's own,
       kfactor's operating point converged, cal 2 us shorter, the ripple's
       drive 100 ns later, the model's ramp at 8 ps steps, the
       prerequisites of ``make test`` side by side (Design failures, "A
       sign-off run over its 30 minutes").
     - ``.ci/run`` on a fresh clone of commit 28bb787 with an empty HOME: 24 min 56 s, macro rows 1,074 s, faults 311 s, SIGNOFF PASS for all three.

Open from this release: the reference start-up and the supply sequences of
W1 and W3 are datasheet rules with no bench; the standby operating point was
not run with a smaller gmin nor at 3.6 V and 85 C outside the locked corners
(W6); ``make crossings``, ``make mismatch``, ``make cal300`` and ``make
cal100_ff_hot`` were not rerun on the release 0.6 sources.


Waveforms read
--------------

The ``standby`` decks of the first CI run of the release 0.6 circuits (commit
efd563a; the standby deck is unchanged since) at ss_cold and ff_hot were run
again with the stack's nodes, the gates, vb1, vb2, the DAC's gate line and
the stack current written out (build/waves06, outside CI), and read over the
second standby and the wake that follows it (en low from 17.56 to 19.06 us).

.. list-table::
   :header-rows: 1

   * - Corner
     - n1 / n2 / n3 1.4 us into standby (V)
     - DAC gate line, 0.44 us after en
     - g1 0.94 / 1.44 us after en (V)
     - Stack current 1.94 us after en
     - vb2 before standby, in standby, 0.9 and 2.9 us after en (V)
   * - ss_cold
     - 1.52 / 2.40 / 3.16
     - 0.34 V (working 0.24 V, from 1.62 V)
     - 0.72 / 0.83 (final 0.84)
     - 9.76 mA (9.89 at 2.9 us)
     - 1.84, 1.90, 1.79, 1.82
   * - ff_hot
     - 1.87 / 2.73 / 3.42
     - 0.85 V (working 0.77 V, from 1.98 V)
     - 0.73 / 0.77 (final 0.77)
     - 10.14 mA (10.18 at 2.9 us)
     - 1.84, 1.91, 1.77, 1.82

In standby the drains float up toward their operating-point levels (n1 at
1.82 V at ss_cold and 1.96 V at ff_hot from the standby bench's operating
point) over microseconds and more; over the whole second standby and wake
no device exceeds 1.90 V (M1, ff_hot). The DAC's gate line comes down from
vcore within half a microsecond, and g1 then follows vb1 into the 33 pF DC
block. vb2 rises by 50 to 75 mV as the stack turns off and falls by 80 to
110 mV as it turns on again: the divider's 124 kohm at that tap against the
upper gates' capacitance is a time constant near a microsecond (W8), and 3 us
after en vb2 is still 20 mV under its level before standby. The wake bench's
output 1.95 us after en is within 0.07 dB of its level before standby at
ss_hot and ff_cold, so this tail does not reach the output row.

The ``wake`` decks of CI's run of commit 28bb787 at ss_hot and ff_cold were
run the same way (build/waves06). When the drive returns 1.9 us after en, g1
is within 4 mV of its level before standby at both corners, but vb2 is still
35 to 36 mV low (1.493 against 1.529 V at ss_hot, 1.806 against 1.841 V at
ff_cold). At ff_cold M3 takes 1.98 V in the first 15 ns of the returning drive
and 1.97 V after it, against 1.96 V in the drive before standby; M1 and M2
take less than before standby (1.72 to 1.77 and 1.74 to 1.86 V against 1.79
and 1.83 V), as the low vb2 moves the share up the stack. At ss_hot no device
passes 1.52 V. The drain d4 peaks at 7.11 V (ff_cold) and 5.23 V (ss_hot).

Held setting
============

The setting found at start-up holds until the next reset, so the output and
stress rows must also hold on a die that calibrated at another temperature or
pad supply. The bias DAC's load changed for that. The changed plan, still
without the sink, went to one fresh reviewer who saw only the specification
and the plan, and its one finding is the second case of H1. The plan with the
sink went to a second fresh reviewer, by hand calculation only.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - H1
     - Setting carried from -40 to 85 C: 15.88 dBm at ss_hot. From 3.6 to
       3.0 V alone: 15.98 dBm.
     - high
     - Diode near M1's density, a shunt across it, a sink gated from vb2.
     - ``held_setting`` at ss_hot and ff_cold, figures below.

What held up in the first review (DC sweeps of the stack on the new load at ss, tt
and ff with each resistor corner, -40, 27 and 85 C and 3.0, 3.3 and 3.6 V, and
short transients of the real cell): every case lands 23 or more codes from
either end of the range with the LSB at 4.3 to 6.1 % of Iq, the trial settles
through about 1.8 kohm in well under a nanosecond, full scale leaves about
0.65 V across a unit cell and its switch at ss, -40 C and a 1.62 V core rail,
the core rail moves a held setting by 0.7 to 1.2 %, and the change adds no
standby current path.

The second review found that a held setting also follows ibias, by about
2.5 % of Iq for each 1 % of ibias at ss_hot, since the shunt takes most of the
code's current; the datasheet now requires ibias not to drift after the
calibration, and no bench moves it. It checked by hand the code range at the
crossings (at least 15 codes from either end), the sink's operating point (in
triode, 5 to 12 uA), the pad supply step on a held setting (-2 to +3 % of Iq),
40 MHz ripple reaching vb1 through the sink (about 0.1 % of Iq for 10 mV on
vb2), standby (no new path) and the wake (the mirror gate line grows from 77
to 93 unit gates and still settles before the drive is keyed at 1.9 us).

Figures from CI's run of commit dac4c86 (SIGNOFF PASS, 20 min 2 s on 8
cores), ``held_setting`` at a 2 ps maximum step and 400 ns of drive:

.. list-table::
   :header-rows: 1

   * - Calibrated at
     - ss_hot: setting, Iq, output
     - ff_cold: setting, Iq, Vds, abs(Vgd)
   * - Far temperature, corner's pad supply
     - 35.5 LSB, 10.66 mA, 16.07 dBm
     - 21.5 LSB, 8.85 mA, 1.95 V, 1.74 V
   * - Far temperature and far pad supply
     - 35.5 LSB, 10.66 mA, 16.07 dBm
     - 22.5 LSB, 9.45 mA, 1.95 V, 1.73 V
   * - Corner's temperature, far pad supply
     - 33.5 LSB, 9.82 mA, 16.02 dBm
     - 23.5 LSB, 10.06 mA, 1.95 V, 1.73 V

The pa bench's own rows moved by at most 0.01 dB and 0.01 V against release
0.6, the uncalibrated spread at tt rose from 2.03 to 3.12 % (not separated
further; calibrated it is 1.09 %), and the wake stays at 1.95 us.
