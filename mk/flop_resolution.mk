# Resolution time of the deoc register at typical and slow hot (outside CI)
FLOP_DIR := build/flop_resolution
FLOP_CORNERS := tt ss_hot

.PHONY: flop_resolution

# Run the corners one after the other, each on one ngspice thread
flop_resolution:
	rm -rf $(FLOP_DIR)
	@mkdir -p $(FLOP_DIR)
	@for corner in $(FLOP_CORNERS); do \
	  $(PYTHON) scripts/flop_resolution.py $$corner $(FLOP_DIR) > $(FLOP_DIR)/$$corner.out 2>&1 \
	    || { cat $(FLOP_DIR)/$$corner.out; exit 1; }; \
	done
	@grep -hv "^flop_resolution: .* run " $(FLOP_DIR)/*.out
