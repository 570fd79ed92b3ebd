# Channel figures

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here tables.tcl]
source [file join $here .. .. scripts channel.tcl]
set cases [file join $here .. cases]

# Build a channel table: each photon is {photon_time release_time}.
# The anode rises to vdda in 2 ns from 0.1 ns after the photon and falls to ground in 1 ns, so with vth at 0.8 V
# the hold-off is release - photon + 0.1727 ns. rel rises 1.5 ns before the release, so with clock edges at
# 1.0 ns + k 4 ns, t_rel is 0.7576 ns plus the time from the last clock edge to rel.
# The photons listed under edge are marked as edge photons; under early, the anode starts to rise
# with the photon, before the photon crosses 0.5.
proc channel_table {photons args} {
    array set fault {det {} overlap {} short {} unarmed {} edge {} early {}}
    array set fault $args
    set rel {0 0}
    set anode {0 0}
    set quench {0 3.3}
    set reset {0 0}
    set det {0 0}
    set arm {0 3.3}
    set armed 3.3
    foreach pair $photons {
        lassign $pair photon release
        set top [expr {$photon in $fault(short) ? 3.1 : 3.3}]
        set onset [expr {$photon in $fault(early) ? $photon : $photon + 0.1e-9}]
        lappend anode $onset 0 [expr {$onset + 2e-9}] $top $release $top [expr {$release + 1e-9}] 0
        lappend quench [expr {$photon + 0.5e-9}] 3.3 [expr {$photon + 0.6e-9}] 0 $release 0 [expr {$release + 0.1e-9}] 3.3
        set on [expr {$photon in $fault(overlap) ? $release - 0.1e-9 : $release + 0.2e-9}]
        lappend reset $on 0 [expr {$on + 0.1e-9}] 3.3 [expr {$release + 2.5e-9}] 3.3 [expr {$release + 2.6e-9}] 0
        lappend det [expr {$photon + 1e-9}] 0 [expr {$photon + 1.1e-9}] 1.8
        if {$photon in $fault(det)} {
            set middle [expr {($photon + $release) / 2}]
            lappend det $middle 1.8 [expr {$middle + 0.1e-9}] 0 [expr {$middle + 0.5e-9}] 0 [expr {$middle + 0.6e-9}] 1.8
        }
        lappend det $release 1.8 [expr {$release + 0.1e-9}] 0
        lappend rel [expr {$release - 1.55e-9}] 0 [expr {$release - 1.45e-9}] 1.8 [expr {$release + 2.45e-9}] 1.8 [expr {$release + 2.55e-9}] 0
        lappend arm [expr {$photon + 0.5e-9}] $armed [expr {$photon + 0.6e-9}] 0
        set armed [expr {$photon in $fault(unarmed) ? 0 : 3.3}]
        lappend arm [expr {$release + 1e-9}] 0 [expr {$release + 1.1e-9}] $armed
    }
    set starts [lmap pair $photons {lindex $pair 0}]
    return [table_from 10e-12 140e-9 [dict create \
        photon [pulse_points $starts 0.1e-9 1.0] edge [pulse_points $fault(edge) 0.1e-9 1.0] anode $anode vth {0 0.8} \
        quench_n $quench reset_g $reset det $det rel $rel arm $arm code {0 1} vdda {0 3.3} vddd {0 1.8} \
        clk [clock_points 4e-9 140e-9 1.8]]]
}

proc figure {figures name} {
    return [format %.4f [dict get $figures $name]]
}

set quiet [open /dev/null w]
set good {{20e-9 32e-9} {60.7e-9 74e-9}}
set wide {{20e-9 32e-9} {60.7e-9 74e-9} {100e-9 118e-9}}
set wide_reversed {{20e-9 38e-9} {60.7e-9 74e-9} {100e-9 112e-9}}

test excess-inside "a spread under one period gives no excess" -body {
    format %.3f [channel::excess {10e-9 12e-9 13e-9} 4e-9]
} -result 0.000
test excess-over "a spread of 6 ns at T = 4 ns gives 1 ns, in either order" -body {
    list [format %.3e [channel::excess {10e-9 16e-9} 4e-9]] [format %.3e [channel::excess {16e-9 10e-9} 4e-9]]
} -result {1.000e-09 1.000e-09}
test excess-miscount "one period miscounted gives at least T/2" -body {
    expr {[channel::excess {10e-9 10.5e-9 14.5e-9} 4e-9] >= 0.25e-9}
} -result 1
test latency-centre "latency centres the deviations" -body {
    format %.3e [channel::latency {10e-9 13e-9} 4e-9]
} -result 9.500e-09

test analyse-known "two clean photons at code 1" -body {
    set figures [channel::analyse [channel_table $good edge {20e-9 60.7e-9}] $quiet]
    list [figure $figures failed_cycles] [figure $figures holdoff_excess_ns] [figure $figures latency_ns] \
        [figure $figures holdoff_c1_min_ns] [figure $figures holdoff_c1_max_ns] [figure $figures period_ns] \
        [figure $figures t_rel_ns] [figure $figures edge_pairs] [figure $figures edge_pairs_unsplit]
} -result {0.0000 0.0000 6.8227 12.1727 13.4727 4.0000 5.7576 1.0000 1.0000}
test analyse-excess "a hold-off 6 ns longer gives 1 ns of excess" -body {
    set figures [channel::analyse [channel_table $wide edge {20e-9 60.7e-9}] $quiet]
    list [figure $figures holdoff_excess_ns] [figure $figures latency_ns]
} -result {1.0000 9.1727}
test analyse-excess-reversed "the long hold-off first gives the same excess" -body {
    figure [channel::analyse [channel_table $wide_reversed edge {20e-9 60.7e-9}] $quiet] holdoff_excess_ns
} -result 1.0000
test analyse-double-det "det pulsing twice fails the cycle" -body {
    figure [channel::analyse [channel_table $good det 60.7e-9 edge {20e-9 60.7e-9}] $quiet] failed_cycles
} -result 1.0000
test analyse-overlap "both gates on together fails the cycle" -body {
    figure [channel::analyse [channel_table $good overlap 20e-9 edge {20e-9 60.7e-9}] $quiet] failed_cycles
} -result 1.0000
test analyse-short "an anode short of vdda - 0.1 V fails the cycle" -body {
    figure [channel::analyse [channel_table $good short 60.7e-9 edge {20e-9 60.7e-9}] $quiet] failed_cycles
} -result 1.0000
test analyse-early-avalanche "an avalanche that starts while the next photon rises does not fail the cycle before it" -body {
    figure [channel::analyse [channel_table $good early 60.7e-9 edge {20e-9 60.7e-9}] $quiet] failed_cycles
} -result 0.0000
test analyse-unarmed "a channel that does not re-arm fails the cycle" -body {
    figure [channel::analyse [channel_table $good unarmed 20e-9 edge {20e-9 60.7e-9}] $quiet] failed_cycles
} -result 1.0000

test combine-tables "two tables combine to the excess of their union, in either order" -body {
    set first [channel::judge [channel_table $good edge {20e-9 60.7e-9}] $quiet]
    set second [channel::judge [channel_table {{100e-9 118e-9}}] $quiet]
    list [figure [channel::figures [list $first $second]] holdoff_excess_ns] \
        [figure [channel::figures [list $second $first]] holdoff_excess_ns] \
        [figure [channel::figures [list $first $second]] photons]
} -result {1.0000 1.0000 3.0000}
test combine-periods "tables with different clock periods fail" -body {
    set first [channel::judge [channel_table $good edge {20e-9 60.7e-9}] $quiet]
    dict set first period 20e-9
    channel::figures [list $first [channel::judge [channel_table {{60.7e-9 74e-9}}] $quiet]]
} -returnCodes error -match glob -result {*clock periods*}

test edge-split "an edge pair a period apart is split, one less than half a period apart is not" -body {
    list [channel::unsplit {8e-9 12e-9} 4e-9] [channel::unsplit {8e-9 9.9e-9} 4e-9] [channel::unsplit {8e-9 12e-9 8e-9 8.1e-9} 4e-9]
} -result {0 1 1}
test edge-order "the pair counts in its order: the early photon a period longer is not split" -body {
    channel::unsplit {12e-9 8e-9} 4e-9
} -result 1
test edge-analyse "an edge pair counted a period apart in a table gives no unsplit pair" -body {
    figure [channel::analyse [channel_table {{20e-9 32e-9} {60.7e-9 78e-9}} edge {20e-9 60.7e-9}] $quiet] edge_pairs_unsplit
} -result 0.0000
test edge-missing "a table set without edge photons fails" -body {
    channel::analyse [channel_table $good] $quiet
} -returnCodes error -match glob -result {*no pair of edge photons*}
test edge-odd "an edge photon without its partner fails" -body {
    channel::analyse [channel_table $good edge {20e-9}] $quiet
} -returnCodes error -match glob -result {*odd number*}
test edge-tables "an edge pair split over two tables pairs in the order of the tables" -body {
    set early [channel::judge [channel_table {{20e-9 32e-9}} edge {20e-9}] $quiet]
    set late [channel::judge [channel_table {{60.7e-9 78e-9}} edge {60.7e-9}] $quiet]
    list [figure [channel::figures [list $early $late]] edge_pairs_unsplit] \
        [figure [channel::figures [list $late $early]] edge_pairs_unsplit]
} -result {0.0000 1.0000}
test release-reversed "the longer t_rel first gives the same worst" -body {
    figure [channel::analyse [channel_table {{60.7e-9 74e-9} {100e-9 112e-9}} edge {60.7e-9 100e-9}] $quiet] t_rel_ns
} -result 5.7576

test boundary-known "the boundary lies between the last caught and the first missed shift" -body {
    format %.3e [channel::boundary {0 10e-12 20e-12 30e-12} {1 1 0 0}]
} -result 1.500e-11
test boundary-none "no flop caught fails" -body {
    channel::boundary {0 10e-12 20e-12} {0 0 0}
} -returnCodes error -match glob -result {*no flop caught*}
test boundary-all "every flop caught fails" -body {
    channel::boundary {0 10e-12 20e-12} {1 1 1}
} -returnCodes error -match glob -result {*every flop caught*}
test boundary-reversed "a catch after a miss fails" -body {
    channel::boundary {0 10e-12 20e-12} {0 1 1}
} -returnCodes error -match glob -result {*after missing*}
test boundary-order "shifts that do not rise fail" -body {
    channel::boundary {20e-12 10e-12 0} {1 1 0}
} -returnCodes error -match glob -result {*do not rise*}

test read-missing "a missing table fails" -body {
    waveform::read [file join $cases no_such_table.dat]
} -returnCodes error -match glob -result {*does not exist}
test read-garbled "a field that is no number fails" -body {
    waveform::read [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*no number*}
test read-short-row "a row with a missing field fails" -body {
    waveform::read [file join $cases short_row.dat]
} -returnCodes error -match glob -result {*fields*}
test analyse-missing-column "a table without the det column fails" -body {
    channel::analyse [waveform::read [file join $cases no_det.dat]] $quiet
} -returnCodes error -match glob -result {*no vector det*}
test analyse-no-photon "a table without a photon fails" -body {
    channel::analyse [channel_table {}] $quiet
} -returnCodes error -match glob -result {*no photon*}

cleanupTests
