# Sequencer timing constraints

# Create the 256 kHz clock
set period 3906.25
create_clock -name clk -period $period [get_ports clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive inputs from a small inverter
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk en bit_in}]

# Budget bit_in from the rising edge
# The comparator decides as ph1 rises with clk and its latch holds the bit
# through ph2; dout samples it on the falling edge, 1953 ns later.
set_input_delay -clock clk -max 200.0 [get_ports bit_in]
set_input_delay -clock clk -min 0.0 [get_ports bit_in]

# Bound en's release instead of recovery and removal
# en is asynchronous to clk: it clears every register at once, and its release
# passes the two-flop synchroniser before any other register may change. So the
# release is bounded to half a period (dout's register runs on the falling edge)
# with no clock latency, and hold (removal) on en is false.
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# Load outputs with a seqbuf inverter in the core
# Its gates (nfet 0.42/0.15, pfet 3/0.35) are about 11 fF; 15 fF allows for the wire to the core's pin.
set_load 0.015 [get_ports {rst valid dout}]

# Budget outputs to the next rising edge
set_output_delay -clock clk -max 200.0 [get_ports {rst valid dout}]
set_output_delay -clock clk -min 0.0 [get_ports {rst valid dout}]
