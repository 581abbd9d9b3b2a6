# First comparison on a fast ramp at both slow corners (outside CI)
FIRST_DIR := build/first_compare
FIRST_CORNERS := ss_cold ss_hot

.PHONY: first_compare $(FIRST_CORNERS:%=first_compare_%)

first_compare: all layout
	rm -rf $(FIRST_DIR)
	@mkdir -p $(FIRST_DIR)
	$(MAKE) --no-print-directory -j2 $(FIRST_CORNERS:%=first_compare_%)
	@grep -h "" $(FIRST_DIR)/*.out

# One scratch configuration a corner, so both runs can go side by side
$(FIRST_CORNERS:%=first_compare_%): first_compare_%:
	$(PYTHON) benches/first_compare.py config first_$* $(FIRST_DIR)/first_$*.toml
	signoff sim $(FIRST_DIR)/first_$*.toml first_compare --corner $* > $(FIRST_DIR)/$*.out 2>&1 \
	  || { cat $(FIRST_DIR)/$*.out; exit 1; }
