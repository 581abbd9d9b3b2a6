# Logic synthesis onto sg13g2_stdcell
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

logic: build/logic/sar_control.spice build/logic/sar_sequencer.spice build/logic/sar_registers.vvp

# Synthesise; abc hangs without a writable TMPDIR
RTL := design/rtl/level_loop.sv design/rtl/sar_registers.sv design/rtl/sar_control.sv

build/logic/sar_control.json: $(RTL) scripts/synth_logic.tcl
	@mkdir -p build/logic
	TMPDIR=/tmp LIBERTY=$(LOGIC_LIBERTY) RTL="$(RTL)" OUT=$@ yosys -q -l build/logic/yosys.log -c scripts/synth_logic.tcl

# Write the transistor netlist over the kit's cells
build/logic/sar_control.spice: build/logic/sar_control.json scripts/json_to_spice.py
	python3 scripts/json_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# Synthesise the asynchronous sequencer alone for the whole-converter run
build/logic/sar_sequencer.json: $(RTL) scripts/synth_logic.tcl
	@mkdir -p build/logic
	TMPDIR=/tmp LIBERTY=$(LOGIC_LIBERTY) RTL="$(RTL)" TOP=sar_sequencer OUT=$@ yosys -q -l build/logic/yosys_sequencer.log -c scripts/synth_logic.tcl

build/logic/sar_sequencer.spice: build/logic/sar_sequencer.json scripts/json_to_spice.py
	python3 scripts/json_to_spice.py --top sar_sequencer $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# Compile the registers for ngspice's d_cosim
COSIM := benches/sar_registers_cosim.sv design/rtl/level_loop.sv design/rtl/sar_registers.sv

build/logic/sar_registers.vvp: $(COSIM)
	@mkdir -p build/logic
	iverilog -g2012 -s sar_registers_cosim -o $@ $(COSIM)
