# RUDEL long-record sweeps

SWEEP_CORNERS := tt,ss_cold,ff_hot
SWEEP_PARAMS := build/sweeps/params

.PHONY: sweep-params sndr-sweep dr-sweep datasheet-figures

# Extract each corner's block parameters with the model bench
# The model bench exits non-zero at a corner whose sndr row misses, and the
# sweeps must still run and mark that corner, so its status is left to them.
# The folder is removed first, so that a bench that never ran leaves no old
# parameters behind and the sweeps fail at every corner.
sweep-params: netlist layout extract model
	rm -rf $(SWEEP_PARAMS)
	-signoff sim signoff/rudel.toml model --corner $(SWEEP_CORNERS) --out $(SWEEP_PARAMS) -j 2

# Sweep SNDR against amplitude on the model at each corner
sndr-sweep: sweep-params
	$(PYTHON) -m rudel.sweeps sndr --params $(SWEEP_PARAMS)/spec/model \
	  --csv doc/sndr_sweep.csv --png doc/sndr_sweep.png \
	  --source "make sndr-sweep, commit $$(git describe --always --dirty)"

# Sweep down to the noise floor for the dynamic range
dr-sweep: sweep-params
	$(PYTHON) -m rudel.sweeps dr --params $(SWEEP_PARAMS)/spec/model \
	  --csv doc/dr_sweep.csv --png doc/dr_sweep.png \
	  --source "make dr-sweep, commit $$(git describe --always --dirty)"

# The datasheet's curves: output spectrum, DC transfer and input noise spectrum
datasheet-figures: sweep-params
	$(PYTHON) -m rudel.figures $(SWEEP_PARAMS)/spec/model \
	  "make datasheet-figures, commit $$(git describe --always --dirty)"
