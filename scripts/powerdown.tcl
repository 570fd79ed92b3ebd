# Power-down node levels

namespace eval powerdown {
    # Nets of the 1.8 V domain: the logic, the ports it drives and the low sides of the shifters.
    variable logic_nets {
        clk code? pd det det_out
        xdut.rel xdut.det_in xdut.ready_in
        xdut.xlogic.* xdut.xfe.xdown_q.* xdut.xfe.xdown_ready.*
        xdut.xfe.xup_rel.inb xdut.xfe.xup_pd.inb
    }

    # Nodes inside the kit's standard cells are left out. A node between two off
    # transistors of a static CMOS stack settles by leakage and drives no gate.
    variable skipped {xdut.xlogic.*.*}
}

# Read the last point of an ASCII raw file as a dict of voltages.
proc powerdown::read_raw {path} {
    if {![file exists $path]} {
        error "powerdown: $path does not exist"
    }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set names {}
    set section ""
    set values {}
    foreach line $lines {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
            continue
        }
        if {$line eq "Variables:" || $line eq "Values:"} {
            set section $line
            continue
        }
        if {$section eq "Variables:" && [llength $line] >= 3} {
            lappend names [lindex $line 1] [lindex $line 2]
        } elseif {$section eq "Values:" && [string trim $line] ne ""} {
            if {[llength $line] == 2} {
                set values [list [lindex $line 1]]
            } elseif {[llength $line] == 1} {
                lappend values [lindex $line 0]
            } else {
                error "powerdown: $path has a value line that cannot be read: $line"
            }
        }
    }
    if {![info exists count] || [llength $names] != 2 * $count || [llength $values] != $count} {
        error "powerdown: $path is incomplete ([llength $values] values for [expr {[llength $names] / 2}] vectors)"
    }
    set voltages [dict create]
    foreach {name kind} $names value $values {
        if {![string is double -strict $value]} {
            error "powerdown: $path gives $name a value that is no number: $value"
        }
        if {$kind eq "voltage" && [regexp {^v\((.*)\)$} $name -> node]} {
            dict set voltages [string tolower $node] $value
        }
    }
    if {[dict size $voltages] == 0} {
        error "powerdown: $path holds no node voltage"
    }
    return $voltages
}

# Tell which supply a net of the channel belongs to.
proc powerdown::domain {node} {
    variable logic_nets
    foreach pattern $logic_nets {
        if {[string match $pattern $node]} {
            return vddd
        }
    }
    return vdda
}

# List the nets of the channel that sit between 20% and 80% of their supply.
proc powerdown::floating {voltages vdda vddd} {
    variable skipped
    set found {}
    dict for {node value} $voltages {
        if {![string match xdut.* $node] && $node ni {anode det}} {
            continue
        }
        if {[lsearch -exact [lmap pattern $skipped {string match $pattern $node}] 1] >= 0} {
            continue
        }
        set supply [expr {[domain $node] eq "vddd" ? $vddd : $vdda}]
        set share [expr {$value / $supply}]
        if {$share > 0.2 && $share < 0.8} {
            lappend found $node $value
        }
    }
    return $found
}

proc powerdown::main {argv} {
    if {[llength $argv]} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) powerdown.raw]
    } else {
        error "powerdown: give a raw file or set SIGNOFF_DIR"
    }
    puts "powerdown: reading $path"
    set voltages [read_raw $path]
    foreach supply {vdda vddd} {
        if {![dict exists $voltages $supply]} {
            error "powerdown: $path has no $supply"
        }
    }
    set found [floating $voltages [dict get $voltages vdda] [dict get $voltages vddd]]
    foreach {node value} $found {
        puts [format "floating: %s at %.3f V" $node $value]
    }
    puts "judged [dict size $voltages] nodes"
    puts "floating_nodes = [expr {[llength $found] / 2}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {powerdown::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
