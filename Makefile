# jelvreg

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps gmid layout layout-plot sim plots test unit pending signoff rectifier-precharge crossings pass-gate schematic-core step-table model-records curves-small-signal curves-transient clean

all: test

# install the Python packages that the scripts and tests import
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

# sweep gm/ID tables of the hv devices
gmid: deps
	$(PYTHON) sizing/gmid.py doc/gmid

# draw the regulator core into build/gds
layout:
	$(PYTHON) layout/regulator_core.py

# redraw the layout plot in doc/
layout-plot: layout
	klayout -zz -r layout/plot_layout.py

# run the whole macro from the carrier at tt
sim: deps layout
	signoff sim signoff/jelvreg.toml chain --corner tt

# redraw the datasheet plot from the last 'make sim'
plots: deps
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) curves/plot_chain.py

# write the production step table from the drawn ladder at tt
# The steps bench writes the measured table before it compares it with the
# committed one, so its verdict is ignored here and cp fails if it wrote none.
step-table: deps layout
	-signoff sim signoff/jelvreg.toml steps --corner tt
	cp build/signoff/jelvreg.sim.steps/spec/steps/tt/step_table.csv model/step_table.csv

# run the model at every corner and write its code table, figures, trim yield and plots
model-records: deps layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m model.records
	$(PYTHON) -m model.plot_records

# draw the loop-gain, supply-rejection and regulation curves of the extracted core
curves-small-signal: deps layout
	$(PYTHON) curves/curves_small_signal.py

# run the efficiency grid, load-step and wake-up waveforms and draw their plots
curves-transient: deps layout
	$(PYTHON) curves/curves_transient.py

# check the rectifier's efficiency from two pre-charges
rectifier-precharge: deps
	$(PYTHON) checks/rectifier_precharge.py

# run each block's shortest bench at the crossings of the ranges, outside CI
crossings: deps layout
	$(PYTHON) crossings/crossings.py doc/crossings.md

# read the pass device's gate capacitance with and without pre_layout at tt
pass-gate:
	signoff sim checks/checks.toml pass_gate --corner tt --out build/checks/pass_gate

# run the GATE-dependent benches on the schematic core, which keeps the
# models' overlap estimate that the extracted devices lose, outside CI
schematic-core:
	signoff sim signoff/jelvreg.toml loop loadstep wakeup --corner tt,ss_cold,ff_hot --schematic -j 2 --out build/signoff/schematic-core

unit: deps
	$(PYTHON) -m pytest -v -s tests

pending:
	@echo "signoff/pending:"
	@sed -e '/^\s*#/d' -e '/^\s*$$/d' -e 's/^/  /' signoff/pending

# run every configuration at once, because the drawn core's own run is short
# and would otherwise wait for the macro's, then print each log in turn
signoff:
	@mkdir -p build; status=0; for config in $(SIGNED); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  echo "signoff run $$config, log in $$log"; \
	  (signoff run $$config > $$log 2>&1) & \
	done; wait; for config in $(SIGNED); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  echo "==== signoff run $$config"; cat $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

test: unit pending layout
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build spec
