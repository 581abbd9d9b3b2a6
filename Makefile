# bresar build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bootstrap_switch cdac dac_driver comparator booster sinker delay_line hold_detector settle_replica
BENCHES := adc comparator trim stress logic switch cdac model flow
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
PYTHON ?= python3
BENCH ?= adc
CORNER ?= tt

.PHONY: all netlist logic test adc bench names signoff clean

all: netlist logic

# Netlist leaf cells
netlist: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: design/xschem/%.sch design/xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Run the tests
test:
	$(PYTHON) -m pytest -q tests

# Run the whole converter at typical
adc: all
	signoff sim signoff/bresar.toml adc --corner tt

# Run one bench at one corner
bench: names all
	signoff sim signoff/bresar.toml $(BENCH) --corner $(CORNER)

names:
	@echo " $(BENCHES) " | grep -q " $(BENCH) " || { echo "unknown bench '$(BENCH)': choose one of $(BENCHES)"; exit 2; }
	@echo " $(CORNERS) " | grep -q " $(CORNER) " || { echo "unknown corner '$(CORNER)': choose one of $(CORNERS)"; exit 2; }

# Sign off every configuration
signoff: all
	signoff run signoff/bresar.toml

clean:
	rm -rf build

-include mk/*.mk
