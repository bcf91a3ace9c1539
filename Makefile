# Iglarn build and checks

SHELL := bash
PYTHON ?= python3
CONFIG := signoff/iglarn.toml
CORNER ?= tt

.PHONY: all rtl tables sine test signoff clean layout layout-plot spread flow logic plots datasheet-plots extract cycles
.PHONY: $(DRAWN:%=layout-%)

# Run the sine and model benches at tt and plot both spectra
all: sine

rtl: build/rtl/seq.vvp

build/rtl/seq.vvp: rtl/seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -s seq_cosim -o $@ $<

# Draw every drawn block, then the core from them, with its LEF; the scripts are quick, so they always run
DRAWN := ibias int1 int2 comp refsw clkgen seqbuf

layout: $(DRAWN:%=layout-%)
	$(PYTHON) layout/core.py --out build/gds/core.gds --lef build/lef/core.lef

$(DRAWN:%=layout-%): layout-%:
	$(PYTHON) layout/$*.py --out build/gds/$*.gds

# Plot each drawn block and the core for the documents
layout-plot: layout
	for block in $(DRAWN) core; do $(PYTHON) layout/plot.py build/gds/$$block.gds doc/$${block}_layout.png || exit 1; done

tables:
	$(PYTHON) sizing/characterize.py

sine: rtl extract
	signoff sim $(CONFIG) sine --corner $(CORNER) --out build/sine
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model
	$(PYTHON) benches/post/plot_spectrum.py build/sine/spec/sine/$(CORNER) doc/spectrum_$(CORNER).png build/model/spec/model/$(CORNER)

# Extract each drawn block through its own configuration, whose netlist is Magic's, and merge its
# identical parallel transistors and capacitor units for the benches; then the core, flat, into
# build/extracted/core.spice, merged the same way
extract: layout
	for block in $(DRAWN); do \
	  signoff extract signoff/$$block.toml $$block && \
	  $(PYTHON) layout/merge.py build/extracted/$$block.spice build/merged/$$block.spice || exit 1; \
	done
	signoff extract signoff/core.toml core -D merged=
	$(PYTHON) layout/merge.py build/extracted/core.spice build/merged/core.spice

# Run the measurement tests, then every configuration in signoff/ whole
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))
BLOCKS := $(filter-out $(CONFIG),$(CONFIGS))

# Each configuration runs with signoff's default cores: signoff/iglarn.toml in the background, and
# the block configurations, which take minutes, one after another beside it. Each line is tagged
# with its configuration's name, and each verdict is printed again at the end with its wall time.
test: rtl layout extract
	$(PYTHON) -m pytest -q tests
	mkdir -p build/logs
	run() { \
	  name=$$(basename $$1 .toml); echo "make: signoff run $$1"; \
	  set -o pipefail; started=$$(date +%s); \
	  signoff run $$1 2>&1 | tee build/logs/$$name.log | sed -u "s/^/[$$name] /"; \
	  echo $$? > build/logs/$$name.status; echo $$(( $$(date +%s) - started )) > build/logs/$$name.seconds; \
	}; \
	run $(CONFIG) & main=$$!; \
	for config in $(BLOCKS); do run $$config; done; \
	wait $$main
	status=0; for config in $(CONFIG) $(BLOCKS); do \
	  name=$$(basename $$config .toml); seconds=$$(cat build/logs/$$name.seconds); \
	  echo "make: $$config: $$(tail -n 1 build/logs/$$name.log) (exit $$(cat build/logs/$$name.status)), $$(( seconds / 60 )) min $$(( seconds % 60 )) s of wall time"; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# Time the 40-cycle window of the density deck at tt, alone, outside CI
cycles: rtl extract
	signoff sim benches/cycles.toml cycles --corner tt --out build/cycles
	grep -E "^(Total analysis time|Transient (iterations|timepoints)|Transient time|Load time|Matrix|Total elapsed)" build/cycles/spec/cycles/tt/run.log

# Take the sequencer through the stock OpenROAD flow for sky130hd
flow:
	bash flow/run.sh

# Run the sequencer's Icarus benches
logic:
	$(PYTHON) rtl/logic_bench.py

# Run the loopgain, step and wakeup benches at one corner and plot them for the datasheet
plots: rtl extract
	signoff sim $(CONFIG) loopgain --corner $(CORNER) --out build/plots/loopgain
	signoff sim $(CONFIG) step --corner $(CORNER) --out build/plots/step
	signoff sim $(CONFIG) wakeup --corner $(CORNER) --out build/plots/wakeup
	$(PYTHON) benches/post/plot_benches.py loopgain build/plots/loopgain/spec/loopgain/$(CORNER) doc/loopgain_$(CORNER).png
	$(PYTHON) benches/post/plot_benches.py step build/plots/step/spec/step/$(CORNER) doc/step_$(CORNER).png
	$(PYTHON) benches/post/plot_benches.py wakeup build/plots/wakeup/spec/wakeup/$(CORNER) doc/wakeup_$(CORNER).png

# Plot the datasheet's curves from the run folders that make test leaves
RUNS := build/signoff/iglarn/spec
datasheet-plots:
	$(PYTHON) benches/post/plot_spectrum.py $(RUNS)/sine/$(CORNER) doc/spectrum_$(CORNER).png $(RUNS)/model/$(CORNER)
	$(PYTHON) benches/post/plot_benches.py loopgain $(RUNS)/loopgain/$(CORNER) doc/loopgain_$(CORNER).png
	$(PYTHON) benches/post/plot_benches.py step $(RUNS)/step/$(CORNER) doc/step_$(CORNER).png
	$(PYTHON) benches/post/plot_benches.py wakeup $(RUNS)/wakeup/$(CORNER) doc/wakeup_$(CORNER).png

# Print the spread of the sine figure for an ideal loop over the tone's start phase
spread:
	$(PYTHON) benches/post/spread.py

# Run each block's shortest bench and the density record once at the crossing corners, outside CI
.PHONY: crossings
crossings: rtl extract
	$(PYTHON) crossings/report.py

clean:
	rm -rf build
