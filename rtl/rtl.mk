# The trim search: build for ngspice's d_cosim, and its logic benches in Icarus.
# Included by the top Makefile; paths are relative to the project's root.
#   make rtl     build/rtl/begzeta_search_cosim.vvp, the compiled search that the decks' d_cosim loads
#   make logic   the self-checking bench and the reset test; prints "failures = M" and
#                "unknown_outputs = N" (and fails if a bench did not run to its closing line)
#   make logic-reset   the reset test alone (the configuration's bench "logic"): "unknown_outputs = N"
IVERILOG ?= iverilog
VVP      ?= vvp
RTL_DIR  := build/rtl
RTL_SRC  := rtl/begzeta_search.sv
RTL_FLAGS := -g2012 -Wall

.PHONY: rtl logic logic-reset

rtl: $(RTL_DIR)/begzeta_search_cosim.vvp

$(RTL_DIR)/begzeta_search_cosim.vvp: $(RTL_SRC) rtl/begzeta_search_cosim.sv
	@mkdir -p $(RTL_DIR)
	$(IVERILOG) $(RTL_FLAGS) -s begzeta_search_cosim -o $@ $^

$(RTL_DIR)/tb_search.vvp: $(RTL_SRC) tests/logic/tb_search.sv
	@mkdir -p $(RTL_DIR)
	@$(IVERILOG) $(RTL_FLAGS) -s tb_search -o $@ $^

$(RTL_DIR)/tb_reset.vvp: $(RTL_SRC) tests/logic/tb_reset.sv
	@mkdir -p $(RTL_DIR)
	@$(IVERILOG) $(RTL_FLAGS) -s tb_reset -o $@ $^

# Each bench's log is shown; the figures are taken from its closing line, and a bench that ends
# without that line (a crash, a $fatal, a hang cut short) fails the target.
logic: $(RTL_DIR)/tb_search.vvp $(RTL_DIR)/tb_reset.vvp
	@$(VVP) -n $(RTL_DIR)/tb_search.vvp > $(RTL_DIR)/tb_search.log 2>&1; \
	  status=$$?; cat $(RTL_DIR)/tb_search.log; \
	  line=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' $(RTL_DIR)/tb_search.log | tail -n 1); \
	  if [ $$status -ne 0 ] || [ -z "$$line" ]; then \
	    echo "tb_search did not reach its closing line (exit $$status)" >&2; exit 1; fi; \
	  echo "failures = $$(echo "$$line" | sed -E 's/^[0-9]+ passed, ([0-9]+) failed$$/\1/')"
	@$(VVP) -n $(RTL_DIR)/tb_reset.vvp > $(RTL_DIR)/tb_reset.log 2>&1; \
	  status=$$?; \
	  line=$$(grep -E '^unknown_outputs = [0-9]+$$' $(RTL_DIR)/tb_reset.log | tail -n 1); \
	  grep -v -E '^unknown_outputs = ' $(RTL_DIR)/tb_reset.log || true; \
	  if [ $$status -ne 0 ] || [ -z "$$line" ]; then \
	    echo "tb_reset did not reach its closing line (exit $$status)" >&2; exit 1; fi; \
	  echo "$$line"

# The reset test alone, for the configuration's command bench "logic".
logic-reset: $(RTL_DIR)/tb_reset.vvp
	@$(VVP) -n $(RTL_DIR)/tb_reset.vvp > $(RTL_DIR)/tb_reset.log 2>&1; \
	  status=$$?; \
	  line=$$(grep -E '^unknown_outputs = [0-9]+$$' $(RTL_DIR)/tb_reset.log | tail -n 1); \
	  if [ $$status -ne 0 ] || [ -z "$$line" ]; then \
	    cat $(RTL_DIR)/tb_reset.log; echo "tb_reset did not reach its closing line (exit $$status)" >&2; exit 1; fi; \
	  echo "$$line"

# the self-checking bench around the Verilog-A model, outside signoff (the configuration's bench "logic")
.PHONY: logic-bench
logic-bench:
	@bash benches/logic.sh
