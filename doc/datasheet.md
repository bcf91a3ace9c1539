# Iglarn datasheet

Iglarn is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator in the Boser-Wooley form, with two delaying integrators (a1 = b1 = 0.25, a2 = 0.5, b2 = 0.25) and a 1-bit DAC that reuses the input sampling capacitors. You feed it a ±0.8 V differential input, a 256 kHz clock and two references, and it gives you a bitstream for a 1 kHz band (OSR 128) and a valid flag for your decimator. It reaches 80.9 dB SNDR at -6 dBFS at its worst corner (model) on 21.9 µW at tt (transistors).

Each OTA is a two-stage Miller amplifier whose nulling resistor is a PMOS in triode (M8), biased from a replica of the second stage (M10, M11), so that Rz follows 1/gm6 over the corners. A MIM capacitor switched onto each integrator output in ph1 makes the OTA's load equal in both phases, so the zero sits on the output pole in both: zero over pole stays within 0.96 to 1.10 for ota1 and 0.94 to 1.19 for ota2 at every corner and in both phases.

Every block is drawn, and the analog core is one hard macro that your chip places: both integrators, the comparator, the DAC switches, the bias reference, the clock generator and the three logic buffers, in a vssa ring, with its pins on metal 5 at its bottom edge and a LEF abstract. The wake-up sequencer stays a soft block: you take its RTL through your flow and place it beside the core. Every transistor figure below comes from ngspice runs on Magic's extractions: signoff/iglarn.toml simulates each block's extraction with its identical parallel transistors merged, and signoff/core.toml the core's one flat extraction, wiring between the blocks included. Figures read inside an OTA come from decks that place the OTA from its own schematic file. SNDR comes from the Python model (model/), whose parameters the model bench measures at each corner. ngspice's devices are silent in transient, so the transistors' sine figure is signal to quantization and distortion, and every noise figure, the model's included, is an estimate from .noise.

## What you get

| Item | File | Made by |
|---|---|---|
| Core layout | build/gds/core.gds, top cell core, with the blocks as subcells | `make layout` (layout/core.py and one script a block) |
| Core abstract | build/lef/core.lef: size, pins, obstructions | `make layout` |
| Core extracted netlist | build/extracted/core.spice: flat, Magic, capacitance only | `make extract` |
| Core schematic | design/core.spice, which includes one file a block | hand-written |
| Sequencer RTL | rtl/seq.sv, module seq | hand-written |
| Sequencer flow | flow/: the stock OpenROAD flow for sky130hd, its constraints in flow/seq.sdc | `make flow` |
| Simulation top | design/iglarn.spice: the core and the co-simulated sequencer | hand-written |

The GDS, LEF and netlists are built, never committed: run `make layout extract` in a clone.

## Core pins

The core is 934.0 × 391.6 µm (0.366 mm²), LEF class BLOCK, with its origin at the lower left corner. Every pin is a metal-5 rectangle 1.6 µm wide on the bottom edge, from y = 0 to 3.0 µm; x is the rectangle's left edge. All other metal from li1 to metal 5 is obstruction: route nothing over the core.

| Pin | Side, metal | x (µm) | Direction | Connect to |
|---|---|---|---|---|
| inp, inn | bottom, met5 | 314.715, 317.945 | input | Input through your source, 0.9 V common mode, ±0.8 V differential full scale |
| vcm | bottom, met5 | 397.960 | input | Common-mode reference, 0.9 V |
| vssa | bottom, met5 | 404.915 | ground | Analog ground; also the ring round the analog blocks and the shields of refp, refn and vcm |
| refn, refp | bottom, met5 | 408.930, 412.430 | input | References, 0.5 V and 1.3 V; refp - refn sets full scale |
| en | bottom, met5 | 458.165 | input | High runs the macro, low powers it down. **Hold en low until vdda and vddd are both in range** |
| vdda | bottom, met5 | 473.540 | power | Analog rail, 1.7 to 1.9 V |
| bit | bottom, met5 | 601.510 | output | The comparator's held decision, to the sequencer's bit_in |
| clk | bottom, met5 | 787.400 | input | 256 kHz, 50% duty, also to the sequencer |
| rst_in | bottom, met5 | 859.970 | input | From the sequencer's rst |
| valid_in | bottom, met5 | 883.970 | input | From the sequencer's valid |
| vssd | bottom, met5 | 887.395 | ground | Logic ground of the three buffers |
| valid | bottom, met5 | 897.970 | output | High once the integrators are released and 20 cycles are discarded |
| vddd | bottom, met5 | 907.870 | power | Logic rail, equal to vdda |
| dout_in | bottom, met5 | 911.970 | input | From the sequencer's dout |
| dout | bottom, met5 | 915.170 | output | Bitstream, retimed by the sequencer on the falling clock edge |

![Layout of the core](core_layout.png)

The core from `make layout`: the blocks stand in one row on one baseline, and every net runs in the channel below them, one metal-4 track a net, reached from each block port by a straight metal-5 column and from each pin by another. The tracks of v1 and v2 lie nearest the blocks, the clock phases at the bottom of the channel, and refp, refn and vcm each between two vssa tracks. The three logic buffers at the right carry layer 81/53, outside the ring.

## Placing the core and the sequencer

1. Place the core as a hard macro from its LEF and GDS, and leave its area free of your routing.
2. Take module seq (rtl/seq.sv) through your flow on vddd and vssd (flow/ does this with the stock flow for sky130hd), and place it below the core's bottom right corner, where clk, bit and the logic pins are.
3. Wire seq.clk and the core's clk to your clock, seq.en and the core's en to your enable, the core's bit to seq.bit_in, and seq.rst, seq.valid and seq.dout to the core's rst_in, valid_in and dout_in. Take valid and dout from the core's pins: the core's buffers drive them.
4. Power the sequencer from the same vddd and vssd as the core's pins. vssa and vssd share the one p-substrate: the 81/53 mark over the buffers keeps them apart only for LVS. Join vssa and vssd once, at your ground, outside the core.
5. Constrain the sequencer as flow/seq.sdc does: a 256 kHz clock, each output loaded with 15 fF (a buffer's input, about 11 fF, and the wire to the core).

## Operating the macro

1. Ramp vdda and vddd with en low. The sequencer has no power-on reset: en low is its only clear, so a macro that powers up with en high can start with its counters anywhere, skip the integrator reset and raise valid at once. The bias reference itself starts on a slow supply ramp with en high (the startup row below), but the sequencer does not.
2. Raise en. The reference starts within 5 µs, the sequencer synchronises en on clk, holds rst high for 6 cycles (Ci1, Ci2 shorted, CMFB capacitors preset), and releases the integrators on the 9th rising clock edge after en (31 to 35 µs).
3. Take dout from the first rising clock edge after valid rises, on the 29th edge, 20 cycles after the release.
4. Drop en to power down. The sequencer clears at once, without a clock edge, so an en glitch of any length lowers valid. The clock may keep running.

Within each clock cycle, ph1 (clk high) samples the input on Cs1 and v1 on Cs2a, and ph2 (clk low) integrates. ph1d and ph2d follow ph1 and ph2 by about 4 ns for bottom-plate sampling. From ph1d's fall to ph2's rise the gap is 20 ns (ff_hot) to 38 ns (ss_hot), and from ph2d's fall to ph1's rise 22 to 47 ns (clkgen's bench on its switch-gate loads, extracted clkgen). The comparator fires on a pulse of 5.6 to 10 ns that starts when ph2d falls, so it decides on v2 once int2 has finished integrating and every DAC switch is open (comparator bench, extracted comp), and the pulse has ended 14.6 ns (ff_hot) to 33.6 ns (ss_cold) before ph1 rises (the phase_gap row). Its SR latch holds the bit through the next ph2. The DAC's decode breaks before it makes: the two switch sets of a side never conduct together.

![Wake-up at tt](wakeup_tt.png)

The wakeup bench at tt in the CI run below (every block extracted): en rises at 2 µs, valid rises after the release and the 20 discarded cycles, a 1 µs en glitch after valid drops valid and the bias, which the bench reads as the voltage of ib1 (its ±5% band in current is ±2.9 mV there, through the bias diode's gm/ID), and the second wake-up takes as long as the first. The dashed lines mark each wake-up's time, set by the fall of rst.

## Results

From `signoff run` on every configuration in signoff/ in `.ci/run` on a clean clone of commit 1e4688d (76 minutes of wall time and 216.0 CPU-minutes on this machine's 8 cores; every configuration SIGNOFF PASS). A run of commit 4aabb93, with the same circuits and benches, gave the same figure in every row in 73 minutes and 224.5 CPU-minutes. The two runs before those, of commits 7c65344 and 11f876f with the MIM units and the core's flat extraction unmerged, gave the same figure in every row but main_tt (89.9 dB there: the loop is chaotic, so any change in the numbers gives another bit pattern) and the density samples' range (0.745 to 0.750 there: the merged MIM groups draw one mismatch a group). Each figure is the worst over tt, ss_cold, ss_hot and ff_hot unless the row names a corner. The source column says where it comes from: the macro's transistors with every block extracted and merged (signoff/iglarn.toml), a drawn block's extraction in its own configuration, the core's flat extraction, merged (signoff/core.toml), an OTA placed from its schematic, the model, the RTL in Icarus, or the flow's routed netlist.

| Row | What | Limit | Worst figure | At | Source |
|---|---|---|---|---|---|
| sndr | SNDR at -6 dBFS in 1 kHz, 2^16 samples, with kT/C and OTA noise | ≥ 70 dB | 80.9 dB | ss_hot | model |
| sndr_stretch | The same, stretch row | ≥ 80 dB | 80.9 dB, met | ss_hot | model |
| model_agreement | Model's ones density against the transistors', +0.5 FS, same run and window (density bench) | ≤ 0.01 | 0.005 | tt, ss_hot, ff_hot | model and transistors |
| main_tt | SQDR at -6 dBFS, 250 Hz, 1 kHz band, 2048 cycles, devices noiseless | ≥ 70 dB | 88.3 dB | tt | transistors |
| active_power | Power from the analog rail and references, running | ≤ 30 µW | 21.9 µW | tt | transistors |
| powerdown_current | Analog-rail current with en low, clock running, the worse of a cold start and a running macro powered down | ≤ 200 nA | 147.8 nA | ff_hot at 85 C | transistors |
| powerdown_vddd | Logic-rail current in the same runs, the larger magnitude | ≤ 10 nA | 0.05 nA | ff_hot at 85 C | transistors |
| powerdown_vcm | vcm-pin current in the same runs, the larger magnitude | ≤ 10 nA | 2.5 nA | ss_cold at 85 C | transistors |
| wake_up | en to bias within 5% and both integrators settled, over two wake-ups around a 1 µs en glitch | ≤ 50 µs | 33.3 µs | ss_hot | transistors |
| wake_up_drawn | The same for one wake-up, on the core's flat extraction with the sequencer co-simulated (signoff/core.toml) | ≤ 50 µs | 33.2 µs | ss_cold | extracted core |
| decisions_wake_up_drawn, latch_wake_up_drawn | Decisions against v2 beyond 30 mV, and latch changes while holding, in the running cycles of that run (14 decisions a corner) | 0 | 0 | every corner | extracted core |
| startup | Bias within 5% of a started reference after a 100 µs supply ramp | ≤ 50 µs | 0 µs (in band when the ramp ends) | every corner | transistors |
| startup_drawn | The same, ibias alone (signoff/ibias.toml) | ≤ 50 µs | 0 µs | every corner | extracted ibias |
| pm1_ph1 | ota1 phase margin in its integrator, ph1 | ≥ 55° | 74.1° | ff_hot | extracted |
| pm1_ph2 | ota1 phase margin in its integrator, ph2 | ≥ 55° | 77.2° | ff_hot | extracted |
| pm2_ph1 | ota2 phase margin in its integrator, ph1 | ≥ 55° | 72.5° | ff_hot | extracted |
| pm2_ph1_drawn | The same, in int2's own configuration (signoff/int2.toml) | ≥ 55° | 72.6° | ff_hot | extracted |
| pm2_ph2 | ota2 phase margin in its integrator, ph2 | ≥ 55° | 77.9° | tt | extracted |
| cm1_overshoot | int1 common-mode overshoot on a 50 mV vcm step, once the common mode has followed the step within 15% | ≤ 20% | 6.7% | ff_hot | transistors |
| cm2_overshoot | The same for int2 | ≤ 20% | 2.6% | ff_hot | transistors |
| settling | int1 0.4 V differential step to 0.1%, against the value it settles to in a held ph2, in the macro's configuration | ≤ 1.7 µs | 1.23 µs | ss_cold | extracted |
| settling_drawn | The same step, in int1's own configuration (signoff/int1.toml) | ≤ 1.7 µs | 1.23 µs | ss_cold | extracted |
| ones_density | Ones density at +0.5 FS, 200 cycles | 0.73 to 0.77 | 0.745 to 0.750 | every corner | transistors |
| ones_density_mismatch | The same under mismatch, 5 samples | 0.73 to 0.77 | 0.745 to 0.755 | tt | transistors |
| decision_1mv | comp with its clock generator and the DAC: time from phc rising to the held bit at ±1 mV, each decision changing the bit (signoff/comp.toml) | ≤ 8 ns | 6.5 ns | ss_cold | extracted comp |
| plate_settling | refsw: a bottom plate settled to 0.1% of a 0.8 V reference step, from ph2d rising (signoff/refsw.toml) | ≤ 40 ns | 13.5 ns | ss_hot | extracted refsw |
| phase_gap | clkgen on its measured switch-gate loads: least of ph1d falling to ph2 rising, ph2d falling to ph1 rising and phc falling to ph1 rising (signoff/clkgen.toml) | ≥ 10 ns | 14.6 ns | ff_hot | extracted clkgen |
| delay_rst | seqbuf into the gates of int1's and int2's reset switches and preset logic: the worse of the rising and falling delay (signoff/seqbuf.toml) | ≤ 3.6 ns | 0.74 ns | ss_cold | extracted seqbuf |
| offset | ota1 offset, sigma of 20 samples, untrimmed | reported | 5.0 mV | tt | extracted |
| area | Drawn int1, bounding box (every cell under Layout) | reported | 84,098 µm² | | layout |
| logic_failures | Failed checks of the sequencer's self-checking bench | 0 | 0 of 567,756 | | RTL |
| logic_reset_unknowns | Unknown outputs after reset, from all registers unknown | 0 | 0 of 369 samples | | RTL |
| flow_violations | Routing DRC, antenna and unrouted nets after the stock OpenROAD flow | 0 | 0 | | flow |
| flow_setup_slow, flow_hold_slow | Worst slack at the slow corner (ss, 1.60 V, -40 C), 5% derate | ≥ 0 ns | 1751 ns, 0.69 ns | | flow |
| flow_setup_fast, flow_hold_fast | Worst slack at the fast corner (ff, 1.95 V, -40 C), 5% derate | ≥ 0 ns | 1753 ns, 0.20 ns | | flow |
| ota1_thermal, ota1_flicker | ota1 noise in band, estimates from .noise | ≤ 9.8 µV, ≤ 12.9 µV | 9.0 µV, 11.7 µV | ff_hot, ss_hot | OTA schematic |
| ota2_thermal, ota2_flicker | ota2 noise in band, estimates from .noise | ≤ 16.7 µV, ≤ 24 µV | 15.3 µV, 21.8 µV | ff_hot, ss_hot | OTA schematic |
| zero_pole1_ph1, zero_pole1_ph2 | ota1 zero over output pole | 0.8 to 1.25 | 0.96 to 1.10 | ss_cold, ff_hot | OTA schematic, extracted ibias |
| zero_pole2_ph1, zero_pole2_ph2 | ota2 zero over output pole | 0.8 to 1.25 | 0.94 to 1.19 | ss_cold | OTA schematic, extracted ibias |
| replica1_headroom, replica2_headroom | M8 gate above vssa | ≥ 0.05 V | 0.39 V | ss_cold | OTA schematic |
| decisions_*, latch_* | Decisions against v2 beyond 30 mV, and latch changes while holding, in the sine, density and power runs | 0 | 0 (2,081 decisions in the sine run) | every run | transistors |
| dac_overlap_* | Time in which both DAC switch sets of a side conduct, in every whole-macro run | 0 ns | 0 ns | every run | transistors |

powerdown_vddd, powerdown_vcm, decision_1mv, plate_settling, phase_gap, delay_rst, the decisions_*, latch_* and dac_overlap_* rows and the rows from ota1_thermal to replica2_headroom are the project's own: the noise rows hold the reached worst corner plus 10%, so that later work cannot lose it. Every block and the core also pass Magic's and the kit's KLayout DRC with no error, netgen's LVS (the core: 490 devices and 17 ports) and extraction, each in its own configuration, and the core's LEF passes signoff's check against its layout (size, 17 pins, no metal outside a pin or an obstruction). Five planted faults are each caught by the check they aim at:

| Fault | Slip | Caught by |
|---|---|---|
| kick_on_enable_bar | The start-up kick's gate wired to enb, in the netlist that ibias's layout is drawn from | startup, on the rebuilt and extracted ibias (the reference stays dead) |
| cs2b_sides_halved | Cs2b drawn with half the sides of the 0.25 pF unit, a quarter of its area, in the netlist that int2's layout is drawn from | sndr, on the rebuilt and extracted int2 (20.4 to 33.9 dB in the model over the corners) |
| seq_discard_off_by_one | valid compares its count with one less than the discard count | logic_failures |
| rz_well_floating | The M8 and M10 well of the drawn int1 left floating | LVS of int1 (signoff/int1.toml) |
| core_v1_crossed | int2's two inputs swapped between v1p and v1n in layout/core.py's net table | `make extract`, whose match of the core's layout to its schematic refuses it before any netlist is made (signoff/core.toml) |

The crossings of the specification's ranges (ff at 1.7 V and 85 C, ss at 1.9 V and -40 C, tt with low and high passives) are in [crossings](crossings.md), from `make crossings` on the design as it stands here (every block drawn): each block's shortest bench, the own benches of comp, refsw, clkgen and seqbuf on their drawn blocks, the core's wake-up on its flat extraction, and the 231-cycle density record with the model's agreement met every row there.

### Power-down currents

With en low, clkgen holds ph1 and ph1d high and ph2, ph2d and phc low, so every switch to vcm that ph1 drives holds its plate at vcm. Each OTA's first-stage outputs are clamped to vdda, so M6 is off, and its M7 gates are joined to both outputs, so that M7 takes what the low-Vt M6 units still leak and the outputs sit at about 0.4 V, below every switch to vcm. A cold start and a macro powered down after running settle to the same currents.

The powerdown bench prints every pin's current in both power-down states at 85 C, positive where your supply or source delivers it. At ff_hot (the CI runs, every block extracted):

| Pin | After a cold start | After running |
|---|---|---|
| vdda | 147.0 nA | 147.7 nA |
| vddd | 0.05 nA | 0.05 nA |
| vcm | 0.04 nA | 0.01 nA |
| refp, refn | below 0.01 nA | below 0.01 nA |
| inp, inn | below 0.01 nA | below 0.01 nA |

Your vcm buffer sees no load in power-down. vddd's figure counts the logic buffers alone: the co-simulated sequencer has no leakage. In the kit's Liberty at its fast corner (sky130_fd_sc_hd, ff, 100 C, 1.95 V) the 39 cells of the sequencer's flow netlist (10 flip-flops) leak 710 nW, about 360 nA from vddd at 1.95 V; budget that on your logic rail. Running, refp supplies 534 fC a cycle and refn takes back 530 fC (power bench at tt, 64 cycles from valid), about 137 nA each at 256 kHz.

![Spectrum of the sine run and of the model at tt](spectrum_tt.png)

Left, the bitstream of the sine run in the CI run (transistors, every block extracted, tt, 2048 cycles); right, the model at tt over 2^16 cycles on the parameters that the model bench measured in the same CI run. The transistors' record is coarse: an ideal loop with these coefficients reads 79.9 to 91.8 dB (median 84.4 dB) at -6 dBFS over 32 start phases of the tone at 2048 cycles (`make spread`, with the same measurement code). The model's 2^16-sample figure is the precise one. Both figures subtract a DC and a sine fitted with the window's weights, then count every residual bin to 1 kHz.

## Model

model/ is the Boser-Wooley loop cycle by cycle in Python, with finite OTA gain (integrator leakage), GBW and slewing (slew, then linear settling, in each ph2), kT/C noise of the drawn capacitors (4kT/Cs1 at the input), and each OTA's in-band flicker and folded thermal noise from .noise, ota1's entering at int1's input with the noise gain (Cs1 + Cp)/Cs1. Its noise draws come from a fixed seed. Its equations and what it leaves out (the ph2 kick, swing limits, comparator offset, mismatch, jitter) are in model/README.md.

The model bench (benches/model_bench.py) runs at each corner through the corner's header and netlist. It places ota1 and ota2 from their own schematic files, with the bias reference, and measures each OTA's DC gain in a resistive DC loop (a 1 GΩ tie from output to input, read at 0.1 Hz), its unity-gain frequency loaded as in ph2, its slew rate on its largest step in operation (read from 20 ns after the step, past the kick of the drive's edge), and its noise as the noise bench takes it. It reads Cs1, Ci1, Cs2a, Cs2b and Ci2 from the netlist (MIMs of the extracted int1 and int2, with the extracted wiring between each Ci's plates), takes the width of ph2 for the model's settling time from a few cycles of the clock generator alone, and runs the model. It runs no transistor record, so the fault aimed at it costs a minute or two a corner. It lists only the cells that it reads: ibias, int1, int2 and clkgen. The density bench (benches/density_bench.py) runs the transistor macro at +0.5 FS for 231 cycles and gives ones_density, the decision, latch and DAC-overlap checks, and the clock edges from the release to valid; at each corner it then makes the model bench's measurements, takes ph2's width from its own run, and releases the model at the same cycle to compare the ones densities. At a mismatch sample it runs the record alone, since the model has no mismatch and no row reads it there.

| Parameter or figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Cs1, Ci1 (pF a side) | 1.000, 4.046 | 1.128, 4.560 | 1.128, 4.560 | 0.879, 3.564 |
| Cs2a, Cs2b, Ci2 (pF a side) | 0.500, 0.250, 1.018 | 0.567, 0.283, 1.152 | 0.567, 0.283, 1.152 | 0.437, 0.219, 0.893 |
| ota1 DC gain, GBW, slew (differential) | 58.3 dB, 2.69 MHz, 9.8 V/µs | 56.4 dB, 2.07 MHz, 6.0 V/µs | 56.3 dB, 2.11 MHz, 9.3 V/µs | 57.4 dB, 3.39 MHz, 15.0 V/µs |
| ota2 DC gain, GBW, slew | 58.9 dB, 2.79 MHz, 4.1 V/µs | 58.9 dB, 2.04 MHz, 2.6 V/µs | 58.4 dB, 2.22 MHz, 3.7 V/µs | 56.9 dB, 3.72 MHz, 6.6 V/µs |
| ota1 thermal, flicker (µV in band, at the input) | 7.8, 10.5 | 6.3, 10.3 | 8.3, 11.7 | 9.0, 10.9 |
| ph2 width (model bench's clock deck, clkgen extracted) | 1.92 µs | 1.91 µs | 1.90 µs | 1.93 µs |
| Release to valid (density bench) | 20 cycles | 20 | 20 | 20 |
| Ones density, transistors and model (density bench) | 0.745, 0.750 | 0.745, 0.745 | 0.745, 0.750 | 0.750, 0.745 |
| SNDR at -6 dBFS (model, noise estimated from .noise) | 81.6 dB | 81.6 dB | 80.9 dB | 81.1 dB |

In the CI run the model bench took about 20 s a corner, and the density bench 10.6 to 11.3 minutes a corner, nearly all of it the 231-cycle transistor record (7.1 to 11.6 minutes a record at the five mismatch samples, while every core was busy).

## OTAs

Figures from the noise bench, which places ota1 and ota2 from their own schematic files with the bias reference, at the corner's operating point. Noise is referred to each integrator's input with its noise gain (Cs + Cp)/Cs, where Cp is the input pair's gate capacitance plus 30 fF for switches and wiring. Flicker is integrated from 4 Hz to 1 kHz above the thermal floor; the thermal part is the floor folded from the closed-loop noise bandwidth π/2·β·GBW into the band, divided by the OSR. Both are estimates from .noise.

| Quantity | ota1 | ota2 |
|---|---|---|
| Tail, second stage per side | 2.4 µA, 2.5 µA (1.7 to 3.4 µA over corners) | 0.6 µA, 0.68 µA |
| Cc | 1.5 pF (three 0.5 pF units) | 0.35 pF |
| GBW, open loop with its ph2 load | 2.04 to 3.15 MHz | 2.08 to 3.31 MHz |
| gm6·Rz | 1.61 to 1.68 | 2.32 to 2.66 |
| Zero over pole, ph1 and ph2 | 0.96 to 1.10 | 0.94 to 1.19 |
| Thermal noise, folded, in band | 7.8 µV at tt, 9.0 µV worst (ff_hot) | 13.0 µV at tt, 15.3 µV worst |
| Flicker noise, 4 Hz to 1 kHz | 10.5 µV at tt, 11.7 µV worst (ss_hot) | 19.8 µV at tt, 21.8 µV worst |
| M8 gate above vssa (replica headroom) | 0.395 V at ss_cold | 0.395 V at ss_cold |

ota1 draws 1.5 times the first stage and 1.25 times the second stage that the plan budgeted, for noise (a larger Cc with gm1 raised to keep GBW) and for settling on the drawn int1 (the output slews back the ph2 kick through the M7 sink). That is why the active power is about 21.9 µW, not 15 µW.

![Loop gain of both OTAs in both phases at tt](loopgain_tt.png)

The loopgain bench at tt in the CI run (Tian's probe, every block extracted), with each OTA inside its integrator and the switches held in ph1 or ph2. The phase stays near -90° from about 30 kHz up to the crossing, which is the tracking resistor at work. Below a few kHz the curves show the bench's 10 MΩ DC ties, not the OTAs: the OTAs' own DC gain is in the model table above.

![Step of int1 at tt](step_tt.png)

The step bench at tt in the CI run: every block extracted, a 0.4 V differential step against the opposite reference, with the ph2 kick and the slew back through the M7 sink. The bench holds this ph2 for 9.9 µs and judges the step against the value that the output settles to there. The lower axis shows the error to the final value and the ±0.1% band.

## Offset

The offset bench holds int1 in reset, with ota1 in unity feedback, over 20 fixed-seed mismatch samples at tt. The offset at ota1's input has a sigma of 5.0 mV (CI run, every block extracted). It reaches the macro's input with the noise gain (Cs1 + Cp)/Cs1, about 1.08, so the input-referred offset is about 5.4 mV (sigma). The macro has no trim, so you must remove the offset after the decimator if your application needs to.

## Sequencer

rtl/seq.sv runs inside every whole-macro bench through ngspice's d_cosim on Icarus. Its self-checking bench (rtl/seq_tb.sv) compares rst, valid and dout with a reference model written from the rules (two synchroniser stages, 6 reset cycles, 20 discarded cycles, dout on the falling edge, an asynchronous clear on en low) just before and after every clock edge and after every change of en, over en rising at 14 phases of the clock, en glitches from 1 ns to two cycles before the release, between the release and valid and after valid, and random bits. The reset test (rtl/seq_reset_tb.sv) starts with all 10 register bits unknown, runs the clock with en unknown, then drops en and counts any unknown output from there. `make logic` runs both.

`make flow` takes module seq through the stock OpenROAD-flow-scripts for sky130hd (flow/), with its slow and fast corners, a 5% derate and the clock at 256 kHz. The routed block has no violation, and its worst slack is on the dout output at setup and on the synchroniser at hold.

| Figure | Value |
|---|---|
| Core area (die 60 × 60 µm) | 2,432 µm² |
| Standard-cell area, without fill | 562 µm² |
| Cells | 29 |
| Flow run time | about 80 s on one thread |

## Layout

Each block is drawn by its own gdstk script, and layout/core.py places and wires them into the core (`make layout`, then `make layout-plot` for the pictures). Each block, and the core, passes Magic's and the kit's KLayout DRC with no error, netgen's LVS against its schematic, and a capacitance-only extraction, each in its own configuration; the core also passes signoff's check of its LEF against its layout. The areas and wiring are signoff's.

| Cell | Script | Size | Area | Extracted wiring |
|---|---|---|---|---|
| int1 | layout/int1.py | 279 × 301 µm | 84,098 µm² | 1,487 fF |
| int2 | layout/int2.py | 261 × 242 µm | 63,170 µm² | 1,151 fF |
| comp | layout/comp.py | 21 × 50 µm | 1,063 µm² | 153 fF |
| refsw | layout/refsw.py | 25 × 51 µm | 1,259 µm² | 196 fF |
| ibias | layout/ibias.py | 126 × 108 µm | 13,605 µm² | 918 fF |
| clkgen | layout/clkgen.py | 76 × 50 µm | 3,801 µm² | 351 fF |
| seqbuf | layout/seqbuf.py | 16 × 26 µm | 410 µm² | 25 fF |
| core | layout/core.py | 934 × 392 µm | 365,780 µm² | 7,367 fF, the blocks' own included |

![Layout of int1](int1_layout.png)

int1: Cs1 and Ci1 of both sides share one array of 0.5 pF unit MIMs with dummies, Cc sits at the array's ends, and the OTA below it sits in a vssa guard ring, with the input pair as ABBA quads, the sink row common-centroid, M6 and M11 in one row, and M8 and M10 in an n-well of their own tied to ra. The switches are mirrored p against n in a double row under the array rather than beside each plate they serve.

![Layout of int2](int2_layout.png)

int2 is drawn by the same classes from its own netlist. Cs2a, Cs2b and Ci2 are 0.25 pF units in one array of 8 columns by 4 rows: Ci2 in the outer columns and Cs2a in the two middle ones, p and n crossed, so both are common-centroid; the single Cs2b unit of each side sits in the bottom row of the middle columns, mirrored about the axis. Cc, the load equaliser and the CMFB capacitors are single MIMs beside the array.

![Layout of comp](comp_layout.png)

comp: every row is its own mirror image with the a and b nets exchanged. The StrongARM's NMOS row (input pair with a dummy at each end, latch, tail) faces its PMOS row across one channel, so xa, xb and the tail stay local, and the nets that cross the axis (oa and ob, q and qb) run between vssa shield tracks, so each side sees the same neighbours.

![Layout of refsw](refsw_layout.png)

refsw: the NMOS and PMOS switch rows face each other across one channel that carries refp and refn on 2 µm metal 3 and the four bottom-plate lines between them, each switch's NMOS unit under its PMOS unit, p and n mirrored about the axis. The decode sits in the rows above.

![Layout of ibias](ibias_layout.png)

ibias: the eight res_high_po segments stand side by side at the bottom with a dummy segment at each end. Above them, in one p ring, the NMOS stacks stand in 23 columns, each bottom device under its top device: the two diode stacks symmetric about the sense stack in the middle, ibr1 and ibr2 at the ends and a dummy column outside each. In one n-well at the top the 17 PMOS mirror units are interdigitated over two rows with a dummy at each end of each row, under the start-up chain.

![Layout of clkgen](clkgen_layout.png)

clkgen: one NMOS row in a vssa ring and one PMOS row in its n-well, mirrored about the axis, the ph1 path on the left and the ph2 path on the right, each gate's n and p devices in one column, the en inverter and the comparator pulse on the axis, and the two MIMs of the delays below. Each phase and its mirror share a track, and their risers stand at mirrored places, so each driver's wire to its pad equals its mirror's. The circuit is not symmetric (ph1 also drives the ph1b driver, ph1d is a NAND where ph2db is a NOR), so the extracted wiring differs: ph1 20.6 fF against ph2 9.1 fF, ph1b 9.4 against ph2b 21.8.

![Layout of seqbuf](seqbuf_layout.png)

seqbuf: the two NMOS in a vssd tap ring and the two PMOS above them in a vddd n-well ring, each inverter's n device under its p device, and layer 81/53 over the whole cell.

## Run times

Every whole-macro bench runs at ngspice's default reltol of 1e-3, with the trtol of 1 that XSPICE sets, and a 200 ns largest step. Do not loosen them: every looser setting tried made the comparator decide against v2 (see the design notes, Run time). The sine, density and power runs check every decision and fail on any decision against v2 beyond 30 mV.

The benches simulate each drawn block's extraction with its identical parallel transistors and MIM units merged (`make extract`): one instance with m and mult (m and mf for a MIM) equal to the count, each device's geometry kept, and the dummies with all terminals on one net dropped. The core's wake-up row simulates its flat extraction merged the same way. Against Magic's netlists this gives the same settling at four corners within 0.02%, the same density run and the same wake-up, and a cycle costs 21% less for the transistors and another 5.8% for the MIM units (design notes, Run time).

signoff starts a configuration's runs in the order of its limits' rows, which list main_tt first and the density rows next, so the sine record starts at once; `make test` runs iglarn.toml in the background and the block configurations one after another beside it, each with signoff's default cores and all at one priority. Run times in the last two CI runs (`.ci/run` on clean clones of commits 1e4688d and 4aabb93, 8 cores), each from its run folder's first file to its last, and in the two before them (commits 7c65344 and 11f876f, the MIM units and the core unmerged, the block configurations at nice 10):

| Bench | Corners and samples | Time a run, 1e4688d; 4aabb93 | Time a run, 7c65344; 11f876f |
|---|---|---|---|
| sine (2048 cycles after valid) | tt | 74.4 minutes (4459 s of ngspice analysis); 71.5 minutes (4276 s) | 63.9 minutes (3817 s); 88.2 minutes (5292 s) |
| density (231 cycles, with the model at the corners) | 4 corners and 5 mismatch samples | 9.5 to 12.6 minutes; 9.5 to 14.3 minutes | 7.1 to 11.6 minutes; 13.6 to 14.7 minutes |
| power, wakeup, cmstep, powerdown | tt; 4 corners; 4 corners; 4 corners at 85 C | 3.9, 2.2 to 2.6, 2.0 to 2.5 and 0.7 minutes, in the last | 3.2, 1.6 to 1.8, 1.5 to 1.7 and 0.5 to 0.7 minutes, in the first |
| core's wake-up (signoff/core.toml, flat extraction, 56 µs) | 4 corners | 93 s; 76 s, the four together (44 s alone at ss_cold) | 11.5 to 12.4 minutes; 13.8 to 15.1 minutes, at nice 10 (59 s alone at ss_cold) |
| int1's step (signoff/int1.toml) | 4 corners | 126 s; 147 s, the four together | 11.3 to 11.7 minutes at nice 10, in the first |

The sine run is longer than the plan's 20 minutes and its 30-minute longest run. It stays on the pending list as sine_run_time, unmet after three recorded attempts (looser tolerances, forced steps at each decision, and the clock generator's rewrite; see the design notes, Run time). Two causes were measured: the machine (the review's machine ran the landed deck's 40-cycle window in 47.7 s of CPU, this one in 80 to 84 s, and this machine's own speed moves by half between runs), and the extractions, which made a cycle 21% dearer when int2, the comparator and the DAC were drawn (401 s against 331 s for the density run on the review's machine) until their parallel devices were merged. With every block drawn and its transistors merged the 40-cycle window took 50.9 s of ngspice analysis at tt alone (`make cycles`), against 61.5 s with the signal path alone drawn.

The last CI run took 76 minutes of wall time on this machine's 8 cores and 216.0 CPU-minutes, and the one before it 73 minutes and 224.5 CPU-minutes, within the plan's 90 minutes and 280 CPU-minutes with every block and the core drawn. The two before those took 66 and 91 minutes and 184.9 and 264.3 CPU-minutes. All nine configurations ended in SIGNOFF PASS in all four, with every planted fault caught.
