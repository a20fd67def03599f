# Sequencer through OpenROAD-flow-scripts on sky130hd (build/flow)

.PHONY: flow

flow:
	python3 flow/run.py
