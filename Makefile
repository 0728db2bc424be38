# verramp_pa: build what sign-off needs, run the tests and the benches
CORNERS := tt ss_cold ss_hot ff_hot
KIT_HEADERS := $(CORNERS:%=build/kit_%.spice)

.PHONY: all test signoff wakeup wakeup_full blocks model plots tables clean

all: cosim seqnet layout extract model $(KIT_HEADERS)

include mk/sequencer.mk
include mk/records.mk
include mk/layout.mk

# model headers of the four corners, for the block benches
build/kit_%.spice: benches/blocks/kit_header.sh
	mkdir -p build
	sh $< $* > $@

# the Verilog-A model of output power against the cascode gate voltage; the model bench
# compiles its own copy in its run folder
model: build/pa_cascode.osdi

build/pa_cascode.osdi: model/pa_cascode.va
	mkdir -p build
	openvaf --target_cpu generic $< -o $@

test:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/pa.toml

# the main job: the whole circuit waking up to code 24 at tt, about 4.5 minutes on two cores;
# its last line is the verdict on the wake-up rows' figures, and a miss fails it
MAIN_RUN ?= build/main
wakeup: all
	-signoff sim benches/main.toml wakeup_quick --corner tt --out $(MAIN_RUN)
	env PYTHONPATH=. python3 benches/main_verdict.py $(MAIN_RUN)/spec/wakeup_quick/tt/command.log

# the sign-off's wake-up to top code at tt, about 12 CPU-minutes
wakeup_full: all
	signoff sim signoff/pa.toml wakeup --corner tt

# ngspice start-up lines that signoff writes for sky130; the block benches read the same
build/spiceinit/.spiceinit:
	mkdir -p $(@D)
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'set numdgt=10' \
	  'set ngbehavior=hsa' > $@

# block benches at tt, outside sign-off
blocks: $(KIT_HEADERS) build/spiceinit/.spiceinit
	sh benches/blocks/run.sh $(CURDIR)/build/spiceinit build/blocks benches/blocks/*_block.spice

# the datasheet's curves and the README's and datasheet's tables from a whole sign-off run
# (RUN holds pa/ and pa_core/); the PNGs in doc/ are made with PLOTS=doc, and both with a LABEL
# that names the run
RUN ?= build/signoff
PLOTS ?= build/plots
LABEL ?= sign-off run in $(RUN)
plots:
	mkdir -p $(PLOTS)
	python3 doc/plots.py $(RUN)/pa --label "$(LABEL)" --out $(PLOTS)

tables:
	python3 doc/tables.py $(RUN) --label "$(LABEL)"

clean:
	rm -rf build
