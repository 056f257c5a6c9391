# kuro-splitfeed

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := rf iip3 supply function stability startup

.PHONY: run test pytest signoff sizing pending plots layout rules crossings clean sim-devices $(addprefix sim-,$(BENCHES))

# simulate the LNA at typical and print its figures
run: sizing layout $(addprefix sim-,$(BENCHES)) sim-devices

$(addprefix sim-,$(BENCHES)): sim-%:
	@echo "== $* at tt"
	$(SIGNOFF) sim signoff/lna.toml $* --corner tt --samples 0

# device figures exist on the schematic only, since extraction renumbers devices
sim-devices:
	@echo "== devices at tt (schematic)"
	$(SIGNOFF) sim signoff/lna.toml devices --corner tt --samples 0 --schematic

sizing:
	@echo "== sizing"
	$(PYTHON) -m lna.sizing

# unit tests, the drawn core and its own rule check, every sign-off configuration, then what is still open
test: pytest layout rules signoff pending

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# draw the core from the kit's PCells
layout: build/gds/lna_core.gds

build/gds/lna_core.gds: layout/lna_core.py
	$(PYTHON_EXE) layout/lna_core.py

# check LU.b and the wide-metal spacing on the drawn core
rules: build/gds/lna_core.gds
	$(PYTHON_EXE) layout/rules.py build/gds/lna_core.gds --top lna_core

# every testbench once at each crossing outside the corners, into doc/crossings.rst
crossings: build/gds/lna_core.gds
	$(PYTHON) -m lna.crossings

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# regenerate the committed plots from a fresh rf run at tt on the extracted core, and from the drawn core
plots: build/gds/lna_core.gds
	$(SIGNOFF) sim signoff/lna.toml rf --corner tt --samples 0
	PYTHONPATH=. $(PYTHON) doc/plot_rf.py build/signoff/lna.sim.rf/spec/rf/tt doc/rf_tt.png
	$(PYTHON_EXE) layout/plot_layout.py build/gds/lna_core.gds doc/lna_core_layout.png

clean:
	rm -rf build
