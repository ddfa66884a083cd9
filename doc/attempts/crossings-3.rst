Crossings, attempt 3: low-threshold upper devices with the network retuned
==========================================================================

Change
------

Attempts 1 and 2 showed that the gate capacitors only move stress between
neighbours, and that the top gate is the one bias that helps both ends, but it
is already at vpa. M4's peak is the drain peak less g4 plus M4's own Vgs, and
the same Vgs sets M4's drive at the knee, so a lower threshold on M4 acts as a
higher vb4. Reruns of the baseline decks with M4 as ``nfet_01v8_lvt`` gave
+0.17 dB at ss_rlow_hot and 2.157 to 2.009 V on M4 at ff_rhigh_cold (M3
then 2.044 V), and with M3 low-threshold too +0.35 dB. Widening M3 and M4 lowers their share of the
knee at ss_rlow_hot (M4 had the largest Vds at the trough, 0.38 V), but grows
the drain capacitance. M1 and M2 stay as they are, so the replica and the
calibration are untouched.

This attempt keeps attempt 1's bias (vb4 at vpa, stiff divider, RF3 and RF4
at 2 um) and changes:

- M3 to ``nfet_01v8_lvt`` at 1600 um (400 fingers) and M4 to
  ``nfet_01v8_lvt`` at 2000 um (500 fingers).
- C3 from 15.8 to 18.2 um square (0.66 pF), C4 from 9.75 to 12.7 um square
  (0.32 pF), both within the room that the layout script leaves. C2 is
  unchanged.
- vb3 from 0.761 to 0.755 vpa (RB 32.05 um, RD 66.99 um for the same vb2),
  which moves about 30 mV from M2 to M3 at ff_rhigh_cold.
- The output network retuned for the larger drain capacitance. The
  ``pa_stack_cout`` deck, rerun by hand at tt on the edited netlist, gives
  0.89 pF against 0.73 pF. The choke and the second-harmonic trap were solved
  together for the open at 3 f0 and the same drain susceptance at f0 as before
  (LCH 2.46 nH, L2 1.21 nH, C2 0.871 pF, losses at Q = 30), and the bench's
  third-harmonic copy takes 0.89 pF.

Devices, capacitors and feeds were run by editing
``build/pa_stack_extract/pa_stack.spice`` (``X0``, ``X9``, ``X2``,
``X12``, ``X1``, ``X11``) and the schematic to match. The stack's
layout must be redrawn with the lvtn implant and longer M3 and M4 rows. The
extracted well capacitances of M3 and M4 were left at the 1200 um wells, so
the redraw adds about a third more on n2, n3 and d4.

Run
---

From the root of a copy of the project with the change applied::

   signoff sim benches/crossings.toml pa --corner ss_rlow_hot,ff_rhigh_cold,tt_rhigh_cold,ss_cold_high_supply --samples 0 -j 4 --out build/attempt3/crossings
   signoff sim signoff/napstak.toml pa --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 4 --out build/attempt3/locked
   signoff sim signoff/napstak.toml cal --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 4 --out build/attempt3/cal
   signoff sim signoff/napstak.toml ripple --corner tt --samples 0 -j 1 --out build/attempt3/ripple
   signoff sim benches/crossings.toml pa --corner ff_low_supply_cold,ff_low_supply_hot,tt_low_supply_cold,tt_low_supply_hot,ss_rlow_cold,ff_rhigh_hot,tt_rhigh_hot,tt_rlow_cold,tt_rlow_hot,tt_high_supply_low_core,ff_hot_low_core --samples 0 -j 3 --out build/attempt3/other_crossings

Figures
-------

Each cell gives the baseline, then this attempt. The device named is the one
with the largest Vds peak.

.. list-table::
   :header-rows: 1

   * - Corner
     - pout_dbm
     - de_pct
     - vds_peak_v
     - vgd_peak_v
     - settle_db
   * - ss_rlow_hot
     - 15.50 / 16.07
     - 32.7 / 36.2
     - 1.557 (M4) / 1.438 (M2)
     - 1.374 / 1.361
     - 0.071 / 0.015
   * - ff_rhigh_cold
     - 19.90 / 20.11
     - 50.1 / 50.6
     - 2.157 (M4) / 1.980 (M3)
     - 1.713 / 1.766
     - 0.020 / 0.006
   * - tt_rhigh_cold
     - 18.81 / 19.23
     - 47.3 / 50.1
     - 2.049 (M4) / 1.794 (M3)
     - 1.483 / 1.521
     - 0.027 / 0.011
   * - ss_cold_high_supply
     - 19.57 / 19.91
     - 48.6 / 50.9
     - 2.201 (M4) / 1.938 (M3)
     - 1.641 / 1.676
     - 0.020 / 0.006
   * - tt
     - 17.90 / 18.43
     - 41.8 / 45.4
     - 1.834 (M4) / 1.678 (M2)
     - 1.520 / 1.544
     - 0.036 / 0.016
   * - ss_cold
     - 17.48 / 18.13
     - 43.8 / 48.5
     - 1.921 (M4) / 1.706 (M4)
     - 1.479 / 1.471
     - 0.039 / 0.014
   * - ss_hot
     - 16.18 / 16.74
     - 36.9 / 40.5
     - 1.708 (M4) / 1.483 (M4)
     - 1.371 / 1.356
     - 0.048 / 0.030
   * - ff_cold
     - 19.50 / 19.88
     - 46.9 / 49.2
     - 1.932 (M4) / 1.960 (M2)
     - 1.753 / 1.786
     - 0.018 / 0.007
   * - ff_hot
     - 18.03 / 18.52
     - 38.4 / 41.5
     - 1.864 (M1) / 1.870 (M1)
     - 1.777 / 1.804
     - 0.022 / 0.011

Other rows of this attempt:

.. list-table::
   :header-rows: 1

   * - Row
     - Result
   * - Band edges at tt
     - 18.58 and 17.82 dBm, 45.2 and 38.1 %
   * - Supply at tt
     - 154.6 mW
   * - Well reverse bias
     - at least 0.116 V (ss_cold)
   * - Calibrated Iq
     - 9.67 to 10.42 mA over the five corners
   * - Ripple spur at tt
     - -50.6 dBc (baseline -53.5 dBc)
   * - Other eleven crossings
     - pa only, at least 16.74 dBm and 39.7 %, Vds at most 1.838 V, Vgd at most 1.788 V

Verdict
-------

All four misses are mended (ss_rlow_hot 16.07 dBm, ff_rhigh_cold 1.980 V,
tt_rhigh_cold 1.794 V, ss_cold_high_supply 1.938 V) and every locked row that
was run holds, with ss_hot up to 16.74 dBm and the worst Vds at 1.960 V on M2
at ff_cold. The margins at two crossings are thin (0.07 dB and 20 mV). The
runs at 2.2 and 2.7 GHz that ``--corner`` adds at ff_cold peak at 2.014 and
2.011 V on M3 and M2, where the baseline stayed at 1.974 V. No row covers
stress at the band edges, but it should be watched. Not run here are the
20-sample mismatch row, the model, kfactor, and the redraw with its LVS and
re-extraction, after which these figures must be taken again.
