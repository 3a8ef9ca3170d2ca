# RUDEL build

SHELL := /bin/bash

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist budget sim test crossings recovery noise-compare clean

all: netlist layout extract model

# Netlist the leaf cells
netlist: $(NETLISTS)

build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $*"; exit 1; }

clean:
	rm -rf build

# Print the error budget
budget:
	$(PYTHON) -m rudel.budget

# Run the modulator at typical and plot its stream
sim: netlist layout extract
	signoff sim signoff/rudel.toml mod --corner tt --samples 0
	$(PYTHON) -m rudel.plot build/signoff/rudel.sim.mod/spec/mod/tt doc/mod_tt.png \
	  "signoff sim signoff/rudel.toml mod --corner tt, commit $$(git rev-parse --short HEAD)"

# Unit tests, then the whole sign-off of each configuration
# The configurations run side by side, each line of a run's output prefixed
# with its name, and the target fails if any of them fails.
CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))
.PHONY: $(CONFIGS:%=signoff-%)

test: netlist layout extract model
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory -j $(words $(CONFIGS)) $(CONFIGS:%=signoff-%)

$(CONFIGS:%=signoff-%): signoff-%:
	set -o pipefail; signoff run signoff/$*.toml 2>&1 | sed -u 's/^/$*: /'

# Run the block benches at the crossings of the specification's ranges, and
# the whole modulator at +-1 uA at the slow corner
crossings: netlist layout extract
	signoff run crossings/rudel_crossings.toml

# The budget's noise equation against the noise bench at each corner, from a
# finished signoff run of signoff/rudel.toml; RUN names that run
NOISE_VALUES ?= build/signoff/rudel/spec/values.csv
noise-compare:
	@test -n "$(RUN)" || { echo "error: give RUN=\"the run that made $(NOISE_VALUES)\""; exit 1; }
	$(PYTHON) -m rudel.noise_compare $(NOISE_VALUES) "$(RUN)" doc/noise_comparison.rst

# Recovery after power-up, an overload of +-1.2 of full scale and a stopped
# clock, on transistors at the three corners
recovery: netlist layout extract
	signoff run recovery/rudel_recovery.toml

# Draw the cells in Magic
# Every layout/rudel_*.tcl but the shared helpers draws one leaf cell.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN := $(basename $(notdir $(wildcard layout/rudel_*.tcl)))

.PHONY: layout layout-plot extract

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout/$*
	@rm -f $@
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../../layout/$*.tcl </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	mv build/layout/$*/$*.gds $@
	@test -s $@ || { tail -20 build/layout/$*/magic.log; echo "error: Magic wrote no GDS for $*"; exit 1; }

# Extract each cell for the loop benches, with parallel fingers merged
# signoff's own extraction keeps every gate finger as a device, which nearly
# doubles the time of a mod run. This netlist keeps every capacitor.
extract: $(DRAWN:%=build/layout/%.merged.spice)

build/layout/%.merged.spice: build/layout/%.gds layout/extract.tcl rudel/fingers.py build/xschem/%.spice
	@mkdir -p build/layout/$*
	cd build/layout/$* && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../../layout/extract.tcl </dev/null >extract.log 2>&1 \
	  || { tail -20 extract.log; exit 1; }
	@grep -q "exttospice finished" build/layout/$*/extract.log || { tail -20 build/layout/$*/extract.log; echo "error: Magic did not finish the extraction of $*"; exit 1; }
	$(PYTHON) -m rudel.fingers build/layout/$*/$*.fingers.spice build/xschem/$*.spice $@

# Plot the drawn cells from their GDS, in the order of the signal
PLOTTED := $(filter $(DRAWN),rudel_int1 rudel_int2 rudel_comparator rudel_dac_driver rudel_bias)

layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot_layout.py doc/layout.png \
	  "make layout-plot, commit $$(git describe --always --dirty)" $(PLOTTED:%=build/layout/%.gds)

include model/model.mk
include model/sweeps.mk
