# Power-down node levels

source [file join [file dirname [info script]] waveform.tcl]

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
    set voltages [waveform::last_point $path]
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
