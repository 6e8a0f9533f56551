source [file join [file dirname [info script]] measure.tcl]

# CHAIN ERROR
# Reads the currents that the chain's decks print in their logs, chain_*.log in SIGNOFF_DIR, and
# gives the worst error in % of 1 mA.
set codes {0 1 64 128 192 255}
if {[catch {
    set logs [lsort [glob -nocomplain -directory $env(SIGNOFF_DIR) chain_*.log]]
    set currents [measure::chain_currents $logs]
    set error [measure::chain_error $currents $codes]
} message]} {
    puts stderr "chain_error: $message"
    exit 1
}
foreach code $codes {
    puts [format "iled_code%d = %.6e" $code [dict get $currents $code]]
}
puts [format "error_pct = %.4f" $error]
