# Channel bench figures

source [file join [file dirname [info script]] waveform.tcl]

namespace eval channel {
    # A gate counts as on beyond 1 V of gate drive.
    variable gate_on 1.0
}

# Hold-off tolerance: the least t with every d in [L - t, L + T + t] for one L.
proc channel::excess {deviations period} {
    set spread [expr {[tcl::mathfunc::max {*}$deviations] - [tcl::mathfunc::min {*}$deviations]}]
    return [expr {max(0.0, ($spread - $period) / 2.0)}]
}

# Latency: the L that centres every d in [L, L + T].
proc channel::latency {deviations period} {
    set high [tcl::mathfunc::max {*}$deviations]
    set low [tcl::mathfunc::min {*}$deviations]
    return [expr {($high + $low - $period) / 2.0}]
}

# Clock period: the median interval between rising edges.
proc channel::period {times clock level} {
    set edges [waveform::crossings $times $clock $level rise]
    if {[llength $edges] < 3} {
        error "channel: the clock has fewer than three rising edges"
    }
    set intervals {}
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        lappend intervals [expr {$later - $earlier}]
    }
    set intervals [lsort -real $intervals]
    return [lindex $intervals [expr {[llength $intervals] / 2}]]
}

# Check one gate overlap: both switch gates on at one sample.
proc channel::overlap {times quench reset vdda from to} {
    variable gate_on
    set first [waveform::index_after $times $from]
    set last [waveform::index_after $times $to]
    for {set i $first} {$i < $last} {incr i} {
        if {$vdda - [lindex $quench $i] > $gate_on && [lindex $reset $i] > $gate_on} {
            return 1
        }
    }
    return 0
}

# Judge every photon of a table: failed cycles, hold-off deviations and hold-offs by code.
proc channel::judge {table {report stdout}} {
    foreach name {time photon edge anode vth quench_n reset_g det rel arm code vdda vddd clk} {
        set $name [waveform::column $table $name]
    }
    set supply [lindex $vdda end]
    set logic [lindex $vddd end]
    set period [period $time $clk [expr {$logic / 2}]]
    set difference {}
    foreach a $anode v $vth {
        lappend difference [expr {$a - $v}]
    }

    set photons [waveform::crossings $time $photon 0.5 rise]
    if {[llength $photons] == 0} {
        error "channel: the table holds no photon"
    }
    set clock_edges [waveform::crossings $time $clk [expr {$logic / 2}] rise]
    set failed 0
    set deviations {}
    set holdoffs [dict create]
    set edge_deviations {}
    set releases {}
    set ends [lrange $photons 1 end]
    lappend ends [lindex $time end]
    set index 0
    foreach start $photons end $ends {
        incr index
        set setting [expr {round([waveform::value_at $time $code $start])}]
        if {$setting < 0 || $setting > 63} {
            error "channel: photon $index sees code $setting"
        }
        set steps [expr {$setting == 0 ? 64 : $setting}]
        set faults {}

        # Quench and hold-off
        set rise [waveform::next_crossing $time $difference 0 rise $start $end]
        set fall [expr {$rise eq "" ? "" : [waveform::next_crossing $time $difference 0 fall $rise $end]}]
        if {$rise eq "" || $fall eq ""} {
            lappend faults "no hold-off"
        }
        if {[waveform::extreme max $time $anode $start $end] < $supply - 0.1} {
            lappend faults "anode short of vdda - 0.1 V"
        }

        # Detection pulse
        set pulses [llength [waveform::crossings $time $det [expr {$logic / 2}] rise $start $end]]
        if {$pulses != 1} {
            lappend faults "det pulsed $pulses times"
        }

        # Break before make
        if {[overlap $time $quench_n $reset_g $supply $start $end]} {
            lappend faults "quench and reset gates on together"
        }

        # Re-arm before the next photon, judged 10 ps before it crosses 0.5 or at the table's last
        # point before it begins to rise, if that is earlier: a smooth behavioural photon can take
        # a whole time step to rise, and its own avalanche then starts inside that step
        set check [expr {$end - 10e-12}]
        set k [expr {[waveform::index_after $time $end] - 1}]
        while {$k > 0 && [lindex $time $k] > $start && [lindex $photon $k] >= 0.01} {
            incr k -1
        }
        set check [expr {min($check, [lindex $time $k])}]
        if {[waveform::value_at $time $anode $check] > 0.05 || [waveform::value_at $time $arm $check] < $supply / 2} {
            lappend faults "not re-armed below 50 mV"
        }

        set on_edge [expr {[waveform::value_at $time $edge [expr {$start + 30e-12}]] > 0.5}]
        set line [format "photon %d at %.3f ns%s, code %d" $index [expr {$start * 1e9}] [expr {$on_edge ? " (edge)" : ""}] $setting]
        if {$rise ne "" && $fall ne ""} {
            set holdoff [expr {$fall - $rise}]
            set deviation [expr {$holdoff - $steps * $period}]
            lappend deviations $deviation
            dict lappend holdoffs $setting $holdoff
            if {$on_edge} {
                lappend edge_deviations $deviation
            }
            append line [format ": hold-off %.3f ns, d %.3f ns" [expr {$holdoff * 1e9}] [expr {$deviation * 1e9}]]

            # Release: the clock edge before rel rises, to the anode falling through vth
            set released [waveform::next_crossing $time $rel [expr {$logic / 2}] rise $rise $fall]
            set edges [expr {$released eq "" ? {} : [lmap t $clock_edges {expr {$t < $released ? $t : [continue]}}]}]
            if {[llength $edges] == 0} {
                lappend faults "no clock edge before rel"
            } else {
                set release [expr {$fall - [lindex $edges end]}]
                lappend releases $release
                append line [format ", t_rel %.3f ns" [expr {$release * 1e9}]]
            }
        }
        if {[llength $faults]} {
            incr failed
            append line ", failed ([join $faults {, }])"
        }
        puts $report $line
    }
    return [dict create failed $failed photons [llength $photons] period $period deviations $deviations holdoffs $holdoffs \
        edge_deviations $edge_deviations releases $releases]
}

# Count the pairs of edge photons that were not counted a period apart. The first of each pair
# lands before the sampling instant and the second after it, and the tables are combined in
# that order.
proc channel::unsplit {deviations period} {
    set count 0
    foreach {early late} $deviations {
        if {$late - $early < $period / 2} {
            incr count
        }
    }
    return $count
}

# Find the sampling instant from flops whose data edge was shifted: the boundary between the
# last shift that was caught and the first that was not. The shifts must rise and the outcome
# must fall exactly once.
proc channel::boundary {shifts caught} {
    if {[llength $shifts] != [llength $caught] || [llength $shifts] < 2} {
        error "channel: [llength $shifts] shifts and [llength $caught] outcomes"
    }
    set last ""
    set previous ""
    set missed 0
    foreach shift $shifts outcome $caught {
        if {$previous ne "" && $shift <= $previous} {
            error "channel: the shifts do not rise"
        }
        if {$outcome && $missed} {
            error "channel: a flop caught a later data edge after missing an earlier one"
        }
        if {$outcome} {
            set last $shift
        } else {
            set missed 1
        }
        set previous $shift
    }
    if {$last eq ""} {
        error "channel: no flop caught the data edge"
    }
    if {!$missed} {
        error "channel: every flop caught the data edge"
    }
    set index [lsearch -exact -real $shifts $last]
    return [expr {($last + [lindex $shifts [expr {$index + 1}]]) / 2.0}]
}

# Combine judged tables into the bench figures. Every table must have the same clock period.
proc channel::figures {judged} {
    set failed 0
    set photons 0
    set deviations {}
    set edge_deviations {}
    set releases {}
    set holdoffs [dict create]
    set period [dict get [lindex $judged 0] period]
    foreach part $judged {
        if {abs([dict get $part period] - $period) > 1e-12} {
            error "channel: the tables have clock periods of [dict get $part period] and $period s"
        }
        incr failed [dict get $part failed]
        incr photons [dict get $part photons]
        lappend deviations {*}[dict get $part deviations]
        lappend edge_deviations {*}[dict get $part edge_deviations]
        lappend releases {*}[dict get $part releases]
        dict for {code values} [dict get $part holdoffs] {
            dict lappend holdoffs $code {*}$values
        }
    }
    if {[llength $deviations] == 0} {
        error "channel: no photon gave a hold-off"
    }
    if {[llength $edge_deviations] == 0} {
        error "channel: no pair of edge photons gave hold-offs"
    }
    if {[llength $edge_deviations] % 2} {
        error "channel: the tables hold an odd number of edge photons with a hold-off"
    }
    if {[llength $releases] == 0} {
        error "channel: no release was timed"
    }
    set figures [dict create failed_cycles $failed photons $photons period_ns [expr {$period * 1e9}] \
        holdoff_excess_ns [expr {[excess $deviations $period] * 1e9}] latency_ns [expr {[latency $deviations $period] * 1e9}] \
        t_rel_ns [expr {[tcl::mathfunc::max {*}$releases] * 1e9}] \
        edge_pairs [expr {[llength $edge_deviations] / 2}] edge_pairs_unsplit [unsplit $edge_deviations $period]]
    foreach code [lsort -integer [dict keys $holdoffs]] {
        set values [dict get $holdoffs $code]
        dict set figures holdoff_c${code}_min_ns [expr {[tcl::mathfunc::min {*}$values] * 1e9}]
        dict set figures holdoff_c${code}_max_ns [expr {[tcl::mathfunc::max {*}$values] * 1e9}]
    }
    return $figures
}

# Judge one table and return its figures.
proc channel::analyse {table {report stdout}} {
    return [figures [list [judge $table $report]]]
}

# Print the figures of the tables given.
proc channel::main {argv} {
    if {[llength $argv] == 0} {
        error "channel: give one or more tables"
    }
    set judged {}
    foreach path $argv {
        puts "channel: reading $path"
        lappend judged [judge [waveform::read $path]]
    }
    dict for {name value} [figures $judged] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {channel::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
