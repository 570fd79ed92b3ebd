# Model bench

source [file join [file dirname [info script]] channel_run.tcl]

namespace eval model_run {
    variable codes {30 63}
    variable period 4e-9

    # Sensor of the benches: avalanche through 250 ohm toward the 2.0 V excess bias
    variable series_ohm 250.0
    variable excess_v 2.0

    # The quench switch is timed from 2.2 V, above the avalanche's end, to vdda - 0.3 V.
    variable quench_from_v 2.2
    variable quench_short_v 0.3

    # Kit cell models for the logic inside the model. Their unit delay of 20 ps keeps the kit
    # flops and the RTL registers from sampling each other in one time step, and the model
    # times rel from the clock edge itself.
    variable kit_verilog $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
}

# Write a deck of models, cells and the given includes.
proc model_run::deck {folder title includes} {
    file mkdir $folder
    set handle [open [file join $folder bench.sp] w]
    puts $handle $title
    foreach path [concat [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)] $includes] {
        puts $handle ".include $path"
    }
    puts $handle ".end"
    close $handle
}

# Start the front end alone in the background and return its pipe.
proc model_run::start_frontend {root folder} {
    puts "model_run: starting the front end timing in $folder"
    deck $folder "auchold front end timing for the model" \
        [list [file join $root spice frontend.spice] [file join $root benches sensor.sp] \
             [file join $root benches model_frontend.sp]]
    return [channel_run::start $folder bench.sp]
}

# Wait for the front end and turn its events into model parameters.
proc model_run::frontend {folder pipe} {
    variable series_ohm
    variable excess_v
    variable quench_from_v
    variable quench_short_v
    if {[catch {close $pipe} message]} {
        error "model_run: front end timing: ngspice failed: $message"
    }
    set text [channel_run::check $folder "front end timing" run.log]
    set events {missing vth keeper_current reset_from pd_at ready_at photon_at anode_at cmp_at quench_at det_at
        low_at high_at rel_at rel_hv_at clear_at reset_at fall_at det_fall_at rearm_at}
    set values [channel_run::printed $text $events]
    if {[dict get $values missing] != 0} {
        error "model_run: the front end run lost [dict get $values missing] groups of events"
    }
    dict with values {}
    set supply $::env(SIGNOFF_VDD)

    # Anode capacitance from the avalanche's rise to vth, and switch resistances from the anode's swings
    set capacitance [expr {($anode_at - $photon_at) / ($series_ohm * log($excess_v / ($excess_v - $vth)))}]
    set quench_ohm [expr {($high_at - $low_at) / ($capacitance * log(($supply - $quench_from_v) / $quench_short_v))}]
    set reset_ohm [expr {($fall_at - $reset_at) / ($capacitance * log($reset_from / $vth))}]
    set keeper_ohm [expr {0.1 / abs($keeper_current)}]

    return [dict create \
        vdda $supply vth $vth c_anode [expr {$capacitance * 1e12}] \
        t_cmp [ns [expr {$cmp_at - $anode_at}]] t_set [ns [expr {$quench_at - $cmp_at}]] \
        t_det [ns [expr {$det_at - $cmp_at}]] r_quench $quench_ohm \
        t_ls_up [ns [expr {$rel_hv_at - $rel_at}]] t_clear [ns [expr {$clear_at - $rel_hv_at}]] \
        t_reset_on [ns [expr {$reset_at - $rel_hv_at}]] r_reset $reset_ohm \
        t_det_fall [ns [expr {$det_fall_at - $rel_hv_at}]] r_keeper $keeper_ohm \
        t_rearm [ns [expr {$rearm_at - $fall_at}]] t_ready [ns [expr {$ready_at - $pd_at}]]]
}

proc model_run::ns {seconds} {
    return [expr {$seconds * 1e9}]
}

# Time a photon through the channel to the synchroniser and the release flop.
proc model_run::calibration {root seed} {
    set timing [channel_run::calibrate $root [file join $::env(SIGNOFF_DIR) calibration] $seed {rel_at rel_port_at}]
    dict with timing {}
    if {$rel_port_at <= $port_at || $rel_at <= $rel_port_at} {
        error "model_run: the calibration's release is not after its sampling edge"
    }
    return $timing
}

# Find the sampling instant from the calibration, and time the synchroniser and the release flop.
proc model_run::sampling {timing} {
    set shift [channel_run::sample [file join $::env(SIGNOFF_DIR) sampling] [file join $::env(SIGNOFF_DIR) calibration] $timing]
    dict with timing {}
    return [dict create boundary [expr {$photon_at + $shift}] port_at $port_at \
        t_sample [ns [expr {$det_at + $shift - $port_at}]] t_clk_rel [ns [expr {$rel_at - $rel_port_at}]]]
}

# Write the parameters as lines of name and value.
proc model_run::write_parameters {path parameters} {
    set handle [open $path w]
    puts $handle "# auchold model parameters at $::env(SIGNOFF_CORNER), written by scripts/model_run.tcl"
    dict for {name value} $parameters {
        puts $handle [format "%-10s %.6g" $name $value]
    }
    close $handle
}

# Compile the model with the logic and its bench.
proc model_run::compile {root folder} {
    variable kit_verilog
    file mkdir $folder
    set sources [list $kit_verilog/primitives.v $kit_verilog/sky130_fd_sc_hd.v \
        [file join $root rtl holdoff_logic.sv] [file join $root model auchold.sv] [file join $root benches model_holdoff.sv]]
    puts "model_run: compiling the model in $folder"
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL {-DUNIT_DELAY=#0.02} -o [file join $folder model.vvp] {*}$sources 2>@1} message]} {
        error "model_run: iverilog failed: $message"
    }
    return [file join $folder model.vvp]
}

# Run the model at one code with one photon and return what its bench prints.
proc model_run::model {program folder parameters code photon clock_phase {period ""}} {
    if {$period eq ""} {
        set period $model_run::period
    }
    set steps [expr {$code == 0 ? 64 : $code}]
    set arguments {}
    dict for {name value} $parameters {
        lappend arguments +$name=[format %.6g $value]
    }
    lappend arguments +clock_period=[ns $period] +clock_phase=[ns $clock_phase] +pd_release=5.25 \
        +photon_time=[ns $photon] +code=$code +stop_time=[ns [expr {$photon + ($steps + 8) * $period}]]
    set log [file join $folder model_${code}_[format %.0f [ns $period]].log]
    if {[catch {exec vvp -n $program {*}$arguments > $log 2>@1} message]} {
        error "model_run: the model failed at code $code: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -nocase -line {^.*(error|fatal).*$} $text line]} {
        error "model_run: the model at code $code: $line"
    }
    return [channel_run::printed $text {rise_ns fall_ns holdoff_ns}]
}

# Write the transistor channel's deck for one code with one photon, a woken run from the seed file.
proc model_run::channel {root folder code photon seed} {
    variable period
    set stop [expr {$photon + ($code + 6) * $period}]
    channel_run::deck $folder "auchold channel at code $code, one photon for the model" $root [list \
        ".param code=$code calibrate=0 after_on=0 after_from=1n after_to=2n" \
        ".param woken=1 start=[format %.6e $channel_run::start]" \
        ".csparam stop=[format %.6e $stop]" \
        "vspread spread 0 [channel_run::pulses [list $photon]]" \
        "vedge edge_photons 0 0" \
        ".include [file join $root benches channel.sp]" \
        ".include $seed" \
        ".include [file join $root benches channel_photons.sp]"]
}

proc model_run::main {} {
    variable codes
    variable period
    set start $channel_run::start
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            error "model_run: $name is not set"
        }
    }
    set root [pwd]
    set work $::env(SIGNOFF_DIR)

    # Compile the model first, so that a fault in it stops the bench before any simulation
    set program [compile $root [file join $work model]]

    # Time the front end in the background while the channel is calibrated
    set frontend [file join $work frontend]
    set pipe [start_frontend $root $frontend]
    set seeds [channel_run::wake $root $work [concat 1 $codes]]
    set timing [calibration $root [dict get $seeds 1]]

    # Place the photon half a period from the sampling instant as the calibration first places
    # it (det_in the flop's guessed setup time ahead of its clock edge), so that the channel runs
    # start before the replay measures the instant; the photon must land at least 1 ns from the
    # measured instant (design review R8), which is checked below
    dict with timing {}
    set estimate [expr {$photon_at + $pin_at - $det_at - $channel_run::setup_guess}]
    set offset [expr {$estimate + $period / 2 - $start}]
    set photon [expr {$start + $period + $offset - $period * floor($offset / $period)}]

    # Start the transistor channel at each code
    set runs {}
    foreach code $codes {
        set folder [file join $work channel_$code]
        channel $root $folder $code $photon [dict get $seeds $code]
        puts "model_run: starting the channel at code $code in $folder"
        lappend runs $code $folder [channel_run::start $folder]
    }

    # Measure the sampling instant meanwhile, and make the model's parameters
    set sampling [sampling $timing]
    set parameters [frontend $frontend $pipe]
    foreach name {t_sample t_clk_rel} {
        dict set parameters $name [dict get $sampling $name]
    }
    write_parameters [file join $work model.params] $parameters
    dict for {name value} $parameters {
        puts [format "model_run: %-10s %.4g" $name $value]
    }
    set boundary [dict get $sampling boundary]
    set distance [expr {$photon - $boundary - $period * round(($photon - $boundary) / $period)}]
    puts [format "model_run: photon at %.3f ns, %.3f ns from the sampling instant" [ns $photon] [ns $distance]]
    if {abs($distance) < 1e-9} {
        error [format "model_run: the photon lands %.3f ns from the measured sampling instant, under 1 ns" [ns $distance]]
    }
    set port_at [dict get $sampling port_at]
    set clock_phase [expr {$port_at - $period * floor($port_at / $period)}]

    # Run the model, in the wake-up run's time: the model wakes from pd itself
    set model_holdoffs [dict create]
    set latencies {}
    foreach code $codes {
        set printed [model $program [file join $work model] $parameters $code \
            [expr {$photon + $channel_run::wake}] $clock_phase]
        dict set model_holdoffs $code [expr {[dict get $printed holdoff_ns] * 1e-9}]

        # Latency: the hold-off less N T and the wait from the decision to the counting edge
        set arrival [expr {[dict get $printed rise_ns] + [dict get $parameters t_cmp] + [dict get $parameters t_det] \
            - [dict get $parameters t_sample]}]
        set edge [expr {[ns $clock_phase] + [ns $period] * ceil(($arrival - [ns $clock_phase]) / [ns $period])}]
        lappend latencies [expr {[dict get $printed holdoff_ns] - $code * [ns $period] - ($edge - $arrival)}]
        puts [format "model_run: model at code %d, hold-off %.3f ns" $code [dict get $printed holdoff_ns]]
    }

    # Judge the transistor runs against the model
    set failures {}
    foreach {code folder pipe} $runs {
        if {[catch {close $pipe} message]} {
            lappend failures "code $code: ngspice failed: $message"
        }
    }
    if {[llength $failures]} {
        error [join $failures "\n"]
    }
    set errors {}
    set failed 0
    foreach {code folder pipe} $runs {
        channel_run::check $folder "code $code" channel.dat
        set judged [channel::judge [waveform::read [file join $folder channel.dat]]]
        incr failed [dict get $judged failed]
        if {![dict exists $judged holdoffs $code]} {
            error "model_run: the channel gave no hold-off at code $code"
        }
        set transistors [lindex [dict get $judged holdoffs $code] 0]
        set model [dict get $model_holdoffs $code]
        lappend errors [expr {abs($model - $transistors)}]
        puts [format "model_run: code %d, transistors %.3f ns, model %.3f ns" $code [ns $transistors] [ns $model]]
        puts [format "holdoff_c%d_transistors_ns = %.6g" $code [ns $transistors]]
        puts [format "holdoff_c%d_model_ns = %.6g" $code [ns $model]]
    }
    set latency [tcl::mathfunc::max {*}$latencies]
    set detection [expr {[dict get $parameters t_cmp] + [dict get $parameters t_det] - [dict get $parameters t_sample]}]
    puts [format "failed_cycles = %d" $failed]
    puts [format "holdoff_error_ns = %.6g" [ns [tcl::mathfunc::max {*}$errors]]]
    puts [format "latency_ns = %.6g" $latency]
    puts [format "t_det_ns = %.6g" $detection]
    puts [format "t_rel_ns = %.6g" [expr {$latency - [ns $period] - $detection}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_run::main} message]} {
        puts stderr $message
        exit 1
    }
}
