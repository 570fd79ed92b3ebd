# Flow report figures

package require json

namespace eval flow_report {}

# Read a whole report, failing if it is missing
proc flow_report::read_text {path} {
    if {![file exists $path]} {
        error "flow_report: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Worst setup and hold slack from the final metrics
proc flow_report::slacks {metrics_file} {
    set text [read_text $metrics_file]
    if {[catch {::json::json2dict $text} metrics]} {
        error "flow_report: $metrics_file is no JSON"
    }
    set slacks {}
    foreach {key name} {finish__timing__setup__ws setup finish__timing__hold__ws hold} {
        if {![dict exists $metrics $key] || ![string is double -strict [dict get $metrics $key]]} {
            error "flow_report: $metrics_file has no number under $key"
        }
        dict set slacks $name [dict get $metrics $key]
    }
    return $slacks
}

# Liberty corners that the final report read
proc flow_report::corners {log_file} {
    set text [read_text $log_file]
    set corners {}
    foreach {line corner} [regexp -all -inline -line {^read_liberty -corner (\S+) } $text] {
        lappend corners $corner
    }
    return [lsort -unique $corners]
}

# Detailed routing violations
# The router's report lists one "violation type:" entry for each violation, and its log ends on the
# count of the last iteration. Both must be there and agree.
proc flow_report::route_violations {report_file log_file} {
    set report [read_text $report_file]
    set log [read_text $log_file]
    set listed [regexp -all -line {^\s*violation type:} $report]
    if {$listed == 0 && [string trim $report] ne ""} {
        error "flow_report: $report_file lists no violation type but is not empty"
    }
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.} $log]
    if {[llength $counts] == 0} {
        error "flow_report: $log_file gives no count of violations"
    }
    set last [lindex $counts end]
    if {$last != $listed} {
        error "flow_report: $log_file ends on $last violations, $report_file lists $listed"
    }
    return $listed
}

# Early and late derates of the final constraints
proc flow_report::derates {sdc_file} {
    set text [read_text $sdc_file]
    set derates {}
    foreach side {early late} {
        if {![regexp -line "^set_timing_derate -$side (\\S+)\\s*\$" $text -> factor]} {
            error "flow_report: $sdc_file sets no $side derate on every cell and net"
        }
        dict set derates $side $factor
    }
    return $derates
}
