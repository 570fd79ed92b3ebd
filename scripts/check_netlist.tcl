# Netlist sanity check

# Fail on an empty netlist, a floating pin or an xschem error.
lassign $argv netlist log
if {![file exists $netlist]} {
    puts stderr "check_netlist: $netlist was not written"
    exit 1
}
set handle [open $netlist]
set text [read $handle]
close $handle
if {![regexp -line {^\.subckt (\S+)} $text -> name]} {
    puts stderr "check_netlist: $netlist has no .subckt"
    exit 1
}
if {![regexp -line {^\.ends} $text]} {
    puts stderr "check_netlist: $netlist has no .ends"
    exit 1
}
# Count the pins on each net; a net that is no port needs two
regexp -line {^\.subckt \S+ (.*)$} $text -> ports
set pins [dict create]
foreach line [split [regsub -all {\n\+} $text " "] "\n"] {
    set words [regexp -all -inline {\S+} $line]
    switch -regexp -- [lindex $words 0] {
        {^[Xx]} {
            set last [lsearch -regexp $words {^sky130_}]
            set nodes [lrange $words 1 [expr {$last - 1}]]
        }
        {^[CcRr]} {
            set nodes [lrange $words 1 2]
        }
        default {
            continue
        }
    }
    foreach node $nodes {
        dict incr pins $node
    }
}
dict for {node count} $pins {
    if {$count < 2 && $node ni $ports} {
        puts stderr "check_netlist: $netlist has a net on one pin only: $node"
        exit 1
    }
}
set handle [open $log]
set messages [read $handle]
close $handle
foreach pattern {{(?i)error} {(?i)not found} {(?i)unconnected}} {
    if {[regexp -line $pattern $messages line]} {
        puts stderr "check_netlist: xschem reported: $line"
        exit 1
    }
}
puts "check_netlist: $name ok"
