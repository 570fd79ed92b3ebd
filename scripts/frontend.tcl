# Front-end bench figures

source [file join [file dirname [info script]] waveform.tcl]

namespace eval frontend {
    # Events are looked for this long after their cause.
    variable window 20e-9
    # The anode counts as reset within this band about ground.
    variable band 0.05
    # A switch gate counts as on beyond 1 V of gate drive.
    variable gate_on 1.0
}

# Time from a photon to its quench, and whether q held until the next release.
proc frontend::photon {table start releases} {
    variable window
    foreach name {time anode vth cmp quench_n q vdda} {
        set $name [waveform::column $table $name]
    }
    set supply [lindex $vdda end]
    set result [dict create armed [expr {[waveform::value_at $time $anode $start] < 0.05}]]
    set end [expr {$start + $window}]

    # Quench: anode crossing vth upward, then the quench gate through vdda/2
    set difference {}
    set first [waveform::index_after $time $start]
    set last [waveform::index_after $time $end]
    set times [lrange $time [expr {max(0, $first - 1)}] $last]
    foreach a [lrange $anode [expr {max(0, $first - 1)}] $last] v [lrange $vth [expr {max(0, $first - 1)}] $last] {
        lappend difference [expr {$a - $v}]
    }
    set rise [waveform::next_crossing $times $difference 0 rise $start $end]
    set gate [expr {$rise eq "" ? "" : [waveform::next_crossing $time $quench_n [expr {$supply / 2}] fall $rise $end]}]
    if {$gate ne ""} {
        dict set result quench [expr {$gate - $rise}]
    }
    dict set result quenched [expr {$gate ne "" && [waveform::extreme max $time $anode $start $end] >= $supply - 0.1}]

    # Onset to comparator, for a photon on an armed anode
    if {[dict get $result armed]} {
        set output [waveform::next_crossing $time $cmp [expr {$supply / 2}] rise $start $end]
        if {$output ne ""} {
            dict set result onset [expr {$output - $start}]
        }
    }

    # Release lockout: q stays set until the next release
    set set_at [waveform::next_crossing $time $q [expr {$supply / 2}] rise $start $end]
    if {$set_at eq "" && [waveform::value_at $time $q $start] > $supply / 2} {
        set set_at $start
    }
    set held 0
    if {$set_at ne ""} {
        set next [lindex [lsort -real [lmap r $releases {expr {$r > $set_at ? $r : [continue]}}]] 0]
        if {$next eq ""} {
            set next [lindex $time end]
        }
        set held [expr {[waveform::next_crossing $time $q [expr {$supply / 2}] fall $set_at $next] eq ""}]
    }
    dict set result held $held
    return $result
}

# Reset, gate gap and release times of one release, or an empty dict where no quench preceded it.
# The reset ends once the anode has entered the band of 50 mV about ground and stays there until the
# next photon, so an undershoot after the reset gate falls counts too.
proc frontend::release {table start photons} {
    variable window
    variable band
    variable gate_on
    foreach name {time anode quench_n reset_g det_in vdda vddd} {
        set $name [waveform::column $table $name]
    }
    set result [dict create]
    if {[waveform::value_at $time $anode $start] < $band} {
        return $result
    }
    set supply [lindex $vdda end]

    # Settle into the band, up to the next photon
    set stop [lindex $time end]
    foreach photon [lsort -real $photons] {
        if {$photon > $start} {
            set stop $photon
            break
        }
    }
    set entry [waveform::next_crossing $time $anode $band fall $start $stop]
    if {$entry ne ""} {
        set settled $entry
        set first [waveform::index_after $time $entry]
        set last [expr {[waveform::index_after $time $stop] - 1}]
        for {set i $first} {$i <= $last} {incr i} {
            if {abs([lindex $anode $i]) > $band} {
                set settled ""
                if {$i < $last} {
                    set level [expr {[lindex $anode $i] > 0 ? $band : -$band}]
                    set settled [waveform::next_crossing $time $anode $level either [lindex $time $i] $stop]
                }
            }
        }
        dict set result reset [expr {$settled eq "" ? $window : $settled - $start}]
        dict set result undershoot [expr {max(0.0, -[waveform::extreme min $time $anode $entry $stop])}]
    } elseif {$stop == [lindex $time end] || $stop - $start >= $window} {
        dict set result reset $window
    }

    # Break before make: quench gate off to reset gate on, each at 1 V of drive
    set off [waveform::next_crossing $time $quench_n [expr {$supply - $gate_on}] rise $start [expr {$start + $window}]]
    set on [waveform::next_crossing $time $reset_g $gate_on rise $start [expr {$start + $window}]]
    if {$off ne "" && $on ne ""} {
        dict set result gap [expr {$on - $off}]
    }

    set level [expr {[lindex $vddd end] / 2}]
    if {[waveform::value_at $time $det_in $start] > $level} {
        set fall [waveform::next_crossing $time $det_in $level fall $start [expr {$start + $window}]]
        dict set result release [expr {$fall eq "" ? $window : $fall - $start}]
    }
    return $result
}

# Worst of a list (the largest, or the least for min), failing where the list is empty.
proc frontend::worst {name values {kind max}} {
    if {[llength $values] == 0} {
        error "frontend: no event gave $name"
    }
    return [tcl::mathfunc::$kind {*}$values]
}

# Judge a whole table and return the figures as a dict.
proc frontend::analyse {table {report stdout}} {
    set time [waveform::column $table time]
    set level [expr {[lindex [waveform::column $table vddd] end] / 2}]
    set photons [waveform::crossings $time [waveform::column $table photon] 0.5 rise]
    set releases [waveform::crossings $time [waveform::column $table rel] $level rise]
    if {[llength $photons] == 0 || [llength $releases] == 0} {
        error "frontend: the table holds [llength $photons] photons and [llength $releases] releases"
    }
    set quench {}
    set onset {}
    set missed 0
    set early 0
    foreach start $photons {
        set result [photon $table $start $releases]
        set line [format "photon at %.3f ns%s" [expr {$start * 1e9}] [expr {[dict get $result armed] ? "" : ", anode not reset"}]]
        if {[dict exists $result quench]} {
            lappend quench [dict get $result quench]
            append line [format ", quench %.3f ns" [expr {[dict get $result quench] * 1e9}]]
        }
        if {[dict exists $result onset]} {
            lappend onset [dict get $result onset]
            append line [format ", onset to cmp %.3f ns" [expr {[dict get $result onset] * 1e9}]]
        }
        if {![dict get $result quenched]} {
            incr missed
            append line ", not quenched"
        }
        if {![dict get $result held]} {
            incr early
            append line ", q not held until the next release"
        }
        puts $report $line
    }
    set reset {}
    set undershoot {}
    set gap {}
    set release {}
    foreach start $releases {
        set result [release $table $start $photons]
        set line [format "release at %.3f ns" [expr {$start * 1e9}]]
        if {[dict exists $result reset]} {
            lappend reset [dict get $result reset]
            append line [format ", reset %.3f ns" [expr {[dict get $result reset] * 1e9}]]
        }
        if {[dict exists $result undershoot]} {
            lappend undershoot [dict get $result undershoot]
            append line [format ", undershoot %.1f mV" [expr {[dict get $result undershoot] * 1e3}]]
        }
        if {[dict exists $result gap]} {
            lappend gap [dict get $result gap]
            append line [format ", gate gap %.3f ns" [expr {[dict get $result gap] * 1e9}]]
        }
        if {[dict exists $result release]} {
            lappend release [dict get $result release]
            append line [format ", det_in low after %.3f ns" [expr {[dict get $result release] * 1e9}]]
        }
        puts $report $line
    }
    return [dict create \
        quench_delay_ns [expr {[worst quench $quench] * 1e9}] \
        onset_to_cmp_ns [expr {[worst onset $onset] * 1e9}] \
        reset_time_ns [expr {[worst reset $reset] * 1e9}] \
        undershoot_mv [expr {[worst undershoot $undershoot] * 1e3}] \
        break_before_make_ns [expr {[worst gap $gap min] * 1e9}] \
        release_ns [expr {[worst release $release] * 1e9}] \
        missed_quenches $missed early_releases $early]
}

# Print the figures of a bench run, from $SIGNOFF_DIR or a path.
proc frontend::main {argv} {
    if {[llength $argv]} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) frontend.dat]
    } else {
        error "frontend: give a table or set SIGNOFF_DIR"
    }
    puts "frontend: reading $path"
    dict for {name value} [analyse [waveform::read $path]] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {frontend::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
