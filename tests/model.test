package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts model.tcl]

set scratch [makeDirectory model_scratch]

proc write_file {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# A straight held-voltage line of lsb a code from offset, as a dict of all 256 codes.
proc line {lsb offset} {
    set held [dict create]
    for {set code 0} {$code < 256} {incr code} {
        dict set held $code [expr {$offset + $code * $lsb}]
    }
    return $held
}

# SCHEDULE
test schedule-counts {reset, gap and ramp follow the control's counts} -body {
    set entry [lindex [model::schedule {{3 1e-6} {0 2e-6}} 10e-6] 0]
    list [format %.3g [dict get $entry reset_end]] [format %.4g [dict get $entry ramp_start]] \
        [format %.4g [dict get $entry hold_edge]] [format %.4g [dict get $entry end]]
} -result {1.04e-05 1.045e-05 1.06e-05 1.16e-05}

test schedule-next {the next conversion starts when the hold ends} -body {
    set second [lindex [model::schedule {{3 1e-6} {0 2e-6}} 10e-6] 1]
    list [format %.4g [dict get $second start]] [format %.4g [dict get $second hold_edge]]
} -result {1.16e-05 1.205e-05}

test schedule-garbled {a conversion without a hold fails} -body {
    model::schedule {{3}} 0
} -returnCodes error -match glob -result {bad conversion*}

test sources-edges {each line gets its edges, and code 0 no ramp edge} -body {
    set text [model::switch_sources [model::schedule {{2 1e-6} {0 1e-6}} 10e-6]]
    list [regexp {Vramp ramp_drive 0 pwl\( 0 0 10.45u 0 10.451u \{vddd\} 10.55u \{vddd\} 10.551u 0\)} $text] \
        [regexp {Vpark park_drive 0 pwl\( 0 \{vddd\} 10u \{vddd\} 10.001u 0 10.55u 0 10.551u \{vddd\}} $text] \
        [regexp {Vrst rst_drive 0 pwl\( 0 0 10u 0 10.001u \{vddd\} 10.4u \{vddd\} 10.401u 0 11.55u 0} $text]
} -result {1 1 1}

# WAVEFORMS
test sample-between {interpolates between points} -body {
    model::sample {0 1 2} {0 10 30} 1.5
} -result 20.0

test sample-outside {a time outside the waveform fails} -body {
    model::sample {0 1 2} {0 10 30} 3
} -returnCodes error -match glob -result {*outside the waveform}

test crossing-rise-fall {finds the rising and the falling crossing, not the other} -body {
    set times {0 1 2 3 4}
    set values {0 1 2 1 0}
    list [model::crossing $times $values 1.5 rise 0] [model::crossing $times $values 1.5 fall 0]
} -result {1.5 2.5}

test crossing-none {no crossing fails} -body {
    model::crossing {0 1 2} {0 0.2 0.4} 1 rise 0
} -returnCodes error -match glob -result {no rise*}

test mean-window {the mean of a ramp over a window is its middle} -body {
    format %.6f [model::mean {0 1 2 3 4} {0 1 2 3 4} 0.5 3.5]
} -result 2.000000

# PARAMETERS
# A logic edge at 1 us on a 1.2 V drive and a 3.3 V output that follows it 3 ns later on a rise
# and 5 ns later on a fall at 2 us.
proc delay_waveforms {} {
    set times {}
    set drive {}
    set output {}
    for {set step 0} {$step <= 3000} {incr step} {
        set time [expr {$step * 1e-9}]
        lappend times $time
        lappend drive [expr {$step > 1000 && $step <= 2000 ? 1.2 : 0.0}]
        lappend output [expr {$step > 1003 && $step <= 2005 ? 3.3 : 0.0}]
    }
    return [list $times $drive $output]
}

test delay-known {the rising and the falling delay are told apart} -body {
    lassign [delay_waveforms] times drive output
    list [format %.1f [expr {1e9 * [model::delay $times $drive $output 1e-6 rise 1.2 3.3]}]] \
        [format %.1f [expr {1e9 * [model::delay $times $drive $output 2e-6 fall 1.2 3.3]}]]
} -result {3.0 5.0}

test delay-missing {an output that never moves fails} -body {
    lassign [delay_waveforms] times drive output
    model::delay $times $drive [lmap value $output {expr {0.0}}] 1e-6 rise 1.2 3.3
} -returnCodes error -match glob -result {no rise*}

# A held node that rests at -1 mV, steps by 0.2 mV at the steering edge, then ramps at
# 80 kV/s until 0.1 V and 40 kV/s above it, over a 40-count ramp.
proc ramp_waveform {} {
    set entry [lindex [model::schedule {{40 1e-6}} 0.55e-6] 0]
    set start [dict get $entry ramp_start]
    set times {}
    set values {}
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * 1e-9}]
        lappend times $time
        if {$time < $start + 1e-9} {
            lappend values -1e-3
        } else {
            set level [expr {-0.8e-3 + 80e3 * ($time - $start - 1e-9)}]
            if {$level > 0.1} {
                set level [expr {0.1 + ($level - 0.1) / 2}]
            }
            lappend values $level
        }
    }
    return [list $entry $times $values]
}

test slope-known {the table gives the rate on each side of the knee and the start step} -body {
    lassign [ramp_waveform] entry times values
    set slope [model::slope_table $times $values $entry 1e-9]
    set table [dict get $slope table]
    list [format %.0f [lindex $table 0 1]] [format %.0f [lindex $table end 1]] \
        [format %.2f [expr {1e3 * [dict get $slope start_step]}]]
} -result {80000 40000 0.20}

test slope-sorted {the table is in rising voltage} -body {
    lassign [ramp_waveform] entry times values
    set voltages [lmap row [dict get [model::slope_table $times $values $entry 1e-9] table] {lindex $row 0}]
    expr {$voltages eq [lsort -real $voltages]}
} -result 1

test slope-stalled {a ramp that stalls gives rates near zero, not an error} -body {
    lassign [ramp_waveform] entry times values
    set flat [lmap value $values {expr {min($value, 0.05)}}]
    format %.0f [lindex [dict get [model::slope_table $times $flat $entry 1e-9] table] end 1]
} -result 0

test slope-short {a ramp too short for a table fails} -body {
    model::slope_table {0 1e-6} {0 0} [lindex [model::schedule {{4 1e-6}} 0] 0] 1e-9
} -returnCodes error -match glob -result {*8 counts*}

test pedestal-known {a -0.3 mV step after a ramp is read as -0.3 mV, not the ramp's own rise} -body {
    set entry [lindex [model::schedule {{20 2e-6}} 0] 0]
    set edge [dict get $entry hold_edge]
    set times {}
    set values {}
    for {set step 0} {$step <= 3000} {incr step} {
        set time [expr {$step * 1e-9}]
        lappend times $time
        if {$time <= $edge + 2e-9} {
            lappend values [expr {80e3 * $time}]
        } else {
            lappend values [expr {80e3 * ($edge + 2e-9) - 0.3e-3}]
        }
    }
    lassign [model::pedestal $times $values $entry 2e-9] level step
    list [format %.4f $level] [format %.3f [expr {1e3 * $step}]]
} -result {0.1160 -0.300}

test droop-known {a hold falling at 1 V/s gives -1 V/s} -body {
    set entry [lindex [model::schedule {{0 20e-6}} 0] 0]
    set times {}
    set values {}
    for {set step 0} {$step <= 300} {incr step} {
        set time [expr {$step * 0.1e-6}]
        lappend times $time
        lappend values [expr {0.5 - 1.0 * $time}]
    }
    format %.3f [lindex [model::droop $times $values $entry] 1]
} -result -1.000

test droop-short {a hold too short for a droop fails} -body {
    model::droop {0 1e-5} {0 0} [lindex [model::schedule {{0 2e-6}} 0] 0]
} -returnCodes error -match glob -result {*6.1 us*}

# A held node at 0 V for 10 us, then a code-255 ramp of 80 kV/s to 1.02 V. The sense node sits
# 1 mV below it, and the LED carries 0.3 uA plus the sense node over 1 kOhm, 100 ns late, and
# with late held until 0.4 us after the held node passes the offset.
proc driver_waveforms {late} {
    set schedule [model::schedule {{0 10e-6} {255 10e-6}} 1e-6]
    set start [dict get [lindex $schedule 1] ramp_start]
    set edge [dict get [lindex $schedule 1] hold_edge]
    set lit [expr {$start + 1e-3 / 80e3}]
    foreach name {times held sense current} {
        set $name {}
    }
    for {set step 0} {$step <= 3500} {incr step} {
        set time [expr {$step * 10e-9}]
        lappend times $time
        foreach {name when} [list level $time delayed [expr {$time - 100e-9}]] {
            set $name [expr {$when < $start ? 0.0 : 80e3 * (min($when, $edge) - $start)}]
        }
        lappend held $level
        lappend sense [expr {$level - 1e-3}]
        set value [expr {0.3e-6 + max(0.0, $delayed - 1e-3) / 1e3}]
        if {$late && $time < $lit + 0.4e-6} {
            set value 0.3e-6
        }
        lappend current $value
    }
    return [list $times $held $sense $current [lindex $schedule 0] [lindex $schedule 1]]
}

test driver-known {reads offset, resistance, keeper current and lag} -body {
    set result [model::driver {*}[driver_waveforms 0]]
    list [format %.3f [expr {1e3 * [dict get $result v_offset]}]] [format %.1f [dict get $result r_sense]] \
        [format %.3f [expr {1e6 * [dict get $result i_keeper]}]] [format %.0f [expr {1e9 * [dict get $result tau_driver]}]] \
        [format %.0f [expr {1e9 * [dict get $result recovery]}]]
} -result {1.000 1000.0 0.300 100 0}

test driver-recovery {a current held back out of code 0 gives the further delay} -body {
    set result [model::driver {*}[driver_waveforms 1]]
    expr {abs([dict get $result recovery] - 0.202e-6) < 10e-9}
} -result 1

test parameters-file {writes scalars, then tables, one line each} -body {
    set path $scratch/parameters.txt
    model::write_parameters $path {v_reset -1e-4} {slope {{0 8e4} {1 7.9e4}}}
    set stream [open $path]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    list [llength $lines] [lindex $lines 0 0] [lindex $lines 2 2]
} -result {3 v_reset 7.900000000e+04}

# LINEARITY
test linearity-ideal {a straight line has no DNL or INL} -body {
    set result [model::linearity [line 4e-3 -1e-4]]
    list [format %.6f [dict get $result dnl]] [format %.6f [dict get $result inl]] [format %.4f [expr {1e3 * [dict get $result lsb]}]]
} -result {0.000000 0.000000 4.0000}

test linearity-missing-step {a code that repeats its neighbour gives a DNL of 1} -body {
    set held [line 4e-3 0]
    dict set held 100 [dict get $held 99]
    format %.3f [dict get [model::linearity $held] dnl]
} -result 1.000

test linearity-codes {each code's DNL and INL land at their own code} -body {
    set held [line 4e-3 0]
    dict set held 100 [dict get $held 99]
    set result [model::linearity $held]
    list [llength [dict get $result dnl_codes]] [llength [dict get $result inl_codes]] \
        [format %.3f [lindex [dict get $result dnl_codes] 99]] [format %.3f [lindex [dict get $result dnl_codes] 100]] \
        [format %.3f [lindex [dict get $result inl_codes] 100]]
} -result {255 256 -1.000 1.000 -1.000}

test linearity-bow {a bow of 2 LSB at mid-scale gives an INL of 2} -body {
    set held [dict create]
    for {set code 0} {$code < 256} {incr code} {
        dict set held $code [expr {4e-3 * ($code + 2.0 * sin(3.14159265358979 * $code / 255))}]
    }
    format %.2f [dict get [model::linearity $held] inl]
} -result 2.00

test linearity-either-sign {a step half an LSB short or long gives the same DNL} -body {
    set short [line 4e-3 0]
    set long [line 4e-3 0]
    foreach code [dict keys $short] {
        if {$code >= 50} {
            dict set short $code [expr {[dict get $short $code] - 2e-3}]
            dict set long $code [expr {[dict get $long $code] + 2e-3}]
        }
    }
    list [format %.2f [dict get [model::linearity $short] dnl]] [format %.2f [dict get [model::linearity $long] dnl]]
} -result {0.50 0.50}

test linearity-missing {a missing code fails} -body {
    set held [line 4e-3 0]
    dict unset held 17
    model::linearity $held
} -returnCodes error -result {no held voltage for code 17}

test linearity-flat {a line that does not rise fails} -body {
    model::linearity [line 0 0.1]
} -returnCodes error -match glob -result {code 255 holds no more*}

test agreement-worst {the worst code is picked in either order} -body {
    set model [line 4e-3 0]
    set first [dict create 1 [expr {4e-3 + 2e-3}] 255 [expr {1.02 - 1e-3}]]
    set second [dict create 1 [expr {4e-3 - 1e-3}] 255 [expr {1.02 + 2e-3}]]
    list [format %.2f [model::agreement $model $first 4e-3]] [format %.2f [model::agreement $model $second 4e-3]]
} -result {0.50 0.50}

test agreement-empty {no transistor codes fails} -body {
    model::agreement [line 4e-3 0] {} 4e-3
} -returnCodes error -result {no transistor codes}

# Codes 0 to 4 of the model's line, with the transistors' as given.
proc transistor_codes {values} {
    set held [dict create]
    foreach code {0 1 2 3 4} value $values {
        dict set held $code $value
    }
    return $held
}

test steps-known {a transistor step 0.3 LSB short at code 2 gives 0.3} -body {
    set transistor [transistor_codes {0.0 4e-3 6.8e-3 10.8e-3 14.8e-3}]
    format %.3f [model::steps [line 4e-3 0] $transistor 4e-3]
} -result 0.300

test steps-offset {an offset common to every code is no step error} -body {
    set transistor [transistor_codes {1e-3 5e-3 9e-3 13e-3 17e-3}]
    format %.3f [model::steps [line 4e-3 0] $transistor 4e-3]
} -result 0.000

test steps-sign {a transistor line falling where the model rises gives twice the step} -body {
    set transistor [transistor_codes {0.0 -4e-3 -8e-3 -12e-3 -16e-3}]
    format %.3f [model::steps [line 4e-3 0] $transistor 4e-3]
} -result 2.000

test steps-worst {the worst step is picked at code 1 or at code 4} -body {
    set first [transistor_codes {0.0 5e-3 9e-3 13e-3 17.2e-3}]
    set second [transistor_codes {0.0 4.2e-3 8.2e-3 12.2e-3 17.2e-3}]
    list [format %.2f [model::steps [line 4e-3 0] $first 4e-3]] [format %.2f [model::steps [line 4e-3 0] $second 4e-3]]
} -result {0.25 0.25}

test steps-missing {a transistor run without code 3 fails} -body {
    set transistor [transistor_codes {0.0 4e-3 8e-3 12e-3 16e-3}]
    dict unset transistor 3
    model::steps [line 4e-3 0] $transistor 4e-3
} -returnCodes error -result {the transistors hold no code 3}

test steps-missing-zero {a transistor run without code 0 fails} -body {
    set transistor [transistor_codes {0.0 4e-3 8e-3 12e-3 16e-3}]
    dict unset transistor 0
    model::steps [line 4e-3 0] $transistor 4e-3
} -returnCodes error -result {the transistors hold no code 0}

test sweep-read {reads the model's held lines} -body {
    set path [write_file $scratch/sweep.log "VCD info\nheld 0 -1.0e-04\nheld 1 3.9e-03\n"]
    model::read_sweep $path
} -result {0 -0.0001 1 0.0039}

test sweep-garbled {a garbled held line fails} -body {
    set path [write_file $scratch/sweep2.log "held 0 -1.0e-04\nheld one 3.9e-03\n"]
    model::read_sweep $path
} -returnCodes error -match glob -result {garbled sweep line*}

test sweep-missing {a missing sweep fails} -body {
    model::read_sweep $scratch/none.log
} -returnCodes error -match glob -result {no sweep output*}

cleanupTests
