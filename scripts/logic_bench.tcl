# Logic bench around the model

# Read the options
set strict 0
set bench auchold_model_tb
foreach argument $argv {
    if {$argument eq "-strict"} {
        set strict 1
    } else {
        set bench $argument
    }
}
set params tests/cases/model_tt.params

# Pick the run folder
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set out $::env(SIGNOFF_DIR)
} else {
    set out build/logic_bench
}
file mkdir $out

# Find the kit models and the sources
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "logic_bench: PDK_ROOT is not set"
    exit 1
}
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set sources [list [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v] \
    rtl/holdoff_logic.sv model/auchold.sv tests/logic/$bench.sv]
foreach path [concat $sources [list $params]] {
    if {![file exists $path]} {
        puts stderr "logic_bench: $path not found"
        exit 1
    }
}

# Turn the parameter file into plusargs
proc plusargs {path} {
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set result {}
    set names {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path:$number: expected a name and a number, found '$line'"
        }
        lassign $line name value
        if {$name in $names} {
            error "$path:$number: $name is given twice"
        }
        lappend names $name
        lappend result "+$name=$value"
    }
    return $result
}

if {[catch {plusargs $params} arguments]} {
    puts stderr "logic_bench: $arguments"
    exit 1
}

# Compile the kit cells, the logic, the model and the bench
# The kit flops get 20 ps of delay, as in make logic-test, so that the RTL
# registers and the kit's rel flop sample each other without a race.
set executable [file join $out $bench.vvp]
puts "logic_bench: compiling $bench"
if {[catch {exec iverilog -g2012 -DFUNCTIONAL {-DUNIT_DELAY=#0.02} -s $bench -o $executable {*}$sources 2>@1} message]} {
    puts stderr $message
    puts stderr "logic_bench: compilation failed"
    exit 1
}

# Run it and echo its progress
puts "logic_bench: running $bench with [llength $arguments] parameters from $params"
set failures ""
set pipe [open [list | vvp -n $executable {*}$arguments 2>@1] r]
while {[gets $pipe line] >= 0} {
    puts $line
    flush stdout
    regexp {^failures = (\d+)$} $line -> failures
}
if {[catch {close $pipe} message]} {
    puts stderr "logic_bench: $bench did not finish cleanly: $message"
    exit 1
}

if {$bench eq "auchold_model_tb" && $failures eq ""} {
    puts stderr "logic_bench: $bench printed no failure count"
    exit 1
}
# Fail on a reported miss only under -strict (make), so signoff still reads the count
if {$strict && $failures ne "" && $failures != 0} {
    puts stderr "logic_bench: $failures failures"
    exit 1
}
