namespace eval logic {}

# Runs a command with its output and errors in log, and fails if it exits non-zero or is killed.
proc logic::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        error "[file tail [lindex $args 0]] failed ($message), see $log"
    }
}

# The count of the one line "name = N" in a log. A missing log, a missing or repeated line, or a
# line whose value is not a whole count fails.
proc logic::figure {path name} {
    if {![file readable $path]} {
        error "no output at $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp "^$name\\s*=" $line]} {
            continue
        }
        if {![regexp "^$name = (\\d+)\$" $line -> value]} {
            error "garbled $name line '$line' in $path"
        }
        lappend values [scan $value %d]
    }
    if {[llength $values] == 0} {
        error "no $name line in $path"
    }
    if {[llength $values] > 1} {
        error "[llength $values] $name lines in $path"
    }
    return [lindex $values 0]
}
