Crossings of the specification's ranges
=======================================

The four sign-off corners pair slow devices with the low supply and cold, and fast devices with the high
supply and hot. The specification's ranges also allow the other pairings, so we ran each block's shortest
bench once at the crossings that ``benches/crossings.toml`` adds:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_low_hot
     - ff
     - 1.62 V
     - 70 °C
     - low
   * - ss_high_cold
     - ss
     - 1.98 V
     - 0 °C
     - high
   * - sf_typ, fs_typ
     - sf, fs
     - 1.80 V
     - 27 °C
     - typical
   * - ss_passive_low_cold, ss_passive_low_hot
     - ss
     - 1.62 V
     - 0 °C, 70 °C
     - low
   * - ff_passive_high_cold, ff_passive_high_hot
     - ff
     - 1.98 V
     - 0 °C, 70 °C
     - high

The kit's res_xhigh_po model loses its temperature coefficient in ngspice, so low passives stand for a hot
resistor and high passives for a cold one. The crossings run outside CI with

.. code-block:: sh

   make crossings

which calls ``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0`` for every bench and
corner and keeps each output in ``build/crossings/``. The runs below were made the same way, one copy of
the tree per corner, with no mismatch.

Runs
----

- Run A, commit 88d5731, pw_bias as its schematic (``--schematic``): every bench of the list at every
  corner. It found the faults listed below.
- Run B, commit 4176b19, pw_bias extracted as in sign-off: the operating-point benches (``noise``,
  ``bias_supply``, ``ota_loop``, ``buffer_loop``, ``buffer_gain``, ``trim_step``) at every corner, after
  the repairs of run A's faults.

``test_step``, ``th_sweep`` and ``decision`` are from run A. ``decision`` here runs the pattern from idle
with a 1.356 MHz carrier (see the datasheet).

Results
-------

Figures are from run B unless the column says run A.

.. list-table::
   :header-rows: 1

   * - Corner
     - bias_supply (%)
     - noise (uV rms)
     - OTA margin (deg), gain (dB)
     - buffer margin (deg)
     - buffer error (%)
     - code 000 falling trip, hysteresis (mV), run A
     - decision bit errors, eye (us), run A
   * - tt
     - 0.140
     - 38.9
     - 104.7, 30.24
     - 58.8
     - 0.024
     - 4.68, 2.95
     - 0, 36.1
   * - ss_cold
     - 0.177
     - 39.5
     - 104.0, 30.21
     - 64.6
     - 0.060
     - 4.48, 2.85
     - 0, 31.3
   * - ss_hot
     - 0.105
     - 42.1
     - 104.2, 30.22
     - 63.0
     - 0.058
     - 4.16, 3.18
     - 0, 34.1
   * - ff_hot
     - 0.216
     - 39.0
     - 106.0, 30.25
     - 55.5
     - 0.009
     - 4.46, 3.13
     - 0, 40.0
   * - ff_low_hot
     - 0.216
     - 39.1
     - 106.0, 30.25
     - 55.5
     - 0.010
     - 4.40, 3.12
     - 0, 39.9
   * - ss_high_cold
     - 0.177
     - 39.5
     - 104.4, 30.10
     - 64.6
     - 0.054
     - 4.85, 2.83
     - 0, 31.9
   * - sf_typ
     - 0.141
     - 38.5
     - 104.3, 30.24
     - 61.6
     - 0.045
     - 4.25, 2.80
     - see below
   * - fs_typ
     - 0.140
     - 39.6
     - 105.4, 30.24
     - 58.4
     - 0.153
     - 5.17, 3.09
     - 0, 36.2
   * - ss_passive_low_cold
     - 0.184
     - 36.6
     - 104.3, 30.25
     - 59.9
     - 0.019
     - 4.17, 2.71
     - 0, 38.0
   * - ss_passive_low_hot
     - 0.108
     - 38.7
     - 104.6, 30.25
     - 58.6
     - 0.038
     - 3.86, 2.95
     - 0, 39.7
   * - ff_passive_high_cold
     - 0.258
     - 39.5
     - 105.1, 30.21
     - 58.8
     - 0.008
     - 5.29, 2.98
     - 0, 32.2
   * - ff_passive_high_hot
     - 0.230
     - 42.6
     - 106.1, 30.21
     - 59.2
     - 0.005
     - 4.75, 3.32
     - 0, 34.5

In run A the TEST edge moved no DOUT at any corner where it gave a value, every bias current was back
within 2 % in 2.4 to 4.1 us, and ``bb`` was back within 1 mV in at most 8.6 us.

Faults found and what became of them
------------------------------------

- Operating points that fell back to a transient one (``buffer_loop`` at ss_hot) or settled in a false
  state (``bias_supply`` at ff with high passives, ``vtop`` at -32 kV). Repaired: the detector's idle
  buffer output is parked, its park switch follows ``hold``, and junction clamps bound the threshold
  resistor (pw_det and pw_comp failure notes). Run B converges at every corner for the benches above,
  except ``trim_step`` at ff_low_hot, where the operating point settled in a false state again (the
  probed ``isig`` read 58.8 uA). The strip clamps of the pw_bias failure notes repaired it:
  ``trim_step`` at ff_low_hot now reads a ``vbase`` step of 0.080 mV and no DOUT edge (``signoff sim
  benches/crossings.toml trim_step``, extracted).
- ``test_step`` at ff_passive_high_cold (run A) ended with a current still outside its band. Run A
  preceded the clamps, and the run was not repeated.
- ``th_sweep`` at sf_typ, code 110 (run A) did not finish within signoff's time-out, and ``decision``
  at sf_typ had not finished when this note was written.
- ``startup`` in run A used the schematic pw_bias, whose hold capacitors are trimmed for the wiring of
  the drawn cell, so its hold fell 8 to 10 us early. DOUT then pulsed and ``bb`` was off by up to
  -16.4 mV (ff_low_hot). The sign-off corners run the extracted pw_bias, where the timing is the
  designed one. On the extracted view with the strip clamps, ``startup`` settles in 25.5 us at
  ff_low_hot and 34.8 us at ss_high_cold, and ``bb - vbase`` after power-up is -0.47 and 0.31 mV.
  DOUT pulses at the start of the off start at both, and at ff_low_hot also 5.09 us into the 10 us
  ramp and from 603.8 us of the 1 ms ramp (``signoff sim benches/crossings.toml startup``, see the
  receiver failure notes). The other crossings of ``startup`` were not run on the extracted view.

Run C
-----

Run C repeats the cases that runs A and B left open, on the extracted pw_bias with its strip clamps,
with ``signoff sim benches/crossings.toml BENCH --corner CORNERS --samples 0`` on commit f1ba48f's
design. The trip sweep was run with the steps of that commit (at most 2 us, set by the truncation error)
and then once by hand with fixed 1 us steps.

- ``decision`` at sf_typ from the settled baseline: no bit error, eye 34.2 us.
- ``th_sweep`` at sf_typ: every code gives its trips (4.59 mV least falling trip, hysteresis 2.84 to
  2.91 mV), except code 010, where ``vbase`` dipped by 44 mV for 20 us as the comparator switched and the
  post failed the run. The same deck with fixed 1 us steps gives 15.24 and 12.41 mV, hysteresis 2.83 mV,
  so the dip was numerical. The trip sweeps now use fixed 1 us steps.
- ``test_step`` at ff_passive_high_cold still ends with a bias current outside its 2 % band at 269 us,
  19 us before TEST falls, so the post gives no value. Not examined further.
- ``startup`` at the eight crossings: every bias current settles within 25.5 to 36.2 us, except
  ff_passive_high_cold, where the last one settles at 95.6 us, over the 50 us of ``bias_startup``.
  ``bb - vbase`` after power-up is within 0.47 mV, except sf_typ at -163 mV, where the 1 ms ramp also
  never settled (1100 us, the record length). DOUT pulses in one to three of the starts at every
  crossing, as in ``powerup_quiet``.

Run D
-----

Run D looks into the two cases that run C left open. It ran on commit 0cbd0f4 with the extracted pw_bias,
one bench and corner at a time, with ``signoff sim benches/crossings.toml BENCH --corner CORNER
--samples 0 -j 1`` for the crossings and ``signoff sim signoff/plesiowake.toml startup --corner CORNER
-j 1`` for the sign-off corners. Nodes that the decks do not write were read from copies of the run
decks with extra ``wrdata`` lines, run by hand with the same models and options. Neither case is a fault
of the bias core, and pw_bias was not changed.

- ``startup`` at ff_passive_high_cold reads 95.6 us again. Every current except ``ico`` is within 2 % of
  its final value from 39.2 us, after the fall of ``hold`` at 38.7 us. ``ico`` leaves its band once, for
  about 2 ns, when ``holdo`` falls at 95.6 us, and reads 2.06 % high. The falling ``holdo`` pulls the
  comparator's ``on`` and ``limit`` nodes 1.8 mV below VSS through M14, and the 18 by 8 um gate of M15,
  which sits on ``ico``, carries 0.37 mV of that step onto ``ico`` within about 10 ns. The extracted
  wiring on the ``ico`` pin of pw_bias (5.3 fF) and the cascode's drain then carry about 0.42 nA of
  displacement current through the probe, against 19.1 nA of bias at this corner. The same kick is
  0.85 % at tt, 0.52 % at ss_cold, 0.34 % at ss_hot and 1.24 % at ff_hot. Since ``holdo`` falls after
  50 us at every corner, a kick above 2 % there always fails ``bias_startup``. The repair belongs to
  pw_comp's output stage, which is being reworked (see the pw_bias failure notes for a tested option).
- ``startup`` at sf_typ: ``bb - vbase`` is -163.3 mV at the end of the 10 us ramp's record, and
  ``holdo`` is not the cause. While ``hold`` is high, the detector's gate nodes ``gs``, ``gr`` and ``gt``
  are precharged towards ``igen`` (1.009 V) through the PH switches. At sf_typ they rise at a steady
  29 mV/us, about 0.14 uA into each 4.7 pF, and ``hold`` falls at 31.7 us with them at 0.757 V. After
  that only the pseudo-resistors charge them, so ``vbase`` stays at 0.234 V where about 0.45 V is
  designed. The off start and the 1 ms start end with ``vbase`` at 0.211 V and 1 mV. With ``vbase`` that
  low, the amplifier's lvt hold switches (gates at VSS) barely conduct. During the hold ``xn`` stays
  0.2 V above ``bb`` and ``xp`` 6 mV above ``vbase``, so the input capacitors keep a wrong charge when
  ``holdo`` falls at 74.4 us, and ``bb`` settles at 71 mV. The condition to meet is that ``hold`` must
  not fall before ``gs``, ``gr`` and ``gt`` have reached ``igen``. This is left to the change of the hold
  generator.
- ``test_step`` at ff_passive_high_cold is a fault of the post, not of the circuit. The post takes the
  level before each TEST edge as the plain mean of the samples in the microsecond before the edge's
  mid-supply crossing. The 1 ns edge starts 0.5 ns before that crossing, and 5 of the 51 samples in
  the window fall inside it, where the edge moves the bias currents by up to 95 %. This sets the level
  of ``iocn`` before the rise 2.04 % low, so the settled ``iocn`` reads 2.08 % off at 269 us and the
  post stops. A scratch copy of the post with a time-weighted mean that ends where the edge starts
  gives 6.35 us (rise) and 6.13 us (fall) for the bias currents and 1.66 and 0.58 us for ``bb`` from
  the same record. At tt the plain mean shifts the levels by up to 0.47 %, and the bias figures read
  5.51 and 5.27 us against 5.25 and 5.26 us with the time-weighted mean. The repair belongs in
  ``level_before`` of ``plesiowake/post.py``, which this run did not change.

Figures of run D (extracted pw_bias, one corner per run):

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - ``settle_us`` (us)
     - ``hold`` and ``holdo`` fall (us)
     - Largest bias move at the ``holdo`` fall (%)
     - ``powerup_bb_mv``
   * - ``startup``, ff_passive_high_cold
     - 95.6
     - 38.7, 95.6
     - 2.06 (``ico``)
     - 0.060
   * - ``startup``, sf_typ
     - 32.2
     - 31.7, 74.4
     - 0.95 (``ihy``)
     - -163.3
   * - ``startup``, tt
     - 31.3
     - 31.0, 69.9
     - 0.85 (``ico``)
     - 0.096
   * - ``startup``, ss_cold
     - 37.0
     - 28.7, 63.2
     - 0.55 (``ihy``)
     - 0.287
   * - ``startup``, ss_hot
     - 38.4
     - 38.1, 89.0
     - 0.39 (``ihy``)
     - 0.043
   * - ``startup``, ff_hot
     - 26.5
     - 26.1, 59.2
     - 1.27 (``ihy``)
     - -0.076

Run E
-----

Run E checks the open cases of runs C and D after the supply check on the hold, the slower edges of
``holdb`` in pw_comp and of ``holdo`` in pw_bias, the faster detector and the coupled comparator input.
It ran ``signoff sim benches/crossings.toml startup --corner CORNER --samples 0 -j 1`` on commit fffb0fb
(extracted pw_bias), one corner per run, and ``test_step`` at ff_passive_high_cold on commit f7130be with
the repaired post, which now takes the level before a TEST edge as a time-weighted mean that ends where
the edge leaves its level.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``settle_us`` (us)
     - ``hold`` and ``holdo`` fall (us)
     - ``powerup_bb_mv``
     - Starts with DOUT high
   * - ff_passive_high_cold
     - 41.3
     - 40.8, 97.9
     - -0.19
     - 0
   * - sf_typ
     - 34.8
     - 34.3, 77.3
     - 0.53
     - 0
   * - fs_typ
     - 34.1
     - 33.9, 69.4
     - -0.64
     - 0
   * - ff_low_hot
     - 31.1
     - 30.9, 58.6
     - -1.06
     - 0

- The ``ico`` and DAC-unit kicks at the ``holdo`` fall are gone at ff_passive_high_cold. Before the slow
  ``holdo`` fall the last current to settle there was ``id1`` at 97.9 us, and at ff_hot the DAC units
  dipped by up to 3.1 % for about 30 ns.
- At sf_typ ``bb - vbase`` after power-up is 0.53 mV against -163 mV in run D. ``hold`` now falls at
  34.3 us against 31.7 us, when the detector's gates, charging at about 29 mV/us, should be close to
  ``igen``. The gate voltages were not read in this run.
- ``test_step`` at ff_passive_high_cold gives values and meets its rows: bias currents back within 2 %
  6.35 us after TEST rises and 6.13 us after it falls, ``bb`` within 1 mV after 1.63 and 0.57 us, and no
  DOUT edge.

The other crossing benches of runs A to C were not rerun on these commits.

Run F
-----

Run F checks the power-up after the detector's gate switches became low-threshold, the hold delay
started to wait for the release check, and each hold delay was given a latching PMOS (design review cases 31 and 33; the PMOS was later
replaced by a capacitor, see below).
It adds the mixed-process corners at both ends of the supply and temperature ranges to
``benches/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - sf_low_cold, sf_low_hot, sf_high_cold, sf_high_hot
     - sf
     - 1.62 V (low), 1.98 V (high)
     - 0 °C (cold), 70 °C (hot)
     - typical
   * - fs_low_cold, fs_low_hot, fs_high_cold, fs_high_hot
     - fs
     - 1.62 V (low), 1.98 V (high)
     - 0 °C (cold), 70 °C (hot)
     - typical

It ran ``signoff sim benches/crossings.toml startup --corner CORNER --samples 0`` at all sixteen
crossings on commit 50f6b87 (pw_bias extracted, the other blocks as schematics), four at a time. The
``startup`` deck now takes the operating point first, starts from zero with a 10 us supply ramp, and
sends 0xCA71 at 20 mV peak on a 1.356 MHz carrier from 210 us. Every start has one fall of ``hold`` and
one of ``holdo``, no start has DOUT high before the pattern, and the pattern decodes with no bit error
at every crossing. The gate column is the largest distance of the detector's three gates from their
operating-point values as ``hold`` falls, and the next column the same 205 us after the start, with
``vbase`` beside it.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``hold``, ``holdo`` fall (us)
     - Gates at ``hold`` fall (mV)
     - Gates, ``vbase`` at 205 us (mV)
     - ``powerup_bb_mv``
     - Bit errors, eye (us)
     - ``settle_us`` (us)
   * - sf_low_cold
     - 34.2, 71.0
     - -1.19
     - -1.07, -0.89
     - -0.41
     - 0, 35.6
     - 36.5
   * - sf_low_hot
     - 37.4, 78.8
     - -0.52
     - -0.39, -0.32
     - 0.11
     - 0, 38.0
     - 37.6
   * - sf_high_cold
     - 35.6, 80.6
     - -0.94
     - -0.78, -0.65
     - -0.01
     - 0, 35.7
     - 35.9
   * - sf_high_hot
     - 40.0, 90.3
     - -0.20
     - -0.04, -0.03
     - 0.13
     - 0, 36.6
     - 40.1
   * - fs_low_cold
     - 32.5, 62.7
     - -1.83
     - -1.51, -1.24
     - -1.83
     - 0, 36.5
     - 35.7
   * - fs_low_hot
     - 36.7, 72.9
     - -0.47
     - -0.12, -0.08
     - -1.17
     - 0, 36.6
     - 36.8
   * - fs_high_cold
     - 33.7, 69.4
     - -1.41
     - -1.06, -0.88
     - -1.10
     - 0, 36.8
     - 35.9
   * - fs_high_hot
     - 38.0, 80.5
     - -0.12
     - 0.25, 0.18
     - -1.08
     - 0, 37.1
     - 38.0
   * - sf_typ
     - 36.1, 79.7
     - -0.78
     - -0.64, -0.53
     - 0.08
     - 0, 36.7
     - 36.3
   * - fs_typ
     - 35.3, 71.3
     - -0.86
     - -0.51, -0.42
     - -1.12
     - 0, 36.9
     - 35.6
   * - ff_low_hot
     - 32.0, 60.2
     - -0.47
     - -0.14, -0.11
     - -0.79
     - 0, 39.4
     - 32.1
   * - ss_high_cold
     - 34.4, 76.6
     - -2.32
     - -2.16, -1.79
     - -0.20
     - 0, 33.4
     - 39.4
   * - ss_passive_low_cold
     - 27.4, 50.0
     - -2.40
     - -2.25, -1.86
     - -0.02
     - 0, 37.3
     - 32.0
   * - ss_passive_low_hot
     - 34.9, 67.0
     - -0.40
     - -0.17, -0.13
     - 0.07
     - 0, 38.6
     - 35.0
   * - ff_passive_high_cold
     - 41.5, 99.0
     - -0.37
     - -0.34, -0.28
     - -0.22
     - 0, 33.0
     - 41.6
   * - ff_passive_high_hot
     - 42.2, 96.6
     - -0.17
     - 0.13, 0.08
     - -0.48
     - 0, 35.7
     - 42.2

- At sf, 1.62 V, 0 °C, where commit 105485b left ``vbase`` at 0.129 V and ``bb`` 93.9 mV off after the
  release, the gates are now 1.19 mV from their operating point when ``hold`` falls.
- The largest gate distance is -2.40 mV at ss_passive_low_cold, within the 5 mV of rows
  ``release_gates`` and ``start_gates``. It is the start-up buffer's own offset, which is largest with
  slow devices at 0 °C.
- ``holdo`` falls at 50.0 us at ss_passive_low_cold and 99.0 us at ff_passive_high_cold; the bias
  currents settle within 32.0 to 42.2 us everywhere.
- An earlier pass of the same runs on commit e96e507, whose release check emptied the replica gate
  once released, fell back to a transient operating point at six crossings. The post rejected four of
  them (fs_low_hot, sf_typ, ss_passive_low_cold and ss_passive_low_hot), and at ff_low_hot and
  sf_low_cold the transient operating point threw the comparator's threshold resistor out of range.
  Parking the replica on ``vfast`` instead gave every one of those operating points in gmin stepping.

The delay latches of commit 50f6b87 were PMOS devices, later replaced by the 20 fF MIMs CHF and COF,
which were not run at the crossings. The other benches of the list were not rerun at the crossings on
these commits.
