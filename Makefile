# rodeye-pair build, tests and sign-off

HOST_PYTHON ?= python3
SIGNOFF_COMMAND ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python

# Sign-off runs our measurement scripts as python3, so they find the environment's first
SIGNOFF = PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF_COMMAND)
CONFIG  := signoff/rodeye_pair.toml
CROSSED_RUNS ?= build/crossed/runs
POWERUP_RUNS ?= build/powerup

include mk/logic.mk
include mk/model.mk
include mk/flow.mk
include mk/sweeps.mk

.PHONY: all venv test layout layout-plot plots trim leak levels noise comparator crossed powerup signoff clean

all: venv logic layout

# Python environment for the measurements and tests, from pyproject.toml
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	rm -rf $(VENV)
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test,layout]'
	touch $@

# Plotting adds matplotlib, for the datasheet's curves and the model sweeps
$(VENV)/plotting: $(VENV)/installed
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test,layout,plot]'
	touch $@

# Matched core, drawn by script with the kit's PCells
layout: build/gds/core.gds

build/gds/core.gds: $(wildcard layout/*.py) | venv
	$(PYTHON) layout/core.py $@

# Picture of the drawn core for the documents, committed as doc/core_layout.png
layout-plot: build/gds/core.gds
	$(PYTHON) layout/plot.py $< doc/core_layout.png

# The datasheet's curves, redrawn from a sign-off run's folder
PLOT_SPEC ?= build/signoff/rodeye_pair/spec

plots: $(VENV)/plotting
	$(PYTHON) doc/plots.py $(PLOT_SPEC) doc

test: all
	$(PYTHON) -m pytest -q tests

# Whole-circuit trim at the typical corner, printing the code and the residual
trim: all
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 0

# Diagnostic benches that no row judges, at every corner
leak: all
	$(SIGNOFF) sim $(CONFIG) leak

levels: all
	$(SIGNOFF) sim $(CONFIG) levels

noise: all
	$(SIGNOFF) sim $(CONFIG) noise

comparator: all
	$(SIGNOFF) sim $(CONFIG) comparator

# Each block's short benches at the crossings of process, supply, temperature and capacitors
# that the specification's ranges allow, one table in build/crossed/table.md
crossed: all
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" sh benches/crossed.sh $(CROSSED_RUNS)

# Settling of the outputs after power-up at the typical corner, for the trim wait
powerup: all
	$(SIGNOFF) sim $(CONFIG) powerup --corner tt --samples 0 --out $(POWERUP_RUNS)

signoff: all
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/core.toml

clean:
	rm -rf build
