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

Every block is drawn as a schematic, and the whole converter is simulated with every analog block and
the asynchronous sequencer (decision latches, arming gates, comparator clock gate, replica handshake) as
transistors. The registers clocked by ck_sam (en register, output register, level loop) run as their RTL
in ngspice's d_cosim behind bridges with the Liberty's delays and pin capacitances. The sequencer starts
each conversion when a hold detector sees both sampling switches off, and times each DAC step on a
replica driver stage on the DAC bank rails. The level loop updates its level eight delay cells after the
sampling edge and holds a pair of levels once it has reversed twice between them. The adc bench runs at
reltol 1e-3 with the trapezoidal rule and the step limited to 0.1 ns, and a latch check fails any run in
which one of the sequencer's 58 latch outputs changes without its set or reset.

In the clean CI run of commit 37b3ded (2026-12-25, made under `taskset -c 0,1` as a two-core machine:
8,916 s wall, 17,259 CPU seconds) every corner converted all 32 conversions with every bit in time and DC
errors of 0.75 to 1.17 LSB (ff_cold the worst, against 2); typical and fast rest at level 1 and both slow
corners dither between levels 4 and 5, so both level gaps are 3. The model's SNDR is 60.4 to 61.1 dB and
its codes agree with the transistors within 1 LSB at every corner. signoff/core.toml ended SIGNOFF PASS.
signoff/bresar.toml ended SIGNOFF OPEN, which is not a sign-off: it fails only on the gain error row and
the noise fault, both in signoff/pending. The stress bench runs bresar_analog with the sequencer through
a full-scale conversion of each sign at the top code and 1.32 V, DAC resets included, and the largest lv
device voltage is 1.4990 V at ss_cold, on the comparator's input pair, inside the 1.5 V limit by 1 mV.

That run took longer than the 120 minutes that CI allows a two-core machine, and more than the 12,000
CPU seconds of the budget. Each adc corner took 1,916 to 2,437 CPU seconds in ngspice, against 1,167 to
1,308 s for the same number of time points and Newton iterations in the two-core run of commit 89d8188
(5,670 s wall, 10,836 CPU seconds), so this machine ran the same simulation 1.5 to 1.9 times slower. The
stress bench over real conversions took 1,319 CPU seconds at the five corners. The bench that it replaced
took 102 and 115 CPU seconds at ss_cold on this machine (signoff sim, 2026-12-25), about 550 s for five
corners. The two-core rehearsal of commit dc712ae, which changes only documents, gave the same figures
in 6,831 s wall (inside the 120 minutes) and 13,026 CPU seconds (still over the budget), with adc corners
of 1,394 to 1,559 CPU seconds (ff_cold over its 25 CPU-minutes) and the stress bench at 1,280 s in all.

The comparator, booster, sinker and delay line are drawn by one KLayout script and pass DRC, LVS and
extraction in the core configuration, where the extracted comparator with one inverter on each output
decides in 1.66 and 1.72 ns at ss_cold and ss_hot against the 2 ns limit. The whole converter simulates
the comparator and delay line from their schematics. A real-number model of the analog part, with its
parameters characterised on transistors at each corner, runs the SNDR row, the trim search and the long
records, and the logic bench runs the sequencer's RTL around it. The logic goes through the stock
OpenROAD flow with no violation and positive slack at the slow and fast corners.

What does not work: the gain error at 15/16 of full scale is up to 1.21 LSB against 1, the level moves
the conversion time less than the architecture plans (T(1)/T(5) of 1.11 and 1.08 at the slow corners in
the timing sweep), the planted noise fault does not bring the SNDR below its limit, and the raw
comparator offset sigma is 4.29 mV against 4 mV. With the drawn comparator and delay line the slow
corners are late at every level (about 5 ns more a conversion and 10 to 12% more Td put T(5) + Td past
70 ns), so the loop stays at level 5 and the level-settling row fails at ss_cold and ss_hot, though every
bit still resolves before the next sample.
Every open item is listed in `signoff/pending`, which CI prints. The datasheet is doc/datasheet.rst.

## Results

The first table is the spec/table.md that `signoff run signoff/bresar.toml` wrote when `.ci/run` ran on a clean clone of commit 37b3ded on 2026-12-25 under `taskset -c 0,1`, and the second is that of `signoff run signoff/core.toml` in the same run. Figures come from the schematic, except those of the booster and sinker, which are extracted from their drawn layouts, and the second table's, which come from the drawn comparator, booster, sinker and delay line.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole converter on transistors, typical corner: worst DC code error over conversions 21 to 32, offset removed | at most 2 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| after lock (conversions 21 to 32), DC codes within 2 LSB of ideal excluding offset (transistors, extracted core) | at most 2 | 1.1667 | LSB | ff_cold | 0.75 | 1.1667 | met on the schematic |
| after lock (conversions 21 to 32), bits not resolved before the next sample (transistors, extracted core) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| conversion from wake-up after which the level is a two-level dither or level 1 with every conversion in time, held through conversion 32 (transistors) | at most 20 | 9 | conversions | tt | 5 | 9 | met on the schematic |
| lowest level used over conversions 21 to 32, slow corner, 1.08 V, -40 C | no limit | 4 |  | ss_cold | 4 | 4 | measured on the schematic (stretch) |
| lowest level used over conversions 21 to 32, slow corner, 1.08 V, 105 C | no limit | 4 |  | ss_hot | 4 | 4 | measured on the schematic (stretch) |
| highest level used over conversions 21 to 32, fast corner, 1.32 V, -40 C | no limit | 1 |  | ff_cold | 1 | 1 | measured on the schematic (stretch) |
| highest level used over conversions 21 to 32, fast corner, 1.32 V, 105 C | no limit | 1 |  | ff_hot | 1 | 1 | measured on the schematic (stretch) |
| decision time with 1 mV input at level 3, the lowest level the level-gap goals leave to the slow corner (extracted) | at most 2 | 1.2005 | ns | ss_hot | 1.1821 | 1.2005 | met on the schematic |
| offset magnitude with the code trimmed at 1.2 V and 27 C, worse of levels 1 and 5, every corner and mismatch sample (transistors) | at most 3 | 2.2344 | LSB | ff_hot sample 7 | 0.10938 | 2.2344 | met on the schematic |
| offset shift from the middle trim code to each end code at level 1, the smaller of the two | at least 30 | 37.597 | mV | ss_cold | 37.597 | 67.627 | met on the schematic |
| average supply current, reference excluded, over conversions 21 to 32 (transistors) | at most 350 | 132.52 | uA | tt | 132.52 | 132.52 | met on the schematic |
| near-Nyquist SNDR of the model, with comparator noise estimated from .noise, worst corner | at least 56 | 60.421 | dB | ss_hot | 60.421 | 61.05 | met on the schematic |
| stretch: near-Nyquist SNDR of the model, worst corner | at least 58 | 60.421 | dB | ss_hot | 60.421 | 61.05 | met on the schematic (stretch) |
| largest difference between model and transistor codes over the 16 DC levels of conversions 17 to 32 | at most 1 | 1 | LSB | tt | 0 | 1 | met on the schematic |
| largest voltage between any two terminals of an sg13_lv device, top code, 1.32 V supply | at most 1.5 | 1.499 | V | ss_cold vdd=1.32 | 1.4706 | 1.499 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| outputs still unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| violations left after detailed routing | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5% derate | at least 0 | 0.801 | ns | tt | 0.801 | 0.801 | met |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.179 | ns | tt | 0.179 | 0.179 | met |
| worst on-resistance of the sampling switch over 0 to 1.0 V input (tracking tau under 3.9 ns on the top plate) | at most 450 | 418.57 | ohm | ss_hot | 127.93 | 418.57 | met on the schematic |
| largest voltage between two terminals of an sg13_hv device of the sampling switch, full-scale input | at most 3.3 | 2.8934 | V | ff_cold | 2.5041 | 2.8934 | met on the schematic |
| gain error at 15/16 of full scale from the top-plate parasitic against the unit, (15/16)(C_par - u)/u | at least -1, at most 1 | 1.2139 | LSB | ff_cold | 0.82498 | 1.2139 | missed on the schematic |
| widening of the comparator's rail span from level 1 to level 5 while it decides (0.5 to 0.9 ns after the clock edge, 1 mV input), in % of vdd: at least half of the 12% static widening of the architecture's level weights | at least 6 | 7.0398 | % | ss_hot | 7.0398 | 7.0926 | met on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| decision time with 1 mV input about the trip point at level 3, the lowest level that the level-gap rows leave to the slow corner, comparator and its banks extracted | at most 2 | 1.7228 | ns | ss_hot | 1.6632 | 1.7228 | met |
| delay of the end-of-conversion delay line, eoc rising to deoc rising (Td), schematic or extracted | no limit | 6.6757 | ns | tt | 4.0102 | 12.715 | measured (stretch) |

Both decision-time rows load each comparator output with one inverter, as the comparator bench does. In
the macro the sequencer's gates load each output more, so the decision there is slower.

Figures of the adc bench in the same run:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| CPU time of the adc run in ngspice (s) | 1,916 | 2,030 | 2,172 | 2,437 | 2,084 |
| time points | 41,194 | 41,050 | 39,970 | 44,690 | 43,000 |
| Newton iterations a point | 3.77 | 4.00 | 3.87 | 3.74 | 3.71 |
| DC error over conversions 21 to 32 (LSB) | 1.00 | 1.08 | 0.75 | 1.17 | 1.08 |
| bits missed over conversions 21 to 32 | 0 | 0 | 0 | 0 | 0 |
| settle_conv | 9 | 5 | 5 | 9 | 9 |
| lowest level, conversions 21 to 32 | 1 | 4 | 4 | 1 | 1 |
| highest level, conversions 21 to 32 | 1 | 5 | 5 | 1 | 1 |
| supply current, conversions 21 to 32 (uA) | 133 | 202 | 206 | 157 | 173 |
| model against transistors (LSB) | 1 | 1 | 1 | 1 | 0 |

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice 45, Yosys with
read_slang, Icarus Verilog, KLayout's Python module under `$PYTHON_EXE`, Python 3 with numpy and pytest,
and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

Build the netlists, the logic and the drawn cells, then run the whole converter at typical, which prints
the code, level and number of decisions of each of the 32 conversions and the bench's figures:

    make all layout
    make adc

Run the tests and both sign-off configurations, as CI does:

    bash .ci/run

`make test` runs the unit tests alone, and `make bench BENCH=comparator CORNER=ss_cold` runs one bench at
one corner. These targets run outside CI and record their results in the documents named:

| Target | What it runs | Results in |
|---|---|---|
| `make timing` | the conversion-timing sweep with the level held | Timing sweep notes |
| `make first_compare` | conversion 1 on a fast ramp at ss_cold and ss_hot | Runs outside CI |
| `make crossings` | every block bench at the crossings of the supply, temperature and passive ranges | Runs outside CI |
| `make mismatch_adc` | the whole converter at typical on a mismatch sample with its trim code | Runs outside CI |
| `make moving_input` | the whole converter at typical and ss_hot on a moving near-Nyquist sine, with the adc bench's step setting | Runs outside CI |
| `make flop_resolution` | the resolution time of the deoc register's flip-flop at tt and ss_hot | Design notes |
| `make flow` | the stock OpenROAD flow of the logic | the flow bench's figures |
| `make linearity RUN=...` | full-scale DNL and INL of the model from each corner's parameters | datasheet |
| `make spectrum RUN=...` | a 16,384-conversion near-Nyquist record of the model at each corner | datasheet |
| `make datasheet_plots RUN=... RUN_NAME=...` | the datasheet's curves from a sign-off run | datasheet |

`$PYTHON_EXE scripts/check_rules.py build/layout/booster.gds` measures the LU.b and wide-metal spacing
rules on a drawn cell.

## Layout of the project

| Folder | Contents |
|---|---|
| design/xschem | leaf cells as xschem schematics and symbols |
| design/spice | the levels above the leaf cells, and the macro `bresar` |
| design/rtl | the sequencer and the level loop in SystemVerilog |
| design/model | the real-number model of the analog part, one module a block |
| flow | the OpenROAD flow configuration and constraints of the logic |
| layout | the script that draws the core cells with the kit's PCells |
| benches | ngspice decks and the commands that run and measure them |
| measure | the measurements that the benches print as figures |
| scripts | synthesis, netlist conversion, the own rule checks and the layout picture |
| signoff | the sign-off configurations, the locked limits and the pending list |
| doc | datasheet, design review, design notes, timing notes, runs outside CI and figures |
| tests | unit tests, with recorded and written inputs in tests/cases |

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
