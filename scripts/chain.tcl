# The whole chain, cosimulated, at codes 0, 1, 64, 128, 192 and 255, as four decks that run side
# by side. Each deck powers the channel up, releases RST_N and strobes two codes 20.4 us apart, and
# each code is read from 20 to 20.3 us after its strobe, the settling time that the specification
# allows. scripts/chain_error.tcl then reads the decks' logs.

set root [pwd]
source [file join $root scripts measure.tcl]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "chain: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set kit [file join $env(PDK_ROOT) ihp-sg13g2]

# Each code follows the code it follows in the order 0, 1, 64, 128, 192, 255, since the reading
# 20 us after the strobe still carries a little of the step from the code before. Code 192 after
# an idle channel read 0.3 uA above code 192 after code 128 at typ and 0.46 uA at fast_hot, so
# codes 192 and 255 each have a deck that strobes the code before first and does not read it. A
# third strobe in a deck took it past 5 minutes at slow_cold on a busy machine. Code 64 after an
# idle channel read within 0.03 uA of code 64 after code 1.
set groups {{{} {0 1}} {{} {64 128}} {128 192} {192 255}}

# Decks run at once unless CHAIN_JOBS asks for fewer, for a shared machine.
set jobs [llength $groups]
if {[info exists env(CHAIN_JOBS)]} {
    if {![string is integer -strict $env(CHAIN_JOBS)] || $env(CHAIN_JOBS) < 1} {
        puts stderr "chain: CHAIN_JOBS must be a count"
        exit 1
    }
    set jobs $env(CHAIN_JOBS)
}

proc write_file {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

proc microseconds {time} {
    return [format %.6gu [expr {$time * 1e6}]]
}

# PWL text of a logic line from {time level} changes, with 1 ns edges, wrapped for SPICE.
proc pwl {name node changes} {
    set points [list 0 0]
    set level 0
    foreach {time next} $changes {
        if {$next == $level} {
            continue
        }
        lappend points [microseconds $time] [expr {$level ? "{vddd}" : 0}]
        lappend points [microseconds [expr {$time + 1e-9}]] [expr {$next ? "{vddd}" : 0}]
        set level $next
    }
    set text "$name $node 0 pwl("
    set width [string length $text]
    foreach {time value} $points {
        if {$width > 90} {
            append text "\n+"
            set width 1
        }
        append text " $time $value"
        incr width [expr {[string length $time] + [string length $value] + 2}]
    }
    return "$text)\n"
}

# A deck in the run folder includes a copy of the top level with its include paths filled in,
# and finds the compiled control through a link in the folder.
proc top_level {} {
    global root folder
    set stream [open [file join $root circuits snoramp.sp]]
    set text [read $stream]
    close $stream
    regsub -all -line {^\.include (\S+)$} $text ".include [file join $root circuits]/\\1" text
    write_file [file join $folder snoramp.sp] $text
    set link [file join $folder snoramp_control.vvp]
    file delete $link
    file link -symbolic $link [file join $root build rtl snoramp_control.vvp]
}

proc deck {name lead codes} {
    global env root kit
    set first 9e-6
    set spacing 20.4e-6
    set strobes {}
    set changes {}
    set measures ""
    set strobed [concat $lead $codes]
    for {set index 0} {$index < [llength $strobed]} {incr index} {
        set code [lindex $strobed $index]
        set strobe [expr {$first + $index * $spacing}]
        lappend strobes $strobe 1 [expr {$strobe + 0.5e-6}] 0
        lappend changes [expr {$strobe - 0.5e-6}] $code
        append measures "meas tran busy_strobe[expr {$index + 1}] when v(busy)=0.5 rise=1\
            from=[microseconds $strobe] to=[microseconds [expr {$strobe + 1e-6}]]\n"
        if {$code ni $codes} {
            continue
        }
        append measures "meas tran iled_code$code avg i(vled_meter) from=[microseconds [expr {$strobe + 20e-6}]]\
            to=[microseconds [expr {$strobe + 20.3e-6}]]\n"
    }
    set stop [expr {$strobe + 20.3e-6}]

    set text "* snoramp chain: LED current at [expr {[llength $codes] > 1 ? "codes" : "code"}] [join $codes { and }]"
    if {[llength $lead]} {
        append text " after code [join $lead { and }]"
    }
    append text "\n"
    append text ".include $env(SIGNOFF_HEADER)\n"
    append text ".include $env(SIGNOFF_NETLIST)\n"
    append text ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
    append text ".include snoramp.sp\n"
    append text ".param ledcase=0\n"
    append text ".include [file join $root benches cosimulated.sp]\n"
    append text ".include [file join $root benches surroundings.sp]\n\n"
    append text "* LOGIC INPUTS\n"
    append text "* The clock starts at 7.5 us and RST_N is released at 8 us. Each code is set 0.5 us before\n"
    append text "* its strobe.\n"
    append text "Vclk clk_source 0 pulse(0 {vddd} 7.525u 1n 1n 24n 50n)\n"
    append text [pwl Vrst_n rst_n_source {8e-6 1}]
    append text [pwl Vstrobe strobe_source $strobes]
    for {set bit 0} {$bit < 8} {incr bit} {
        set bits {}
        foreach {time code} $changes {
            lappend bits $time [expr {($code >> $bit) & 1}]
        }
        append text [pwl Vcode$bit code${bit}_source $bits]
    }
    append text ".include [file join $root benches pins.sp]\n\n"
    append text "* MEASUREMENT\n.control\nsave i(vled_meter) v(strobe) v(busy)\n"
    # A step limit of 2 ns, as in the other cosimulated decks (benches/cosimulated.sp).
    append text "tran 5n [microseconds $stop] 0 2n\n$measures"
    append text "rusage time\n.endc\n.end\n"
    write_file [file join $::folder $name.sp] $text
}

# One ngspice run in the background, its output copied into its log.
proc start {name} {
    set pipe [open "|ngspice -b $name.sp 2>@1" r]
    set log [open $name.log w]
    chan copy $pipe $log -command [list finish $name $pipe $log]
}

proc finish {name pipe log bytes {problem {}}} {
    global failed
    close $log
    chan configure $pipe -blocking 1
    if {[catch {close $pipe}] || $problem ne ""} {
        lappend failed $name
    }
    set ::finished $name
}

# RUNS
# A deck that fails leaves its codes out of its log, which chain_error.tcl does not accept.
if {[catch {
    cd $folder
    write_file .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n[join [lmap model {psp103 psp103_nqs r3_cmc mosvar} {
        string cat "osdi " [file join $kit libs.tech ngspice osdi $model.osdi]
    }] \n]\n"
    set env(SPICE_USERINIT_DIR) $folder
    top_level
    set names {}
    set index 0
    foreach group $groups {
        incr index
        deck chain_$index {*}$group
        lappend names chain_$index
    }
    set waiting $names
    set running 0
    set failed {}
    while {[llength $waiting] || $running} {
        while {[llength $waiting] && $running < $jobs} {
            set waiting [lassign $waiting name]
            start $name
            incr running
        }
        vwait ::finished
        incr running -1
    }
    if {[llength $failed]} {
        error "ngspice failed on [join $failed {, }] (see their logs)"
    }

    # A control that never ran leaves BUSY low after a strobe.
    foreach name $names group $groups {
        measure::strobes_answered [file join $folder $name.log] [llength [concat {*}$group]]
    }
} message]} {
    puts stderr "chain: $message"
    exit 1
}

if {[catch {exec tclsh [file join $root scripts chain_error.tcl] 2>@1} output]} {
    puts stderr $output
    exit 1
}
puts $output
