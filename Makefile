# Iglarn build and checks

SHELL := bash
PYTHON ?= python3
CONFIG := signoff/iglarn.toml
CORNER ?= tt

.PHONY: all rtl tables sine test signoff clean layout layout-plot spread flow logic plots datasheet-plots
.PHONY: $(DRAWN:%=layout-%)

# Run the sine and model benches at tt and plot both spectra
all: sine

rtl: build/rtl/seq.vvp

build/rtl/seq.vvp: rtl/seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -s seq_cosim -o $@ $<

# Draw every drawn block; the scripts are quick, so they always run
DRAWN := int1 int2 comp refsw

layout: $(DRAWN:%=layout-%)

$(DRAWN:%=layout-%): layout-%:
	$(PYTHON) layout/$*.py --out build/gds/$*.gds

# Plot each drawn block for the documents
layout-plot: layout
	for block in $(DRAWN); do $(PYTHON) layout/plot.py build/gds/$$block.gds doc/$${block}_layout.png || exit 1; done

tables:
	$(PYTHON) sizing/characterize.py

sine: rtl layout
	signoff sim $(CONFIG) sine --corner $(CORNER) --out build/sine
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model
	$(PYTHON) benches/post/plot_spectrum.py build/sine/spec/sine/$(CORNER) doc/spectrum_$(CORNER).png build/model/spec/model/$(CORNER)

# Run the measurement tests, then every configuration in signoff/ whole
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

# The configurations run side by side, each line tagged with its name, because the sine record
# alone takes most of the run; each verdict is printed again at the end.
# signoff starts a configuration's runs in the order of the included limits' rows, which puts the
# sine record behind 34 shorter runs, 9 of them density records. With a slot for every run it starts
# at once; the other runs then share the cores at nice 10 while the record keeps nice 0, so that it
# keeps a core to itself. Raising its priority back needs root, as CI has; elsewhere renice fails,
# says so, and the run only takes longer.
SLOTS := 40
RECORD := spec/sine/

test: rtl layout
	$(PYTHON) -m pytest -q tests
	mkdir -p build/logs
	( while sleep 5; do \
	    for pid in $$(pgrep -f "$(CURDIR)/build/signoff/iglarn/$(RECORD)"); do \
	      [ "$$(ps -o ni= -p $$pid | tr -d ' ')" = 0 ] || renice -n 0 -p $$pid; \
	    done; \
	  done ) & watcher=$$!; \
	runs=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "make: signoff run $$config"; \
	  ( set -o pipefail; nice -n 10 signoff run -j $(SLOTS) $$config 2>&1 | tee build/logs/$$name.log | sed -u "s/^/[$$name] /"; \
	    echo $$? > build/logs/$$name.status ) & runs="$$runs $$!"; \
	done; \
	wait $$runs; kill $$watcher
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "make: $$config: $$(tail -n 1 build/logs/$$name.log) (exit $$(cat build/logs/$$name.status))"; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# Take the sequencer through the stock OpenROAD flow for sky130hd
flow:
	bash flow/run.sh

# Run the sequencer's Icarus benches
logic:
	$(PYTHON) rtl/logic_bench.py

# Run the loopgain, step and wakeup benches at one corner and plot them for the datasheet
plots: rtl layout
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

# Run each block's shortest bench once at the crossing corners, outside CI
.PHONY: crossings
crossings: rtl
	$(PYTHON) crossings/report.py

clean:
	rm -rf build
