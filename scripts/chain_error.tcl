source [file join [file dirname [info script]] measure.tcl]

# CHAIN ERROR
# Reads the currents that benches/chain.sp prints and gives the worst error in % of 1 mA.
set codes {0 1 64 128 192 255}
if {[catch {
    set figures [measure::read_figures [file join $env(SIGNOFF_DIR) run.log]]
    set currents [dict create]
    foreach code $codes {
        if {[dict exists $figures iled_code$code]} {
            dict set currents $code [dict get $figures iled_code$code]
        }
    }
    set error [measure::chain_error $currents $codes]
} message]} {
    puts stderr "chain_error: $message"
    exit 1
}
puts [format "error_pct = %.4f" $error]
