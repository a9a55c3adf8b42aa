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
  other blocks from the schematic). Code 010 was not rerun at ss_hot with these followers. With
  followers of twice the width it gave 24.3 us, because the larger current costs 9 to 16 % of the
  swing. The nominal code is now 001. With the coupled comparator input as well, run 2a42975 (``signoff
  run``) gives an eye of 34.5 us at ss_hot and 38.3 us at tt from the settled baseline, and the row is
  met.

The limit that remains is the trade between the two starts. A lower rising trip shortens the climb of a
mark from the settled baseline, and a lower falling trip lengthens the fall after a mark from idle, so
only more bandwidth widens both eyes at once.

DOUT pulses during power-up
---------------------------

Before this fix ``powerup_dout_high`` read 1 at tt and ss_cold and 2 at ss_hot and ff_hot in the
``startup`` bench with the extracted pw_bias and the strip clamps (``signoff sim ... startup``, one
corner at a time, the other blocks from the schematic). The pulses were of three kinds.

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

The crossings of 0cbd0f4 (``signoff sim benches/crossings.toml startup --samples 0``, one corner at a
time) pulsed in the off start at five of the six that we ran (all but sf_typ), in the 10 us ramp at
ff_low_hot and fs_typ, and in the 1 ms ramp at ff_low_hot, sf_typ and fs_typ, where ``holdo`` fell at
0.97, 1.15 and 1.11 V.

Where the amplifier may be released
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran scratch copies of the 1 ms ramp with ``hold`` and ``holdo`` tied to VDD (extracted pw_bias, the
other blocks from the schematic) and took the supply above which ``bb - vbase`` stays within 1 mV and
``iota``, ``iocp`` and ``irep`` stay within 5 % of their final values. This release point is 1.20 V
at tt, 1.28 V at ss_cold, 1.15 V at ss_hot and 1.06 V at ff_hot, and 1.06 to 1.33 V over the six
crossings. Near it the amplifier's P cascode stack (M16 and M17, two 1/8 devices in series on 25 nA)
takes 0.98 to 1.08 V of source-gate voltage and leaves the ``iocp`` output of pw_bias too little room.
The other branches of the amplifier need less.

The same decks compared candidate detectors. A single PMOS diode at the density of the amplifier's
mirror, carrying an N copy and compared with half of it, switched at 0.96 V at ff_hot, 0.1 V before
the release point, because in weak inversion the copy keeps its current until its drain is within a
few U_T of the rail. A replica of the M16/M17 stack at three times its density switched within 0.04 V
of the release point at every corner and crossing.

Design
~~~~~~

The hold delays now wait for a supply check in pw_bias, and the off state is made safe by MIMs from
VDD.

- A replica of the M16/M17 stack, six 1/16 PMOS in series as a diode, carries a cascoded copy of the N
  line (12 nA, as MQN). A copy of the replica pulls ``ready`` up against half that current (MAL). The
  inverted ``readyb`` resets the first delay capacitor (MHG, beside MHR and MHQ), and ``hold``, which
  stays high while that capacitor is held, resets the second.
- The twelve long gates of the replica and its copy hold about 1.6 pF, which a fast ramp lifts towards
  VDD. The P kick pulls that node low (MAK), and the replica then settles from below on its own
  current.
- MIMs from VDD to ``o1`` (4.5 um square) and ``holdo`` (7 um square) in pw_bias and to ``onb`` (4 um
  square, pw_comp's output stage) start those nodes at about 0.7, 0.7 and 0.9 of VDD when every node
  starts at zero (scratch copy of the off start at tt, 16094d1), and keep ``holdo`` up while the
  inverters cannot drive.

The replica and its copy take two new P rows and the N devices of the check one new N row, between the
reference centroid and the N mirror row. The logic rows are left as they were, so that the patch of the
start-up fault still applies. The longer ``charge`` trunk carries 63 fF of wiring against 45 fF
before, so CH went from 5.7 to 4.7 um. The cell grows from 87,316 to 96,224 um2, and ``signoff run
signoff/pw_bias.toml`` ends in SIGNOFF PASS (DRC, LVS, extraction, ``core_supply`` and the layout
fault).

The check adds 23 nA at tt. ``signoff sim signoff/plesiowake.toml chain --corner tt`` on 9b9d377 gave
``idd_ua`` 2.4434 against 2.4203 at 0cbd0f4, and both decoded with no bit error and no idle toggle, a
36.1 us eye and a 12.5 us margin (38.2 us and 12.5 us at 10 mV and code 000).

Attempts
~~~~~~~~

Figures are from ``signoff sim ... startup``, one corner at a time, extracted pw_bias, the other blocks
from the schematic.

1. Replica at the amplifier's own density (two 1/16 in series) against 0.8 of the copy (MAL 5/12),
   with the three MIMs and the check's devices in the logic rows. ``powerup_dout_high`` read 0 at tt and
   ff_hot, but ``hold`` fell at 78.2 and 61.7 us and ``settle_us`` read 78.6 and 62.0 us. The copy beat
   MAL by about 1 nA, so ``ready`` rose over 50 us.
2. Six 1/16 in series against half the copy (MAL 5/20), in two new P rows. ``hold`` fell at 81.3 us at
   tt and 64.7 us at ff_hot. In a scratch copy of the tt deck the ramp had lifted the replica node to
   1.43 V at 10 us, and its 12 nA took until 60 us to pull the gates down.
3. As 2, with the kick pulling the replica node low (MAK) and a reset on each delay capacitor.
   ``powerup_dout_high`` read 0 at the four corners and the eight crossings, and ``settle_us`` 31.5 to
   41.8 us at the four corners (16094d1). This changed the logic rows, and the patch of the start-up
   fault in ``signoff/plesiowake.toml`` no longer applied.
4. The check's devices moved to rows of their own and the second delay's reset dropped. ``hold`` fell
   at 46.4 us at ss_hot and 37.3 us at tt, because of the longer ``charge`` trunk. CH at 4.7 um brought
   them back to 41.6 and 33.8 us. This is the present design (9b9d377).
5. Eight 1/16 in series in the replica and its copy, to release later in the slow ramp at the cold
   corners. ``holdo`` fell at 1.32 V in the 1 ms ramp at ss_cold and ss_passive_low_cold against 1.29
   and 1.30 V, but ``settle_us`` at ss_hot read 54.7 us, because ``ready`` rises late at 1.62 V there.
   We kept six.

Results
~~~~~~~

``signoff sim signoff/plesiowake.toml startup --corner C`` for the four corners and ``signoff sim
benches/crossings.toml startup --corner C --samples 0`` for the crossings, one corner at a time, on
9b9d377 (extracted pw_bias, the other blocks from the schematic). DOUT peaks are the highest DOUT in
each start, against half the final supply. The release is where ``holdo`` falls in the 1 ms ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - powerup_dout_high
     - DOUT peak, 10 us / off / 1 ms (mV)
     - Release in 1 ms ramp (V)
     - hold_fall_us
     - settle_us
     - powerup_bb_mv
   * - tt
     - 0
     - 4 / 11 / 2
     - 1.25
     - 33.8
     - 34.2
     - 0.11
   * - ss_cold
     - 0
     - 4 / 11 / 3
     - 1.29
     - 28.9
     - 37.7
     - 0.22
   * - ss_hot
     - 0
     - 3 / 13 / 2
     - 1.21
     - 41.6
     - 41.9
     - 0.05
   * - ff_hot
     - 0
     - 3 / 13 / 1
     - 1.18
     - 32.2
     - 32.6
     - -0.07
   * - ff_low_hot
     - 0
     - 3 / 12 / 1
     - 1.16
     - 30.6
     - 30.8
     - -0.38
   * - ss_high_cold
     - 0
     - 4 / 12 / 3
     - 1.31
     - 32.7
     - 35.7
     - 0.29
   * - sf_typ
     - 0
     - 3 / 12 / 2
     - 1.30
     - 34.4
     - 34.9
     - 1.75
   * - fs_typ
     - 0
     - 4 / 11 / 2
     - 1.20
     - 33.5
     - 33.8
     - -0.27
   * - ff_passive_high_cold
     - 0
     - 4 / 11 / 2
     - 1.30
     - 40.8
     - 41.4
     - 0.06
   * - ss_passive_low_cold
     - 0
     - 4 / 11 / 3
     - 1.30
     - 24.0
     - 30.8
     - 0.24
   * - ss_passive_low_hot
     - 0
     - 3 / 13 / 2
     - 1.22
     - 32.8
     - 32.9
     - 0.09
   * - ff_passive_high_hot
     - 0
     - 3 / 13 / 1
     - 1.19
     - 41.0
     - 41.4
     - -0.17

After the release in the 1 ms ramp the largest ``bb - vbase`` is 1.0 to 4.0 mV over these corners,
against 327 mV at ff_hot before. In scratch copies of the 1 ms start on 9b9d377, ``ready`` rises at
1.17 V at tt, 1.22 V at ss_cold, 1.25 V at ss_passive_low_cold and 1.12 V at ff_hot, and ``holdo``
falls 0.05 to 0.08 V later. Against the release point this leaves 0.05 V at tt, 0.12 V at ff_hot and
0.01 V at ss_cold, and at ss_passive_low_cold ``holdo`` falls 0.03 V before it. The release point
counts the bias currents, which still overshoot there, and ``bb - vbase`` stays within 1.4 mV after
the release at both cold ss corners, so we left it at that. A later release there would need a longer
delay in the slow ramp only, not a denser replica (attempt 5).

``settle_us`` at ff_passive_high_cold read 95.6 us before this change, because the fall of ``holdo``
moved a bias output out of its band, and now reads 41.4 us. We have not traced why.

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
pseudo-resistor), and that a pseudo-resistor alone leaves the corner of the rest anywhere from 33 mHz at
70 C down to microhertz at ss_cold. Every device on the gate now sits in a well tied to ``vthb``, and a biased rest device sets
the corner (a 5 mV step on ``bb`` decays on the gate with 60 ms at ff_hot, 290 ms at tt and 610 ms at
ss_cold, hand runs of the ``comp_offset`` deck at commit f0ffc9b). Its bias branch first had a
20 um sink, with which the operating point failed at ss_cold in every ``th_sweep`` run. A sink of
8 um length converges (design review cases 26, 27 and 30). With these changes run 2a42975 (``signoff
run``) decodes all 30 samples from idle at ss_cold (eyes 24.9 to 35.8 us) and all 30 from the settled
baseline at ff_hot (eyes 30.6 to 40.0 us).

Hold edges kicked the DAC units
-------------------------------

With the comparator's input coupled, the first full ``signoff run`` (commit 2a42975) missed
``bias_startup`` at every corner (64 to 93 us). The last currents to settle were DAC units (``id2``,
``ihy``), and each left its 2 % band only at the fall of ``holdo``. The new hold switch on the coupled
gate was driven by a fast inverter, and ``holdo`` itself fell in a few nanoseconds, so the edges coupled
into ``vtop`` and the units' drains carried displacement current through the probes (at ff_hot the units
dipped by up to 3.1 % for about 30 ns). The switch's inverter now has 8 um devices and a 0.1 pF MIM, and
the last NMOS of the ``holdo`` chain in pw_bias is 8 um long. ``bias_startup`` reads 32.8 to 42.1 us
(``signoff sim ... startup`` at each corner, commit fffb0fb).

The rest device's sink was first drawn 34 um long, which no bin of the kit's nfet_01v8 model covers,
so ngspice stopped with no model. It was cut to 20 um and then to 8 um (see Decisions under mismatch).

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
With the coupled comparator input, 1 us steps gave a one-step dip of 60 mV in ``vbase`` at tt, code
001, as the comparator switched, which 0.25 us steps do not show (hand run of the ``th_sweep`` deck).
The sweeps now run on fixed 0.5 us steps, with ramps of 20 and 40 uV/us to keep their CI time.
