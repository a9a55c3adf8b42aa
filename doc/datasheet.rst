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
estimated wire loads. No part is drawn or extracted yet. Each figure names the bench and the run that
made it.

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

DATASHEET_TABLE

Typical operation
-----------------

.. image:: chain_tt.png

The plot is the ``chain`` bench at tt (``make demo``, schematic). After 200 us with no carrier the
pattern 0xCA71 arrives at 20 kb/s and 20 mV peak. ``bb`` rises 49 mV above ``vbase`` during a mark.
DOUT rises 8.2 us after the carrier starts and falls 23.4 to 24.0 us after it stops, because the falling
trip lies only a few millivolts above the baseline. Both lie inside the 37.5 us sampling instant of each
bit.

Power-up
--------

.. image:: startup_tt.png

pw_bias starts its reference with two kick detectors and then holds the detector's gate network on a
fast path while ``hold`` is high. ``hold`` falls 25 to 39 us after the start of a 10 us supply ramp, and
``holdo``, which keeps the amplifier in reset, falls 30 to 55 us later, at 59 to 93 us. DOUT can pulse
high during the first 20 us while the supply rises and is valid once ``holdo`` has fallen, so a host
should ignore DOUT for 100 us after power-up. The plot is the ``startup`` bench at tt (``make plots``,
schematic). HOLD_FIGURES

Trim and test
-------------

The rising threshold is set by TH as a DAC current into a poly resistor above ``vthb``. The design value
is 4 + 4 x code mV at 27 C, 12 mV at the nominal code 010. Only the nominal code is measured so far.
Stepping TH and GAIN through every code with no carrier gives no DOUT edge at any corner, and ``vbase``
moves by at most TRIM_FIGURE (``trim_step`` bench), mostly in a kick of about 3 us at each GAIN edge.
A TH step settles as a 1.5 us exponential.

With TEST high the buffer copies ``bb`` to TESTOUT into 20 pF. The movement of ``bb`` and of the bias
currents on a TEST edge, the largest carrier that still decodes and the recovery from overload are not
measured yet.

Limitations
-----------

- The kit's res_xhigh_po model loses its temperature coefficient in ngspice, so the drift of the
  reference current and of the threshold with temperature is not simulated.
- The kit's poly resistors make almost no thermal noise in ngspice ``.noise``. A scratch deck at tt gave
  1.9 nV/rtHz for a 634 kOhm res_xhigh_po against 103 nV/rtHz for 4kTR. The reference resistor's noise
  is therefore missing from the noise figure. By hand it moves every sink together by about 0.02 %
  rms in the 1 to 20 kHz band, about 9 uV at each follower, and it cancels between ``vdet`` and
  ``vbase`` to within their matching.
- Transient runs carry no device noise. The noise figure is a ``.noise`` estimate at the operating
  point.
- The stretch goal of decoding at 10 mV peak with TH 000 is missed (7 to 8 bit errors), with no false
  DOUT edge.
