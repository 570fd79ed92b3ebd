# Logic reset bench

proc fail {message} {
    puts stderr "logic_reset: $message"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set netlist build/flow/holdoff_logic.v
set testbench tests/logic/holdoff_logic_reset_tb.sv
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
foreach file [list $netlist $testbench $kit/primitives.v $kit/sky130_fd_sc_hd.v] {
    if {![file exists $file]} {
        fail "$file is missing; run make flow"
    }
}

# Compile the routed netlist on the kit's cell models
# The routed netlist keeps its tap and fill cells, which the kit's models declare with no contents.
set program [file join $::env(SIGNOFF_DIR) reset.vvp]
puts "logic_reset: compiling $netlist with $testbench"
if {[catch {exec iverilog -g2012 -DFUNCTIONAL {-DUNIT_DELAY=#0.02} -o $program \
        $kit/primitives.v $kit/sky130_fd_sc_hd.v $netlist $testbench 2>@1} message]} {
    fail "iverilog failed: $message"
}

# Run it and pass the count on
puts "logic_reset: running the reset test"
if {[catch {exec vvp -n $program 2>@1} output]} {
    puts $output
    fail "the reset test stopped"
}
set count ""
foreach line [split $output \n] {
    if {[regexp {^unknown_outputs = (\d+)$} $line -> count]} {
        continue
    }
    puts $line
}
if {$count eq ""} {
    fail "the reset test printed no count of unknown outputs"
}
puts "unknown_outputs = $count"
