# verramp_pa: build what sign-off needs, run the tests and the benches
CORNERS := tt ss_cold ss_hot ff_hot
KIT_HEADERS := $(CORNERS:%=build/kit_%.spice)

.PHONY: all test signoff wakeup blocks clean

all: cosim seqnet layout $(KIT_HEADERS)

include mk/sequencer.mk
include mk/records.mk
include mk/layout.mk

# model headers of the four corners, for the block benches
build/kit_%.spice: benches/blocks/kit_header.sh
	mkdir -p build
	sh $< $* > $@

test:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/pa.toml

# the main job: the whole circuit waking up to top code at tt
wakeup: all
	signoff sim signoff/pa.toml wakeup --corner tt

# block benches at tt, outside sign-off
blocks: $(KIT_HEADERS)
	for deck in benches/blocks/*_block.spice; do ngspice -b $$deck || exit 1; done

clean:
	rm -rf build
