# auchold build

CELLS := bias_gen comparator quench_latch switch_driver anode_switches ls_up ls_down
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists logic flow layout picture plots logic-test model-smoke model-test measure-test sim test crossings linearity clean
.DELETE_ON_ERROR:

all: netlists logic flow layout

netlists: $(NETLISTS)

# Netlist one leaf cell, with its top level as a .subckt
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	tclsh scripts/check_netlist.tcl $@ build/xschem/$*.log

# Synthesise the hold-off logic and convert it to kit cell instances
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_MODELS := $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0.02

logic: build/logic/holdoff_logic.spice

build/logic/holdoff_logic.v: rtl/holdoff_logic.sv scripts/synth.tcl
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c scripts/synth.tcl

build/logic/holdoff_logic.json: build/logic/holdoff_logic.v

build/logic/holdoff_logic.spice: build/logic/holdoff_logic.json scripts/logic_spice.tcl
	tclsh scripts/logic_spice.tcl

# Place and route the logic with the stock flow, and convert the routed netlist
FLOW_SOURCES := flow/flow.tcl flow/config.mk flow/constraint.sdc flow/pre_place.tcl flow/post_place.tcl flow/post_cts.tcl \
    flow/netlist.tcl

flow: build/flow/holdoff_logic.spice

build/flow/holdoff_logic.v: build/logic/holdoff_logic.v $(FLOW_SOURCES)
	tclsh flow/flow.tcl build/flow

build/flow/holdoff_logic.json: build/flow/holdoff_logic.v scripts/routed_json.tcl
	yosys -q -l build/flow/routed_json.log -c scripts/routed_json.tcl

build/flow/holdoff_logic.spice: build/flow/holdoff_logic.json scripts/logic_spice.tcl
	tclsh scripts/logic_spice.tcl $< $@

# Draw the comparator and the anode switches in batch
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/comparator.gds build/layout/anode_switches.gds

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 || (cat build/layout/magic.log; false)
	@grep "^core:" build/layout/magic.log
	@! grep -i "error\|must be at least" build/layout/magic.log

# Draw the picture of the core for the README
picture: doc/layout.png

doc/layout.png: $(LAYOUTS) scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $@ $(LAYOUTS)

# Draw the datasheet plots with matplotlib from a venv of their own
PLOTS_VENV := build/plots-venv
LINEARITY ?= build/linearity
CYCLE ?= build/plots/spec/frontend/tt
FRONTEND_SOURCES := benches/frontend.sp benches/sensor.sp spice/frontend.spice signoff/auchold.toml \
  signoff/auchold.limits.toml scripts/frontend.tcl scripts/waveform.tcl

plots: $(PLOTS_VENV)/installed $(CYCLE)/frontend.dat scripts/plots.py
	$(PLOTS_VENV)/bin/python scripts/plots.py $(LINEARITY) $(CYCLE)/frontend.dat doc

$(PLOTS_VENV)/installed:
	@mkdir -p build
	python3 -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib==3.11.2
	@touch $@

build/plots/spec/frontend/tt/frontend.dat: $(NETLISTS) $(LAYOUTS) build/logic/holdoff_logic.spice $(FRONTEND_SOURCES)
	signoff sim signoff/auchold.toml frontend --corner tt --samples 0 -j 2 --out build/plots

# Run the logic testbench on the RTL and on the synthesised netlist
build/logic/holdoff_logic_rtl.vvp: rtl/holdoff_logic.sv tests/logic/holdoff_logic_tb.sv
	@mkdir -p build/logic
	$(IVERILOG) -o $@ $(KIT_MODELS) $^ > build/logic/iverilog_rtl.log 2>&1 || (cat build/logic/iverilog_rtl.log; false)

build/logic/holdoff_logic_gates.vvp: build/logic/holdoff_logic.v tests/logic/holdoff_logic_tb.sv
	$(IVERILOG) -o $@ $(KIT_MODELS) $^ > build/logic/iverilog_gates.log 2>&1 || (cat build/logic/iverilog_gates.log; false)

logic-test: build/logic/holdoff_logic_rtl.vvp build/logic/holdoff_logic_gates.vvp
	@echo "logic-test: RTL"
	vvp -n build/logic/holdoff_logic_rtl.vvp
	@echo "logic-test: synthesised netlist"
	vvp -n build/logic/holdoff_logic_gates.vvp

# Run the timed model once, and its self-checking logic bench
model-smoke:
	tclsh scripts/logic_bench.tcl auchold_smoke_tb

model-test:
	tclsh scripts/logic_bench.tcl -strict

# Test the bench measurements on signals with known answers
measure-test:
	tclsh tests/run.tcl

# Run the channel at typical and print its hold-offs per code
sim: all
	signoff sim signoff/auchold.toml channel --corner tt --samples 0 --out build/sim
	@grep -h "^photon" build/sim/spec/channel/tt/command.log

# Build everything, test it, and sign it off
test: all measure-test logic-test
	signoff run signoff/frontend_core.toml
	signoff run signoff/auchold.toml

# Run the block benches once at each crossing, outside CI
CROSSINGS := ss_hot_low ff_hot_low fs_cold_high sf_cold_low ss_low_passives ff_high_passives
CROSSING_BENCHES := bias_gen comparator startup quench_latch anode_switches level_shifters frontend release

crossings: all
	@for corner in $(CROSSINGS); do \
	  echo "crossings: $$corner"; \
	  signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 \
	    --out build/crossings/$$corner || exit 1; \
	done

# Run the model at every code at each corner's parameters, outside CI
linearity: all
	tclsh scripts/linearity.tcl

clean:
	rm -rf build spec
