# SEQUENCER
.PHONY: cosim seqnet flow tb

cosim: build/pa_sequencer.vvp

seqnet: build/pa_sequencer_cells.spice

build/pa_sequencer.vvp: rtl/pa_sequencer.sv rtl/pa_sequencer_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -s pa_sequencer_cosim -o $@ $^

# abc writes its scratch files under TMPDIR.
build/pa_sequencer_cells.spice: rtl/pa_sequencer.sv rtl/pa_sequencer_cells.sv rtl/pa_sequencer_cells.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/pa_sequencer_cells.log -c rtl/pa_sequencer_cells.tcl

# the stock OpenROAD flow to a routed, filled layout and its timing; NUM_CORES=N for more threads
flow:
	sh flow/run.sh build/flow

# the self-checking bench and the reset test, outside sign-off
tb:
	rm -rf build/tb
	mkdir -p build/tb
	SIGNOFF_DIR=build/tb python3 benches/sequencer.py
