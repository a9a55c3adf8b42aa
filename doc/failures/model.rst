Behavioural model failures
==========================

The figures below come from ``signoff sim signoff/plesiowake.toml model`` at the four corners on the
working tree before each fix (schematic, pw_bias extracted).

Detector rise read before it had settled
----------------------------------------

The first model bench read the detector in a block deck of pw_bias, pw_det and pw_comp, with the
amplifier's inputs as 6.6 pF to ground, in 8 us steps of 5, 10, 20 and 30 mV. The model then gave
``bb`` 2 to 6.5 % below the receiver run (ss_cold: 46.7 against 49.9 mV).

The detector's rise has a fast part with the output pole (about 1 us) and a slow part of about 8 us,
which an AC run of the output impedance does not show. At ss_cold the 20 mV rise was 1.44 mV after
7 us and 1.59 mV after 30 us in the block deck, and 1.53 mV inside the receiver, where ``vdet`` carries
no grounded capacitor and more carrier ripple. A level entered from a larger one also settled from
above (10 mV after 30 mV read 0.41 mV against 0.34 mV from below).

The detector is now run inside the receiver, with levels that only rise (10, 20 and 30 mV, 30 and
20 us each), and only ``vdet`` - ``vbase`` is read. The law then fits the three levels within 0.9 %
and the model's ``bb`` lies 1.0 to 2.7 % below the transistors.

Noise record started from rest
------------------------------

The first noise record was added at the detector's output and filtered by the amplifier's poles from
rest, and its density was held flat above the top of the .noise sweep (1 MHz). The record then was not
stationary at its start, the rms frequency for Rice's formula came out at 509 kHz at tt, and the
pattern with noise read 8 bit errors at tt, which were not traced one by one. The record is now shaped
in the frequency domain, stationary from its first sample, with no noise above the sweep, and adds at
``bb``. The same pattern then reads no error at any corner.

The noise is also taken at the comparator's first stage (``outa`` - ``outb``) and referred to the
detector, so that the record and Rice's formula see the comparator's own noise and its first-stage
pole, which the density at ``bb`` alone leaves out.

One detector pole left DOUT early
---------------------------------

With the single pole from the detector's ``.ac`` run (157 kHz at tt), the model's DOUT fell 3.3 us before
the chain bench's after each mark at tt and its eye from idle was 40.8 us against 37.2 us on the
transistors. Fitting one pole to the detector's step record instead gave 97.6 kHz and an eye of
39.9 us. A third to two fifths of the detector's rise follows a pole near 40 kHz, which neither single
pole describes. The detector now has a fast and a slow pole and the slow pole's share, all three fitted
to the step record. The model's DOUT then falls 1.8 us early at tt and its eye is 39.2 us, because
``bb`` still decays faster in the model (about 4 us) than on the transistors (about 6 us) once the
carrier stops.
