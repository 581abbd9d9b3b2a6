# Curves of the datasheet and the model's linearity, outside CI
DATASHEET_VENV := build/datasheet/venv
DATASHEET_PYTHON := $(DATASHEET_VENV)/bin/python
DATASHEET_PACKAGES := matplotlib==3.11.2 numpy==2.4.6
LINEARITY_DIR := build/linearity
PLOTS ?=

.PHONY: linearity datasheet_plots datasheet_run spectrum

# Make the plotting environment once
$(DATASHEET_VENV)/installed: mk/datasheet.mk
	rm -rf $(DATASHEET_VENV)
	$(PYTHON) -m venv $(DATASHEET_VENV)
	$(DATASHEET_PYTHON) -m pip install --quiet $(DATASHEET_PACKAGES)
	touch $@

# Check the run folder
datasheet_run:
	@test -n "$(RUN)" || { echo "set RUN to the spec folder of a sign-off run"; exit 2; }
	@test -d "$(RUN)" || { echo "the run folder $(RUN) is missing"; exit 2; }

# Run the model on a slow ramp with the model bench's parameters of each corner
linearity: datasheet_run $(DATASHEET_VENV)/installed
	@test -n "$(wildcard $(RUN)/model/*/model_params.txt)" || \
	  { echo "linearity: no model_params.txt in $(RUN)/model/CORNER, so the model bench has not run there"; exit 1; }
	rm -rf $(LINEARITY_DIR)
	$(DATASHEET_PYTHON) scripts/linearity.py --out $(LINEARITY_DIR) $(sort $(wildcard $(RUN)/model/*/model_params.txt))

# Draw the curves into doc/figures
datasheet_plots: datasheet_run $(DATASHEET_VENV)/installed
	@test -n "$(RUN_NAME)" || { echo "set RUN_NAME to how the figures name the run"; exit 2; }
	$(DATASHEET_PYTHON) scripts/datasheet_plots.py $(RUN) --run-name "$(RUN_NAME)" --linearity $(LINEARITY_DIR) \
	  $(if $(PLOTS),--plots $(PLOTS))

# Run a long near-Nyquist record of the model with the model bench's parameters of each corner
spectrum: datasheet_run
	@test -n "$(wildcard $(RUN)/model/*/model_params.txt)" || \
	  { echo "spectrum: no model_params.txt in $(RUN)/model/CORNER, so the model bench has not run there"; exit 1; }
	$(PYTHON) scripts/long_spectrum.py --out build/spectrum $(sort $(wildcard $(RUN)/model/*/model_params.txt))
