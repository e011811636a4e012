# iba-txclock: design scripts, benches and sign-off
PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test tables loop osc logic dcc plots model noise-plot signoff clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

# gm/ID and fT tables from ngspice sweeps
tables: setup
	$(PYTHON) -m txclock.tables --out build/tables --corner $(CORNER)

# whole loop at one corner and one N from 26 to 32 (main job)
N ?= 31
loop: setup
	LOOP_N=$(N) signoff sim signoff/txclock.toml loop --corner $(CORNER)

# the top from the settling run's state for 40 reference cycles at one N, outside CI
.PHONY: loop-long
loop-long: setup
	LOOP_N=$(N) LOOP_LONG=1 signoff sim signoff/txclock.toml loop --corner $(CORNER) --out build/loop-long/$(CORNER)-n$(N)

osc: setup
	signoff sim signoff/txclock.toml osc --corner $(CORNER)

# logic reset test and cocotb bench in Icarus
logic: setup
	signoff sim signoff/txclock.toml logic --corner tt

# duty trim at one corner, five mismatch samples
dcc: setup
	signoff sim signoff/txclock.toml dcc --corner $(CORNER) --samples 5

# tuning curves and lock transient, from the last loop and osc runs
plots: setup
	$(PYTHON) -m txclock.plots

# loop model at one corner: bandwidth, phase margin, lock time and the jitter estimate
model: setup
	signoff sim signoff/txclock.toml model --corner $(CORNER)

# phase noise by source, from the last model run at that corner

noise-plot: setup
	$(PYTHON) -m txclock.jitter --corner $(CORNER)

signoff: setup
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

# fitted loop parameters at tt, for the logic's bench and the model tests
.PHONY: loop-parameters
loop-parameters: setup
	TXCLOCK_PARAMETERS_OUT=$(CURDIR)/tests/cases/loop_tt.json signoff sim signoff/txclock.toml model --corner tt

# pump bench at one corner, nominal devices only
.PHONY: pump
pump: setup
	signoff sim signoff/txclock.toml pump --corner $(CORNER) --samples 0

# analog top from zero supplies to the end of the logic's bias wait, about 100 minutes a corner
.PHONY: powerup
powerup: setup
	signoff sim signoff/txclock.toml powerup --corner $(CORNER) --out build/powerup/$(CORNER)
