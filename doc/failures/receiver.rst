Receiver integration failures
=============================

Figures below come from the project's ``chain`` bench at tt on the schematic, before the fix that
each note describes.

Baseband drifted up with every burst
------------------------------------

In the first chain run ``bb`` did not return to ``vbase`` after a carrier burst. It settled 9 mV high
after the first mark and 35 mV high by the end of the pattern, and the signal gate stayed 0.2 mV above
the replica gate for the rest of the run. A follower with a 1 TOhm linear gate resistor showed the same
drift (84 uV after a 100 us burst) at ngspice's default reltol of 1e-3, 13 uV at 3e-4, 3 uV at 1e-4 and
none at 1e-5. The drift is integration error on the floating gate node, not a circuit effect. Every bench
now runs with reltol = 1e-4, set once in ``signoff/plesiowake.toml``.

Half the expected swing on bb
-----------------------------

The detector's own bench loaded ``vdet`` with 6.3 pF to an AC ground, and gave 1.65 mV of rise at tt. In
the receiver the only capacitance on ``vdet`` was the OTA's input capacitor in series with the floating
summing node, about 0.6 pF, so ``vdet`` carried 5 mV of carrier ripple and the follower's source tracked
the carrier. The average rise fell to about 0.7 mV and ``bb`` swung 21 mV instead of 53 mV. We added a
4.7 pF MIM from each follower output to VSS in pw_det. The ripple is now under 0.6 mV and ``bb`` swings
53 mV at tt.

Settled start lost its operating-point values
---------------------------------------------

The settled start now holds ``bb`` and the amplifier's summing node at the sample's own operating point.
In the CI run of 217a995 every settled run stopped on ngspice's "Wrong format in line 'alterparam
summing='", because the deck's ``save`` list left out ``xdut.xota.xn``, so its operating-point value
was empty. The node is now saved in both decks that use it. The half swing is also taken from
``bb - vbase`` less the sample's own offset at the operating point, not from ``bb`` alone, which had
counted the movement of ``vbase`` under a steady carrier. The repaired start at tt still misreads 8 bits
(see ``signoff/pending``).

Settled start from a steady carrier overshot
--------------------------------------------

The settled start first took its shift from a pre-run with a steady carrier, as half of the swing of
``bb - vbase`` 130 to 150 us after the carrier started. At tt that swing was 67.6 mV, while a 50 us mark
of the pattern levels off at 48.8 mV, so the start was 33.8 mV low against the 24 mV that the pattern's
mean gives. Marks then peaked at 15 mV against the 15.7 mV rising trip, and the decision bench misread
8 bits. The pre-run is now the pattern itself from idle, and the shift is the mean of ``bb - vbase``
over the 16 bits, less the sample's own offset at the operating point. With that start, ``signoff sim``
at tt (extracted pw_bias, the other blocks from the schematic) gave a shift of 23.3 mV, no bit error,
an eye of 34.0 us and a margin of 12.5 us in the decision bench, and the same start in the 13.56 MHz
chain bench of ba3d910 gave no bit error, an eye of 34.1 us and a margin of 12.5 us.

To keep CI within its time the settled rows now come from the decision bench alone, and its pre-run
covers only the pattern's first run of marks (11 then 00). The period's area is composed from that run's
area, tail included, and its plateau (five runs, eight marks). This counts the tail of the last mark,
which a window over the pattern from idle cuts off but which a repeated pattern carries into the next
period. At tt it gives 23.6 mV against 23.3 mV from the whole pattern, and 22.0 against 21.9 mV at
ss_hot, with the same decisions (eyes of 33.7 and 26.3 us).

Eye from the settled baseline at ss_hot
---------------------------------------

From the settled baseline the marks swing about the baseline, so a mark must climb from the pattern's
mean below it to the rising trip above it. At ss_hot the marks span 44 mV and the PTAT rising trip of
code 010 sits near 18 mV, 89 % of the way up, while the detector's gain falls as the temperature rises.
The record of attempts, all with ``signoff sim`` on the decision bench without mismatch (extracted
pw_bias, the other blocks from the schematic):

- With the steady-carrier start the settled runs gave no value (CI run of 217a995). A review of the
  schematic found an eye of 27.5 us at ss_hot.
- With the start from the pattern's own mean (commit ba3d910 and after) the eye is 26.7 us at ss_hot
  (marks rise 21.4 to 23.3 us into their bit), 32.8 to 34.0 us at the other three corners. With the
  shift composed from the first run of marks it is 26.3 us at ss_hot.
- At code 001 the same run at ss_hot gives 32.1 us. The nominal code stays 010. Scaled from case 20 of
  the design review, the falling trip less 3 sigma of comparator and amplifier offset would sit only
  about 0.5 mV above the baseline at code 001, and that was not run under mismatch.

- With the detector's signal and replica followers at 200 nA instead of 100 nA, the tail of ``vdet``
  after a mark is shorter (at ss_cold DOUT fell 13.4 us after the carrier stopped against 17.8 us, in a
  hand run with ideal extra sinks), and the rising trip can come down one code. At code 001 the eye from
  the settled baseline is 34.6 us at ss_hot and 37.4 us at ff_hot, and from idle 32.4 us at ss_cold and
  37.3 us at tt (``signoff sim ... decision --at th_code=1`` at commit f26584d, extracted pw_bias, the
  other blocks from the schematic). Code 010 stays short at ss_hot (24.3 us), because the larger current
  costs about 9 % of the swing. The nominal code is now 001.

The limit that remains is the trade between the two starts. A lower rising trip shortens the climb of a
mark from the settled baseline, and a lower falling trip lengthens the fall after a mark from idle, so
only more bandwidth widens both eyes at once.

DOUT pulses during power-up
---------------------------

This one is not fixed. In the ``startup`` bench with the extracted pw_bias and the strip clamps,
``powerup_dout_high`` reads 1 at tt and ss_cold and 2 at ss_hot and ff_hot (``signoff sim ... startup``,
one corner at a time). The pulses are of three kinds.

- Start from the off state. Every node starts at zero with the supply at full value, so ``holdo`` and
  the inverters before DOUT start low, and DOUT rises to 1.78 V within 8 ns at tt before ``holdo``
  reaches its level. It is seen at the four corners.
- 10 us ramp. Below about 0.9 V of supply the hold inverters cannot drive, so ``hold`` and ``holdo`` sit
  near 0.1 to 0.2 V. When the logic wakes at about 1.0 V, DOUT follows before ``holdo`` does. At ss_hot
  DOUT passes half the final supply 5.38 us into the ramp. At tt it peaks at 0.74 V at 5.5 us, with
  0.99 V of supply, which the row does not count because it compares DOUT with half the final supply.
- 1 ms ramp at ff_hot. The hold delays run from the start of the bias, and the bias starts below 0.9 V
  of supply at ff, so ``holdo`` falls at 501 us with 0.99 V of supply. The amplifier is not regulating
  there (``bb - vbase`` is -28 mV at 0.95 V while still held), and after the release ``bb - vbase``
  runs to +309 mV and decays only through the pseudo-resistors (+279 mV at 1.55 V). DOUT stays high to
  the end of the record.

In the same 1 ms ramps we read where the amplifier starts to regulate while it is still held (``bb -
vbase`` within about 1 mV and ``vbase`` at its final level): 1.15 V at tt and ss_hot, 1.25 V at
ss_cold, and above 1.0 V at ff_hot. ``holdo`` fell at 1.21, 1.28 and 1.19 V at those three corners,
so they pass by a margin of a few tens of millivolts only.

The fix we intend is a supply condition on the hold chain. ``hold`` and ``holdo`` must stay asserted,
and DOUT forced low, until the supply exceeds a threshold between about 1.3 V and 1.55 V at every
corner and crossing (ff at 1.62 V included). A threshold set by a sum of threshold voltages spreads by
about 2:1 between ss_cold and ff_hot, so it cannot meet that window. A PTAT drop from a copy of the
reference current in a poly resistor, added to an NMOS gate-source voltage, stays within the window on
paper, but it needs about 10 MOhm at 100 nA, roughly 80 more strips in the resistor row, and was not
built. The off-state pulse also needs DOUT's last stage to start low with every node at zero, for
example a capacitor from VDD on the input of DOUT's driver. Nothing of this has been simulated yet.

Decisions under mismatch
------------------------

The decision bench decodes the pattern in 30 fixed-seed mismatch samples from idle at ss_cold and from
the settled baseline at ff_hot. The record so far:

- Before the present comparator, 2 of 8 samples of the whole chain at ss_cold misread 4 bits (review of
  772375b).
- With the present comparator (CI run of 217a995) 28 of 30 samples from idle decoded with no error and
  two stopped on a resistor-expression overflow. The settled start gave no value.
- With the strip clamps in pw_bias and the settled start from the pattern's mean (``signoff sim`` of
  84a74e0's design, extracted pw_bias), every sample gives a value. From idle at ss_cold 29 of 30 decode
  with no error. Sample 17 misreads 6 bits: its amplifier offset puts ``bb`` 8.5 mV above ``vbase`` at
  rest (sigma 2.4 mV over the 30 samples), so after each mark ``bb`` settles within about 1 mV of the
  falling trip and DOUT falls 46 to 50 us after the carrier stops. From the settled baseline at ff_hot
  28 of 30 decode with no error. In samples 26 and 29 the marks peak 19 mV above ``vbase`` (amplifier
  offsets of -2.2 and -1.6 mV), below the rising trip with the comparator's own offset added, and no
  mark is read.

In the CI run of 84a74e0 a third sample from the settled baseline (sample 7 at ff_hot) gave no value,
because with both holds closed from time zero its operating point fell back to a transient one. The
holds now close 10 ns into the run at the operating point's own values, and all 30 samples give values.

Both failures come from the amplifier's offset at ``bb``, which the comparison against ``vthb`` keeps.

- With the comparator's input AC coupled (6 pF from ``bb`` to the pair's gate, which rests at ``vthb``)
  the amplifier's and the threshold follower's offsets leave the comparison. At code 010 all 30 samples
  from idle at ss_cold decoded (eyes 27.5 to 34.8 us), but 6 of 30 from the settled baseline at ff_hot
  read no mark (commit f7130be with the threshold resistor scaled for the coupling's 3 % loss). There a
  mark peaks about 20 mV above the rest while the rising trip is 17.1 mV, and in the failing samples the
  comparator's own offset (sigma 1.9 mV at ff_hot, 30 ``comp_offset`` samples) takes the rest. A hand
  run of sample 6 showed the pair balanced at 19.6 mV on its gate against a 17.1 mV threshold.
- With the faster detector and the nominal code 001 as well (commit f26584d), all 30 samples decode
  from idle at ss_cold (eyes 28.1 to 34.9 us) and all 30 from the settled baseline at ff_hot (eyes 32.9
  to 39.8 us), ``signoff sim ... decision --samples 30`` at each corner.

A fresh review of the coupling found that the pair's gate had n-wells on it, whose leakage to the
substrate the pfet model leaves out (35 fA at 70 C, enough to move the gate 12 to 24 mV through a
pseudo-resistor), and that a pseudo-resistor alone leaves the rest anywhere from millihertz to
microhertz. Every device on the gate now sits in a well tied to ``vthb``, and a biased rest device sets
the corner (60 ms at ff_hot, 290 ms at tt, from a 5 mV step in a hand run). Its bias branch first had a
20 um sink, with which the operating point failed at ss_cold in every ``th_sweep`` run. A sink of
8 um length converges (design review cases 26 to 28).

Time steps that moved the eye
-----------------------------

To save CI time the chain bench was first run with steps set by the truncation error instead of fixed
7 ns steps. At ss_cold that made ``bb`` drift 0.4 to 1.9 mV high after the marks against a run with
3.5 ns steps, and the eye from idle read 29.3 us (trtol of 2) or 29.7 us (Gear) against 30.9 us
(hand runs of the chain deck, extracted pw_bias, the other blocks from the schematic). Because ``bb``
creeps towards the falling trip at ss_cold, a fraction of a millivolt moves the fall by a microsecond.
The chain is back on fixed 7 ns steps, which stay within 0.3 mV of the 3.5 ns run (30.7 us). The trip
sweeps likewise went back to fixed 1 us steps after a 2 us step gave a numerical dip of ``vbase`` at
the sf crossing.
