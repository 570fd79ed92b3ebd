# Routed netlist for the benches

# Name the first detection synchroniser's clock and data
# The benches time det_in against the clock at that flop, which sits behind the clock tree, and at
# its data pin, which sits behind the port buffer. The nets there have no fixed names.
proc first_register {block port} {
    set net [$block findNet $port]
    for {set depth 0} {$depth < 4} {incr depth} {
        set next ""
        foreach iterm [$net getITerms] {
            if {![$iterm isInputSignal]} {
                continue
            }
            set instance [$iterm getInst]
            set master [[$instance getMaster] getName]
            if {[string match *__df* $master] && [[$iterm getMTerm] getName] eq "D"} {
                return $instance
            }
            if {[string match *__buf_* $master] || [string match *__dlygate* $master]} {
                set next [[$instance findITerm X] getNet]
            }
        }
        if {$next eq ""} {
            break
        }
        set net $next
    }
    error "no register behind $port"
}

read_db $::env(RESULTS)/6_final.odb
set block [ord::get_db_block]
set first [first_register $block det_in]
set clock [[$first findITerm CLK] getNet]
set data [[$first findITerm D] getNet]
if {[$data getName] eq "det_in"} {
    error "the first synchroniser flop takes det_in with no port buffer"
}
puts "netlist: [$first getName] takes det_in on [$data getName] and [$clock getName], renamed det_sync_data and det_sync_clock"
$clock rename det_sync_clock
$data rename det_sync_data

write_verilog $::env(NETLIST)
