# gm/ID sizing tables, swept in ngspice (two runs at a time, one thread each)

.PHONY: gmid
gmid:
	python3 -m honpixelreceiver.gmid build
