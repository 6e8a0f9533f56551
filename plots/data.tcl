source [file join [file dirname [info script]] .. scripts model.tcl]

# Columns for the datasheet's plots, from the runs that make plots leaves in the folder given.

if {$argc != 1} {
    puts stderr "usage: tclsh plots/data.tcl FOLDER"
    exit 1
}
set folder [lindex $argv 0]

proc run_folder {pattern} {
    global folder
    set found [glob -nocomplain -type d [file join $folder {*}$pattern]]
    if {[llength $found] != 1} {
        error "expected one run folder for [join $pattern /], found [llength $found]"
    }
    return [lindex $found 0]
}

proc write_columns {path header rows} {
    set stream [open $path w]
    puts $stream "# $header"
    foreach row $rows {
        puts $stream [join $row " "]
    }
    close $stream
}

# Every point of a waveform column from start to stop, with time in us from origin.
proc window {columns name start stop origin scale} {
    set rows {}
    foreach time [dict get $columns time] value [dict get $columns $name] {
        if {$time >= $start && $time <= $stop} {
            lappend rows [list [format %.6g [expr {($time - $origin) * 1e6}]] [format %.9g [expr {$value * $scale}]]]
        }
    }
    if {![llength $rows]} {
        error "no points of $name from $start to $stop"
    }
    return $rows
}

if {[catch {
    # TRANSFER AND LINEARITY
    # Model bench at typ: every code of the model and the five transistor codes.
    set run [run_folder {model spec model typ}]
    set held [model::read_sweep [file join $run sweep.log]]
    set linearity [model::linearity $held]
    set rows {}
    for {set code 0} {$code < 256} {incr code} {
        set dnl [expr {$code ? [lindex [dict get $linearity dnl_codes] [expr {$code - 1}]] : 0.0}]
        lappend rows [list $code [dict get $held $code] [format %.5f $dnl] [format %.5f [lindex [dict get $linearity inl_codes] $code]]]
    }
    write_columns [file join $folder transfer.dat] "code held_v dnl_lsb inl_lsb" $rows
    set rows {}
    dict for {code value} [model::read_sweep [file join $run transistor.txt]] {
        lappend rows [list $code $value]
    }
    write_columns [file join $folder transistor.dat] "code held_v" $rows

    # CODE 255 SETTLING
    # Settle bench at typ: the LED current from the code-255 strobe.
    set run [run_folder {settle spec settle typ}]
    set strobe [measure::number [dict get [measure::read_figures [file join $run run.log]] strobe_s] strobe_s]
    set columns [dict get [measure::read_raw [file join $run settle.raw]] columns]
    write_columns [file join $folder settle.dat] "time_us current_ma" \
        [window $columns i(iled) [expr {$strobe - 2e-6}] [lindex [dict get $columns time] end] $strobe 1e3]

    # DROOP
    # Droop bench at fast_hot: the held node over the 200 us hold of code 255.
    set run [run_folder {droop spec droop fast_hot*}]
    set columns [dict get [measure::read_raw [file join $run droop.raw]] columns]
    set start [model::sample [dict get $columns time] [dict get $columns v(held)] 14.7e-6]
    set rows {}
    foreach row [window $columns v(held) 14.7e-6 214.7e-6 14.7e-6 1e3] {
        lappend rows [list [lindex $row 0] [format %.6f [expr {[lindex $row 1] - 1e3 * $start}]]]
    }
    write_columns [file join $folder droop.dat] "time_us change_mv" $rows

    # CODE 1 AFTER CODE 0
    # Steps bench at typ: the LED current around the code-1 strobe at 30 us.
    set run [run_folder {steps spec steps typ}]
    set columns [dict get [measure::read_raw [file join $run steps.raw]] columns]
    write_columns [file join $folder steps.dat] "time_us current_ua" \
        [window $columns i(vled_meter) 25e-6 50e-6 30e-6 1e6]
} message]} {
    puts stderr "plots: $message"
    exit 1
}
