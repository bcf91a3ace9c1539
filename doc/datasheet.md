# Iglarn datasheet

Iglarn is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator in the Boser-Wooley form, with two delaying integrators (a1 = b1 = 0.25, a2 = 0.5, b2 = 0.25) and a 1-bit DAC that reuses the input sampling capacitors. You feed it a ±0.8 V differential input, a 256 kHz clock and two references, and it gives you a bitstream for a 1 kHz band (OSR 128) and a valid flag for your decimator.

Each OTA is a two-stage Miller amplifier whose nulling resistor is a PMOS in triode (M8), biased from a replica of the second stage (M10, M11), so that Rz follows 1/gm6 over the corners. A MIM capacitor switched onto each integrator output in ph1 makes the OTA's load equal in both phases, so the zero sits on the output pole in both: zero over pole stays within 0.91 to 1.13 for ota1 and 0.95 to 1.17 for ota2 at every corner and in both phases.

The first integrator, int1, is drawn (`make layout`), and every figure below comes from ngspice runs in which int1 is Magic's extraction of that layout and every other block is its schematic, except the noise bench's figures, which place each OTA from its own schematic file. No figure comes from the model, which is not built yet. ngspice's devices are silent in transient, so the sine figure is signal to quantization and distortion, not SNDR, and every noise figure is an estimate from .noise.

## Pins

| Pin | Type | Description |
|---|---|---|
| vdda, vssa | supply | Analog rail, 1.7 to 1.9 V |
| vddd, vssd | supply | Logic rail for the sequencer, equal to vdda |
| inp, inn | analog in | Input, 0.9 V common mode, ±0.8 V differential full scale |
| refp, refn | analog in | References, 1.3 V and 0.5 V; refp - refn sets full scale |
| vcm | analog in | Common-mode reference, 0.9 V |
| clk | digital in | 256 kHz, 50% duty |
| en | digital in | High runs the macro, low powers it down. **Hold en low until vdda and vddd are both in range** |
| dout | digital out | Bitstream, retimed by the sequencer on the falling clock edge |
| valid | digital out | High once the integrators are released and 20 cycles are discarded |

## Operating the macro

1. Ramp vdda and vddd with en low. The sequencer has no power-on reset: en low is its only clear, so a macro that powers up with en high can start with its counters anywhere, skip the integrator reset and raise valid at once. The bias reference itself starts on a slow supply ramp with en high (the startup row below), but the sequencer does not.
2. Raise en. The reference starts within 5 µs, the sequencer synchronises en on clk, holds rst high for 6 cycles (Ci1, Ci2 shorted, CMFB capacitors preset), and releases the integrators 8 to 9 cycles after en (31 to 35 µs).
3. Take dout from the first rising clock edge after valid rises, 20 cycles after the release.
4. Drop en to power down. The sequencer clears at once, without a clock edge, so an en glitch of any length lowers valid. The clock may keep running.

Within each clock cycle, ph1 (clk high) samples the input on Cs1 and v1 on Cs2a, and ph2 (clk low) integrates. ph1d and ph2d follow ph1 and ph2 by about 4 ns for bottom-plate sampling, and the phases do not overlap by 15 ns (ff_hot) to 33 ns (ss_cold). The comparator fires on a pulse of 2.5 to 3.2 ns from the fall of ph2 to the fall of ph2d, so it decides on v2 once int2 has finished integrating, and its SR latch holds the bit through the next ph2.

## Results

From `signoff run signoff/iglarn.toml` and `signoff run signoff/int1.toml` in `.ci/run` on a clean clone. Each figure is the worst over tt, ss_cold, ss_hot and ff_hot unless the row names a corner.

| Row | What | Limit | Worst figure | At |
|---|---|---|---|---|
| main_tt | SQDR at -6 dBFS, 250 Hz, 1 kHz band, 2048 cycles, devices noiseless | ≥ 70 dB | 84.5 dB | tt |
| active_power | Power from the analog rail and references, running | ≤ 30 µW | 21.5 µW | tt |
| powerdown_current | Analog-rail current with en low, clock running, the worse of a cold start and a running macro powered down | ≤ 200 nA | 124 nA | ff_hot at 85 C |
| wake_up | en to bias within 5% and both integrators settled, over two wake-ups around a 1 µs en glitch | ≤ 50 µs | 39.2 µs | ff_hot |
| startup | Bias within 5% of a started reference after a 100 µs supply ramp | ≤ 50 µs | 0 µs (in band when the ramp ends) | every corner |
| pm1_ph1 | ota1 phase margin in its integrator, ph1 | ≥ 55° | 75.5° | ff_hot |
| pm1_ph2 | ota1 phase margin in its integrator, ph2 | ≥ 55° | 78.2° | ff_hot |
| pm2_ph1 | ota2 phase margin in its integrator, ph1 | ≥ 55° | 79.7° | tt |
| pm2_ph2 | ota2 phase margin in its integrator, ph2 | ≥ 55° | 83.2° | tt |
| cm1_overshoot | int1 common-mode overshoot on a 50 mV vcm step | ≤ 20% | 5.5% | ff_hot |
| cm2_overshoot | int2 common-mode overshoot on a 50 mV vcm step | ≤ 20% | 2.2% | tt |
| settling | int1 0.4 V differential step to 0.1%, in the macro's configuration | ≤ 1.7 µs | 1.22 µs | ss_cold |
| settling_drawn | The same step, in int1's own configuration (signoff/int1.toml) | ≤ 1.7 µs | 1.22 µs | ss_cold |
| ones_density | Ones density at +0.5 FS, 200 cycles | 0.73 to 0.77 | 0.745 to 0.750 | every corner |
| ones_density_mismatch | The same under mismatch, 5 samples | 0.73 to 0.77 | 0.745 to 0.755 | tt |
| offset | ota1 offset, sigma of 20 samples | reported | 4.9 mV | tt |
| area | Drawn int1, bounding box | reported | 83,539 µm² | |
| ota1_thermal, ota1_flicker | ota1 noise in band, estimates from .noise | ≤ 9.8 µV, ≤ 12.9 µV | 9.1 µV, 11.7 µV | ff_hot, ss_hot |
| ota2_thermal, ota2_flicker | ota2 noise in band, estimates from .noise | ≤ 16.7 µV, ≤ 24 µV | 15.2 µV, 21.8 µV | ff_hot, ss_hot |
| zero_pole1_ph1, zero_pole1_ph2 | ota1 zero over output pole | 0.8 to 1.25 | 0.91 to 1.13 | ss_cold, ff_hot |
| zero_pole2_ph1, zero_pole2_ph2 | ota2 zero over output pole | 0.8 to 1.25 | 0.95 to 1.17 | ff_hot, ss_cold |
| replica1_headroom, replica2_headroom | M8 gate above vssa | ≥ 0.05 V | 0.40 V | ss_cold |
| decisions_*, latch_* | Decisions against v2 beyond 30 mV, and latch changes while holding, in the sine, density and power runs | 0 | 0 | every run |
| sndr, sndr_stretch, model_agreement | SNDR with noise, and the model's density against the transistors | ≥ 70 dB, ≥ 80 dB, ≤ 0.01 | not built: the model | |
| logic_failures, logic_reset_unknowns | Sequencer bench in Icarus | 0 | not built: the logic bench | |
| flow_violations, flow_setup_*, flow_hold_* | Sequencer through the stock OpenROAD flow | 0, ≥ 0 ns | not built: the flow script | |

The rows ota1_thermal to latch_power are the project's own: the noise rows hold the reached worst corner plus 10%, so that later work cannot lose it. int1 also passes Magic's and the kit's KLayout DRC with no error, netgen's LVS, and extraction, and the planted fault rz_well_floating (the M8 and M10 well left floating) fails its LVS. The crossings of the specification's ranges (ff at 1.7 V and 85 C, ss at 1.9 V and -40 C, tt with low and high passives) are in [crossings](crossings.md): every block's shortest bench meets its rows there.

The sine figure of a 2048-cycle record is coarse: an ideal loop with these coefficients reads 79.9 to 91.8 dB (median 84.4 dB) at -6 dBFS over 32 start phases of the tone, from `make spread` with the same measurement code. The model's 2^16-sample figure, once built, is the precise one.

![Spectrum of the sine run at tt](spectrum_tt.png)

The bitstream of the sine run in the CI run above (transistors, int1 extracted, tt, 2048 cycles), plotted by `benches/post/plot_spectrum.py`. The SQDR figure subtracts a DC and a sine fitted with the window's weights, then counts every residual bin to 1 kHz.

## OTAs

Figures from the noise bench, which places ota1 and ota2 from their own schematic files with the bias reference, at the corner's operating point. Noise is referred to each integrator's input with its noise gain (Cs + Cp)/Cs, where Cp is the input pair's gate capacitance plus 30 fF for switches and wiring. Flicker is integrated from 4 Hz to 1 kHz above the thermal floor; the thermal part is the floor folded from the closed-loop noise bandwidth π/2·β·GBW into the band, divided by the OSR. Both are estimates from .noise.

| Quantity | ota1 | ota2 |
|---|---|---|
| Tail, second stage per side | 2.4 µA, 2.5 µA (1.7 to 3.4 µA over corners) | 0.6 µA, 0.68 µA |
| Cc | 1.5 pF (three 0.5 pF units) | 0.35 pF |
| GBW, open loop with its ph2 load | 2.06 to 3.19 MHz | 2.08 to 3.27 MHz |
| gm6·Rz | 1.59 to 1.71 | 2.34 to 2.64 |
| Zero over pole, ph1 and ph2 | 0.91 to 1.13 | 0.95 to 1.17 |
| Thermal noise, folded, in band | 7.8 µV at tt, 9.1 µV worst (ff_hot) | 13.0 µV at tt, 15.2 µV worst |
| Flicker noise, 4 Hz to 1 kHz | 10.5 µV at tt, 11.7 µV worst (ss_hot) | 19.8 µV at tt, 21.8 µV worst |
| M8 gate above vssa (replica headroom) | 0.40 V at ss_cold | 0.40 V at ss_cold |

ota1 draws 1.5 times the first stage and 1.25 times the second stage that the plan budgeted, for noise (a larger Cc with gm1 raised to keep GBW) and for settling on the drawn int1 (the output slews back the ph2 kick through the M7 sink). That is why the active power is about 21.5 µW, not 15 µW.

## Offset

The offset bench holds int1 in reset, with ota1 in unity feedback, over 20 fixed-seed mismatch samples at tt. The offset at ota1's input has a sigma of 4.9 mV (CI run above, int1 extracted). It reaches the macro's input with the noise gain (Cs1 + Cp)/Cs1, about 1.08, so the input-referred offset is about 5.3 mV (sigma). The macro has no trim, so you must remove the offset after the decimator if your application needs to.

## Layout

![Layout of int1](int1_layout.png)

int1 as `make layout` draws it and `make layout-plot` plots it: 279 × 299 µm, 83,539 µm² as signoff reports it. Cs1 and Ci1 of both sides share one array of 0.5 pF unit MIMs with dummies, Cc sits at the array's ends, and the OTA below it sits in a vssa guard ring, with the input pair as ABBA quads, the sink row common-centroid, M6 and M11 in one row, and M8 and M10 in an n-well of their own tied to ra. The switches are mirrored p against n in a double row under the array rather than beside each plate they serve. Magic's and the kit's KLayout DRC are clean, netgen matches the schematic, and extraction is capacitance only.

## Run times

Every whole-macro bench runs at ngspice's default reltol of 1e-3, with the trtol of 1 that XSPICE sets, and a 200 ns largest step. Do not loosen them: every looser setting tried made the comparator decide against v2 (see the design notes, Run time). The sine, density and power runs check every decision and fail on any decision against v2 beyond 30 mV.

| Bench | Corners and samples | Run time on one core |
|---|---|---|
| sine (2048 cycles after valid) | tt | 40 minutes; over the plan's 20, listed as pending |
| density (240 cycles) | 4 corners and 5 mismatch samples | 4.5 to 4.8 minutes each |
| power, wakeup, cmstep | tt; 4 corners; 4 corners | 1.9, 1.2 and 1.0 minutes |

The last CI run took 49 minutes of wall time on this machine's 8 cores and 105 CPU-minutes, from the times that .ci/run prints (an earlier run of the same benches, 47 minutes and 96 CPU-minutes); the run times are those of its run folders.

## Not built yet

| Part | Rows |
|---|---|
| The Python model and its bench | sndr, sndr_stretch, model_agreement |
| The sequencer's Icarus bench and reset test | logic_failures, logic_reset_unknowns |
| The sequencer's OpenROAD flow | flow_violations, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast |
| The circuit fault that moves a model figure, and the logic fault | faults |
