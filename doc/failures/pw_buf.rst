pw_buf design failures
======================

All figures below are schematic simulations in ngspice.

Output switch leakage with TEST low
-----------------------------------

A scratch deck outside the project (ff_hot, TEST low, TESTOUT held at
0.45 V) drew 41.6 nA from the supply against the 1 nA limit, all of it
through the output current switch M9 into TESTOUT. M9 was a pfet_01v8_lvt
4/0.5 with its source and well on ibo. With TEST low the idle ibo node rises
to VDD, so the low-threshold device leaked at zero gate-source voltage.

We changed M9 to a pfet_01v8 4/1. With TEST low the ff_hot supply current is
now 9 pA and the TESTOUT leakage 33 pA. With TEST high its source sits at
1.11 V at ss_cold, which is inside the 1.32 V compliance of the pw_bias
output.
