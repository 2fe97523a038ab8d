OPENVAF   ?= openvaf
MODEL_DIR := build/model
SWEEP_DIR := build/sweep

.PHONY: model sweep

model: $(MODEL_DIR)/begzeta.osdi

# generic code: the default target_cpu of OpenVAF is the build machine's own
$(MODEL_DIR)/begzeta.osdi: model/begzeta.va
	@mkdir -p $(MODEL_DIR)
	$(OPENVAF) --target_cpu generic $< -o $@

# the datasheet's curves: the model over code, supply and temperature at each corner, its
# parameters from the model bench's block runs at that corner and temperature
sweep: deps model layout
	$(PYTHON) model/sweep.py --config signoff/begzeta.toml --osdi $(MODEL_DIR)/begzeta.osdi \
	  --out $(SWEEP_DIR)/sweep.csv
