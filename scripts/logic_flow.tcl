# Logic flow bench

source [file join [file dirname [info script]] flow_report.tcl]

proc fail {message} {
    puts stderr "logic_flow: $message"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set work [file join $::env(SIGNOFF_DIR) flow]

# Run the flow in the bench's own folder
puts "logic_flow: running flow/flow.tcl in $work"
if {[catch {exec [info nameofexecutable] flow/flow.tcl $work >@ stdout 2>@ stderr}]} {
    fail "the flow failed"
}
set logs [file join $work logs sky130hd holdoff_logic base]
set reports [file join $work reports sky130hd holdoff_logic base]
set results [file join $work results sky130hd holdoff_logic base]

# Read the final reports
if {[catch {
    set derates [flow_report::derates [file join $results 6_final.sdc]]
    set corners [flow_report::corners [file join $logs 6_report.log]]
    set slacks [flow_report::slacks [file join $logs 6_report.json]]
    set violations [flow_report::route_violations [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]]
} message]} {
    fail $message
}
if {$corners ne {fast slow}} {
    fail "the final report read the corners {$corners}, not slow and fast"
}
if {abs([dict get $derates early] - 0.95) > 1e-6 || abs([dict get $derates late] - 1.05) > 1e-6} {
    fail "the final constraints derate by $derates, not 5%"
}
puts "logic_flow: timed at the corners [join $corners { and }] with derates $derates"

puts "setup_slack_ns = [format %.4f [dict get $slacks setup]]"
puts "hold_slack_ns = [format %.4f [dict get $slacks hold]]"
puts "route_violations = $violations"
