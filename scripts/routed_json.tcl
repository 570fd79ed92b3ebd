# Routed netlist to JSON

yosys -import

set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox.v
set input build/flow/holdoff_logic.v
set output build/flow/holdoff_logic.json

# Read the kit cells and the routed netlist
# The kit's black boxes are read in place of its Liberty, which has no tap or fill cells.
puts "routed_json: reading $input"
read_verilog -lib $cells
read_verilog $input
hierarchy -check -top holdoff_logic

# Write it as it is
select holdoff_logic
write_json -selected $output
select -clear
puts "routed_json: wrote $output"
