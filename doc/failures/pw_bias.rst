pw_bias design failures
=======================

Figures below are schematic simulations of ``cells/pw_bias.sch`` with its outputs held at typical node
voltages by ideal sources, in scratch decks run outside the project's benches.

Start-up switch made a second zero-current state
------------------------------------------------

The first start-up device was one NMOS from the P gate line to the N gate line, switched on while a
sense node was high. The tt operating point came out with both lines at 27 mV, the switch fully on and
7.8 uA flowing in the stacks. Shorting the two lines removes the reference's positive feedback, so
that state is stable. We replaced the switch with two separate kicks (one pulls the P line down, one
pulls the N line up) and a third on the P cascode line.

Cascode lines too slow after the kick
-------------------------------------

With the kick on the gate lines only, the P cascode line was left near VDD and its stack, fed by 50 nA,
took about 60 us to pull it down, so the reference stayed below 10 % of its current at 100 us (tt,
10 us ramp). The kick now also pulls the P cascode line, and the kick stays on until a cascoded copy of
the N side conducts, not just until the N gate line rises. The large buffer and OTA cascodes were cut to
0.5 um length to lighten the line. Every output is now within 2 % of its operating point 16 to 27 us
after the start of the ramp at the four corners.

Sense pull-up won at ff_hot
---------------------------

The sense node's leakage pull-up was a 1 um pfet_01v8_lvt with its gate at VDD. At ff_hot it leaked
203 nA, more than the cascoded copy that should pull the node down, so the operating point kept the
kick on and every current ran eight times high. A 0.42 um lvt device at 1 um length leaks about 1 nA
there and still lifts the node from the off state.

Hold fell before the reference was up
-------------------------------------

The hold delay capacitor was charged by a copy of the P gate line, which the kick pulls far down, so
it charged in a few hundred nanoseconds and hold fell at 7.7 us. The reset device now holds the
capacitor while the kick is on, and the charging copy is a narrow, long, cascoded device. Hold falls at
17 to 27 us at the four corners.

Narrow, long PMOS aborts the ss corners
---------------------------------------

The 2 nA DAC units were first drawn as 0.42 um wide, 20 um long devices. At ss the kit's model bin for
that size has a negative pclm and ngspice stops with a fatal parameter error. The same size also lost
32 % of its current from 0 C to 70 C while the reference gained 25 %, so the threshold would not have
tracked. Each unit is now two 2 um by 20 um devices in series, about 3 nA, and follows the reference
within 6 % at the four corners. The threshold resistor is sized to this unit.

Narrow devices break the mirror ratios
--------------------------------------

Outputs built at 5 um width ran 30 % above their 20 um references, because the kit's PMOS has a strong
narrow-width effect in weak inversion. Every ratioed device is now at least 5 um wide and the one-unit
outputs are lengthened to compensate, which puts every output within 4 % of its nominal value at tt.

Stuck with the P cascodes off at ss_cold
----------------------------------------

At ss_cold the receiver's operating point fell back to ngspice's transient operating point, and a
transient run from that state kept the reference at about 4 nA. The P gate line was at 0.24 V, the P
cascode line near 0.94 V with every P cascode off, and the start-up sense node floated at 0.17 V
between two leakage currents, so no kick ran. A single sense node that only checks the N side cannot
see a dead P side, and at 0 C its leakage pull-up is too weak to decide anything. An uncascoded P copy
as pull-up fixed that state but latched the kick on at power-up, because the kick pulls the P gate line
down and strengthens that copy. The start-up now has two detectors, each a cascoded copy of one side
against a half-strength cascoded copy of the other, and each kicks only its own side. Both sides carry
the same branch current in normal operation, so neither kick can hold itself on, and the operating
point converges at all four corners.

Trapezoidal ringing in the start-up probes
------------------------------------------

The first full ``startup`` runs reported ``igen`` 2.7 % above its operating-point value 60 us into the
start from the held-off reference at tt, and the post stopped with the waveform outside its band. In a
copy of that deck (tt, schematic) every node voltage of pw_bias matched the operating point within
0.3 mV at that time, and extra 0 V probes in pw_det showed currents that alternated sign from one time step to the next, by up to 120 nA, with a
mean equal to the operating-point value. The trapezoidal rule rings in capacitor currents, and the
output samples of the deck happened to pick one phase of the ring. The ``startup`` deck now uses Gear
integration, and the same start reads within 0.1 % of the operating point (``startup`` bench, tt,
schematic).

Hold fell after 50 us
---------------------

With Gear integration every bias current of the ``startup`` bench settled within 2 % by 19 to 25 us at
the four corners, but the row still read 46 to 64 us. The fall of ``hold`` releases the detector's fast
path and kicks the ``igen`` line by up to 37 % for about 100 ns, and ``hold`` fell at 64 us at ss_hot.
The hold capacitor was halved to 0.15 pF. ``hold`` now falls at 26 to 39 us and the row reads 25.6 to
38.9 us (``signoff sim ... startup``, one corner at a time, schematic).

Layout: contact overlaps in the first drawing
---------------------------------------------

The first GDS from ``layout/pw_bias.tcl`` gave 2,596 errors in Magic's full deck (``make layout-drc``).
Local interconnect ended flush with every poly contact and every guard-ring contact (li.5 asks for
0.08 um past the contact in one direction), and metal 1 ended 0.03 um past the mcon at the resistor
heads and the ring taps (met1.5 asks for 0.06 um in one direction). The gate contacts now carry li
across the full gate length, the ring has a li strip 0.08 um wider than its contacts, and every strap
starts 0.06 um before its mcon. The next run reported no errors in either deck.

Layout: dummy count out of step with the script
-----------------------------------------------

The first run of the script stopped with ``key "MDPD2" not known in dictionary``. The DAC devices
were split over four rows, each with its own end dummies, while ``cells/pw_bias.py`` still typed two
DAC dummies. The schematic now has eight, and every row token must name a device of the netlist, so
such a slip stops the script before any GDS is written.

Layout: hold delay and DAC nodes loaded by the wiring
-----------------------------------------------------

The first extracted ``startup`` run (tt) gave ``hold`` at 51.9 us and ``holdo`` at 113.5 us, and
``id0`` never came back within 2 % of its operating point. The extraction showed 82 fF of wiring on
``charge``, of which 18 fF coupled to ``h1``, the first inverter's output, and 7 fF between ``hc`` and
the DAC node ``xid0``. The start-up and hold trunks were placed among the bias trunks and their tracks
ran the full width of the rows. The switching nets were given their own trunks next to the rows at
twice the pitch, behind the supply trunks, their devices were gathered in the two logic rows, the track
pitch went from 0.5 to 0.8 um and the capacitors moved beside the logic rows. ``charge`` then carried
55 fF with 9 fF to ``h1``, ``hold`` fell at 44.8 us and ``id0`` settled, but ``settle_us`` still
read 103.9 us because of a kick on ``ithr`` when ``holdo`` fell (next section).

Layout: holdo kicked ithr through a parallel track
--------------------------------------------------

When ``holdo`` fell, ``ithr`` moved by 23.5 % for about 0.1 us and the DAC units by 2 to 3 % (tt,
extracted), so ``settle_us`` read the holdo edge. The extraction gave 2.1 fF between ``ithr`` and
``o2``, the inverter output before ``holdo``. Both had tracks in the channel between the N cascode
row and the N logic row, on adjacent slots over about 50 um. ``holdo`` also had 0.8 fF to ``pg``.

The switching trunks and their capacitors moved to the right of the logic rows, away from the bias
trunks, and the devices on bias lines now come first in each logic row. Every ring is strapped to its
rail at all four corners, and in a channel with a switching track the rail tracks run on to a VDD and
a VSS trunk beside the switching ones, so a rail separates the switching tracks from the rest. The
largest coupling from the hold chain to a bias net fell below 0.05 fF, and the largest bias move at
the fall of ``holdo`` is 0.3 to 0.7 % over the four corners (schematic, tt: 0.3 %).

``hold`` still fell at 43.9 us and ``holdo`` at 101.2 us at tt against 30.3 and 69.2 us on the
schematic, because wiring and the coupling to the first inverter outputs load ``charge`` and
``ocharge`` (48 and 57 fF). Three runs at tt with CH and CO sides of 6.0/9.0, 6.5/9.5 and 7.0/10.0 um
moved the edges linearly, and CH and CO are now 5.7 and 9.6 um. ``hold`` and ``holdo`` fall at 30.1
and 68.8 us at tt, and ``settle_us`` reads 25.8 to 37.4 us over the four corners (``startup``, one
corner at a time, extracted).

Layout: operating point at ff_hot and ss_cold
---------------------------------------------

``bias_supply`` at ff_hot on the extracted pw_bias fell back to a transient operating point, with a
singular matrix at a resistor strip node during source stepping. That was cured in the receiver by
parking switch PK of pw_det on ``hold`` (see the pw_det notes). With the rerouted layout, ss_cold then
logged ``out of range for ^`` in a resistor body on ngspice's first direct Newton step, and signoff
refused the run although gmin stepping converged. The same deck with the previous layout passed, so
the failing step depends on the netlist order. ``bias_supply`` now starts its operating point with
gmin stepping (``.options noopiter``). It reads 0.177 % at ss_cold, and the same figures as without
the option at tt, ss_hot and ff_hot (0.140, 0.105 and 0.216 %).

Planted start-up fault gave no value
------------------------------------

A planted fault left the four kick switches (MSUN, MSUV, MSUP and MSUC) out of the schematic script
and the layout rows. In the ``startup`` bench the bias currents then stayed at a few picoamperes to
150 us, and the operating point fell back to a transient one, so the post stopped and ``bias_startup``
had no value at any corner. ``signoff run signoff/plesiowake.toml --only faults`` reported the fault
as not caught, because an item with no value is not a pass turned into a fail. Lengthening the
switches to 20 um instead left ``settle_us`` at 45.4 us (tt) and 37.9 us (ff_hot), and stopped
ngspice at ss_cold and ss_hot.

The ``startup`` deck now takes no operating point. Its three starts begin with ``uic`` from zero, the
final currents are the mean of the last 10 us of the 10 us ramp's record, and every live output must
end within a factor of two of its nominal value. A reference that is not live there is reported as
unsettled over the whole record (``settle_us`` = 150 us), and so is a start whose current ends outside
the 2 % band. With the kick switches left out, ``bias_startup`` reads 150 us at the four corners
(the fault's own run inside ``signoff run signoff/plesiowake.toml --only faults``), and the fault is
in the configuration.

False operating point in the reference resistor
-----------------------------------------------

At ff_hot the operating point of the ``startup`` deck (extracted pw_bias) converged through gmin
stepping to a state with the RREF strip nodes at +489, +326 and +163 V, ``rs`` at -0.73 V, ``pg`` at
-0.63 V and ``isig`` at 100 uA. The kit's res_xhigh_po body is r(1.1228 - 0.1228 sqrt(1 + (1.304 |V|
Efac)^2)), which turns negative at about 245 V across one of our 21.5 um strips, and nothing but the
strips themselves held the inner nodes. Some mismatch samples of the decision deck also stopped on
``out of range for ^`` in the first strip's body, because the first Newton steps sent its nodes towards
1e160 V.

A kit pd2nw diode was tried first as the upper clamp. In ngspice it behaved as about 75 MOhm to ground
on its anode (0.65 nA at 50 mV in a one-diode deck, against 2 pA of junction current), which moved
``isig`` by 2.6 % at ff_hot, so it was dropped. Each strip node now has the drain of an off minimum
PMOS (gate and source on VDD) and each inner node also the drain of an off minimum NMOS (gate and
source on VSS), so their junctions hold the nodes within a diode drop of the rails. They leak 3.3 to
3.9 pA each into the strip nodes at ff_hot, and ``isig`` moved by 0.007 %. The devices sit at the
start of the two logic rows.

Results with the clamps (extracted, scratch copies of the signoff decks unless named):

- ``startup`` at ff_hot converges to the real state (``isig`` 136.9 nA, as in the ``trim_step`` deck).
- Operating points of the decision deck at ss_cold, seeds 1 to 30: no failure, against two of 30
  (``out of range for ^`` in RREF's first strip) without the clamps.
- The same at ff_hot: one of 30 samples still stops, on ``out of range for ^`` in an RSN strip during
  gmin stepping (seed 8). Without the clamps one sample stopped the same way and another converged
  with ``isig`` at 2.6 nA.

The seeds draw different mismatch in each netlist, so the counts are not paired. Clamping all 38
inner nodes of RSN and RSP as well cleared the 30 ff_hot samples and passed DRC and LVS, but doubled
the cell (127,500 um2, 277 by 460 um, against 63,539 um2), because every clamped node takes a trunk
and a track in the resistor row's channels. RSN and RSP are now drawn as five strips each (76 and
84 um) with both clamps on their four inner nodes. A longer strip also needs a higher voltage before
its model turns negative (about 710 V for a 76 um strip, against 245 V for 21.5 um). Ten strips each
gave a larger cell (95,800 um2) than five. With five strips the cell is 87,316 um2 (194 by 450 um), ``core_supply`` reads 0.128 to
0.213 % over the four corners, and the decision deck's operating points at ss_cold and ff_hot, seeds
1 to 30 each, converge with no failure (``isig`` 76.0 to 86.2 nA and 131.4 to 146.0 nA).

Layout: finger geometry moved the bias currents
-----------------------------------------------

The layout drew MP1, MP2, igen, the detector sinks, the tails, the buffer devices and the cascodes as
several fingers, while the schematic held each as one wide device. In weak inversion the kit's models
depend strongly on finger width (at tt and V_SG = 0.6 V, one pfet_01v8 of 20 um / 5 um gave 42 pA and
four separate 5 um / 5 um fingers gave 68 pA), so the extracted currents left the schematic's. The
receiver's operating point at tt (``bias_supply`` on the extracted view) read isig and irep 6.0 % low,
ico and iocn 23 % low, iota and ict 6.7 % high and the DAC units 21.7 % low. The DAC units fell against
ithr, which shifted the comparator's trips and closed the chain bench's eye at tt (4 bit errors, eye
7.6 us).

The schematic now holds one instance per drawn finger, and the layout script takes the next instance
for each row token. Outputs that must track their reference are built from its finger (igen from four
of MP2's 5/5 fingers, the detector sinks from MN1's 20/5), and the other P outputs have their lengths
set at tt against the fingered P reference. ithr stays equal to irep plus the nine DAC units. Receiver
operating point, old schematic against the fingered schematic and its extraction (scratch operating-point
deck with the signoff corner files, pw_bias swapped in, other blocks schematic):

.. list-table::
   :header-rows: 1

   * - Output
     - Old schematic, tt (nA)
     - Fingered schematic, tt (nA)
     - Extracted, tt (nA)
     - Fingered schematic against old, ss_cold / ss_hot / ff_hot
   * - isig, irep
     - 101.70
     - 101.20
     - 101.20
     - -0.6 / -0.4 / -0.2 %
   * - ithr
     - 130.61
     - 129.50
     - 129.50
     - -1.0 / -0.7 / -0.5 %
   * - iocp
     - 24.12
     - 24.04
     - 24.04
     - -0.4 / -0.3 / -0.1 %
   * - ico, iocn
     - 24.21
     - 24.08
     - 24.08
     - -4.5 / +5.4 / +4.7 %
   * - igen
     - 102.55
     - 102.03
     - 102.03
     - -0.6 / -0.4 / -0.4 %
   * - iota, ict
     - 478.3
     - 475.2
     - 475.2
     - -2.2 / +1.0 / +1.4 %
   * - id0, id1, ihy (id2 and id4 in proportion)
     - 3.127
     - 3.119
     - 3.119
     - -2.9 / +4.0 / +3.2 %
   * - ibt
     - 1028.3
     - 1028.9
     - 1029.1
     - -1.5 / +1.3 / +2.3 %
   * - ibo
     - 1522.3
     - 1519.0
     - 1519.3
     - -1.8 / +0.9 / +2.1 %

ico, iocn and the DAC units are 3 to 5 % from the old schematic at the three outer corners. The old
values did not follow the reference there, because the narrow outputs were ratioed to a single 20 um
MP2. Against igen the new ico varies by 0.5 % over the four corners (old: 10 %), and the DAC unit by
5 % (old: 11 %). ithr is within 0.2 % of irep plus nine DAC units at tt and within 0.8 % at every
corner (old: up to 2.1 % at ss_hot). The old schematic's operating point at ss_hot needed node guesses
from the extraction, since every homotopy failed without them.

With the retuned fingers and the new extraction, the chain bench at tt decodes with no bit errors and
a 22.8 us eye (``signoff sim ... chain --corner tt``). It was not run at the other corners.

Holdo edge on ico at ff with high passives
------------------------------------------

``startup`` at the crossing ff_passive_high_cold (ff, 1.98 V, 0 °C, high resistors and capacitors) read
95.6 us against the 50 us of ``bias_startup``, with every current but ``ico`` settled at 39.2 us. The
fall of ``holdo`` at 95.6 us moved ``ico`` 2.06 % for about 2 ns. In pw_comp the edge pulls ``on`` and
``limit`` 1.8 mV below VSS through M14, and the gate of M15, on ``ico``, passes 0.37 mV of it to ``ico``
within about 10 ns. The ``ico`` pin of the extracted pw_bias carries 5.3 fF of wiring plus the drain of
its cascode, and their displacement current (0.42 nA) flows through the output probe. The reference,
the cascode lines and ``xico`` moved by less than 0.06 mV. The same kick is 1.24 % at ff_hot and 0.85 %
at tt (``signoff sim ... startup``, one corner at a time, extracted).

Nothing in the bias core was changed, because the step comes from the load. In a scratch copy of the
ff_passive_high_cold deck (10 us ramp only, extracted pw_bias) with pw_comp's C3 at 1 pF (22.6 um
side) instead of 0.5 pF, the kick on ``ico`` fell to 1.33 %, the largest one at the ``holdo`` fall was
1.67 % on ``ihy``, and ``settle_us`` read 39.3 us. That option is left to the rework of pw_comp's output
stage.

Hold delay rang at its trip
---------------------------

In the ``startup`` bench at tt (commit 105485b, extracted) ``hold`` fell and rose eight times between
33.0 and 33.8 us. ``charge`` rises at a few mV/us through the first inverter's trip, where the three
inverters have gain at every stage, and the fall of ``hold`` couples back onto ``charge`` through the
drawn wiring, so the chain rang until ``charge`` had passed the trip. Each ring switched the detector's
buffer, which pulled the gates 39 mV low. The first repair, a PMOS from VDD gated by the first inverter's
output, latched the node high once it tripped and gave one fall at every corner and crossing. Its DC
loop, though, left the operating point to a transient one in seven runs of the CI run of commit 39ece97
(``buffer_gain`` and ``buffer_loop`` at tt and ss_cold, ``bias_supply`` at ss_cold and two ``decision``
samples at ss_cold). A 20 fF MIM from the second inverter's output back to the node (CHF, COF) now kicks
the node on past its trip with no DC loop (rows ``hold_single`` and ``holdo_single``).

Start-up fault run lost its operating point
-------------------------------------------

Once the ``startup`` deck took an operating point before its starts (for the gate and ``vbase``
rows), the CI run of commit 168a13d missed the start-up fault: with the four kick switches left out,
the operating point of the faulted core fell back to a transient one at ss_cold and ss_hot, and the
post stopped there, so ``bias_startup`` gave no value at those corners instead of a failing one. A core
with no start-up circuit has a zero-current solution, and gmin and source stepping did not leave it
(op-only copies of the faulted ss_cold deck with a nodeset on the four bias lines, or with more
iterations and steps, also fell back). The startup post now reads the settling figures from its uic
records first and only then checks the operating point, which every later figure needs. Run by hand on
the run folders of ``signoff sim ... startup`` at ss_cold and ss_hot on the faulted copy of that commit
(extracted pw_bias), the new post printed ``settle_us`` 204.98 and 204.91 us against 50, with the bias
dead at the end of the ramp, as the old post had at tt and ff_hot.
