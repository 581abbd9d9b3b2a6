# Timing sweep with the level held
TIMING_DIR := build/timing
TIMING_LEVELS := 1 2 3 4 5
TIMING_RUNS := $(foreach corner,ss_cold ss_hot,$(TIMING_LEVELS:%=$(corner)_level%)) tt_level1 ff_cold_level1 ff_hot_level1
TIMING_LANES := ss_cold ss_hot fast
TIMING_LANE_ss_cold := $(filter ss_cold_%,$(TIMING_RUNS))
TIMING_LANE_ss_hot := $(filter ss_hot_%,$(TIMING_RUNS))
TIMING_LANE_fast := $(filter-out ss_%,$(TIMING_RUNS))

.PHONY: timing timing_lanes $(TIMING_LANES:%=timing_lane_%)

# Run the lanes side by side, then tabulate every run
timing: all
	rm -rf $(TIMING_DIR)
	@mkdir -p $(TIMING_DIR)/runs
	$(MAKE) --no-print-directory -j3 timing_lanes
	$(PYTHON) benches/timing.py table $(TIMING_DIR)/table.md $(TIMING_RUNS:%=$(TIMING_DIR)/runs/%)

timing_lanes: $(TIMING_LANES:%=timing_lane_%)

# Run one lane's runs in turn
# Each lane has a scratch configuration of its own, because signoff sim empties the folder of its
# configuration and bench on every call. The lane copies each run's folder before the next run, and
# goes on past a failed run, which the table then reports.
$(TIMING_LANES:%=timing_lane_%): timing_lane_%:
	$(PYTHON) benches/timing.py config timing_$* $(TIMING_DIR)/timing_$*.toml
	@for run in $(TIMING_LANE_$*); do \
	  corner=$${run%_level*}; level=$${run##*_level}; \
	  echo "timing: $$corner at level $$level"; \
	  rm -rf build/signoff/timing_$*.sim.timing; \
	  signoff sim $(TIMING_DIR)/timing_$*.toml timing --corner $$corner --at level=$$level \
	    > $(TIMING_DIR)/runs/$$run.out 2>&1 || echo "timing: $$corner at level $$level failed"; \
	  cp -r build/signoff/timing_$*.sim.timing/spec/timing/$${corner}_level_* $(TIMING_DIR)/runs/$$run || true; \
	done
