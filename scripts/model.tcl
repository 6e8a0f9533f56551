source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable count 50e-9
    variable edge 1e-9
}

# SCHEDULE
# One conversion for each {code hold} pair, the first starting at start, as the control sequences
# them: 8 counts of reset, 1 of gap, code counts of ramp, then hold for hold seconds.
proc model::schedule {conversions start} {
    variable count
    set entries {}
    set time $start
    foreach conversion $conversions {
        lassign $conversion code hold
        if {![string is integer -strict $code] || $code < 0 || ![string is double -strict $hold] || $hold <= 0} {
            error "bad conversion '$conversion'"
        }
        set ramp_start [expr {$time + 9 * $count}]
        set hold_edge [expr {$ramp_start + $code * $count}]
        lappend entries [dict create code $code start $time reset_end [expr {$time + 8 * $count}] \
            ramp_start $ramp_start hold_edge $hold_edge end [expr {$hold_edge + $hold}]]
        set time [expr {$hold_edge + $hold}]
    }
    return $entries
}

# PWL sources of the four switch lines, as the control drives them, with 1 ns edges.
proc model::switch_sources {schedule} {
    variable edge
    set edges [dict create rst {} track {} ramp {} park {}]
    foreach entry $schedule {
        dict with entry {
            dict lappend edges rst $start 1 $reset_end 0
            dict lappend edges track $start 1 $hold_edge 0
            dict lappend edges park $start 0 $hold_edge 1
            if {$code > 0} {
                dict lappend edges ramp $ramp_start 1 $hold_edge 0
            }
        }
    }
    set text ""
    foreach line {rst track ramp park} {
        set level [expr {$line eq "park" ? 1 : 0}]
        set points [list 0 [expr {$level ? "{vddd}" : 0}]]
        foreach {time next} [dict get $edges $line] {
            lappend points [format %.8gu [expr {$time * 1e6}]] [expr {$level ? "{vddd}" : 0}]
            lappend points [format %.8gu [expr {($time + $edge) * 1e6}]] [expr {$next ? "{vddd}" : 0}]
            set level $next
        }
        set source "V$line ${line}_drive 0 pwl("
        set width [string length $source]
        foreach {time value} $points {
            if {$width > 90} {
                append source "\n+"
                set width 1
            }
            append source " $time $value"
            incr width [expr {[string length $time] + [string length $value] + 2}]
        }
        append text "$source)\n"
    }
    return $text
}

# WAVEFORMS
# Index of the last point at or before time, by bisection.
proc model::point_before {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$high < 1 || $time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time [format %.4g $time] lies outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc model::sample {times values time} {
    set index [point_before $times $time]
    set next [expr {min($index + 1, [llength $times] - 1)}]
    set time_a [lindex $times $index]
    set time_b [lindex $times $next]
    set value_a [lindex $values $index]
    if {$time_b == $time_a} {
        return $value_a
    }
    return [expr {$value_a + ([lindex $values $next] - $value_a) * ($time - $time_a) / ($time_b - $time_a)}]
}

# First time after after at which values cross level, rising or falling.
proc model::crossing {times values level direction after} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall"
    }
    set index [point_before $times $after]
    set count [llength $times]
    for {} {$index + 1 < $count} {incr index} {
        set value_a [lindex $values $index]
        set value_b [lindex $values [expr {$index + 1}]]
        if {($direction eq "rise" && $value_a < $level && $value_b >= $level)
                || ($direction eq "fall" && $value_a > $level && $value_b <= $level)} {
            set time_a [lindex $times $index]
            set time_b [lindex $times [expr {$index + 1}]]
            return [expr {$time_a + ($level - $value_a) / ($value_b - $value_a) * ($time_b - $time_a)}]
        }
    }
    error "no $direction through [format %.4g $level] after [format %.4g $after]"
}

# Mean over a window, by the trapezoid rule on the points inside it and its interpolated ends.
proc model::mean {times values from to} {
    if {$to <= $from} {
        error "empty window"
    }
    set first [expr {[point_before $times $from] + 1}]
    set last [point_before $times $to]
    set previous_time $from
    set previous_value [sample $times $values $from]
    set sum 0.0
    for {set index $first} {$index <= $last} {incr index} {
        set time [lindex $times $index]
        set value [lindex $values $index]
        set sum [expr {$sum + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set sum [expr {$sum + 0.5 * ([sample $times $values $to] + $previous_value) * ($to - $previous_time)}]
    return [expr {$sum / ($to - $from)}]
}

# PARAMETERS
# Delay of a switch line from its logic drive through half the logic supply to the level
# shifter's output through half of VDDA, for the edge at time.
proc model::delay {times drive output time direction vddd vdda} {
    set logic [crossing $times $drive [expr {$vddd / 2}] $direction [expr {$time - 1e-9}]]
    set high [crossing $times $output [expr {$vdda / 2}] $direction $logic]
    if {$high - $logic > 100e-9} {
        error "the $direction edge at [format %.4g $time] takes longer than 100 ns"
    }
    return [expr {$high - $logic}]
}

# Ramp rate against held voltage, sampled once a count over a ramp of the schedule entry. The first
# two counts carry the steering edge, so they give the start step and no rate. The table is
# sorted by voltage, so a ramp that stalls gives rates near zero rather than an error.
proc model::slope_table {times held entry delay_ramp_rise} {
    variable count
    set code [dict get $entry code]
    if {$code < 8} {
        error "a slope table needs a ramp of 8 counts or more"
    }
    set samples {}
    for {set k 0} {$k <= $code} {incr k} {
        lappend samples [sample $times $held [expr {[dict get $entry ramp_start] + $k * $count}]]
    }
    set rows {}
    for {set k 2} {$k < $code} {incr k} {
        set low [lindex $samples $k]
        set high [lindex $samples [expr {$k + 1}]]
        lappend rows [list [expr {0.5 * ($low + $high)}] [expr {($high - $low) / $count}]]
    }
    set rate [lindex $rows 0 1]
    set start_step [expr {[lindex $samples 2] - [lindex $samples 0] - $rate * (2 * $count - $delay_ramp_rise)}]
    return [dict create table [lsort -real -index 0 $rows] start_step $start_step]
}

# Step of the held node at a hold edge: the level 0.5 us after the edge less the level at the
# edge carried on at the last count's rate to where the ramp stops.
proc model::pedestal {times held entry ramp_stop} {
    variable count
    set edge [dict get $entry hold_edge]
    set level [sample $times $held $edge]
    set after [sample $times $held [expr {$edge + 0.5e-6}]]
    if {[dict get $entry code] == 0} {
        return [list $level [expr {$after - $level}]]
    }
    set rate [expr {($level - [sample $times $held [expr {$edge - $count}]]) / $count}]
    return [list $level [expr {$after - $level - $rate * $ramp_stop}]]
}

# Rate of change of the held node from 1 us after the hold edge to 0.1 us before the hold ends.
proc model::droop {times held entry} {
    set from [expr {[dict get $entry hold_edge] + 1e-6}]
    set to [expr {[dict get $entry end] - 0.1e-6}]
    if {$to - $from < 5e-6} {
        error "a droop needs a hold of 6.1 us or more"
    }
    set start [sample $times $held $from]
    return [list $start [expr {([sample $times $held $to] - $start) / ($to - $from)}]]
}

# Driver figures from a code-0 hold followed by a code-255 conversion: the LED current at code 0,
# the op-amp offset and sense resistance at full scale, the lag of the LED current behind the
# held node in the ramp, and the further delay with which it leaves code 0.
proc model::driver {times held sense current dark full} {
    variable count
    set dark_end [dict get $dark end]
    set i_keeper [mean $times $current [expr {$dark_end - 2e-6}] $dark_end]
    set full_end [dict get $full end]
    set window [list [expr {$full_end - 0.5e-6}] $full_end]
    set i_final [mean $times $current {*}$window]
    set v_offset [expr {[mean $times $held {*}$window] - [mean $times $sense {*}$window]}]
    set r_sense [expr {[mean $times $sense {*}$window] / ($i_final - $i_keeper)}]
    if {$r_sense <= 0} {
        error "the LED current at full scale is not above the code-0 current"
    }

    # The held node's own current, (held - offset) / r_sense + i_keeper, against the LED's.
    set target {}
    foreach value $held {
        lappend target [expr {max(0.0, $value - $v_offset) / $r_sense + $i_keeper}]
    }
    set start [dict get $full ramp_start]
    set half [expr {$i_keeper + 0.5 * ($i_final - $i_keeper)}]
    set tau [expr {[crossing $times $current $half rise $start] - [crossing $times $target $half rise $start]}]
    set low [expr {$i_keeper + 2.0 * $measure::lsb}]
    set recovery [expr {[crossing $times $current $low rise $start] - [crossing $times $target $low rise $start] - $tau}]
    return [dict create v_offset $v_offset r_sense $r_sense i_keeper $i_keeper \
        tau_driver [expr {max($tau, 1e-9)}] recovery [expr {max($recovery, 0.0)}]]
}

proc model::write_parameters {path scalars tables} {
    set stream [open $path w]
    foreach {name value} $scalars {
        puts $stream [format "%-16s %.9e" $name $value]
    }
    foreach {name rows} $tables {
        foreach row $rows {
            puts $stream [format "%-16s %.9e %.9e" $name {*}$row]
        }
    }
    close $stream
}

# LINEARITY
# held is a dict of code and held voltage holding every code 0 to 255. Besides the worst DNL
# and INL, the result holds each code's, as the lists dnl_codes (from code 1) and inl_codes.
proc model::linearity {held} {
    for {set code 0} {$code < 256} {incr code} {
        if {![dict exists $held $code]} {
            error "no held voltage for code $code"
        }
        lappend values [measure::number [dict get $held $code] "the held voltage at code $code"]
    }
    set lsb [expr {([lindex $values 255] - [lindex $values 0]) / 255.0}]
    if {$lsb <= 0} {
        error "code 255 holds no more than code 0"
    }
    set dnl_codes {}
    set inl_codes {0.0}
    for {set code 1} {$code < 256} {incr code} {
        lappend dnl_codes [expr {([lindex $values $code] - [lindex $values [expr {$code - 1}]]) / $lsb - 1.0}]
        lappend inl_codes [expr {([lindex $values $code] - [lindex $values 0]) / $lsb - $code}]
    }
    set dnl [tcl::mathfunc::max {*}[lmap value $dnl_codes {expr {abs($value)}}]]
    set inl [tcl::mathfunc::max {*}[lmap value $inl_codes {expr {abs($value)}}]]
    return [dict create dnl $dnl inl $inl lsb $lsb dnl_codes $dnl_codes inl_codes $inl_codes]
}

# Worst difference between model and transistors over the codes both hold, in LSB.
proc model::agreement {model transistor lsb} {
    if {![dict size $transistor]} {
        error "no transistor codes"
    }
    set worst -1.0
    dict for {code value} $transistor {
        if {![dict exists $model $code]} {
            error "the model holds no code $code"
        }
        set difference [expr {abs([dict get $model $code] - [measure::number $value "code $code"]) / $lsb}]
        set worst [expr {max($worst, $difference)}]
    }
    return $worst
}

# Worst difference between the model's and the transistors' steps V(n) - V(n-1) over n = 1 to
# last, in LSB. Unlike agreement, an offset common to all codes does not count.
proc model::steps {model transistor lsb {last 4}} {
    set worst -1.0
    for {set code 1} {$code <= $last} {incr code} {
        foreach held [list $model $transistor] what {model transistors} {
            foreach n [list [expr {$code - 1}] $code] {
                if {![dict exists $held $n]} {
                    error "the $what hold no code $n"
                }
            }
        }
        set model_step [expr {[measure::number [dict get $model $code] "model code $code"]
            - [measure::number [dict get $model [expr {$code - 1}]] "model code [expr {$code - 1}]"]}]
        set transistor_step [expr {[measure::number [dict get $transistor $code] "code $code"]
            - [measure::number [dict get $transistor [expr {$code - 1}]] "code [expr {$code - 1}]"]}]
        set worst [expr {max($worst, abs($model_step - $transistor_step) / $lsb)}]
    }
    if {$worst < 0} {
        error "no steps to compare"
    }
    return $worst
}

# Lines "held CODE VOLTS" of the model's sweep, as a dict.
proc model::read_sweep {path} {
    if {![file readable $path]} {
        error "no sweep output at $path"
    }
    set stream [open $path]
    set lines [split [read $stream] \n]
    close $stream
    set held [dict create]
    foreach line $lines {
        if {[string match "held *" $line]} {
            if {[llength $line] != 3 || ![string is integer -strict [lindex $line 1]]} {
                error "garbled sweep line '$line'"
            }
            dict set held [lindex $line 1] [measure::number [lindex $line 2] "the held voltage in '$line'"]
        }
    }
    return $held
}
