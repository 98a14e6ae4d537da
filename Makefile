# rodeye-pair build, tests and sign-off

PYTHON  ?= python3
LAYOUT_PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/rodeye_pair.toml
CROSSED_RUNS ?= build/crossed/runs
POWERUP_RUNS ?= build/powerup

include mk/logic.mk
include mk/model.mk
include mk/flow.mk
include mk/sweeps.mk

.PHONY: all test layout layout-plot trim leak levels noise comparator crossed powerup signoff clean

all: logic layout

# Matched core, drawn by script with the kit's PCells
layout: build/gds/core.gds

build/gds/core.gds: $(wildcard layout/*.py)
	$(LAYOUT_PYTHON) layout/core.py $@

# Picture of the drawn core for the documents, committed as doc/core_layout.png
layout-plot: build/gds/core.gds
	$(LAYOUT_PYTHON) layout/plot.py $< doc/core_layout.png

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
	SIGNOFF=$(SIGNOFF) sh benches/crossed.sh $(CROSSED_RUNS)

# Settling of the outputs after power-up at the typical corner, for the trim wait
powerup: all
	$(SIGNOFF) sim $(CONFIG) powerup --corner tt --samples 0 --out $(POWERUP_RUNS)

signoff: all
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/core.toml

clean:
	rm -rf build
