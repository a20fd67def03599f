# Benches at the crossings, outside CI

CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_DIR    := build/crossings
CROSSINGS_RECORD := doc/crossings.md
CROSSINGS_JOBS   := 3

# One signoff sim per line of 'runs', each on one core. The record is written before the
# target fails on any failed run.
CROSSINGS_RUN := log=$(CROSSINGS_DIR)/$$1.$$2.log; \
  command="signoff sim $(CROSSINGS_CONFIG) $$2 -j 1 --samples 0 --corner $$1 --out $(CROSSINGS_DIR)/$$1.$$2"; \
  $(PRINTOUT)

crossings: cosim netlists gds
	rm -rf $(CROSSINGS_DIR)
	mkdir -p $(CROSSINGS_DIR)
	set -o pipefail; python3 -m honpixelreceiver.crossings --config $(CROSSINGS_CONFIG) runs \
	  | xargs -P $(CROSSINGS_JOBS) -L 1 sh -c '$(CROSSINGS_RUN)' run
	python3 -m honpixelreceiver.crossings --config $(CROSSINGS_CONFIG) record \
	  --logs $(CROSSINGS_DIR) --out $(CROSSINGS_RECORD)
