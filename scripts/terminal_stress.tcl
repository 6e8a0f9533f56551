source [file join [file dirname [info script]] measure.tcl]

# TERMINAL STRESS
# Reads the deck as it ran and the node voltages that it wrote to stress.raw. With the argument
# thin, the thin-oxide devices are also judged on their own.
set thin [expr {[lindex $argv 0] eq "thin"}]
if {[catch {
    set folder $env(SIGNOFF_DIR)
    set netlist [measure::read_netlist [list [file join $folder cells.spice] [file join $folder run.sp]]]
    set devices [measure::devices $netlist]
    set waveform [measure::read_raw [file join $folder stress.raw] [measure::terminal_vectors $devices]]
    lassign [measure::terminal_stress $devices $waveform] volts instance pair time
    if {$thin} {
        lassign [measure::terminal_stress $devices $waveform {sg13_lv_nmos sg13_lv_pmos}] thin_volts thin_instance thin_pair thin_time
    }
} message]} {
    puts stderr "terminal_stress: $message"
    exit 1
}
puts "worst pair: $instance between $pair at [format %.4g $time] s"
puts [format "vmax_v = %.4f" $volts]
if {$thin} {
    puts "worst thin-oxide pair: $thin_instance between $thin_pair at [format %.4g $thin_time] s"
    puts [format "lv_vmax_v = %.4f" $thin_volts]
}
