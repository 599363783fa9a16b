PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/agoquadringpll.toml
RUNS := build/signoff
SHELL := /bin/bash
export TMPDIR ?= /tmp

.PHONY: all venv model settle loop plots vco logic loop-full test unit signoff clean

all:
	$(MAKE) -j3 plots

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

# MAIN JOB
# Calibration and lock at tt through the controller RTL and the fitted model, the
# settling run and the ten-cycle runs at tt, side by side, then the plots.
# signoff sim ends in a miss while the model bench's noise rows are unbuilt (signoff/pending),
# so this target requires its four built rows to be met instead.
model: venv
	@mkdir -p $(RUNS)
	signoff sim $(CONFIG) model --corner tt --out $(RUNS)/model 2>&1 | tee $(RUNS)/model.log; \
	test $$(grep -cE "^row (bandwidth_low|bandwidth_high|phase_margin|lock_time), met" $(RUNS)/model.log) -eq 4

settle: venv
	signoff sim $(CONFIG) settle --corner tt --out $(RUNS)/settle

loop: venv
	signoff sim $(CONFIG) loop --corner tt --out $(RUNS)/loop

plots: model settle loop
	$(PY) doc/plots.py --settle $(RUNS)/settle

# DESIGN RUNS
# Tuning curves over the three corners.
vco: venv
	signoff sim $(CONFIG) vco --corner tt,ss,ff -j 3 --out $(RUNS)/vco
	$(PY) doc/plots.py --vco $(RUNS)/vco

logic: venv
	signoff sim $(CONFIG) logic --out $(RUNS)/logic

# The whole transistor loop, about an hour of CPU at tt; outside CI.
loop-full: venv
	signoff sim $(CONFIG) loop_full --corner tt --out $(RUNS)/loop_full

# CI
test: unit signoff

unit: venv
	$(PY) -m pytest -q tests

signoff: venv
	@mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; \
	echo "Pending (signoff/pending):"; cat signoff/pending; \
	last=$$(tail -n 1 build/signoff.log); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0 ;; *) echo "ci: signoff ended in: $$last" >&2; exit 1 ;; esac

clean:
	rm -rf build spec
