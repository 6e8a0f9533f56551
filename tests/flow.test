package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts flow_reports.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases flow]
set known [file join $cases known]
set scratch [makeDirectory flow_scratch]

proc write_file {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# A copy of the known run in the scratch folder, with one file replaced.
proc known_copy {name file text} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy $::known $folder
    write_file [file join $folder $file] $text
    return $folder
}

# VIOLATIONS
test violations-known {three routing and two antenna violations give 5} -body {
    flow::violations $known $known [file join $known drc.log]
} -result 5

test violations-each {each count is read on its own} -body {
    set log [flow::read_report [file join $known 5_2_route.log]]
    list [flow::routing_violations [flow::read_report [file join $known 5_route_drc.rpt]] $log] \
        [flow::antenna_violations [flow::read_report [file join $known drt_antennas.log]] $log] \
        [flow::electrical_violations "max slew violation count 1\nmax fanout violation count 0\nmax cap violation count 2\n"] \
        [flow::drc_errors "M1.b: 4\nNumber of DRC errors: 4\n"]
} -result {3 2 3 4}

test violations-clean {an empty routing report with a zero count gives 0} -body {
    flow::routing_violations "" "\[INFO DRT-0199\]   Number of violations = 0.\n"
} -result 0

test violations-missing {a missing report fails} -body {
    set folder [known_copy missing 5_route_drc.rpt ""]
    file delete [file join $folder 5_route_drc.rpt]
    flow::violations $folder $folder [file join $folder drc.log]
} -returnCodes error -match glob -result {no report at *5_route_drc.rpt}

test violations-garbled-report {a garbled line in the routing report fails} -body {
    set folder [known_copy garbled 5_route_drc.rpt "violation type: Short\n\tsrcs: net:a net:b\nviolaton typ: Short\n"]
    flow::violations $folder $folder [file join $folder drc.log]
} -returnCodes error -match glob -result {garbled line in the routing report*}

test violations-garbled-count {a garbled count in the final report fails} -body {
    set folder [known_copy garbled_count 6_finish.rpt "max slew violation count 0\nmax fanout violation count -\nmax cap violation count 0\n"]
    flow::violations $folder $folder [file join $folder drc.log]
} -returnCodes error -match glob -result {*not a count*}

test violations-no-count {a log without the antenna count fails} -body {
    flow::antenna_violations "" "\[INFO DRT-0199\]   Number of violations = 0.\n"
} -returnCodes error -match glob -result {no count of antenna violations*}

test violations-disagree {a report that its log does not match fails} -body {
    flow::routing_violations "violation type: Short\n\tsrcs: net:a net:b\n" "\[INFO DRT-0199\]   Number of violations = 0.\n"
} -returnCodes error -result {the routing report lists 1 violations and its log 0}

# SLACK
test slack-negative {a slack of -0.25 reads as -0.25} -body {
    flow::worst_slack [flow::read_report [file join $cases violated.rpt]] max_delay/setup
} -result -0.25

test slack-hold {hold is read from its own groups} -body {
    flow::worst_slack [flow::read_report [file join $cases violated.rpt]] min_delay/hold
} -result -0.1

test slack-either-order {the worst group is picked whichever comes first} -body {
    set first [flow::read_report [file join $cases order_a.rpt]]
    set second [flow::read_report [file join $cases order_b.rpt]]
    list [flow::worst_slack $first max_delay/setup] [flow::worst_slack $second max_delay/setup] \
        [flow::worst_slack $first min_delay/hold] [flow::worst_slack $second min_delay/hold]
} -result {23.5601 23.5601 0.3727 0.3727}

test slack-garbled {a garbled slack fails} -body {
    flow::worst_slack "max_delay/setup group clk\nbusy (output)   39.9000   40.1500   -0.2S00 (VIOLATED)\n" max_delay/setup
} -returnCodes error -match glob -result {*not a number*}

test slack-verdict {a negative slack marked met fails} -body {
    flow::worst_slack "max_delay/setup group clk\nbusy (output)   39.9000   40.1500   -0.2500 (MET)\n" max_delay/setup
} -returnCodes error -match glob -result {slack and verdict disagree*}

test slack-no-group {a report without the check fails} -body {
    flow::worst_slack [flow::read_report [file join $cases order_a.rpt]] max_delay/recovery
} -returnCodes error -result {no max_delay/recovery group in the timing report}

test slack-empty-group {a group without a path fails} -body {
    flow::worst_slack "max_delay/setup group clk\n\nEndpoint   Delay   Delay   Slack\n" max_delay/setup
} -returnCodes error -match glob -result {*has no path}

test slack-missing {a missing timing report fails} -body {
    flow::read_report [file join $scratch no_such.rpt]
} -returnCodes error -match glob -result {no report at*}

test annotation-count {the count of unannotated drivers is read} -body {
    list [flow::unannotated [flow::read_report [file join $cases order_a.rpt]]] [flow::unannotated "unannotated drivers 2\n"]
} -result {0 2}

test annotation-garbled {a garbled count of unannotated drivers fails} -body {
    flow::unannotated "unannotated drivers two\n"
} -returnCodes error -match glob -result {*not a count*}

cleanupTests
