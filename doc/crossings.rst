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
