# RUDEL model build

MODEL_BINARY := build/model/rudel_model
MODEL_SOURCES := model/rudel_modulator.sv model/harness.cpp

.PHONY: model

# Build the real-number model with its harness
# Unroll only the short loops, since unrolling the 64 sub-steps and the
# matrix exponential writes 5 MB of C++ that runs no faster.
model: $(MODEL_BINARY)

$(MODEL_BINARY): $(MODEL_SOURCES) model/model.mk
	@mkdir -p build/model
	rm -rf build/model/obj
	verilator --cc --exe --build -O3 -Wall --unroll-count 4 --top-module rudel_modulator \
	  --Mdir build/model/obj -o ../rudel_model $(MODEL_SOURCES)
	@test -x $@ || { echo "error: Verilator built no $@"; exit 1; }
