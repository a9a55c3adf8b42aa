PlesioWake datasheet
====================

PlesioWake is an always-on 13.56 MHz on-off-keyed wake-up receiver in SKY130. A square-law envelope
detector turns the carrier at RFIN into a small rise of ``vdet`` above a replica baseline ``vbase``. A
capacitive-feedback amplifier gains the difference by 30 dB onto ``bb`` and removes its DC with a
high-pass corner of a few hertz. A comparator with hysteresis, whose input is AC coupled to ``bb`` and
rests at a second copy of the baseline, trips a trimmed threshold above that rest and drives DOUT. A beta-multiplier reference feeds every block through
wide-swing cascode mirrors whose cascode gates come from separate bias stacks. A unity-gain buffer copies
``bb`` to TESTOUT when TEST is high, so gain and threshold can be trimmed without RF.

Every figure in this datasheet comes from simulation in ngspice with junction areas and estimated wire
loads between blocks, pw_bias as its extracted layout (capacitance only) and the other blocks as
schematics, unless a figure says otherwise. Each figure names the bench and the run that made it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - RFIN
     - analog in
     - carrier from the antenna tank, MIM-coupled on chip; the benches drive it through 1 kOhm
   * - DOUT
     - digital out
     - high while a carrier is present; up to 0.1 pF of logic
   * - TH[2:0]
     - digital in
     - threshold code, nominal 001
   * - GAIN[1:0]
     - digital in
     - gain code, nominal 10
   * - TEST
     - digital in
     - high powers the test buffer and drives ``bb`` onto TESTOUT
   * - TESTOUT
     - analog out
     - buffered ``bb`` into up to 20 pF, high impedance with TEST low

Trim and test pins are static levels. Codes are binary weighted.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - Corners simulated
     - tt (1.80 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 70 C), ff_hot (1.98 V, 70 C)
   * - RFIN source
     - 1 kOhm, 13.56 MHz, on-off keyed with 1 us edges
   * - Data rate
     - 20 kb/s, DC-balanced patterns

Electrical characteristics
--------------------------

The values below come from the CI run of commit 76c4eaa (``bash .ci/run`` on a clean clone, which runs
``signoff run signoff/plesiowake.toml``). pw_bias is extracted and the other blocks are schematics.
Ranges span the four corners unless a corner is named. The delays and swings were read from the
``chain`` waveforms of the earlier run 2a42975, and the input coupling from scratch runs of the
``comp_offset`` deck on commit f0ffc9b; the benches behind them have not changed their circuits since.
The power-up change came later. Its rows below name the runs of d70afbd, and the CI run of 0b320a9,
after it, met every row with the figures that the README's results table gives. The comparator's
trips, hysteresis and slow falls come from ``signoff sim`` runs of commit 831c63f.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Value
     - Bench
   * - Supply current
     - TEST low, no carrier
     - 2.65 uA at tt; 2.06 (ss_cold), 2.58 (ss_hot), 3.62 (ff_hot)
     - chain
   * - Sensitivity
     - 0xCA71 at 20 kb/s, TH 001, GAIN 10
     - 20 mV peak decoded with no bit error at all four corners; 10 mV peak with TH 000 also, without
       noise only (with the model's noise record it fails at tt, ss_hot and ff_hot)
     - chain
   * - Baseband swing at 20 mV peak
     - bb - vbase at the end of a three-bit mark
     - 44.7 mV (tt), 50.3 (ss_cold), 41.4 (ss_hot), 37.5 (ff_hot)
     - chain waveforms
   * - DOUT delay
     - 20 mV peak, from the carrier edge, from idle
     - rise 4.2 to 5.6 us, fall 8.3 us (ff_hot) to 17.2 us (ss_cold)
     - chain waveforms
   * - Eye from idle
     - window of sampling instants that reads all 16 bits
     - 32.3 us (ss_cold) to 41.1 us (ff_hot)
     - chain
   * - Eye from the settled baseline
     - 1.356 MHz carrier
     - 34.4 us (ss_hot) to 38.3 us (tt)
     - decision
   * - Baseband noise
     - 1 to 20 kHz, referred to the detector, ss_hot
     - 38.5 uV rms
     - noise (.noise estimate)
   * - Amplifier gain
     - 5 kHz, GAIN 10
     - 30.20 to 30.24 dB
     - ota_loop
   * - Amplifier high-pass corner
     - GAIN 10
     - 1.0 to 2.5 Hz
     - ota_loop
   * - Amplifier phase margin
     - loop gain with real loads
     - 101.4 to 103.6 deg
     - ota_loop
   * - bb - vbase
     - no carrier, operating point
     - 0.012 to 0.059 mV
     - chain
   * - Rising trip at the comparator input
     - TH 001, above the input's rest, 40 uV/us ramp, tt
     - 11.26 mV without mismatch; offset sigma 1.71 mV over 30 samples (commit 831c63f)
     - th_sweep; comp_offset, 30 samples
   * - Falling trip at the comparator input
     - TH 001, tt
     - 8.69 mV without mismatch; mean less three sigma 3.54 mV over 30 samples (commit 831c63f)
     - th_sweep; comp_offset, 30 samples
   * - Hysteresis
     - TH 001, tt
     - 2.57 mV; 2.15 to 2.99 mV as mean less and plus three sigma (commit 831c63f)
     - th_sweep; comp_offset, 30 samples
   * - DOUT edges on a slow fall
     - ``bb`` driven down through the falling trip by the amplifier at 20.8 to 21.4 and 0.30 to 0.47 uV/us
     - one fall and no rise at every corner and in 32 mismatch samples (commit 831c63f)
     - falling_trip
   * - Input coupling
     - share of the swing at ``bb`` that reaches the comparator's gate
     - about 0.97; rest corner 1.1 Hz (ss_hot) to 2.1 Hz (ff_hot)
     - noise operating point (scratch AC run)
   * - Bias current over supply
     - 1.62 to 1.98 V against 1.8 V
     - 0.10 to 0.21 % (ff_hot)
     - bias_supply
   * - Bias start-up
     - 10 us ramp from zero, within 2 %
     - 34.0 to 45.0 us (ss_hot, commit d70afbd)
     - startup
   * - hold and holdo release
     - 10 us ramp from zero, each falls once
     - hold 33.9 to 44.8 us, holdo 68.4 to 98.1 us (commit d70afbd)
     - startup
   * - Detector gates after power-up
     - distance from the operating point, at the ``hold`` fall and 205 us after the ramp starts
     - -2.12 to -0.12 mV and -1.99 to 0.24 mV, ss_cold largest (commit d70afbd)
     - startup
   * - Decode after power-up
     - 0xCA71 at 20 mV, first bit 200 us after a 10 us ramp from zero
     - 0 bit errors, eye 33.2 to 39.3 us (commit d70afbd)
     - startup
   * - bb - vbase after power-up
     - 130 to 150 us after the ramp starts
     - -0.93 to -0.06 mV (commit d70afbd)
     - startup
   * - vbase movement on trim steps
     - every TH and GAIN code, no carrier
     - 0.046 to 0.089 mV, no DOUT edge
     - trim_step
   * - Test buffer gain error
     - TEST high, 20 pF, 100 mV peak to peak at 10 kHz
     - 0.008 to 0.061 %
     - buffer_gain
   * - Test buffer phase margin
     - 20 pF
     - 55.7 to 64.3 deg
     - buffer_loop

Typical operation
-----------------

.. image:: chain_tt.png

The plot is the ``chain`` bench at tt (``make demo``, commit 105485b, pw_bias extracted and the other
blocks as schematics). After 200 us with no carrier the pattern 0xCA71 arrives at 20 kb/s and 20 mV peak.
In this run ``bb`` rises 44.7 mV above ``vbase`` during the three-bit mark, and DOUT rises 4.2 to 4.3 us
after the carrier starts and falls 12.0 to 12.3 us after it stops (from the middle of each 1 us edge), as
in run 2a42975. Most of the fall is the decay of ``bb`` towards the falling trip. The slowest fall, 16.9
to 17.2 us at ss_cold, leaves an eye of 32.3 us. The detector's signal and replica followers run at
200 nA each, which sets how fast ``vdet`` returns after a mark, and its threshold follower at 100 nA.

Amplifier
---------

.. image:: amplifier_gain.png

The plot is the ``ota_loop`` bench at the four corners (``make doc/amplifier_gain.png``, commit 105485b,
pw_bias extracted and the other blocks as schematics). The upper pair shows the closed-loop gain from
``vdet`` to ``bb``, both against ``vbase``, at GAIN 10. It is 30.20 dB (ss_cold, ss_hot) to 30.24 dB
(ff_hot) at 5 kHz, where the phase is -6 to -9 deg. The high-pass corner (dots) lies at 1.01 Hz (ss_cold)
to 2.51 Hz (ff_hot), and the gain is 3 dB down again at about 35 to 50 kHz. The lower pair is the loop
gain from the Tian probe at ``bb``, which crosses unity at 35.7 to 51.4 kHz with a phase margin of
101.4 deg (ff_hot) to 103.6 deg.

Noise
-----

.. image:: noise_ss_hot.png

The plot is the ``noise`` bench at ss_hot (``make doc/noise_ss_hot.png``, commit 105485b, pw_bias
extracted and the other blocks as schematics), a ``.noise`` run at the operating point with no carrier.
The upper curve is the noise density of ``bb`` - ``vbase``, 1.16 mV rms over the shaded band from 1 to
20 kHz. Divided by the gain from ``vdet`` to ``bb`` it gives the lower curve, referred to the detector
output, which falls from 0.40 uV/rtHz at 1 kHz to 0.26 uV/rtHz at 20 kHz and comes to 38.5 uV rms over
the band. The poly resistors' thermal noise is missing from both curves (see Limitations).

Power-up
--------

.. image:: startup_tt.png

pw_bias starts its reference with two kick detectors. While ``hold`` is high, the detector's start-up
buffer drives its three gate nodes to ``igen`` through low-threshold switches (pfet_01v8_lvt), which keep
about 0.4 V of overdrive at 1.62 V. The hold delay stays reset while the kick detectors are active, while a
replica of the amplifier's P cascode stack does not yet carry its current, and while ``busy``, the
detector's release check, is high. The release check charges a replica gate from the same path, through
a switch of four times the resistance onto a quarter of the capacitance, and an unequal pair compares it
with ``igen``. ``busy`` falls once the replica is within about 47 mV, and the delay then runs in full. A 20 fF MIM from each delay's second inverter back to its node kicks the node on past the trip, so
``hold`` and ``holdo`` each fall exactly once.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``busy`` falls (us)
     - ``hold`` falls (us)
     - ``holdo`` falls (us)
     - Gates from op at ``hold`` fall (mV)
     - Gates, ``vbase`` from op at 205 us (mV)
     - Pattern from 210 us: bit errors, eye (us)
   * - tt
     - 12.4
     - 36.1
     - 76.7
     - -0.71
     - -0.46, -0.38
     - 0, 36.9
   * - ss_cold
     - 15.3
     - 34.0
     - 70.5
     - -2.12
     - -1.99, -1.64
     - 0, 33.2
   * - ss_hot
     - 15.9
     - 44.8
     - 98.1
     - -0.32
     - -0.13, -0.10
     - 0, 35.7
   * - ff_hot
     - 10.9
     - 33.9
     - 68.4
     - -0.12
     - 0.24, 0.18
     - 0, 39.3

The table is from the ``startup`` bench, one corner at a time on commit d70afbd (pw_bias extracted, the
other blocks as schematics), with times from the start of a 10 us supply ramp from zero. The gate figure
is the largest distance of the three gates from the operating point that the same deck computes first,
and the pattern is 0xCA71 at 20 mV on the decision bench's 1.356 MHz carrier. ``busy`` falls before the
other resets release at these corners, so it does not set the release time there. With the four switches
made standard-threshold in a scratch copy of the deck at sf, 1.62 V, 0 C (the failure notes of the
detector), ``busy`` held the delay until 33 us and the gates were within 0.3 mV when ``hold`` fell. The
start-up and the decode after it at the crossings of supply, temperature and mixed processes are in the
crossings note.

Both hold delays stay reset until the replica of the amplifier's P cascode stack carries its current, so
on a slow supply ramp they run only once the amplifier can regulate: on a 1 ms ramp ``holdo`` falls at
1.18 to 1.29 V of supply over the four corners (commit 9b9d377, the receiver failure notes). MIMs from
VDD start ``o1``, ``holdo`` and the output's ``onb`` high when every node starts at zero, so DOUT stays
low in all three starts of the bench at every corner until the pattern: the 10 us ramp, the reference
held off at full supply, and the 1 ms ramp. ``holdo`` falls slowly, so the release does not kick the
comparator's DAC units.

The plot is the ``startup`` bench at tt, its 10 us ramp and the pattern after it (``make
doc/startup_tt.png``, commit 50f6b87, with the latching PMOS that CHF and COF later replaced, pw_bias
extracted and the other blocks as schematics). Every bias
current is within 2 % from 35.4 us, ``hold`` falls once at 35.2 us and ``holdo`` once at 74.9 us, and
DOUT stays low until the pattern. The detector's gates are 0.86 mV from their operating point when
``hold`` falls, and ``gs`` then carries the carrier through its coupling capacitor. The pattern decodes
with no bit error and a 36.8 us eye. During the marks the probes of the DAC units read 5 to 40 % off
their settled currents and ``ihy`` steps at each DOUT edge as its unit is steered. The probe reading
includes the current into each line's wiring capacitance, and the cause of the DAC units' excursion
with the carrier on was not looked into.

Trim and test
-------------

The threshold is set by TH as a DAC current into a poly resistor above ``vthb``. At the comparator's
input the rising trip is (code + 2) x 4 mV and the falling trip (code + 1.25) x 4 mV above its rest at
27 C, 12 and 9 mV at the nominal code 001. Every code is measured (see Comparator).
Stepping TH and GAIN through every code with no carrier gives no DOUT edge at any corner, and ``vbase``
moves by at most 0.089 mV (``trim_step`` bench, ff_hot, run 2a42975). In CI 772375b most of it was a
kick of about 3 us at each GAIN edge. By design a TH step settles with the 1.5 us time constant of the
threshold resistor and its 1 pF MIM.

With TEST high the buffer copies ``bb`` to TESTOUT into 20 pF. TEST should change only with no carrier.
A TEST edge then gives no DOUT edge at any corner, and none at TH code 000 at tt either, so DOUT stays
valid. The buffer's two mirror outputs in pw_bias switch on and off with TEST, which kicks the shared
P cascode line, so every P bias current spikes for a few nanoseconds and stays a few percent off for
a few microseconds. The table gives the ranges over the four corners from the ``test_step`` bench
(run 2a42975).

.. list-table::
   :header-rows: 1

   * - Figure
     - TEST rising
     - TEST falling
   * - Largest move of ``bb``
     - 6.4 to 9.3 mV, a spike under 0.3 us
     - -3.8 to -6.1 mV
   * - ``bb`` back within 1 mV
     - 1.1 to 2.3 us
     - 0.45 to 1.06 us
   * - Largest bias current move
     - +779 to +2084 % (DAC units, a few ns)
     - +117 to +221 %
   * - Every bias current back within 2 %
     - 5.0 to 6.1 us
     - 4.5 to 6.2 us

The largest carrier that still decodes is not measured. Recovery from overload is not met: after a
0.3 V peak carrier for 300 us ``bb`` stays at the amplifier's low rail for more than 5 ms (design review
case 28).

Comparator
----------

``bb`` reaches pw_comp's input pair through a 6 pF MIM (C4). The pair's gate, ``coupled``, rests at
``vthb`` through a rest device, so the amplifier's offset at ``bb`` (sigma 2.2 mV over 30 samples at
ss_cold) and the threshold follower's offset against ``vbase`` leave the comparison. Every device on
``coupled`` sits in a well tied to ``vthb``, so no junction on the gate is reverse biased. The PMOS
devices (M42 to M44) share an n-well, and the rest device M47 and its diode M48 are NMOS in a p-well on
``vthb``, which needs a deep n-well when the comparator is drawn (it is not drawn yet). M47 (1/20 um) is a
subthreshold copy of the M48 diode (100/0.5 um). M48 takes ``ico`` / 28 from VDD through a stack of eight
``ico`` units in series (M51 to M58) and a 4:1 PMOS mirror (M50, M49), so ``rest`` sits 0.09 to 0.24 V
above ``vthb`` and the mirror keeps at least 0.88 V across its output (ss_cold). A PMOS rest pair with
its source on ``vthb`` cannot conduct, because ``vthb`` (0.43 to 0.50 V) is below a PMOS threshold.

The rest figures below come from the ``noise`` bench's operating point (rows ``rest_bias`` and
``rest_resistance``, commit 81e2b13, pw_bias extracted, pw_comp as a schematic). The resistance is
M47's own, 1/g_ds at zero V_DS. The corner is that of the whole gate node, from a scratch AC run of the
same operating point, and includes the simulator's gmin across the junctions on the gate.

.. list-table::
   :header-rows: 1

   * - Corner
     - M48 current (nA)
     - M47 resistance (GOhm)
     - Input corner (Hz)
   * - tt
     - 0.853
     - 19.1
     - 1.46
   * - ss_cold
     - 0.670
     - 22.7
     - 1.12
   * - ss_hot
     - 0.836
     - 26.8
     - 1.08
   * - ff_hot
     - 1.141
     - 15.9
     - 2.09

With a time constant of 76 ms or more, a run of marks loses less than 1 % of its height on the gate, and
a diode-connected pseudo-resistor pair (M42, M43) restores large steps. Note that an NMOS rest device
restores the gate quickly from below ``vthb`` but from above only at its saturated current of about 1 pA.
In a scratch deck (C4 and the rest pair alone, tt) ``bb`` held 0.4 V low for 2 ms left the gate 0.27 V
above ``vthb``, which takes about 1 s to decay. The hold shorts the gate to ``vthb`` through M44 at
power-up, driven by a slow inverter (M45, M46 and the 0.1 pF C6). The pair's gate takes about 3 % of the
swing, so the threshold resistor is 3 % smaller than the trips alone would need.

pw_comp compares ``coupled`` with ``vtop``, which sits above ``vthb`` by a DAC current through a poly
resistor. ``vthb`` is the detector's third follower, a copy of ``vbase`` that takes every DAC current, so
a code change moves no gate line. The threshold resistor is res_xhigh_po of 1.24 MOhm in two series
pieces, R1 (three quarters) from ``vtop`` to a tap and R2 (one quarter) from the tap to ``vthb``. A
1 pF MIM (C1) across the whole resistor slows code steps.

The DAC units come from pw_bias as series-pair mirror outputs, each about 3.1 nA at tt, so one unit
gives U = I_unit x R, about 4 mV. The base unit ``id0`` always flows into ``vtop``, and ``id1``, ``id2``
and ``id4`` (1, 2 and 4 units) flow into ``vtop`` when their TH bit is high and into ``vthb`` when it is
low. The hysteresis unit ``ihy`` is steered by the comparator's own output. It flows into ``vtop``
while DOUT is low and into the tap while DOUT is high, so with code n the trips are:

- rising trip, ``coupled`` - ``vthb`` = (n + 2) U, 12 mV at the nominal code 001;
- falling trip, ``coupled`` - ``vthb`` = (n + 1.25) U, 9 mV at code 001;
- hysteresis, 0.75 U, about 3 mV at every code.

Because the hysteresis is a unit current into a resistor, it matches like a DAC step and tracks the
threshold over process and temperature. The unit's step reaches ``vtop`` only through C1 and the
resistor, over about 1.5 us, while the steering edges and the first stage's swing move ``vtop`` and the
input about 0.2 mV the wrong way at once. M66, a small nfet with its gate on ``onb`` and its drain and
source on ``vtop``, therefore kicks ``vtop`` by its gate charge at each DOUT edge, up as DOUT falls and
down as it rises, so the threshold moves away from the input from the instant of the trip. The step is
0.61 mV at ss_cold and ss_hot, 1.07 mV at tt and 1.51 mV at ff_hot (``falling_trip`` bench, commit
f6f8d0d), and the pair's gate capacitance carries part of it onto ``bb`` (``th_kick``). The falling trip stays 1.25 U above the rest even at code 000.
The steering switches see only the small voltage of the resistor, and the tap carries a 0.1 pF MIM to
``vthb``, which damps the edges of the steering switches (without it the transient stalled at ss_cold).

The comparator itself is a pfet_01v8_lvt pair with its well tied to its common source, fed by the
400 nA ``ict`` tail, into diode loads with cross-coupled loads of ratio B = 0.5. A differential-to-
single-ended second stage (NMOS copies of the loads into a PMOS mirror) drives ``stage2``, which a NOR
gate with ``holdo`` and two inverters turn into DOUT. A 4 by 4 um MIM (C5) from VDD starts ``onb`` high
when every node starts at zero. The NOR holds DOUT low while ``holdo`` is high,
from the first microseconds of the supply ramp until the amplifier is released. Its pull-down from
``stage2`` is limited to 18 x ``ico`` through a mirror, while the pull-down from ``holdo`` is direct
because ``ico`` is not yet flowing early in the ramp. A 0.5 pF MIM on the ``ico`` line absorbs the charge
that the ``holdo`` edge couples into it.

The NOR has hysteresis of its own. While ``on`` is low, M67, a switch on ``onb``, joins a second
pull-down branch to M13 and M15: M69, a copy of M13 on ``stage2``, over M68, 9 x ``ico``. Whichever of
M13 or the limit sets the pull-down where the NOR trips, it is stronger while ``on`` is low, so
``stage2`` must fall further to lift ``on`` than it must rise to pull it down again. Once ``on`` passes
the next inverter's trip, the branch completes the edge, so ``onb`` swings from rail to rail and M66's
whole step lands, however slowly ``stage2`` moves.
The branch carries current only while ``stage2`` is between the rails, so it costs nothing at rest.

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Reason
   * - M1, M2 input pair
     - 12/10
     - 120 um2 for an offset sigma under 2 mV; a 16/10 pair lowered the amplifier's loop bandwidth from 43.7 to 37.0 kHz at ss_cold
   * - M3, M4 diode loads
     - 8/8
     - 64 um2, so the loads add less offset than the pair
   * - M5, M6 cross-coupled loads
     - 4/8
     - B = 0.5 doubles the first stage's gain and keeps it linear to about 25 mV of input, so neither side collapses
   * - M7, M8 second stage
     - 4/8
     - half of a diode, 67 nA each, which sets how fast ``stage2`` slews
   * - M9, M10 mirror
     - 2/8
     - regular PMOS for low leakage, narrow to keep ``stage2`` light
   * - M12 NOR input
     - 0.42/1
     - at 18 x ``ico`` the gate trips near the mirror's own level, so the second stage adds almost no systematic offset
   * - M15 limit
     - 18/8
     - 18 x ``ico``, flows only while ``stage2`` is between the rails
   * - M69, M67, M68 output hysteresis
     - 0.42/0.5, 0.42/0.5, 9/8
     - a second M13 and 9 x ``ico`` in units of the ``ico`` diode, switched in by ``onb`` while ``on`` is low
   * - steering switches
     - 0.42/0.35
     - least charge per edge on ``vtop``
   * - M66 threshold kick
     - 0.42/0.5 nfet
     - 0.6 to 1.5 mV on ``vtop`` at each DOUT edge; a least MIM (2.6 fF) gave 3.4 mV, which reached ``bb``
   * - C4 input coupling
     - 54/54 MIM
     - 6 pF, so the pair's gate takes about 3 % of the swing
   * - M47 rest device
     - 1/20 nfet
     - about 1 pA, 16 to 27 GOhm at zero V_DS; the longest nfet bin, and 0.42 um wide gives NaN at zero V_DS at ss
   * - M48 rest diode
     - 100/0.5 nfet
     - 615 to 757 times M47 over the corners, far from the W/L ratio of 4000; 0.67 to 1.14 nA
   * - M49, M50 rest mirror
     - 1/8 pfet, one and four units
     - 4:1 from unit devices, at least 0.88 V across M49
   * - M51 to M58 rest sink
     - 1/8 nfet, eight in series
     - units of the ``ico`` diode M16, ``ico`` / 7 in every corner, 3.4 nA at tt
   * - M42, M43 pseudo-resistor
     - 0.42/4
     - fast restore after large steps, wells on ``vthb``

The trips in the table below are ``coupled`` - ``vthb`` in mV, read at the comparator's own input at
the DOUT edge. They come from the ``th_sweep`` bench (pw_bias, pw_det and pw_comp, ``bb`` driven through
1 MOhm and ramped at 40 uV/us to 20 mV plus 5 mV a code above the rest and back), one run per code at
each corner, on commit 831c63f (``signoff sim``, Gear integration) with no mismatch. The falling trip
stays at least 4.10 mV above the rest at every code and corner, and the hysteresis lies between 2.41 and
3.05 mV. At the edge part of M66's step has already reached the input through the pair. The model
bench, which reads ``bb`` before each edge, gives a hysteresis of 3.30 mV at tt. The swing at ``bb`` reaches
the input with a factor of about 0.97, so the trips referred to ``bb`` are about 3 % higher.

.. list-table::
   :header-rows: 1

   * - TH
     - Rising, tt
     - Falling, tt
     - Rising, ss_cold
     - Falling, ss_cold
     - Rising, ss_hot
     - Falling, ss_hot
     - Rising, ff_hot
     - Falling, ff_hot
   * - 000
     - 7.4
     - 4.8
     - 6.7
     - 4.1
     - 8.2
     - 5.2
     - 8.1
     - 5.7
   * - 001
     - 11.3
     - 8.7
     - 10.3
     - 7.7
     - 12.5
     - 9.5
     - 12.4
     - 10.0
   * - 010
     - 15.1
     - 12.5
     - 13.9
     - 11.3
     - 16.8
     - 13.8
     - 16.7
     - 14.2
   * - 011
     - 19.0
     - 16.4
     - 17.5
     - 14.8
     - 21.1
     - 18.1
     - 21.0
     - 18.5
   * - 100
     - 22.8
     - 20.3
     - 21.0
     - 18.4
     - 25.4
     - 22.3
     - 25.3
     - 22.8
   * - 101
     - 26.7
     - 24.1
     - 24.6
     - 22.0
     - 29.7
     - 26.6
     - 29.6
     - 27.1
   * - 110
     - 30.6
     - 28.0
     - 28.2
     - 25.6
     - 33.9
     - 30.9
     - 33.9
     - 31.4
   * - 111
     - 34.5
     - 31.9
     - 31.8
     - 29.2
     - 38.3
     - 35.2
     - 38.2
     - 35.7

.. image:: trips.png

The plot is drawn from the same ``th_sweep`` runs as the table (commit 831c63f; ``make doc/trips.png``
runs the bench again and draws it). One code moves both trips by 3.59 mV at ss_cold, 3.87 mV at tt and
4.29 to 4.30 mV at ss_hot and ff_hot, and the falling trip at code 000 is 4.10 mV (ss_cold) to 5.68 mV
(ff_hot) above the rest.

Under mismatch (``comp_offset`` bench, code 001, 30 fixed-seed samples at tt, CI run of commit 831c63f)
the offset at the comparator's input has a sigma of 1.71 mV (-4.2 to +3.7 mV), and the falling trip,
mean less three sigma, stays 3.54 mV above the rest. The largest departure of ``bb`` from its drive as
the comparator switches is 1.08 mV in those samples and 0.57 to 1.36 mV at every code and corner
without mismatch (``th_sweep``). At ff_hot, on the coupled input of commit f7130be at code 010, the sigma was 1.90 mV.

A comparator with hysteresis must give one output edge for each crossing, however slowly its input
moves. The ``falling_trip`` bench drives ``bb`` through the amplifier from a current into ``vdet``, lifts
it above the rising trip and takes it down through the falling trip once at about 21 uV/us and once at
0.30 to 0.47 uV/us, which is how a fading carrier or the high-pass droop of a steady one moves it; the
slow run takes steps of at most 0.1 us. DOUT falls once and never rises again at every corner, and in
each of 8 fixed-seed mismatch samples at every corner, 32 in all (commit 831c63f).

In the decision bench at ss_cold (20 mV peak, commit f7130be at code 010, no mismatch)
DOUT follows a crossing of the rising trip by about 1.8 us and a crossing of the falling trip by about
1.9 us.

We chose B = 0.5 rather than a ratio close to one. With B = 0.85 the first stage is linear only within
about 5 mV of its trip, the far side collapses to about 0.1 V, and the recovery took 4.5 us at ss_cold in
the receiver (see the design failure notes).

The comparator draws more than the 200 nA first planned for it: the ``ict`` tail (478 nA at tt), the second
stage and ``ico`` come to 657 nA at tt and 888 nA at ff_hot (a review's operating point on the schematic).
The receiver's total stays under the specification's 4 uA, and the tail is set in pw_bias.

Behavioural model
-----------------

``plesiowake/model.py`` is a model of the receiver in Python that runs on the carrier's envelope. Its
equations are:

- detector: ``vdet`` - ``vbase`` = U_T ln I0(kappa A / U_T) for a carrier of peak amplitude A at RFIN,
  the weak-inversion follower law, which is the square law slope x A^2 with slope = kappa^2 / (4 U_T) for
  small A, followed by the detector's output: a fast pole, and a slow pole that carries a share of the
  rise, both fitted to the detector's step record;
- amplifier: ``bb`` - ``vbase`` is the mid-band gain times ``vdet`` - ``vbase``, with one high-pass and
  one low-pass pole;
- comparator: DOUT rises where ``bb`` - ``vbase`` exceeds the rising trip and falls where it drops below
  the falling trip, each edge after its own delay;
- noise: the density at the comparator's first stage (``outa`` - ``outb``) from ``.noise``, referred to
  the detector's output, shaped by the amplifier's response and the first stage's pole into a seeded
  Gaussian record that adds at ``bb``. It is a ``.noise`` estimate.

The ``model`` bench fits every parameter at each corner from block runs in the same CI run, with pw_bias
extracted and the other blocks as schematics: the detector inside the receiver in steps of 10, 20 and
30 mV on 13.56 MHz, the amplifier's response and both noise densities by ``.ac`` and ``.noise`` of the receiver,
and the comparator's trips (TH 001) and delays from a ramp and a 45 mV step on ``bb`` through 1 MOhm.
Each trip is fitted to ``bb``'s approach from 3 to 0.5 us before the DOUT edge, so that the comparator's
own kick on ``bb`` as it switches is left out. It then runs a 20 mV steady carrier through the whole receiver at 13.56 MHz and compares ``bb`` 50 to 60 us
after the carrier starts with the model's. The table comes from ``signoff sim signoff/plesiowake.toml
model`` at the four corners in the CI run of commit 831c63f.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Detector rise at 20 mV (mV)
     - 1.341
     - 1.502
     - 1.240
     - 1.129
   * - Detector law fit at 10, 20, 30 mV, worst (%)
     - 0.84
     - 0.89
     - 0.74
     - 0.85
   * - Detector fast pole, slow pole (kHz)
     - 234, 38.8
     - 196, 35.3
     - 201, 34.3
     - 285, 45.4
   * - Share of the slow pole (%)
     - 38
     - 42
     - 41
     - 33
   * - Detector small-signal pole, ``.ac`` (kHz)
     - 157
     - 123
     - 128
     - 207
   * - Amplifier gain at 5 kHz (dB)
     - 30.23
     - 30.20
     - 30.20
     - 30.24
   * - High-pass corner (Hz)
     - 1.18
     - 1.01
     - 1.89
     - 2.52
   * - Low-pass corner (kHz)
     - 41.9
     - 33.7
     - 35.9
     - 49.4
   * - Comparator first-stage pole (kHz)
     - 372
     - 352
     - 336
     - 384
   * - Rising trip, referred to ``bb`` (mV)
     - 12.31
     - 10.96
     - 13.43
     - 13.96
   * - Hysteresis (mV)
     - 3.30
     - 3.05
     - 3.62
     - 3.68
   * - Delay after the rising and falling trip (us)
     - 0.90, 1.73
     - 0.96, 2.01
     - 0.95, 1.80
     - 0.85, 1.51
   * - Noise at the comparator, referred to ``bb``, 1 Hz to 1 MHz (mV rms)
     - 1.97
     - 1.84
     - 1.99
     - 2.14
   * - ``bb`` at 20 mV, transistors and model (mV)
     - 44.23, 43.54
     - 49.89, 48.55
     - 41.11, 40.12
     - 37.08, 36.70
   * - Model error on ``bb`` (%)
     - 1.55
     - 2.69
     - 2.42
     - 1.03
   * - Model eye from idle, no noise (us)
     - 39.2
     - 35.5
     - 38.4
     - 42.1

.. image:: model_tt.png

The plot is the model bench at tt on commit 2a0fd43 (``make doc/model_tt.png``, the same figures as on
6170bae): ``bb`` of the whole
receiver (schematic, pw_bias extracted) and of the model fitted in the same run, for a 20 mV carrier
that starts at 5 us. The shaded band is where the two are compared.

The specification's ``model_agreement`` row (at most 10 %) is met at every corner. The model lies 1 to
3 % below the transistors, because the detector's rise is still creeping when each level of the step
record is read (see the model's failure notes). The detector's response is not one pole: its small-
signal pole from ``.ac`` is 123 to 207 kHz, but a third to two fifths of the rise follows a pole near
40 kHz, and with one pole the model's DOUT fell 3.3 us before the transistors' at tt. The model decodes 0xCA71 at
20 mV with no bit error at every corner, with and without its noise record (seed 1), as the chain bench
does on the transistors. Its eye from idle is 35.6 us (ss_cold) to 42.0 us (ff_hot), still wider than the
transistors' 32.3 to 41.1 us (run 2a42975). At tt the model's DOUT rises 0.8 us before the chain bench's
and falls 1.8 us before it (``chain`` at tt on 105485b against the model of 6170bae): ``bb`` decays
with a time constant of about 6 us on the transistors and about 4 us in the model once the carrier
stops, which the rising steps of the detector's record do not show.

The model knows nothing of the amplifier's output range unless it is given one, and it has no state
for the pseudo-resistors, so it does not show the overload that holds ``bb`` at the low rail. Its
noise record comes from the no-carrier operating point.

By Rice's formula with the model's noise and rising trip, the nominal code gives 1.3 false wakes an
hour at tt, 6.9 at ss_cold, 0.044 at ss_hot and 0.21 at ff_hot (model bench, CI run of commit 831c63f).
That is above one an hour at tt and ss_cold, where the trip clears the noise at the comparator by only
6.2 and 6.0 sigma. At ff_hot the operating point leaves the comparator's input within nanovolts of
``vthb``, and the sign of that difference picks one of two small-signal states: the same circuit
written with one rest device's drain and source exchanged can move the low-pass corner between 46.9
and 49.4 kHz and the rate by a factor of about 2.4 (comparator failure notes). The rates lean on
the top of the ``.noise`` sweep: 36 to 45 % of the frequency-weighted power lies between 500 kHz and
1 MHz, and a sweep cut at 500 kHz would give Rice frequencies of 73 to 89 kHz instead of 97 to 110 kHz
(long-record note). No row of the specification holds false wakes yet.

Long records
------------

Records too long for CI run on the model with ``make records``, which fits the model at each corner,
measures the trips and delays of every TH code on the transistors and then runs the records. The
results, the commands and the failures are in the long-record note (``doc/records.rst``). The figures
below come from ``make -j4 records`` on commit 419afac: the model unless a transistor run is named
(schematic, pw_bias extracted).

.. image:: sensitivity.png

With the noise record on, in 20 fixed seeds of the chain's pattern, the nominal TH 001 decodes with no
error from 12.5 mV (tt, ss_cold) and 15 mV (ss_hot, ff_hot) up to 30 mV. TH 000 gains 2.5 mV at ss_hot
and ff_hot and loses at tt (15 mV) and ss_cold (27.5 mV, set by one seed at 25 mV), because its rising
trip lies so close to the noise that DOUT also pulses on noise. With noise the model misses the 10 mV
stretch case at TH 000 at tt, ss_hot and ff_hot (17, 44 and 252 bit errors in 20 patterns) and meets it
at ss_cold.

.. image:: false_wakes.png

Without carrier, 315 s of the model's noise record at each corner give DOUT rises at TH 000 at 0.75 to
0.80 of the rate that Rice's formula gives (94,000 to 177,000 an hour at tt and ss_cold). At TH 001
Rice's formula gives 3.9 (tt), 15 (ss_cold), 0.14 (ss_hot) and 0.89 (ff_hot) false wakes an hour; the
record saw 1 and 2 rises at tt and ss_cold, too few to check the rate. TH 010 brings every corner below
1e-4 an hour.

.. image:: baseline_settling.png

Repeated back to back from power-up, the pattern moves ``bb``'s baseline down by its mean, 18.3 mV
(ff_hot) to 24.2 mV (ss_cold), within 1 mV by 0.5 s. The decision bench's settled start computes the
same shift within 0.06 mV at every corner. Without noise every bit of 3000 patterns decodes. With noise
the settled marks at ff_hot clear the rising trip by only about 5 mV, and 5 bits are misread with 224
extra DOUT edges; ss_hot shows 2 extra edges. No row holds decoding with noise from the settled
baseline yet (``signoff/pending``).

.. image:: detector_transfer.png

The detector's transfer on the transistors at tt (25 us holds at each level) follows the square law
within 5 % up to 50 mV and is 15 % under it at 100 mV, and far under it above. The
model's law bends at the same place and is 7 to 21 % under the transistors from 100 to 500 mV and 6 %
over at 1 V. The points below 5 mV had not settled within their holds.

After a 1 V carrier of 1 ms at tt on the 1.356 MHz carrier, the transistors hold ``bb`` at the
amplifier's low rail (-446 mV) when the 20 mV pattern starts 1 ms later, and all 8 marks are lost. The
model, given the same output range, leaves ``bb`` at -126 mV, recovers within 2 mV after 561 ms, and
also loses all 8 marks. Neither the circuit nor the model handles overload yet (``signoff/pending``).

Decisions under mismatch
------------------------

The ``decision`` bench runs the whole receiver, pw_bias extracted, from the operating point of each of
30 fixed-seed mismatch samples: from idle at ss_cold, and from the settled baseline at ff_hot. Without
mismatch it also gives the settled-baseline rows at every corner. To fit these runs into CI its carrier
is 1.356 MHz instead of 13.56 MHz, with fixed 100 ns steps. The detector's gate divider and its 40 kHz
output pole do not depend on the carrier frequency, and the ripple left on ``vdet`` stays far below
n U_T. At tt from the settled baseline the decision bench gave an eye of 34.0 us and the 13.56 MHz
chain bench 34.1 us (``signoff sim``, commit ba3d910, extracted pw_bias, the other blocks from the
schematic).

The settled baseline is the state that a repeated pattern reaches, where the high-pass has removed the
pattern's mean. The bench holds ``bb`` at its own operating point less that mean and the amplifier's
summing node at its own operating point, and releases both at 1 us. The mean is composed from a pre-run
of the pattern's first run of marks: 21.4 mV at tt and 20.0 mV at ss_hot (run 2a42975).

In run 2a42975 all 30 samples decode with no bit error from idle at ss_cold and all 30 from the settled
baseline at ff_hot. The eye under mismatch is narrower than without it: 24.9 to 35.8 us from idle at
ss_cold and 30.6 to 40.0 us from the settled baseline at ff_hot, so the 37.5 us sampling instant keeps
its place in every sample, but the eye rows hold only without mismatch. Before the coupled input and the
faster detector, one sample from idle and two from the settled baseline failed (receiver failure
notes).

Limitations
-----------

- The kit's res_xhigh_po model loses its temperature coefficient in ngspice. A scratch deck gave
  634.1 kOhm at 0, 27 and 70 C for the reference resistor's size. The drift of the reference current
  and of the threshold with the resistor's temperature is therefore not simulated.
- The kit's poly resistors make almost no thermal noise in ngspice ``.noise``. A scratch deck at tt gave
  1.9 nV/rtHz for a 634 kOhm res_xhigh_po against 103 nV/rtHz for 4kTR. The reference resistor's noise
  is therefore missing from the noise figure. A first-order estimate moves every sink together by about 0.02 %
  rms in the 1 to 20 kHz band, about 9 uV at each follower, and it cancels between ``vdet`` and
  ``vbase`` to within their matching.
- Transient runs carry no device noise. The noise figure is a ``.noise`` estimate at the operating
  point.
- The stretch goal of decoding at 10 mV peak with TH 000 was missed with the earlier comparator (8 bit
  errors at every corner, CI 772375b). With the present comparator it decodes with no error and no
  idle toggle at all four corners (run 2a42975) in noiseless transients. With the model's noise record
  it fails at tt, ss_hot and ff_hot, and at TH 000 Rice's formula gives 94,000 to 177,000 false rises
  an hour (Long records).
- Overload is not handled. After a 0.3 V peak carrier for 300 us at ff_hot ``bb`` stays at the
  amplifier's low rail for more than 5 ms (design review case 28). The NMOS rest pair of the coupled
  comparator input restores it quickly from below ``vthb`` but from above only at about 1 pA, so ``bb``
  held 0.4 V low for 2 ms leaves the gate 0.27 V above ``vthb`` for about 1 s, with DOUT high (scratch
  deck at tt, design review case 32).
- The n-well leakage of the devices on the coupled gate is not in the pfet model. Those wells sit on
  ``vthb``; a 35 fA source put on the gate itself moved it by 0.42 mV at ff_hot (design review case 26).
- No row covers the falling trip against noise on ``bb`` yet. The falling trip is at least 4.09 mV
  above the rest at every code without mismatch (``th_sweep``).
