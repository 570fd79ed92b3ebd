# Channel bench in parallel processes

source [file join [file dirname [info script]] channel.tcl]

namespace eval channel_run {
    # Shares of the nine slots of each code: code, first slot, slot count. Slots 0 to 5 hold the
    # spread photons, 6 and 7 the edge photons and 8 the photon right after a reset, which needs
    # slot 7 in the same share. Each edge photon opens a share, so that it meets the channel in
    # the state of the calibration photon, and the long codes are split so that no process runs
    # over 6 min alone.
    variable shares {
        {1 0 6} {1 6 1} {1 7 2}
        {30 0 3} {30 3 3} {30 6 1} {30 7 2}
        {63 0 3} {63 3 3} {63 6 1} {63 7 2}
    }
    variable period 4e-9
    # A wake-up run at each code releases pd at 5 ns and stops at 196 ns, a whole number of periods,
    # with the channel armed. Every other run starts from its state: the operating point with pd
    # low, seeded with the wake-up run's node voltages, at the wake-up run's 196 ns, so the clock
    # keeps its phase and the first slot starts 4 ns in, 200 ns after the wake-up run's time 0.
    variable wake 196e-9
    variable start 4e-9
    # Nodes seeded: the channel's, its output load's and its ports'. The bench's sources and
    # behavioural nodes stay out: KLU cannot seed a node with no diagonal entry.
    variable seeded {xdut.* xload.* anode det det_out clk}
    # The edge photons land this far before and after the sampling instant. The replay finds the
    # instant to 1.5 ps, but the channel deck, with its 0.1 ns step, decides up to 40 ps earlier at
    # ss_cold, so the pair straddles the instant by more than that.
    variable straddle 60e-12
    # Data edge shifts of the sampling runs, about a first guess of the flop's setup time: a
    # coarse pass of 30 ps steps, then a fine one of 1.5 ps.
    variable setup_guess 0.2e-9
    variable shift_span 0.3e-9
    variable shift_steps {20 20}
    # ngspice processes of the shares at once. Each corner runs as one signoff job beside seven
    # others. With every share at once (11 at each of three corners, about 0.7 GB each) the CI run
    # at 9aa9a2d had some 38 ngspice processes on the 8 cores and near the 23 GB of memory; three
    # lanes, longest share first, hold a corner's shares to about 2 GB.
    variable lanes 3
    variable faults {{\merror\M} {aborted} {timestep too small} {no such vector} {no such variable} {cannot create a new element}}
}

# Write a deck that includes the models, cells, channel and sensor, then the given lines.
proc channel_run::deck {folder title root lines} {
    file mkdir $folder
    set handle [open [file join $folder channel.sp] w]
    puts $handle $title
    foreach path [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) [file join $root spice auchold.spice] [file join $root benches sensor.sp]] {
        puts $handle ".include $path"
    }
    puts $handle [join $lines "\n"]
    puts $handle ".end"
    close $handle
}

# Start ngspice on a folder's deck and return its pipe.
proc channel_run::start {folder {deck channel.sp}} {
    return [open [list | sh -c "cd '$folder' && exec ngspice -b $deck > run.log 2>&1"] r]
}

# Read a run's log, failing on an error in it or a missing output file.
proc channel_run::check {folder name output} {
    variable faults
    set log [file join $folder run.log]
    if {![file exists $log]} {
        error "channel_run: $name wrote no log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern $faults {
        if {[regexp -nocase -line "^.*$pattern.*$" $text line]} {
            error "channel_run: $name: $line"
        }
    }
    if {![file exists [file join $folder $output]]} {
        error "channel_run: $name wrote no $output"
    }
    return $text
}

# Run the channel.sp decks of the given folders, named by the names, with at most lanes ngspice
# processes at once and in the order given, and return the failures of the processes that ended
# in error.
proc channel_run::run_lanes {runs lanes} {
    variable pool
    set pool [dict create waiting $runs running 0 failures {}]
    while {1} {
        while {[dict get $pool running] < $lanes && [llength [dict get $pool waiting]]} {
            set waiting [dict get $pool waiting]
            lassign $waiting name folder
            dict set pool waiting [lrange $waiting 2 end]
            set pipe [start $folder]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list channel_run::lane_ended $pipe $name]
            dict incr pool running
        }
        if {[dict get $pool running] == 0} {
            break
        }
        vwait channel_run::pool
    }
    return [dict get $pool failures]
}

# A pipe of run_lanes became readable: at its end, close it and free its lane.
proc channel_run::lane_ended {pipe name} {
    variable pool
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        dict lappend pool failures "$name: ngspice failed: $message"
    }
    dict incr pool running -1
}

# Run one deck to the end and return its log.
proc channel_run::run {folder name output {deck channel.sp}} {
    set pipe [start $folder $deck]
    if {[catch {close $pipe} message]} {
        error "channel_run: $name: ngspice failed: $message"
    }
    return [check $folder $name $output]
}

# Take the values that a log prints as "name = number".
proc channel_run::printed {text names} {
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "channel_run: the log prints no value of $name"
        }
        dict set values $name $value
    }
    return $values
}

# Write a column of a table between two times as PWL points, with times from the first.
proc channel_run::points {times values from to} {
    set points {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            lappend points [format %.6e [expr {$t - $from}]] [format %.6e $v]
        }
    }
    if {[llength $points] < 4} {
        error "channel_run: the sampling table has no samples between $from and $to"
    }
    return $points
}

# Wake the channel at each code from power-down in parallel processes, and return a dict from
# code to the seed file of its woken runs, each checked by check_seed.
proc channel_run::wake {root folder codes} {
    variable wake
    set runs {}
    foreach code $codes {
        set run [file join $folder wake_$code]
        deck $run "auchold channel wake-up at code $code" $root [list \
            ".param code=$code calibrate=0 after_on=0 after_from=1n after_to=2n woken=0 start=200n" \
            ".csparam wake_end=[format %.6e $wake]" \
            ".csparam wake_from=[format %.6e [expr {$wake - 0.2e-9}]]" \
            "vspread spread 0 0" \
            "vedge edge_photons 0 0" \
            ".include [file join $root benches channel.sp]" \
            ".include [file join $root benches channel_wake.sp]"]
        puts "channel_run: waking the channel at code $code in $run"
        lappend runs "wake-up at code $code" $run
    }
    set failures [run_lanes $runs [llength $codes]]
    if {[llength $failures]} {
        error [join $failures "\n"]
    }
    set seeds [dict create]
    foreach code $codes {
        set run [file join $folder wake_$code]
        check $run "wake-up at code $code" wake.raw
        dict set seeds $code [check_seed $root $run $code [waveform::last_point [file join $run wake.raw]]]
    }
    return $seeds
}

# Tell whether a node is one that the woken runs seed.
proc channel_run::seeded_node {node} {
    variable seeded
    foreach pattern $seeded {
        if {[string match $pattern $node]} {
            return 1
        }
    }
    return 0
}

# Write the .nodeset lines of a wake-up run's end into its folder, then solve the operating point
# of a woken run from them and fail if a node of the channel is on the other side of half of
# either supply from where the wake-up left it: a flop, latch or flag that changed state. Nodes
# inside the kit's cells (named with #) are not judged: a node between two off transistors
# settles by leakage in the operating point and drives no gate. Returns the seed file.
proc channel_run::check_seed {root folder code woken} {
    variable wake
    set seed [file join $folder seed.sp]
    set handle [open $seed w]
    puts $handle "* Seeds of the channel's woken runs at code $code: node voltages of the wake-up run at\n* [format %.0f [expr {$wake * 1e9}]] ns, written by scripts/channel_run.tcl"
    set count 0
    dict for {node value} $woken {
        if {[seeded_node $node]} {
            puts $handle ".nodeset v($node)=$value"
            incr count
        }
    }
    close $handle
    if {$count == 0} {
        error "channel_run: the wake-up run at code $code gave no node to seed"
    }
    if {![dict exists $woken xdut.xfe.arm] || [dict get $woken xdut.xfe.arm] < 0.5 * $::env(SIGNOFF_VDD)} {
        error "channel_run: the channel at code $code is not armed at the end of its wake-up run"
    }

    set check [file join $folder seed_check]
    deck $check "auchold channel operating point seeded at code $code" $root [list \
        ".param code=$code calibrate=0 after_on=0 after_from=1n after_to=2n woken=1 start=4n" \
        "vspread spread 0 0" \
        "vedge edge_photons 0 0" \
        ".include [file join $root benches channel.sp]" \
        ".include $seed" \
        ".include [file join $root benches channel_seed.sp]"]
    run $check "seed check at code $code" seed.raw
    set solved [waveform::last_point [file join $check seed.raw]]
    set levels [list [expr {0.5 * $::env(SIGNOFF_VDDD)}] [expr {0.5 * $::env(SIGNOFF_VDD)}]]
    set changed {}
    set largest 0.0
    set worst ""
    dict for {node value} $woken {
        if {[string first # $node] >= 0 || ![dict exists $solved $node] || ![seeded_node $node]} {
            continue
        }
        set now [dict get $solved $node]
        foreach level $levels {
            if {($value - $level) * ($now - $level) < 0} {
                lappend changed [format "%s %.3f V to %.3f V" $node $value $now]
                break
            }
        }
        if {abs($now - $value) > $largest} {
            set largest [expr {abs($now - $value)}]
            set worst $node
        }
    }
    if {[llength $changed]} {
        error "channel_run: the seeded operating point at code $code changed state: [join $changed {, }]"
    }
    puts [format "channel_run: code %d seeded with %d nodes; largest move of a named node %.3f V (%s)" \
        $code $count $largest $worst]
    return $seed
}

# Calibrate: time one photon to det_in and to the clock edge that samples it, and return these
# times with any other printed values named in extra. The photon comes 3 ns after the first
# slot's start, on the channel woken at code 1.
proc channel_run::calibrate {root folder seed {extra {}}} {
    variable start
    deck $folder "auchold channel calibration" $root [list \
        ".param code=1 calibrate=1 after_on=0 after_from=1n after_to=2n woken=1 start=[format %.6e $start]" \
        ".csparam stop=[format %.6e [expr {$start + 40e-9}]]" \
        "vspread spread 0 0" \
        "vedge edge_photons 0 0" \
        ".include [file join $root benches channel.sp]" \
        ".include $seed" \
        ".include [file join $root benches channel_calibrate.sp]"]
    puts "channel_run: calibrating in $folder"
    return [printed [run $folder calibration sampling.dat] [concat {photon_at anode_at det_at pin_at port_at} $extra]]
}

# Replay the flop's data and clock of the calibration into a row of flops, each with its data
# edge shifted by one of the shifts, and return which of them caught it.
proc channel_run::replay {folder table timing shifts} {
    variable period
    set time [waveform::column $table time]
    set pin [dict get $timing pin_at]
    set from [expr {$pin - 1.5 * $period}]
    set to [expr {$pin + 0.5 * $period}]
    set data [points $time [waveform::column $table sync_data] $from $to]
    set clock [points $time [waveform::column $table sync_clock] $from $to]

    # Delay everything by base so that no shift needs a negative delay
    set base [expr {1e-9 - min(0.0, [tcl::mathfunc::min {*}$shifts])}]
    set lines [list "vvddd vddd 0 {vddd}" "vclock clock 0 pwl($clock) td=[format %.6e $base]"]
    set count [llength $shifts]
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "vdata$k data$k 0 pwl($data) td=[format %.6e [expr {$base + [lindex $shifts $k]}]]"
        lappend lines "xflop$k clock data$k vddd 0 0 vddd vddd q$k sky130_fd_sc_hd__dfrtp_1"
    }
    set before [expr {$base + $pin - $from - 0.3e-9}]
    set after [expr {$base + $pin - $from + 0.3 * $period}]
    lappend lines ".control" "set num_threads=1" "tran 20p [format %.6e [expr {$base + $to - $from}]]"
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "meas tran before$k find v(q$k) at=[format %.6e $before]"
        lappend lines "meas tran after$k find v(q$k) at=[format %.6e $after]"
    }
    lappend lines ".endc"

    file mkdir $folder
    set handle [open [file join $folder channel.sp] w]
    puts $handle "auchold synchroniser sampling instant"
    puts $handle ".include $::env(SIGNOFF_HEADER)"
    puts $handle ".include $::env(SIGNOFF_NETLIST)"
    puts $handle [join $lines "\n"]
    puts $handle ".end"
    close $handle
    set text [run $folder "sampling run" run.log]
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        lappend names before$k after$k
    }
    set values [printed [regsub -all -line {^(before|after)(\d+)\s+=\s+(\S+).*$} $text {\1\2 = \3}] $names]
    set high [expr {0.5 * $::env(SIGNOFF_VDDD)}]
    set caught {}
    for {set k 0} {$k < $count} {incr k} {
        if {[dict get $values before$k] > $high} {
            error "channel_run: flop $k of the sampling run was not cleared before the edge"
        }
        lappend caught [expr {[dict get $values after$k] > $high}]
    }
    return $caught
}

# Find the latest shift of det_in that the flop still catches: a coarse row of flops about a
# guess of the setup time, then a fine row inside the step where the outcome changed.
proc channel_run::sample {folder calibration timing} {
    variable setup_guess
    variable shift_span
    variable shift_steps
    set table [waveform::read [file join $calibration sampling.dat]]
    set centre [expr {[dict get $timing pin_at] - [dict get $timing det_at] - $setup_guess}]
    set low [expr {$centre - $shift_span}]
    set high [expr {$centre + $shift_span}]
    set pass 0
    foreach steps $shift_steps {
        incr pass
        set step [expr {($high - $low) / $steps}]
        set shifts {}
        for {set k 0} {$k <= $steps} {incr k} {
            lappend shifts [expr {$low + $k * $step}]
        }
        puts "channel_run: sampling pass $pass, shifts [format %.1f [expr {$low * 1e12}]] to [format %.1f [expr {$high * 1e12}]] ps"
        set boundary [channel::boundary $shifts [replay [file join $folder pass_$pass] $table $timing $shifts]]
        set low [expr {$boundary - $step / 2}]
        set high [expr {$boundary + $step / 2}]
    }
    return $boundary
}

# Write the photons of one share as PWL points: each photon crosses 0.5 at the time given.
proc channel_run::pulses {crossings} {
    if {[llength $crossings] == 0} {
        return 0
    }
    set points {0 0}
    foreach t [lsort -real $crossings] {
        set rise [expr {$t - 10e-12}]
        lappend points [format %.6e $rise] 0 [format %.6e [expr {$rise + 20e-12}]] 1 \
            [format %.6e [expr {$rise + 120e-12}]] 1 [format %.6e [expr {$rise + 140e-12}]] 0
    }
    return "pwl($points)"
}

# Write the deck of one share, a woken run from the given seed file.
proc channel_run::share {root folder code first count edge seed} {
    variable period
    variable start
    variable straddle
    set slot [expr {($code + 6) * $period}]
    set spread {}
    set edges {}
    for {set k $first} {$k < $first + $count} {incr k} {
        set base [expr {$start + ($k - $first) * $slot}]
        if {$k < 6} {
            lappend spread [expr {$base + 1.01e-9 + $k * $period / 6}]
        } elseif {$k == 6} {
            lappend edges [expr {$base + $edge - $straddle}]
        } elseif {$k == 7} {
            lappend edges [expr {$base + $edge + $straddle}]
        }
    }
    set after 0
    set after_from 1e-9
    set after_to 2e-9
    if {$first <= 7 && $first + $count >= 9} {
        set after 1
        set after_from [expr {$start + (7 - $first) * $slot + ($code + 1) * $period}]
        set after_to [expr {$start + (8 - $first) * $slot}]
    }
    set stop [expr {$start + $count * $slot}]
    deck $folder "auchold channel at code $code, slots $first to [expr {$first + $count - 1}]" $root [list \
        ".param code=$code calibrate=0 after_on=$after after_from=[format %.6e $after_from] after_to=[format %.6e $after_to]" \
        ".param woken=1 start=[format %.6e $start]" \
        ".csparam stop=[format %.6e $stop]" \
        "vspread spread 0 [pulses $spread]" \
        "vedge edge_photons 0 [pulses $edges]" \
        ".include [file join $root benches channel.sp]" \
        ".include $seed" \
        ".include [file join $root benches channel_photons.sp]"]
}

proc channel_run::main {} {
    variable shares
    variable period
    variable lanes
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD} {
        if {![info exists ::env($name)]} {
            error "channel_run: $name is not set"
        }
    }
    set root [pwd]

    # Wake the channel once at each code
    set codes [lsort -integer -unique [lmap entry $shares {lindex $entry 0}]]
    set seeds [wake $root $::env(SIGNOFF_DIR) $codes]

    # Find the sampling instant as a photon time, and the detection delay t_det
    set calibration [file join $::env(SIGNOFF_DIR) calibration]
    set timing [calibrate $root $calibration [dict get $seeds 1]]
    set shift [sample [file join $::env(SIGNOFF_DIR) sampling] $calibration $timing]
    set boundary [expr {[dict get $timing photon_at] + $shift}]
    set edge [expr {$boundary - $period * floor($boundary / $period)}]
    set detection [expr {[dict get $timing port_at] - [dict get $timing anode_at] - $shift}]
    puts [format "channel_run: det_in is sampled up to %.1f ps after the calibration photon's, edge photons at %.3f ns in the period" \
        [expr {$shift * 1e12}] [expr {$edge * 1e9}]]

    # Run the shares in lanes, the longest first, then judge their tables together in the order
    # of the shares, which pairs the edge photons
    set runs {}
    set lengths {}
    foreach entry $shares {
        lassign $entry code first count
        set folder [file join $::env(SIGNOFF_DIR) code_${code}_$first]
        share $root $folder $code $first $count $edge [dict get $seeds $code]
        puts "channel_run: share of code $code, slots $first to [expr {$first + $count - 1}], in $folder"
        lappend runs "code $code slots from $first" $folder
        lappend lengths [list [expr {$count * ($code + 6)}] "code $code slots from $first" $folder]
    }
    set failures [run_lanes [concat {*}[lmap entry [lsort -real -decreasing -index 0 $lengths] {lrange $entry 1 2}]] $lanes]
    set judged {}
    foreach {name folder} $runs {
        if {[catch {check $folder $name channel.dat} message]} {
            lappend failures $message
            continue
        }
        puts "channel_run: $name finished"
        lappend judged [channel::judge [waveform::read [file join $folder channel.dat]]]
    }
    if {[llength $failures]} {
        error [join $failures "\n"]
    }
    set figures [channel::figures $judged]
    dict set figures t_det_ns [expr {$detection * 1e9}]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {channel_run::main} message]} {
        puts stderr $message
        exit 1
    }
}
