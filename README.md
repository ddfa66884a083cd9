# napstak

napstak is a 2.45 GHz transmit power amplifier macro on SKY130 for the radio of a wireless
microcontroller. Four stacked nfet_01v8 devices, each in its own deep n-well, deliver 16 dBm into
50 ohm from the 3.3 V pad supply. The upper gates float at RF on chains of MOS capacitors of the
stack's own oxide, in series with MIM feet that take only the DC, so the drain swing divides
between the devices in the same way at either capacitor corner. The board's output network loads
the stack as continuous class-F (second harmonic reactive, third open). At start-up six 1:50
replicas of the two lower devices, a StrongARM latch and a 6-bit successive-approximation search,
run once on each replica, set the bottom-gate bias to the mean of the six codes, so the
quiescent current is 10 mA at any corner, at the temperature and pad supply where it
calibrated. The setting is then held, and the bias DAC's load keeps its current near 10 mA
as the die's temperature and the pad supply move. With en low the macro stands by on a few
microamps and keeps its setting; it is back at full output within 2 us of en rising.

```
                 vpa (3.0..3.6 V)                     vcore (1.62..1.98 V)
                   |                                      |
             +-----+------+                  +------------+------------+
             | gate_bias  | vb2 vb3 vb4      | bias_dac   |  replica   |
             | divider,   |---------+        | 6 bit, 1/2,| 6 x M1r M2r|
             | MIM decap  |         | feed   | 1/4, feed  | Rs Rr      |
             +------------+         |  +-----+ switch     +--+----+--+
                                    v  v   vb1, replica_select |    |  iref
   rf_in --[input match Q 15]--> +-----------+           sense  ref
                                 | pa_stack  |            +-----------+
   rf_out <--[output net Q 30]-- | M1..M4    |            | latch_swap|
            (choke from vpa)     | C2..C4    |            | strongarm |<-- clk
                                 +-----------+            +-----+-----+
                                                                | comp
              code[5:0], half, quarter, select[5:0], swap,+-----+---+
              isolate <-----------------------------------| sar_cal |<-- clk, rst_n, en
                                                          +---------+--> done
   en: bottom gate and vb1 to vss, DAC gate line to vcore, latch clock gated (clock_gate)
```

## Results

The setting found at start-up holds until the next reset, so the output and stress rows also
run on settings calibrated at the far end of the temperature range, of the pad supply range,
or of both (`held_setting`, at a 2 ps maximum step). The bias DAC's diode is a 1:100 copy of
M1 at about M1's own density under a short level shift, with a res_high_po shunt across it
that takes more of the code's current when cold and a long nfet gated from vb2 that takes
more when the pad supply is high, so a held setting idles at 8.85 to 10.66 mA across those
cases at ss_hot and ff_cold, against 7.86 to 8.24 mA at ss_hot with the release 0.6 DAC.
Release 0.6 adds standby. With en low the stack's bottom gate and vb1 go to vss, the bias
DAC's gate line is held at vcore so that no cell conducts, the latch's clock is gated off
and the bench switches the references off; the gate bias divider, now 496 kohm, stays on
and keeps the upper gates biased. The code is held through standby, so a wake needs no new
search, and the output is back within 0.5 dB 2 us after en rises with the drive keyed
1.9 us after en. A reset or an abandoned search in standby waits for en and a hold of
twelve clocks. The board's input DC block is 33 pF, so the gate recharges in about a
microsecond. Release 0.5 made the calibration hold on silicon: six exact 1:50 replica
copies behind dummy fingers, one search on each with the latch inputs exchanged on
alternate searches, the mean applied to a quarter LSB, the DAC cut from the gate feed
during the searches, and reset taken through a synchroniser.
The figures come from `signoff run signoff/napstak.toml` in `.ci/run` on a fresh clone of the
release 0.6 sources with the held-setting DAC (commit dac4c86, 2026-12-22, the run behind the
datasheet), through the bench
named in each row. The limits are the specification's, or the project's own where the row says so.
The Source column says what was simulated: "extracted" is the macro with pa_stack and replica
extracted from their layouts (capacitance only) and the bias DAC, gate bias divider, copy
switches, latch swap and latch as schematics; "model" is the Python model fitted to extracted
runs; "logic" is the RTL or its layout.

| Figure | Limit | tt | Worst other corner | Bench | Source |
|---|---|---|---|---|---|
| Output power at 2.45 GHz | at least 16 dBm | 18.00 dBm | 16.10 dBm at ss_hot | pa | extracted |
| Drain efficiency at 2.45 GHz | at least 30 % | 44.4 % | 37.8 % at ss_hot | pa | extracted |
| Output power at 2.2 and 2.7 GHz | at least 15 dBm | 17.96, 17.24 dBm | tt only | pa | extracted |
| Drain efficiency at 2.2 and 2.7 GHz | at least 25 % | 44.7, 37.9 % | tt only | pa | extracted |
| Peak Vds of any device | at most 2.0 V | 1.70 V (M4) | 1.96 V (M3) at ff_cold | pa | extracted |
| Peak Vgd of any device | at most 2.0 V | 1.53 V (M1) | 1.78 V (M1) at ff_hot | pa | extracted |
| Supply power, vpa and vcore | at most 240 mW | 143.1 mW | tt only | pa | extracted |
| Output of the calibrated macro at tt | at least 16 dBm | 18.00 dBm | tt only | pa | extracted |
| Least well reverse bias | at least 0 V | 0.143 V | 0.111 V at ff_cold | pa | extracted |
| Power change over the last 100 ns | at most 0.1 dB | 0.020 dB | 0.029 dB at ss_hot | pa | extracted |
| Quiescent current, calibrated | 9 to 11 mA | 9.91 mA | 9.91 to 10.24 mA | cal | extracted |
| Same, 20 mismatch samples | 9 to 11 mA | 9.80 to 10.24 mA | tt only | cal | extracted |
| Quiescent current at the reset code | printed | 12.39 mA | 9.38 to 15.63 mA | cal | extracted |
| Spread before calibration, sigma/mean of 20 samples | printed | 3.12 % | tt only | cal | extracted |
| Spur from 20 mV, 40 MHz ripple | at most -40 dBc | -52.3 dBc | tt only | ripple | extracted |
| Model against the macro, output at 6 dBm | at most 0.5 dB | 0.039 dB | tt only | model | model and extracted |
| Two-tone output at -25 dBc IMD3 (stretch) | at least 11 dBm | 14.27 dBm | tt only | model | model |
| Stability factor K, 0.1 to 10 GHz (stretch) | above 1 | 3.30 | 2.00 at ss_cold | kfactor | extracted |
| Worst small-signal S11 at the calibrated bias, 2.2 to 2.7 GHz (project's own) | at most -10 dB | -13.1 dB | -12.2 dB at ss_hot | kfactor | extracted |
| Gate capacitor oxide, peak (project's own) | at most 2.0 V | 1.75 V | 1.98 V at ff_cold | pa | extracted |
| Gate capacitor, least gate-to-bulk (stretch) | at least 0.9 V | 0.95 V | 0.91 V at ss_hot | pa | extracted |
| Worst replica copy a finger against M1, stress model (project's own) | at most 0.5 % | 0.41 % | 0.31 % at ff_hot | finger_stress | extracted |
| Same, every corner (stretch) | at most 0.5 % | 0.41 % | 1.10 % at ss_cold (missed) | finger_stress | extracted |
| Current from vpa in standby (project's own; stretch at the other corners) | at most 10 uA | 7.38 uA | 8.85 uA at ff_hot | standby | extracted |
| Current from vcore in standby (same) | at most 5 uA | 0.054 uA | 0.74 uA at ff_hot | standby | extracted |
| DC Vds and abs(Vgd) of any device in standby (project's own) | at most 2.0 V | 1.76 V (M1) | 1.96 V (M1) at ff_hot | standby | extracted |
| Quiescent current 2.5 us after a wake at the held code (project's own) | 9 to 11 mA | 9.91 mA | 9.91 to 10.22 mA | standby | extracted |
| Quiescent current after a calibration released in standby (project's own) | 9 to 11 mA | 9.91 mA | 9.91 to 10.24 mA | standby | extracted |
| Wake time, output within 0.5 dB, drive keyed 1.9 us after en (project's own) | at most 2 us | ss_hot and ff_cold only | 1.95 us at ss_hot and at ff_cold | wake | extracted |
| Peak Vds and abs(Vgd) with the drive keyed 1.9 us after en (project's own) | at most 2.0 V | ss_hot and ff_cold only | 1.98 V (Vds) and 1.67 V (Vgd) at ff_cold | wake | extracted |
| Peak abs(Vgd) with 6 dBm in standby, forbidden (stretch) | at most 2.0 V | ff_cold and ss_cold only | 2.49 V at ff_cold (missed) | standby_drive | extracted |
| Output on a setting calibrated at the far temperature or pad supply (project's own) | at least 16 dBm | ss_hot and ff_cold only | 16.02 dBm at ss_hot | held_setting | extracted |
| Peak Vds and abs(Vgd) on such a setting (project's own) | at most 2.0 V | ss_hot and ff_cold only | 1.95 V (Vds) and 1.74 V (Vgd) at ff_cold | held_setting | extracted |
| Failures of the logic's testbench | 0 | 0 | no corner | logic | logic, Verilator |
| Outputs unknown after reset | 0 | 0 | no corner | logic_reset | logic, Icarus |
| DRC and routing violations of the logic's layout | 0 | 0 | no corner | flow | logic, OpenROAD |
| Setup slack at 4 MHz, slow and fast | at least 0 ns | 22.2, 23.8 ns | no corner | flow | logic, OpenROAD |
| Hold slack, slow and fast | at least 0 ns | 0.52, 0.12 ns | no corner | flow | logic, OpenROAD |
| Derate applied | at least 5 % | 5.0 % | no corner | flow | logic, OpenROAD |
| Area of the stack with its gate capacitors | printed | 75,941 um2 | | layout | drawn |
| Area of the replica | printed | 8,117 um2 | | layout | drawn |

The calibration's own design runs (design review, release 0.5): over 300 mismatch samples at tt
(`make cal300`) the calibrated Iq spreads 1.22 % (sigma over mean), 9.71 to 10.41 mA, against
2.20 % before calibration and 2.86 % calibrated in release 0.4; over 100 samples at ff_hot
(`make cal100_ff_hot`) 1.22 %, 9.69 to 10.32 mA, none outside 9 to 11 mA at either corner. Every
trial's vb1 lies within 0.05 LSB of its settled value at the latch edge at the five locked corners
(`cal_settle`), against 1.4 to 2.3 LSB with the feed closed at release 0.4's 1 MHz clock.

The binding rows hold at every locked corner with thin margins: 0.10 dB of output at ss_hot (0.21
dB in release 0.5; the 33 pF DC block and the divider cost about 0.1 dB there) and 43 mV of Vds
at ff_cold. The pa bench drives the stack at the simulator's own steps, about 6 ps at ss_hot,
where it reads about 0.07 dB above a run at 2 ps steps on the same setting (16.01 dBm, a design
run of the held-setting deck); on a held setting at 2 ps steps the output's least margin is
0.02 dB (16.02 dBm). The plan's own margins (16.3 dBm, 1.9 V with the four shares within
10 %) are not reached. With the capacitor corner taken out of the sharing, ss_hot output still
trades against stress at 3.6 V, and a stack that saturates at ss_hot swings about 3.8 V at its
drain at 3.6 V, which is about 1.95 V a device even when shared perfectly (design review,
release 0.4). They stand in `signoff/pending` as a project row, with the replica's finger ratio
at the slow corners.

The model holds the stack at fixed codes in its own runs (a transient whose drive rises 20 dB in
400 ns, then a code step and a supply step at 6 dBm, and a DC and AC sweep over the 64 codes) and
never runs the calibration loop. Its output at 6 dBm and 10 mA is compared with the macro's own pa
run at the same corner, calibration and logic included. The bench reports the IMD3 hump 0.191 dB
below -25 dBc, but that margin is the spacing of its drive grid, not the hump's height (design
review, R27); the model's repair comes with release 0.9. The flow takes sar_cal through the stock
OpenROAD flow on sky130hd at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries
with a 5 % derate at the 4 MHz calibration clock, and the highest clock at which setup still holds
on its register paths at the slow corner is 71.3 MHz.

Each drawn block also has its own configuration. `signoff run signoff/pa_stack.toml` runs the
stack extracted at tt, ss_hot and ff_cold, and `signoff run signoff/replica.toml` runs the
replica extracted at tt, ss_cold and ff_hot_low_core (figures in the datasheet). The stack's
configuration also catches the planted layout fault (the Kelvin tap's via left out, caught by
LVS). The macro's configuration catches the other five: a circuit fault (the latch inputs
swapped at the latch's instance, caught by the calibration row), the model's fault (vb2 written
in place of vb1 at the copy switches' instance, caught by the model's agreement row), a standby
fault (the pull-up that holds the DAC's gate line at vcore in standby tied to vss, caught by the
standby current row from vcore) and two logic faults (the last search stopping a trial early,
and the trial register with a synchronous reset of its own, caught by the logic's testbench).

Outside CI, `make crossings` runs the macro and every block bench at 31 crossings of the
specification's ranges, 16 of them with the resistor and capacitor corners apart; `make mismatch`
runs the macro at tt into a 2:1 load at four phases; `make cal300` calibrates 300 mismatch
samples at tt and `make cal100_ff_hot` 100 at ff_hot; `make terms` measures each term of the
calibration budget on its own. On the release 0.5 sources every bench of `make crossings`
finished at all 31 cases and no row missed there (worst 16.21 dBm, 1.97 V, 9.76 to 10.31 mA, every
trial within 0.048 LSB). None of these design runs was repeated on the release 0.6 sources or
since, and the standby, wake and held-setting benches ran at the locked corners only, so the
crossings' worst output will have moved with the ss_hot corner's 0.1 dB and the new DAC load. The design review (doc/design_review.rst) gives
the crossings table, the load-mismatch table, the comparison of gate capacitor candidates and
the runs behind every fix.

The macro holds no feedback amplifier and no self-biased block. The DAC's mirror runs from the
bench's ibias and the upper gate biases come from a resistor divider, so no start-up or loop
stability run applies.

| pa_stack | replica |
|---|---|
| ![pa_stack layout](doc/img/pa_stack.png) | ![replica layout](doc/img/replica.png) |

The images are made from the GDS by `make images` (layout/render.py).

Magic's own netlist of the stack keeps its fingers apart (about 2,600 with the capacitor chains),
and one pa run on the 1,100 of release 0.2 did not finish in 30 minutes, so the stack and the
replica are signed off on an extraction of the project's own (layout/extract_merged.tcl). It
flattens the cell before merging the parallel fingers, so every p-well, deep n-well and the
substrate keep their own nets. Magic writes no sa and sb, so layout/stress.py reads each merged
device's fingers from Magic's flat extraction and the GDS, checks that they form one contiguous
run in one diffusion, and adds sa, sb and sd from the drawn geometry; it fails when M1 to M4 or a
replica copy does not get them. `make layout` fails when any named node's capacitance differs
from Magic's flat extraction (`signoff extract layout/magic_flat.toml CELL`) by more than 5 %. The build log
prints the table (layout/node_caps.py). signoff refuses the kit's deep n-well diodes in the
netlist, so layout/junctions.py sets each junction's capacitance to the kit's diode at its bias
instead, with the drawn area and perimeter; the pending list keeps a 'tool:' row for it.

Wall time of one run, from the first and last file of its run folder in CI's run of commit
dac4c86 (so with the other runs sharing the machine), and for the model as its own bench prints
it (cpu_s, its three decks side by side):

| Bench | Run time, CI (s) | Runs in CI |
|---|---|---|
| pa | 115 to 137 | 7 |
| cal | 20 to 27 (20 of them mismatch samples) | 25 |
| ripple | 199 | 1 |
| kfactor | 58 to 91 | 5 |
| standby | 28 to 42 | 5 |
| wake | 106 to 113 | 2 |
| standby_drive | 39 to 40 | 2 |
| held_setting (three calibrations and three 2 ps drives, two at a time) | 651 to 659 | 2 |
| model (cpu_s over its three decks) | 300 | 1 |

Every calibrating run pays six searches and a hold of twelve clocks, 12.75 us at the 4 MHz
clock after the reset's release. The wake and standby-drive benches run RF only in short
windows, and the model's drive ramp runs at steps of at most 8 ps (design review, release
0.6).

`.ci/run` took 20 minutes 2 s of wall time on 8 cores in a fresh clone of commit dac4c86 with
an empty HOME, and ended in SIGNOFF PASS for all three configurations. The macro's rows took
970 s and its five planted faults 179 s; the drawn blocks' configurations ran beside it on one
core each (the stack's rows 494 s, the replica's 68 s). Runs of the release 0.6 sources took 25 to
37 minutes on other hosts (Design failures, "A sign-off run over its 30 minutes"), and the
held-setting bench, which starts first, now sets the macro's critical path.

## Use

```
make          # the pa bench at tt, through signoff sim, with its figures
make test     # builds everything from source and runs signoff run on each configuration
```

`make cal`, `make ripple`, `make kfactor` and `make model` run the other benches at tt, and
`make logic`, `make logic_reset` and `make flow` the logic's. `make pytest` runs the tests of the
model and of the extraction's own steps (node comparison, junctions). `make datasheet` draws the
datasheet's plots from the last `signoff run` of the macro (build/signoff/napstak) into doc/img.
`make layout` draws and extracts the stack and the replica, and `make images` renders them. The
block benches run one at a time through `signoff sim benches/blocks/blocks.toml BENCH --corner
CORNER`, and `make terms`, `make cal300`, `make cal100_ff_hot`, `make crossings` and `make
mismatch` make the design runs that the design review records.

## Tools

The project needs the `signoff` command, which is the project's sign-off. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is on the pending list
`signoff/pending`. It also needs ngspice 45 with XSPICE, Verilator (through `ngspice vlnggen`),
Magic and the SKY130 PDK under `PDK_ROOT`, KLayout's Python module for the images, Icarus Verilog
for the reset test, and Yosys with OpenROAD-flow-scripts under `FLOW_HOME` for the logic's flow.
The model and the plots run on Python 3 with the packages in requirements.txt (NumPy, SciPy,
pytest, Matplotlib), which `.ci/run` installs. ngspice 45's
d_cosim model can drop the first change of an output pin, so the d_cosim shell of the logic drives
every pin high and low once before the logic takes over (Design failures, "Co-simulated outputs
dropped a change").

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block: pa_stack, bias_dac, gate_bias, replica, replica_select, latch_swap, clock_gate, strongarm |
| `napstak.spice` | top netlist joining the cells and the co-simulated logic |
| `rtl/` | calibration logic in SystemVerilog and its d_cosim shell |
| `model/` | Python model of the amplifier, its block decks and its bench |
| `flow/` | OpenROAD flow script, configuration and constraints of the logic |
| `benches/` | the decks behind the rows (pa, cal, ripple, kfactor, standby, wake, standby_drive, and held_setting's script with its two decks) and the crossings configuration |
| `benches/logic/` | the logic's testbench and reset test |
| `benches/board/` | input match, output network, bench sources and the RF figures shared by the driving decks |
| `benches/blocks/` | block benches for design and the design review's tests |
| `signoff/` | sign-off configurations of the macro and the two drawn blocks, the locked limits and the pending list |
| `layout/` | Magic scripts of the drawn blocks, the merged extraction with its stress step, node comparison and junction step, and the image renderer |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy |
| `tests/model/` | tests of the model's fit, two-tone and simulator outputs |
| `tests/benches/` | tests of the held-setting bench's conditions, bits and worst case |
| `tests/layout/` | tests of the extraction's stress step, node comparison and junction step |
| `tests/cases/` | small netlists those tests read |
| `doc/` | datasheet and its plot script, design review, design failures, attempts and images |
