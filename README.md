# bresar

bresar is a 10-bit, 10 MS/s asynchronous SAR ADC hard macro in IHP SG13G2 for the analog front end of a
microcontroller. It converts a 2 Vpp differential input at 0.5 V common mode against a 1.0 V reference
(1 LSB is 1.95 mV) from a 1.08 to 1.32 V supply over -40 to 105 C. It keeps full rate at every corner
without being sized for the slow one: a delayed end-of-conversion is compared with the next sampling
edge, and every four conversions a 5-level thermometer code steps up or down. The code switches
capacitor banks that lift a local VDD and pull a local VSS for the comparator and the C-DAC switch
drivers, so slow silicon gets a wider supply span and fast silicon rests unboosted at level 1.

```
 vinp --[bootstrap_switch]--+-- topp --+             +--[booster]--[sinker]--+ comparator rails
                            | cdac P   |             |                       |
 vinn --[bootstrap_switch]--+-- topn --+--[comparator, 5-bit trim]-- cmp_p, cmp_n --+
                            | cdac N                                                |
   vref -- L-inverters -- dac_driver x36 <-- S-inverters on the DAC bank rails     |
                                   ^ DAC commands                                   v
 ck_sam, en ------------> sar_control (sequencer, level loop, sg13g2_stdcell) --> dout[9:0], eoc, late, level[3:0]
                                   | eoc --[delay_line]-- deoc --> phase detector   |
                                   +-- level code --> comparator and DAC banks
```

## Status

This is the first cut. Every block is drawn as a schematic and the whole converter is simulated with
every analog block and the sequencer as transistors. No block is laid out yet, and the real-number model,
the trim procedure on the model, the logic's place and route and the planted faults are not built yet.
Open items are listed in `signoff/pending`, which CI prints.

## Results

RESULTS_TABLE

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice 45, Yosys with
read_slang, Icarus Verilog, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool.
Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on the pending list.

Build the netlists and the logic, then run the whole converter at typical, which prints the code,
level and number of decisions of each of the 32 conversions and the bench's figures:

    make adc

Run the tests, as CI does:

    bash .ci/run

`make test` runs the unit tests alone, and `make bench BENCH=comparator CORNER=ss_cold` runs one bench at
one corner.

## Layout of the project

| Folder | Contents |
|---|---|
| design/xschem | leaf cells as xschem schematics and symbols |
| design/spice | the levels above the leaf cells, and the macro `bresar` |
| design/rtl | the sequencer and level loop in SystemVerilog |
| benches | ngspice decks and the commands that run and measure them |
| measure | the measurements that the benches print as figures |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | datasheet notes, the design review and design notes |
| tests | unit tests, with recorded inputs in tests/cases |

## Ports

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | 0 to 1.0 V each, 2 Vpp differential at 0.5 V common mode |
| vref | supply | 1.0 V reference for the C-DAC bottom plates |
| vdd, vss | supply | 1.08 to 1.32 V |
| ck_sam | in | 10 MHz, high for 30 ns to track, the falling edge samples |
| en | in | low holds the sequencer in reset and the level at 3 |
| trim4 to trim0 | in | comparator offset trim, offset binary, code 16 in the middle |
| dout9 to dout0 | out | result, offset binary, registered at the rising ck_sam edge |
| eoc, late | out | end of conversion, and a flag for a conversion that missed its deadline |
| level3 to level0 | out | thermometer level code, 0000 for level 1 and 1111 for level 5 |
