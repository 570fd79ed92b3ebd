# holdoff_logic through the stock flow

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh flow/flow.tcl FOLDER"
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "$name does not name a folder"
    }
}
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file normalize [lindex $argv 0]]
set netlist [file join $root build logic holdoff_logic.v]
if {![file exists $netlist]} {
    fail "$netlist is missing; run make logic"
}

# Start from an empty folder
# The flow skips steps whose results look newer than their inputs, so an old run is removed.
file delete -force $work
file mkdir $work
puts "flow: running the stock flow on holdoff_logic in $work"

# Run every step up to the final report
set started [clock seconds]
set log [file join $work flow.log]
set command [list timeout 900 make -f $::env(FLOW_HOME)/Makefile -C $work \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
    FLOW_HOME=$::env(FLOW_HOME) finish]
set output [open $log w]
set pipe [open |[concat $command [list 2>@1]] r]
while {[gets $pipe line] >= 0} {
    puts $output $line
    if {[regexp {^Running \S+, stage (\S+)} $line -> stage]} {
        puts "flow: stage $stage"
    }
}
close $output
if {[catch {close $pipe}]} {
    puts stderr [exec tail -n 30 $log]
    fail "the flow stopped; see $log"
}
puts "flow: finished in [expr {[clock seconds] - $started}] s"

# Name the results
set results [file join $work results sky130hd holdoff_logic base]
foreach file {6_final.odb 6_final.v 6_final.def 6_final.spef} {
    if {![file exists [file join $results $file]]} {
        fail "the flow wrote no $file"
    }
}

# Write the routed netlist with every cell
# The flow's own 6_final.v leaves out the tap and fill cells, and this netlist keeps them, so that
# the SPICE conversion sees every cell of the layout.
set netlist [file join $work holdoff_logic.v]
set log [file join $work netlist.log]
set ::env(RESULTS) $results
set ::env(NETLIST) $netlist
if {[catch {exec openroad -no_init -exit [file join $root flow netlist.tcl] >& $log}] || ![file exists $netlist]} {
    fail "openroad wrote no routed netlist; see $log"
}
puts "flow: [exec sed -n {s/^netlist: //p} $log]"
puts "flow: wrote $netlist"
