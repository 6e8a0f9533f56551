source [file join [file dirname [info script]] measure.tcl]

namespace eval flow {}

# READING
proc flow::read_report {path} {
    if {![file readable $path]} {
        error "no report at $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc flow::count {value what} {
    if {![string is digit -strict $value]} {
        error "$what is not a count: '$value'"
    }
    return [scan $value %d]
}

# The value of the last line of text that pattern matches, with its one group.
proc flow::last_match {text pattern what} {
    set found [regexp -all -inline -line -- $pattern $text]
    if {![llength $found]} {
        error "no $what"
    }
    return [lindex $found end]
}

# ROUTING
# Violations that detailed routing left, from its DRC report, which must agree with the
# last count in its log.
proc flow::routing_violations {report log} {
    set listed 0
    foreach line [split $report \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr listed
        } elseif {![regexp {^\s} $line]} {
            error "garbled line in the routing report: '$line'"
        }
    }
    set logged [count [last_match $log {Number of violations = (\S+)\.$} "count of violations in the routing log"] \
        "the routing log's count of violations"]
    if {$logged != $listed} {
        error "the routing report lists $listed violations and its log $logged"
    }
    return $listed
}

# ANTENNAS
# Nets that break an antenna rule after routing, from check_antennas. Its report lists
# each net, and the last count in the routing log must agree.
proc flow::antenna_violations {report log} {
    set listed 0
    foreach line [split $report \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^Net: \S} $line]} {
            incr listed
        } elseif {![regexp {^\s} $line]} {
            error "garbled line in the antenna report: '$line'"
        }
    }
    set logged [count [last_match $log {Found (\S+) net violations\.$} "count of antenna violations in the routing log"] \
        "the routing log's count of antenna violations"]
    if {$logged != $listed} {
        error "the antenna report lists $listed nets and the routing log $logged"
    }
    return $listed
}

# ELECTRICAL RULES
# Slew, capacitance and fanout violations in the flow's final report.
proc flow::electrical_violations {report} {
    set total 0
    foreach rule {slew fanout cap} {
        set value [last_match $report "^max $rule violation count (\\S+)\$" "max $rule violation count in the final report"]
        incr total [count $value "the max $rule violation count"]
    }
    return $total
}

# LAYOUT RULES
# Errors that the kit's DRC deck finds in the final GDS, from its log.
proc flow::drc_errors {log} {
    return [count [last_match $log {^Number of DRC errors: (\S+)$} "count of DRC errors in the DRC log"] "the DRC error count"]
}

# The sum of the routing, antenna, electrical and layout counts.
proc flow::violations {reports logs drc_log} {
    set route_log [read_report [file join $logs 5_2_route.log]]
    set total [routing_violations [read_report [file join $reports 5_route_drc.rpt]] $route_log]
    incr total [antenna_violations [read_report [file join $reports drt_antennas.log]] $route_log]
    incr total [electrical_violations [read_report [file join $reports 6_finish.rpt]]]
    incr total [drc_errors [read_report $drc_log]]
    return $total
}

# TIMING
# Worst slack of one check over its path groups, from report_checks -format end.
# check is max_delay/setup or min_delay/hold.
proc flow::worst_slack {report check} {
    set worst {}
    set inside 0
    set groups 0
    set paths 0
    foreach line [split $report \n] {
        if {[regexp {^(\S+) group \S} $line -> heading]} {
            set inside [expr {$heading eq $check}]
            incr groups $inside
            continue
        }
        if {!$inside || ![regexp {\((MET|VIOLATED)\)\s*$} $line -> verdict]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 5} {
            error "garbled path in the timing report: '$line'"
        }
        set slack [measure::number [lindex $words end-1] "the slack of [lindex $words 0]"]
        if {($slack < 0) != ($verdict eq "VIOLATED")} {
            error "slack and verdict disagree in the timing report: '$line'"
        }
        incr paths
        if {$worst eq {} || $slack < $worst} {
            set worst $slack
        }
    }
    if {!$groups} {
        error "no $check group in the timing report"
    }
    if {$paths < $groups} {
        error "a $check group in the timing report has no path"
    }
    return $worst
}

# Drivers that the timing session found without parasitics.
proc flow::unannotated {report} {
    return [count [last_match $report {^unannotated drivers (\S+)$} "count of unannotated drivers in the timing report"] \
        "the count of unannotated drivers"]
}
