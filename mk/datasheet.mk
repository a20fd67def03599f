# Datasheet from the last sign-off runs (make test), with its plots

DATASHEET       := doc/datasheet.md
DATASHEET_PLOTS := doc/datasheet

# No prerequisites: the datasheet reads the runs that are there, and says so when one is missing.
datasheet:
	python3 -m honpixelreceiver.datasheet --runs build/signoff --out $(DATASHEET) --plots $(DATASHEET_PLOTS)
