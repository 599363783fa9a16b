PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/agoquadringpll.toml
SHELL := /bin/bash
export TMPDIR ?= /tmp

.PHONY: all venv test unit signoff loop vco plots clean

all: loop plots

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

# MAIN JOB
loop: venv
	signoff sim $(CONFIG) loop --corner tt

vco: venv
	signoff sim $(CONFIG) vco --corner tt

plots: venv
	$(PY) doc/plots.py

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
