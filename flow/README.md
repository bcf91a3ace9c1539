# Sequencer flow

You take module seq (the wake-up sequencer in rtl/seq.sv) through the stock OpenROAD-flow-scripts in `$FLOW_HOME` for sky130hd with one command. The flow reads the SystemVerilog through Yosys's built-in read_slang, places the block in a fixed 60 × 60 µm die, builds the clock tree, routes, and extracts. It repairs and times two corners that bound the logic rail vddd (1.7 to 1.9 V, -40 to 85 C); seq_cosim, the co-simulation wrapper, stays out.

| Corner | Liberty | Why |
|---|---|---|
| slow | ss, 1.60 V, -40 C | Nearest ss supply below 1.7 V; cold is slower than hot at 1.60 V |
| fast | ff, 1.95 V, -40 C | Nearest ff supply above 1.9 V; registers' clock to Q is fastest cold |

## Ports and constraints

| Port | Direction | Constraint (seq.sdc) |
|---|---|---|
| clk | in | 256 kHz (3906.25 ns), propagated after the tree |
| bit_in | in | From the comparator's latch, 0 to 200 ns after the rising edge; sampled on the falling edge |
| en | in | Asynchronous: release bounded to half a period, without clock latency; hold (removal) false |
| rst, valid, dout | out | 5 fF (a seqbuf inverter and wire), 0 to 200 ns before the next rising edge |

Every cell and net is derated by 5%, early and late. Inputs are driven by sky130_fd_sc_hd__inv_2.

## Running it

    bash flow/run.sh

| Setting | Where the flow writes |
|---|---|
| `SIGNOFF_DIR` set (signoff's command bench) | `$SIGNOFF_DIR` |
| otherwise | build/flow |

The script clears the design's earlier run there, runs the flow's synth, floorplan, place, cts, route and finish targets on one thread, and prints each step as it starts. flow.log holds the flow's output. At the end it prints:

| Figure | Read from |
|---|---|
| violations | drc_violations + antenna_violations + unrouted_nets |
| drc_violations | the detailed router's metrics (final count, not an iteration's) |
| antenna_violations | the detailed route step's check_antennas metrics, violating nets |
| unrouted_nets | signal nets with two pins or more and no wire in the final database (figures.tcl) |
| setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns | OpenSTA's worst slack by corner in the flow's final session, with the SDC's derates and the extracted parasitics (figures.tcl) |
| area_um2 | core area of the routed block |
| cell_area_um2 | standard-cell area, fill excluded |

A missing report, an unreadable number or a failed step ends the script non-zero with the reason on stderr, and no figure is printed. tests/test_flow_report.py tests the reader.

## Results

One run of `SIGNOFF_DIR=/tmp/flow/run bash flow/run.sh` on this machine took 81 s wall and 82 s CPU on one thread.

| Figure | Value |
|---|---|
| violations (DRC, antenna, unrouted) | 0 (0, 0, 0) |
| setup_slack_slow_ns | 1751.2 |
| hold_slack_slow_ns | 0.687 |
| setup_slack_fast_ns | 1752.6 |
| hold_slack_fast_ns | 0.203 |
| area_um2 (core) | 2432.3 |
| cell_area_um2 | 561.8 |

The worst setup path runs from dout's register, clocked on the falling edge, to the dout port with its 200 ns budget before the next rising edge; the worst hold path is the synchroniser's second flip-flop at the fast corner.

## Not done

- One extraction (the flow's nominal RC rules) serves both corners; the slow corner is not timed with maximum RC nor the fast with minimum.
- The sky130hd trap where conb_1 beside some cells breaks npc.2 is not handled: the flow's DRC does not check that rule, and the GDS is not checked by Magic here.
