# Sequencer: d_cosim library and logic testbenches

LOGIC_RTL   := rtl/sequencer.sv
COSIM_RTL   := rtl/sequencer_cosim.sv $(LOGIC_RTL)
COSIM_DIR   := build/cosim
COSIM_LIB   := $(COSIM_DIR)/sequencer_cosim.so
LOGIC_DIR   := build/logic
LOGIC_LIMIT := 600

.PHONY: cosim cosim-smoke logic-bench logic-reset

# Library
cosim: $(COSIM_LIB)

# vlnggen names its library after the first *.v argument, so with *.sv
# sources it writes a hidden .so, which we rename. MAKEFLAGS is cleared to
# keep the Verilator build serial under a parallel make.
$(COSIM_LIB): $(COSIM_RTL) mk/logic.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && MAKEFLAGS= ngspice vlnggen $(addprefix $(CURDIR)/,$(COSIM_RTL)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen built no library" >&2; exit 1; }
	mv $(COSIM_DIR)/.so $@

cosim-smoke: $(COSIM_LIB)
	ngspice -b tb/cosim_smoke.sp > $(COSIM_DIR)/cosim_smoke.log 2>&1 \
	  || { cat $(COSIM_DIR)/cosim_smoke.log; exit 1; }
	@grep -Eq '^pass = [01]$$' $(COSIM_DIR)/cosim_smoke.log && grep -Eq '^errors = [0-9]+$$' $(COSIM_DIR)/cosim_smoke.log \
	  || { cat $(COSIM_DIR)/cosim_smoke.log; echo "cosim_smoke: no result lines" >&2; exit 1; }
	@grep -E '^(pass|errors) = ' $(COSIM_DIR)/cosim_smoke.log

# Icarus run of tb/$(1).sv. The log is shown only when the run finished and
# its last figure line is $(2), and a failed run shows it without figures.
define logic_run
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/$(1).vvp tb/$(1).sv $(LOGIC_RTL)
	@status=0; timeout $(LOGIC_LIMIT) vvp -n $(LOGIC_DIR)/$(1).vvp > $(LOGIC_DIR)/$(1).log 2>&1 || status=$$?; \
	last=$$(grep -E '^[a-z_]+ = ' $(LOGIC_DIR)/$(1).log | tail -n 1); \
	if [ $$status -ne 0 ] || ! echo "$$last" | grep -Eq '^$(2) = [0-9]+$$'; then \
	  grep -Ev '^[a-z_]+ = ' $(LOGIC_DIR)/$(1).log; \
	  echo "$(1): simulation did not finish (exit $$status)" >&2; \
	  exit 1; \
	fi; \
	cat $(LOGIC_DIR)/$(1).log
endef

logic-bench: $(LOGIC_RTL) tb/sequencer_tb.sv
	$(call logic_run,sequencer_tb,failures)

logic-reset: $(LOGIC_RTL) tb/reset_tb.sv
	$(call logic_run,reset_tb,reset_unknown)
