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
