# Gurix build and benches

CONFIG := signoff/gurix.toml
CORNER ?= typ
PYTHON ?= python3
PACKAGES := numpy pytest matplotlib

.PHONY: setup build layout extracted layout_plot test loop ring pump doubler divider bias logic filter jitter phase_noise signoff release plots clean crossings model alternation-budget flow doubler-loads cold-start-plot pump-mismatch

# Install the Python packages that the benches, the model and the tests import
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)

build: extracted
	mkdir -p build
	signoff validate $(CONFIG)

# Draw the ring core from its klayout.db script
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout:
	$(KLAYOUT) -r layout/ring_core.py

# Extract the drawn core and merge its MOS fingers for the benches
extracted: layout
	signoff extract signoff/ring_core.toml ring_core -D reduced= --to build/extracted/magic
	$(PYTHON) scripts/reduce_extracted.py build/extracted/magic/ring_core.spice build/extracted/ring_core.reduced.spice

layout_plot: layout
	$(KLAYOUT) -r scripts/layout_plot.py

test: setup
	$(PYTHON) -m pytest -q tests

# Run one bench at one corner while designing
loop model ring pump doubler divider bias logic filter:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Run the jitter budget at one corner, which the model bench calls with the fitted loop
jitter:
	signoff sim $(CONFIG) model --corner $(CORNER)

# Draw the phase noise of a budget run, from the jitter.json that it wrote
JITTER_JSON ?= $(firstword $(shell find build/signoff -name jitter.json -path '*/$(CORNER)/*' 2>/dev/null))
phase_noise:
	$(PYTHON) scripts/phase_noise_plot.py $(JITTER_JSON) doc/plots/phase_noise_$(CORNER).png

# Sign off the drawn core beside the chip, whose benches simulate the extracted netlist that make build wrote, and
# fail unless both verdicts are SIGNOFF PASS or OPEN
signoff: setup build
	signoff run signoff/ring_core.toml > build/signoff_ring_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) | tee build/signoff_gurix.log; \
	wait $$core; cat build/signoff_ring_core.log; \
	for log in build/signoff_ring_core.log build/signoff_gurix.log; do \
	    tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || { echo "make signoff: $$log does not end in SIGNOFF PASS or OPEN"; exit 1; }; \
	done

# The release bars, where nothing may stay open (not part of CI)
release: setup build
	signoff run signoff/ring_core.toml --release | tee build/release_ring_core.log
	signoff run $(CONFIG) --release | tee build/release_gurix.log

plots:
	$(PYTHON) scripts/plots.py

# Draw the model's cold start at N = 32 from the params that a model bench run wrote (make model)
PARAMS ?= build/signoff/gurix.sim.model/spec/model/$(CORNER)/gurix_params.svh
cold-start-plot:
	$(PYTHON) scripts/cold_start_plot.py $(PARAMS)

# Compare the ring-driven doubler with regenerative and with dynamic loads, outside CI
doubler-loads:
	signoff sim benches/doubler_loads.toml doubler_loads --corner $(CORNER)

# Draw 8 mismatch samples of the pump match at typical, outside CI (runs in build/pump_mismatch)
pump-mismatch:
	signoff sim benches/pump_mismatch.toml pump_mismatch --corner typ --out build/pump_mismatch

# Take the logic through the stock OpenROAD flow, outside signoff
flow:
	sh flow/run.sh

# Run each block's shortest bench once at the crossings of the ranges, outside CI
# slow_cold and fast_hot_low move temperature and supplies of a sign-off corner.
# slow_bcs and fast_wcs are corners of scripts/crossings.toml with the passives swapped.
CROSSINGS := scripts/crossings.toml
CROSSING_BENCHES := bias bias_off divider pump ring_short doubler_short
CROSSING_CASES := slow_cold:--corner=slow:--at=temp=-40 \
	fast_hot_low:--corner=fast:--at=temp=125:--at=vdd=1.14:--at=vcc=1.71 \
	slow_bcs:--corner=slow_bcs fast_wcs:--corner=fast_wcs

crossings:
	@mkdir -p build/crossings
	@for case in $(CROSSING_CASES); do \
		name=$${case%%:*}; options=$$(echo $${case#*:} | tr ':' ' '); \
		echo "crossings: $$name ($$options)"; \
		signoff sim $(CROSSINGS) $(CROSSING_BENCHES) -j 1 $$options --out build/crossings/$$name \
			> build/crossings/$$name.log 2>&1; \
		echo "crossings: $$name finished with exit code $$?, log in build/crossings/$$name.log"; \
	done

# Alternation sensitivity by device group on the extracted core, run by hand outside CI (slow unless CORNER is given)
BUDGET_CORNER := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),slow)

build/extracted/ring_core.reduced.spice:
	$(MAKE) extracted

alternation-budget: build/extracted/ring_core.reduced.spice
	$(PYTHON) benches/alternation_budget.py --corner $(BUDGET_CORNER)

clean:
	rm -rf build
