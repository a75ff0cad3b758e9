# sage-ladder

PYTHON ?= python3
LAYOUT_PYTHON ?= $(PYTHON_EXE)
SIGNOFF ?= signoff
CONFIG := signoff/sage_ladder.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise power powerdown powerdown_float wake stress bias_loop compression
CROSSINGS := sparam noise wake stress
CORNER ?= typical

.PHONY: all benches sizing layout layout-png crossings test pytest signoff clean

all: sizing layout benches

sizing:
	$(PYTHON) model/sizing.py

benches:
	@for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

layout:
	@test -n "$(LAYOUT_PYTHON)" || { echo "no Python with the klayout module: set PYTHON_EXE" >&2; exit 1; }
	$(LAYOUT_PYTHON) layout/core.py

# pictures of the drawn cells for the datasheet
layout-png: layout
	@for cell in gain_cell bias_mirror pd_switch; do \
	  $(LAYOUT_PYTHON) doc/plot_layout.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# fast and hot at the low supply, slow and cold at the high one; outside CI
crossings: layout
	@for bench in $(CROSSINGS); do \
	  echo "== $$bench at fast_hot, 2.375 V"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner fast_hot --at vdd=2.375 --samples 0 || exit 1; \
	  echo "== $$bench at slow_cold, 2.625 V"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner slow_cold --at vdd=2.625 --samples 0 || exit 1; \
	done

test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
