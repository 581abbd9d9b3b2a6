# Whole converter on a moving input at typical and slow hot, with the adc bench's step setting (outside CI)
MOVING_DIR := build/moving_input
MOVING_CORNERS := tt ss_hot

.PHONY: moving_input $(MOVING_CORNERS:%=moving_input_%)

moving_input: all layout
	rm -rf $(MOVING_DIR)
	@mkdir -p $(MOVING_DIR)
	$(MAKE) --no-print-directory -j2 $(MOVING_CORNERS:%=moving_input_%)
	@grep -h "" $(MOVING_DIR)/*.out

# One scratch configuration a corner, so both runs can go side by side, each on one ngspice thread
$(MOVING_CORNERS:%=moving_input_%): moving_input_%:
	$(PYTHON) benches/moving_input.py config moving_$* $(MOVING_DIR)/moving_$*.toml
	signoff sim $(MOVING_DIR)/moving_$*.toml moving_input --corner $* > $(MOVING_DIR)/$*.out 2>&1 \
	  || { cat $(MOVING_DIR)/$*.out; exit 1; }
