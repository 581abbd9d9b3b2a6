# Core cell layouts
LAYOUT_CELLS := booster sinker comparator delay_line
PYTHON_EXE ?= python3
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout_figure

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# Draw one cell from its netlist with the kit's PCells
build/layout/%.gds: layout/core.py build/xschem/%.spice
	@mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(PYTHON_EXE) layout/core.py $* --out build/layout

# Picture the drawn cells
layout_figure: layout
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_CELLS:%=build/layout/%.gds) doc/figures/core_layout.png
