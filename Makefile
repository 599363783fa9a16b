PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/agoquadringpll.toml
RUNS := build/signoff
SHELL := /bin/bash
export TMPDIR ?= /tmp

.PHONY: all venv model noise settle loop plots vco logic flow loop-full wireload crossings test unit signoff clean

all:
	$(MAKE) -j3 plots

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

# CROSSING POINTS
# name:corner:settings, the same list as CROSSINGS in doc/wire_loads.py
CROSSING_POINTS := ss_cold:ss:temp=0 ff_hot_low:ff:temp=110,vdd=0.665 \
    ss_passives_low:ss:res_scale=0.8,cap_scale=0.8 ff_passives_high:ff:res_scale=1.2,cap_scale=1.2

# MAIN JOB
# Calibration and lock at tt through the controller RTL and the fitted model, the noise
# estimate, the settling run and the ten-cycle runs at tt, side by side, then the plots.
model: venv
	@mkdir -p $(RUNS)
	signoff sim $(CONFIG) model --corner tt --out $(RUNS)/model

noise: venv
	@mkdir -p $(RUNS)
	signoff sim $(CONFIG) noise --corner tt --out $(RUNS)/noise

settle: venv
	signoff sim $(CONFIG) settle --corner tt --out $(RUNS)/settle

loop: venv
	signoff sim $(CONFIG) loop --corner tt --out $(RUNS)/loop

plots: model noise settle loop
	$(PY) doc/plots.py --settle $(RUNS)/settle --noise $(RUNS)/noise

# DESIGN RUNS
# Tuning curves over the three corners.
vco: venv
	signoff sim $(CONFIG) vco --corner tt,ss,ff -j 3 --out $(RUNS)/vco
	$(PY) doc/plots.py --vco $(RUNS)/vco

logic: venv
	signoff sim $(CONFIG) logic --out $(RUNS)/logic

# The controller through the stock OpenROAD flow and OpenSTA at both corners, two threads.
flow: venv
	signoff sim $(CONFIG) flow --out $(RUNS)/flow

# The whole transistor loop at the three corners side by side, preset at a vtune probed on the
# whole ring and beside the model on the same step; outside CI. On a shared machine give it
# LOOP_FULL_JOBS=2.
LOOP_FULL_JOBS ?= 3

loop-full: venv
	signoff sim $(CONFIG) loop_full --corner tt,ss,ff -j $(LOOP_FULL_JOBS) --out $(RUNS)/loop_full

# WIRE LOADS
# Every row bench at every corner with each wire load doubled, one bench after another, then the vco
# bench at each crossing with the wire doubled, then the tables against the wire_scale 1 run. A run
# that fails is a result, so the sweep goes on past it and the generator prints its error. About 320
# CPU minutes; outside CI. The logic bench has no corner and no wire load and is not run here.
WIRELOAD := build/wireload
BENCHES ?= vco iq starts monitor model noise settle loop
# Each crossing runs into $(WIRELOAD)/vco_NAME.
WIRELOAD_BASE ?= $(RUNS)/agoquadringpll/spec/values.csv
# The default base is a signoff run of the tree as it stands; a build/ci_COMMIT folder names its own.
WIRELOAD_BASE_COMMIT ?= $(if $(filter $(RUNS)/agoquadringpll/spec/values.csv,$(WIRELOAD_BASE)),$(shell git describe --always --dirty))
# The model, starts and loop benches run two or three simulations each; on a shared machine give
# them WIRELOAD_JOBS=1.
WIRELOAD_JOBS ?= 3

wireload: venv
	@mkdir -p $(WIRELOAD)
	@for bench in $(BENCHES); do \
	    echo "wireload: $$bench"; \
	    git describe --always --dirty > $(WIRELOAD)/$$bench.commit; \
	    signoff sim $(CONFIG) $$bench --at wire_scale=2 -j $(WIRELOAD_JOBS) --out $(WIRELOAD)/$$bench \
	        > $(WIRELOAD)/$$bench.log 2>&1; \
	    echo "wireload: $$bench ended with exit $$?, log in $(WIRELOAD)/$$bench.log"; \
	done
	@for crossing in $(CROSSING_POINTS); do \
	    IFS=: read -r name corner settings <<< "$$crossing"; \
	    run=$(WIRELOAD)/vco_$$name; \
	    echo "wireload: vco at $$name"; \
	    git describe --always --dirty > $$run.commit; \
	    signoff sim $(CONFIG) vco --corner $$corner --at $${settings//,/ --at } --at wire_scale=2 --out $$run \
	        > $$run.log 2>&1; \
	    echo "wireload: vco at $$name ended with exit $$?, log in $$run.log"; \
	done
	$(PY) doc/wire_loads.py $(WIRELOAD_BASE) --wireload $(WIRELOAD) --benches doc/benches.md \
	    $(if $(WIRELOAD_BASE_COMMIT),--base-commit $(WIRELOAD_BASE_COMMIT))

# CROSSINGS
# Each block's shortest bench and the model bench at the four crossings, one signoff sim a
# bench and crossing, then doc/crossings.md and the README's table. A run that fails is a
# result, so the others go on. About 150 CPU minutes; outside CI. Run it as make -j4 crossings:
# the model and starts benches run two or three simulations each.
CROSSINGS := build/crossings
CROSSING_BENCHES ?= vco starts outbuf divider pump ladder lock_window monitor_dc model
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach point,$(CROSSING_POINTS),\
    $(CROSSINGS)/$(bench)@$(firstword $(subst :, ,$(point)))))

.PHONY: crossings $(CROSSING_RUNS)

crossings: $(CROSSING_RUNS)
	$(PY) doc/crossings.py $(CROSSINGS) --readme README.md

$(CROSSING_RUNS): venv
	@mkdir -p $(CROSSINGS)
	@bench=$(notdir $(firstword $(subst @, ,$@))); name=$(lastword $(subst @, ,$@)); \
	for point in $(CROSSING_POINTS); do \
	    case $$point in $$name:*) IFS=: read -r name corner settings <<< "$$point" ;; esac; \
	done; \
	run=$(CROSSINGS)/$${bench}_$$name; \
	rm -rf $$run; \
	git describe --always --dirty > $$run.commit; \
	signoff sim $(CONFIG) $$bench --corner $$corner --at $${settings//,/ --at } --out $$run > $$run.log 2>&1; \
	echo "crossings: $$bench at $$name ended with exit $$?, log in $$run.log"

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
