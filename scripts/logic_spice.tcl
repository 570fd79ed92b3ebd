# Hold-off logic to SPICE

package require json

set top holdoff_logic
set input [lindex [concat $argv build/logic/$top.json] 0]
set output [lindex [concat [lrange $argv 1 end] build/logic/$top.spice] 0]
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set ports {clk code0 code1 code2 code3 code4 code5 pd det_in ready_in rel det vddd vss}
set supplies {VPWR vddd VPB vddd VGND vss VNB vss}

proc fail {message} {
    puts stderr "logic_spice: $message"
    exit 1
}

# Read the kit port order
puts "logic_spice: reading [file tail $kit]"
set handle [open $kit]
set pin_order [dict create]
set devices [dict create]
set line ""
set current ""
while {[gets $handle part] >= 0} {
    if {[string match +* $part]} {
        append line " [string range $part 1 end]"
        continue
    }
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        dict set pin_order $name [regexp -all -inline {\S+} $pins]
        dict set devices $name 0
        set current $name
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set current ""
    } elseif {$current ne "" && [regexp -nocase {^[xmrcd]} $line]} {
        dict incr devices $current
    }
    set line $part
}
if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
    dict set pin_order $name [regexp -all -inline {\S+} $pins]
}
close $handle

# Read the synthesised netlist
puts "logic_spice: reading $input"
if {![file exists $input]} {
    fail "$input is missing; run make logic"
}
set handle [open $input]
set design [::json::json2dict [read $handle]]
close $handle
if {![dict exists $design modules $top]} {
    fail "$input has no module $top"
}
set module [dict get $design modules $top]

# Name every bit, ports first
set bit_name [dict create]
dict for {port info} [dict get $module ports] {
    set bits [dict get $info bits]
    if {[llength $bits] == 1} {
        dict set bit_name [lindex $bits 0] $port
    } else {
        set index 0
        foreach bit $bits {
            dict set bit_name $bit $port$index
            incr index
        }
    }
}
# Single-bit names win over bus bits
foreach pass {scalar bus} {
    dict for {net info} [dict get $module netnames] {
        set bits [dict get $info bits]
        if {[dict get $info hide_name] || ($pass eq "scalar") != ([llength $bits] == 1)} {
            continue
        }
        set index 0
        foreach bit $bits {
            if {![dict exists $bit_name $bit]} {
                set name [regsub -all {[^A-Za-z0-9_]} $net _]
                if {[llength $bits] > 1} {
                    append name _$index
                }
                dict set bit_name $bit $name
            }
            incr index
        }
    }
}
foreach port $ports {
    if {$port ni {vddd vss} && $port ni [dict values $bit_name]} {
        fail "port $port is not in the synthesised netlist"
    }
}

proc net_of {bit} {
    global bit_name
    if {$bit in {0 1 x z}} {
        fail "constant or undriven bit '$bit' left after synthesis"
    }
    if {![dict exists $bit_name $bit]} {
        dict set bit_name $bit n$bit
    }
    return [dict get $bit_name $bit]
}

# Write one kit cell instance a line
set lines [list "* $top, kit cell instances from [file tail $input]" ".subckt $top [join $ports]"]
set count 0
set spare 0
set instances [dict create]
set dropped [dict create]
dict for {cell info} [dict get $module cells] {
    set type [dict get $info type]
    if {![dict exists $pin_order $type]} {
        fail "cell $cell has type $type, which is no kit cell"
    }
    # Drop cells with no devices
    # Tap and fill cells are empty in the kit's SPICE. Decap cells hold transistors, so they stay, because
    # their leakage counts in power-down and their capacitance on the supply.
    if {[dict get $devices $type] == 0} {
        dict incr dropped $type
        continue
    }
    set connections [dict get $info connections]
    set nodes {}
    foreach pin [dict get $pin_order $type] {
        if {[dict exists $supplies $pin]} {
            lappend nodes [dict get $supplies $pin]
        } elseif {[dict exists $connections $pin]} {
            set bits [dict get $connections $pin]
            if {[llength $bits] != 1} {
                fail "pin $pin of $cell is [llength $bits] bits wide"
            }
            lappend nodes [net_of [lindex $bits 0]]
        } elseif {$type eq "sky130_fd_sc_hd__conb_1"} {
            lappend nodes [string tolower $pin]_[incr spare]
        } else {
            fail "pin $pin of $cell ($type) is not connected"
        }
    }
    if {[dict get $info hide_name]} {
        set name x[incr count]
    } else {
        set name x[regsub -all {[^A-Za-z0-9_]} $cell _]
    }
    dict incr instances $type
    lappend lines "$name [join $nodes] $type"
}
lappend lines ".ends $top"

set handle [open $output w]
puts $handle [join $lines \n]
close $handle
set total 0
dict for {type number} $instances {
    incr total $number
}
puts "logic_spice: wrote $output with $total cells"
dict for {type number} $dropped {
    puts "logic_spice: dropped $number $type, which has no devices"
}
