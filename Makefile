# sage-ladder

VENV := build/venv
PYTHON := $(VENV)/bin/python
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(wildcard /opt/eda/bin/python3))
SIGNOFF ?= signoff
CONFIG := signoff/sage_ladder.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise power powerdown powerdown_float wake entry stress stress_sequence stress_iref_lost power_up bias_loop compression model
JOBS ?= $(shell nproc)
CROSSINGS := sparam noise wake entry stress stress_sequence stress_iref_lost power_up
SWEEP_CORNERS := typical slow_cold fast_hot
RATING_BENCHES := sparam power wake stress
RATING_CURRENTS := 160u 180u 200u 220u 240u
CORNER ?= typical
comma := ,
space := $(empty) $(empty)
POWER_UP_CASES := ramp=10u reference=0 pd_level=2.625

# benches that run Python find the project's environment first
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv benches sizing layout layout-png placement-png crossings ratings power-up-cases sweep-frequency sweep-bias datasheet test pytest signoff clean

all: venv sizing layout benches

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

sizing: venv
	$(PYTHON) model/sizing.py

# A row missed at this corner is reported and the run goes on; a bench that gives no figure stops it.
benches: venv
	@table=build/signoff/benches/spec/table.md; \
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS) --out build/signoff/benches \
	  || echo "a row was missed or not measured at $(CORNER)"; \
	if [ ! -f $$table ] || grep -q "not measured" $$table; then echo "a bench gave no figure"; exit 1; fi

layout:
	@test -n "$(LAYOUT_PYTHON)" || { echo "no Python with the klayout module: set PYTHON_EXE" >&2; exit 1; }
	$(LAYOUT_PYTHON) layout/core.py

# pictures of the drawn cells for the datasheet, read by KLayout's Python and drawn by matplotlib
layout-png: venv layout
	@for cell in gain_cell bias_mirror pd_switch; do \
	  LAYOUT_PYTHON=$(LAYOUT_PYTHON) $(PYTHON) doc/plot_layout.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# the macro's cells and coil sites placed without wires, with its area
placement-png: venv layout
	@LAYOUT_PYTHON=$(LAYOUT_PYTHON) $(PYTHON) doc/plot_placement.py > build/placement.txt; \
	status=$$?; cat build/placement.txt; exit $$status

# fast and hot at the low supply, slow and cold at the high one; outside CI
crossings: venv layout
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) $(CROSSINGS) --corner fast_hot --at vdd=2.375 --samples 0 -j $(JOBS) \
	  --out build/signoff/crossing_fast_low || status=1; \
	$(SIGNOFF) sim $(CONFIG) $(CROSSINGS) --corner slow_cold --at vdd=2.625 --samples 0 -j $(JOBS) \
	  --out build/signoff/crossing_slow_high || status=1; \
	exit $$status

# every row of the rating benches from 20 percent under to 20 percent over 200 uA, recorded in doc/; outside CI
ratings: venv layout
	@status=0; folders=""; \
	for current in $(RATING_CURRENTS); do \
	  echo "== reference current $$current"; \
	  $(SIGNOFF) sim $(CONFIG) $(RATING_BENCHES) --corner $(subst $(space),$(comma),$(SWEEP_CORNERS)) --at iref=$$current \
	    --samples 0 -j $(JOBS) --out build/signoff/ratings_$$current || status=1; \
	  folders="$$folders build/signoff/ratings_$$current"; \
	done; \
	$(PYTHON) doc/ratings.py doc/ratings.md $$folders || status=1; \
	exit $$status

# vcc ramps of 10 us, with no reference current and with pd driven high, at the three corners; outside CI
power-up-cases: venv layout
	@status=0; \
	for case in $(POWER_UP_CASES); do \
	  $(SIGNOFF) sim $(CONFIG) power_up --corner $(subst $(space),$(comma),$(SWEEP_CORNERS)) --at $$case --samples 0 -j $(JOBS) \
	    --out build/signoff/power_up_$${case%%=*} || status=1; \
	done; \
	exit $$status

# model sweeps at three corners, recorded in doc/; outside CI
sweep-frequency sweep-bias: sweep-%: venv layout
	@mkdir -p build/sweeps
	@for corner in $(SWEEP_CORNERS); do \
	  echo "== $* sweep at $$corner"; \
	  $(SIGNOFF) sim $(CONFIG) sweep_$* --corner $$corner --samples 0 || exit 1; \
	  cp build/signoff/sage_ladder.sim.sweep_$*/spec/sweep_$*/$$corner/sweep.csv build/sweeps/$*_$$corner.csv || exit 1; \
	done
	$(PYTHON) doc/plot_sweeps.py $* build/sweeps doc

# datasheet tables, curves and Touchstone files from the last whole sign-off run
datasheet: venv
	@test -f build/signoff/sage_ladder/report.json || $(MAKE) layout signoff
	@test -f build/sweeps/frequency_fast_hot.csv || $(MAKE) sweep-frequency
	@test -f build/sweeps/bias_fast_hot.csv || $(MAKE) sweep-bias
	@test -f build/placement.txt || $(MAKE) placement-png
	$(PYTHON) doc/datasheet.py build/signoff/sage_ladder build/sweeps build/touchstone

test: venv pytest layout signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

# the commit goes beside the runs, for the datasheet to name
# The drawn cells' run goes on in the background beside the amplifier's, whose longest benches
# leave most cores idle, and its log is printed once both have ended.
signoff: venv
	@mkdir -p build/signoff
	@$(PYTHON) doc/provenance.py > build/signoff/run_commit.txt
	@status=0; pids=""; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
	  echo "== signoff run $$config started, log in build/signoff/$$(basename $$config .toml).log"; \
	  $(SIGNOFF) run $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "== signoff run $(CONFIG)"; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  cat build/signoff/$$(basename $$config .toml).log; \
	done; \
	exit $$status

clean:
	rm -rf build
