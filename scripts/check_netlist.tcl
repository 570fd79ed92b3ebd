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
if {[regexp -nocase -line {^\S.*\mnet\d+\M} $text line]} {
    puts stderr "check_netlist: $netlist has an unnamed net: $line"
    exit 1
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
