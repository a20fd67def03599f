# Schematic and extracted TIA core side by side, outside CI

EXTRACTION_DIR    := build/extraction
EXTRACTION_RECORD := doc/extraction.md
EXTRACTION_JOBS   := 4

# One signoff sim per line of 'runs', each on one core.
# The reception bench runs at 40 nA and 1 uA, each with both ambient levels.
EXTRACTION_RUN := mkdir -p $(EXTRACTION_DIR)/$$1; \
  log=$(EXTRACTION_DIR)/$$1/$$2.$$3.log; \
  flags=""; [ $$1 = schematic ] && flags="-D tia_layout="; \
  points=""; [ $$3 = rx ] && points="--at isig=4e-8,1e-6 --at iamb=0,5e-7"; \
  command="signoff sim $(CONFIG) $$3 -j 1 --samples 0 --corner $$2 $$flags $$points --out $(EXTRACTION_DIR)/$$1/$$2.$$3"; \
  $(PRINTOUT)

extraction-compare: cosim netlists extract
	rm -rf $(EXTRACTION_DIR)
	set -o pipefail; python3 -m honpixelreceiver.extraction runs \
	  | xargs -P $(EXTRACTION_JOBS) -L 1 sh -c '$(EXTRACTION_RUN)' run
	python3 -m honpixelreceiver.extraction --logs $(EXTRACTION_DIR) --out $(EXTRACTION_RECORD) record
