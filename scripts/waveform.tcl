# Waveform tables

namespace eval waveform {
    namespace export read last_point crossings next_crossing value_at extreme index_after
}

# Read an ngspice wrdata table written with wr_singlescale and wr_vecnames.
# Every failure is an error: a bench figure must never come from a bad table.
proc waveform::read {path} {
    if {![file exists $path]} {
        error "waveform: $path does not exist"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "waveform: $path holds fewer than two rows"
    }
    set names {}
    foreach word [lindex $lines 0] {
        lappend names [string tolower [regsub {^v\((.*)\)$} $word {\1}]]
    }
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "waveform: $path has no header of time and vectors"
    }
    set width [llength $names]
    set columns [lrepeat $width {}]
    set row 1
    set last -1e99
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "waveform: $path row $row has [llength $line] fields, not $width"
        }
        set index 0
        foreach field $line {
            if {![string is double -strict $field]} {
                error "waveform: $path row $row has a field that is no number: $field"
            }
            lset columns $index end+1 $field
            incr index
        }
        set time [lindex $line 0]
        if {$time < $last} {
            error "waveform: $path row $row goes back in time"
        }
        set last $time
    }
    set table [dict create names $names]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

# Get one column, failing on a name that the table lacks.
proc waveform::column {table name} {
    if {![dict exists $table $name] || $name eq "names"} {
        error "waveform: the table has no vector $name (it has [dict get $table names])"
    }
    return [dict get $table $name]
}

# Find the first index whose time is at or after t.
proc waveform::index_after {times t} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# List the times at which values crosses level, interpolated.
# direction is rise, fall or either.
proc waveform::crossings {times values level direction {from -1e99} {to 1e99}} {
    set found {}
    set start [expr {max(0, [index_after $times $from] - 1)}]
    set count [llength $times]
    set previous [expr {[lindex $values $start] - $level}]
    for {set i [expr {$start + 1}]} {$i < $count} {incr i} {
        set time [lindex $times $i]
        set here [expr {[lindex $values $i] - $level}]
        set rising [expr {$previous < 0 && $here >= 0}]
        set falling [expr {$previous >= 0 && $here < 0}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set before [lindex $times [expr {$i - 1}]]
            set cross [expr {$before + ($time - $before) * $previous / ($previous - $here)}]
            if {$cross >= $from && $cross <= $to} {
                lappend found $cross
            }
        }
        set previous $here
        if {$time > $to} {
            break
        }
    }
    return $found
}

# Find the first crossing after a time, or an empty string.
proc waveform::next_crossing {times values level direction after {to 1e99}} {
    return [lindex [crossings $times $values $level $direction $after $to] 0]
}

# Interpolate a column at time t.
proc waveform::value_at {times values t} {
    set i [index_after $times $t]
    if {$i == 0} {
        return [lindex $values 0]
    }
    if {$i >= [llength $times]} {
        return [lindex $values end]
    }
    set t1 [lindex $times $i]
    set t0 [lindex $times [expr {$i - 1}]]
    set v1 [lindex $values $i]
    set v0 [lindex $values [expr {$i - 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Take the largest (max) or smallest (min) sample between two times.
proc waveform::extreme {kind times values from to} {
    set first [index_after $times $from]
    set last [expr {[index_after $times $to] - 1}]
    if {$last < $first} {
        error "waveform: no sample between $from and $to"
    }
    set best [lindex $values $first]
    foreach value [lrange $values $first $last] {
        set best [expr "$kind\($best, $value\)"]
    }
    return $best
}

# Read the last point of an ASCII raw file (ngspice write, filetype ascii) as a dict of node
# voltages, with the nodes in lower case.
proc waveform::last_point {path} {
    if {![file exists $path]} {
        error "waveform: $path does not exist"
    }
    set handle [open $path]
    set lines [split [::read $handle] "\n"]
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
                error "waveform: $path has a value line that cannot be read: $line"
            }
        }
    }
    if {![info exists count] || [llength $names] != 2 * $count || [llength $values] != $count} {
        error "waveform: $path is incomplete ([llength $values] values for [expr {[llength $names] / 2}] vectors)"
    }
    set voltages [dict create]
    foreach {name kind} $names value $values {
        if {![string is double -strict $value]} {
            error "waveform: $path gives $name a value that is no number: $value"
        }
        if {$kind eq "voltage" && [regexp {^v\((.*)\)$} $name -> node]} {
            dict set voltages [string tolower $node] $value
        }
    }
    if {[dict size $voltages] == 0} {
        error "waveform: $path holds no node voltage"
    }
    return $voltages
}
