# Flow report figures

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts flow_report.tcl]
set cases [file join $here .. cases]

test slacks "setup and hold slack are read under their own keys" -body {
    flow_report::slacks [file join $cases flow_metrics.json]
} -result {setup 0.25 hold -0.031}
test slacks-missing-key "metrics without a hold slack fail" -body {
    flow_report::slacks [file join $cases flow_metrics_no_hold.json]
} -returnCodes error -match glob -result {*finish__timing__hold__ws*}
test slacks-truncated "metrics cut short fail" -body {
    flow_report::slacks [file join $cases flow_metrics_truncated.json]
} -returnCodes error -match glob -result {*no JSON*}
test slacks-missing-file "a missing metrics file fails" -body {
    flow_report::slacks [file join $cases no_such.json]
} -returnCodes error -match glob -result {*missing*}

test corners "both corners read by the final report are listed once" -body {
    flow_report::corners [file join $cases flow_report.log]
} -result {fast slow}

test violations "two listed violations agree with the log's last count" -body {
    flow_report::route_violations [file join $cases flow_route_two.rpt] [file join $cases flow_route_two.log]
} -result 2
test violations-clean "an empty report and a last count of 0 give 0" -body {
    flow_report::route_violations [file join $cases flow_route_clean.rpt] [file join $cases flow_route_clean.log]
} -result 0
test violations-disagree "a report and a log that disagree fail" -body {
    flow_report::route_violations [file join $cases flow_route_two.rpt] [file join $cases flow_route_clean.log]
} -returnCodes error -match glob -result {*ends on 0 violations*lists 2*}
test violations-garbled "a report without violation entries that is not empty fails" -body {
    flow_report::route_violations [file join $cases flow_route_garbled.rpt] [file join $cases flow_route_clean.log]
} -returnCodes error -match glob -result {*not empty*}
test violations-no-count "a log without a count fails" -body {
    flow_report::route_violations [file join $cases flow_route_clean.rpt] [file join $cases flow_report.log]
} -returnCodes error -match glob -result {*no count*}
test violations-missing "a missing report fails" -body {
    flow_report::route_violations [file join $cases no_such.rpt] [file join $cases flow_route_clean.log]
} -returnCodes error -match glob -result {*missing*}

test derates "early and late derates on every cell and net are read" -body {
    flow_report::derates [file join $cases flow_final.sdc]
} -result {early 0.9500 late 1.0500}
test derates-cells-only "a late derate on cells alone does not count" -body {
    flow_report::derates [file join $cases flow_final_no_late.sdc]
} -returnCodes error -match glob -result {*no late derate*}

cleanupTests
