namespace eval measure {
    variable lsb [expr {1.0e-3 / 255}]
    variable full_scale 1.0e-3

    # Kit devices and the order of their terminals. Only these are judged for terminal stress.
    variable terminals {
        sg13_hv_nmos {d g s b} sg13_hv_pmos {d g s b}
        sg13_lv_nmos {d g s b} sg13_lv_pmos {d g s b}
        cap_cmim {plus minus} rppd {1 2 bulk} rhigh {1 2 bulk} rsil {1 2 bulk}
    }
}

# FIGURES
# Every line "name = number" of an ngspice log, as a dict with names in lower case.
proc measure::read_figures {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            dict set figures [string tolower $name] $value
        }
    }
    return $figures
}

proc measure::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# CHAIN ERROR
# Worst magnitude of the LED current against code x 1 mA / 255, in % of 1 mA.
# currents is a dict of code and measured current in amperes.
proc measure::chain_error {currents codes} {
    variable full_scale
    set worst -1.0
    foreach code $codes {
        if {![dict exists $currents $code]} {
            error "no current for code $code"
        }
        set current [number [dict get $currents $code] "the current at code $code"]
        set error [expr {abs($current - $code * $full_scale / 255.0) / $full_scale * 100.0}]
        set worst [expr {max($worst, $error)}]
    }
    if {$worst < 0} {
        error "no codes given"
    }
    return $worst
}

# CONTROL ANSWER
# A cosimulated deck prints busy_strobeN, the time BUSY rose within 1 us of its Nth strobe. The
# count of strobes it answered, or an error for the first strobe with no rise.
proc measure::strobes_answered {path count} {
    set figures [read_figures $path]
    for {set strobe 1} {$strobe <= $count} {incr strobe} {
        if {![dict exists $figures busy_strobe$strobe]} {
            error "BUSY did not rise after strobe $strobe in [file tail $path]"
        }
        number [dict get $figures busy_strobe$strobe] "the BUSY time of strobe $strobe in [file tail $path]"
    }
    if {$count < 1} {
        error "no strobes to check in [file tail $path]"
    }
    return $count
}

# The currents iled_codeN of the logs of decks that each ran a few codes, as a dict of code and
# current. A code read by two decks is an error, since either could be stale.
proc measure::chain_currents {paths} {
    if {![llength $paths]} {
        error "no deck logs"
    }
    set currents [dict create]
    foreach path $paths {
        dict for {name value} [read_figures $path] {
            if {[regexp {^iled_code(\d+)$} $name -> code]} {
                if {[dict exists $currents $code]} {
                    error "code $code is read by two decks"
                }
                dict set currents $code [number $value "the current at code $code in [file tail $path]"]
            }
        }
    }
    return $currents
}

# WAVEFORMS
# An ngspice raw file, ASCII or binary, as a dict: names (list), and columns (dict of name and
# list of values). With wanted, only those columns and time are kept.
proc measure::read_raw {path {wanted {}}} {
    if {![file readable $path]} {
        error "no waveform file at $path"
    }
    set stream [open $path rb]
    set data [read $stream]
    close $stream
    set binary [string first "\nBinary:\n" $data]
    set ascii [string first "\nValues:\n" $data]
    if {$binary >= 0} {
        set header [string range $data 0 $binary]
        set body_start [expr {$binary + 9}]
    } elseif {$ascii >= 0} {
        set header [string range $data 0 $ascii]
        set body_start [expr {$ascii + 9}]
    } else {
        error "$path is not an ngspice raw file"
    }
    if {![regexp {No\. Variables:\s*(\d+)} $header -> count] || ![regexp {No\. Points:\s*(\d+)} $header -> points]} {
        error "$path has no variable or point count"
    }
    if {![string match "*Flags: real*" $header]} {
        error "$path does not hold real values"
    }
    set lines [split [string range $header [expr {[string first "\nVariables:" $header] + 11}] end] \n]
    set names {}
    set keep {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {[llength $words] < 3 || [lindex $words 0] != $index} {
            error "$path: variable $index is garbled"
        }
        set name [string tolower [lindex $words 1]]
        lappend names $name
        if {$index == 0 || ![llength $wanted] || $name in $wanted} {
            lappend keep $index $name
        }
        incr index
    }
    if {$index != $count} {
        error "$path lists $index variables, not $count"
    }
    set columns [dict create]
    foreach {index name} $keep {
        dict set columns $name {}
    }
    if {$binary >= 0} {
        set size [expr {8 * $count}]
        if {[string length $data] - $body_start < $size * $points || $points == 0} {
            error "$path: the values are cut off"
        }
        for {set point 0} {$point < $points} {incr point} {
            binary scan $data @[expr {$body_start + $point * $size}]q$count row
            foreach {index name} $keep {
                dict lappend columns $name [lindex $row $index]
            }
        }
    } else {
        set values [regexp -all -inline {\S+} [string range $data $body_start end]]
        if {[llength $values] != ($count + 1) * $points || $points == 0} {
            error "$path: the values are cut off"
        }
        for {set point 0} {$point < $points} {incr point} {
            set base [expr {$point * ($count + 1)}]
            if {[lindex $values $base] != $point} {
                error "$path: point $point is garbled"
            }
            foreach {index name} $keep {
                dict lappend columns $name [number [lindex $values [expr {$base + 1 + $index}]] "$name at point $point"]
            }
        }
    }
    return [dict create names $names columns $columns]
}

# SETTLING
# Time from start until value stays within band of its final value, which is the mean over
# the last window of the run. The run must end settled, within half the band over that window.
proc measure::settle_time {times values start band window} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "the waveform needs matching times and values"
    }
    set end [lindex $times end]
    if {$end - $window <= $start} {
        error "the run ends before its final window"
    }
    set sum 0.0
    set span 0.0
    set low Inf
    set high -Inf
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        if {$time >= $end - $window && $previous_time ne {}} {
            set sum [expr {$sum + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
            set span [expr {$span + $time - $previous_time}]
        }
        if {$time >= $end - $window} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    set final [expr {$sum / $span}]
    if {$high - $low > $band} {
        error "not settled by the end of the run: [format %.3g [expr {$high - $low}]] over the last window"
    }
    set last_out $start
    set last_index -1
    set index 0
    foreach time $times value $values {
        if {$time >= $start && abs($value - $final) > $band} {
            set last_out $time
            set last_index $index
        }
        incr index
    }

    # Interpolate to where the waveform crosses the band's edge.
    if {$last_index >= 0 && $last_index + 1 < [llength $times]} {
        set value_a [lindex $values $last_index]
        set time_b [lindex $times [expr {$last_index + 1}]]
        set value_b [lindex $values [expr {$last_index + 1}]]
        set edge [expr {$value_a > $final ? $final + $band : $final - $band}]
        if {$value_b != $value_a} {
            set last_out [expr {$last_out + ($edge - $value_a) / ($value_b - $value_a) * ($time_b - $last_out)}]
        }
    }
    return [expr {$last_out - $start}]
}

# TERMINAL STRESS
# Subcircuits of a flattened deck: a dict of name and {ports lines}. Comments and continuation
# lines are handled as ngspice does.
proc measure::read_netlist {paths} {
    set lines {}
    foreach path $paths {
        if {![file readable $path]} {
            error "no netlist at $path"
        }
        set stream [open $path]
        foreach line [split [read $stream] \n] {
            set line [string trim [regsub {\s[;$]\s.*$|;.*$} $line ""]]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            if {[string index $line 0] eq "+"} {
                if {![llength $lines]} {
                    error "$path begins with a continuation line"
                }
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $stream
    }
    set subcircuits [dict create]
    set top {}
    set inside {}
    set control 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".control"} {
            set control 1
        } elseif {$first eq ".endc"} {
            set control 0
        }
        if {$control} {
            continue
        }
        if {$first eq ".subckt"} {
            if {$inside ne {}} {
                error "nested .subckt [lindex $words 1] inside $inside"
            }
            set inside [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0 && $word ne "params:"} {
                    lappend ports $word
                }
            }
            dict set subcircuits $inside [list $ports {}]
        } elseif {$first eq ".ends"} {
            set inside {}
        } elseif {[string index $first 0] ne "."} {
            if {$inside eq {}} {
                lappend top $words
            } else {
                dict set subcircuits $inside [list [lindex [dict get $subcircuits $inside] 0] \
                    [concat [lindex [dict get $subcircuits $inside] 1] [list $words]]]
            }
        }
    }
    return [dict create subcircuits $subcircuits top $top]
}

# The kit devices under the deck's top level: a list of {instance model {node node ...}}, node
# names as ngspice saves them.
proc measure::devices {netlist} {
    set found {}
    foreach words [dict get $netlist top] {
        if {[string index [lindex $words 0] 0] eq "x"} {
            set found [concat $found [expand $netlist $words "" [dict create]]]
        }
    }
    return $found
}

proc measure::expand {netlist words prefix map} {
    variable terminals
    set subcircuits [dict get $netlist subcircuits]
    set plain {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend plain $word
    }
    set model [lindex $plain end]
    set nodes [lrange $plain 0 end-1]
    set instance $prefix[lindex $words 0]
    set named {}
    foreach node $nodes {
        if {$node in {0 gnd}} {
            lappend named 0
        } elseif {[dict exists $map $node]} {
            lappend named [dict get $map $node]
        } else {
            lappend named $prefix$node
        }
    }
    if {[dict exists $terminals $model]} {
        return [list [list $instance $model [lrange $named 0 [expr {[llength [dict get $terminals $model]] - 1}]]]]
    }
    if {![dict exists $subcircuits $model]} {
        # A kit subcircuit that holds no device of its own list, or a bench element.
        if {[string match sg13* $model] || [string match cap_* $model]} {
            error "$instance uses the kit device $model, whose terminals are not known"
        }
        return {}
    }
    lassign [dict get $subcircuits $model] ports body
    if {[llength $ports] != [llength $named]} {
        error "$instance connects [llength $named] nodes to $model, which has [llength $ports] ports"
    }
    set inner [dict create]
    foreach port $ports node $named {
        dict set inner $port $node
    }
    set found {}
    foreach line $body {
        if {[string index [lindex $line 0] 0] eq "x"} {
            set found [concat $found [expand $netlist $line "$instance." $inner]]
        }
    }
    return $found
}

# The voltage vectors that the devices' terminals need.
proc measure::terminal_vectors {devices} {
    set wanted {}
    foreach device $devices {
        foreach node [lindex $device 2] {
            if {$node ne "0"} {
                lappend wanted "v($node)"
            }
        }
    }
    return [lsort -unique $wanted]
}

# Largest voltage between any two terminals of any kit device, over the whole run. With models,
# only devices of those models are judged. Returns {volts instance pair time}.
proc measure::terminal_stress {devices waveform {models {}}} {
    set columns [dict get $waveform columns]
    set times [dict get $columns time]
    set worst [list -1.0 {} {} {}]
    set zero [lrepeat [llength $times] 0.0]
    set seen [dict create]
    if {[llength $models]} {
        set chosen {}
        foreach device $devices {
            if {[lindex $device 1] in $models} {
                lappend chosen $device
            }
        }
        if {![llength $chosen]} {
            error "no device of [join $models {, }] found under the top level"
        }
        set devices $chosen
    }
    if {![llength $devices]} {
        error "no kit device found under the top level"
    }
    foreach device $devices {
        lassign $device instance model nodes
        set traces {}
        foreach node $nodes {
            if {$node eq "0"} {
                lappend traces $zero
            } elseif {[dict exists $columns "v($node)"]} {
                lappend traces [dict get $columns "v($node)"]
            } else {
                error "the waveform has no voltage of $node, a terminal of $instance"
            }
        }
        set count [llength $nodes]
        for {set a 0} {$a < $count} {incr a} {
            for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
                set pair [lsort [list [lindex $nodes $a] [lindex $nodes $b]]]
                if {[dict exists $seen $pair]} {
                    continue
                }
                dict set seen $pair 1
                foreach va [lindex $traces $a] vb [lindex $traces $b] time $times {
                    if {abs($va - $vb) > [lindex $worst 0]} {
                        set worst [list [expr {abs($va - $vb)}] $instance "[lindex $nodes $a] [lindex $nodes $b]" $time]
                    }
                }
            }
        }
    }
    return $worst
}
