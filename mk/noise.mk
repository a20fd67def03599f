# Input noise by device at the four locked corners, outside CI

NOISE_CONFIG  := noise/noise.toml
NOISE_DIR     := build/noise
NOISE_RECORD  := doc/noise.md
NOISE_CORNERS := tt ss_cold ss_hot ff_hot

noise-devices: netlists
	rm -rf $(NOISE_DIR)
	@for corner in $(NOISE_CORNERS); do \
	  command="signoff sim $(NOISE_CONFIG) noise_devices --corner $$corner -j 1 --samples 0 -D tia_layout= --out $(NOISE_DIR)/$$corner"; \
	  echo "$$command"; \
	  $$command || exit 1; \
	done
	python3 -m honpixelreceiver.noise_devices record --root $(NOISE_DIR) --corners $(NOISE_CORNERS) \
	  --out $(NOISE_RECORD)
