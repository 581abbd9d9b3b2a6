# Block benches at the crossings of the specification's ranges (outside CI)
CROSSINGS_DIR := build/crossings
CROSSINGS_CORNERS := ss_cold_hv ff_hot_lv ss_cold_bcs ff_hot_wcs
CROSSINGS_BENCHES := comparator switch cdac stress delay_line hold_detector settle_replica trim

.PHONY: crossings $(CROSSINGS_BENCHES:%=crossings_%)

# Run two benches at a time, each through its corners in turn
crossings: all layout
	rm -rf $(CROSSINGS_DIR)
	@mkdir -p $(CROSSINGS_DIR)
	$(MAKE) --no-print-directory -j2 $(CROSSINGS_BENCHES:%=crossings_%)
	@grep -H "" $(CROSSINGS_DIR)/*.out | grep -v "^[^:]*:Not a sign-off" > $(CROSSINGS_DIR)/summary.txt
	@cat $(CROSSINGS_DIR)/summary.txt

# A bench's runs share one folder of signoff's, so they go one after the other
$(CROSSINGS_BENCHES:%=crossings_%): crossings_%:
	@for corner in $(CROSSINGS_CORNERS); do \
	  echo "crossings: $* at $$corner"; \
	  signoff sim benches/crossings.toml $* --corner $$corner > $(CROSSINGS_DIR)/$*_$$corner.out 2>&1 \
	    || echo "crossings: $* at $$corner failed" | tee -a $(CROSSINGS_DIR)/$*_$$corner.out; \
	done
