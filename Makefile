# Catapulse build and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
DEPS := build/.deps

.PHONY: all deps tables bench crossings layout logic test pytest signoff plots spectrum clean

all: $(DEPS) tables layout
	@echo "make: whole transmitter at $(CORNER), schematic"
	signoff sim signoff/catapulse.toml tx --corner $(CORNER)

deps: $(DEPS)

$(DEPS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

tables: $(DEPS)
	$(PYTHON) -m catapulse.tables build

# one bench at one corner, for example: make bench BENCH=osc CORNER=slow_cold
bench: $(DEPS) layout logic
	signoff sim signoff/catapulse.toml $(BENCH) --corner $(CORNER)

# every block's shortest bench at the crossing corners, outside CI
CROSSINGS := fast_hot_low slow_fast_passives fast_slow_passives
CROSSING_BENCHES := ref osc pulse tx sleep
crossings: $(DEPS) layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "make: $$bench at $$corner"; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner 2>&1 | tee build/crossings/$$bench.$$corner.log | grep '^row'; \
	done; done

# drawn pulse_core, written to build/gds/pulse_core.gds
PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
layout:
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/pulse_core.py

# ppm_logic as standard cells in build/logic/ppm_logic.spice, with the flow rerun when its inputs change
logic: $(DEPS)
	$(PYTHON) -m catapulse.flow netlist

# the Python tests run while the sign-off runs start, and the list of unmet items comes last
test: $(DEPS) logic layout
	@$(MAKE) --no-print-directory signoff & pid=$$!; \
	trap 'kill $$pid 2>/dev/null' INT TERM; \
	$(PYTHON) -m pytest -q tests; tests=$$?; \
	wait $$pid; signoff=$$?; \
	[ $$tests -eq 0 ] && [ $$signoff -eq 0 ]

pytest: $(DEPS)
	$(PYTHON) -m pytest -q tests

# every configuration side by side, each into build/signoff-NAME.log
# catapulse gets every core and each other configuration one more job, since pulse_core
# (DRC, LVS, extraction and five core runs) ends well before catapulse, at about 15 of its 20
# minutes in the CI run at 0e88dea.
signoff: $(DEPS) layout
	@large=$$(nproc); share=1; \
	pids=""; trap 'kill $$pids 2>/dev/null' INT TERM; \
	for config in $(sort $(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  if [ $$name = catapulse ]; then jobs=$$large; else jobs=$$share; fi; \
	  echo "make: signoff run $$config -j $$jobs, log in build/signoff-$$name.log"; \
	  signoff run $$config -j $$jobs > build/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(sort $(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  echo "make: signoff run $$config"; \
	  cat build/signoff-$$name.log; \
	done; \
	echo "make: unmet items and parts not built yet (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

plots: tables layout
	$(PYTHON) -m catapulse.plots
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/plot.py

# 1000-pulse spectrum of the model against the FCC indoor mask at every corner's supply and temperature limits, outside CI
spectrum: $(DEPS) layout
	$(PYTHON) -m catapulse.spectrum

clean:
	rm -rf build
