# kuro-splitfeed

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := rf iip3 supply function stability startup powerdown model
JOBS ?= $(shell nproc)

.PHONY: run test pytest signoff sizing pending plots layout rules antenna crossings clean model sweeps touchstone rc sim sim-devices

# simulate the LNA at typical and print its figures
run: model sizing layout sim sim-devices

# Run every testbench side by side, one core each; signoff gives each its own run folder.
sim: model layout
	@echo "== $(BENCHES) at tt, $(JOBS) at once"
	$(SIGNOFF) sim signoff/lna.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/signoff/run

# device figures exist on the schematic only, since extraction renumbers devices
sim-devices:
	@echo "== devices at tt (schematic)"
	$(SIGNOFF) sim signoff/lna.toml devices --corner tt --samples 0 --schematic --out build/signoff/run.devices

sizing:
	@echo "== sizing"
	$(PYTHON) -m lna.sizing

# unit tests, the drawn core with its own rule check and the kit's antenna deck, every sign-off configuration,
# then what is still open
test: model pytest layout rules antenna signoff pending

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# compile the Verilog-A model, which the model bench loads
model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	mkdir -p build/model
	openvaf model/lna.va -o build/model/lna.osdi

# model against temperature, supply and input level, outside CI
sweeps: model build/gds/lna_core.gds
	$(PYTHON) -m lna.model sweeps

# draw the core from the kit's PCells
layout: build/gds/lna_core.gds

build/gds/lna_core.gds: layout/lna_core.py
	$(PYTHON_EXE) layout/lna_core.py

# check LU.b and the wide-metal spacing on the drawn core, and the current table against it
rules: build/gds/lna_core.gds
	$(PYTHON_EXE) layout/rules.py build/gds/lna_core.gds --top lna_core
	$(PYTHON_EXE) layout/check_currents.py build/gds/lna_core.gds --top lna_core

# run the kit's antenna deck on the drawn core, since signoff leaves antennas out
antenna: build/gds/lna_core.gds
	$(PYTHON) layout/antenna.py build/gds/lna_core.gds --top lna_core --out build/antenna

# every testbench once at each crossing outside the corners, into doc/crossings.rst
crossings: model build/gds/lna_core.gds
	$(PYTHON) -m lna.crossings

# rf at slow_hot on the core extracted with wire resistance, then with capacitance only, outside CI
rc: build/gds/lna_core.gds
	@echo "== rf at slow_hot, wire resistance"
	$(SIGNOFF) sim signoff/rc/core_rc.toml rf --corner slow_hot --samples 0 --out build/signoff/rc.wires
	@echo "== rf at slow_hot, capacitance only"
	$(SIGNOFF) sim signoff/lna.toml rf --corner slow_hot --samples 0 --out build/signoff/rc.capacitance

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# regenerate the committed plots from fresh runs on the extracted core, and from the drawn core
plots: model build/gds/lna_core.gds
	@for run in rf.tt rf.slow_cold rf.fast_hot rf.slow_hot supply.tt supply.slow_cold supply.fast_hot \
			supply.slow_hot sparam.tt startup.tt iip3.tt model.tt; do \
		bench=$${run%.*}; corner=$${run#*.}; \
		echo "== $$bench at $$corner"; \
		$(SIGNOFF) sim signoff/lna.toml $$bench --corner $$corner --samples 0 \
			--out build/signoff/plots.$$bench.$$corner || exit 1; \
	done
	PYTHONPATH=. $(PYTHON) doc/plot_rf.py doc/rf_tt.png build/signoff/plots.rf.tt/spec/rf/tt
	PYTHONPATH=. $(PYTHON) doc/plot_rf.py doc/rf_corners.png \
		$(foreach corner,tt slow_cold fast_hot slow_hot,build/signoff/plots.rf.$(corner)/spec/rf/$(corner))
	PYTHONPATH=. $(PYTHON) doc/plot_supply.py doc/supply_corners.png \
		$(foreach corner,tt slow_cold fast_hot slow_hot,build/signoff/plots.supply.$(corner)/spec/supply/$(corner))
	PYTHONPATH=. $(PYTHON) doc/plot_zout.py build/signoff/plots.sparam.tt/spec/sparam/tt doc/zout_tt.png
	PYTHONPATH=. $(PYTHON) doc/plot_startup.py build/signoff/plots.startup.tt/spec/startup/tt doc/startup_tt.png
	PYTHONPATH=. $(PYTHON) doc/plot_twotone.py build/signoff/plots.iip3.tt/spec/iip3/tt doc/twotone_tt.png
	PYTHONPATH=. $(PYTHON) doc/plot_model.py build/signoff/plots.model.tt/spec/model/tt doc/model_tt.png
	$(PYTHON_EXE) layout/plot_layout.py build/gds/lna_core.gds doc/lna_core_layout.png

# one s2p file a corner from the sparam bench, in build/touchstone
touchstone: model build/gds/lna_core.gds
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m lna.touchstone --config signoff/lna.toml --out build/touchstone

clean:
	rm -rf build
