# Gurix build and benches

CONFIG := signoff/gurix.toml
CORNER ?= typ
PYTHON ?= python3

.PHONY: build test loop model ring pump doubler divider bias jitter phase_noise signoff plots alternation-budget clean

build:
	mkdir -p build
	signoff validate $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

# Run one bench at one corner while designing
loop model ring pump doubler divider bias:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Run the jitter budget at one corner, which the model bench calls with the fitted loop
jitter:
	signoff sim $(CONFIG) model --corner $(CORNER)

# Draw the phase noise of a budget run, from the jitter.json that it wrote
JITTER_JSON ?= $(firstword $(shell find build/signoff -name jitter.json -path '*/$(CORNER)/*' 2>/dev/null))
phase_noise:
	$(PYTHON) scripts/phase_noise_plot.py $(JITTER_JSON) doc/plots/phase_noise_$(CORNER).png

signoff:
	signoff run $(CONFIG)

plots:
	$(PYTHON) scripts/plots.py

# Alternation by device group, run by hand outside CI (about 15 minutes a corner on 3 cores)
alternation-budget:
	$(PYTHON) benches/alternation_budget.py --corner $(CORNER)

clean:
	rm -rf build
