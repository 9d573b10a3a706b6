# Gurix build and benches

CONFIG := signoff/gurix.toml
CORNER ?= typ
PYTHON ?= python3

.PHONY: build test loop model ring pump doubler divider bias signoff plots alternation-budget clean

build:
	mkdir -p build
	signoff validate $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

# Run one bench at one corner while designing
loop model ring pump doubler divider bias:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

plots:
	$(PYTHON) scripts/plots.py

# Alternation by device group, run by hand outside CI (about 15 minutes a corner on 3 cores)
alternation-budget:
	$(PYTHON) benches/alternation_budget.py --corner $(CORNER)

clean:
	rm -rf build
