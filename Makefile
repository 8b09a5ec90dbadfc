SIGNOFF ?= signoff
CORNER ?= tt

RTL := rtl/tdc_logic.sv rtl/tdc_cosim.sv
STIMULUS := $(foreach bench,convert settle startup restart_ref_low restart_ref_high,benches/include/$(bench)_stop.inc) \
    benches/include/startup_enable.inc benches/include/startup_reset.inc \
    benches/include/restart_ref_low_enable.inc benches/include/restart_ref_high_enable.inc

.PHONY: all logic stimulus test unit signoff pending convert cell1 crossings integration layout flow plots clean

all: logic stimulus layout

logic: build/tdc_logic

build/tdc_logic: $(RTL)
	mkdir -p build
	iverilog -g2012 -s tdc_cosim -o $@.new $(RTL)
	mv $@.new $@

stimulus: $(STIMULUS)

$(STIMULUS): scripts/gen_stimulus.tcl scripts/schedule.tcl
	tclsh scripts/gen_stimulus.tcl

unit: all
	tclsh tests/test_measure.tcl
	tclsh tests/test_flow.tcl
	tclsh tests/test_noise.tcl
	tclsh tests/test_model.tcl
	tclsh tests/test_linearity.tcl
	tclsh tests/test_lock_share.tcl
	tclsh tests/run_logic.tcl

signoff: all
	$(SIGNOFF) run signoff/mdll_core.toml
	$(SIGNOFF) run signoff/tdc.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit
	$(MAKE) --no-print-directory pending
	$(SIGNOFF) run signoff/mdll_core.toml
	$(SIGNOFF) run signoff/tdc.toml

convert: all
	$(SIGNOFF) sim signoff/tdc.toml convert --corner $(CORNER) --samples 0

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_hot_low ff_cold_high ff_hot_low ff_rc_high ss_rc_low
CROSSING_BENCHES := bias_start cp_buffer pump ring_range powerdown

crossings: all
	mkdir -p build
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	        || echo "crossings: $$bench at $$corner exited with $$?"; \
	done; done 2>&1 | tee build/crossings.log

# cell 1 at re-injection at the sign-off corners, outside CI
cell1: all
	mkdir -p build
	$(SIGNOFF) sim benches/cell1.toml cell1 --samples 0 --out build/cell1 2>&1 | tee build/cell1.log

# integration methods and step caps against the re-injection step, outside CI
integration: all
	mkdir -p build
	$(SIGNOFF) sim benches/integration.toml integration --corner tt --samples 0 --out build/integration \
	    2>&1 | tee build/integration.log

# routed delays for the co-simulation's bridges, outside CI
flow:
	tclsh scripts/flow.tcl -delays flow/routed_delays.txt

# the datasheet's plots from a whole signoff run's records, outside CI (needs gnuplot)
RUN ?= build/signoff/tdc
NAME ?= signoff run in $(RUN)
plots:
	tclsh scripts/plots.tcl $(RUN) "$(NAME)"

# drawn core
LAYOUT_CELLS := tap_gate tap_buffer retime_ff select delay_cell mdll_core
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/gds/%.gds) build/layout/mdll_core_lvs.spice

$(LAYOUT_CELLS:%=build/gds/%.gds) &: layout/mdll_core.tcl $(LAYOUT_CELLS:%=spice/%.spice)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/mdll_core.tcl </dev/null

# the schematic's wire estimates, which LVS rejects as ideal elements
build/layout/mdll_core_lvs.spice: spice/mdll_core.spice
	mkdir -p build/layout
	grep -v '^C' $< > $@

doc/mdll_core_layout.png: build/gds/mdll_core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@ 900

clean:
	rm -rf build
