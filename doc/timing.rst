Timing sweep
============

The level loop of bresar keeps full rate only if the level moves the conversion time. Each conversion
runs in the window W of 70 ns while ck_sam is low, and its end of conversion eoc is delayed by Td in the
delay line to make deoc. The loop registers deoc at the next rising ck_sam edge and steps the level up
when deoc was still low. The sweep holds the level at each value and measures the conversion time T(L)
and Td on transistors, so you can see where each corner's window lies before the loop runs.

What is measured
----------------

The testbench ``benches/timing.sp`` instantiates the analog part of the macro, ``bresar_analog``, with
its level code driven from sources set by the parameter ``level``, and the sequencer ``sar_control``,
whose own level outputs drive loads only. Nets and wire estimates are those of the macro. As in the
whole-converter testbench, every output carries 5 fF and the clock runs for four periods before en
rises, so the bootstrap pumps are up. ck_sam is then held low for 120 ns in each of two conversions, so a
conversion longer than W still ends and can be timed.

The first conversion converts code 0 and the second converts code 341, each 0.37 LSB above the lower
transition of its code. A decision takes longer the smaller its residue, and each DAC step leaves a
residue of at least the step less the residue before it. Code 341 (0101010101) keeps every residue near
a third of its bit's weight, which gives the slowest conversion of any code. Code 0 keeps every residue
within 0.37 LSB of its bit's weight, which gives the fastest.

The run uses reltol 1e-3 with the step limited to 0.1 ns and one thread. The register check of the
whole-converter testbench fails a run in which any register output of the sequencer changes away from
its clock edge.

The bench prints these figures:

=============================  ==================================================================
Figure                         Meaning
=============================  ==================================================================
``t_fast_ns``, ``t_slow_ns``   T of code 0 and of code 341, from the falling ck_sam edge to eoc
                               rising
``td_ns``                      Td, from eoc rising to deoc rising, the longer of the two
                               conversions
``cycle_ns``                   mean spacing of the ten decisions, the longer of the two
                               conversions
``sum_fast_ns``,               T + Td of each code, with the Td of that conversion
``sum_slow_ns``
``code_fast``, ``code_slow``   output code registered at the end of each conversion
=============================  ==================================================================

The window conditions are those of the bresar architecture, section Timing and the level loop. Each
must hold for both codes.

=====================================  ======================  ====================
Condition                              Corners                 Limit
=====================================  ======================  ====================
T(3) + Td                              ss_cold, ss_hot         more than 71 ns
T(5) + Td                              ss_cold, ss_hot         less than 69 ns
change of T(4) + Td, -40 C to 105 C    ss_cold against ss_hot  at most 2 ns
T(1) + Td                              tt, ff_cold, ff_hot     less than 60 ns
T(1)/T(5)                              ss_cold, ss_hot         at least 1.2
=====================================  ======================  ====================

Running the sweep
-----------------

Build the netlists and the logic, run levels 1 to 5 at ss_cold and ss_hot and level 1 at tt, ff_cold
and ff_hot, and write the table to ``build/timing/table.md``::

    make timing

The target runs three lanes side by side (ss_cold, ss_hot, and the other three corners in turn), so no
more than three ngspice processes run at once. Each lane runs ``signoff sim`` under a scratch
configuration in ``build/timing`` that holds the cells of ``signoff/bresar.toml`` and the timing bench
alone, so the sign-off configuration is left unchanged. The folder of every run is kept in
``build/timing/runs/CORNER_levelN``. A run that fails is shown as failed in the table, and the target
then exits with an error. A run took 460 to 550 CPU seconds in the sweep below.

To run one corner and level by hand, write a configuration and simulate it::

    python3 benches/timing.py config timing_one build/timing/timing_one.toml
    signoff sim build/timing/timing_one.toml timing --corner ss_hot --at level=3

Results
-------

The table below was written by ``make timing`` on 2026-12-24, run on the schematic netlists (no block is
extracted yet). Times are in ns. The slow code reads 340, 1 LSB below its ideal code, at typical and
at the fast corners, which moves only the residues of the last decisions.

=======  =====  ======  ======  =====  =====  ===========  ===========  ==========  ==========
Corner   Level  T fast  T slow  Td     Cycle  T + Td fast  T + Td slow  Code fast   Code slow
=======  =====  ======  ======  =====  =====  ===========  ===========  ==========  ==========
ss_cold  1      62.35   63.82   10.15  6.70   72.50        73.97        0           341
ss_cold  2      61.86   63.31   10.15  6.64   72.01        73.46        0           341
ss_cold  3      61.20   62.62   10.15  6.57   71.35        72.77        0           341
ss_cold  4      58.87   60.12   10.15  6.29   69.03        70.27        0           341
ss_cold  5      56.24   57.38   10.15  5.98   66.39        67.53        0           341
ss_hot   1      59.57   60.83   11.55  6.31   71.12        72.37        0           341
ss_hot   2      59.22   60.48   11.55  6.27   70.77        72.02        0           341
ss_hot   3      58.88   60.13   11.54  6.23   70.42        71.67        0           341
ss_hot   4      57.40   58.48   11.54  6.05   68.94        70.02        0           341
ss_hot   5      55.41   56.52   11.54  5.83   66.96        68.06        0           341
tt       1      38.09   39.04   6.05   4.07   44.14        45.09        0           340
ff_cold  1      25.47   26.44   3.62   2.77   29.09        30.06        0           340
ff_hot   1      27.56   28.43   4.43   2.95   31.99        32.85        0           340
=======  =====  ======  ======  =====  =====  ===========  ===========  ==========  ==========

=================================  ===============  ========  ===============  ======
Condition                          Corner           Value     Limit            Status
=================================  ===============  ========  ===============  ======
T(3) + Td, smaller of the codes    ss_cold          71.35 ns  more than 71 ns  met
T(5) + Td, larger of the codes     ss_cold          67.53 ns  less than 69 ns  met
T(1)/T(5), smaller of the codes    ss_cold          1.109     at least 1.2     missed
T(3) + Td, smaller of the codes    ss_hot           70.42 ns  more than 71 ns  missed
T(5) + Td, larger of the codes     ss_hot           68.06 ns  less than 69 ns  met
T(1)/T(5), smaller of the codes    ss_hot           1.075     at least 1.2     missed
larger change of T(4) + Td         ss_cold, ss_hot  0.25 ns   at most 2 ns     met
T(1) + Td, larger of the codes     tt               45.09 ns  less than 60 ns  met
T(1) + Td, larger of the codes     ff_cold          30.06 ns  less than 60 ns  met
T(1) + Td, larger of the codes     ff_hot           32.85 ns  less than 60 ns  met
=================================  ===============  ========  ===============  ======

What the figures mean
---------------------

The present design meets the conditions on T(5) + Td at both slow corners, on T(3) + Td at ss_cold, on
the temperature change of T(4) + Td, and on T(1) + Td at typical and at both fast corners. It misses the
condition on T(3) + Td at ss_hot and the ratio T(1)/T(5) at both slow corners.

At typical and at both fast corners the converter ends well inside the window at level 1, so these
corners rest at level 1 as intended. The sum T(4) + Td at the slow corner moves by only 0.25 ns between
-40 C and 105 C, because Td grows by 1.4 ns where T falls by about 1.5 ns.

At both slow corners level 5 is in time by more than the 1 ns margin for both codes. At ss_cold level 3
is late for both codes, but only 0.35 ns beyond the margin. At ss_hot the deoc of the fast code comes
0.42 ns after the edge at level 3, inside the margin, so the T(3) + Td condition is missed there.

The level moves the conversion time too little. T(1)/T(5) is 1.11 at ss_cold and 1.08 at ss_hot against
the 1.2 required, and the decision cycle shortens only from 6.70 to 5.98 ns and from 6.31 to 5.83 ns.
Levels 2 and 3 together shorten T by 1.2 ns at most, and most of the change comes at levels 4 and 5. The
slow corner's window T(3) - T(5) is therefore about 5 ns at ss_cold and 3.5 ns at ss_hot, against a
spread of 1.1 to 1.5 ns between the two codes at the same level. At level 4 the fast code is in time and
the slow code is late at both slow corners, so the level at which the loop settles depends on the codes
being converted.

Why the level moves T so little
-------------------------------

Two designs have been measured against the ratio. In the first cut, with delay cells in the decision
cycle, eoc came 46.3, 46.5 and 46.2 ns after the sampling edge at levels 3, 2 and 1 at ss_cold, a ratio
of about 1.0. The present design, with the replica settle stage on the DAC bank rails and the weights at
0, 1, 2, 6 and 12% of VDD, gives 1.11 and 1.08 in the sweep above.

The comparator accounts for part of the shortfall. At ss_cold and level 5 its booster rail droops under
the first stage's current and lifts only after the decision, so while the comparator decides its span is
only 7.5% of VDD wider than at level 1 (7.0% at ss_hot), against 12% static, and its decision time falls
from 1.25 to 0.96 ns (1.24 to 1.06 ns at ss_hot). The replica settle stage shortens from 2.02 to 1.61 ns
from level 1 to level 5 at ss_cold (characterisation of the model at ss_cold, 2026-12-24), while the
sequencer's gates, about 1.2 ns of each cycle, do not move with the level. A booster whose charge holds
the rail through the decision, or banks that fire ahead of the comparator clock, are the next steps. The
comparator bench prints the span widening (span_widening_pct), and the project's row comparator_span
holds it at no less than 6%.
