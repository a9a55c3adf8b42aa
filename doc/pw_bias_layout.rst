pw_bias layout
==============

The bias core is drawn by ``layout/pw_bias.tcl``, a Magic script that reads the device sizes and nets
from the schematic's netlist (``build/pw_bias.spice``) and places them in rows of fingers. ``make
layout`` writes ``build/layout/pw_bias.gds`` and ``.mag``, ``make layout-drc`` runs Magic's full deck,
``make extract`` writes the capacitance-only netlist through ``signoff extract``, and
``make doc/pw_bias_layout.png`` renders the picture below with KLayout.

.. image:: pw_bias_layout.png

Floorplan
---------

Every device is a set of identical fingers with vertical gates, one diffusion island per finger. A
device listed four times in a row is drawn as four fingers of a quarter of its width. Each row has its
own guard ring (p-tap to VSS around NMOS rows and the resistor, n-tap to VDD in the PMOS rows' well).
Sources and drains leave upwards on metal 1 to tracks in the channel above the row, and gates leave
downwards to the channel below. Nets that reach more than one channel, the ports and the probed nodes
run on vertical metal 3 trunks left of the rows. The MIM capacitors sit left of the trunks beside the
logic rows and reach their trunks on metal 4.

Rows, bottom to top:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
     - Fingers
   * - resistor
     - RREF in 4 strips, RSN and RSP in 20 strips each, one dummy strip at each end
     - 0.35 um wide strips
   * - reference centroid (three rows)
     - MN1 in the centre of a 3 x 3 array of the eight MN2 units, dummies at every row end
     - 20 um / 5 um
   * - N mirror
     - isig, irep, ithr and iocp lower devices, MNSP and MRN, interdigitated, end dummies
     - 5 um / 5 um
   * - N cascode
     - MNC1 and MNC2 in ABBA, the N stack diode MNSD, start-up cascodes, the output cascodes
     - 5 um / 1 um and 0.5 um
   * - N logic
     - start-up detector copy MQN, kick switches, hold resets and inverters
     - minimum size
   * - P logic
     - hold charging sources and their cascodes, start-up detector P devices, inverters
     - minimum size, MHP and MOP 0.5 um / 20 um
   * - DAC (four rows)
     - the nine 2.5 nA units, each a series pair, spread over four rows with end dummies
     - 2 um / 20 um
   * - P mirror
     - iota and ict tails interdigitated, ibt and ibo interdigitated, ico and iocn, each group between dummies
     - 4 um / 2 um, 4 um / 1 um, 5 um / 6.6 um
   * - wide P cascode
     - igen, iota, ict, ibt and ibo cascodes, mirrored about the row centre
     - 5 um / 0.5 um
   * - P cascode
     - MPC1 and MPC2 in ABBA at both ends, the P stack diode MPSD, the DAC and one-unit cascodes
     - 5 um / 1 um
   * - P reference
     - MP1 and MP2 as ABBA ABBA around MQP, MPSN and igen at the outside, end dummies
     - 5 um / 5 um

Each cascode row is placed next to the lower devices it cascodes. The schematic repeats every resistor
strip and every dummy as an instance of its own (``cells/pw_bias.py``), so the layout and the schematic
have the same devices. Dummies have every terminal on their row's rail.

The start-up and hold nets (``sense``, ``psense``, ``kickb``, ``pkick``, ``charge``, ``ocharge`` and
the inverter chains) swing rail to rail. Their trunks sit next to the rows at twice the trunk pitch,
with the VDD and VSS trunks between them and the bias trunks, and their devices are gathered in the two
logic rows so that their tracks stay short.

Labels
------

Every port and the nodes that the benches probe are labelled on their metal 3 trunks in the top cell.

.. list-table::
   :header-rows: 1

   * - Net
     - Why it is labelled
   * - VDD, VSS, hold, holdo, isig ... ibo
     - ports, in the schematic's order
   * - ng, pg, vcn, vcp
     - operating-point guesses and the start-up bench's initial conditions
   * - xiota, xict
     - the chain bench's tail headroom figure

Results
-------

DRC, LVS and extraction come from ``signoff run signoff/pw_bias.toml``. The bias figures come from
``signoff sim``, one bench at one corner, with pw_bias extracted (capacitance only) unless marked
schematic.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - Magic DRC, drc(full)
     - no errors
     - ``make layout-drc`` and signoff's drc
   * - KLayout DRC, sky130A_mr.drc
     - no errors
     - signoff's drc
   * - LVS, Magic and netgen
     - match
     - signoff's lvs
   * - Area
     - 77,491 um2
     - signoff's lvs
   * - bias_core, worst output over 1.62 to 1.98 V
     - 0.10 to 0.22 % over tt, ss_cold, ss_hot and ff_hot (ff_hot worst), limit 2 %
     - signoff's spec
   * - bias_supply (whole receiver), worst output
     - 0.140 % at tt, 0.178 % at ss_cold, no operating point at ff_hot
     - ``signoff sim ... bias_supply``
   * - bias_supply on the schematic, for comparison
     - 0.099 % at tt, 0.077 % at ff_hot
     - ``signoff sim ... bias_supply --schematic``
   * - startup, settle_us
     - 103.9 us at tt (limit 50 us), hold falls at 44.8 us and holdo at 103.8 us
     - ``signoff sim ... startup``

The bias_core bench loads each output with the devices it meets in the receiver: followers on the
detector sinks with their gates on the generator's diodes, the DAC units into ``vthb``, lvt input pairs
on the two tails, the OTA's cascode-stack diodes and the comparator and buffer output diodes.
bias_supply at ss_hot and the other receiver benches were not run on the extracted view, and no
mismatch run was made.

Known limits of this first cut:

- The cell is large for what it holds, because every net that leaves its channel gets a trunk and the
  DAC's 20 um devices set the width of four rows.
- Wire capacitance on the slow nets is real. The hold delay's charging node carries about 55 fF of
  wiring on its 0.15 pF capacitor, which delays ``hold`` against the schematic.
- The startup row is missed on the extracted view: ``ithr`` dips by 23.5 % for a short time when
  ``holdo`` falls, and ``holdo`` falls at 103.8 us. The source of that kick is not found yet.
- At ff_hot the whole receiver's operating point does not converge with the extracted pw_bias (gmin
  and source stepping both fail), although it does with the schematic and the block converges alone.
- RREF, RSN and RSP are in one row but not interleaved with each other.
- Antenna rules are not run, and resistance is not extracted.
