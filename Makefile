# snoramp: simulation, tests and sign-off

SIGNOFF_CONFIG := signoff/snoramp.toml
BUILD := build
PYTHON_EXE ?= python3

.PHONY: all rtl layout layout-picture plots chain model-parameters flow logic test signoff crossings clean

all: rtl layout

# RTL
rtl: $(BUILD)/rtl/snoramp_control.vvp

$(BUILD)/rtl/snoramp_control.vvp: rtl/snoramp_control.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# LAYOUT
# The hold core's drawn cells in build/gds, from the kit's PCells. The kit's PCell library writes
# and removes a fixed file in the temporary folder as it loads, so two builds at once (two faults
# of one patch) broke each other; each build takes a temporary folder of its own.
layout:
	mkdir -p $(BUILD)/tmp
	TMPDIR=$(abspath $(BUILD)/tmp) $(PYTHON_EXE) layout/hold_core.py

# Generator of doc/hold_core.png, the committed picture of the drawn cells.
layout-picture: layout
	$(PYTHON_EXE) layout/picture.py doc/hold_core.png

# PLOTS
# Generator of the datasheet's plots in doc/, from runs of their own in build/plots.
PLOTS := $(BUILD)/plots
plots: rtl layout layout-picture
	command -v gnuplot >/dev/null || { apt-get update -q && apt-get install -y -q gnuplot-nox; }
	signoff sim $(SIGNOFF_CONFIG) model --corner typ --out $(PLOTS)/model
	signoff sim $(SIGNOFF_CONFIG) settle --corner typ --out $(PLOTS)/settle
	signoff sim $(SIGNOFF_CONFIG) droop --corner fast_hot --out $(PLOTS)/droop
	signoff sim $(SIGNOFF_CONFIG) steps --corner typ --out $(PLOTS)/steps
	tclsh plots/data.tcl $(PLOTS)
	for plot in transfer linearity settle droop steps; do \
	    gnuplot -e "folder='$(PLOTS)'; output='doc/$$plot.png'" plots/$$plot.gp || exit 1; \
	done

# WHOLE CHAIN AT TYPICAL
chain: rtl layout
	signoff sim $(SIGNOFF_CONFIG) chain --corner typ

# NOMINAL MODEL PARAMETERS
# Generator of tests/cases/model_typical.txt, the parameters that the control bench gives the
# model: the model bench's own block run at typ.
MODEL_RUN := $(BUILD)/model-parameters
model-parameters: rtl layout
	signoff sim $(SIGNOFF_CONFIG) model --corner typ --out $(MODEL_RUN)
	{ echo "# Written by make model-parameters: the parameters that model/bench.tcl took from its"; \
	  echo "# block run at typ, with the hold core extracted."; \
	  cat $(MODEL_RUN)/spec/model/typ/parameters.txt; } > tests/cases/model_typical.txt

# FLOW
# The stock OpenROAD flow of the control and its timing at the slow and fast corners, as the
# flow bench runs it.
flow:
	tclsh flow/run.tcl $(BUILD)/flow

# CONTROL BENCH AND RESET TEST
logic:
	tclsh logic/run.tcl $(BUILD)/logic

# TESTS
test:
	verilator --lint-only -Wall rtl/snoramp_control.sv
	tclsh tests/run.tcl

# SIGN-OFF
signoff: rtl layout
	signoff run $(SIGNOFF_CONFIG)

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
# doc/crossings.rst keeps the figures.
crossings: rtl layout
	signoff run sweeps/crossings.toml

clean:
	rm -rf $(BUILD)
