# snoramp: simulation, tests and sign-off

SIGNOFF_CONFIG := signoff/snoramp.toml
BUILD := build

.PHONY: all rtl chain test signoff crossings clean

all: rtl

# RTL
rtl: $(BUILD)/rtl/snoramp_control.vvp

$(BUILD)/rtl/snoramp_control.vvp: rtl/snoramp_control.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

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

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
# doc/crossings.rst keeps the figures.
crossings: rtl
	signoff run sweeps/crossings.toml
