# Channel bench in three processes

source [file join [file dirname [info script]] channel.tcl]

namespace eval channel_run {
    variable codes {1 30 63}
    variable faults {{\merror\M} {aborted} {timestep too small} {no such vector}}
}

# Write the deck of one code in its own folder.
proc channel_run::deck {folder code root header netlist} {
    file mkdir $folder
    set handle [open [file join $folder channel.sp] w]
    puts $handle "auchold channel at code $code"
    foreach path [list $header $netlist [file join $root spice auchold.spice] [file join $root benches sensor.sp]] {
        puts $handle ".include $path"
    }
    puts $handle ".param code=$code"
    puts $handle ".include [file join $root benches channel.sp]"
    puts $handle ".end"
    close $handle
}

# Fail on a run whose log shows an error or that wrote no table.
proc channel_run::check {folder code} {
    variable faults
    set log [file join $folder run.log]
    if {![file exists $log]} {
        error "channel_run: code $code wrote no log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern $faults {
        if {[regexp -nocase -line "^.*$pattern.*$" $text line]} {
            error "channel_run: code $code: $line"
        }
    }
    if {![file exists [file join $folder channel.dat]]} {
        error "channel_run: code $code wrote no channel.dat"
    }
}

proc channel_run::main {} {
    variable codes
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "channel_run: $name is not set"
        }
    }
    set root [pwd]

    # Start one ngspice process for each code
    set runs {}
    foreach code $codes {
        set folder [file join $::env(SIGNOFF_DIR) code_$code]
        deck $folder $code $root $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)
        puts "channel_run: starting code $code in $folder"
        set pipe [open [list | sh -c "cd '$folder' && exec ngspice -b channel.sp > run.log 2>&1"] r]
        lappend runs $code $folder $pipe
    }

    # Wait for all of them, then judge their tables together
    set failures {}
    foreach {code folder pipe} $runs {
        if {[catch {close $pipe} message]} {
            lappend failures "code $code: ngspice failed: $message"
        }
    }
    set judged {}
    foreach {code folder pipe} $runs {
        if {[catch {check $folder $code} message]} {
            lappend failures $message
            continue
        }
        puts "channel_run: code $code finished"
        lappend judged [channel::judge [waveform::read [file join $folder channel.dat]]]
    }
    if {[llength $failures]} {
        error [join $failures "\n"]
    }
    dict for {name value} [channel::figures $judged] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[catch {channel_run::main} message]} {
    puts stderr $message
    exit 1
}
