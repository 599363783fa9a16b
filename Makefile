PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/agoquadringpll.toml
SHELL := /bin/bash
export TMPDIR ?= /tmp

.PHONY: all venv test unit signoff loop vco clean

all: loop

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

# MAIN JOB
# The closed loop on transistors at tt, then its lock transient.
loop: venv
	signoff sim $(CONFIG) loop --corner tt --out build/signoff/loop
	$(PY) doc/plots.py --loop build/signoff/loop

# Tuning curves over the three corners.
vco: venv
	signoff sim $(CONFIG) vco --corner tt,ss,ff -j 3 --out build/signoff/vco
	$(PY) doc/plots.py --vco build/signoff/vco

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
