PlesioWake datasheet
====================

PlesioWake is an always-on 13.56 MHz on-off-keyed wake-up receiver in SKY130. A square-law envelope
detector turns the carrier at RFIN into a small rise of ``vdet`` above a replica baseline ``vbase``. A
capacitive-feedback amplifier gains the difference by 30 dB onto ``bb`` and removes its DC with a
high-pass corner of a few hertz. A comparator with hysteresis compares ``bb`` with a second copy of the
baseline plus a trimmed threshold and drives DOUT. A beta-multiplier reference feeds every block through
wide-swing cascode mirrors whose cascode gates come from separate bias stacks. A unity-gain buffer copies
``bb`` to TESTOUT when TEST is high, so gain and threshold can be trimmed without RF.

Every figure in this datasheet comes from schematic simulation in ngspice with junction areas and
estimated wire loads, made before pw_bias was drawn. The benches now simulate pw_bias as its extracted
layout (capacitance only), and its figures are in the pw_bias layout note. Each figure names the bench
and the run that made it.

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
     - threshold code, nominal 010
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

Every value below comes from the run of ``signoff run signoff/plesiowake.toml`` inside ``.ci/run`` on a
clean clone of commit f58b104 (2026-12-25), with pw_bias extracted and the other blocks as schematics.
Ranges span the four corners unless a corner is named. The delays and swings were read from that run's
``chain`` waveforms, the trip statistics from its 30 ``comp_offset`` samples at tt, and the hold
release times from its ``startup`` records.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Value
     - Bench
   * - Supply current
     - TEST low, no carrier
     - 2.42 uA at tt; 1.88 (ss_cold), 2.36 (ss_hot), 3.31 (ff_hot)
     - chain
   * - Sensitivity
     - 0xCA71 at 20 kb/s, TH 010, GAIN 10
     - 20 mV peak decoded with no bit error at all four corners; 10 mV peak with TH 000 also
     - chain
   * - Baseband swing at 20 mV peak
     - bb - vbase at the end of a three-bit mark
     - 48.9 mV (tt), 54.6 (ss_cold), 45.0 (ss_hot), 41.6 (ff_hot)
     - chain waveforms
   * - DOUT delay
     - 20 mV peak, from the carrier edge, from idle
     - rise 5.7 to 7.8 us, fall 8.9 us (ff_hot) to 18.7 us (ss_cold)
     - chain waveforms
   * - Eye from idle
     - window of sampling instants that reads all 16 bits
     - 30.7 us (ss_cold) to 40.4 us (ff_hot)
     - chain
   * - Eye from the settled baseline
     - 1.356 MHz carrier
     - 26.4 us (ss_hot) to 33.7 us (tt)
     - decision
   * - Baseband noise
     - 1 to 20 kHz, referred to the detector, ss_hot
     - 42.4 uV rms
     - noise (.noise estimate)
   * - Amplifier gain
     - 5 kHz, GAIN 10
     - 30.20 to 30.25 dB
     - ota_loop
   * - Amplifier high-pass corner
     - GAIN 10
     - 1.0 to 2.5 Hz
     - ota_loop
   * - Amplifier phase margin
     - loop gain with real loads
     - 105.4 to 106.2 deg
     - ota_loop
   * - bb - vbase
     - no carrier, operating point
     - -0.002 to 0.054 mV
     - chain
   * - Threshold (vtop - vthb)
     - TH 010, DOUT low, operating point, tt
     - 15.88 mV mean, sigma 0.31 mV
     - comp_offset, 30 samples
   * - Rising trip above vbase
     - TH 010, 10 uV/us ramp, tt
     - 15.18 mV mean (10.56 to 19.17)
     - comp_offset, 30 samples
   * - Falling trip above vbase
     - TH 010, 10 uV/us ramp, tt
     - 12.34 mV mean (7.77 to 16.34), mean less three sigma 5.90 mV
     - comp_offset, 30 samples
   * - Comparator offset
     - rising trip less the printed threshold, tt
     - sigma 2.11 mV, mean -0.70 mV
     - comp_offset, 30 samples
   * - Hysteresis
     - TH 010, tt
     - 2.84 mV mean, sigma 0.06 mV
     - comp_offset, 30 samples
   * - Bias current over supply
     - 1.62 to 1.98 V against 1.8 V
     - 0.10 to 0.21 % (ff_hot)
     - bias_supply
   * - Bias start-up
     - 10 us ramp from zero, within 2 %
     - 26.5 to 38.4 us
     - startup
   * - hold and holdo release
     - 10 us ramp from zero
     - hold 26.1 to 38.1 us, holdo 59.2 to 89.0 us
     - startup
   * - bb - vbase after power-up
     - 130 to 150 us after the ramp starts
     - -0.08 to 0.29 mV
     - startup
   * - vbase movement on trim steps
     - every TH and GAIN code, no carrier
     - 0.049 to 0.090 mV, no DOUT edge
     - trim_step
   * - Test buffer gain error
     - TEST high, 20 pF, 100 mV peak to peak at 10 kHz
     - 0.011 to 0.045 %
     - buffer_gain
   * - Test buffer phase margin
     - 20 pF
     - 55.0 to 64.3 deg
     - buffer_loop

Typical operation
-----------------

.. image:: chain_tt.png

The plot is the ``chain`` bench at tt (``make demo``, schematic, commit 772375b, with the earlier
comparator). After 200 us with no carrier the pattern 0xCA71 arrives at 20 kb/s and 20 mV peak. ``bb``
rises 49 mV above ``vbase`` during a mark. With the present comparator (CI f58b104, pw_bias
extracted) DOUT rises 5.8 to 5.9 us after the carrier starts and falls 13.1 to 13.3 us after it stops at
tt. Most of the fall is the decay of ``bb`` towards the falling trip. The slowest fall, 18.5 to 18.7 us
at ss_cold, leaves an eye of 30.7 us that opens 19.3 us into each bit, 18.2 us before the 37.5 us
sampling instant.

Power-up
--------

.. image:: startup_tt.png

pw_bias starts its reference with two kick detectors and then holds the detector's gate network on a
fast path while ``hold`` is high. ``hold`` falls 26 to 38 us after the start of a 10 us supply ramp, and
``holdo``, which keeps the amplifier in reset, falls 33 to 51 us later, at 59 to 89 us (``startup``
bench, CI f58b104). The comparator's output gate is a NOR with ``holdo``, so DOUT is held low once the
logic works. It does not yet stay low over the whole start-up record (``startup`` bench, ``signoff sim``
on the extracted pw_bias with its strip clamps):

- From the off state, with every node at zero and the supply at full value, DOUT rises to 1.78 V within
  8 ns at every corner, before ``holdo`` reaches its level.
- On the 10 us ramp the hold inverters cannot drive below about 0.9 V of supply, and DOUT passes half
  the supply 5.4 us into the ramp at ss_hot.
- On the 1 ms ramp at ff_hot ``holdo`` falls at 0.99 V of supply, before the amplifier regulates.
  ``bb`` then runs to about 0.3 V above ``vbase`` and decays through the high-pass, and DOUT is high to
  the end of the record.

A host must ignore DOUT until the supply has been within its range for 100 us. A ramp of 2 V/ms gave
a DOUT pulse lasting past the end of the 1.1 ms record at ff_hot. The fix in view is a supply condition on the
hold. The plot is the ``startup`` bench at tt (``make plots``, schematic, commit 772375b).

Trim and test
-------------

The threshold is set by TH as a DAC current into a poly resistor above ``vthb``. The rising trip is
(code + 2) x 4 mV and the falling trip (code + 1.25) x 4 mV at 27 C, 16 and 13 mV at the nominal code
010. Every code is measured (see Comparator).
Stepping TH and GAIN through every code with no carrier gives no DOUT edge at any corner, and ``vbase``
moves by at most 0.090 mV (``trim_step`` bench, ff_hot, CI f58b104). In CI 772375b most of it was a
kick of about 3 us at each GAIN edge. By design a TH step settles with the 1.5 us time constant of the threshold resistor
and its 1 pF MIM.

With TEST high the buffer copies ``bb`` to TESTOUT into 20 pF. TEST should change only with no carrier.
A TEST edge then gives no DOUT edge at any corner, and none at TH code 000 at tt either, so DOUT stays
valid. The buffer's two mirror outputs in pw_bias switch on and off with TEST, which kicks the shared
P cascode line, so every P bias current spikes for a few nanoseconds and stays a few percent off for
a few microseconds. The table gives the ranges over the four corners from the ``test_step`` bench
(``signoff sim`` at each corner, schematic, commit 5a27d4d).

.. list-table::
   :header-rows: 1

   * - Figure
     - TEST rising
     - TEST falling
   * - Largest move of ``bb``
     - 9.5 to 12.5 mV, a spike under 0.3 us
     - -4.6 to -8.0 mV
   * - ``bb`` back within 1 mV
     - 3.3 to 8.6 us
     - 0.36 to 1.2 us
   * - Largest bias current move
     - +401 to +1010 % (DAC units, a few ns)
     - -59 to -65 %
   * - Every bias current back within 2 %
     - 2.4 to 3.5 us
     - 2.8 to 4.1 us

The largest carrier that still decodes and the recovery from overload are not measured yet.

Comparator
----------

pw_comp compares ``bb`` with ``vtop``, which sits above ``vthb`` by a DAC current through a poly
resistor. ``vthb`` is the detector's third follower, a copy of ``vbase`` that takes every DAC current, so
a code change moves no gate line. The threshold resistor is res_xhigh_po of 1.28 MOhm in two series
pieces, R1 (three quarters) from ``vtop`` to a tap and R2 (one quarter) from the tap to ``vthb``. A
1 pF MIM across the whole resistor slows code steps.

The DAC units come from pw_bias as series-pair mirror outputs, each about 3.1 nA at tt, so one unit
gives U = I_unit x R, about 4 mV. The base unit ``id0`` always flows into ``vtop``, and ``id1``, ``id2``
and ``id4`` (1, 2 and 4 units) flow into ``vtop`` when their TH bit is high and into ``vthb`` when it is
low. The hysteresis unit ``ihy`` is steered by the comparator's own output. It flows into ``vtop``
while DOUT is low and into the tap while DOUT is high, so with code n the trips are:

- rising trip, ``bb`` - ``vthb`` = (n + 2) U, 16 mV at the nominal code 010;
- falling trip, ``bb`` - ``vthb`` = (n + 1.25) U, 13 mV at code 010;
- hysteresis, 0.75 U, about 3 mV at every code.

Because the hysteresis is a unit current into a resistor, it matches like a DAC step and tracks the
threshold over process and temperature. The falling trip stays 1.25 U above ``vthb`` even at code 000.
The steering switches see only the small voltage of the resistor, and the tap carries a 0.1 pF MIM to
``vthb``, which damps the edges of the steering switches (without it the transient stalled at ss_cold).

The comparator itself is a pfet_01v8_lvt pair with its well tied to its common source, fed by the
400 nA ``ict`` tail, into diode loads with cross-coupled loads of ratio B = 0.5. A differential-to-
single-ended second stage (NMOS copies of the loads into a PMOS mirror) drives ``stage2``, which a NOR
gate with ``holdo`` and two inverters turn into DOUT. The NOR holds DOUT low while ``holdo`` is high,
from the first microseconds of the supply ramp until the amplifier is released. Its pull-down from
``stage2`` is limited to 18 x ``ico`` through a mirror, while the pull-down from ``holdo`` is direct
because ``ico`` is not yet flowing early in the ramp. A 0.5 pF MIM on the ``ico`` line absorbs the charge
that the ``holdo`` edge couples into it.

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
   * - steering switches
     - 0.42/0.35
     - least charge per edge on ``vtop``

The trips in the table below are ``bb`` - ``vbase`` in mV, so they include the small offset of the
threshold follower. They come from the ``th_sweep`` bench (pw_bias, pw_det and pw_comp, ``bb`` driven
through 1 MOhm and ramped at 20 uV/us up to 70 mV and back), one run per code at each of tt, ss_cold
and ff_hot, schematic, with no mismatch. ss_hot was not run. The falling trip stays at least 4.45 mV
above the baseline at every code and corner, and the hysteresis lies between 2.84 and 3.14 mV. At code
010 the rising trip sits 0.07 mV (tt), 0.37 mV (ss_cold) and 0.07 mV (ff_hot) below the printed threshold
plus the follower's offset, which is the comparator's systematic offset.

.. list-table::
   :header-rows: 1

   * - TH
     - Rising trip, tt
     - Falling trip, tt
     - Rising trip, ss_cold
     - Falling trip, ss_cold
     - Rising trip, ff_hot
     - Falling trip, ff_hot
   * - 000
     - 7.6
     - 4.7
     - 7.3
     - 4.5
     - 7.6
     - 4.5
   * - 001
     - 11.6
     - 8.7
     - 11.1
     - 8.3
     - 11.9
     - 8.7
   * - 010
     - 15.6
     - 12.7
     - 14.9
     - 12.1
     - 16.1
     - 13.0
   * - 011
     - 19.6
     - 16.7
     - 18.7
     - 15.8
     - 20.4
     - 17.3
   * - 100
     - 23.6
     - 20.6
     - 22.5
     - 19.6
     - 24.7
     - 21.6
   * - 101
     - 27.6
     - 24.6
     - 26.3
     - 23.4
     - 29.0
     - 25.8
   * - 110
     - 31.6
     - 28.6
     - 30.1
     - 27.2
     - 33.2
     - 30.1
   * - 111
     - 35.5
     - 32.6
     - 33.9
     - 31.0
     - 37.5
     - 34.4

Under mismatch (``comp_offset`` bench, code 010, 30 fixed-seed samples, commit c3f097d, schematic) the
offset sigma is 1.74 mV at tt, 1.76 mV at ss_cold and 1.72 mV at ff_hot, with means of -0.14, -0.06 and
-0.78 mV. These figures include the threshold follower (``vthb`` - ``vbase``, sigma 0.65 mV, mean -0.83 mV
at ff_hot). Without it the comparator's own offset has a sigma of 1.36 to 1.39 mV and a mean between
-0.24 and 0.05 mV. The falling trip, mean less three sigma, stays 7.79 mV (tt), 7.13 mV (ss_cold) and
8.22 mV (ff_hot) above ``vbase``.

In the receiver (``chain`` bench at ss_cold, 20 mV peak, schematic) DOUT follows a crossing of the
rising trip by 1.7 us and a crossing of the falling trip by 2.3 us.

We chose B = 0.5 rather than a ratio close to one. With B = 0.85 the first stage is linear only within
about 5 mV of its trip, the far side collapses to about 0.1 V, and the recovery took 4.5 us at ss_cold in
the receiver (see the design failure notes).

The comparator draws more than the 200 nA first planned for it: the ``ict`` tail (478 nA at tt), the second
stage and ``ico`` come to 657 nA at tt and 888 nA at ff_hot (a review's operating point on the schematic).
The receiver's total stays under the specification's 4 uA, and the tail is set in pw_bias.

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
of the pattern's first run of marks: 23.6 mV at tt and 22.0 mV at ss_hot (``signoff sim``, extracted
pw_bias, the other blocks from the schematic).

In CI f58b104, from idle at ss_cold 29 of 30 samples decode with no bit error and sample 17 misreads 6
bits. From the settled baseline at ff_hot 28 of 30 decode with no error and samples 26 and 29 read no
mark. The failing samples carry large amplifier offsets at ``bb`` (+8.5 mV from idle, -2.2 and -1.6 mV
settled), see the receiver failure notes. Both rows stay open.

Limitations
-----------

- The kit's res_xhigh_po model loses its temperature coefficient in ngspice. A scratch deck gave
  634.1 kOhm at 0, 27 and 70 C for the reference resistor's size. The drift of the reference current
  and of the threshold with the resistor's temperature is therefore not simulated.
- The kit's poly resistors make almost no thermal noise in ngspice ``.noise``. A scratch deck at tt gave
  1.9 nV/rtHz for a 634 kOhm res_xhigh_po against 103 nV/rtHz for 4kTR. The reference resistor's noise
  is therefore missing from the noise figure. By hand it moves every sink together by about 0.02 %
  rms in the 1 to 20 kHz band, about 9 uV at each follower, and it cancels between ``vdet`` and
  ``vbase`` to within their matching.
- Transient runs carry no device noise. The noise figure is a ``.noise`` estimate at the operating
  point.
- The stretch goal of decoding at 10 mV peak with TH 000 was missed with the earlier comparator (8 bit
  errors at every corner, CI 772375b). With the present comparator it decodes with no error and no
  idle toggle at all four corners (CI f58b104).
- No row covers the falling trip against noise on ``bb`` yet. The falling trip is at least 4.45 mV
  above the baseline at every code on the nominal schematic (``th_sweep``).
