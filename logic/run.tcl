source [file join [file dirname [info script]] .. scripts logic.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} elseif {$argc > 0} {
    set folder [lindex $argv 0]
} else {
    set folder build/logic
}
set folder [file normalize $folder]
file mkdir $folder

if {[catch {
    # CONTROL BENCH
    logic::run $folder/control_bench_compile.log iverilog -g2012 -Wall -o $folder/control_bench.vvp \
        $root/logic/control_bench.sv $root/model/snoramp_model.sv $root/rtl/snoramp_control.sv
    logic::run $folder/control_bench.log vvp -n $folder/control_bench.vvp \
        +parameters=$root/tests/cases/model_typical.txt
    set failures [logic::figure $folder/control_bench.log failures]

    # RESET TEST
    logic::run $folder/reset_test_compile.log iverilog -g2012 -Wall -o $folder/reset_test.vvp \
        $root/logic/reset_test.sv $root/rtl/snoramp_control.sv
    logic::run $folder/reset_test.log vvp -n $folder/reset_test.vvp
    set unknown [logic::figure $folder/reset_test.log unknown_outputs]
} message]} {
    puts stderr "logic bench: $message"
    exit 1
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
