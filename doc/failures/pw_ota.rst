pw_ota design failures
======================

All figures below are schematic simulations of decks in the pw_ota scratch area.

Model bin aborts at ss
----------------------

The first operating point at ss_cold and ss_hot (``op_ss_cold_350.sp``, ``op_ss_hot_350.sp``) stopped with
``Fatal: Pclm ... is not positive``. The ss parameters drive pclm negative in bin 41 of nfet_01v8 and
pfet_01v8, which covers W from 0.42 to 0.55 um at L from 8 to 20 um. The cascode gate stacks used
W = 0.42 um at L = 20 um. We moved them out of that bin (nfet 0.6/20, pfet 1/8 twice in series), and
the same rule holds for any long, narrow device in the chain.

Phase margin at GAIN = 00
-------------------------

``ota_loop_ff_hot_g00.sp`` gave 40 degrees at 709 kHz with 150 fF on bb. Above about 35 kHz the
700 kOhm source on vbase no longer holds the inverting Cin at ground, so the feedback factor rises
and the loop crosses unity near the mirror poles. A 0.1 pF unit from bb to VSS brought the same deck
to 48 degrees. At GAIN = 10 it costs about 2 kHz of closed-loop bandwidth.

Gain at 5 kHz below the window
------------------------------

With a single 56 x 56 um Cin and square 0.1 and 0.2 pF Cf units, ``ac_ss_cold_g10.sp`` gave 29.14 dB.
The MIM edge term moves the ratio of unequal squares by 0.4 dB between the low and high capacitor
corners, and the hold switch drain junction sits in parallel with Cf. Every capacitor is now the same
0.1 pF unit and Cin has 66 of them, so the same deck gives 29.85 dB and the spread over the four
corners is 0.24 dB.

Offset after hold release
-------------------------

With a 10 um hold switch, ``hold_ff_hot.sp`` left bb about 8 mV above vbase 2 ms after hold fell.
The error decays only with the high-pass time constant (about 60 ms at ff_hot). The two switches see different
impedances on their far side (bb against vbase), so their channel charge splits differently and
the difference lands on Cf. A half-size dummy removes the common part only. Slowing the holdb edge
made it worse (7.4 mV at tt), because the dummy and the switch then change state at different times.
A 1 um switch with a 0.5 um dummy and a fast holdb edge gives 1.1 mV at 1 ms and under 1 mV after
9 ms at ff_hot, and under 0.1 mV at the other corners. The switch is then roughly 3 MOhm at ss_cold
with vbase at 0.35 V, which is acceptable because the summing nodes track vbase through Cin.

Baseline still settling at hold release (open)
----------------------------------------------

``powerup_tt_20u.sp`` ramps the supply, bias currents and both detector sources and releases hold at
20 us. bb ends 188 mV above vbase 1 ms later (44 mV at ss_cold and 20 mV at tt for release at 40 us,
``powerup_*_40u.sp``). At release vdet and vbase still differ from their final difference by a few
millivolts, because during hold vdet carries Cin to vbase while vbase is bootstrapped by the follower,
so their difference settles with about (700 kOhm + 700 kOhm) x Cin = 9 us. Any later change of that
difference is amplified by 33 and held for the high-pass time constant. This is not fixed in the cell.
The hold signal must stay high until the detector outputs agree to within about 30 uV of their final
difference, which is roughly 90 us after they stop moving.

Power-up offset in the receiver
-------------------------------

The case above showed up in a copy of the receiver's ``startup`` deck that also wrote ``bb``, ``vbase``
and ``vdet`` (ss_cold, schematic). The single ``hold`` fell at 30 us, ``vdet`` - ``vbase`` moved by 0.6 mV afterwards, and ``bb`` settled 22 mV above ``vbase`` with
DOUT high. The amplifier now has its own hold line, ``holdo``, which pw_bias releases 30 to 55 us after
``hold``. With fast switch edges that release kicked ``vbase`` and ``bb`` so sharply that the replica and
comparator sinks read 7 to 43 % off for a nanosecond. Outer-side charge dummies alone made it worse,
because they switch one inverter later, and with slow edges they changed nothing, so they were left out. The hold drivers are now 8 um long into 0.2 pF, which gives edges
of tens of nanoseconds. After the release every bias current stays within 0.6 % and ``bb`` - ``vbase``
stays within 0.72 mV at the four corners (``startup`` bench and its copy, schematic, one corner at a
time).

GAIN steps kicked vbase
-----------------------

The ``trim_step`` bench at ff_hot moved ``vbase`` by up to 0.13 mV for about 3 us at each GAIN edge,
against our own limit of 0.1 mV. The plate switch on the ``bb`` side puts its channel charge on a node of
about 0.6 pF, which kicks ``bb`` by about 1 mV, and a fifth of that reaches ``vbase`` through Cf and Cin.
Three changes were tried at ff_hot, each one ``trim_step`` run:

- Half-size dummies on ``vbase`` and ``bb`` with switches of twice the width made it 0.245 mV.
- Full-size dummies with the original switches made it 0.181 mV. Each dummy switches one inverter after
  its switch and leaves a 10 ns spike.
- Weak pin drivers into 0.2 pF with those dummies made it 0.229 mV, since the gap between switch and
  dummy grew with the edge.

Weak drivers into 0.2 pF without dummies worked. An edge of tens of nanoseconds lets the amplifier take
up the switch charge on ``bb``. The bench now reads 0.046 to 0.092 mV at the four corners (``signoff sim
... trim_step``, one corner at a time, schematic), with TH steps included.
