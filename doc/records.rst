Long records of the behavioural model
=====================================

The behavioural model stands in for the receiver where a transistor run would take too long. It holds
the detector's weak-inversion law with a fast output pole and a slow one that carries a share of the
rise, the amplifier's gain with one high-pass and one low-pass pole, the comparator's trips with
hysteresis and a delay for each edge, and a seeded noise record. The noise is the density at the
comparator's first stage (``outa - outb``) referred to the detector, shaped by the amplifier's response
and the first stage's own pole. The ``model`` bench fits the model at one corner from block runs of the
schematic, with pw_bias as its extracted layout, and measures the trips at TH 001 only. These records
run the model for seconds of repeated patterns, minutes of noise and every threshold code, next to a
few transistor runs that set or check it. They run outside CI with

.. code-block:: sh

   make -j4 records

Each corner's ``model`` bench and each transistor bench runs in its own ``--out`` folder
(``build/signoff/records.BENCH.CORNER``), so the corners can run side by side. The target copies each
result to ``build/records/``, then runs ``python3 -m plesiowake.records RECORD build/records`` for every
model record and draws the plots. A bench run that fails stops make before the model records. Every
model record runs even when another one fails, and the target then fails at the end. The plots below
carry the commit they were drawn on (419afac).

Runs
----

Every figure in this note comes from the model unless its row or paragraph names a transistor run.
Transistor runs are of the schematic with pw_bias extracted (capacitance only), as in every bench.

.. list-table::
   :header-rows: 1

   * - Record
     - Source
     - Command
     - Corners
     - Commit
   * - Model parameters
     - ``model`` bench (transistor block runs, fit)
     - ``signoff sim signoff/plesiowake.toml model --corner C --out build/signoff/records.model.C``
     - all four
     - 419afac
   * - Trips and delays at every TH code
     - ``trips`` bench (transistors)
     - ``signoff sim benches/records.toml trips --corner C --out build/signoff/records.trips.C``
     - all four
     - 419afac
   * - Detector transfer, 1 mV to 1 V
     - ``transfer`` bench (transistors) and the model's law
     - ``signoff sim benches/records.toml transfer --corner tt --out build/signoff/records.transfer.tt``
     - tt only
     - 419afac
   * - Overload, 1 V for 1 ms
     - ``overload`` bench (transistors)
     - ``signoff sim benches/records.toml overload --corner tt --out build/signoff/records.overload.tt``
     - tt only
     - 419afac
   * - Sensitivity, false wakes, settling, recovery, transfer against the law
     - model
     - ``python3 -m plesiowake.records RECORD build/records``
     - all four (recovery and the transfer at tt)
     - 419afac

The transfer and overload benches were run at tt only, as the records target sets them. The transfer
was not run at ss_cold, ss_hot or ff_hot, and the transfer record reports those three files as missing.
Every other run and record of the table finished without an error.

The ``model`` bench fits the detector's slope at 10 to 30 mV and its two poles and the slow pole's share
to the detector's step record. The small-signal pole from ``.ac`` is printed beside them and is not
used by the model.

.. list-table:: Detector, model fit to transistor block runs
   :header-rows: 1

   * - Corner
     - Slope (V/V²)
     - Fast pole (kHz)
     - Slow pole (kHz)
     - Slow share (%)
     - ``.ac`` pole (kHz)
   * - tt
     - 3.40
     - 235
     - 39.0
     - 38.2
     - 157
   * - ss_cold
     - 3.81
     - 197
     - 35.7
     - 42.3
     - 123
   * - ss_hot
     - 3.13
     - 201
     - 34.5
     - 41.6
     - 128
   * - ff_hot
     - 2.85
     - 285
     - 45.7
     - 33.3
     - 207

.. list-table:: Amplifier, comparator and noise, model fit to transistor block runs
   :header-rows: 1

   * - Corner
     - Gain (V/V)
     - High-pass (Hz)
     - Low-pass (kHz)
     - Comparator pole (kHz)
     - Noise at the comparator, referred to bb (mV rms)
     - Rice frequency (kHz)
   * - tt
     - 32.5
     - 1.18
     - 41.5
     - 371
     - 1.97
     - 104
   * - ss_cold
     - 32.3
     - 1.01
     - 33.4
     - 352
     - 1.83
     - 97.2
   * - ss_hot
     - 32.4
     - 1.89
     - 35.9
     - 336
     - 1.99
     - 97.3
   * - ff_hot
     - 32.5
     - 2.51
     - 49.4
     - 383
     - 2.14
     - 110

The noise is integrated up to 1 MHz, the end of the ``.noise`` sweep. From the fitted spectra, 97 to
99 % of its frequency-weighted power lies above the amplifier's low-pass corner, so the Rice frequency
is still set by that part even with the comparator pole in the response. The detector-referred density
is lowest at 180 to 250 kHz and rises 1.5 to 2.4 times by 1 MHz. The octave from 500 kHz to 1 MHz holds
36 to 45 % of the weighted power and under 1 % of the power itself. Cut at 500 kHz, the Rice frequency
would be 73 to 89 kHz and the rms would fall by less than 0.5 %. Rice's rates scale with this frequency,
so they depend on the last octave of the sweep and on what lies above it.

The model bench's own checks pass at every corner. The model's ``bb`` at 20 mV is within 2.7 % of the
transistor run of the whole receiver (1.5 % at tt), the detector law is within 0.92 % of the block run
at 10 to 30 mV, and the chain's pattern at 20 mV decodes with no bit error with and without the noise
record (seed 1).

Trips at every threshold code
-----------------------------

The ``trips`` bench runs the model's comparator deck with ``.param th_code`` set to each code and reads
the trips on ``bb - vbase`` and the delays after a step, as the model bench does at TH 001. On commit
419afac that deck still ramped to a fixed 30 mV, and codes whose rising trip lay above it (marked *)
were read with a second, wide deck with the same 50 uV/us ramp, which turned 15 % plus 3 mV above the
code's nominal rising trip, and a step 33 mV above that trip. Each corner also ran the wide deck at
TH 001 as a check. The table and every model record below come from those runs.

Since commit 2a0fd43 the model's deck itself turns 26 mV plus 4 mV a code above the rest, 13 to 19 mV
above each code's rising trip, with its step 4 mV a code higher as well, and the wide deck is gone. At
TH 001 the stimulus is unchanged. A rerun of the trips bench on 2a0fd43 at the four corners
(``signoff sim benches/records.toml trips --corner C``, transistors) read the same rising trips within
0.01 mV at every code and corner, and falling trips from 0.10 mV lower (ff_hot, TH 000) to 0.56 mV
higher (ff_hot, TH 111), so the hysteresis is that much smaller at the upper codes. The difference grows
with the ramp's excursion above the trip, which the fixed 30 mV ramp cut short at TH 100 and near it. The
model records were not rerun with these trips.

.. list-table:: Rising / falling trip above the rest of bb (mV), transistors, commit 419afac; * from the wide deck
   :header-rows: 1

   * - TH
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 000
     - 7.89 / 5.01
     - 7.01 / 4.20
     - 8.65 / 5.44
     - 8.95 / 6.00
   * - 001
     - 11.92 / 9.00
     - 10.68 / 7.87
     - 13.08 / 9.85
     - 13.48 / 10.46
   * - 010
     - 15.88 / 12.97
     - 14.35 / 11.53
     - 17.50 / 14.24
     - 17.94 / 14.89
   * - 011
     - 19.88 / 16.96
     - 18.02 / 15.20
     - 21.92 / 18.64
     - 22.45 / 19.33
   * - 100
     - 23.85 / 20.92
     - 21.66 / 18.84
     - 26.30 / 23.02
     - 26.98 / 23.74
   * - 101
     - 27.86 / 24.89
     - 25.35 / 22.51
     - 30.76 / 27.46 *
     - 31.49 / 28.32 *
   * - 110
     - 31.83 / 28.91 *
     - 28.99 / 26.16
     - 35.15 / 31.90 *
     - 36.01 / 32.88 *
   * - 111
     - 35.84 / 32.95 *
     - 32.68 / 29.88 *
     - 39.60 / 36.34 *
     - 40.56 / 37.47 *

At TH 001 the wide deck reads the same rising trip within 0.001 mV and a falling trip 0.03 to
0.09 mV lower at tt, ss_cold and ss_hot, and 0.27 mV lower at ff_hot. The rising delay is 0.79 to
1.23 us and the falling delay 0.83 to 2.75 us over every code and corner. The falling delay is longest
at TH 000, where the step's return ends only about 5 mV below the falling trip.

The first wide deck (commit 4dedce9) ramped to 80 mV at every code. Its falling trips read high, at
TH 001 by 1.4 mV at ss_hot and by 3.6 mV at ff_hot, where the falling trip came out above the rising
one. At ff_hot TH 110 it gave 36.01 mV rising and 36.13 mV falling, which the model rejects, so no
model record could run at ff_hot. We take this for drift of the comparator's AC-coupled input away
from ``bb`` during the long, large excursion, since the trips are read on ``bb``. Turning the ramp
just above the trip (commit ece6381) brought the TH 001 check back within 0.27 mV.

Sensitivity
-----------

.. image:: sensitivity.png

Each point runs the chain's 200 us idle and one 0xCA71 pattern at 20 kb/s with the noise record on,
for 20 fixed seeds (1 to 20), with each code's own trips and delays. Bit errors are counted as the
chain bench counts them, wrong bits at the 37.5 us instant plus DOUT edges beyond the pattern's own,
so a count can pass 16. For the ratio each pattern's count is capped at its 16 bits. The least
amplitude below is the lowest from which every amplitude up to 30 mV decodes with no error in any
seed.

.. list-table:: Least amplitude decoded in all 20 seeds (mV peak), model
   :header-rows: 1

   * - TH
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - worst
   * - 000
     - 15.0
     - 27.5
     - 12.5
     - 12.5
     - 27.5 (ss_cold)
   * - 001
     - 12.5
     - 12.5
     - 15.0
     - 15.0
     - 15.0 (ss_hot, ff_hot)
   * - 010
     - 15.0
     - 12.5
     - 15.0
     - 17.5
     - 17.5 (ff_hot)
   * - 011
     - 17.5
     - 15.0
     - 17.5
     - 17.5
     - 17.5 (tt, ss_hot, ff_hot)
   * - 100
     - 17.5
     - 15.0
     - 17.5
     - 20.0
     - 20.0 (ff_hot)
   * - 101
     - 17.5
     - 17.5
     - 20.0
     - 20.0
     - 20.0 (ss_hot, ff_hot)
   * - 110
     - 20.0
     - 17.5
     - 20.0
     - 22.5
     - 22.5 (ff_hot)
   * - 111
     - 20.0
     - 17.5
     - 22.5
     - 22.5
     - 22.5 (ss_hot, ff_hot)

At the nominal TH 001 every corner decodes from 15 mV or less (12.5 mV at tt and ss_cold), at least
5 mV below the specification's 20 mV. TH 000 gains little from its lower trip, because its rising trip
is only 3.8 to 4.4 sigma of the comparator's noise above the rest. It decodes from 12.5 mV at ss_hot and
ff_hot, 2.5 mV below TH 001, but at tt seed 15 has 2 errors at 12.5 mV. At ss_cold every amplitude from
10 to 22.5 mV decodes in all 20 seeds, and then seed 5 has 2 errors at 25 mV, which alone sets the
least amplitude of 27.5 mV. The record keeps only the counts, so it does not show whether such a pair is
two wrong bits or one noise pulse on DOUT (two extra edges).

The transistors meet the decode_10mv stretch row at TH 000 without noise (run 2a42975, PlesioWake
datasheet, Limitations). With noise the model meets it at ss_cold only, where TH 000 at 10 mV decodes
in all 20 seeds. At tt, ss_hot and ff_hot TH 000 at 10 mV has 17, 44 and 252 errors in 20 patterns.

False wakes
-----------

.. image:: false_wakes.png

With no carrier, the model's ``bb`` is its noise record alone (``baseband_noise``, the comparator's
noise referred to ``bb``, 0.5 us steps, up to the 1 MHz end of the ``.noise`` sweep) into the
comparator with hysteresis at each code's trips. We count DOUT rises over 300 records of 2^21 samples
(seeds 1 to 300, 315 s in all at each corner), each starting low. Rice's rate is
``model.rice_rate_per_hour`` at the code's rising trip. Where no rise is seen the bound is three rises
in the record (95 %), 34 per hour.

.. list-table:: DOUT rises per hour with no carrier, model (counted rises in brackets)
   :header-rows: 1

   * - TH
     - tt counted
     - tt Rice
     - ss_cold counted
     - ss_cold Rice
     - ss_hot counted
     - ss_hot Rice
     - ff_hot counted
     - ff_hot Rice
   * - 000
     - 93900 (8202)
     - 119000
     - 177000 (15503)
     - 238000
     - 20900 (1822)
     - 27000
     - 48700 (4252)
     - 60800
   * - 001
     - 11 (1)
     - 3.9
     - 23 (2)
     - 15.3
     - under 34 (0)
     - 0.14
     - under 34 (0)
     - 0.89
   * - 010
     - under 34 (0)
     - 2.6e-6
     - under 34 (0)
     - 1.8e-5
     - under 34 (0)
     - 5.3e-9
     - under 34 (0)
     - 2.0e-7

From TH 011 up Rice's rate is below 1e-12 per hour at every corner and no rise was seen.

At TH 000 the count is 0.75 to 0.80 of Rice's rate at every corner. Rice counts every upward crossing
of the rising trip, while the comparator must first fall below its falling trip, about 3 mV lower,
before it can rise again, so the count should lie under Rice. At TH 001 the record is far too short for
50 rises. Its 1 rise at tt and 2 at ss_cold count out above Rice's 3.9 and 15.3 per hour, but the 95 %
ranges of one and two events (0.3 to 64 and 2.8 to 83 per hour) both hold Rice's rates, so these counts
neither confirm nor contradict them. Counting 50 rises at TH 001 would need about 13 hours of record at
tt and 3.3 hours at ss_cold at the rates Rice gives, against 315 s here. At the nominal code the model
thus gives false wakes from 0.14 per hour (ss_hot) to 15 per hour (ss_cold) by Rice's formula, and
TH 010 brings them down to 2e-5 per hour or less at every corner. The noise that sets these rates is
the model's, from a ``.noise`` estimate in which the kit's poly resistors make almost no thermal noise,
and Rice's rates depend on the top octave of that sweep (see Runs above).

Settled baseline of a repeated pattern
--------------------------------------

.. image:: baseline_settling.png

The amplifier's high-pass takes out the mean of ``bb``, so under a repeated pattern ``bb`` moves down
until its mean over a pattern is zero. For 0xCA71, with 8 marks in 16 bits, that is about half a
mark's plateau. The record runs 3000 back-to-back 0xCA71 patterns (2.4 s) at 20 mV from rest, at
TH 001, and reads ``bb`` over the last 20 us of the three-bit space before each pattern's last mark,
where the marks' tails have died out. The settled shift is minus the mean of the last 10 such
levels. The decision bench's start applies its own formula to a two-bit run of marks from idle (5 run
areas less 2 bits of plateau, over 16 bits). We apply that formula to the model's ``bb`` and set it
beside the model's settled shift and the exact mean of one pattern from idle.

.. list-table:: Settled shift of bb below its rest (mV), model
   :header-rows: 1

   * - Corner
     - Settled after 2.4 s
     - Decision bench formula
     - Pattern mean from idle
     - Within 1 mV of settled after (s)
   * - tt
     - 21.72
     - 21.67
     - 21.61
     - 0.42
   * - ss_cold
     - 24.21
     - 24.16
     - 24.10
     - 0.50
   * - ss_hot
     - 20.01
     - 19.96
     - 19.87
     - 0.25
   * - ff_hot
     - 18.30
     - 18.24
     - 18.14
     - 0.18

The decision bench's formula is within 0.06 mV of the model's settled shift at every corner, so its
settled start is the state that a long repeated pattern reaches. The baseline settles with the
high-pass time constant (63 % in 0.06 to 0.16 s).

Without noise every bit of the 3000 patterns decodes at every corner, from the first pattern through
the settling. With the noise record on (seed 1) tt and ss_cold stay clean and ss_hot has 2 extra DOUT
edges and no wrong bit. At ff_hot 5 patterns have one wrong bit each, the first in the pattern that
starts at 0.72 s, and DOUT has 224 extra edges. Once settled, a mark stands only about half its plateau
above the rest. At ff_hot that is about 18.4 mV (the model bench's 36.7 mV plateau at 20 mV less the
18.3 mV shift), against a rising trip of 13.5 mV and a falling trip of 10.5 mV, so noise on a mark's
plateau can reach the falling trip. Case 29 of the design review found the same narrow margin from the
settled baseline under mismatch. The settled-baseline rows of the decision bench run without noise
and cannot show this.

Detector transfer
-----------------

.. image:: detector_transfer.png

The ``transfer`` bench holds ten rising carrier levels at 13.56 MHz for 25 us each on the whole
receiver and reads ``vdet - vbase`` over each level's last 3 us, less its value before the carrier.
The same read 10 us earlier shows how far each level had settled. The model's law uses the slope fitted
at 10 to 30 mV. The bench was run at tt only, so the plot and the table hold tt alone.

.. list-table:: Rise of vdet above vbase at tt (mV)
   :header-rows: 1

   * - Carrier (mV peak)
     - Transistors
     - Change over the last 10 us
     - Model law
     - Square law
   * - 1
     - 0.00439
     - 19 %
     - 0.00340
     - 0.00340
   * - 2
     - 0.0156
     - 8.3 %
     - 0.0136
     - 0.0136
   * - 5
     - 0.0879
     - 4.5 %
     - 0.0848
     - 0.0849
   * - 10
     - 0.343
     - 3.1 %
     - 0.338
     - 0.340
   * - 20
     - 1.351
     - 2.6 %
     - 1.341
     - 1.358
   * - 50
     - 8.07
     - 2.6 %
     - 7.88
     - 8.49
   * - 100
     - 28.9
     - 0.4 %
     - 26.7
     - 34.0
   * - 200
     - 89.1
     - 1.7 %
     - 75.9
     - 136
   * - 500
     - 307
     - 2.2 %
     - 241
     - 849
   * - 1000
     - 499
     - -7.5 %
     - 529
     - 3396

The transistors follow the square law within 5 % from 5 to 50 mV. They fall 15 % under it at 100 mV
and 34 % under at 200 mV, so the square law stops holding between 50 and 100 mV (10 % off at about
70 mV). The model's law bends sooner. It is 7 % under the square law at 50 mV and 21 % under at
100 mV, where the transistors are 8 % above the model, growing to 17 % at 200 mV and 27 % at 500 mV.
At 1 V the transistors are 6 % under the model, and that level was still falling when read. The
25 us holds are short of full settling. From 5 to 500 mV each read still rose by 0.4 to 4.5 % over its
last 10 us, so those points sit up to a few percent under their settled values. Below 5 mV the read
rose by 8 to 19 %, and the 1 and 2 mV points lie 29 % and 15 % above the law. Those two points are not
a measure of the law. The model is fitted where it is used (10 to 30 mV) and agrees within 1.3 %
there.

Recovery from a strong carrier
------------------------------

The ``overload`` bench runs the whole receiver at tt with a 1 V peak burst of 1 ms (20 to 1021 us) on
the decision bench's 1.356 MHz carrier, then the 20 mV pattern from 2020 us, 1 ms after the burst, in
fixed 100 ns steps to 2.9 ms. The model is run at tt with the same envelope and with ``bb_low_v`` and
``bb_high_v`` set to the transistor run's extremes of ``bb`` about its rest, once to 2.9 ms for the
decoding and once for 3 s without the pattern for the recovery. Recovery is the time from the end of
the burst until ``bb`` stays within 2 mV of its rest.

.. list-table:: 1 V peak for 1 ms at tt
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
   * - ``bb`` range about its rest (mV)
     - -446 to +1137
     - clipped to the transistors' range
   * - ``bb`` when the pattern starts (mV)
     - -446
     - -126
   * - Recovery within 2 mV (ms)
     - more than 1.0 (not back before the pattern), ``bb`` never above -446 mV from the pattern's start
       to 2.9 ms
     - 561
   * - Bit errors in the pattern 1 ms after the burst
     - 8 (every mark missed)
     - 8 (every mark missed)

Both fail to decode the pattern. The transistors hold ``bb`` at the amplifier's low rail for the rest
of the record (1.9 ms after the burst), in line with the overload case of the design review (case 28),
where ``bb`` stayed at the low rail for more than 5 ms after 0.3 V for 300 us at ff_hot. The model never
reaches its rail after the burst. Its ``bb`` falls to -126 mV because its high-pass, a linear filter
ahead of the clip, has charged on the burst's full unclipped step (a detector rise of 0.53 V times the
gain), and it then recovers with the high-pass time constant in 0.56 s. The model therefore gives the
right decoding for the wrong reason, and neither the depth nor the length of the rail hold. A model of
overload would need the amplifier's saturation ahead of its high-pass, and the comparator's input
coupling with its restoring pair.

Failures and open items
-----------------------

- On 419afac the model's comparator deck reached codes up to 101 at tt, 110 at ss_cold and 100 at
  ss_hot and ff_hot, and the wide deck stood in above that. The deck now covers every code (2a0fd43);
  its falling trips differ from this note's table by up to 0.56 mV, and the model records have not
  been rerun with them.
- Sensitivity at TH 000 is set by noise, not by the trip. With noise the model misses the decode_10mv
  stretch row at tt, ss_hot and ff_hot (17 to 252 errors in 20 patterns), and at ss_cold it makes
  2 errors at 25 mV after decoding 10 to 22.5 mV cleanly.
- The settled baseline with noise at ff_hot gives 5 wrong bits and 224 extra DOUT edges in 2.4 s at
  20 mV and TH 001.
- False wakes at the nominal code cannot be counted in 315 s of record at any corner, and the Rice
  rates there stand unchecked. They also depend on the last octave of the ``.noise`` sweep and on the
  noise above its 1 MHz end, which was not simulated.
- The transfer was run at tt only and not at ss_cold, ss_hot or ff_hot, and its 1 and 2 mV points had
  not settled.
- The model does not reproduce the overload's rail hold, and the transistors do not recover in the
  1.9 ms of record after the burst. Overload recovery stays open.
