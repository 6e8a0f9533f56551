set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Runs a tool with its output in log. A failure names the log and gives its last lines.
proc run_tool {log args} {
    if {[catch {exec {*}$args >& $log < /dev/null}]} {
        set stream [open $log]
        set lines [lrange [split [string trimright [read $stream]] \n] end-14 end]
        close $stream
        fail "[file tail [lindex $args 0]] failed, see $log:\n[join $lines \n]"
    }
}

# RUN FOLDER
# The folder given, or signoff's.
if {$argc == 1} {
    set run [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    fail "give a run folder or set SIGNOFF_DIR"
}
if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME must name the folder of OpenROAD-flow-scripts' flow"
}
set flow_home $env(FLOW_HOME)
set work [file join $run orfs]

# Nothing from an earlier run is read.
foreach old [concat [list $work] [glob -nocomplain -directory $run flow.log drc.* sta_*.log timing_*.rpt]] {
    file delete -force $old
}
file mkdir $work
cd $run

# Yosys's abc hangs with a long TMPDIR or with no usable terminal type.
set env(TMPDIR) /tmp
if {![info exists env(TERM)] || $env(TERM) in {"" dumb}} {
    set env(TERM) xterm
}

# FLOW
run_tool [file join $run flow.log] make -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2
set variant [file join ihp-sg13g2 snoramp_control base]
set results [file join $work results $variant]
set reports [file join $work reports $variant]
set logs [file join $work logs $variant]

# LAYOUT RULES
# The platform's own deck on the final GDS. Its density rules are the chip's, met after the
# chip's fill, so they are left out for the block.
run_tool [file join $run drc.log] klayout -b -r [file join $flow_home platforms ihp-sg13g2 drc sg13g2_minimal.lydrc] \
    -rd in_gds=[file join $results 6_final.gds] -rd report_file=[file join $run drc.lyrdb] -rd densityRules=false

# TIMING
# One corner loaded in each session.
set libraries [file join $flow_home platforms ihp-sg13g2 lib]
set env(SNORAMP_NETLIST) [file join $results 6_final.v]
set env(SNORAMP_PARASITICS) [file join $results 6_final.spef]
set env(SNORAMP_CONSTRAINTS) [file join $root flow constraint.sdc]
foreach {corner liberty} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
    set env(SNORAMP_LIBERTY) [file join $libraries $liberty]
    set env(SNORAMP_REPORT) [file join $run timing_$corner.rpt]
    run_tool [file join $run sta_$corner.log] sta -no_init -no_splash -exit [file join $root flow sta.tcl]
}

# FIGURES
if {[catch {
    set figures [list violations [flow::violations $reports $logs [file join $run drc.log]]]
    foreach corner {slow fast} {
        set report [flow::read_report [file join $run timing_$corner.rpt]]
        set missing [flow::unannotated $report]
        if {$missing} {
            error "$missing drivers have no parasitics at the $corner corner"
        }
        lappend figures setup_slack_${corner}_ns [flow::worst_slack $report max_delay/setup]
        lappend figures hold_slack_${corner}_ns [flow::worst_slack $report min_delay/hold]
    }
} message]} {
    fail $message
}
foreach {name value} $figures {
    puts "$name = $value"
}
