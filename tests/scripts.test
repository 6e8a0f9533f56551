package require tcltest
namespace import ::tcltest::*

# The entry scripts that signoff runs after a deck, on run folders with known contents.
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [makeDirectory scripts_scratch]

proc run_script {script folder args} {
    set ::env(SIGNOFF_DIR) $folder
    if {[catch {exec tclsh [file join $::root scripts $script] {*}$args 2>@1} output]} {
        return [list failed $output]
    }
    return $output
}

# Copies the case's deck logs into a scratch folder, each through edit {name lines}.
proc chain_folder {name edit} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach path [glob -directory [file join $::cases chain_run] chain_*.log] {
        set stream [open $path]
        set lines [split [string trim [read $stream]] \n]
        close $stream
        set lines [apply $edit [file tail $path] $lines]
        if {$lines ne "drop"} {
            set stream [open [file join $folder [file tail $path]] w]
            puts $stream [join $lines \n]
            close $stream
        }
    }
    return $folder
}

test chain-script {the worst code sets the figure, read from three decks} -body {
    lindex [split [run_script chain_error.tcl [file join $cases chain_run]] \n] end
} -result {error_pct = 2.0000}

test chain-script-currents {each code's current is printed once} -body {
    regexp -all {iled_code\d+ = } [run_script chain_error.tcl [file join $cases chain_run]]
} -result 6

test chain-script-missing {a deck log without code 255 fails} -body {
    set folder [chain_folder chain_missing {{name lines} {
        expr {$name eq "chain_3.log" ? [lrange $lines 0 end-1] : $lines}
    }}]
    lindex [run_script chain_error.tcl $folder] 0
} -result failed

test chain-script-missing-deck {a deck that left no log fails} -body {
    set folder [chain_folder chain_no_deck {{name lines} {
        expr {$name eq "chain_2.log" ? "drop" : $lines}
    }}]
    lindex [run_script chain_error.tcl $folder] 0
} -result failed

test chain-script-no-decks {a folder without deck logs fails} -body {
    file mkdir $scratch/chain_empty
    lindex [run_script chain_error.tcl $scratch/chain_empty] 0
} -result failed

test settle-script {a step with a 1 us time constant from a strobe at 1 us} -body {
    file mkdir $scratch/settle
    set stream [open $scratch/settle/run.log w]
    puts $stream "strobe_s            =  1.000000e-06"
    close $stream
    set text "Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3001\nVariables:\n\t0\ttime\ttime\n\t1\ti(iled)\tcurrent\nValues:\n"
    for {set step 0} {$step <= 3000} {incr step} {
        set time [expr {$step * 10e-9}]
        set value [expr {$time < 13e-6 ? 0.0 : 1e-3 * (1 - exp(-($time - 13e-6) / 1e-6))}]
        append text " $step\t$time\n\t$value\n\n"
    }
    set stream [open $scratch/settle/settle.raw w]
    puts -nonewline $stream $text
    close $stream
    regexp {settle_us = (\S+)} [run_script settle_time.tcl $scratch/settle] -> figure
    expr {abs($figure - (12 + log(255))) < 0.02}
} -result 1

test settle-script-no-strobe {a log without the strobe time fails} -body {
    file mkdir $scratch/settle_nostrobe
    file copy -force $scratch/settle/settle.raw $scratch/settle_nostrobe/settle.raw
    close [open $scratch/settle_nostrobe/run.log w]
    lindex [run_script settle_time.tcl $scratch/settle_nostrobe] 0
} -result failed

test stress-script {the worst pair of a small deck} -body {
    file mkdir $scratch/stress
    file copy -force [file join $cases stress_deck.sp] $scratch/stress/run.sp
    close [open $scratch/stress/cells.spice w]
    set names {time v(n_a) v(n_b) v(n_g) v(xdut.xinner.mid)}
    set text "Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 5\nNo. Points: 2\nVariables:\n"
    set index 0
    foreach name $names {
        append text "\t$index\t$name\tvoltage\n"
        incr index
    }
    append text "Binary:\n"
    set stream [open $scratch/stress/stress.raw wb]
    puts -nonewline $stream $text
    puts -nonewline $stream [binary format q* {0 0 0 0 0 1e-9 1.5 -2.0 0.5 0.2}]
    close $stream
    lindex [split [run_script terminal_stress.tcl $scratch/stress] \n] end
} -result {vmax_v = 2.2000}

test stress-script-no-raw {a run folder without stress.raw fails} -body {
    file mkdir $scratch/stress_noraw
    file copy -force [file join $cases stress_deck.sp] $scratch/stress_noraw/run.sp
    close [open $scratch/stress_noraw/cells.spice w]
    lindex [run_script terminal_stress.tcl $scratch/stress_noraw] 0
} -result failed

test stress-script-thin {the thin-oxide device is judged on its own} -body {
    file mkdir $scratch/stress_thin
    file copy -force [file join $cases stress_thin_deck.sp] $scratch/stress_thin/run.sp
    close [open $scratch/stress_thin/cells.spice w]
    set text "Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\nNo. Points: 2\nVariables:\n"
    set index 0
    foreach name {time v(n_a) v(n_b) v(n_g)} {
        append text "\t$index\t$name\tvoltage\n"
        incr index
    }
    append text "Binary:\n"
    set stream [open $scratch/stress_thin/stress.raw wb]
    puts -nonewline $stream $text
    puts -nonewline $stream [binary format q* {0 0 0 0 1e-9 3.3 1.1 1.6}]
    close $stream
    set lines [split [run_script terminal_stress.tcl $scratch/stress_thin thin] \n]
    list [lindex $lines 1] [lindex $lines end]
} -result {{vmax_v = 3.3000} {lv_vmax_v = 1.6000}}

test stress-script-thin-none {asked for thin-oxide devices, a deck without them fails} -body {
    lindex [run_script terminal_stress.tcl $scratch/stress thin] 0
} -result failed

cleanupTests
