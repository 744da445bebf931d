# ORLA - IHP SG13G2 receive input.  Two commands (see README):
#   make all    main job: LNA (size, benches, layout, sign-off, datasheet -> lna/), then the
#               attenuator + register (size, chain benches, co-simulation, datasheet -> atten/),
#               then the whole receive input (register cells + layout, rx_in layout, DRC, LVS,
#               extraction, post-layout step/S11 checks, datasheet -> rx/), then the
#               conformance check: every deck the main job ran against orla/conditions.yaml
#   make test   the test suite (what CI runs)
override PDK := ihp-sg13g2
export PDK
# numpy's own linear algebra on one thread too (the spiral model's PEEC solves):
# the same figures on any machine, and the cores left to the tool slots
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
SHELL   := /bin/bash
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
STAMP   := $(VENV)/.installed

.PHONY: all main-job test venv check clean
# The main job writes build/lna, build/atten, build/rx and publishes into the
# block folders: one at a time per clone (a second one stops at once).
all: $(STAMP) check
	@mkdir -p build
	@flock -n -E 75 build/.main_job.lock $(MAKE) --no-print-directory main-job; rc=$$?; \
	  if [ $$rc = 75 ]; then echo "error: another main job is running in this clone (build/.main_job.lock)"; exit 2; fi; exit $$rc

# Each flow exits 1 when its block misses a limit (its datasheet says FAIL and
# UNMET lists the figure) and 2 when a tool or simulation failed: the main
# job goes on past 1, so every datasheet is written, stops at 2, and exits
# with the worst code.
# Each flow prints its own stages; the job ends with the time of each flow.
main-job:
	@rc=0; times=""; for m in lna.flow atten.flow rx.flow; do \
	  echo "== $$m"; t0=$$SECONDS; PYTHONPATH=. $(PY) -m $$m; r=$$?; times="$$times| $$m | $$((SECONDS - t0)) |\n"; \
	  if [ $$r -ge 2 ]; then exit $$r; fi; if [ $$r -gt $$rc ]; then rc=$$r; fi; done; \
	set -o pipefail; t0=$$SECONDS; PYTHONPATH=. $(PY) -m orla.conformance build | tee build/conformance.txt || rc=1; \
	times="$$times| orla.conformance | $$((SECONDS - t0)) |\n| main job | $$SECONDS |\n"; \
	printf "\n| main-job stage | seconds |\n|---|---|\n$$times"; exit $$rc

test: $(STAMP) check
	PYTHONPATH=. $(PY) -m pytest -ra --durations=12 tests

check:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set (IHP SG13G2 open PDK needed)"; exit 2; }
	@test -f "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" || { echo "error: IHP kit 'ihp-sg13g2' not found under PDK_ROOT=$$PDK_ROOT"; exit 2; }
	@for t in ngspice klayout xschem iverilog vvp verilator; do command -v $$t >/dev/null || { echo "error: required tool '$$t' is not on PATH"; exit 2; }; done

# pip is bounded by counts: 5 retries per download; its 60 s socket timeout
# only guards a stalled connection.  Two runs in one clone build the venv
# one after the other (flock), the second finds it built.
PIP_BOUNDS := --retries 5 --timeout 60 --disable-pip-version-check
venv: $(STAMP)
$(STAMP): requirements.txt
	@command -v $(PYTHON) >/dev/null || { echo "error: $(PYTHON) not found (Python >= 3.11 needed)"; exit 2; }
	@command -v flock >/dev/null || { echo "error: required tool 'flock' (util-linux) is not on PATH"; exit 2; }
	flock $(VENV).lock -c 'test $(STAMP) -nt requirements.txt || { $(PYTHON) -m venv $(VENV) && \
	    $(PY) -m pip install -q $(PIP_BOUNDS) -r requirements.txt && touch $(STAMP); }'

clean:
	rm -rf build
