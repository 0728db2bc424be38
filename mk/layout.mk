# LAYOUT
# klayout.db must be importable by this interpreter; the picture's also needs matplotlib
PYTHON_EXE ?= python3
PLOT_PYTHON ?= python3

.PHONY: layout

layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/pa_core.py build/layout/pa_core.gds
	$(PLOT_PYTHON) layout/pa_core.py --picture doc/pa_core_layout.png

# The extracted core that signoff/pa.toml simulates: Magic's capacitance-only netlist
# of the drawn pa_core (signoff extract), with the parallel fingers of each device
# merged into one nf device, which halves the time of every RF run; and its wiring as
# the lumped loads that decks of the schematic pa_core place beside it
.PHONY: extract

extract: layout
	signoff extract signoff/pa_core.toml pa_core
	python3 layout/fingers.py build/extracted/pa_core.spice > build/extracted/pa_core.merged.spice
	python3 layout/wire_loads.py build/extracted/pa_core.spice > build/extracted/pa_core_wires.spice
	mv build/extracted/pa_core_wires.spice spice/pa_core_wires.spice
