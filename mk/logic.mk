# Logic synthesis onto sg13g2_stdcell
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

logic: build/logic/sar_control.spice

# Synthesise; abc hangs without a writable TMPDIR
RTL := design/rtl/level_loop.sv design/rtl/sar_control.sv

build/logic/sar_control.json: $(RTL) scripts/synth_logic.tcl
	@mkdir -p build/logic
	TMPDIR=/tmp LIBERTY=$(LOGIC_LIBERTY) RTL="$(RTL)" OUT=$@ yosys -q -l build/logic/yosys.log -c scripts/synth_logic.tcl

# Write the transistor netlist over the kit's cells
build/logic/sar_control.spice: build/logic/sar_control.json scripts/json_to_spice.py
	python3 scripts/json_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@
