# Sweeps on the behavioural model that are too long for CI, results in build/sweeps

CORNER      ?= tt
SAMPLES     ?= 1000
SEED        ?= 1
SWEEP_JOBS  ?= 2
SWEEP_BUILD := build/sweeps

.PHONY: sweep-phase sweep-yield

# Phase between the pixels on a grating against its frequency, at three lights and with
# pixel B 20% brighter
sweep-phase: layout $(VENV)/plotting
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 \
	    --out $(SWEEP_BUILD)/phase_$(CORNER)/model
	rm -rf $(SWEEP_BUILD)/phase_$(CORNER)/runs
	PYTHONPATH=$(CURDIR) $(PYTHON) benches/sweeps/phase_sweep.py \
	    $(SWEEP_BUILD)/phase_$(CORNER)/model/spec/model/$(CORNER)/model.params \
	    --corner $(CORNER) --work $(SWEEP_BUILD)/phase_$(CORNER)/runs --jobs $(SWEEP_JOBS) \
	    --table $(SWEEP_BUILD)/phase_$(CORNER).md --plot $(SWEEP_BUILD)/phase_$(CORNER).png

# Trim yield of the model under the real trim controller, with the offset spread of the
# offset bench's mismatch samples
sweep-yield: layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 \
	    --out $(SWEEP_BUILD)/yield_$(CORNER)/model
	$(SIGNOFF) sim $(CONFIG) offset --corner $(CORNER) -j $(SWEEP_JOBS) \
	    --out $(SWEEP_BUILD)/yield_$(CORNER)/offset
	rm -rf $(SWEEP_BUILD)/yield_$(CORNER)/runs
	PYTHONPATH=$(CURDIR) $(PYTHON) benches/sweeps/yield_sweep.py \
	    $(SWEEP_BUILD)/yield_$(CORNER)/model/spec/model/$(CORNER)/model.params \
	    $(SWEEP_BUILD)/yield_$(CORNER)/offset/spec/values.csv \
	    --corner $(CORNER) --samples $(SAMPLES) --seed $(SEED) \
	    --work $(SWEEP_BUILD)/yield_$(CORNER)/runs --table $(SWEEP_BUILD)/yield_$(CORNER).md
