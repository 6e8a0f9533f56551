read_liberty $env(SNORAMP_LIBERTY)
read_verilog $env(SNORAMP_NETLIST)
link_design snoramp_control

# The constraints see a built tree, so the clock is propagated.
set ::clock_tree_built 1
read_sdc $env(SNORAMP_CONSTRAINTS)
read_spef $env(SNORAMP_PARASITICS)

# SIGN-OFF DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# PARASITICS
# Every driver of a net must be annotated. The tree's dummy loads drive no net.
with_output_to_variable annotation {report_parasitic_annotation -report_unannotated}
set unannotated 0
foreach line [split $annotation \n] {
    set name [string trim $line]
    if {$name eq "" || [string match Found* $name]} {
        continue
    }
    set pin [get_pins -quiet $name]
    if {$pin eq "" || [$pin net] ne "NULL"} {
        incr unannotated
    }
}

# REPORTS
set report $env(SNORAMP_REPORT)
set stream [open $report w]
puts $stream "unannotated drivers $unannotated"
close $stream
report_checks -path_delay max -format end -digits 4 -group_path_count 1 >> $report
report_checks -path_delay min -format end -digits 4 -group_path_count 1 >> $report

# Worst paths in full, for the log.
report_checks -path_delay max -digits 4 -fields {slew cap fanout}
report_checks -path_delay min -digits 4 -fields {slew cap fanout}
