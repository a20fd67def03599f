# The packet after a long 1 uA stream and after one twice as long, outside CI

STREAM_LENGTH_DIR := build/stream-length

# The long stream bench at ss_cold, where the stream rows read their worst, with no ambient and
# at the rows' gaps, after 3,000 bits (more = 600 us) and after 6,000 bits (more = 1.8 ms)
stream-length: netlists gds
	rm -rf $(STREAM_LENGTH_DIR)
	mkdir -p $(STREAM_LENGTH_DIR)
	log=$(STREAM_LENGTH_DIR)/stream_long.log; \
	  command="$(SIM) stream_long --corner ss_cold --samples 0 --at isig=1e-6 --at iamb=0 --at gap=3e-5,3.5e-5,4e-5 --at more=6e-4,1.8e-3 --out $(STREAM_LENGTH_DIR)/stream_long"; \
	  $(PRINTOUT)
	grep -E '^(stream_long|exit)' $(STREAM_LENGTH_DIR)/stream_long.log
	tail -n 1 $(STREAM_LENGTH_DIR)/stream_long.log | grep -qx 'exit 0'
