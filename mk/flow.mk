# OpenROAD flow of sar_control
.PHONY: flow

# Place and route the logic into build/flow and print its figures
flow: logic
	$(PYTHON) benches/flow.py
