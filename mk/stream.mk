# The packet after a stream of 1,500, 3,000 and 6,000 bits, outside CI

STREAM_LENGTH_DIR := build/stream-length

# The stream bench at ss_cold, where the stream rows read their worst, with no ambient, run on
# to 6,000 bits: it prints the rows' figures, the long_ ones after 3,000 bits and the longest_
# ones after 6,000
stream-length: netlists gds
	rm -rf $(STREAM_LENGTH_DIR)
	mkdir -p $(STREAM_LENGTH_DIR)
	log=$(STREAM_LENGTH_DIR)/stream.log; \
	  command="$(SIM) stream --corner ss_cold --samples 0 --at isig=1e-6 --at iamb=0 --at longest=6000 --out $(STREAM_LENGTH_DIR)/stream"; \
	  $(PRINTOUT)
	grep -E '^(stream|exit)' $(STREAM_LENGTH_DIR)/stream.log
	tail -n 1 $(STREAM_LENGTH_DIR)/stream.log | grep -qx 'exit 0'
