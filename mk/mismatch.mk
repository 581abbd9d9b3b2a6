# Whole converter at typical on one mismatch sample with its trim code (outside CI)
MISMATCH_DIR := build/mismatch
MISMATCH_SEED ?= 4
TRIM_STEP_MV ?= 3.47
MISMATCH_RUN := build/signoff/mismatch.sim.adc/spec/adc

.PHONY: mismatch_adc

# Run two samples at code 16, search the first one's code on the model from its converter offset, then
# run both at that code (the second sample at a code that is not its own)
mismatch_adc: all layout
	rm -rf $(MISMATCH_DIR)
	@mkdir -p $(MISMATCH_DIR)
	signoff sim benches/mismatch.toml adc --corner tt --samples 2 --seed $(MISMATCH_SEED) --at trim=16 \
	  > $(MISMATCH_DIR)/code16.out 2>&1 || true
	cp -r $(MISMATCH_RUN) $(MISMATCH_DIR)/code16
	$(PYTHON) scripts/mismatch_code.py $$(ls -d $(MISMATCH_DIR)/code16/*_sample_* | head -1)/command.log $(TRIM_STEP_MV) \
	  $(MISMATCH_DIR)/search > $(MISMATCH_DIR)/code.txt
	signoff sim benches/mismatch.toml adc --corner tt --samples 2 --seed $(MISMATCH_SEED) \
	  --at trim=$$(cat $(MISMATCH_DIR)/code.txt) > $(MISMATCH_DIR)/trimmed.out 2>&1 || true
	cp -r $(MISMATCH_RUN) $(MISMATCH_DIR)/trimmed
	@grep -h "" $(MISMATCH_DIR)/code16.out $(MISMATCH_DIR)/trimmed.out
