# napstak

napstak is a 2.45 GHz transmit power amplifier macro on SKY130 for the radio of a wireless
microcontroller. Four stacked nfet_01v8 devices, each in its own deep n-well, deliver 16 dBm into
50 ohm from the 3.3 V pad supply. The upper gates float at RF on their own MIM gate capacitors, so
the drain swing divides between the devices, and the board's output network loads the stack as
continuous class-F (second harmonic reactive, third open). At start-up a replica of the two lower
devices, a StrongARM latch and a 6-bit successive-approximation search set the bottom-gate bias, so
the quiescent current is 10 mA at any corner.

```
                 vpa (3.0..3.6 V)                     vcore (1.62..1.98 V)
                   |                                      |
             +-----+------+                  +------------+------------+
             | gate_bias  | vb2 vb3 vb4      | bias_dac   |  replica   |
             | divider,   |---------+        | 6 bit, 1/2 | M1r M2r    |
             | MIM decap  |         |  vb1   | diode + R  | Rs Rr      |
             +------------+         |  +-----+            +--+----+--+
                                    v  v           ibias      |    |  iref
   rf_in --[input match Q 15]--> +-----------+           sense  ref
                                 | pa_stack  |            +-----------+
   rf_out <--[output net Q 30]-- | M1..M4    |            | strongarm |<-- clk
            (choke from vpa)     | C2..C4    |            +-----+-----+
                                 +-----------+                  | comp
                                          code[5:0], half +-----+---+
                                          <---------------| sar_cal |<-- clk, rst_n
                                                          +---------+--> done
```

## Results

Release 0.3 completes the specification: the calibration logic has its testbench, reset test and
OpenROAD flow, a Python model of AM-AM, AM-PM, supply pushing and bias error is fitted at the
corner and compared with the transistors, and the datasheet (doc/datasheet.rst) gives the figures
over corners with plots. pa_stack and replica are laid out in Magic, clean in DRC and LVS. The
figures come from `signoff run signoff/napstak.toml` on the release 0.3 sources (2026-12-20, the
run behind the datasheet), through the bench named in each row. The limits are the specification's. The Source
column says what was simulated: "extracted" is the macro with pa_stack and replica extracted from
their layouts (capacitance only) and the bias DAC, gate bias divider and latch as schematics;
"model" is the Python model fitted to extracted runs; "logic" is the RTL or its layout.

| Figure | Limit | tt | Worst other corner | Bench | Source |
|---|---|---|---|---|---|
| Output power at 2.45 GHz | at least 16 dBm | 17.90 dBm | 16.18 dBm at ss_hot | pa | extracted |
| Drain efficiency at 2.45 GHz | at least 30 % | 41.8 % | 36.9 % at ss_hot | pa | extracted |
| Output power at 2.2 and 2.7 GHz | at least 15 dBm | 18.03, 17.41 dBm | tt only | pa | extracted |
| Drain efficiency at 2.2 and 2.7 GHz | at least 25 % | 42.0, 36.5 % | tt only | pa | extracted |
| Peak Vds of any device | at most 2.0 V | 1.83 V (M4) | 1.93 V (M4) at ff_cold | pa | extracted |
| Peak Vgd of any device | at most 2.0 V | 1.52 V (M1) | 1.78 V (M1) at ff_hot | pa | extracted |
| Supply power, vpa and vcore | at most 240 mW | 148.6 mW | tt only | pa | extracted |
| Output of the calibrated macro at tt | at least 16 dBm | 17.90 dBm | tt only | pa | extracted |
| Least well reverse bias | at least 0 V | 0.167 V | 0.104 V at ss_cold | pa | extracted |
| Power change over the last 100 ns | at most 0.1 dB | 0.036 dB | 0.048 dB at ss_hot | pa | extracted |
| Quiescent current, calibrated | 9 to 11 mA | 10.02 mA | 9.66 to 10.41 mA | cal | extracted |
| Same, 20 mismatch samples | 9 to 11 mA | 9.41 to 10.39 mA | tt only | cal | extracted |
| Quiescent current at the reset code | printed | 10.52 mA | 8.82 to 12.84 mA | cal | extracted |
| Spread before calibration, sigma/mean of 20 samples | printed | 1.71 % | tt only | cal | extracted |
| Spur from 20 mV, 40 MHz ripple | at most -40 dBc | -53.5 dBc | tt only | ripple | extracted |
| Model against the macro, output at 6 dBm | at most 0.5 dB | 0.017 dB | tt only | model | model and extracted |
| Two-tone output at -25 dBc IMD3 (stretch) | at least 11 dBm | 15.05 dBm | tt only | model | model |
| Stability factor K, 0.1 to 10 GHz (stretch) | above 1 | 0.91 | 0.68 at ss_cold, unmet | kfactor | extracted |
| Failures of the logic's testbench | 0 | 0 | no corner | logic | logic, Verilator |
| Outputs unknown after reset | 0 | 0 | no corner | logic_reset | logic, Icarus |
| DRC and routing violations of the logic's layout | 0 | 0 | no corner | flow | logic, OpenROAD |
| Setup slack, slow and fast | at least 0 ns | 97.5, 99.0 ns | no corner | flow | logic, OpenROAD |
| Hold slack, slow and fast | at least 0 ns | 0.83, 0.22 ns | no corner | flow | logic, OpenROAD |
| Derate applied | at least 5 % | 5.0 % | no corner | flow | logic, OpenROAD |
| Area of the stack with its gate capacitors | printed | 23,280 um2 | | layout | drawn |
| Area of the replica | printed | 3,911 um2 | | layout | drawn |

The model holds the stack at fixed codes in its own runs (a transient whose drive rises 20 dB in
400 ns, then a code step and a supply step at 6 dBm, and a DC and AC sweep over the 64 codes) and
never runs the calibration loop. Its output at 6 dBm and 10 mA is compared with the macro's own pa
run at the same corner, calibration and logic included. The two-tone figure is fragile: a hump of
the gain's expansion comes within 0.25 dB of -25 dBc below the crossing (design review, M2).
The flow takes sar_cal through the stock OpenROAD flow on sky130hd at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries with a 5 % derate, and the highest clock
at which setup still holds on its register paths at the slow corner is 262 MHz.

Each drawn block also has its own configuration. `signoff run signoff/pa_stack.toml` gives 16.17
to 19.50 dBm over tt, ss_hot and ff_cold with the stack extracted, and
`signoff run signoff/replica.toml` gives 9.74 to 10.41 mA over tt, ss_cold and ff_hot_low_core
with the replica extracted. Both end in SIGNOFF PASS. The stack's configuration also catches the
planted layout fault (the Kelvin tap's via left out, caught by LVS). The macro's configuration
catches the other three: a circuit fault (the latch inputs swapped, caught by the calibration
row), the model's fault (vb2 written twice at the replica's instance, caught by the model's
agreement row) and the logic fault (the search stopping a trial early, caught by the logic's
testbench).

Outside CI, `make cal300` calibrates 300 mismatch samples at tt: 9.10 to 10.87 mA, sigma 2.96 %,
none outside 9 to 11 mA. `make crossings` runs the macro and every block bench at 15 crossings
of the specification's ranges. Four of them miss (2.05 to 2.20 V on M4 with high capacitors at
cold, 15.50 dBm at ss, 85 C with low capacitors) and stand in `signoff/pending` with their best
figures and the three attempts behind them (doc/attempts). The design review (doc/design_review.rst) gives the crossings table, the calibration
terms and the runs behind every fix.

K stays below 1 at four of the five corners. A bottom-gate stabiliser brought it above 1.48 at
every corner but cost 0.27 dB at ss_hot, where the output row would fail, so it is not kept.

The macro holds no feedback amplifier and no self-biased block. The DAC's mirror runs from the
bench's ibias and the upper gate biases come from a resistor divider, so no start-up or loop
stability run applies.

| pa_stack | replica |
|---|---|
| ![pa_stack layout](doc/img/pa_stack.png) | ![replica layout](doc/img/replica.png) |

The images are made from the GDS by `make images` (layout/render.py).

CPU time of one ngspice run at tt on one thread, as `/usr/bin/time` gave it for the decks of the
release 0.2 sign-off run, and for the model as its own bench prints it (cpu_s, the three ngspice
runs it makes side by side, in the sign-off run behind the datasheet, four jobs at a time):

| Bench | CPU time | Plan |
|---|---|---|
| model, drawn core (ramp, code sweep and the macro's pa run) | 486 s | 600 s |
| pa, drawn core | 87 s | 120 s |
| pa, all schematic | 70 s | |
| cal | 7 s | 20 s |
| ripple | 122 s | 240 s |
| kfactor | 18 s | 30 s |

Magic's own netlist of the stack keeps its 1,100 fingers apart and one pa run on it did not finish
in 30 minutes, so the stack is signed off on an extraction of the project's own
(layout/extract_pa_stack.tcl) that merges the parallel fingers. It matches the schematic and keeps
all of Magic's capacitance. `.ci/run` took 1,004 s of wall time on 8 cores in a fresh clone with
an empty HOME, and ended in SIGNOFF PASS for all three configurations. Its run of the macro
rebuilt the layouts and gave the figures above within 0.01 dB and 3 mV (error_db 0.016 dB, model
CPU time 483 s). The two builds' extracted stacks hold the same capacitors (to 0.01 aF) in another
order, which ngspice's solution follows at that level.

## Use

```
make          # the pa bench at tt, through signoff sim, with its figures
make test     # builds everything from source and runs signoff run on each configuration
```

`make cal`, `make ripple`, `make kfactor` and `make model` run the other benches at tt, and
`make logic`, `make logic_reset` and `make flow` the logic's. `make pytest` runs the model's own
tests. `make datasheet` draws the datasheet's plots from the last `signoff run` of the macro
(build/signoff/napstak) into doc/img. `make layout` draws
and extracts the stack and the replica, and `make images` renders them. The block benches run
one at a time through `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`, and
`make terms`, `make cal300` and `make crossings` make the design runs that the design review
records.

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
| `cells/` | one SPICE subcircuit per block: pa_stack, bias_dac, gate_bias, replica, strongarm |
| `napstak.spice` | top netlist joining the cells and the co-simulated logic |
| `rtl/` | calibration logic in SystemVerilog and its d_cosim shell |
| `model/` | Python model of the amplifier, its block decks and its bench |
| `flow/` | OpenROAD flow script, configuration and constraints of the logic |
| `benches/` | the decks behind the rows (pa, cal, ripple, kfactor) and the crossings configuration |
| `benches/logic/` | the logic's testbench and reset test |
| `benches/board/` | input match, output network and bench sources |
| `benches/blocks/` | block benches for design and the design review's tests |
| `signoff/` | sign-off configurations of the macro and the two drawn blocks, the locked limits and the pending list |
| `layout/` | Magic scripts of the drawn blocks, the stack's own extraction and the image renderer |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy |
| `tests/model/` | tests of the model's fit, two-tone and simulator outputs |
| `doc/` | datasheet and its plot script, design review, design failures, attempts and images |
