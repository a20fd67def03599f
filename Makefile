# honpixelreceiver

SHELL := /bin/bash

CONFIG     := signoff/honpixelreceiver.toml
TIA_CONFIG := signoff/tia.toml
GDS        := build/gds/tia.gds
PYTHON_EXE ?= python3
SIM        := signoff sim $(CONFIG)
CORNERS    := tt ss_cold ss_hot ff_hot

.PHONY: all test unit signoff netlists gds extract layout layout-plot typ corners mismatch selftest datasheet crossings noise-devices extraction-compare stream-length clean

all: cosim

# One signoff sim, with $$log and $$command set before it, into a printout that starts with
# its command and ends with its exit status, so a record can tell a crashed run from a
# finished one. The runs outside CI (crossings, extraction-compare) share it.
PRINTOUT := echo "$$ $$command" > $$log; \
  $$command >> $$log 2>&1; \
  echo "exit $$?" >> $$log

include mk/gmid.mk
include mk/logic.mk
include mk/flow.mk
include mk/crossings.mk
include mk/noise.mk
include mk/extraction.mk
include mk/datasheet.mk
include mk/stream.mk

# simulation netlists with res_xhigh_po's temperature coefficient restored
netlists:
	python3 -m honpixelreceiver.netlists > /dev/null

# The whole-pixel benches below simulate the TIA core extracted from the drawn GDS.

# whole channel at typical, 40 nA with 0 and 0.5 uA ambient
# The sweep is set here, so the tool's row verdicts (which name other signal levels) are left out.
typ: netlists gds
	set -o pipefail; $(SIM) rx --corner tt --samples 0 --at isig=4e-8 --at iamb=0,5e-7 | grep -v '^row '

corners: netlists gds
	@for corner in $(CORNERS); do $(SIM) rx --corner $$corner --samples 0 || exit 1; done

mismatch: netlists gds
	$(SIM) rx --corner tt

selftest: cosim netlists gds
	$(SIM) selftest --corner tt

# TIA core drawn by script, then extracted by Magic
gds:
	python3 layout/tia.py $(GDS)

extract: gds
	signoff extract $(TIA_CONFIG) tia

layout-plot: gds
	$(PYTHON_EXE) layout/plot.py $(GDS) doc/tia_layout.png

# DRC, LVS and the core's own row, then every whole-pixel bench on the extracted core
layout: signoff

unit:
	python3 -m pytest -q tests

signoff: cosim netlists extract
	signoff run $(TIA_CONFIG)
	signoff run $(CONFIG)

test: unit signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
