# sage-ladder

PYTHON ?= python3
LAYOUT_PYTHON ?= $(PYTHON_EXE)
SIGNOFF ?= signoff
CONFIG := signoff/sage_ladder.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise power powerdown wake stress bias_loop compression
CORNER ?= typical

.PHONY: all benches sizing layout test pytest signoff clean

all: sizing benches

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

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
