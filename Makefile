# snoramp: simulation, tests and sign-off

SIGNOFF_CONFIG := signoff/snoramp.toml
BUILD := build

.PHONY: all rtl layout chain test signoff clean

all: rtl

# RTL
rtl: $(BUILD)/rtl/snoramp_control.vvp

$(BUILD)/rtl/snoramp_control.vvp: rtl/snoramp_control.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# LAYOUT
# The drawn hold core, one GDS a cell in build/gds.
layout:
	$(PYTHON_EXE) layout/hold_core.py

# WHOLE CHAIN AT TYPICAL
chain: rtl
	signoff sim $(SIGNOFF_CONFIG) chain --corner typ

# TESTS
test:
	verilator --lint-only -Wall rtl/snoramp_control.sv
	tclsh tests/run.tcl

# SIGN-OFF
signoff: rtl
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf $(BUILD)
