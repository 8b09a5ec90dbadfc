SIGNOFF ?= signoff
CORNER ?= tt

RTL := rtl/tdc_logic.sv rtl/tdc_cosim.sv
STIMULUS := $(foreach bench,convert settle startup restart,benches/include/$(bench)_stop.inc) \
    benches/include/startup_enable.inc benches/include/startup_reset.inc benches/include/restart_enable.inc

.PHONY: all logic stimulus test unit signoff pending convert clean

all: logic stimulus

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
	tclsh tests/run_logic.tcl

signoff: all
	$(SIGNOFF) run signoff/tdc.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit
	$(MAKE) --no-print-directory pending
	$(SIGNOFF) run signoff/tdc.toml

convert: all
	$(SIGNOFF) sim signoff/tdc.toml convert --corner $(CORNER) --samples 0

clean:
	rm -rf build
