# Synthetic waveform tables

# Build a table on a uniform grid from piecewise-linear columns.
# Each column is a list of time value pairs; the value holds after the last pair.
proc table_from {step stop columns} {
    set times {}
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {$i * $step}]
    }
    set table [dict create names [list time {*}[dict keys $columns]] time $times]
    dict for {name points} $columns {
        set values {}
        set index 0
        set pairs [llength $points]
        foreach t $times {
            while {$index + 2 < $pairs && [lindex $points [expr {$index + 2}]] <= $t} {
                incr index 2
            }
            set t0 [lindex $points $index]
            set v0 [lindex $points [expr {$index + 1}]]
            if {$index + 2 >= $pairs || $t < $t0} {
                lappend values $v0
                continue
            }
            set t1 [lindex $points [expr {$index + 2}]]
            set v1 [lindex $points [expr {$index + 3}]]
            lappend values [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        dict set table $name $values
    }
    return $table
}

# Make a square clock of the given period and level.
proc clock_points {period stop level} {
    set points {0 0}
    for {set t 0} {$t < $stop} {set t [expr {$t + $period}]} {
        lappend points [expr {$t + 0.9e-9}] 0 [expr {$t + 1.1e-9}] $level \
            [expr {$t + $period / 2 + 0.9e-9}] $level [expr {$t + $period / 2 + 1.1e-9}] 0
    }
    return $points
}

# Make a pulse train: each start gets a 0.1 ns edge up, a flat top and an edge down.
proc pulse_points {starts width level} {
    set points {0 0}
    foreach start $starts {
        lappend points $start 0 [expr {$start + 0.1e-9}] $level \
            [expr {$start + $width}] $level [expr {$start + $width + 0.1e-9}] 0
    }
    return $points
}
