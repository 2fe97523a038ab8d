PYTHON  ?= python3
SIGNOFF ?= signoff
# the locked limits file is included by the configurations, not run by itself
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps chain test pytest signoff study study-resonant crossings band datasheet clean
all: rtl layout model

include rtl/rtl.mk
include layout/layout.mk
include model/model.mk
include flow/flow.mk

# the Python packages that measure/ and the tests import
deps:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

# the main job: the whole chain at typical
chain: deps rtl layout
	$(SIGNOFF) sim signoff/begzeta.toml chain --corner tt

pytest: deps rtl model
	$(PYTHON) -m pytest -q tests

# each configuration's CPU time (its simulations included) is printed after its verdict
signoff: deps rtl layout model
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; \
	  bash -c 'TIMEFORMAT="cpu-seconds $$0: %0U user + %0S system, %0R s wall"; time $$1 run $$0' $$c $(SIGNOFF); done

test: logic pytest signoff
	@echo "pending (open items, printed by CI):"; cat signoff/pending

# the class-E load study at the chosen switch and load, typical and ss_hot (ideal gate ramps)
STUDY_CX := [0.3e-12, 0.4e-12, 0.5e-12, 0.6e-12, 0.7e-12, 0.8e-12, 0.9e-12, 1.0e-12, 1.1e-12, 1.2e-12, 1.3e-12]
study:
	$(PYTHON) study/classe.py build/study/tt "{'W': [1000], 'Rt': [8.5], 'kx': [2.5], 'corner': ['tt'], 'temp': [27], 'vdd': [0.8], 'vg': [1.65], 'rise': [150e-12], 'fall': [80e-12], 'Cx': $(STUDY_CX)}"
	$(PYTHON) study/classe.py build/study/ss_hot "{'W': [1000, 1400], 'Rt': [8.5], 'kx': [2.0, 2.5], 'rise': [120e-12, 200e-12], 'fall': [50e-12, 100e-12], 'Cx': $(STUDY_CX)}"

# the resonant gate at ss_hot (a study of the efficiency row)
study-resonant:
	@mkdir -p build/study/resonant
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/study/resonant/
	cd build/study/resonant && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/study/resonant_gate.sp | grep -E '^(pout_dbm|pdrain_mw|pgate_mw|drain_eff_pct|eff_pct|gmin|gmax|vmax) ='

# the search at 2.40, 2.44 and 2.48 GHz at tt (row band_flat), outside CI
band: deps rtl layout
	$(SIGNOFF) sim sweeps/band.toml band --corner tt

# the datasheet's curves from the last whole signoff run and the model sweep
datasheet: deps
	$(PYTHON) -m measure.datasheet build/signoff/begzeta build/sweep/sweep.csv doc --run "$(RUN)"

# each block's shortest bench once at the crossings of the supply and process ranges
crossings: deps rtl layout
	$(SIGNOFF) sim crossings/crossings.toml driver --corner sf_cold
	$(SIGNOFF) sim crossings/crossings.toml driver --corner fs_hot
	$(SIGNOFF) sim crossings/crossings.toml driver --corner ff_hot_leak
	$(SIGNOFF) sim crossings/crossings.toml powerup --corner sf_cold
	$(SIGNOFF) sim crossings/crossings.toml chain --corner ff_hot_low
	CHAIN_F0=2.40e9 $(SIGNOFF) sim crossings/crossings.toml chain --corner ss_hot
	CHAIN_F0=2.48e9 $(SIGNOFF) sim crossings/crossings.toml chain --corner ss_hot
	CHAIN_F0=2.40e9 $(SIGNOFF) sim crossings/crossings.toml chain --corner ff_cold
	CHAIN_F0=2.48e9 $(SIGNOFF) sim crossings/crossings.toml chain --corner ff_cold

clean:
	rm -rf build
