package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [makeDirectory measure_scratch]

proc write_file {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# An ASCII raw file as ngspice writes it, from a list of names and a list of rows.
proc write_raw {path names rows} {
    set text "Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: [llength $names]\nNo. Points: [llength $rows]\nVariables:\n"
    set index 0
    foreach name $names {
        append text "\t$index\t$name\tvoltage\n"
        incr index
    }
    append text "Values:\n"
    set point 0
    foreach row $rows {
        append text " $point\t[lindex $row 0]\n"
        foreach value [lrange $row 1 end] {
            append text "\t$value\n"
        }
        append text "\n"
        incr point
    }
    return [write_file $path $text]
}

proc ideal {code} {
    return [expr {$code * 1e-3 / 255}]
}

# FIGURES
test figures-read {reads meas and print lines} -body {
    set path [write_file $scratch/log1 "iled_code0          =  1.500000e-06 from=  1.0e-05 to=  2.0e-05\nx = 3\nnoise\n"]
    set figures [measure::read_figures $path]
    list [dict get $figures iled_code0] [dict get $figures x]
} -result {1.500000e-06 3}

test figures-missing {a missing log fails} -body {
    measure::read_figures $scratch/no_such_log
} -returnCodes error -match glob -result {no log at*}

# CHAIN ERROR
test chain-ideal {ideal currents give zero} -body {
    set currents [dict create]
    foreach code {0 1 64 128 192 255} {dict set currents $code [ideal $code]}
    format %.6f [measure::chain_error $currents {0 1 64 128 192 255}]
} -result 0.000000

test chain-known {one code 2 uA high gives 0.2 %} -body {
    set currents [dict create]
    foreach code {0 1 64 128 192 255} {dict set currents $code [ideal $code]}
    dict set currents 128 [expr {[ideal 128] + 2e-6}]
    format %.4f [measure::chain_error $currents {0 1 64 128 192 255}]
} -result 0.2000

test chain-worst-either-order {the worst is picked whichever code holds it} -body {
    set first [dict create]
    set second [dict create]
    foreach code {0 1 64 128 192 255} {
        dict set first $code [ideal $code]
        dict set second $code [ideal $code]
    }
    dict set first 1 [expr {[ideal 1] - 3e-6}]
    dict set first 255 [expr {[ideal 255] + 1e-6}]
    dict set second 1 [expr {[ideal 1] + 1e-6}]
    dict set second 255 [expr {[ideal 255] - 3e-6}]
    list [format %.4f [measure::chain_error $first {0 1 64 128 192 255}]] [format %.4f [measure::chain_error $second {0 1 64 128 192 255}]]
} -result {0.3000 0.3000}

test chain-double {twice the current reads as 100 % at full scale} -body {
    set currents [dict create]
    foreach code {0 1 64 128 192 255} {dict set currents $code [expr {2 * [ideal $code]}]}
    format %.2f [measure::chain_error $currents {0 1 64 128 192 255}]
} -result 100.00

test chain-missing {a missing code fails} -body {
    measure::chain_error [dict create 0 0 1 [ideal 1]] {0 1 64}
} -returnCodes error -result {no current for code 64}

test chain-garbled {a garbled current fails} -body {
    measure::chain_error [dict create 0 nan 1 [ideal 1]] {0 1}
} -returnCodes error -match glob -result {*not a number*}

test chain-currents-decks {codes from several deck logs are gathered} -body {
    set first [write_file $scratch/deck1.log "iled_code0          =  5.0e-07 from=  2.9e-05 to=  2.93e-05\niled_code1 = 4.2e-06\n"]
    set second [write_file $scratch/deck2.log "Total elapsed time (seconds) = 200\niled_code255 = 9.8e-04\n"]
    set currents [measure::chain_currents [list $first $second]]
    lmap {code current} $currents {format "%d %.2e" $code $current}
} -result {{0 5.00e-07} {1 4.20e-06} {255 9.80e-04}}

test chain-currents-known {the gathered decks give the known worst error} -body {
    set first [write_file $scratch/deck3.log "iled_code0 = 0\niled_code1 = [ideal 1]\n"]
    set second [write_file $scratch/deck4.log "iled_code255 = [expr {[ideal 255] - 3e-6}]\n"]
    format %.4f [measure::chain_error [measure::chain_currents [list $first $second]] {0 1 255}]
} -result 0.3000

test chain-currents-twice {a code read by two decks fails} -body {
    set first [write_file $scratch/deck5.log "iled_code64 = 2.5e-04\n"]
    set second [write_file $scratch/deck6.log "iled_code64 = 2.6e-04\n"]
    measure::chain_currents [list $first $second]
} -returnCodes error -result {code 64 is read by two decks}

test chain-currents-missing-log {a deck log that is not there fails} -body {
    measure::chain_currents [list $scratch/deck1.log $scratch/no_deck.log]
} -returnCodes error -match glob -result {no log at*}

test chain-currents-none {no deck logs fail} -body {
    measure::chain_currents {}
} -returnCodes error -result {no deck logs}

test chain-currents-missing-code {a deck that printed no current leaves its code missing} -body {
    set first [write_file $scratch/deck7.log "iled_code0 = 0\nError: measure  iled_code1 failed\n"]
    measure::chain_error [measure::chain_currents [list $first]] {0 1}
} -returnCodes error -result {no current for code 1}

test chain-currents-garbled {a garbled current fails} -body {
    set first [write_file $scratch/deck8.log "iled_code0 = nan\n"]
    measure::chain_currents [list $first]
} -returnCodes error -match glob -result {the current at code 0 in deck8.log is not a number*}

# CONTROL ANSWER
test answered-all {every strobe answered gives the count} -body {
    set path [write_file $scratch/answer1.log "busy_strobe1 = 9.1e-06\nbusy_strobe2 = 2.95e-05\n"]
    measure::strobes_answered $path 2
} -result 2

test answered-second-missing {a strobe with no BUSY rise fails} -body {
    set path [write_file $scratch/answer2.log "busy_strobe1 = 9.1e-06\nError: measure  busy_strobe2  (WHEN) : out of interval\n"]
    measure::strobes_answered $path 2
} -returnCodes error -result {BUSY did not rise after strobe 2 in answer2.log}

test answered-first-missing {the first strobe is checked too} -body {
    set path [write_file $scratch/answer3.log "busy_strobe2 = 2.95e-05\n"]
    measure::strobes_answered $path 2
} -returnCodes error -result {BUSY did not rise after strobe 1 in answer3.log}

test answered-garbled {a garbled BUSY time fails} -body {
    set path [write_file $scratch/answer4.log "busy_strobe1 = nan\n"]
    measure::strobes_answered $path 1
} -returnCodes error -match glob -result {the BUSY time of strobe 1 in answer4.log is not a number*}

test answered-no-log {a missing log fails} -body {
    measure::strobes_answered $scratch/no_answer.log 1
} -returnCodes error -match glob -result {no log at*}

# SETTLING
# A step at 13 us that settles with a 1 us time constant, from a strobe at 1 us.
proc step_waveform {final sign} {
    set times {}
    set values {}
    for {set step 0} {$step <= 3000} {incr step} {
        set time [expr {$step * 10e-9}]
        lappend times $time
        if {$time < 13e-6} {
            lappend values [expr {$sign > 0 ? 0.0 : 2 * $final}]
        } else {
            lappend values [expr {$final - $sign * $final * exp(-($time - 13e-6) / 1e-6)}]
        }
    }
    return [list $times $values]
}

test settle-rising {a rising exponential settles at tau ln(step / band)} -body {
    lassign [step_waveform 1e-3 1] times values
    set expected [expr {12e-6 + 1e-6 * log(1e-3 / $measure::lsb)}]
    expr {abs([measure::settle_time $times $values 1e-6 $measure::lsb 2e-6] - $expected) < 20e-9}
} -result 1

test settle-falling {a falling step settles in the same time} -body {
    lassign [step_waveform 1e-3 -1] times values
    set expected [expr {12e-6 + 1e-6 * log(1e-3 / $measure::lsb)}]
    expr {abs([measure::settle_time $times $values 1e-6 $measure::lsb 2e-6] - $expected) < 20e-9}
} -result 1

test settle-band {half the band takes tau ln 2 longer} -body {
    lassign [step_waveform 1e-3 1] times values
    set wide [measure::settle_time $times $values 1e-6 $measure::lsb 2e-6]
    set narrow [measure::settle_time $times $values 1e-6 [expr {$measure::lsb / 2}] 2e-6]
    expr {abs($narrow - $wide - 1e-6 * log(2)) < 20e-9}
} -result 1

test settle-unsettled {a run that ends still moving fails} -body {
    set times {0 1e-6 2e-6 3e-6 4e-6 5e-6}
    set values {0 0 1e-4 3e-4 6e-4 9e-4}
    measure::settle_time $times $values 0 $measure::lsb 2e-6
} -returnCodes error -match glob -result {not settled*}

test settle-short {a run shorter than the window fails} -body {
    measure::settle_time {0 1e-6} {0 0} 0.5e-6 $measure::lsb 2e-6
} -returnCodes error -result {the run ends before its final window}

# WAVEFORMS
test raw-read {reads names and columns} -body {
    set path [write_raw $scratch/a.raw {time v(a) v(x1.n)} {{0 0 1} {1e-9 0.5 2}}]
    set waveform [measure::read_raw $path]
    list [dict get $waveform names] [dict get $waveform columns v(x1.n)]
} -result {{time v(a) v(x1.n)} {1.0 2.0}}

test raw-cut {a raw file cut short fails} -body {
    set path [write_raw $scratch/b.raw {time v(a)} {{0 0} {1e-9 0.5}}]
    write_file $path [string range [read [set stream [open $path]]][close $stream] 0 end-8]
    measure::read_raw $path
} -returnCodes error -match glob -result {*cut off*}

test raw-garbled {a garbled value fails} -body {
    set path [write_raw $scratch/c.raw {time v(a)} {{0 0} {1e-9 x0.5}}]
    measure::read_raw $path
} -returnCodes error -match glob -result {*not a number*}

test raw-missing {a missing raw file fails} -body {
    measure::read_raw $scratch/none.raw
} -returnCodes error -match glob -result {no waveform file*}

# A binary raw file as ngspice writes it: the same header, then doubles point by point.
proc write_binary_raw {path names rows} {
    set text "Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: [llength $names]\nNo. Points: [llength $rows]\nVariables:\n"
    set index 0
    foreach name $names {
        append text "\t$index\t$name\tvoltage\n"
        incr index
    }
    append text "Binary:\n"
    set stream [open $path wb]
    puts -nonewline $stream $text
    foreach row $rows {
        puts -nonewline $stream [binary format q* $row]
    }
    close $stream
    return $path
}

test raw-binary {reads a binary raw file, keeping only the wanted columns} -body {
    set path [write_binary_raw $scratch/d.raw {time v(a) v(b)} {{0 0.25 1} {1e-9 0.5 2}}]
    set waveform [measure::read_raw $path {v(b)}]
    list [dict keys [dict get $waveform columns]] [dict get $waveform columns v(b)] [dict get $waveform columns time]
} -result {{time v(b)} {1.0 2.0} {0.0 1e-9}}

test raw-binary-cut {a binary raw file cut short fails} -body {
    set path [write_binary_raw $scratch/e.raw {time v(a)} {{0 0} {1e-9 0.5}}]
    set stream [open $path rb]
    set data [read $stream]
    close $stream
    set stream [open $path wb]
    puts -nonewline $stream [string range $data 0 end-4]
    close $stream
    measure::read_raw $path
} -returnCodes error -match glob -result {*cut off*}

# TERMINAL STRESS
set deck [file join $cases stress_deck.sp]
set stress_names {time v(n_a) v(n_b) v(n_g) v(xdut.xinner.mid)}

test stress-devices {finds both kit devices under two levels} -body {
    measure::devices [measure::read_netlist [list $deck]]
} -result {{xdut.xinner.xm1 sg13_hv_nmos {n_a n_g xdut.xinner.mid 0}} {xdut.xinner.xc1 cap_cmim {xdut.xinner.mid n_b}}}

test stress-known {the largest pair is found with its device and time} -body {
    set path [write_raw $scratch/s1.raw $stress_names {{0 0 0 0 0} {1e-9 3.2 0.1 1.0 0.4} {2e-9 1.0 0.0 0.0 0.5}}]
    measure::terminal_stress [measure::devices [measure::read_netlist [list $deck]]] [measure::read_raw $path]
} -result {3.2 xdut.xinner.xm1 {n_a 0} 1e-9}

test stress-either-order {the worst is picked on either device} -body {
    set first [write_raw $scratch/s2.raw $stress_names {{0 0 0 0 0} {1e-9 1.0 -2.5 1.0 0.5}}]
    set second [write_raw $scratch/s3.raw $stress_names {{0 0 0 0 0} {1e-9 2.7 0.0 1.0 0.5}}]
    set devices [measure::devices [measure::read_netlist [list $deck]]]
    list [lrange [measure::terminal_stress $devices [measure::read_raw $first]] 0 1] [lrange [measure::terminal_stress $devices [measure::read_raw $second]] 0 1]
} -result {{3.0 xdut.xinner.xc1} {2.7 xdut.xinner.xm1}}

test stress-missing-node {a terminal with no saved voltage fails} -body {
    set path [write_raw $scratch/s4.raw {time v(n_a) v(n_g)} {{0 0 0}}]
    measure::terminal_stress [measure::devices [measure::read_netlist [list $deck]]] [measure::read_raw $path]
} -returnCodes error -match glob -result {the waveform has no voltage of *}

test stress-no-devices {a deck without kit devices fails} -body {
    set path [write_raw $scratch/s5.raw {time v(a)} {{0 0}}]
    set plain [write_file $scratch/plain.sp "R1 a 0 1k\n"]
    measure::terminal_stress [measure::devices [measure::read_netlist [list $plain]]] [measure::read_raw $path]
} -returnCodes error -result {no kit device found under the top level}

test stress-ports {a subcircuit called with the wrong node count fails} -body {
    set bad [write_file $scratch/bad.sp ".subckt pair a b\nXM1 a b b b sg13_hv_nmos w=1u l=1u\n.ends\nX1 n1 pair\n"]
    measure::devices [measure::read_netlist [list $bad]]
} -returnCodes error -match glob -result {*connects 1 nodes to pair, which has 2 ports}

# THIN-OXIDE STRESS
set thin_deck [file join $cases stress_thin_deck.sp]
set thin_names {time v(n_a) v(n_b) v(n_g)}
set thin_models {sg13_lv_nmos sg13_lv_pmos}

test thin-known {only the thin-oxide device is judged, though the thick one sees more} -body {
    set path [write_raw $scratch/t1.raw $thin_names {{0 0 0 0} {1e-9 3.3 1.1 1.2} {2e-9 3.0 1.6 0.2}}]
    measure::terminal_stress [measure::devices [measure::read_netlist [list $thin_deck]]] [measure::read_raw $path] $thin_models
} -result {1.6 xmthin {n_b 0} 2e-9}

test thin-either-order {the worst thin pair is picked whichever time comes first} -body {
    set devices [measure::devices [measure::read_netlist [list $thin_deck]]]
    set first [write_raw $scratch/t2.raw $thin_names {{0 0 1.4 -0.1} {1e-9 0 0.5 0.9}}]
    set second [write_raw $scratch/t3.raw $thin_names {{0 0 0.5 0.9} {1e-9 0 1.4 -0.1}}]
    lassign [measure::terminal_stress $devices [measure::read_raw $first] $thin_models] volts_a - pair_a
    lassign [measure::terminal_stress $devices [measure::read_raw $second] $thin_models] volts_b - - time_b
    list $volts_a $pair_a $volts_b $time_b
} -result {1.5 {n_b n_g} 1.5 1e-9}

test thin-none {a deck without thin-oxide devices fails} -body {
    set path [write_raw $scratch/t4.raw $stress_names {{0 0 0 0 0}}]
    measure::terminal_stress [measure::devices [measure::read_netlist [list $deck]]] [measure::read_raw $path] $thin_models
} -returnCodes error -result {no device of sg13_lv_nmos, sg13_lv_pmos found under the top level}

cleanupTests
