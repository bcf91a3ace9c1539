# Iglarn

Iglarn is a second-order switched-capacitor delta-sigma modulator hard macro on SKY130 (sky130A, 1.8 V devices) for a power-management chip. It samples a ±0.8 V differential input at 256 kHz and gives a bitstream for a 1 kHz band (OSR 128), aiming at 70 dB SNDR on about 15 µW, with power-down and a defined wake-up. Its two-stage Miller OTAs carry a replica-biased triode PMOS nulling resistor that tracks the second stage's transconductance, so that the Miller zero stays on the output pole over process, supply, temperature and both clock phases.

Every block is transistors of the kit, and every block is drawn by a gdstk script of its own. layout/core.py places them and wires them into the analog core, the hard macro that a chip places, with its pins on metal 5 at its bottom edge and a LEF abstract; the wake-up sequencer stays a soft block, RTL with its flow script, placed beside the core. Every bench simulates Magic's extractions: the macro's benches each block's, and the core's wake-up the core's one flat extraction. A Python model of the loop (model/) carries SNDR over 2^16 samples to every corner, on parameters that its bench measures from the OTAs and the netlist at that corner, and is checked against the transistors' ones density. The wake-up sequencer has a self-checking Icarus bench, a reset test, and a flow through the stock OpenROAD flow for sky130hd. `signoff/pending` lists what is still open, with its reason: the sine run's run time and the power aim of 15 µW.

## Design

```
 inp/inn --[int1: Cs1 1p, Ci1 4p, ota1 + Rz replica]--v1--[int2: Cs2a .5p, Cs2b .25p, Ci2 1p, ota2 + Rz replica]--v2--[comp]--bit
              ^ refsw (refp/refn by bit)                    ^ refsw                                                    |
 ibias --> ota1, ota2, both replicas        clkgen: clk, en -> ph1 ph1d ph2 ph2d, comparator pulse     seq (SystemVerilog on vddd)
 en --> ibias, clkgen, seq                  seq: rst -> reset switches of Ci1, Ci2 and the CMFB caps;   valid, dout
```

| Block | File | What it is |
|---|---|---|
| ibias | design/ibias.spice, layout/ibias.py | Beta-multiplier reference, level-sensitive start-up, power-down clamps; drawn |
| int1 | design/int1.spice, layout/int1.py | ota1 with its Rz replica, Cs1 and Ci1 as 0.5 pF unit MIMs, switches, SC CMFB, ph1 load equaliser; drawn |
| int2 | design/int2.spice, layout/int2.py | ota2 with its Rz replica, Cs2a, Cs2b and Ci2 as 0.25 pF unit MIMs, switches, SC CMFB, ph1 load equaliser; drawn |
| comp | design/comp.spice, layout/comp.py | StrongARM comparator with an SR latch; drawn |
| refsw | design/refsw.spice, layout/refsw.py | 1-bit DAC switches for both integrators, break-before-make; drawn |
| clkgen | design/clkgen.spice, layout/clkgen.py | Non-overlapping two-phase clock with delayed phases, the comparator pulse after ph2d, en gating; drawn |
| seq | rtl/seq.sv, design/seq.spice | Wake-up sequencer, co-simulated on Icarus through ngspice's d_cosim |
| seqbuf | design/seqbuf.spice, layout/seqbuf.py | Inverter pair on vddd from the sequencer to the analog blocks, three copies; drawn |
| core | design/core.spice, layout/core.py | The analog core: every block above but seq, placed and wired, with its pins and LEF |
| iglarn | design/iglarn.spice | The core and the co-simulated sequencer, as the benches place them |

The core's pins, how a chip places the core and the sequencer, the operating rules and all measured figures are in the [datasheet](doc/datasheet.md). Design failures met on the way are in [design notes](doc/design_notes.md), the reviews in [design review](doc/design_review.rst), and the runs at the crossings of the specification's ranges in [crossings](doc/crossings.md).

## Results

Figures from `.ci/run` on a clean clone of commit 1e4688d (76 minutes, 216.0 CPU-minutes; a run of commit 4aabb93, the same circuits and benches, gave the same figures in 73 minutes and 224.5 CPU-minutes): `signoff run` ended in SIGNOFF PASS on all nine configurations, signoff/iglarn.toml, core.toml and one for each block. In every transistor run of iglarn.toml each block is simulated from the extraction of its layout, with identical parallel transistors and MIM units merged; core.toml simulates the core's one flat extraction, wiring between the blocks included, merged the same way. Each figure is the worst over the corners tt, ss_cold, ss_hot and ff_hot unless the row names one.

| Row | What | Limit | Worst figure | At | Source |
|---|---|---|---|---|---|
| sndr | SNDR at -6 dBFS in 1 kHz, 2^16 samples, kT/C and OTA noise (estimated from .noise) | ≥ 70 dB | 80.9 dB | ss_hot | model |
| model_agreement | Model's ones density against the transistors' at +0.5 FS, in the density run | ≤ 0.01 | 0.005 | tt, ss_hot, ff_hot | model, transistors |
| main_tt | SQDR at -6 dBFS, 250 Hz, 1 kHz band, 2048 cycles, devices noiseless | ≥ 70 dB | 88.3 dB | tt | transistors |
| active_power | Power from the analog rail and references, running | ≤ 30 µW | 21.9 µW | tt | transistors |
| powerdown_current | Analog-rail current with en low, clock running, cold start and after running | ≤ 200 nA | 147.8 nA | ff_hot at 85 C | transistors |
| powerdown_vcm | vcm-pin current in the same runs | ≤ 10 nA | 2.5 nA | ss_cold at 85 C | transistors |
| wake_up | en to bias within 5% and both integrators settled | ≤ 50 µs | 33.3 µs | ss_hot | transistors |
| wake_up_drawn | The same, one wake-up on the core's flat extraction | ≤ 50 µs | 33.2 µs | ss_cold | extracted core |
| startup, startup_drawn | Bias within 5% of a started reference after a 100 µs supply ramp | ≤ 50 µs | 0 µs (in band when the ramp ends) | every corner | transistors, extracted ibias |
| settling, settling_drawn | int1 0.4 V differential step to 0.1% | ≤ 1.7 µs | 1.23 µs | ss_cold | extracted |
| pm1_ph1 to pm2_ph2, pm2_ph1_drawn | OTA phase margins in their integrators, both phases | ≥ 55° | 72.5° | ff_hot, ota2 in ph1 | extracted |
| ones_density | Ones density at +0.5 FS, 200 cycles | 0.73 to 0.77 | 0.745 to 0.750 | every corner | transistors |
| decision_1mv | Comparator decision at ±1 mV, phc to held bit | ≤ 8 ns | 6.5 ns | ss_cold | extracted comp |
| plate_settling | DAC bottom plate to 0.1% of a 0.8 V step | ≤ 40 ns | 13.5 ns | ss_hot | extracted refsw |
| phase_gap | Least gap between the clock phases, and from the comparator's pulse to ph1 | ≥ 10 ns | 14.6 ns | ff_hot | extracted clkgen |
| delay_rst | Logic buffer into the integrators' reset switches | ≤ 3.6 ns | 0.74 ns | ss_cold | extracted seqbuf |
| dac_overlap_* | Both DAC switch sets of a side conducting, every whole-macro run | 0 ns | 0 ns | every run | transistors |
| logic_failures, logic_reset_unknowns | Sequencer's Icarus bench and reset test | 0 | 0 | | RTL |
| flow_violations, flow_*_slack | Sequencer through the stock OpenROAD flow, slow and fast corners, 5% derate | 0, ≥ 0 ns | 0, hold 0.20 ns at fast | | flow |
| offset | ota1 offset, sigma of 20 samples | reported | 5.0 mV | tt | extracted |
| area | Drawn int1; the core 934 × 392 µm, 365,780 µm² | reported | 84,098 µm² | | layout |

The [datasheet](doc/datasheet.md) has every row, the power-down current of every pin, the model's parameters at each corner, the OTAs' noise, pole and zero, the sequencer's figures, the layouts and the plots.

![Layout of the core](doc/core_layout.png)

The core as `make layout` draws it, 934 × 392 µm, plotted by `make layout-plot`; doc/ holds the plot of each block too.

## Using it

You need the machine's EDA tools: ngspice 45 with its XSPICE d_cosim and Icarus bridge (`ivlng.so`), Icarus Verilog, Magic, Netgen and KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt` (gdstk among them), and **signoff**, the project's sign-off command. signoff runs every bench at every corner, checks each drawn block (DRC, LVS, extraction), and holds each figure to the specification's limits; its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, `bash .ci/run` installs what the project uses and runs `make test`; `make test` alone runs the tests once the packages are there.

| Command | What it does |
|---|---|
| `make` | Builds the sequencer, the layouts and their extractions, runs the sine bench (64 and 88 minutes in the last two CI runs) and the model bench at tt, and plots both spectra to doc/spectrum_tt.png |
| `make test` | Runs the tests of the measurement code, then `signoff run` whole on every configuration in signoff/ (iglarn.toml, core.toml and one a block) with signoff's default cores, iglarn.toml in the background and the block configurations one after another beside it; it prints each verdict again with its configuration's wall time |
| `make layout` | Draws every block into build/gds/, then the core (build/gds/core.gds) and its LEF (build/lef/core.lef); `make layout-int2` draws one block; `make layout-plot` also plots each block and the core to doc/BLOCK_layout.png |
| `make extract` | Extracts each drawn block with `signoff extract` into build/extracted/ and merges its identical parallel transistors and capacitor units into build/merged/, the netlists that iglarn.toml's benches simulate; then extracts the core, flat, into build/extracted/core.spice |
| `make cycles` | Runs the density deck's first 40 cycles from en at tt alone, outside CI, and prints ngspice's CPU and time-point counts: the cost of a cycle |
| `make crossings` | Runs each block's shortest bench once at the crossing corners, outside CI, and writes doc/crossings.md |
| `make logic` | Runs the sequencer's self-checking Icarus bench and its reset test |
| `make flow` | Takes the sequencer through the stock OpenROAD flow for sky130hd into build/flow |
| `make plots` | Runs the loopgain, step and wakeup benches at tt and plots them into doc/ |
| `make datasheet-plots` | Plots the datasheet's curves from the run folders that `make test` leaves in build/signoff |
| `python3 -m model FILE.json` | Runs the loop model on a parameter file, such as the one the model bench writes into its run folder |
| `make spread` | Prints the sine figure of an ideal loop over the tone's start phase |
| `make tables` | Characterises the kit's devices into gm/ID tables under build/sizing, which the sizing scripts read |
| `signoff sim signoff/iglarn.toml BENCH --corner tt` | Runs one bench at one corner while you work |

`.ci/run` installs what it uses, runs `make test`, and prints `signoff/pending`, the wall time and the CPU-minutes of the run.

## Files

| Folder | Contents |
|---|---|
| design/ | One subcircuit a file, core.spice, the analog core, and iglarn.spice, the core and the sequencer |
| layout/ | One gdstk script a block, core.py, which places and wires them and writes the LEF, drawing.py with the drawing classes and helpers that they share, merge.py for the extractions, and the plot script |
| rtl/ | seq.sv, the wake-up sequencer, its Icarus benches and their runner |
| flow/ | The sequencer's flow configuration, constraints and script for the stock OpenROAD flow |
| model/ | The Python model of the loop |
| sizing/ | gm/ID tables from the kit's devices, and the scripts that size each block from them |
| benches/ | ngspice decks, one a bench; post/ holds the measurement scripts |
| signoff/ | iglarn.toml, one configuration a drawn block, core.toml, the copied limits and the pending list |
| crossings/ | The crossing configurations, kept out of CI, and their report script |
| tests/ | Tests of the measurement code; cases/ holds their inputs, faults/ the planted faults |
| doc/ | Datasheet, design review, design notes, crossings and plots |
