Design review
=============

The plan was reviewed twice before design was finished: once before design, and once more by reading the plan and the specification after the first cut had begun. The landed first cut was then reviewed with its netlists, benches and figures, and so was the finished specification, together with the plan for drawing the remaining blocks. The drawn signal path was then reviewed with its run time, its power-down state and its crossings. Each row gives the failing case, its severity, the fix taken and what covers it in this project. Severity is *blocking* where the case would have failed a row, *risk* where it would have put a row at risk, and *minor* otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 1
     - A CMFB on the first-stage loads is positive feedback through the PMOS second stage, and the outputs latch to a rail.
     - blocking
     - The SC CMFB drives the M7 sinks; diode and cross-coupled loads hold the first-stage CM at V_A.
     - cm1_overshoot, cm2_overshoot (cmstep); the loop-gain bench's CM check
   * - 2
     - With pfet_01v8 the replica stack needs the M8 gate below vssa, so Rz reaches megaohms.
     - blocking
     - M6, M11, M10 and M8 are pfet_01v8_lvt, with M8 and M10 in the replica's well.
     - replica bench (M8 gate 0.40 V above vssa at ss_cold); pm rows
   * - 3
     - With switches held, the summing and CMFB nodes see only capacitors, so the loop-gain bench has no DC point.
     - blocking
     - int1 and int2 bring out s and c; the bench ties them through 10 MΩ (1 TΩ let leakage set the point) and checks the output CM within 10 mV first.
     - loopgain prints cm1_error and cm2_error for each phase
   * - 4
     - The last exit from ±20 mV is always the last cycle, so a 50 µs record passes any circuit.
     - blocking
     - Wake-up is the latest of rst falling, the cycle-averaged bias, the CM at each ph1 end, and the differential while rst is high.
     - wake_up (wakeup bench, ``tests/test_wakeup.py``)
   * - 5
     - Floating M6 gates in power-down conduct 3.7 µA from vdda into vcm through the CMFB preset.
     - blocking
     - First-stage outputs are clamped to vdda with en low; the preset is rst AND en; the bench powers down a running macro and starts cold.
     - powerdown_current
   * - 6
     - The density window ran past the end of a 228-cycle run.
     - blocking
     - The density and model runs are 231 cycles long (240 at first, trimmed to the window); the window starts at the measured rise of valid.
     - ones_density (``tests/test_bitstream.py``); model_agreement, whose model bench counts the clock edges from rst falling to valid rising and releases the model there (``tests/test_amplifier.py``)
   * - 7
     - An edge-triggered start-up kick fires at 0 V on a slow ramp.
     - blocking
     - Level-sensitive start-up while en is high and the core current is below about half.
     - startup, and the planted fault ``kick_on_enable_bar``
   * - 8
     - A 1 µs en glitch leaves valid high over a collapsed bias.
     - minor
     - en low clears the synchroniser and counters at once.
     - the wakeup bench fails if valid stays high through its 1 µs glitch; logic_failures (``rtl/seq_tb.sv`` glitches en low for 1 ns to 2 cycles at many phases) and the planted fault ``seq_discard_off_by_one``
   * - 9
     - The settling budget left out the ph2 kick; about 2.3 µs at ss_cold.
     - blocking
     - ota1's second stage is 2 µA per side, sink-favoured.
     - settling (1.04 µs at ss_cold, schematic)
   * - 10
     - OTA noise referred with 1/β made the model read about 74 dB.
     - risk
     - Noise gain (Cs1 + Cp)/Cs1 at the summing node.
     - sndr and sndr_stretch: the model takes each OTA's noise from the noise deck, already multiplied by (Cs1 + Cp)/Cs1, at int1's input (``tests/test_model.py``)
   * - 11
     - The sine run alone would use the CI budget.
     - blocking
     - Time per point measured; 2048 cycles; no fault aimed at main_tt.
     - main_tt; the run time is stated in the datasheet
   * - 12
     - One fixed Rz cannot sit on the output pole in both phases.
     - minor
     - A MIM capacitor switched onto each output in ph1 evens the load (0.3 pF in int1, 0.45 pF in int2).
     - pm rows in both phases; zero_pole1_ph1 to zero_pole2_ph2 (noise bench) hold zero/pole within 0.8 to 1.25

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 1
     - With en high while the supplies ramp, the sequencer powers up in an arbitrary state and may skip reset and discard.
     - risk
     - The datasheet requires en low until vdda and vddd are in range. The reference keeps its own ramp test with en high.
     - startup; logic_reset_unknowns (``rtl/seq_reset_tb.sv`` starts with every register unknown and counts unknown outputs from the first en low)
   * - 2
     - The startup figure reads 0 when the reference never starts.
     - blocking
     - The band is centred on a known-started run at the same corner, the figure is the last entry into it, and the bench fails outside the band at the end or below 50 nA.
     - startup, with the planted fault ``kick_on_enable_bar``, which leaves the reference dead at ss_cold (``tests/test_startup.py``)
   * - 3
     - The differential check while rst is high cannot move the maximum, so an unreset Ci2 passes.
     - blocking
     - Both differential outputs are sampled at the last phase end before rst falls, and the bench fails beyond ±20 mV.
     - wake_up (``test_output_unreset_at_release_fails``)
   * - 4
     - At 2048 cycles a Blackman-Harris window hides the whole band under the tone and DC.
     - blocking
     - The tone is at 250 Hz (bin 2); a fitted DC and sine are subtracted before the window, and every residual bin to 1 kHz counts.
     - main_tt (``tests/test_spectrum.py``)
   * - 5
     - The zero sits on the output pole in ph2 only.
     - risk
     - The ph1 load is evened with a switched MIM capacitor, as in row 12 above.
     - pm rows; zero_pole1_ph1 to zero_pole2_ph2 (noise bench, ``tests/test_noise.py``)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 13
     - ota1's noise at tt (flicker 16.7 µV, folded thermal 14 µV) leaves about 78 dB with quantization and kT/C, short of the stretch row.
     - risk
     - Cc is three 0.5 pF units a side (1.5 pF), the tail, pair and loads are 1.5 times the first cut's units to keep GBW, and the pair has 12 µm² a side: 7.8 µV thermal and 10.5 µV flicker at tt. ota1 is not chopped.
     - ota1_thermal, ota1_flicker (noise bench, worst corner plus 10%, ``tests/test_noise.py``); sndr_stretch (model, met at every corner)
   * - 14
     - Longer loads drag M6 and M11 along and lower the 1/(Rz·C1) pole.
     - risk
     - Loads, M6 and M11 stay at L 1; the loads grew in width at the first cut's density.
     - pm rows; the noise bench prints M6's current (ota1_i6_ua) at every corner
   * - 15
     - The drawn int1 voids the @m probes of loopgain.sp and replica.sp.
     - blocking
     - loopgain reads terminals only. The replica bench is gone: the noise bench places ota1 and ota2 from their own files and prints gm6·Rz, the M8 gate, V_A, the pole and the zero.
     - pm rows on the extracted int1; replica1_headroom, replica2_headroom, zero_pole rows
   * - 16
     - CI outgrows a 2-core machine: 160 to 260 CPU-minutes with the model and the extracted int1.
     - blocking
     - The clock generator switches in three groups an edge (48 transistors, from 78), and every whole-macro record is trimmed to its figure: sine 40 minutes on one core (from 57 on the same extracted int1), density 4.6 minutes. The sine run stays over the plan's 20 minutes and is listed as pending.
     - .ci/run prints its wall time and the CPU-minutes of make test
   * - 17
     - The three 10 MΩ ties set c1 with gain 2/3, so the bench read 1.5 times the circuit's CM error.
     - risk
     - One 10 MΩ tie from c1 to vbias + vocm - vcm.
     - cm1_error and cm2_error printed by loopgain in each phase
   * - 18
     - A loose step makes the comparator decide against the sign of v2.
     - risk
     - Step control stays at trtol 1. The comparator fires on a short pulse after ph2 falls, so it is back in reset before the step grows, and every decision of the sine, density and power runs is checked against v2.
     - decisions_density, latch_density, decisions_sine, latch_sine, decisions_power, latch_power (max 0; ``tests/test_decisions.py``)
   * - 19
     - wake_up read 44.55 µs at ff_hot, 11% under the limit.
     - minor
     - The CM after release sat 33 mV from the preset in int2 (switch charge on a 25 fF CMFB capacitor, now 53 fF), and rst itself fell up to 43 µs after en. The sequencer now holds rst for 6 cycles (rst 8 to 9 cycles after en).
     - wake_up (36.7 µs at ff_hot on the schematic)
   * - 20
     - The loop-gain ties hide each OTA's DC gain.
     - minor
     - The model bench opens each OTA with a 1 GΩ tie from output to input and a 1 F input capacitor, loaded as in ph2, and reads A0 at 0.1 Hz (56 to 59 dB over the corners).
     - sndr, through the model's leakage (``tests/test_model.py``, a gain of 100 against the leaky NTF)
   * - 21
     - main_tt is a coarse figure at 2048 cycles.
     - minor
     - The datasheet states the spread of an ideal loop over the tone's start phase (``make spread``: 79.9 to 91.8 dB over 32 phases). Measuring that spread found a fault in the sine measurement, now fixed: an unweighted DC fit left the loop's start and end states in bins 1 to 3.
     - main_tt (``tests/test_spectrum.py`` holds an ideal loop above 78 dB at 16 start phases); sndr, over 2^16 samples of the model
   * - 22
     - Single large MIMs in the schematic don't match a unit array in LVS.
     - minor
     - Cs1 is two and Ci1 eight 0.5 pF units a side, and Cc three, in both the schematic and the layout.
     - lvs of int1 (signoff/int1.toml)

Review of the finished specification
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 23
     - The step bench judged settling against the value at the end of ph2, so a slow tail shrank its own error: a single pole of τ = 0.26 µs read 1.67 µs against the 1.80 µs it takes.
     - risk
     - The step deck holds its first ph2 after release for 9.9 µs and takes the final value from the end of that hold; time still runs from the rise of ph2. settle.py fails on a phase shorter than 5 µs.
     - settling, settling_drawn (``tests/test_settle.py``: τ = 0.26 µs reads 1.80 µs on a held phase, 1.67 µs on a 1.93 µs one)
   * - 24
     - The comparator fired while ph2d was high, so new bits reached closed DAC switches, and both switch sets of a side conducted for 10.3 ns in 61 cycles at tt.
     - risk
     - phc is a pulse of about 4 ns from the fall of ph2d (11 to 29 ns before ph1 rises). refsw's NMOS gates are NORs that each take the other set's gate, and its PMOS gates are their inverses, so the decode breaks before it makes. The power run prints the charge each reference supplies a cycle.
     - dac_overlap_density, _agreement, _wakeup, _cmstep, _powerdown, _power and _sine (max 0 ns; ``tests/test_overlap.py``); refp_charge_fc and refn_charge_fc printed by power
   * - 25
     - A looser step decides wrongly at clock edges that transistors make: xtrtol 2 cost two decisions and 12 dB over a whole sine record.
     - risk
     - Every record stays at the trtol of 1 that XSPICE sets. Moving the comparator's pulse met the same hazard again: held until ph1, the StrongARM flipped in the long steps before ph1 in 8 of 61 cycles, so the pulse ends 4 ns after it starts.
     - decisions_* and latch_* rows in every whole-macro run, the agreement run included
   * - 26
     - clk and en came straight from voltage sources, and the block benches drove switch gates from ideal sources.
     - minor
     - Every bench drives clk and en through 1 kΩ, the OTA decks (noise, model) their held en and enb too, and step.sp, loopgain.sp and offset.sp drive bit, rst and the held phases through 1 kΩ.
     - every bench deck
   * - 27
     - Power-down reported the analog rail alone; vddd drew 134 nA from seqbuf's 0.15 µm PFETs, and 79 nA was pushed into vcm after a cold start.
     - minor
     - The powerdown bench prints the current of vddd, vcm, refp, refn, inp and inn in both states. seqbuf's PFETs are 3/0.35 µm: vddd 0.05 nA at ff_hot.
     - powerdown_vddd (≤ 10 nA at 85 C); the datasheet lists every pin's current
   * - 28
     - cmstep accepted any response of 1 mV or more to the 50 mV step.
     - minor
     - The outputs' common mode must follow the step within the bench's stated 15% before the overshoot is read. The input and references keep their 0.9 V common mode, so the outputs follow by 90 to 96%; 8 cycles are averaged on each side of the step.
     - cm1_overshoot, cm2_overshoot (``tests/test_cmstep.py``)
   * - 29
     - Active power is 21.5 µW at tt, 40% over the specification's 15 µW.
     - minor
     - Not yet taken: a class-AB output in ota1 comes after every block is drawn, and int1 is then redrawn.
     - active_power (≤ 30 µW, met); listed in signoff/pending
   * - 30
     - A fault in a drawn block's schematic no longer reaches the extraction that the benches simulate.
     - blocking
     - cs2b_sides_halved patches design/int2.spice, from which layout/int2.py draws Cs2b, and kick_on_enable_bar patches design/ibias.spice, from which layout/ibias.py draws; both rebuild the layouts and the merged extractions with make layout extract.
     - the faults themselves (sndr catches cs2b_sides_halved with int2 drawn, startup catches kick_on_enable_bar with ibias drawn)
   * - 31
     - The wake-up bench reads the bias through a device probe inside ibias, which a drawn ibias voids.
     - blocking
     - The wake-up bench reads v(ib1), the net between ibias and int1, averaged over each cycle, with the ±5% band in current turned into volts through the gm/ID of a copy of ota1's bias diode at 0.4 µA in the bench.
     - wake_up on the extracted leaves; wake_up_drawn on the core's flat extraction (``tests/test_wakeup.py``)
   * - 32
     - The core cannot pass LVS as planned: vssa and vssd share the substrate, and the top holds XSPICE elements and ideal wire loads.
     - blocking
     - design/core.spice holds every analog block and the logic buffers with no XSPICE or ideal element, and design/seq.spice only the bridges and d_cosim. seqbuf's cell carries 81/53 over its area, so vssd keeps its own net in every copy, and the core keeps parasitics "c".
     - lvs of the core (signoff/core.toml); the fault core_v1_crossed, which the core's extraction in make extract refuses
   * - 33
     - The CPU budget did not close with every block drawn, because the model's fault reran four transistor records.
     - blocking
     - The agreement bench runs the transistor record and the model's ones density; the model bench runs only the OTA decks, a clock deck for ph2's width, and the loop model, so cs2b_sides_halved reruns seconds a corner. The sine run is listed first, and the configurations run side by side.
     - .ci/run prints its wall time and CPU-minutes
   * - 34
     - The chop mode as first written swapped the reference too, which puts the loop's poles at ±1.41.
     - blocking
     - Not yet taken: the chop mode swaps the input only and exchanges the sides of Ci1 and Ci2; it comes after the core.
     - the chop mode's rows, when it is built

Review of the drawn signal path
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 35
     - CI took 110 of its 120 minutes: signoff starts a configuration's runs in the order of its rows, which put the sine record behind 34 runs, and make test worked round that with 40 slots, nice and a watcher that reniced the record, while four agreement records ran beside nine density records.
     - blocking
     - main_tt is the first row of the locked limits and the density rows follow it. make test runs signoff with its default cores and no slots, priorities or watchers: iglarn.toml in the background and the block configurations one after another beside it, all at one priority (they ran at nice 10 for a time, which was a priority too). The density bench carries the model's agreement, and the agreement bench and its rows are gone.
     - .ci/run's printed wall time per configuration, whole wall time and CPU-minutes; the budget in the design notes
   * - 36
     - Power-down was not at its equilibrium: a cold start at ff_hot and 85 C drew 133 nA from vdda, 79 nA of it out through vcm, and the figure after running was read while charges still moved.
     - risk
     - ph1 and ph1d stay high in power-down, so the switches to vcm hold their plates there; the M7 gates join both outputs, so the sinks take what the lvt M6 units leak and the outputs sit below every switch to vcm; zp and zn are clamped to vdda; refsw's NOR pull-ups, which leaked 44 nA, are 0.25 µm long. The plan's M7 gates at vssa left M6's leakage no path but vcm (design notes, Blocks).
     - powerdown_current (147.7 nA at ff_hot, cold and running within 1 nA); powerdown_vcm, a row of the project's own (≤ 10 nA in both states, 2.5 nA at worst)
   * - 37
     - The crossings predated the comparator's move after ph2d and refsw's break-before-make decode, and the comparator's and the DAC's own benches had never run at the crossings.
     - minor
     - The comp and refsw benches and the density record run at ff 1.7 V 85 C, ss 1.9 V -40 C and tt with low and high passives, through crossings/comp.toml, crossings/refsw.toml and crossings/iglarn.toml.
     - doc/crossings.md
   * - 38
     - The run time's causes were half stated: the pending list gave the slower machine and left out that the drawn blocks made a cycle 21% dearer (401 s against 331 s for the density run on one machine).
     - minor
     - The pending list, the datasheet and the design notes state both causes and the cost of a cycle measured on the machine that ran CI.
     - signoff/pending; datasheet, Run time; design notes, Run time
   * - 39
     - The budget counted only the records, and the faults, which signoff runs after every other check, added their minutes after the sine record.
     - risk
     - The budget is counted from the final CI run with a line for every configuration and fault. The density bench runs the model at the corners only; the model bench lists only ibias, int1, int2 and clkgen, the cells that it reads.
     - .ci/run's printed figures; the budget in the design notes
   * - 40
     - Each finger and dummy of an extraction is a device, so every drawn block adds to a cycle; clamping the power-down nodes to a rail would put a rail across every switch to vcm.
     - risk
     - make extract merges identical parallel transistors into one instance with m and mult equal to the count, keeping each geometry, and drops dummies with all terminals on one net; it merges parallel MIM units the same way (m and mf) and drops dummy units with both plates on one net, and merges the core's flat extraction too. signoff's extracted key points the macro's benches and the core's wake-up row at the merged netlists, and the model counts each MIM instance's m. Power-down holds the plates at vcm through the switches that reach it (finding 36).
     - CPU of a 40-cycle window before and after (design notes, Run time: 21% less); settling at four corners and the density run at tt with and without the merge
   * - 41
     - With iglarn.spice as the core plus the sequencer, the wake-up deck's probes of the DAC gates would not reach their nets in the core's flat extraction.
     - blocking
     - benches/stimulus.spice places the core itself as xdut and the sequencer beside it, so one stimulus serves signoff/iglarn.toml, where the leaves are extracted, and signoff/core.toml, where the core is one flat extraction. The core's wake-up deck runs one wake-up and its first running cycles, so that its row takes under a minute a corner.
     - wake_up_drawn, decisions_wake_up_drawn and latch_wake_up_drawn on the core's flat extraction
   * - 42
     - powerdown_vddd counts seqbuf alone: the co-simulated sequencer has no leakage.
     - minor
     - The datasheet states the sequencer's leakage from the kit's Liberty at its fast corner, summed over the cells of its flow netlist.
     - datasheet, Power-down currents
