Design notes
============

Each note records a failure met while building the first cut, its cause, and the fix or the reason that
it is still open.

Operating point of the whole converter
--------------------------------------

The first whole-converter run stopped at time zero with every node at NaN. The top plates of the C-DAC
and the charge-pump nodes of the bootstrapped switches connect only to capacitors and gates while the
switches are off, so the DC matrix is singular and gmin stepping, source stepping and the transient
operating point all fail. The adc deck now sets ``rshunt=1e12``, which gives every node 1 pA per volt to
ground. With it the operating point converges by source stepping.

Run time of the transistor netlist
----------------------------------

The first timing runs gave 80 to 120 s of CPU for each 100 ns conversion of the logic alone. Most of that
came from the bench, not the circuit: ngspice limits every step to the print step of ``tran``, so a
50 ps print step forced 2,000 steps a conversion. The adc deck uses a 0.5 ns print step and reads the
waveforms at the simulator's own time points. Model evaluation still takes about 90% of the CPU time,
so the transistor count of the logic and of the DAC banks sets the cost of every adc run.

Turn-off of the bootstrapped switch
-----------------------------------

The first switch took 5 ns to turn off, because the boost capacitor stayed connected to the switch gate
through its PMOS while the discharge path pulled the gate down. A weak PMOS from the pumped node now lifts
the gate of that PMOS at the hold edge, which gives 0.86 ns at tt, 1.13 ns at ss_cold and 1.47 ns at
ss_hot. The sequencer starts the first comparison two delay cells after the switch clock falls
(1.08 ns at tt). At the slow corners the two are close, and a fast-ramp run that would show a first
decision taken before the switch opens is still open.

Settling of the MSB half
------------------------

The rising MSB half settles with a time constant of 0.227 ns at tt against a budget of 0.2 ns. Its
current returns to vref through the other drivers, so a wider L-inverter PMOS gives little (0.33 to
0.27 ns for twice the width). The whole-converter run shows whether the DAC-settle delay covers it, and
the budget stays open.

Raw offset of the comparator
----------------------------

Nine mismatch samples at tt give a raw offset sigma of about 6.8 mV at code 16, against a budget of
4 mV, although the input pair alone accounts for 3.25 mV. The small latch devices driven by the
integration nodes and the precharge devices are the likely cause. The trimmed offset still meets the
specification in the samples run so far, and the budget stays open.
