# Coord make targets

PYTHON ?= python3
CONFIG := signoff/coord.toml
STAMP := build/python.stamp

.PHONY: all typical test sweep sizes layout signoff crossings crossing-trials crossing-causes settling-middle bias-mismatch budget-view budget budget-rows model model-fits sweep-amplitude sweep-temperature datasheet-curves clean

all: typical

# Python packages, installed once before the first job that needs them
$(STAMP): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# whole detector at typical, both ranges, on the extracted core
# Both ranges run side by side and the plot is drawn before make fails on a missed row.
typical: $(STAMP) layout
	@status=0; \
	signoff sim $(CONFIG) conformance_low --corner tt > build/typical_low.log 2>&1 & low=$$!; \
	signoff sim $(CONFIG) conformance_high --corner tt > build/typical_high.log 2>&1 & high=$$!; \
	wait $$low || status=1; cat build/typical_low.log; \
	wait $$high || status=1; cat build/typical_high.log; \
	$(PYTHON) -m scripts.transfer doc/transfer.png || status=1; \
	echo "== rows at typical, both ranges"; \
	for range in low high; do grep -h '^| [a-z]' build/signoff/coord.sim.conformance_$$range/spec/table.md || status=1; done; \
	if [ $$status -ne 0 ]; then echo "typical: a row is missed or a run failed (see above)"; fi; \
	exit $$status

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# gm/ID tables and device sizes
sweep: build/sweep/summary.csv

build/sweep/summary.csv: scripts/sweep.py $(STAMP)
	$(PYTHON) -m scripts.sweep

sizes: build/sweep/summary.csv scripts/targets.csv
	$(PYTHON) -m scripts.size

# drawn core and its picture
layout: $(STAMP)
	$(PYTHON) layout/coord_core.py --out build/gds

doc/coord_core_layout.png: $(STAMP)
	$(PYTHON) layout/coord_core.py --out build/gds --picture $@

signoff: $(STAMP) layout
	status=0; for config in signoff/coord_core.toml $(CONFIG) signoff/coord_spread.toml; do signoff run $$config || status=1; done; exit $$status

# crossings of the supply, temperature and passive ranges, outside CI
CROSSINGS := slow_cold,fast_hot_low,slow_hot_low,slow_bcs,fast_wcs

crossings: $(STAMP) layout
	signoff sim crossings/coord_crossings.toml cin servo_loop xamp_loop rectifier_path bias_track pair_bias agnd_loop --corner $(CROSSINGS) --out build/crossings/blocks
	signoff sim crossings/coord_crossings.toml startup --corner $(CROSSINGS) --at ramp=1u --out build/crossings/startup
	signoff sim crossings/coord_crossings.toml conformance_low --corner $(CROSSINGS) --out build/crossings/conformance

# 6 dB steps in the middle of each range at slow, outside CI
settling-middle: $(STAMP) layout
	signoff sim crossings/coord_crossings.toml settling_middle --corner slow_cold --out build/crossings/settling_middle

# trials against the spread at the crossings, on the extracted core with each trial's edits, outside CI
TRIALS := m14_cascode ptat_bias combined
TRIAL_CORNERS := tt,slow,fast,tt_low_hot,ss_low_hot,ff_low_hot,tt_high_cold,ss_high_cold

crossing-trials: $(STAMP) layout
	signoff extract signoff/coord_core.toml coord_core
	for trial in $(TRIALS); do \
		$(PYTHON) -m scripts.trial_view $$trial || exit 1; \
		signoff sim crossings/coord_trials.toml spread --corner $(TRIAL_CORNERS) -D trial=$$trial --out build/trials/$$trial/spread || exit 1; \
		signoff sim crossings/coord_trials.toml conformance_low conformance_high --corner slow -D trial=$$trial --out build/trials/$$trial/conformance || exit 1; \
	done

# diagnostic views of the spread's causes: blocks on a fixed supply at 1.08 V, and the level against Iq and the amplifier's bias
SUPPLY_VIEWS := as_drawn fixed_inverted_mirror fixed_straight_mirror fixed_amplifier fixed_pmos_stage
BIAS_VIEWS := iq_plus_20 amplifier_plus_20

crossing-causes: $(STAMP) layout
	signoff extract signoff/coord_core.toml coord_core
	for view in $(SUPPLY_VIEWS); do \
		$(PYTHON) -m scripts.trial_view $$view || exit 1; \
		signoff sim crossings/coord_trials.toml spread --corner tt_low -D trial=$$view --out build/trials/$$view/spread || exit 1; \
	done
	for view in $(BIAS_VIEWS); do \
		$(PYTHON) -m scripts.trial_view $$view || exit 1; \
		signoff sim crossings/coord_trials.toml spread --corner tt,tt_low_hot,tt_high_cold -D trial=$$view --out build/trials/$$view/spread || exit 1; \
	done

# mismatch spread of M1n's bias and of Iq, 30 seeds inside the bench, outside CI
bias-mismatch: $(STAMP)
	signoff sim sweeps/coord_mismatch.toml bias_track_mismatch --corner tt --out build/bias_mismatch

# budget view: the schematic core with a compact layout's wiring, outside CI
BUDGET := budget/coord_budget.toml

budget-view: $(STAMP)
	$(PYTHON) -m scripts.budget_view

budget: budget-view
	signoff sim $(BUDGET) conformance_low conformance_high rectifier_path pair_bias --corner tt,slow,fast --out build/budget_runs/rows

budget-rows: budget-view
	signoff sim $(BUDGET) cin spread settling --corner tt,slow,fast --out build/budget_runs/other
	signoff sim $(BUDGET) offset --corner tt --samples 30 --out build/budget_runs/offset

# behavioural model
MODEL := build/model/coord.osdi

model: $(MODEL)

$(MODEL): model/coord.va
	mkdir -p build/model
	openvaf model/coord.va -o $@

# model fits at each corner's process and supply, at -40, 27 and 85 C, outside CI
FITS := tt_m40,tt_27,tt_85,slow_m40,slow_27,slow_85,fast_m40,fast_27,fast_85

model-fits: $(STAMP) layout
	signoff sim sweeps/coord_model.toml model --corner $(FITS) --out build/model/fits

# fine sweeps on the model
sweep-amplitude: model-fits $(MODEL)
	$(PYTHON) -m scripts.model_sweep amplitude

sweep-temperature: model-fits $(MODEL)
	$(PYTHON) -m scripts.model_sweep temperature

# datasheet curves and tables of the extracted core, from the last sign-off run
datasheet-curves: $(STAMP)
	$(PYTHON) -m scripts.datasheet_curves build/signoff/coord
	$(PYTHON) -m scripts.datasheet_table build/signoff/coord doc/characteristics.rst doc/model_parameters.rst

clean:
	rm -rf build
