PYTHON_BIN ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
LAID_CELLS := vref_pnp_array vref_nmirror vref_pmirror
RING_CELLS := $(LAID_CELLS)

.PHONY: all env netlists layout size compare signoff check-rings check-implants check-loop check-ramp mc pytest test clean

all: netlists layout size signoff

env: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BIN) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	touch $@

netlists: env
	$(PYTHON) -m modalvref netlist

layout: env
	$(PYTHON) -m modalvref layout

# a short margin is a listed miss of the sizing, so it is printed and does not stop the main job
size: env
	-$(PYTHON) -m modalvref size

compare: netlists
	$(PYTHON) -m modalvref compare

# reads the built layouts as they are, so that a planted fault is seen
check-rings:
	@status=0; for cell in $(RING_CELLS); do \
	$(PYTHON) -m modalvref ringcheck --gds build/gds/$$cell.gds --cell $$cell || status=1; \
	done; exit $$status

# n/psd.5a and n/psd.5b, which neither of the decks that signoff runs holds
check-implants:
	@status=0; for cell in $(LAID_CELLS); do \
	$(PYTHON) -m modalvref implantcheck --gds build/gds/$$cell.gds --cell $$cell || status=1; \
	done; exit $$status

# one falling crossing of the broken outer loop with M4 saturated, at every corner and 0, 27 and 100 C
check-loop: netlists
	$(PYTHON) -m modalvref.sizing.loop

# the reference starts from 1 us, 10 us and 1 ms supply ramps where a start-up path is weakest, and from a
# 10 us ramp after a short power-down
check-ramp: netlists
	$(PYTHON) -m modalvref.ramp --cycle

# VREF and its drift in 300 mismatch samples at tt, with the report and histograms in runs/
mc: netlists
	$(PYTHON) -m modalvref.mc

signoff: netlists layout
	$(SIGNOFF) run signoff/vref.toml

pytest: env
	$(PYTHON) -m pytest -q tests

test: netlists layout
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(MAKE) --no-print-directory check-rings || status=1; \
	$(MAKE) --no-print-directory check-implants || status=1; \
	$(MAKE) --no-print-directory check-loop || status=1; \
	$(MAKE) --no-print-directory check-ramp || status=1; \
	$(SIGNOFF) run signoff/vref.toml || status=1; \
	echo "open items (signoff/pending):"; \
	grep -v '^#' signoff/pending; \
	exit $$status

clean:
	rm -rf build
