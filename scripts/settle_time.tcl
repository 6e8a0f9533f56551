source [file join [file dirname [info script]] measure.tcl]

# SETTLING TIME
# Reads the LED current that benches/settle.sp writes and the strobe time that it prints.
if {[catch {
    set figures [measure::read_figures [file join $env(SIGNOFF_DIR) run.log]]
    if {![dict exists $figures strobe_s]} {
        error "the log has no strobe_s"
    }
    set start [measure::number [dict get $figures strobe_s] strobe_s]
    set waveform [measure::read_raw [file join $env(SIGNOFF_DIR) settle.raw]]
    set columns [dict get $waveform columns]
    # ngspice names a vector made from a current i(NAME) in the raw file.
    if {![dict exists $columns i(iled)]} {
        error "settle.raw has no i(iled)"
    }
    set settle [measure::settle_time [dict get $columns time] [dict get $columns i(iled)] $start $measure::lsb 2e-6]
} message]} {
    puts stderr "settle_time: $message"
    exit 1
}
puts [format "settle_us = %.4f" [expr {$settle * 1e6}]]
