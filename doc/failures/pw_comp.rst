pw_comp design failures
=======================

All figures below are schematic simulations in ngspice.

Hysteresis read from a fast ramp
--------------------------------

The first trip deck, a scratch deck outside the project (tt), swept bb at
12.5 µV/µs and reported 7.2 mV of hysteresis for a latch ratio B of 1.05,
about twice the value we expected. Close to the trip point the latch
regenerates very slowly, so it flips late on both edges and the delay shows
up as extra hysteresis. With the pair at 20/4 and B = 1.0375 the same bench
gave 5.8 mV at 12.5 µV/µs, 3.1 mV at 3.1 µV/µs, 2.2 mV at 1.3 µV/µs and
1.5 mV at 0.34 µV/µs (``slow.sp``, tt).

We slowed the bench ramp to about 1.3 µV/µs around the trip and sized B
against that ramp. The dynamic share that remains is about 0.5 mV at tt.
Note that a ratio this close to one gives little static hysteresis, because
the cross-coupled device is only a few thermal voltages out of triode when the
latch flips.

Hysteresis lost at low input common mode
----------------------------------------

A scratch trip deck at ff_hot (vthb near
0.37 V) gave 0.1 mV of hysteresis, against 2.1 mV at the nominal 0.46 V. The
wide pfet_01v8_lvt pair (20/4) needed only 0.19 V of gate drive, so ict sat
at 0.58 V, while the 4/20 diode loads held outa at 0.51 V. With 68 mV across
it the input device was in triode, and its output conductance used up the
small positive-feedback margin of the latch.

We changed the pair to 8/10 and the loads to 8/10 (later 11.3/14, at the same
W/L), which raises the common source and lowers the diode voltage. At the same
point the pair now keeps 0.25 V, and the hysteresis stays between 3.0 and
3.4 mV for inputs from 0.35 to 0.55 V at all four corners.

Mismatch runs without the simulator setup
-----------------------------------------

The first 30-sample mismatch run, a scratch script outside the project (tt_mm),
wrote its per-seed decks into ``mc/`` without a ``.spiceinit``, so ngspice ran
without the hsa compatibility mode and with its default thread count. It
reported a hysteresis sigma of 0.71 mV for the 8/10 loads. With the
``.spiceinit`` copied in, the same seeds gave 1.02 mV, and the mean minus three
sigma fell to 0.86 mV.

The script now copies ``.spiceinit`` into every run directory. We also
enlarged the loads to 11.3/14 with B = 1.035, which gives a sigma of 0.69 mV
and a mean minus three sigma of 1.25 mV. The cost is a delay of about 50 µs at
tt, against 28 µs with the smaller loads.

Comparator too slow in the receiver
-----------------------------------

The first comparator had 158 um2 latch loads with B = 1.035 and a 100 nA tail. In the receiver's
``chain`` bench at tt, DOUT rose 34 us after the carrier started and fell 57 us after it stopped, so
four bits were read wrong at the 37.5 us sampling instant. When DOUT is high the latch pulls the off
side to about 20 mV, and with only a few millivolts of overdrive the branch current that must lift it
again is a few nanoamperes into about 1 pF. The tail is now 400 nA and the loads are 4/5 and 4.24/5 um
(B = 1.06), which cuts the latch capacitance by a factor of eight. In a scratch deck with a chain-like
``bb`` (7 us decay from 53 mV), DOUT now falls 23 us after the decay starts at tt instead of 29 us.
With the smaller loads, 30 mismatch samples at tt (DC sweeps both ways, scratch deck) give 6.9 mV of
hysteresis with a sigma of 1.9 mV, so the mean less three sigma is 1.2 mV, and the rising-trip offset
sigma is 2.1 mV. The hysteresis is therefore larger than the 3 mV first planned.

Threshold steps kicked bb
-------------------------

At every TH edge ``bb`` jumped by about a quarter of the threshold step (up to 4.6 mV for the step from
code 111 to 010), through the input pair's gate capacitance, and ``vbase`` followed by up to 0.13 mV
(``trim_step`` bench, ff_hot). The 1 um by 1 um steering switches also put about 10 fC on ``vtop`` at each
edge. The steering switches are now 0.42 um by 0.35 um, and a 1 pF MIM across the threshold resistor
makes each step a 1.5 us exponential, slower than the amplifier's recovery. TH steps now move ``vbase``
by at most 0.059 mV at ff_hot.

Hysteresis margin depended on the sample set
--------------------------------------------

With 20 um2 latch loads the ``comp_hysteresis`` row read a mean less three sigma of 1.30 mV in one
``signoff run`` and -0.05 mV in the next, after devices added elsewhere in pw_comp changed the
mismatch draws. The 30 hysteresis values ran from 3.2 to 16.1 mV with a long upper tail, a sigma near
2.7 mV around a mean of 8.3 mV. The loads are now 5.66/7.07 and 6/7.07 um, twice the area at the same
ratio. The same bench gives a sigma of 1.92 mV and a mean less three sigma of 2.72 mV (``signoff sim
... comp_offset --samples 30``, tt). The larger latch nodes add about 4 us to DOUT's fall, which is now
34.0 us after the carrier stops at ss_cold, 3.5 us before the sampling instant (``chain`` bench,
ss_cold).

Latch loads near one collapsed the first stage
----------------------------------------------

The first cut of the new comparator had unit hysteresis from ``ihy`` and kept latch-like loads with
B = 0.85, a 16/10 pair and a second stage at a quarter of the diode current. Its trips were right
(``th_sweep``, all codes, tt, ss_cold and ff_hot) and 30 ``comp_offset`` samples at tt gave an offset
sigma of 1.31 mV with a mean of -0.06 mV. In the receiver it was still slow. The ``chain`` bench at
ss_cold (schematic) gave 4.5 us from the rising trip crossing to DOUT and 4.8 us for the falling one,
and an eye of 26.1 us. With B = 0.85 the first stage is linear only within about 5 mV of its trip. Any
larger input steers the whole tail to one side, the other side falls to about 0.1 V, and it has to
climb back on a few nanoamperes when the input returns.

We lowered B to 0.5, which keeps the first stage linear to about 25 mV of input, and doubled the
second stage's current to 67 nA per side. A scratch deck at ss_cold, with ``bb`` rising and decaying
through two 4 us poles, gave 1.5 us and 2.6 us instead of 4.2 us and 5.6 us. In the ``chain`` bench at ss_cold the comparator's delay
fell to 1.6 us (rising) and 2.4 us (falling), and the eye opened to 29.2 us.

A larger pair slowed bb
-----------------------

The 16/10 pair loads ``bb`` with about 0.47 pF of gate. The ``ota_loop`` bench at ss_cold gave a loop
unity-gain frequency of 37.0 kHz with it and 43.7 kHz with the old 8/10 pair, so ``bb`` decays more
slowly after a mark. The pair is now 12/10.

Systematic offset from the second stage
---------------------------------------

With B = 0.5 the first stage gains only about 1.6, so the second stage's own offset reaches the input.
The NOR that reads ``stage2`` tripped at 0.95 V while the mirror sat at 0.73 V (tt), and the NMOS and
PMOS of the second stage then needed unequal currents. The ``th_sweep`` bench at code 010 put the
rising trip 0.62 mV (tt), 0.57 mV (ss_cold) and 0.70 mV (ff_hot) below the printed threshold. The NOR's
stage2 PMOS became 0.42/3 um and its limited pull-down 6 x ``ico``, so the gate trips near the mirror's
level. The same bench then gave -0.04 mV (tt), -0.31 mV (ss_cold) and -0.05 mV (ff_hot). That input
device added about 10 fF to ``stage2``, and the ``chain`` bench at ss_cold gave an eye of 29.6 us with the
comparator's fall at 2.9 us. The final gate has the same current density at less area, a 0.42/1 um
input and 18 x ``ico``, which cut the fall by 0.5 us in a scratch deck at ss_cold.

Segmented threshold resistor
----------------------------

The hysteresis tap was first drawn as four equal res_xhigh_po segments. ngspice found a false
operating point at tt (``vtop`` - ``vthb`` of 1.5 V) and overflowed in the resistor's expression at
ss_cold (``th_sweep`` at code 010). Two pieces, three quarters and one quarter, give the right
operating point at every corner we ran. With nothing but the resistors on the tap, the transient at
ss_cold then stopped with a time step too small at the falling trip, where the steering switches
change over. A 0.1 pF MIM from the tap to ``vthb`` cured it.

Holdo edge on the ico line
--------------------------

With ``holdo`` on the NOR, the ``startup`` bench (tt, ss_cold and ff_hot) missed the bias_startup row.
The ``ico`` probe showed a spike of 5 % for less than a microsecond exactly when ``holdo`` fell, so the
settling time became the fall of ``holdo`` (69.2 us at tt). The edge reaches the limit node through the
NOR and couples into the 19 nA ``ico`` line through the limit device's gate. A 0.5 pF MIM from ``ico``
to VSS now takes that charge, and the same bench at tt gives 30.4 us.

Operating point with the tap at ff_hot
--------------------------------------

The ``chain`` bench at ff_hot with ``settled = 1``, where switches hold ``bb`` at the operating point,
failed because ngspice fell back to a transient operating point. The same deck converged directly
with the earlier comparator, and with the new one when the tap was removed, so the two res_xhigh_po
pieces were the cause. Guesses for the tap and ``vtop`` now stand beside the bias-line guesses in the
benches' pin file, and the deck converges directly (scratch operating-point run of the same deck).

Threshold resistor settled at kilovolts
---------------------------------------

At ff, 0 °C with high passives (``bias_supply`` of ``benches/crossings.toml``,
TEST high) the operating point converged with ``vtop`` at −32 kV and ``vthb``
at 3.1 V, and the transient stayed there. The res_xhigh_po body resistance
falls with the voltage across it and turns negative at hundreds of volts, and
nothing else bounds ``vtop`` or the tap from below, since the steering drains
only reverse-bias their junctions there. A design review saw the same family
under mismatch at tt and ss_hot (``vtop`` at −284 V).

Two minimum n+ junctions to VSS (D1, D2) now clamp ``vtop`` and the tap. The
operating point at that corner is correct (``vtop`` 15.6 mV above ``vthb`` at
code 010), and the code 000 falling trip at ff_hot moved by 6 uV.

Bias collapse read as a kick on bb
----------------------------------

Two trip sweeps of the CI run of 217a995 gave false trips. In ``comp_offset`` sample 29 at tt, ``bb``
rose to 241 mV above ``vbase`` just as DOUT fell. In ``th_sweep`` at ff_hot and code 110, ``bb`` fell
to 34 mV below ``vbase``, DOUT rose for a few hundred nanoseconds and never rose again at the real trip.
We first took both for charge from the comparator's switching reaching ``bb``.

With every node saved, both runs showed the same event in pw_bias (extracted), not in the comparator:

- Inside one time step (0.45 ns in sample 29, 1.4 ns at ff_hot) the internal nodes of the reference
  resistor jumped from below 0.1 V to hundreds of volts (358 V and 300 kV). There the res_xhigh_po
  body resistance of the kit model is negative, so the jump is a false root, not a circuit response.
- The supply current went from 2 uA to 14 mA (tt) and 0.2 mA (ff_hot), ``vbase`` fell by 455 mV and
  383 mV, and ``bb``, driven from ``vbase`` through 1 MOhm, lagged behind it.
- Each jump followed a long step (1 us, or 0.32 us in sample 29) taken while the NOR output was
  passing mid-rail, just before the output snapped. Newton fails on such a step and the step is cut,
  and the retry can start from a stray iterate.

Both decks now hold the time step to 0.5 us. That cleared sample 29 (trips at 15.82 and 13.06 mV),
but it only moves the hazard:

- ``th_sweep`` at ff_hot and code 110, now without ``.nodeset``, collapsed again at the same point
  (``vbase`` moved by 407 mV). A hand run of the same deck with a 0.2 us step is clean (34.85 and
  31.62 mV) and takes about four times as long.
- ``comp_offset`` samples 14 and 22 at tt, clean at 1 us, now fail. Sample 22 collapses (``vbase``
  moved by 364 mV) and sample 14 stops on ngspice's 'out of range for ^' in a poly resistor expression.

The posts of both sweeps now fail any run in which ``vbase`` moves by more than 1 mV, so a collapsed
bias gives no value instead of a false trip. The hazard was then cured in pw_bias, where junction
clamps now bound every inner node of the reference and stack resistors (pw_bias failure notes). With
the clamps both sweeps went back to fixed 1 us steps. Every sample and code gave its trips at the four
corners, and at the sf crossing a run with steps of up to 2 us showed a numerical dip of ``vbase`` that
fixed 1 us steps do not (run C of the crossings note).

The comparator's own kick is small. When DOUT switches, the hysteresis unit moves between ``vtop`` and
the tap, ``vtop`` steps by about 3 mV with the threshold resistor's time constant, the common source
follows, and ``bb`` follows the common source through the pair's gate capacitance (the pair's well is
tied to the common source). In sample 29 ``bb`` moved by -0.27 mV at the rising trip and +0.66 mV at
the falling one. Both oppose the decision but stay far below the hysteresis, so we left the comparator
as it was. The sweeps now print this departure of ``bb`` from its drive as ``kick_mv``, and our rows
``comp_kick`` and ``th_kick`` hold it to 1.5 mV, half the hysteresis.

The ``.nodeset`` guesses for the bias lines were removed from both decks. No run of either deck
reported a transient operating point without them (``th_sweep`` at every code and corner,
``comp_offset`` at tt with 30 samples).

Rest device without bias
------------------------

The first rest pair was PMOS, M47 (0.42/20 um) with its source on ``vthb`` as a 1:3800 copy of the
diode M48 (40/0.5 um), which an ``ico`` sink (M49) pulled from ``vthb``. Its source-gate voltage can be
no more than ``vthb`` itself, 0.43 to 0.50 V, against a threshold of 0.91 to 1.06 V. At the operating
point at tt ``rest`` sat at 0.28 mV, M49 was in triode with 84 pA instead of about 10 nA, and M47
carried 4e-20 A. M48's current ran from 0.012 nA (ss_cold) to 0.93 nA (ff_hot), so the rest resistance
was about a teraohm at tt and the gate floated wherever ``vthb`` was low (scratch operating point of the
``noise`` deck, all four corners, commit b62850e). The 60 to 610 ms decays we had quoted from scratch
runs did not come from M47.

We made the pair NMOS with its body on ``vthb``. M47 (1/20 um) holds the gate, and the M48 diode
(100/0.5 um) is fed from VDD by a 4:1 mirror of unit PMOS (1/8 um), whose reference is sunk by eight
units of the ``ico`` diode in series. ``rest`` then sits 0.09 to 0.24 V above ``vthb``, and the mirror
output keeps 0.88 V or more. The same operating point at commit 81e2b13 gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - M48 current (nA)
     - Sink current (nA)
     - M47 resistance (GOhm)
   * - tt
     - 0.853
     - 3.39
     - 19.1
   * - ss_cold
     - 0.670
     - 2.68
     - 22.7
   * - ss_hot
     - 0.836
     - 3.36
     - 26.8
   * - ff_hot
     - 1.141
     - 4.54
     - 15.9

The added supply current is 4.2 nA at tt and 5.7 nA at ff_hot. M47 and M48 need a p-well in deep
n-well when the comparator is drawn, and it is not drawn yet. Two model hazards shaped the sizes. The
nfet has no bin longer than 20 um, and a 0.42 um wide nfet of 20 um returned NaN at zero V_DS at ss, so
M47 is 1 um wide. The current ratio of M48 to M47 is 615 to 757 over the corners, far from the W/L ratio
of 4000, so the rows hold the simulated current and resistance, not the geometry.

Note that the NMOS rest device restores the gate quickly from below ``vthb`` but from above only at its
saturated current of about 1 pA. In a scratch deck with C4 and the rest pair alone, ``bb`` held 0.4 V low
for 2 ms left the gate 0.27 V (tt) and 0.26 V (ff_hot) above ``vthb``, which takes about 1 s to decay.
That belongs to the overload recovery still open in design review case 28.

Slow falls through the falling trip pulsed DOUT
-----------------------------------------------

When ``bb`` fell slowly through the falling trip, DOUT fell, rose again 0.4 to 1 us later and fell
again, sometimes twice. The ``falling_trip`` bench takes ``bb`` down through the trip by a current into
``vdet``, so the amplifier drives it as in the receiver. Run on the comparator of commit b3d41a4
(``signoff sim`` with the bench of commit 30d0dbc, pw_bias extracted, the other blocks as schematics),
it gave these DOUT edges from DOUT high:

.. list-table::
   :header-rows: 1

   * - Rate at ``bb``
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 20.8 to 21.3 uV/us
     - 3
     - 3
     - 3
     - 1
   * - 0.31 to 0.43 uV/us
     - 5
     - 5
     - 5
     - 3

When DOUT falls, the hysteresis unit moves from the tap to ``vtop``, but its step reaches ``vtop`` only
through C1 and the threshold resistor, with a 1.5 us time constant. The edge itself moves the other
way at once. M40's gate draws charge from ``vtop``, the ``ihy`` line has to charge from the tap's level
to ``vtop``'s, and the first stage's swing lifts ``coupled``. In a scratch copy of the bench that also
wrote ``vtop``, the gap from ``coupled`` up to ``vtop`` shrank by 0.15 to 0.24 mV within 2 us of the fall
at the four corners. At 0.3 uV/us the input moves by well under a microvolt in that time, so the
comparator flipped back.

We tried three ways to step ``vtop`` the right way at the edge itself, each with the ``falling_trip``
bench at the four corners and the ``th_sweep`` bench (``signoff sim``, pw_bias extracted):

- A minimum MIM (C7, 1 by 1 um, 2.6 fF) from ``onb`` to ``vtop`` with the 1 pF C1. It left one fall at
  every corner, but its 3.4 mV step reached ``bb`` through the pair's gate capacitance. ``th_kick``
  read 1.94 to 2.40 mV against 1.5, and the hysteresis read at the DOUT edges fell to 1.11 to 1.78 mV
  against the 2 mV of ``th_hysteresis`` (every code and corner).
- C7 with C1 raised to 3 pF (commit e9ed0d8), a step of about 1.4 mV. It met every row that we ran, but
  the harder-held ``vtop`` raised the first stage's pole in the model bench from 371 to 459 kHz at tt.
  With trips read before the kick (see below) the model's Rice rate at TH 001 rose from 1.83 to 3.11
  false wakes an hour at tt and from 8.17 to 11.4 at ss_cold. That rate belongs to the listed miss on
  decisions against noise, so this attempt was left out.
- An nfet_01v8 of 0.42/0.5 um (M66) with its gate on ``onb`` and its drain and source on ``vtop``, with
  the 1 pF C1, which we kept (commit f6f8d0d). Its gate charge steps ``vtop`` by 1.07 mV at tt, 0.61 mV
  at ss_cold and ss_hot and 1.51 mV at ff_hot, where the comparator without it moved ``vtop`` by -0.10 to
  -0.13 mV across the edge. In a scratch copy of the bench that also wrote ``vtop``, the gap from
  ``coupled`` up to ``vtop`` no longer shrinks after a fall and grows by 1.6 to 2.1 mV within 1 us.

With M66 the bench of commit 30d0dbc gives one fall and no rise at every corner, at 20.8 to 21.4 uV/us
and at 0.31 to 0.43 uV/us. ``th_sweep`` at every code and corner gives a hysteresis of 2.44 to 2.98 mV
(2.77 to 3.31 before) and ``th_kick`` of 0.59 to 1.30 mV (0.45 to 0.72 before). Both read the input at
the DOUT edge, where the kick that reaches ``bb`` is already in. Thirty mismatch samples of
``comp_offset`` at tt give an offset sigma of 1.71 mV, ``comp_kick`` of at most 0.92 mV (0.71 before) and
a hysteresis of 2.24 mV as mean less three sigma. These runs are ``signoff sim`` of commit f6f8d0d.

The model bench read its trips on ``bb`` at the DOUT edge too. With M66 that gave a rising trip of
11.36 mV at tt instead of 12.21 and a hysteresis of 2.19 mV instead of 3.16, and 24 false wakes an hour.
It now fits ``bb``'s approach from 3 to 0.5 us before each edge. Read that way, the comparator gives
the same trips with and without M66 (12.21 and 3.16 mV at tt), and Rice's rate at TH 001 is 1.84, 8.21,
0.058 and 0.14 an hour (tt, ss_cold, ss_hot, ff_hot) against 1.83, 8.17, 0.057 and 0.34 without it.

Outside the rows, the falling-trip bench of commit f6f8d0d gave one fall and no rise in both runs at
the 16 crossings of ``benches/crossings.toml`` and at codes 000, 010 and 111 at tt, ss_cold and ff_hot.
At code 111 the droop from a 35 mV trip takes the slow run to 0.46 to 0.92 uV/us, and at ff_hot the post
refused that run for its rate, so its edges were counted from the record with the same edge finder.
In 8 fixed-seed mismatch samples at each corner, 31 of the 32 gave one fall in both runs. Sample 2 at
ss_cold gave 3 edges in the slow run. There ``stage2`` sat at the NOR's trip, ``on`` lingered near the
next inverter's trip, and ``onb`` rose only to 1.15 V before it fell back, so M66's step came partly and
went back with it. That is the output stage of the next section, not the threshold.

Pulses at a rising trip from the output stage
---------------------------------------------

In the CI run of commit 5d8843f (C7 with the 3 pF C1) ``decision_mismatch_settled`` missed with 2 bit
errors in sample 26 at ff_hot: DOUT rose, fell 0.08 us later and rose again at a rising trip. The NOR
had left ``on`` near the next inverter's trip while ``stage2`` moved slowly, and the fall of ``onb``
pulled ``on`` back by about 60 mV through the inverter's gate-drain capacitance, with the 1.356 MHz
carrier's ripple of about 2 mV on ``bb`` beside it. The same sample, rerun with C7's plates joined and
the 1 pF C1, which keeps every mismatch draw, gave 2 bit errors at another mark, so the fault is older
than C7. Adding a device changes the draws, and the fixed-seed set had not hit this part before.

A 1 by 1 um MIM from DOUT back to ``on`` (C8) removed the pulse in that sample (a rerun that keeps every
draw), but its kick is only transient. ``on`` relaxes back to its driven level, which still sits at the
inverter's trip, and at ff_hot and ss_hot ``th_sweep`` then showed
pulse pairs at the edges (hysteresis read as -0.002 mV at code 100) and ``comp_offset`` a hysteresis
of -1.66 mV as mean less three sigma. C8 was left out, and the output stage later got hysteresis of
its own (next section).

Slow falls at ss_cold: the output stage's own hysteresis
--------------------------------------------------------

The ``falling_trip`` bench of commit 30d0dbc took steps of up to 0.5 us, checked against 0.2 us at tt
only. With steps of at most 0.1 us in its slow run (commit 1d43d15) the comparator of f6f8d0d gave 3
DOUT edges at ss_cold and one at tt, ss_hot and ff_hot: DOUT fell, rose again 0.48 us later and fell
once more 1.7 us after the first fall. ``stage2`` moves at the pace of the input near the NOR's trip,
so ``on`` crossed the next inverter's trip just as slowly, ``onb`` rose part way and fell back, and
M66's step came in part and went back with it. The coarse steps had smoothed that partial swing away.
It is the same cause as the pulses at a rising trip above.

Three cuts, each run with the ``falling_trip`` bench at the four corners (``signoff sim``, pw_bias
extracted, the other blocks schematics):

- A current-limited inverter from ``onb`` back to ``on``: a PMOS switch under a 0.42/8 PMOS with its
  gate on the second stage's mirror (``mir``, about 14 nA) and an NMOS switch over a 1/8 NMOS on
  ``ico``. Each edge of the PMOS pair's middle node reached ``mir`` through the source device's gate,
  ``mir`` rose by about 8 mV, ``stage2`` fell by about 35 mV and the NOR pulled ``on`` back. The ramp
  run gave 9 edges at tt, and the slow run never fell at tt, ss_hot and ff_hot. Left out.
- A switch on ``onb`` that adds 9 x ``ico`` (M67 and M68) to the NOR's 18 x ``ico`` limit while
  ``on`` is low (commit 4edfd40). Both runs gave one fall at the four corners, and ``th_sweep`` and
  ``comp_offset`` met their rows. In 8 fixed-seed mismatch samples at each corner, sample 1 at ss_cold
  still gave 3 edges in the slow run. There M13, not the limit, set the pull-down at the NOR's trip
  (``limit`` at 4 mV, ``stage2`` at 0.62 V), so more limit changed nothing.
- The same switch over its own copy of M13 (M69 on ``stage2``) and M68, so the pull-down is stronger
  while ``on`` is low whichever device sets it (commit 831c63f), which we kept. Sample 1 of 4edfd40,
  rerun by hand with M69 written last in the netlist so that no other device's draw moves, gives one
  fall. With it both runs give one fall and no rise at the four corners and in each of 8 fixed-seed
  mismatch samples at every corner, a new set of draws (bb at 20.8 to 21.4 and 0.30 to 0.47 uV/us).

``th_sweep`` had integrated with the trapezoidal rule. Since the edges now snap in nanoseconds, it
rang in the extracted reference resistor of pw_bias at tt, code 000 (strip nodes at 5 V for one step,
``vbase`` moved by 23.5 mV, and the post refused the run), and Gear at the default tolerance stepped
over a rising edge at ff_hot, code 010, and gave DOUT a false 0.2 us pulse, which read as a hysteresis
of 0.14 mV. Both runs are clean with 0.05 us steps, or 0.25 us steps for the first. The bench now
uses Gear with a truncation-error tolerance of 1, which puts that edge within 5 ns of the 0.05 us run
at the cost of 4 % more points.

The model bench's Rice rate at ff_hot read 0.23 false wakes an hour on 4edfd40 (0.21 in the CI run of
831c63f) against 0.14 on the comparator before. That is not the output stage. The operating point
leaves ``coupled`` within a few nanovolts of ``vthb``, set by gigaohm devices, and in the four hand
runs of the model's amplifier deck at ff_hot where we printed it, its sign went with one of two
small-signal states of the receiver: the amplifier's low-pass corner reads 46.9 or 49.4 kHz, the noise at the
comparator 2.09 or 2.14 mV and the comparator's pole 377 or 384 kHz. The old comparator with M47's
drain and source written the other way round, the same circuit, gives 49.4 kHz and 0.35 false wakes
an hour (a hand run of the model bench at ff_hot on the netlist of 1d43d15), and with a 1 TOhm
resistor from ``limit`` to VSS it gives 46.9 kHz and 0.15. Either way the rate is no worse with the
output stage's hysteresis than without it. At tt, ss_cold and ss_hot both comparators give the same
state, and the CI run of 831c63f gives 1.33, 6.89 and 0.044 false wakes an hour against 1.84, 8.21 and
0.058 before, because the rising trip that the model reads sits 0.06 to 0.10 mV higher.

