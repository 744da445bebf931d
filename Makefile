# ORLA - IHP SG13G2 receive input.  Two commands (see README):
#   make all    main job: LNA (size, benches, layout, sign-off, datasheet -> lna/), then the
#               attenuator + register (size, chain benches, co-simulation, datasheet -> atten/),
#               then the whole receive input (register cells + layout, rx_in layout, DRC, LVS,
#               extraction, post-layout step/S11 checks, datasheet -> rx/)
#   make test   the test suite (what CI runs)
override PDK := ihp-sg13g2
export PDK
SHELL   := /bin/bash
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
STAMP   := $(VENV)/.installed

.PHONY: all test venv check clean
all: $(STAMP) check
	PYTHONPATH=. $(PY) -m lna.flow
	PYTHONPATH=. $(PY) -m atten.flow
	PYTHONPATH=. $(PY) -m rx.flow

test: $(STAMP) check
	PYTHONPATH=. $(PY) -m pytest -ra --durations=12 tests

check:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set (IHP SG13G2 open PDK needed)"; exit 2; }
	@test -f "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" || { echo "error: IHP kit 'ihp-sg13g2' not found under PDK_ROOT=$$PDK_ROOT"; exit 2; }
	@for t in ngspice klayout xschem iverilog vvp verilator; do command -v $$t >/dev/null || { echo "error: required tool '$$t' is not on PATH"; exit 2; }; done

venv: $(STAMP)
$(STAMP): requirements.txt
	@command -v $(PYTHON) >/dev/null || { echo "error: $(PYTHON) not found (Python >= 3.11 needed)"; exit 2; }
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -r requirements.txt
	touch $(STAMP)

clean:
	rm -rf build
