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

TEST rising edge kicks bb
-------------------------

The ``test_step`` bench (no carrier, TEST up at 20 us and down at 270 us) gave a DOUT pulse at every
corner with the first pair of 4/4 and 12/4 lvt devices. On the rising edge ``bb`` rose by 141.7 mV at
tt, 195.8 mV at ss_cold and 112.3 mV at ff_hot. DOUT went high 0.8 us after the edge and fell about
29 us later. The falling edge moved ``bb`` by -54.2 mV at tt.

With TEST low the tail floats down to about 0.1 V, and when the tail switch closes it jumps to
``bb`` plus the pair's V_SG, 0.96 V at tt. The 64 um2 of gate on ``bb`` (M1 and M3, wells on the tail)
couples that step onto ``bb``. The amplifier holds ``bb`` through only gm times its feedback factor,
about 0.17 uS, so the charge stays on ``bb`` for several microseconds. In a scratch copy with the
pair's gates on a fixed source at the ``bb`` level the kick fell to 7.0 mV at tt, and that remainder
comes in through the bias lines.

We cut the gate area on ``bb`` to 1.4 um2 (0.5/0.7 and 1.5/0.7, same 1 to 3 split). The rising kick is
now a spike of 9.5 to 12.5 mV that is over within about 0.3 us, followed by a bump of about 1 mV from
the pair's gate charge, and DOUT stays quiet at every corner.

Short input pair in triode at ff_hot
------------------------------------

At L = 0.5 the lvt pair's V_SG at ff_hot was only 0.22 V, while the 2/2 mirror held the pair's drains
at 0.48 V. At the bottom of the 10 kHz swing (``bb`` at 0.375 V) M1 and M2 had 80 to 90 mV across
them, TESTOUT clipped 3.4 mV high, and ``buffer_gain`` gave 2.77 % at ff_hot. We lengthened the pair
to 0.7 um and widened the mirror to 4/1, with M7 at 48/1 to keep the 12 to 1 ratio. The same bench
now gives 0.043 % at ff_hot.

Lower gm of the short pair
--------------------------

The short pair has a poorer subthreshold slope. With the 2.3 pF Miller cap the unity-gain frequency
fell from 92 to 53 kHz at ss_cold and the gain error rose to 0.88 %. A 27 x 27 um MIM (about 1.5 pF)
restores 0.046 % at ss_cold, and the phase margin is 54.9 deg at ff_hot, the lowest corner.
