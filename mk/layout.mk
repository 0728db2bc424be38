# LAYOUT
# klayout.db must be importable by this interpreter
PYTHON_EXE ?= python3

.PHONY: layout

layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/pa_core.py build/layout/pa_core.gds doc/pa_core_layout.png
