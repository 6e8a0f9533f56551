# snoramp: simulation, tests and sign-off

SIGNOFF_CONFIG := signoff/snoramp.toml
BUILD := build
PYTHON_EXE ?= python3

.PHONY: all rtl layout layout-picture chain model-parameters logic test signoff crossings clean

all: rtl layout

# RTL
rtl: $(BUILD)/rtl/snoramp_control.vvp

$(BUILD)/rtl/snoramp_control.vvp: rtl/snoramp_control.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# LAYOUT
# The hold core's drawn cells in build/gds, from the kit's PCells.
layout:
	$(PYTHON_EXE) layout/hold_core.py

# Generator of doc/hold_core.png, the committed picture of the drawn cells.
layout-picture: layout
	$(PYTHON_EXE) layout/picture.py doc/hold_core.png

# WHOLE CHAIN AT TYPICAL
chain: rtl
	signoff sim $(SIGNOFF_CONFIG) chain --corner typ

# NOMINAL MODEL PARAMETERS
# Generator of tests/cases/model_typical.txt, the parameters that the control bench gives the
# model: the model bench's own block run at typ.
MODEL_RUN := $(BUILD)/model-parameters
model-parameters: layout
	signoff sim $(SIGNOFF_CONFIG) model --corner typ --out $(MODEL_RUN)
	{ echo "# Written by make model-parameters: the parameters that model/bench.tcl took from its"; \
	  echo "# block run at typ, with the hold core extracted."; \
	  cat $(MODEL_RUN)/spec/model/typ/parameters.txt; } > tests/cases/model_typical.txt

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
