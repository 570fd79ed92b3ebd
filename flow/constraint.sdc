# holdoff_logic constraints

set period 4.0

# Clock
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drivers and loads
# rel drives the thick-oxide input of ls_up (about 20 fF of gate and 10 fF of route), det a kit buffer.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {code[*] pd det_in ready_in}]
set_load 0.03 [get_ports rel]
set_load 0.005 [get_ports det]

# Derate early and late paths
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous inputs
# det_in and ready_in enter two-flop synchronisers, and pd resets the logic and gates the clock, its
# release passing through the reset synchroniser. Each keeps a bound of one period and loses its hold check.
set asynchronous [get_ports {det_in ready_in pd}]
set_max_delay -ignore_clock_latency $period -from $asynchronous
set_false_path -hold -from $asynchronous

# Hold-off code
# code is static while a hold-off runs, so it is bounded like the asynchronous inputs.
set code [get_ports {code[*]}]
set_max_delay -ignore_clock_latency $period -from $code
set_false_path -hold -from $code

# Release output
# rel starts a loop through ls_up, the quench latch and ls_down that must bring det_in low at least 1 ns
# before the next edge at the first detection synchroniser flop, so its budget counts from that flop's
# clock pin. The 1.4 ns leave the synthesised netlist 0.73 ns of slack at the slow corner, which is the
# margin that the release bench had to spare at ss_cold.
proc first_register {port} {
    set net [get_nets $port]
    for {set depth 0} {$depth < 4} {incr depth} {
        set next {}
        foreach pin [get_pins -of_objects $net -filter "direction==input"] {
            set cell [get_cells -of_objects $pin]
            set master [get_property $cell ref_name]
            if {[string match *__df* $master] && [get_property $pin lib_pin_name] eq "D"} {
                return $cell
            }
            if {[string match *__buf_* $master] || [string match *__dlygate* $master]} {
                set next [get_nets -of_objects [get_pins -of_objects $cell -filter "direction==output"]]
            }
        }
        if {$next eq ""} {
            break
        }
        set net $next
    }
    error "no register behind $port"
}
set first_stage [get_full_name [first_register det_in]]
set_output_delay -clock clk -reference_pin [get_pins $first_stage/CLK] -max 1.4 [get_ports rel]

# Detection output
# det follows det_in through one gate, masked by rel and the wake-up flag, and is read asynchronously.
set_max_delay $period -to [get_ports det]
