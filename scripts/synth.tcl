# Hold-off logic synthesis

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/logic
set ::env(TMPDIR) /tmp
file mkdir $out

# Read the kit cells and the design
puts "synth: reading rtl/holdoff_logic.sv"
read_liberty -lib $liberty
read_slang rtl/holdoff_logic.sv --top holdoff_logic
hierarchy -check -top holdoff_logic

# Map to the kit
synth -top holdoff_logic -flatten
dfflibmap -liberty $liberty
opt_merge
# Keep every gate at drive strength 1 to hold the power-down leakage.
abc -liberty $liberty -dont_use *_0 -dont_use *_2 -dont_use *_4 -dont_use *_6 -dont_use *_8 \
    -dont_use *_12 -dont_use *_16 -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
flatten
opt_clean -purge

# Report and write
tee -o $out/holdoff_logic.stat stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr $out/holdoff_logic.v
select holdoff_logic
write_json -selected $out/holdoff_logic.json
select -clear
puts "synth: wrote $out/holdoff_logic.v and $out/holdoff_logic.json"
