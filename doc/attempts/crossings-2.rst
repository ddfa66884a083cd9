Crossings, attempt 2: gate capacitors resized on the stiff bias
===============================================================

Change
------

This attempt keeps everything of attempt 1 and moves C2 to C4, the lever that
release 0.2 used. Reruns of the ``pa`` decks with one capacitor changed at a
time (drawn core) gave, for 10 % more C4 area, +0.11 dB at ss_rlow_hot and
+0.06 V on M4 at ff_rhigh_cold. More C2 or C3 gives output at ss_rlow_hot
(about 0.1 dB for 15 % more area) and moves stress onto M2 or M3. We expected
a smaller C4 to bring the cold rows under 2.0 V, and more C2 and C3 to win back
part of the output, but not all of it, because every set of the three still
moves together with the MIM corner.

We tried four sets at ss_rlow_hot and ss_cold_high_supply and kept the one
that met the cold rows with the most output:

- C2 from four 20 by 20 um to four 25 by 25 um (3.2 to 5.0 pF).
- C3 from 15.8 to 16.5 um square (0.50 to 0.55 pF).
- C4 from 9.75 to 8.6 um square (0.19 to 0.15 pF).

The sizes were run by editing the MIM instances in
``build/pa_stack_extract/pa_stack.spice`` (``X2``, ``X4`` to ``X7``,
``X12``) and the schematic to match, so the stack's layout would have to be
redrawn, with C2 about 56 % larger.

Run
---

From the root of a copy of the project with the change applied::

   signoff sim benches/crossings.toml pa --corner ss_rlow_hot,ff_rhigh_cold,tt_rhigh_cold,ss_cold_high_supply --samples 0 -j 4 --out build/attempt2/crossings
   signoff sim signoff/napstak.toml pa --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 4 --out build/attempt2/locked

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
     - 15.50 / 15.55
     - 32.7 / 32.4
     - 1.557 (M4) / 1.454 (M2)
     - 1.374 / 1.364
     - 0.071 / 0.015
   * - ff_rhigh_cold
     - 19.90 / 19.81
     - 50.1 / 48.1
     - 2.157 (M4) / 2.076 (M3)
     - 1.713 / 1.711
     - 0.020 / 0.008
   * - tt_rhigh_cold
     - 18.81 / 18.68
     - 47.3 / 45.3
     - 2.049 (M4) / 1.849 (M4)
     - 1.483 / 1.472
     - 0.027 / 0.012
   * - ss_cold_high_supply
     - 19.57 / 19.46
     - 48.6 / 46.7
     - 2.201 (M4) / 1.975 (M4)
     - 1.641 / 1.627
     - 0.020 / 0.010
   * - tt
     - 17.90 / 17.81
     - 41.8 / 40.4
     - 1.834 (M4) / 1.663 (M2)
     - 1.520 / 1.504
     - 0.036 / 0.013
   * - ss_cold
     - 17.48 / 17.36
     - 43.8 / 42.0
     - 1.921 (M4) / 1.758 (M4)
     - 1.479 / 1.474
     - 0.039 / 0.015
   * - ss_hot
     - 16.18 / 16.15
     - 36.9 / 35.9
     - 1.708 (M4) / 1.571 (M4)
     - 1.371 / 1.362
     - 0.048 / 0.028
   * - ff_cold
     - 19.50 / 19.40
     - 46.9 / 45.1
     - 1.932 (M4) / 1.957 (M3)
     - 1.753 / 1.739
     - 0.018 / 0.005
   * - ff_hot
     - 18.03 / 18.01
     - 38.4 / 37.6
     - 1.864 (M1) / 1.831 (M1)
     - 1.777 / 1.765
     - 0.022 / 0.013

Verdict
-------

Two misses are mended (tt_rhigh_cold 1.849 V and ss_cold_high_supply
1.975 V), but the stress at ff_rhigh_cold only moves from M4 to M3
(2.076 V), and ss_rlow_hot stays at 15.55 dBm. Against attempt 1 the smaller
C4 cost about as much output as the larger C2 and C3 gave back, which is the
trade of about 0.15 dB per 0.1 V that the design review records. The locked
rows hold, with less output margin at ss_hot (16.15 dBm against 16.25 dBm in
attempt 1) and 1.957 V on M3 at ff_cold. Gate capacitors alone cannot cover
the capacitor corner.
