# Model hold-off against code

source [file join [file dirname [info script]] model_run.tcl]

namespace eval linearity {
    variable corners {tt ss_cold ff_hot}
    variable periods {4e-9 20e-9}
    variable folder build/linearity
    # First rising clock edge at the port, as in the channel bench
    variable clock_phase 1.1e-9
    # The photon is placed in the period after the wake-up ends at T = 20 ns
    variable first_edge 300e-9
}

# Read a parameter file of name and value lines.
proc linearity::parameters {path} {
    if {![file exists $path]} {
        error "linearity: $path is missing"
    }
    set values [dict create]
    set handle [open $path]
    while {[gets $handle line] >= 0} {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\w+)\s+(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "linearity: $path has a line that is no parameter: $line"
        }
        dict set values $name $value
    }
    close $handle
    return $values
}

# Place a photon so that its detection reaches the synchroniser half a period before a decision.
proc linearity::photon {parameters period} {
    variable clock_phase
    variable first_edge
    dict with parameters {}
    set rise [expr {250.0 * $c_anode * 1e-12 * log(2.0 / (2.0 - $vth))}]
    set detection [expr {$rise + ($t_cmp + $t_det - $t_sample) * 1e-9}]
    set edge [expr {$clock_phase + $period * ceil(($first_edge - $clock_phase) / $period)}]
    return [expr {$edge - $period / 2 - $detection}]
}

# Fit a straight line by least squares and return its slope and intercept.
proc linearity::fit {xs ys} {
    set n [llength $xs]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

proc linearity::main {} {
    variable corners
    variable periods
    variable folder
    variable clock_phase
    set root [pwd]
    file mkdir $folder
    set summary [open [file join $folder summary.csv] w]
    puts $summary "# Written by scripts/linearity.tcl (make linearity)"
    puts $summary "corner,period_ns,slope_ns,intercept_ns,step_error_ns,fit_error_ns,holdoff_error_ns"
    set program [model_run::compile $root [file join $folder model]]
    foreach corner $corners {

        # Take the corner's parameters from the model bench
        set out [file join $folder $corner]
        puts "linearity: model bench at $corner in $out"
        if {[catch {exec signoff sim signoff/auchold.toml model --corner $corner --samples 0 -j 2 --out $out > $out.log 2>@1} message]} {
            error "linearity: the model bench failed at $corner (see $out.log): $message"
        }
        set log [file join $out spec model $corner command.log]
        set handle [open $log]
        set text [read $handle]
        close $handle
        set compared [dict get [channel_run::printed $text holdoff_error_ns] holdoff_error_ns]
        set parameters [parameters [file join $out spec model $corner model.params]]

        # Run the model at every code
        foreach period $periods {
            set photon [photon $parameters $period]
            set table [open [file join $folder holdoff_${corner}_T[format %.0f [expr {$period * 1e9}]].csv] w]
            puts $table "code,holdoff_ns"
            set steps {}
            set holdoffs {}
            for {set code 0} {$code < 64} {incr code} {
                set printed [model_run::model $program [file join $folder model] $parameters $code $photon $clock_phase $period]
                set holdoff [dict get $printed holdoff_ns]
                puts $table [format "%d,%.4f" $code $holdoff]
                lappend steps [expr {$code == 0 ? 64 : $code}]
                lappend holdoffs $holdoff
            }
            close $table

            # Fit the line, and find the largest step error and distance from the line
            lassign [fit $steps $holdoffs] slope intercept
            set order [lsort -integer -indices $steps]
            set step_error 0.0
            set fit_error 0.0
            set previous ""
            foreach index $order {
                set n [lindex $steps $index]
                set h [lindex $holdoffs $index]
                if {$previous ne ""} {
                    set step_error [expr {max($step_error, abs($h - $previous - $period * 1e9))}]
                }
                set fit_error [expr {max($fit_error, abs($h - $intercept - $slope * $n))}]
                set previous $h
            }
            puts [format "linearity: %s, T = %.0f ns: slope %.4f ns, intercept %.3f ns, step error %.4f ns, fit error %.4f ns" \
                $corner [expr {$period * 1e9}] $slope $intercept $step_error $fit_error]
            puts $summary [format "%s,%.0f,%.4f,%.3f,%.4f,%.4f,%.3f" $corner [expr {$period * 1e9}] $slope $intercept \
                $step_error $fit_error $compared]
        }
    }
    close $summary
    puts "linearity: wrote [file join $folder summary.csv]"
}

if {[catch {linearity::main} message]} {
    puts stderr $message
    exit 1
}
