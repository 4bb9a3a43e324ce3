# Chopper-amplifier subsystem: the two commands of the README.
#   make signoff   main job: sign-off of every block (long benches), the planted faults, the spec check
#   make test      the tests: short sign-off, pytest, then the spec table and the unmet list (CI runs this)
#   make device-table   docs/device_table.md from the kit's models (CI checks it against a fresh run)
# The spec check runs last: it reads the figures and the planted-fault records
# (build/planted_faults, written afresh by the fault tests) to keep the unmet list exact.
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
BLOCKS := chopper_opamp
# pytest in two processes, each test file whole in one (its module fixtures run once): the
# suite's simulations ran one ngspice at a time for much of its eight minutes on two cores
PYTEST := $(PY) -m pytest -n 2 --dist loadfile
# system tools -> the Debian package that brings each one where the image lacks it
TOOLS  := ngspice:ngspice magic:magic netgen:netgen-lvs klayout:klayout xschem:xschem

.PHONY: setup tools kit signoff signoff-short faults spec test device-table predict-noise release clean

$(VENV)/.stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

tools:
	@missing=""; for tp in $(TOOLS); do t=$${tp%%:*}; p=$${tp#*:}; \
	  command -v $$t >/dev/null || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then echo "installing:$$missing"; \
	  apt-get update -qq && apt-get install -y -qq $$missing; fi

setup: $(VENV)/.stamp tools

# without the kit (PDK_ROOT/PDK) stop here saying nokit, before anything is deleted or run
kit: setup
	@$(PY) -m chopflow.kit

# its last lines: each step's wall and CPU time, the faults', the spec check's and the total (chopflow.times)
signoff: kit
	@rc=0; t0=$$(date +%s); for b in $(BLOCKS); do $(MAKE) -s -C blocks/$$b signoff FORM=long || rc=1; done; \
	t1=$$(date +%s); $(MAKE) -s faults || rc=1; \
	t2=$$(date +%s); $(PY) -m chopflow.spec check || rc=1; t3=$$(date +%s); \
	$(PY) -m chopflow.times --blocks $(BLOCKS) --seconds blocks=$$((t1 - t0)) faults=$$((t2 - t1)) \
	  spec=$$((t3 - t2)) total=$$((t3 - t0)) || rc=1; exit $$rc

signoff-short: setup
	@rc=0; for b in $(BLOCKS); do $(MAKE) -s -C blocks/$$b signoff FORM=short || rc=1; done; exit $$rc

# the planted-fault tests alone (their records feed the spec check's faults_not_caught), one
# process per core this job may use (nproc follows taskset), each test file whole in one
faults: kit
	rm -rf build/planted_faults
	$(PY) -m pytest -n $$(nproc) --dist loadfile -q -rsx -m planted_fault tests

spec: setup
	$(PY) -m chopflow.spec check

# docs/device_table.md regenerated from the kit's models (about 30 CPU s, two ngspice at a time);
# tests/test_device_table.py regenerates it into build/ and fails on any line that differs
device-table: kit
	$(PY) -m chopflow.device_table --out docs/device_table.md --build build/device_table --jobs 2

test: setup
	@rc=0; $(MAKE) -s signoff-short || rc=1; \
	rm -rf build/planted_faults; \
	$(PYTEST) -q -rsx tests || rc=1; \
	$(PY) -m chopflow.spec check || rc=1; exit $$rc

# use case 1 for your own set-up (README, "Predicting your own set-up"), e.g.
#   make predict-noise SOURCE="1Meg || 50p" RG=20k GAIN=10 CORNERS="tt ss ff" TEMPS="27 125" VIEW=schematic
# SOURCE: R_S, C_S or 'R_S || C_S'; GAIN one or more; RF optional (one gain); BAND "LO HI" in Hz;
# JSON=1 for one JSON object. The view's netlist is built first (extracted: the layout, a few minutes).
VIEW    ?= schematic
CORNERS ?= tt
TEMPS   ?= 27
predict-noise: kit
	@$(MAKE) -s -C blocks/chopper_opamp $(if $(filter extracted,$(VIEW)),extract,netlist)
	$(PY) -m chopflow.predict_noise --block chopper_opamp --source "$(SOURCE)" --gain $(GAIN) \
	  $(if $(RG),--rg $(RG)) $(if $(RF),--rf $(RF)) --corner $(CORNERS) --temp $(TEMPS) --view $(VIEW) \
	  $(if $(BAND),--band $(BAND)) $(if $(JSON),--json)

release: setup
	$(PY) -m chopflow.spec release $(TAG)

clean:
	rm -rf build
