# Design notes

Each entry is a failure met while designing, with its cause and fix. Figures are from schematic runs under `signoff sim` unless an entry says otherwise.

## Replica headroom at ss_cold

The replica bench (`benches/replica.sp`, ph2 held) was run at every corner before the OTAs were finished. At ss_cold (1.7 V, -40 C) the M8 gate sits 0.396 V above vssa in ota1 and 0.395 V in ota2, against the 0.05 V that the stack needs. V_A is 1.04 V there. The lowest-headroom corner leaves M10 in moderate inversion, as planned.

## OTAs and integrators

**Loop-gain bench read a dead bias.** With the plan's 1 TΩ ties, int1's outputs sat at 0.28 V and the CMFB node 27 mV below vbias. Switch leakage of picoamperes through 1 TΩ sets volts, so the ties did not hold the DC point. The ties are now 10 MΩ. The DM loop does not pass through the CMFB node, and the summing-node corner moves to 4 kHz, far below crossover.

**M6 drew half its current.** ota1's second stage carried 1.0 µA instead of 2 µA at every corner. The loads were 1.4 µm and 1.2 µm wide and M6 a single 13 µm device, and pfet_01v8_lvt's threshold depends on width. M6 is now eight repeated units as wide as the loads, and M11 is one such unit, so ra follows V_A within 10 mV.

**Merged fingers broke Rz tracking.** Merging repeated units into one device with nf saved about 15% of the run time, but gm6·Rz of ota1 then spread from 3.2 to 4.7 over the corners, against 3.6 to 4.0 with units. The kit scales its corner shift of Vt with the total width, not the finger width. int1 and int2 keep repeated units. In ibias only groups of equal finger width were merged, and ib1 was checked again at ss_cold, tt and ff_hot (299.7, 399.7 and 520.1 nA, as before the merge).

**ota2's Rz did not track.** gm6·Rz of ota2 spread from 2.2 to 3.6. Its loads (0.7 µm), M6 (1.48 µm) and M11 (1.23 µm) had three widths, so I6 moved against I10 with the corner. All three are now 1.38 µm units, which gives 1.92 to 2.10 over the four corners, and S8 was then trimmed to 1.3 µm.

**int2's output CM missed the bench's check at ff_hot.** The loop-gain bench requires the output CM within 10 mV of vcm before it reads a margin. It read 12.5 mV at ff_hot because M6 (0.64 µA) and the M7 sinks (0.6 µA) were not matched. M7 is now 7% wider. The margin of this check is still thin at ss_cold (9.4 mV for int1, 9.6 mV for int2).

**ota1's thermal noise missed its budget at Cc 1 pF.** The noise bench (`benches/noise.sp`, ota1 placed from its own file) gave a 46 to 56 nV/√Hz floor, and with Cc doubled to 1 pF and the first stage doubled to keep GBW the folded thermal part came to 10.6 µV at tt against the 10.5 µV budget. The first-stage loads, not the pair, set most of the floor, and the folded part scales as kT·β/Cc times that excess. Cc is now three 0.5 pF units a side (1.5 pF), with the tail, pair and loads at 1.5 times the first cut's units (tail 2.4 µA): 7.7 µV thermal and 10.5 µV flicker at tt, 6.4 to 8.9 µV and 10.4 to 11.8 µV over the corners, with the loads and M6 still at L 1.

**The zero fell off the pole with the larger Cc.** With Cc at 1.5 pF, gm6·Rz must be 1 + CL/Cc, about 1.66, and M8 at the first cut's scaling left zero/pole at 0.76 at ss_cold. M8 is now 11.7 µm (ota1), which puts zero/pole at 0.90 to 1.13 over the corners and both phases; ota2's M8 went from 1.3 to 1.24 µm for 0.91 to 1.17.

**wake_up had 11% margin.** At ff_hot the preset holds each output CM at vcm while rst is high, and after release the SC CMFB settles it 11 mV (int1) and 33 mV (int2) higher, so the first sample inside ±20 mV came one ph1 after rst fell, at 44.55 µs. int2's CM offset came from switch charge on its 25 fF switched CMFB capacitor, now 53 fF as in int1. rst alone fell up to 43 µs after en, 14% short of the limit, so the sequencer now holds rst for 6 cycles instead of 8 (rst 8 to 9 cycles after en, 23 µs of reset against 4 µs for the bias): 36.7 µs at ff_hot.

## Measurements

**Settling step read 0.73 V.** The step bench's figure took its initial value at the rising edge of ph2. The ph2 kick moves the output 1 V differential within 5 ns of that edge, so the step looked 0.33 V larger. The initial value is now taken 5 ns before the edge.

**main_tt read 64.1 dB on a record that holds 93 dB.** After the wake-up and clock changes the sine bench gave 64.1 dB with no wrong decision, its residual at -67 dBc in bins 0 to 3 and below -85 dBc in bins 4 to 8. The measurement fitted DC and the tone with equal weights and then windowed the residual, so the windowed DC that the loop's start and end states leave in a 2048-cycle record fell into the Blackman-Harris main lobe, bins 1 to 3. The same code read an ideal loop at 45.3 to 90.9 dB over 32 start phases of the tone. The fit is now weighted by the window: the ideal loop reads 79.9 to 91.8 dB (median 84.4) and the same transistor record 93.1 dB. `tests/test_spectrum.py` holds an ideal loop at 16 start phases above 78 dB, which the old fit fails.

**The offset read in reset was too small.** With rst high the CMFB preset ties o1p and o1n to vcm through switches of a few kΩ, which cut ota1's loop gain in reset to 0.8 to 2.6, so the summing nodes held only 0.45 to 0.72 of the offset (sigma 2.0 mV over 20 samples at tt). The offset bench now measures that share from two AC current injections at int1's terminals and divides it out (sigma 3.6 mV). The same 20 seeds with ota1 in a 10 MΩ unity loop and rst low, in a deck that was not kept, agreed within 2.7%.

**The common mode follows vcm by 90 to 96%, not fully.** cmstep now requires the outputs' common mode to follow the 50 mV step of vcm before it reads the overshoot. At 10% int2 passed by 0.03 mV at ss_hot (45.03 mV): the input and the references keep their 0.9 V common mode while vcm steps, so each cycle moves a common-mode charge onto Ci1 and Ci2 that the SC CMFB holds a steady error against, and int2 also takes int1's error through Cs2a. The bit pattern moves the sampled common mode by a few mV too, so the bench averages 8 cycles on each side of the step instead of 5. The bench's tolerance is 15%: int1 followed by 46.4 to 47.9 mV and int2 by 45.0 to 46.5 mV over the corners (schematic but int1 and int2 drawn).

**Tian's formula.** The double-injection formula T = (Tv·Ti - 1)/(Tv + Ti + 2), with the sign of Ti as used in `benches/post/loopgain.py`, was checked against a transconductor loop whose loaded loop gain was solved by hand, in ngspice and in `tests/test_loopgain.py`.

## Run time

**The whole macro simulated six times slower than its parts.** The first density run took 11 minutes for 240 cycles, 365 points a cycle at 7.5 ms a point, which put the 2048-cycle sine run near 95 minutes. Removing every XSPICE instance from the same deck cut the points to 80 a cycle at 1.7 ms each. A single adc_bridge with nothing behind it restores the slowdown, with about 70 rejected time points a cycle, so the cost comes from ngspice's event handling, not from the Icarus co-simulation. The first fix was `.option klu reltol=3e-3` and a 200 ns maximum step in every whole-macro deck, and the ibias merges above; the reltol part did not hold, as the next entry shows. At tt the density bench gave 0.755 at reltol 3e-3 and 0.750 at the default 1e-3, with 1.8 times the points. The two bit patterns part within the first cycles, as a chaotic loop does, but their running sums never differ by more than 2 bits over the 200 cycles.

**reltol 3e-3 broke the sine record.** The first 2048-cycle sine run at tt gave 37.9 dB SQDR. Its in-band residual was flat at about -56 dB a bin below 8 kHz, the mark of an error that the loop does not shape. A rerun that saved the internal nodes showed int1 following a fitted ideal integrator to 2.3 mV rms until 3.94 ms and missing it by up to 73 mV after. At 3.94 ms the comparator's SR latch flipped 0.7 ns after the clock's ramp began, inside a single 0.67 ns step, while ph2 was still high, so the DAC changed reference in mid-transfer. No device can do that in 0.7 ns with the StrongARM in reset: the step was solved to the latch's other state. The same deck gave 43.8 dB at reltol 1e-3 with `set xtrtol=7` (20 minutes), 38.7 dB with `set xtrtol=4` (26 minutes), 30.8 dB with gear and `set xtrtol=7` (41 minutes) and 88.5 dB at reltol 1e-3 with the trtol of 1 that XSPICE sets (50 minutes). The 200-cycle density bench stayed within its limits throughout (0.755 then, 0.750 now). Every whole-macro bench now runs at the default tolerances, and the sine record takes 50 minutes on one core, over the plan's 20; it stays on the pending list as sine_run_time.

**The clock generator cost three cascades an edge.** Its ph2, ph2d, two hold chains, ph1 and phc switched at separate instants, each a group of time points. The rewrite (48 transistors against 78, 2 capacitors against 4) raises each phase and its delayed phase from the same gate, with four long devices setting the delays, so an edge switches in three groups. On the same extracted int1 and sequencer, the sine run went from 57.0 to 40.3 minutes on one core (375 to 295 time points a cycle) and density from 383 to 277 s at tt. Four failures on the way: phc driven straight from the slow start of ph1 was crossed in one 2.1 ns step and decided against +200 mV; phc 0.6 ns behind ph1 read v2 after int2's ph1 load equaliser had moved it (+86 mV read as -55 mV); a StrongARM held latched until ph1 flipped in a single 1.3 ns step 15 to 20 ns after deciding, 12 wrong decisions in 87; a comparator with one inverter a side and a NOR latch flipped the same way and was dropped. phc is now a short pulse from the fall of ph2 to the fall of ph2d (2.5 to 3.2 ns), so the StrongARM is back in reset before the step grows, and it fires only once ph2 is off, so its kickback does not reach int2 through its ph2 switches. The run is still twice the plan's 20 minutes, and stays on the pending list.

**Forced steps at the decision did not save xtrtol 7.** A 100-cycle density run at tt took 117 s at the trtol of 1 that XSPICE sets, with no wrong decision, and 55 s with `set xtrtol=7`, with 3 wrong decisions (up to 110 mV) and 6 latch flips. An unconnected PWL source with a corner every 50 ps from 1.5 to 4 ns after each rising clock edge, which forces short steps through the StrongARM's regeneration, left 1 wrong decision (144 mV, the latch flipping after a right decision) at 90 s; corners every 100 ps from 1.5 to 10 ns gave 6 wrong decisions (up to 336 mV) at 116 s. The SR latch and the comparator's reset are solved wrongly at other edges too, so forced steps at one instant don't help, and no bench uses them.

**A comparator clocked until ph1 flipped again.** To decide after ph2d has fallen, phc first ran from the fall of ph2d to the rise of ph1 (11 to 29 ns). In 61 cycles of the density deck at tt the StrongARM decided right within 1 ns and the bit then flipped 16 to 21 ns later, in the quiet time before ph1 where the simulator takes long steps: 8 wrong decisions up to 174 mV and 2 latch flips. It is the failure of the third attempt above, met again. phc is now a pulse of about 4 ns from the fall of ph2d, ended by a slow inverter of ph2d (0.42/2 PFET): no wrong decision in the same 61 cycles, and no time with both DAC switch sets conducting, against 10.3 ns in 61 cycles before.

**This machine runs a cycle 1.7 times slower.** The density deck as it stood before these changes (61 cycles at tt, int1 extracted) took 131 s on one core here against 78 s in the review of the finished specification, so every CPU figure from earlier runs grows by that factor. The changes of the DAC and the comparator's clock add 10% (144 s): the comparator's pulse now ends on an edge of its own.

**The sine record started last.** With the sine bench listed first in signoff/iglarn.toml, a whole run on this machine still started power, powerdown, wakeup, startup, loopgain, cmstep, step and the nine density records first, and had not started the sine record 25 minutes in: signoff takes the runs in the order of the included limits' rows, where main_tt comes after the density rows. At that pace the run would have ended after about two hours. With a slot for every run (`signoff run -j 40`) the record started at once, but 22 minutes in it had run 6.9 CPU-minutes, sharing 8 cores with 14 other records. `make test` then ran every configuration at nice 10 and set the sine record's ngspice back to nice 0, so that it kept a core while the shorter runs shared the rest (both removed since, see below). In the first such run the 231-cycle density and agreement records, 15 of them sharing 7 cores, passed signoff's default 30 minutes a run and were stopped; every bench but the sine now has 60.

**Drawing int2, comp and refsw made a cycle 21% dearer.** In the review of the drawn signal path the 231-cycle density deck took 401 s of CPU alone against 331 s for the previous landing's deck on the same machine: the four extractions hold 292 transistors, one for each finger and dummy, where the schematics evaluate about 200, and device evaluation is about two thirds of a run. `make extract` now merges each extraction's identical parallel transistors (same terminals, model and every parameter, drain and source swapped where their diffusions are equal) into one instance with m and mult equal to the count, and drops the dummies whose four terminals sit on one net; signoff's extracted key points iglarn.toml's benches at build/merged/. The drawn blocks' 292 transistors become 213 (int1 123 to 71, int2 93 to 79, comp 36 to 31, refsw 40 to 32), 298 in the macro with ibias, clkgen and seqbuf. After the power-down repair below, 298 drawn transistors become 219. Summing widths instead would be wrong: this kit's threshold correction depends on each instance's width. Checked on this machine with `signoff sim`, Magic's netlist against the merged one: int1's settling (step bench) 0.82101 against 0.82088 µs at tt, 1.2287 against 1.2288 µs at ss_cold, and equal at ss_hot (0.808 µs) and ff_hot (0.53749 µs); the density run at tt gives 0.750 both, v2 at the 222 decisions after release within 0.038 mV, and no decision differs; signoff's match of each merged netlist to its schematic passes.

**The CPU of a cycle, before and after the merge.** `make cycles` runs the density deck's first 40 cycles from en at tt under ngspice's rusage. This machine's CPU time drifts with the host's load, so the two netlists ran in turn, twice each, while other work kept one or two of the 8 cores busy (the design before the power-down repair):

| Netlists of the drawn blocks | Accepted points | Rejected points | Iterations | CPU, two runs | Matrix load |
|---|---|---|---|---|---|
| Magic's, as landed | 12,600 | 4,669 | 69,693 | 79.9 s, 83.9 s | 54.4 s, 57.1 s |
| merged | 12,569 | 4,661 | 69,468 | 63.6 s, 63.1 s | 42.7 s, 42.5 s |

A cycle costs 21% less (1.58 s against 2.00 s, the lower of each pair). This machine is slower than the review's: the same window of the landed deck took 47.7 s there.

**The rejected time points come from the edges.** A run through libngspice that logged every step (tt, the same 40 cycles, merged netlists before the dummies were dropped) gave 12,621 accepted and 4,683 rejected points: 4,678 rejections by truncation error and 5 Newton failures in the comparator's latch. About ten edge groups a cycle (the clock, ph2 and ph2d falling, the DAC opening, phc and the StrongARM, the SR latch, phc's end, ph1 and ph1d, dout, the DAC closing with ph2 and ph2d rising) each take about 25 accepted and 11 rejected points: the step doubles into the edge and 5 to 12 rejections bring it down to 50 to 100 ps. The quiet rest of the cycle takes 56 accepted and 6 rejected points. Every group carries a function, so none was removed. Tried and not taken, by their counts over the same window: ending phc on free1 (3.1% fewer iterations; it leaves the StrongARM latched longer, which flipped bits before), 0.5 ns clock edges (0.3%), a 1 µs largest step (2.2%; v2 moved by 0.11 mV), method=gear (25% more), and a source that only places breakpoints before the edges (4 to 6%, but the edges move by nanoseconds between corners).

**Slots and a watcher only hid the run order.** The entry above ran 14 records of 231 to 2,081 cycles on 8 cores, at the cost of 40 slots a configuration, nice and a process that reniced the record; CI then took 110 of its 120 minutes. The locked limits now list main_tt first and the density rows next, so signoff starts the longest records at once on any number of cores; `make test` runs each configuration with signoff's default cores (for a time with the block configurations at nice 10, until the next entry), and every bench but the sine keeps signoff's 30 minutes. The model's agreement rides on the density record, which removes four 231-cycle records.

**The block configurations ran at a priority.** `make test` ran every block configuration at nice 10 beside iglarn.toml, so that the sine record kept its core; the plan allows no slots, priorities or watchers (design review, finding 35). They now run one after another beside iglarn.toml, all at one priority, so at most one block configuration's runs share the cores with the records.

**Each MIM unit was simulated on its own.** The merge left capacitors as Magic wrote them, and each unit is the kit's subcircuit of a capacitor and two resistors, two nodes of the matrix: int1 held 60 units, 28 of them dummies with both plates on vssa, and int2 40 with 18 dummies. make extract now merges parallel units with the same plates and size into one instance with m and mf equal to the count (m on a subcircuit scales its capacitor and resistors exactly: the same AC current as eight separate units in a deck that was not kept), and drops the dummies; int1 keeps 12 instances and int2 14. In one pair of 40-cycle windows run side by side at tt, the merged netlists took 61.95 s of ngspice analysis against 65.79 s, 5.8% less, with the same bits. The core's flat extraction is merged the same way (446 transistors become 312, 102 MIM units 28), and its wake-up at ss_cold took 44 s alone against 59 s. Figures against the last CI run: settling at ss_cold 1.23249 µs both, the model at tt 81.6269 dB both, density at tt 0.745 both, wake_up_drawn 33.1625 µs at every corner both. The mismatch samples draw one MIM mismatch a group, as mult does for transistors, so the density samples moved within their band (0.745 to 0.755 against 0.745 to 0.75).

**The model read one unit of each merged MIM group.** The first density run on the merged netlists read Cs1 as 500 fF and Ci1 as 547 fF against 1000 and 4046 fF, and the model's density moved from 0.750 to 0.755: the capacitor reader in `benches/post/noise.py` skipped m. It now multiplies each instance by its m and fails on a count that is not a whole number, with tests of a merged group against the same units written out.

**signoff extract wrote the merged core back.** With core.toml's extracted key pointing at the merged core, `signoff extract` wrote that netlist into build/extracted/core.spice ("extracted by the project"), and the next merge refused its m. The key now reads a [vars] entry, which make extract empties (`-D merged=`) so that Magic's netlist is written first.

**This machine's speed drifts by a quarter within minutes.** The same 40-cycle window on the same netlists took 83.5 s of analysis and, 15 minutes later, 65.8 s, each with one other run beside it; the pair above ran side by side so that both saw the same machine. A 240-cycle window took 1.29 ms an iteration against 1.32 ms for the 40-cycle window beside it, so a long record costs no more a cycle than a short one. `option bypass=0` gave the same 63,171 iterations as the default: ngspice's device bypass does not act in these runs, and no bench sets it.

**d_cosim reports a time behind its own.** Some runs print `XSPICE time is behind vtime` once or twice: Icarus had run to a time point that ngspice then rejected, and it cannot step back. The gaps seen were 30 to 72 ps, under the sequencer's 1 ns time unit, and the 88.5 dB run printed it too.

## Budget

Counted from the last CI run (`.ci/run` on a clean clone of commit 1e4688d with an empty HOME, this machine's 8 cores): 76 minutes of wall time and 216.0 CPU-minutes, against the plan's 90 minutes and 280 CPU-minutes with every block and the core drawn; all nine configurations ended in SIGNOFF PASS. The run before it, of commit 4aabb93 (the same circuits and benches), took 73 minutes and 224.5 CPU-minutes with the same figures. The runs of commits 7c65344 and 11f876f (the MIM units and the core then unmerged, and the block configurations at nice 10) took 66 and 91 minutes and 184.9 and 264.3 CPU-minutes: this machine's speed moves by half between runs, and the density records of 4aabb93 (9.5 to 14.3 minutes) ran about as slowly as those of the 91-minute run (13.6 to 14.7). Count the next change against all four.

| Part | Wall time | Note |
|---|---|---|
| install, build, tests, extraction | under a minute | before any configuration starts |
| signoff/iglarn.toml | 75 min 59 s | the sine record sets it |
| sine record alone in it | 74.4 minutes | 4459 s of ngspice analysis over 2081 cycles (3,303,924 iterations) |
| density records (9) | 11.6 to 12.6 minutes at the corners and the first three samples, 9.5 to 9.9 at the last two | the model at the four corners adds seconds |
| power, wakeup, cmstep, powerdown | 3.9, 2.2 to 2.6, 2.0 to 2.5, 0.7 minutes a run | from each run folder's first file to its last |
| iglarn's faults (kick_on_enable_bar, seq_discard_off_by_one, cs2b_sides_halved) | 80 s together | after the sine record, at the end; two of them rebuild every layout and extraction |
| signoff/clkgen.toml | 7 s | the block configurations run one after another beside iglarn.toml, in this order |
| signoff/comp.toml | 29 s | |
| signoff/core.toml | 1 min 48 s | its four wake-ups 93 s together on the merged flat extraction (44 s alone at ss_cold), DRC 20 s, its fault core_v1_crossed 14 s (then caught by lvs after make layout; it now rebuilds every netlist, about 50 s) |
| signoff/ibias.toml | 10 s | |
| signoff/int1.toml | 2 min 15 s | its step bench 126 s for four corners beside the records, its fault rz_well_floating 8 s |
| signoff/int2.toml | 22 s | |
| signoff/refsw.toml | 13 s | |
| signoff/seqbuf.toml | 10 s | |

The new rows' benches, alone (`signoff sim` at each corner, and at the crossings): startup_drawn 4 to 5 s a corner, phase_gap 5 to 8 s, delay_rst 2 to 3 s, wake_up_drawn 44 s at ss_cold, its slowest corner, ngspice's load of the kit included.

The cost of a cycle on this machine: 50.9 s of ngspice analysis for the 40-cycle window of `make cycles` at tt with every block drawn and merged (the MIM units unmerged), against 61.5 s with the signal path alone drawn; merging the MIM units took 5.8% off a window (Run time). The whole-macro records hold about 4,800 cycles in the run (sine 2,081, density 9 × 231, power 97, wakeup 4 × 56, cmstep 4 × 51, powerdown 4 × 27) and the core's wake-ups 4 × 14 cycles; the rest of the CPU is their loss while every core is busy, the OTA, step, offset and loop-gain decks, the flow, and each configuration's DRC, LVS and extraction. Below about 180 CPU-minutes a 2-core machine would also finish within CI's cut-off: this run used 36.0 CPU-minutes more, the first of the four 4.9 more, and no run on a 2-core machine was made.

## Benches

**The startup figure was computed in the deck.** Its last-entry search was written in ngspice's control language, where no test could reach it. The deck now writes both runs' ib1 currents and `benches/post/startup.py` finds the band, the last entry and the failures, with tests in `tests/test_startup.py`.

**The wake-up bench read the bias inside ibias.** Its bias figure was the current of ibias's output device to ota1, a probe that a drawn ibias voids. It now reads v(ib1), the net between ibias and int1, averaged over each clock cycle, with the ±5% band in current turned into volts through the gm/ID of a copy of ota1's bias diode at 0.4 µA in the bench: ±2.90 mV at tt, ±3.17 mV at ff_hot. At tt with the leaves extracted the bias settles 3.91 µs after en, as before, and the wake-up figure is unchanged at 33.3 µs.

**The core's wake-up row needed a bench of its own length.** The wakeup deck runs 219.5 µs (a wake-up, the glitch after valid and a second wake-up): 2 minutes 15 s at tt on the core's flat extraction, against the minute a corner that a drawn block's row may take. The core runs benches/wakeup_core.sp instead, the same stimulus and probes for one wake-up and the first running cycles, to 56 µs: 45 s at ff_hot beside other runs. Its post script checks those cycles' decisions as well.

**The plots' titles named each extracted block as a schematic too.** signoff's cells.spice opens each extracted cell with its view and then its bare name, and benches/post/plot_benches.py counted every bare name as a schematic, so the datasheet's plots read "int1, int2, comp, refsw extracted; int1, int2, comp, refsw, ibias, clkgen, seqbuf schematic". A bare name now counts only where the cell was not extracted, with a test on such a file.

**The core's layout fault left the simulated netlist behind.** Once core.toml simulated the merged flat extraction, core_v1_crossed still rebuilt only the layout, so the wake-up row ran the clean netlist under the fault. With `make layout extract` as its build, the fault's build failed, which signoff counts as no catch: `signoff extract` refuses a layout that does not match its schematic. The fault now rebuilds the layout and runs `make extract` as its command, which must fail with "the layout does not match the schematic".

**The spectrum plot still said "signal path extracted".** `benches/post/plot_spectrum.py` typed its title, which became wrong once every block was drawn. It now names the corner and each cell's view from the run folder's files, as the other plots do, and fails where they are missing, with a test.

## Blocks

**Bias reference.** An ammeter current rang by ±30 nA under trapezoidal integration, so the startup bench uses gear. The start-up pull-up, 8 series devices at first, was stronger than the tables predicted for 0.42 µm devices, and the kick node stayed up; 13 devices put the threshold at 0.3 to 0.45 of the final current. A single L 8 output device moved 11% between 0.15 V and 1.2 V, so every NMOS output is a self-cascode unit (2.1 to 2.3%). A band centred on a dead reference run would pass a dead ramp, so the reference run must exceed 50 nA.

**Comparator.** With the NAND latch wired straight to the StrongARM outputs, the bit-dependent NAND load made the comparator hold one decision at ±1 mV. Two equal inverters per side now isolate the latch. With trapezoidal integration and 0.5 to 2 ns steps, 1 mV decisions came out at random in the block bench, so that bench uses gear with reltol 1e-5; an ideal clock source into gate capacitance then stopped gear at a clock edge, fixed by the bench's 100 Ω source impedance.

**Sequencer buffers leaked on vddd.** In power-down at ff_hot and 85 C vddd drew 134 nA: each 1/0.15 µm PFET of seqbuf that sits off leaked 48 nA, against 0.004 nA at L 0.25 µm. The PFETs are now 3/0.35 µm: 0.05 nA, and outb rises into 100 fF in 1.4 ns at ss_cold against 1.7 ns before.

**Power-down was not at its equilibrium.** At ff_hot and 85 C a cold start settled to 133 nA from vdda, 79 nA of it out through vcm, and a macro powered down after running read 82 nA while its held charges still moved. Reading every device's current in the cold start (schematic, zero-volt meters on each pin on vdda and vcm) showed the cause: with the M6 gates at vdda and the M7 gates at vssa, both OTAs' outputs float, and the lvt M6 units still leak about 80 nA into them (int1's 20 units 2.8 nA each, int2's 8 units 2.9 nA each). The outputs rose to about 1.75 V, and the current left through the off switches to vcm: 17.8 nA through each of int1's preset switches, 8.3 nA through int2's, 1.3 to 3.7 nA through the others. Three attempts, each measured at ff_hot and 85 C on the schematic:
- ph1 and ph1d high in power-down, so the switches to vcm that they drive hold their plates at vcm: 83 nA still through vcm, because the outputs still float high.
- the CMFB preset on in power-down as well, the outputs at vcm: 150 nA through vcm, all that M6 leaks.
- ph1 and ph1d high, and the M7 gates joined to both outputs by two enb switches in place of the clamp to vssa: M7 sinks what M6 leaks, and the outputs sit at about 0.37 V, where every switch to vcm is firmly off. Clamps to vdda on the Miller nodes zp and zn, which reach the rest of the OTA only through M8 (off), make the state after running equal the cold one: without them it read 223 nA against 194 nA.

The third is built (clkgen, int1 and int2, both integrators redrawn). With the blocks extracted and merged: vdda 193.0 nA cold and 193.7 nA after running at ff_hot, vcm 0.04 nA; at tt 32.1 and 34.9 nA, vcm 1.1 nA; at ss 5.2 and 13.9 nA, vcm 2.5 nA. vdda rose because M6 now has 1.5 V across it, where it had 0.15 V, which left 6 nA to the 200 nA row. refsw's NOR pull-ups (3/0.15 µm, one of them off with ph2db high) leaked 44 nA; at 0.25 µm long they give ff_hot 147.0 nA cold and 147.7 nA after running, and the plate settling at ss_hot moves from 13.2 to 13.5 ns. Still open: the comparator's SR latch has no defined level with en low. In one study deck at ff_hot the simulator held q and qb both at 0.73 V and drew 45.6 µA from vdda; the benches' runs resolved it every time. This departs from the plan, whose M7 gates sit at vssa: with M7 off, nothing but the switches to vcm can take what M6 leaks.

**Clock generator and sequencer.** Icarus reported time reversal when ngspice stepped back 35 to 85 ps after a d_cosim event at 1 ps precision; the module now uses `timescale 1ns / 1ns`. The en-low current of the clock generator was 569 nA at ff_hot from 0.15 µm PFETs on outputs that sit low in power-down; every PFET is now 0.5 µm long (0.36 nA). The delays came out 1.5 times the table estimate, because the 0.42 µm NFETs carry less than the table device and the slow nodes carry about 12 fF more; `sizing/clkgen.py` now applies both.

**The noise bench found a DC point with c below vssa.** After the power-down switches from c1 and c2 to the outputs went in, the noise bench at tt put ota2's output common mode at -0.98 V and its gain near zero, and at ff_hot both OTAs 55 mV off vcm. Its ideal CMFB (c = ib + 20 (cm - vcm)) had no bounds, so a solution with c at about -37 V turned the switches on and held the outputs there. The ideal loop in the noise and model benches now stays between the rails, as the circuit's does; every noise row holds at the four corners again.

## Layout

**Vias landed on the small MIMs' bottom plates.** The first LVS of int1 shorted o1p, o1n and c1: the via3 array sized for the 15.66 µm unit was also drawn on the CMFB capacitors, where it reached past the top plate. Each capacitor now gets a via array sized to it.

**Off-grid devices broke metal rules.** A gate via1 had 0.005 µm of metal 2 enclosure, and device rows off the grid gave vias 0.145 or 0.155 µm long. The rows are snapped, the gate landing pad is full size, and same-net pins closer than 0.42 µm share one via2. Magic also wants 1.34 µm from a MIM's top plate to unrelated metal 3, where the KLayout deck checks 0.5 µm; the Cs1 bottom-plate lines and plate edges moved.

**Settling on the drawn int1 missed at ss_cold.** The first extraction gave 1.77 µs against 1.33 µs on the schematic without wire loads. About 330 fF a side sat on o1 and f1, 17 fF of it o1p to o1n, with dummies sharing the output plates. Dummies now sit on vssa plates and a vssa band, each side's Cc and single capacitors sit on its own side, and an empty track runs beside the o1 and f1 tracks: 1.65 µs. ota1's sink then went from 2 to 2.4 µA (six M7 units, ten M6 units, M8 14.6 µm to keep gm6·Rz), since the side kicked up by ph2 slews back through M7: 1.22 µs at ss_cold on the extraction.

**The sink row's centroids differed.** The right half of the M7 row was built by swapping p and n nets of the left half, a shifted copy rather than a mirror, so the p and n sink centroids sat 3.2 µm apart. The right half now repeats the left half's nets in reverse order.

**settling_drawn read as not met in int1's configuration.** signoff/int1.toml listed ibias, clkgen, int2, comp and refsw as cells with no layout, so the row counted as met on the schematic only and failed. The configuration now lists int1 alone, and the step bench includes the other blocks' schematic files itself; in the macro's configuration signoff replaces those includes with its own copies of the cells.

**int2's xp and xn stubs overlapped.** In the first draw of int2 the gate pins of the load row and the M6 row sat 0.18 µm apart, and their metal 2 stubs met in the channel between the rows. One dummy M6 unit at the left end of the row moves its gates midway between the loads' gates. The extraction of int2 gives ota2 72.5° (ff_hot) to 74.9° in ph1, against 83.5° to 84.8° on the schematic without wire loads.

**The comparator's first layouts decided every -1 mV input as positive.** Both passed DRC and LVS. In the first, mirrored nets had different neighbours: clk coupled 0.82 fF to oa and 1.31 fF to ob, and the clock edge kicked ob 22 mV above oa. In the second, xa and xb ran over four channels (13.9 and 14.6 fF), which also slowed the decision. The StrongARM's NMOS devices now form one row facing its PMOS row across one channel, the input pair is a mirrored pair with dummies (a quad would take xa across the axis), and nets that cross the axis sit between vssa shield tracks: xa and xb carry 4.96 fF each, oa and ob 14.63 and 14.62 fF.

**The comparator's 1 mV bench decided at random at reltol 1e-3.** A node near 0.9 V converges to about 1 mV at that tolerance, the size of the input, and two schematic runs at ss_cold that differed only in their saved vectors each decided one bit wrongly. The comparator's bench runs at trtol 1, as the macro's records do, and reltol 1e-4.

**A 4 ns comparator pulse left 0.7 ns of margin at ss_cold.** At 1 mV the StrongARM regenerates 3.3 ns after phc rises at ss_cold, and the pulse from a 0.42/2 PFET lasted 4.1 ns there; at 0.2 mV the decision came after the reset and the bit never changed. The delay device is now 0.42/4: the pulse lasts 5.6 ns (ff_hot) to 10.0 ns (ss_hot), still well inside the 15.9 to 34 ns from the fall of ph2d to the rise of ph1, and 61 cycles of the density deck at tt and at ss_hot decided every bit right.

**refsw's plate lines met at the axis, and on coupled to cross.** The d2p and d2n lines first shared one track and ended 0.1 µm apart; the halves now sit 1.2 µm apart. on and cross, which switch against each other, coupled 8.35 fF through risers side by side up the cell; the vssa and ph2db risers now sit on the axis with on and cross mirrored outside them, and other nets run between them in the channels: 2.4 fF.

**ibias's resistor had no drawn cell to copy.** The kit's drawn library for sky130A holds no res_high_po cell, so the segment was drawn from Magic's own generator in the kit's scripts: poly, 66/13 over the body, RPM 86/20, psdm, npc, and a 0.19 × 2.0 µm contact in each 2.08 µm head. Magic names the 0.35 µm body res_high_po_0p35, which the kit's models define as res_high_po at w 0.35 (17.88 kΩ at tt), and LVS matches it. The first dummy segments left LVS three nets too many and an m1.2 error: their metal-1 run to the ring started 0.03 µm outside the head's metal 1. It now starts inside the head.

**ibias's top devices broke the latch-up rule.** The middle of each 20 µm top device of the NMOS stacks lay more than 15 µm from a p tap (LU.2). P-tap strips now cross the NMOS ring above the bottom and the top stack rows. On the extraction, start-up after en at tt takes 3.46 µs against 2.47 µs on the schematic: ibias's wiring adds 918 fF.

**clkgen's signal tracks came too close to the MIM plates.** Both checks (KLayout m3.3cd, Magic met3.3c/3.3d) found a track 0.36 µm from a bottom plate wider than 3 µm, which needs 0.4 µm: the plates join vssa's track in the lowest channel and so count as wide metal 3. vssa is now the lowest track there, with an empty slot above it.

**clkgen's gaps move with its wiring.** Spreading the pads over the drivers (5.9 µm pitch) lengthened ph2d's wire to the phc and free1 logic on the axis, and at ff_hot the gap from phc falling to ph1 rising fell from 14.6 to 12.7 ns; the pads went back to a 3.6 µm pitch near the axis. Packing the channels (67 to 50 µm of height) moved the same gap from 15.2 to 14.6 ns. The phase_gap row is therefore judged on the extraction. The extracted gap at ff_hot, 14.6 ns, is below the plan's 16 ns before ph1 and above the row's 10 ns.

**seqbuf needed its own device reader.** drawing.read_devices refuses an NMOS body other than vssa and a PMOS body other than vdda, and seqbuf sits on vddd and vssd; layout/seqbuf.py reads its four devices itself. Its cell carries 81/53 over its whole area, so that Magic gives the substrate under its NMOS to vssd in every copy. The marker moves only the NMOS bodies: the wells' and wires' capacitance still goes to Magic's global substrate, which is vssa's in the core, and the KLayout deck has no rule on the layer.

**The core found no room for a via stack on int1's ports.** core.py first took the narrowest metal 3 under each port label, which was a via landing, and then found int1's OTA tracks crossed by metal-4 risers about every micrometre, with no 2 µm gap for a metal-4 pad. It now takes the widest metal 3 under the label and, where the track has no room, extends the track on metal 3 to the nearest free metal-5 column, as far as the next shape of another net allows. The first DRC found two via3 errors: a via at a track's very end stuck out of it (via3.4), and a pad beside one of comp's own risers put two vias side by side (via3.1). Every landing now gets its own metal 3 under the via, and no pad comes within 0.3 µm of a block's metal 4.

## Model

**The first GBW read the feedforward of Ci.** With each OTA placed as in ph2 (Cs from the drive, Ci across) and the gain taken as v(o)/v(s), the capacitive path through Ci1 kept |v(o)/v(s)| above 1 up to 13 MHz against the 2.6 MHz of the noise bench's open loop. The gain and GBW now come from a separate open loop with its ph2 load to ground, a 1 F input capacitor and a 1 GΩ tie from output to input, which is the resistive DC loop that gives the DC gain at 0.1 Hz.

**The first slew rate read the kick.** The drive's 2 ns edge reaches the output through Cs and Ci at once, and the steepest slope of the step response was that edge: 47 V/µs differential for ota1. The read now starts 20 ns after each step, which gives 9.8 V/µs at tt, the recovery from the kick through the M7 sink.

**A tail of one unit did not move the model.** ota1's tail drawn with one unit instead of six cut its GBW from 2.7 to 0.55 MHz, and the model still read 80.4 dB against 82.0 dB at tt, because incomplete linear settling only scales an integrator's gain, which a 1-bit loop absorbs, and the slew rate that the bench reads stayed at 4.1 V/µs. The circuit fault is Cs2b drawn by halving the sides of Cs2a's unit, a quarter of Cs2a's area: b1·a2/b2 doubles, and the model reads 54.3 dB at ss_cold.

**Leakage is too small to see in one run.** At an OTA gain of 100 the predicted in-band noise rise is 0.86 dB, less than the ±1 dB that one run of a 1-bit loop scatters by, so the test reads 62 to 250 Hz, where the leak adds about 7 dB, summed over 8 seeds. A 1 µV dither set a white floor in the lowest bins; 1 nV does not.

## Logic

**Icarus rejected the bench's tables.** Icarus 13 refuses unpacked array localparams, and Icarus 12 (also on this machine, at /usr/bin) refuses fixed-size arrays with '{} initialisers. The bench's phase and glitch tables are dynamic arrays with initialisers, which both versions compile.

**The flow's first routing pass left violations.** The detailed router's first pass on the sequencer ended with 4 DRC violations; its second pass cleared them, and the flow reports 0. The router warns on every via layer that LEF58_ENCLOSURE without a cut class is not supported.
