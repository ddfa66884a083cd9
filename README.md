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

Release 0.1 is the whole macro at transistor level with its logic co-simulated, on schematics
with estimated wire loads. Every figure below is from the schematic and comes from one
`signoff run signoff/napstak.toml` (the run that `make test` makes), on 2026-12-20, through the
bench named in its row. The limits are the specification's.

| Figure | Limit | tt | Worst other corner | Bench |
|---|---|---|---|---|
| Output power at 2.45 GHz | at least 16 dBm | 17.56 dBm | 14.93 dBm at ss_hot, unmet | pa |
| Drain efficiency at 2.45 GHz | at least 30 % | 44.1 % | 34.1 % at ss_hot | pa |
| Output power at 2.2 and 2.7 GHz | at least 15 dBm | 17.86, 17.15 dBm | tt only | pa |
| Drain efficiency at 2.2 and 2.7 GHz | at least 25 % | 47.3, 39.8 % | tt only | pa |
| Peak Vds of any device | at most 2.0 V | 1.84 V (M2) | 2.21 V (M2) at ff_cold, unmet | pa |
| Peak Vgd of any device | at most 2.0 V | 1.47 V (M1) | 1.61 V (M2) at ff_cold | pa |
| Supply power, vpa and vcore | at most 240 mW | 130.4 mW | tt only | pa |
| Least well reverse bias | at least 0 V | 0.128 V | 0.085 V at ss_cold | pa |
| Power change, last two windows | at most 0.1 dB | 0.003 dB | 0.006 dB at ff_cold | pa |
| Quiescent current, calibrated | 9 to 11 mA | 9.90 mA | 10.29 mA at ss_cold | cal |
| Same, 20 mismatch samples | 9 to 11 mA | 9.58 to 10.72 mA | tt only | cal |
| Quiescent current at the reset code | printed | 9.90 mA | 8.32 to 12.01 mA | cal |
| Spread before calibration, sigma/mean of 20 samples | printed | 1.74 % | tt only | cal |
| Spur from 20 mV, 40 MHz ripple | at most -40 dBc | -55.1 dBc | tt only | ripple |
| Stability factor K, 0.1 to 10 GHz (stretch) | above 1 | 0.41 | 0.14 at ss_cold, unmet | kfactor |

Unmet rows and parts not built yet stand in `signoff/pending` with their figures and reasons.
At tt K is lowest near 1.1 GHz, below the band, and the largest small-signal gain over the sweep
is 17.9 dB. The stretch row gates nothing. With its real 50 ohm terminations the pa run settles to within
0.006 dB at every corner.

The macro holds no feedback amplifier and no self-biased block. The DAC's mirror runs from the
bench's ibias and the upper gate biases come from a resistor divider, so no start-up or loop
stability run applies.

CPU time of one run on one thread at tt, as `/usr/bin/time` gave it for `signoff sim` with one
job, including about 1 s of set-up:

| Bench | CPU time | Plan |
|---|---|---|
| pa | 44 s | 120 s |
| cal | 6 s | 20 s |
| ripple | 85 s | 240 s |
| kfactor | 9 s | 30 s |

## Use

```
make          # the pa bench at tt, through signoff sim, with its figures
make test     # builds everything from source and runs signoff run on each configuration
```

`make cal`, `make ripple` and `make kfactor` run the other benches at tt. The block benches run
one at a time through `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`.

## Tools

The project needs the `signoff` command, which is the project's sign-off. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is on the pending list
`signoff/pending`. It also needs ngspice 45 with XSPICE, Verilator (through `ngspice vlnggen`)
and the SKY130 PDK under `PDK_ROOT`. ngspice 45's d_cosim model can drop the first change of an
output pin, so the d_cosim shell of the logic drives every pin high and low once before the logic
takes over (Design failures, "Co-simulated outputs dropped a change").

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block: pa_stack, bias_dac, gate_bias, replica, strongarm |
| `napstak.spice` | top netlist joining the cells and the co-simulated logic |
| `rtl/` | calibration logic in SystemVerilog and its d_cosim shell |
| `benches/` | the decks behind the rows (pa, cal, ripple, kfactor) |
| `benches/board/` | input match, output network and bench sources |
| `benches/blocks/` | block benches for design and the design review's tests |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design failures |
