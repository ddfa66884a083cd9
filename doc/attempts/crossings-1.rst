Crossings, attempt 1: top gate at the rail, stiff divider, fast upper feeds
===========================================================================

Change
------

Before this attempt we reran the ``pa`` decks of the baseline with one bias
moved at a time (ss_rlow_hot and ff_rhigh_cold, drawn core). Lowering vb4 by
0.15 V cost 0.34 dB at ss_rlow_hot and added 0.15 V to M4 at ff_rhigh_cold,
so both misses want the top gate higher, at either temperature. vb4 already
sits 37 mV under vpa, so a top-gate bias that tracks temperature can only move
it the wrong way at one end, and we did not build one. vb3 moved M3 against M2
and left M4 alone (under 20 mV for 0.1 V). The run-wide M4 peak at
ff_rhigh_cold (2.157 V) falls in the first 15 ns of RF, while g4 and g2 are
still pumped away from their taps, and the last periods give 2.058 V.

So this attempt takes the top gate as high as the die allows and removes the
turn-on overshoot:

- gate_bias: vb4 strapped to vpa with metal1 (XRA and its 5.2 pF tap
  capacitor removed), RB, RC and RD drawn 1.41 um wide for about 108 uA at
  3.3 V with vb3 and vb2 at the same fractions of vpa (0.761 and 0.502), and
  the vb3 tap capacitor grown to 40 by 40 um to keep that tap under 10 MHz.
- pa_stack: the feed resistors RF3 and RF4 shortened from 9 to 2 um (about
  2.6 kohm). This was run by editing ``X1`` and ``X11`` in
  ``build/pa_stack_extract/pa_stack.spice`` and the schematic to match, so
  the stack's layout would have to be redrawn.

Devices, gate capacitors and the board are unchanged.

Run
---

From the root of a copy of the project with the change applied, with the baseline measured the same way before the
change::

   signoff sim benches/crossings.toml pa --corner ss_rlow_hot,ff_rhigh_cold,tt_rhigh_cold,ss_cold_high_supply --samples 0 -j 4 --out build/attempt1/crossings
   signoff sim signoff/napstak.toml pa --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 4 --out build/attempt1/locked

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
     - 15.50 / 15.52
     - 32.7 / 33.0
     - 1.557 (M4) / 1.470 (M4)
     - 1.374 / 1.370
     - 0.071 / 0.014
   * - ff_rhigh_cold
     - 19.90 / 19.93
     - 50.1 / 50.2
     - 2.157 (M4) / 2.016 (M4)
     - 1.713 / 1.739
     - 0.020 / 0.010
   * - tt_rhigh_cold
     - 18.81 / 18.86
     - 47.3 / 47.7
     - 2.049 (M4) / 1.938 (M4)
     - 1.483 / 1.500
     - 0.027 / 0.014
   * - ss_cold_high_supply
     - 19.57 / 19.61
     - 48.6 / 48.9
     - 2.201 (M4) / 2.059 (M4)
     - 1.641 / 1.649
     - 0.020 / 0.010
   * - tt
     - 17.90 / 17.95
     - 41.8 / 42.3
     - 1.834 (M4) / 1.723 (M4)
     - 1.520 / 1.530
     - 0.036 / 0.012
   * - ss_cold
     - 17.48 / 17.55
     - 43.8 / 44.4
     - 1.921 (M4) / 1.837 (M4)
     - 1.479 / 1.476
     - 0.039 / 0.014
   * - ss_hot
     - 16.18 / 16.25
     - 36.9 / 37.4
     - 1.708 (M4) / 1.625 (M4)
     - 1.371 / 1.366
     - 0.048 / 0.026
   * - ff_cold
     - 19.50 / 19.54
     - 46.9 / 47.3
     - 1.932 (M4) / 1.856 (M3)
     - 1.753 / 1.769
     - 0.018 / 0.005
   * - ff_hot
     - 18.03 / 18.08
     - 38.4 / 38.7
     - 1.864 (M1) / 1.877 (M1)
     - 1.777 / 1.798
     - 0.022 / 0.014

Verdict
-------

One of the four misses is mended (tt_rhigh_cold, 1.938 V). The cold Vds
misses drop by 0.14 V each but stay over the limit (2.016 V at ff_rhigh_cold,
2.059 V at ss_cold_high_supply, both on M4), and ss_rlow_hot gains only
0.02 dB (15.52 dBm), since the rail adds 33 mV to the top gate and the shorter
feed costs a little of it back. Every locked row holds with more margin than
before (ss_hot 16.25 dBm, worst Vds 1.877 V at ff_hot, band edges at tt 17.45
dBm and 36.8 %, settling under 0.03 dB). The bias alone cannot mend the
crossings, but the fast feeds and the stiff taps make the stress peaks those
of steady operation, and the later attempts keep them.
