# Sequencer flow configuration

# The flow includes this file from $(FLOW_HOME); every path counts from here
FLOW_DIRECTORY := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIRECTORY)/../rtl/seq.sv
export SDC_FILE      = $(FLOW_DIRECTORY)/seq.sdc

# Read SystemVerilog through Yosys's built-in read_slang; --top seq leaves seq_cosim out
export SYNTH_HDL_FRONTEND = slang

# Fix the floorplan: the grid's met4 and met5 straps repeat every 27 um
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55

# Bound vddd (1.7 to 1.9 V, -40 to 85 C) with the kit's nearest libraries outside it.
# Slow: ss at 1.60 V, -40 C. ss_n40C_1v76 lies inside the range, so 1.60 V is the
# nearest below it. At 1.60 V the cells are slower cold than hot (rise delay at small
# slew and mid load: dfrtp_1 0.753 ns at -40 C, 0.728 ns at 100 C; inv_1 0.177, 0.150 ns).
# Fast: ff at 1.95 V, -40 C. At 1.95 V the registers' clock to Q, which sets the hold
# paths here, is fastest cold (dfrtp_1 0.230 ns at -40 C, 0.243 ns at 100 C), while
# inv_1 is 8% faster hot (0.057 against 0.061 ns).
LIBERTY_DIRECTORY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIRECTORY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIRECTORY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 0.1 ns, not to zero
export HOLD_SLACK_MARGIN = 0.1

# Keep fixed seeds and one thread
export NUM_CORES = 1
export OR_SEED   = 1

# Write the per-corner slacks and unrouted nets after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIRECTORY)/figures.tcl
