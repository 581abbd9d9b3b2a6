Design review
=============

The plan of bresar was reviewed before design work began, and a second review of the plan added three
cases. Each finding below gives the failing case, its severity, the fix taken into the design, and the
test or run that covers it. A bench named here runs in ``signoff run signoff/bresar.toml``, unless the
entry says that its part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The top-plate parasitic C_par (switch junction and overlap, comparator pair, wiring) of 20 to 60 fF
       against a unit of 8 fF and 4.2 pF a side gives a gain error of 1.4 to 6 LSB at 15/16 of full
       scale, above the 2 LSB of the DC row.
     - serious
     - Unit c0 of about 2.2 um square (7.6 fF), u = 2 c0, 7.8 pF a side, so that |C_par - u| stays
       within 16 fF. Bottom-plate sampling is the fallback if C_par leaves that window.
     - ``cdac`` bench (cpar_ff, gain_error_lsb) at every corner; ``adc`` bench dc_error_lsb.
   * - 2
     - One larger capacitor per half adds the cap_cmim perimeter term once instead of 256 times, so the
       256-unit half is 5.9% small and the mid-scale transition moves about 15 LSB.
     - serious
     - Every half is built of repeated c0 instances, never one capacitor of the total area and never
       copies made with m.
     - ``tests/test_cdac_netlist.py`` counts the c0 instances of each half in the netlist;
       ``adc`` bench dc_error_lsb.
   * - 3
     - The slow corner's level window is narrow (T(3)/T(5) of about 1.14 with unboosted logic), and with
       Td equal to the level step plus the code spread the loop wanders over three levels.
     - serious
     - Levels weighted 0, 1, 3, 7 and 12% of VDD, a DAC-settle delay that shortens at levels 4 and 5,
       Td of 10 ns at the slow corner, and the adc stimulus with varied residues (case 3 of the second
       review).
     - ``adc`` bench settle_conv, level_min and level_max at the slow and fast corners;
       ``comparator`` bench decision time per level.
   * - 4
     - A capacitive trim step scales with the pair's I/gm while the raw offset does not, so the range
       falls below 30 mV at ss_cold level 1 and the residue after trim exceeds 3 LSB.
     - serious
     - Input pair in weak inversion at every corner and level, raw sigma at most 4 mV, trim sized for
       30 mV at ss_cold level 1.
     - ``trim`` bench range_mv and offset_lsb over 8 mismatch samples at every corner.
   * - 5
     - The 1.5 V device limit has 8 mV of margin at 13% widening, before MIM corners and the coupling
       of fast edges into a rail that only a bank holds.
     - serious
     - Top code 12% nominal, 13% as the ceiling at the worst corner.
     - ``stress`` bench max_v at 1.32 V over real conversions.
   * - 6
     - The first rising ck_sam edge after en sees deoc low with no conversion behind it, and steps the
       loop up.
     - minor
     - A deoc sample counts only when a conversion ran in the window before the edge.
     - ``logic`` bench wake-up case; ``adc`` bench, whose en rises inside a conversion window.
   * - 7
     - A deoc arriving near the edge can split the thermometer code.
     - minor
     - deoc is registered in one flip-flop, and the code updates one edge later from registered signals.
     - ``logic`` bench case with deoc moving across the edge.
   * - 8
     - A run that never locks has no conversions after lock, so figures over an empty set could read 0.
     - minor
     - Figures are taken over conversions 21 to 32 whatever happens, settle_conv is 33 when the loop never
       settles, and a run with fewer than 32 conversions fails.
     - ``tests/test_adc_figures.py``.
   * - 9
     - A 1 mV input for the decision time can be cancelled by systematic offset.
     - minor
     - The 1 mV is applied about the measured trip point.
     - ``comparator`` bench.
   * - 10
     - A boost above one VDD puts about 3.5 V on an uncascoded discharge device of the sampling switch.
     - minor
     - Cascoded discharge path, and L of 0.6 um or more on devices near 3.3 V.
     - ``switch`` bench hv_max_v.
   * - 11
     - The whole-converter run may exceed its CPU budget of 55 s a conversion at the slow corner.
     - minor
     - Measured CPU time per conversion is reported by the adc bench; capacitance-only extraction; the
       logic is kept near 1,300 transistors.
     - ``adc`` bench cpu_s_per_conversion.
   * - 12
     - A level gap taken on mean levels passes a fast corner at 1/2 against a slow corner at 3/4.
     - minor
     - The gap is the lowest slow level minus the highest fast level over conversions 21 to 32.
     - Goals level_gap_cold and level_gap_hot.
   * - S1
     - The falling ck_sam edge opens the switches and starts the first comparison, so the first decision
       can see the input before the switches open and stick near mid-scale for a near-Nyquist input.
     - serious
     - The first comparison starts two delay cells (1.08 ns at tt) after the switch clock falls. The
       switch turns off in 0.86 ns at tt but 1.13 ns at ss_cold and 1.47 ns at ss_hot, so the margin at
       the slow corners is not shown yet.
     - Not covered yet. A fast-ramp transistor run through mid-scale is on the pending list.
   * - S2
     - DC levels at odd sixteenths plus 0.37 LSB leave the five low bits at 00000, so dead low DAC bits
       pass.
     - serious
     - The adc stimulus gives every bit both values in conversions 21 to 32 and sits within 1 LSB of the
       half, quarter and three-quarter scale decisions.
     - ``adc`` bench dc_error_lsb.
   * - S3
     - With T(4) near W - Td and varied codes, the loop can use levels 3, 4 and 5 although every stated
       condition holds.
     - serious
     - Not fixed yet. The adc stimulus now varies the residue so that the bench can see it, and the
       case is on the pending list.
     - ``adc`` bench settle_conv and level range.

Second round, after the first transistor cut
--------------------------------------------

The first cut was read as netlists and waveforms and the plan's timing, loop and simulation-cost
sections were rewritten, and a second reviewer read the new plan. Findings 13 to 22 come from the first
cut and 23 to 30 from that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - At reltol 1e-3 the deoc register fell 4.3 ns after the rising ck_sam edge while its clock held it,
       and the loop stepped up with every conversion in time.
     - serious
     - The adc run limits its step to 0.1 ns at reltol 1e-3. Its register check fails a run in which
       any flip-flop output changes more than 2 ns after its own clock edge or reset.
     - Register check in every ``adc`` run; ``tests/test_register_check.py`` with the recorded upset.
   * - 14
     - The level hardly moved the conversion time (eoc at 46.3, 46.5 and 46.2 ns at levels 3, 2 and 1 at
       ss_cold), so the slow corner was in time at level 1.
     - serious
     - The DAC-settle wait is timed by a replica driver stage on the DAC bank rails (settle_replica),
       and the delay cells are gone from the decision cycle.
     - Timing sweep (``make timing``) at every corner; goals level_gap_cold and level_gap_hot.
   * - 15
     - deoc registered at the edge that ends a conversion reached the flag one edge later, so a block
       counted one conversion of the old level and an L/L+1 dither became L, L+1, L+2, L+1.
     - serious
     - The block state and the level are clocked by a copy of ck_sam three delay cells late, after the
       fourth deoc of the block is registered and before the sampling edge.
     - ``logic`` bench, slow-corner dither case.
   * - 16
     - The first comparison started 1.08 ns after ck_sam fell at tt, while the switch turned off in
       1.13 ns at ss_cold and 1.47 ns at ss_hot.
     - serious
     - The first comparison starts on held, which the hold detector raises once both switch gates are
       off.
     - Fast-ramp run at ss_cold and ss_hot (see the timing notes).
   * - 17
     - The trim search counted a comparison in which neither output rose as negative, and sample 4 slid
       to the edge of the search window.
     - serious
     - An unresolved comparison is repeated with twice the phase, at most twice, and the run fails if it
       is still unresolved.
     - ``trim`` bench; ``tests/test_trim.py``.
   * - 18
     - Raw offset sigma about 7 mV against 4 mV, while the input pair accounts for 3.25 mV.
     - serious
     - See the comparator notes.
     - ``trim`` bench offset_raw_mv over 8 samples.
   * - 19
     - Device stress 1.555 V at ss_cold and 1.32 V, where the S-inverter output of the DAC drivers
       overshot the bank rails.
     - serious
     - The S-inverter is cascoded, so no device sits across both bank rails.
     - ``stress`` bench at every corner.
   * - 20
     - The adc run took 69 to 77 s a conversion at reltol 1e-3, and CI 45 minutes on eight cores.
     - serious
     - Budgets of 28 CPU-minutes a corner and 40 for the rest of CI; the adc bench prints its CPU time
       and CI its wall and CPU time.
     - ``adc`` bench cpu_s; the closing lines of CI.
   * - 21
     - The comparator, booster, sinker and delay line schematics had no wires, only a label on every pin.
     - minor
     - Redrawn with wires and signal flow.
     - Reading the schematics; LVS of the drawn core.
   * - 22
     - The logic bench drives the comparator outputs itself rather than the real-number model.
     - minor
     - Waits for the model.
     - Not covered yet (on the pending list).
   * - 23
     - With T(3) - T(5) of 6 ns, T + Td moving 6% over temperature rests ss_hot at level 5 or at 2/3.
     - serious
     - Td's temperature coefficient set against T's, level weights 0, 1, 2, 6 and 12% of VDD.
     - Timing sweep at both slow ends; adc level rows at ss_cold and ss_hot.
   * - 24
     - A block of fast codes at wake-up steps the slow corner down, and a pair formed on the first
       reversal holds it a level low.
     - serious
     - The pair forms only after two reversals between the same two levels and moves after two
       contradictions at the same level.
     - ``logic`` bench, fast-codes and drift cases.
   * - 25
     - The adc run alone spends the CI budget at reltol 1e-4.
     - serious
     - reltol 1e-3 with a 0.1 ns step limit, guarded by the register check, at about half the CPU time
       of reltol 1e-4.
     - ``adc`` bench cpu_s at every corner.
   * - 26
     - At the wcs capacitor corner the top code reaches 13.3% with 0.5% edge coupling on top.
     - serious
     - The bank ratio is built from cap_cmim on both sides and the comparator rails get make-up
       capacitors to match the DAC rails; the top code is 11.9 to 12.0% at every capacitor corner.
     - ``stress`` bench at every corner.
   * - 27
     - Trim steps sized at ss_cold give 29.5 mV at ff_cold.
     - serious
     - The step is sized at the worse of ss_cold and ff_cold.
     - ``trim`` bench range_mv at every corner.
   * - 28
     - Ignoring the first rising edge after en drops conversion 1 when en rises during tracking.
     - minor
     - The loop is held in reset by the enabled register, which rises only at the first sampling edge
       after en, so only an edge that ends no conversion is ignored.
     - ``logic`` bench wake-up cases with en rising in each phase.
   * - 29
     - Dropping a conversion after each change would step the level every five conversions.
     - minor
     - No conversion is dropped; the level is updated before the next sampling edge.
     - ``logic`` bench.
   * - 30
     - 70% of a cycle on bank rails at 1.3 times gives a T(1)/T(5) of only 1.19.
     - minor
     - At least 80% of a cycle on bank rails (comparator and replica).
     - Timing sweep.

Third round, during the corners, the model and the flow
--------------------------------------------------------

These faults turned up in the block benches at the corners and their crossings, in the characterisation
of the model and in the flow of the logic. Those without a fix stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - At ss_cold, level 5, the comparator's booster rail droops under the first stage's current and lifts
       only after the decision, so the span widens by 7.0 to 7.5% of VDD while the comparator decides,
       against 12% static, and the level gains less decision time than planned.
     - serious
     - None yet (a reservoir that holds the first stage's charge, or a bank that fires ahead of the
       comparator clock). One cause of the missed T(1)/T(5).
     - ``comparator`` bench span_widening_pct, row comparator_span (at least 6%), the booster_phase
       fault, timing sweep.
   * - 32
     - The C-DAC bench loaded the top plate with a 15 fF comparator stand-in. With the real comparator and
       the 6 fF route the parasitic is 31 to 34 fF and the gain error 1.00 to 1.17 LSB against 1 LSB.
     - serious
     - None yet (a unit about 15% larger with the switch, settling and banks checked again, or a smaller
       input pair).
     - ``cdac`` bench with the real comparator, row gain_error.
   * - 33
     - At ss, -40 C and 1.32 V the comparator and C-DAC decks fail their operating point, because trim
       capacitors behind open switches and the switch pumps float at DC.
     - minor
     - Both decks shunt every node with 10 Gohm, as the trim deck does.
     - Crossings runs.
   * - 34
     - A straight line through the trim codes 0, 16 and 31 misses the trip points of the chosen code and
       its neighbours by 2 to 5 mV, because the steps near code 16 are larger than the mean.
     - minor
     - The procedure confirms the model's code and one code on each side on transistors and keeps the
       best, so the miss costs no offset.
     - ``trim`` bench model_miss_mv at every corner and sample.
   * - 35
     - The switch pumps settle in about 12 clock periods at ss_cold, while conversion 1 starts after
       four; on-resistance at 1.0 V input is 298 ohm at the sixth track against 226 ohm settled.
     - minor
     - None needed in the circuit (under 450 ohm); the datasheet asks for ck_sam to start 1.2 us before en
       rises. The switch bench reads the sixth track, so its figure is the pessimistic one and its hold
       margin the optimistic one.
     - Characterisation of the model (switch deck), switch bench.
   * - 36
     - The model's sequencer switches in zero time apart from its delay cells, so the model's conversion is
       about 10 ns short and its loop rests at level 1 at the slow corners, where the transistors dither
       between levels 4 and 5.
     - serious
     - The sequencer's gate delays in the decision cycle, the replica's falling edge and the comparator
       reset are characterised on the synthesised netlist at the corner and applied to the model. Its T(1)
       now lies within about 1 ns of the transistors', but T(5) is still 1.8 to 2.7 ns short, so its loop
       settles on levels 3 and 4 at ss_cold and 2 and 3 at ss_hot, one level below the transistors.
     - ``model`` bench levels, adc bench model step.
   * - 37
     - The planted noise slip (the input pair at a tenth of its width) raises the estimated noise from 0.22
       to 0.39 mV and lowers the model's SNDR only to 59.9 dB. The row needs about 0.95 mV, four times the
       design's noise, which no plausible single slip of the comparator that still decides reached.
     - minor
     - None; the fault stays listed as a miss.
     - Faults check of the sign-off run.
   * - 38
     - The routed netlist of the logic adds buffers on cmp_p, cmp_n and ready_b inside the self-timed
       decision cycle, which the whole-converter bench does not simulate.
     - serious
     - None yet (simulate the routed netlist, or keep those nets from repair).
     - ``flow`` bench cell counts.
   * - 40
     - The replica settle stage sat across both DAC bank rails without the cascode of the DAC drivers,
       and the stress bench left it out: at 1.32 V and level 5 the device that is off sees 1.478 V before
       its input edge couples in. With the S-inverter cascoded and the replica in the stress bench, the
       ff_cold run found 1.503 V across the upper device of its two-high PMOS pull-up, whose middle node
       floats while both are off.
     - serious
     - The S-inverter is cascoded as in dac_driver (0.3/0.45 um PMOS and NMOS pairs, cascode gates on vss
       and vref). The pull-up and pull-down stay two high (0.33/0.13 um PMOS, 0.15/0.13 um NMOS), and a
       keeper on each stack node (0.15/0.5 um, gate on ramp) ties it to its rail while that side is off. One
       long device instead of each pair, the first fix, waited 0.34 ns less a rising step at ss_cold and
       moved the slow-cold lock from levels 4 and 5 to 2 and 3 (design notes). The stress bench runs the
       replica in real conversions.
     - ``stress`` bench device_stress at every corner; tests of the stress measurement on a misspelt
       instance name and an unknown master; the adc bench's level rows at ss_cold.
   * - 44
     - CI could not land on a two-core machine: the clean CI run took 24,493 CPU-s on eight cores, each adc
       corner 55 to 61 CPU-minutes, and 768 of the 1,470 logic MOS were its 24 flip-flops, evaluated at
       every time step though they act once a conversion.
     - serious
     - The registers clocked by ck_sam (en register, output register, level loop) run as their RTL in
       ngspice's d_cosim with Icarus, behind bridges with the Liberty's clock-to-Q, transition and pin
       capacitances at the corner's process, with trtol kept at 7; the asynchronous sequencer (548 MOS, no
       flip-flop) stays transistors, and the logic bench and the flow keep the whole RTL. The trim deck
       sets its sources with alter instead of alterparam and reset, takes a trip point already
       bisected under the same conditions in an earlier session of the same run, and limits each
       comparison's step to 40 ps instead of the 10 ps print step. The adc bench uses the trapezoidal rule
       (19 to 30% fewer Newton iterations at the same 0.1 ns limit). The model's sequencer deck simulates the
       asynchronous sequencer alone, and the adc and model benches share one characterisation a corner
       (design notes, CPU time of the whole-converter run).
     - ``.ci/run``'s printed wall and CPU time, the adc bench's cpu_s at every corner, and the two-core
       rehearsal recorded in the README; the adc bench's latch check on the sequencer's 58 latch outputs
       and its failure on a d_cosim that does not load (tests).
   * - 46
     - Real conversions at 1.32 V, level 5: 1.538 V on the switches' pump clock and delay chain and on
       the resting lo5 plate at the DAC reset.
     - serious
     - tp inverter 2/1 um, 6 fF on d1, bit-5 L-inverter NMOS 1 um.
     - ``stress`` bench.
