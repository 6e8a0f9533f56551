# CLOCK
# 20 MHz from the bench through a kit input buffer.
create_clock -name clk -period 50.0 [get_ports clk]

# Margin on every edge for the clock's jitter.
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# The flow repairs at sign-off's 5% derate.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Every input comes through a kit input buffer (sg13g2_buf_2).
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# The switch outputs and the monitor's enable drive a kit buffer (2.5 fF) up to 100 um
# away, beside its level shifter. BUSY and STATUS run to the output buffers at the pads,
# up to 250 um away.
set_load 0.02 [get_ports {rst track ramp park scan}]
set_load 0.05 [get_ports {busy status[*]}]

# INPUTS
# CODE and DIAG are stable from 1 count before to 4 counts after the strobe edge, and are
# captured 2 to 3 counts after it, so they never move within a count of the capture edge.
# Half a count covers the bench and its wires. A zero minimum keeps the hold check at the pins.
set_input_delay -max 25.0 -clock clk [get_ports {code[*] diag}]
set_input_delay -min 0.0 -clock clk [get_ports {code[*] diag}]

# STROBE, RST_N and the cathode monitor's output are asynchronous and each meets two
# synchroniser stages first. Their arrival has no relation to the clock, so they get no
# hold check, and a bound of a fifth of a count keeps their wires short.
set_input_delay 0.0 -clock clk [get_ports {strobe rst_n monitor}]
set_false_path -hold -from [get_ports {strobe rst_n monitor}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {strobe rst_n monitor}]

# OUTPUTS
# The level shifters add up to 5 ns, and each switch must act well inside its count. With
# 10 ns outside the block, every edge leaves it within 40 ns of the clock. Nothing downstream
# is clocked, so the minimum is 0.
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
