# Front-end figures

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here tables.tcl]
source [file join $here .. .. scripts frontend.tcl]
set cases [file join $here .. cases]

# Build a front-end table: each event is {photon gate_delay release q_release ?reset_on? ?undershoot?}.
# The anode rises from 0.1 ns after the photon at 3.3 V in 2 ns (vth 0.8 V, crossed 0.4848 ns later)
# and falls from 2 ns after the release to 0 in 1 ns (50 mV crossed 0.9848 ns later), then dips to
# -undershoot at 3.5 ns and returns to 0 at 4.5 ns.
# cmp crosses vdda/2 0.95 ns after the photon, det_in falls 1.5 ns after the release edge.
# The quench gate passes vdda - 1 V 1.5697 ns after the release, and the reset gate rises in 0.1 ns
# from reset_on (default 1.7 ns, so 1 V at 1.7303 ns and a gap of 0.1606 ns).
proc frontend_table {events} {
    set anode {0 0}
    set cmp {0 0}
    set quench {0 3.3}
    set q {0 0}
    set det {0 0}
    set rel {0 0}
    set reset {0 0}
    set starts {}
    foreach event $events {
        lassign $event photon delay release drop on dip
        if {$on eq ""} {
            set on 1.7e-9
        }
        if {$dip eq ""} {
            set dip 0
        }
        lappend starts $photon
        set crossing [expr {$photon + 0.1e-9 + 0.4848485e-9}]
        set edge [expr {$release + 0.05e-9}]
        lappend anode [expr {$photon + 0.1e-9}] 0 [expr {$photon + 2.1e-9}] 3.3 [expr {$release + 2e-9}] 3.3 [expr {$release + 3e-9}] 0 \
            [expr {$release + 3.5e-9}] [expr {-$dip}] [expr {$release + 4.5e-9}] 0
        lappend cmp [expr {$photon + 0.9e-9}] 0 [expr {$photon + 1.0e-9}] 3.3 [expr {$release + 2.5e-9}] 3.3 [expr {$release + 2.6e-9}] 0
        lappend quench [expr {$crossing + $delay - 0.05e-9}] 3.3 [expr {$crossing + $delay + 0.05e-9}] 0 [expr {$release + 1.5e-9}] 0 [expr {$release + 1.6e-9}] 3.3
        lappend q [expr {$photon + 1.2e-9}] 0 [expr {$photon + 1.3e-9}] 3.3 $drop 3.3 [expr {$drop + 0.1e-9}] 0
        lappend det [expr {$photon + 1.5e-9}] 0 [expr {$photon + 1.6e-9}] 1.8 [expr {$edge + 1.45e-9}] 1.8 [expr {$edge + 1.55e-9}] 0
        lappend reset [expr {$release + $on}] 0 [expr {$release + $on + 0.1e-9}] 3.3 \
            [expr {$release + 8e-9}] 3.3 [expr {$release + 8.1e-9}] 0
        lappend rel $release 0 [expr {$release + 0.1e-9}] 1.8 [expr {$release + 4e-9}] 1.8 [expr {$release + 4.1e-9}] 0
    }
    return [table_from 10e-12 100e-9 [dict create \
        photon [pulse_points $starts 0.1e-9 1.0] anode $anode vth {0 0.8} cmp $cmp quench_n $quench reset_g $reset q $q \
        rel $rel det_in $det vdda {0 3.3} vddd {0 1.8}]]
}

set quiet [open /dev/null w]
proc figures {events} {
    set result {}
    dict for {name value} [frontend::analyse [frontend_table $events] $::quiet] {
        lappend result $name [format %.4f $value]
    }
    return $result
}

# Pick some figures, in order.
proc pick {values args} {
    lmap name $args {dict get $values $name}
}

test known "two photons, the second with the slower quench" -body {
    figures {{10e-9 1.0e-9 30e-9 31e-9} {50e-9 1.6e-9 70e-9 71e-9}}
} -result {quench_delay_ns 1.6000 onset_to_cmp_ns 0.9000 reset_time_ns 2.9348 undershoot_mv 0.0000 break_before_make_ns 0.1606 release_ns 1.5000 missed_quenches 0.0000 early_releases 0.0000}
test known-reversed "the slower quench first gives the same worst" -body {
    dict get [figures {{10e-9 1.6e-9 30e-9 31e-9} {50e-9 1.0e-9 70e-9 71e-9}}] quench_delay_ns
} -result 1.6000
test undershoot-inside "an undershoot inside the band leaves the reset time" -body {
    pick [figures {{10e-9 1.0e-9 30e-9 31e-9 1.7e-9 0.04} {50e-9 1.0e-9 70e-9 71e-9}}] reset_time_ns undershoot_mv
} -result {2.9348 40.0000}
test undershoot-outside "an undershoot past 50 mV ends the reset on its return" -body {
    pick [figures {{10e-9 1.0e-9 30e-9 31e-9} {50e-9 1.0e-9 70e-9 71e-9 1.7e-9 0.1}}] reset_time_ns undershoot_mv
} -result {3.9500 100.0000}
test undershoot-reversed "the deeper undershoot first gives the same worst" -body {
    pick [figures {{10e-9 1.0e-9 30e-9 31e-9 1.7e-9 0.1} {50e-9 1.0e-9 70e-9 71e-9 1.7e-9 0.04}}] reset_time_ns undershoot_mv
} -result {3.9500 100.0000}
test gap-overlap "a reset gate on before the quench gate is off gives a negative gap" -body {
    dict get [figures {{10e-9 1.0e-9 30e-9 31e-9} {50e-9 1.0e-9 70e-9 71e-9 1.4e-9}}] break_before_make_ns
} -result -0.1394
test gap-reversed "the smaller gap first gives the same worst" -body {
    dict get [figures {{10e-9 1.0e-9 30e-9 31e-9 1.4e-9} {50e-9 1.0e-9 70e-9 71e-9}}] break_before_make_ns
} -result -0.1394
test early-release "q falling before the next release counts" -body {
    dict get [figures {{10e-9 1.0e-9 30e-9 20e-9} {50e-9 1.0e-9 70e-9 71e-9}}] early_releases
} -result 1.0000
test no-release "a table with no release fails" -body {
    frontend::analyse [table_from 10e-12 20e-9 [dict create photon [pulse_points {5e-9} 0.1e-9 1.0] anode {0 0} \
        vth {0 0.8} cmp {0 0} quench_n {0 3.3} reset_g {0 0} q {0 0} rel {0 0} det_in {0 0} vdda {0 3.3} vddd {0 1.8}]] $quiet
} -returnCodes error -match glob -result {*0 releases*}
test missing-column "a table without the q column fails" -body {
    frontend::analyse [waveform::read [file join $cases no_q.dat]] $quiet
} -returnCodes error -match glob -result {*no vector*}

cleanupTests
