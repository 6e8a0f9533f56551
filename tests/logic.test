package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts logic.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [makeDirectory logic_scratch]

# FIGURES
test figure-known {reads the count of failures, not the count of printed ones} -body {
    logic::figure $cases/logic_bench_failed.log failures
} -result 14

test figure-reset {reads the count of unknown outputs} -body {
    logic::figure $cases/logic_reset.log unknown_outputs
} -result 1

test figure-other-name {a log without the asked name fails} -body {
    logic::figure $cases/logic_reset.log failures
} -returnCodes error -match glob -result {no failures line in *}

test figure-stopped {a bench stopped by its watchdog has no figure and fails} -body {
    logic::figure $cases/logic_bench_stopped.log failures
} -returnCodes error -match glob -result {no failures line in *}

test figure-garbled {a count that is not a whole number fails} -body {
    logic::figure $cases/logic_bench_garbled.log failures
} -returnCodes error -match glob -result {garbled failures line 'failures = 1.5'*}

test figure-twice {two figure lines fail} -body {
    logic::figure $cases/logic_bench_twice.log failures
} -returnCodes error -match glob -result {2 failures lines in *}

test figure-missing {a missing log fails} -body {
    logic::figure $cases/none.log failures
} -returnCodes error -match glob -result {no output at *}

# RUNS
test run-passes {a command that ends well leaves its output in the log} -body {
    logic::run $scratch/good.log sh -c {echo failures = 0}
    logic::figure $scratch/good.log failures
} -result 0

test run-exit {a command that exits non-zero fails, whatever it printed} -body {
    logic::run $scratch/bad.log sh -c {echo failures = 0; exit 1}
} -returnCodes error -match glob -result {sh failed (child process exited abnormally), see *}

test run-killed {a command that is killed fails} -body {
    logic::run $scratch/killed.log sh -c {kill -SEGV $$}
} -returnCodes error -match glob -result {sh failed*}

test run-missing {a command that does not exist fails} -body {
    logic::run $scratch/none.log no_such_simulator
} -returnCodes error -match glob -result {no_such_simulator failed*}

cleanupTests
