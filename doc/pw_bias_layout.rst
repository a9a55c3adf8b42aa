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

Every device is a set of identical fingers with vertical gates, one diffusion island per finger. The
schematic holds one instance per finger (``MP1_0`` to ``MP1_3`` for the four fingers of MP1), and a row
token that names no instance takes the next finger of that device. The script stops when an instance
is left undrawn or drawn twice. Each row has its
own guard ring (p-tap to VSS around NMOS rows and the resistor, n-tap to VDD in the PMOS rows' well).
Sources and drains leave upwards on metal 1 to tracks in the channel above the row, and gates leave
downwards to the channel below. Nets that reach more than one channel, the ports and the probed nodes
run on vertical metal 3 trunks. Bias, reference and supply trunks are left of the rows. The switching
trunks are right of the logic rows, with a VDD and a VSS trunk beside them, and the MIM capacitors sit
right of those and reach their trunks on metal 4.

Rows, bottom to top:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
     - Fingers
   * - resistor
     - RREF in 4 strips, RSN and RSP in 5 strips each, one dummy strip at each end
     - 0.35 um wide strips
   * - reference centroid (three rows)
     - MN1 in the centre of a 3 x 3 array of the eight MN2 units, dummies at every row end
     - 20 um / 5 um
   * - supply check (three rows)
     - the six-device replica MAD of the amplifier's P cascode stack, its copy MAM with the ``ready``
       inverter, and the N row with their sinks, the replica kick MAK and the hold reset MHG
     - 1 um / 16 um (MAD, MAM), minimum size logic
   * - N mirror
     - two fingers each of isig and irep around ithr, iocp, MNSP and MRN, end dummies
     - 20 um / 5 um (isig, irep), 25.55 um / 5 um (ithr), 5 um / 5 um
   * - N cascode
     - MNC1 and MNC2 in ABBA, the N stack diode MNSD, start-up cascodes, the output cascodes
     - 5 um / 1 um and 0.5 um
   * - N logic
     - strip clamps (MCRSNN, MCRSPN, MCLN), start-up detector copy MQN, kick switches, hold resets
       (MHB takes ``busy`` from the detector) and inverters
     - minimum size
   * - P logic
     - strip clamps (MCRSNP, MCRSPP, MCLR), hold charging sources and their cascodes, start-up detector P
       devices, inverters
     - minimum size, MHP and MOP 0.5 um / 20 um
   * - DAC (four rows)
     - the nine 2.5 nA units, each a series pair, spread over four rows with end dummies
     - 2 um / 15.7 um
   * - P mirror
     - iota and ict tails interdigitated, ibt and ibo interdigitated, ico and iocn, each group between dummies
     - 4 um / 2.13 um, 4 um / 1.035 and 1.045 um, 5.015 um / 5.25 um
   * - wide P cascode
     - igen, iota, ict, ibt and ibo cascodes, mirrored about the row centre
     - 5 um / 0.5 um
   * - P cascode
     - MPC1 and MPC2 in ABBA at both ends, the P stack diode MPSD, the DAC and one-unit cascodes
     - 5 um / 1 um
   * - P reference
     - MP1 and MP2 as ABBA ABBA around MQP, MPSN and igen at the outside, end dummies
     - 5 um / 5 um

Each cascode row is placed next to the lower devices it cascodes. The schematic repeats every finger,
resistor strip and dummy as an instance of its own (``cells/pw_bias.py``), so the layout and the
schematic have the same devices at the same sizes. Dummies have every terminal on their row's rail.

The kit's models depend strongly on finger width in weak inversion, so a mirror output keeps its ratio
over the corners only when it is built from its reference's own finger. igen uses four of MP2's 5 um /
5 um fingers, and the detector sinks use MN1's 20 um / 5 um finger. The sinks are therefore no longer
interdigitated, and they sit side by side in the N mirror row. Outputs at other ratios (the tails, ico,
iocn, the DAC units and the buffer devices) have their lengths set at tt against the fingered reference.
A single finger wider than about 25 um fails Magic's LU.3 in a PMOS row, so the wide P outputs stay in
several fingers.

The start-up and hold nets (``sense``, ``psense``, ``kickb``, ``pkick``, ``hc``, ``oc``, ``charge``,
``ocharge``, ``busy`` and the inverter chains) swing rail to rail. We keep them away from every bias line:

- their devices are gathered in the two logic rows, and their trunks are on the other side of the rows
  from the bias trunks, so no bias track crosses a switching trunk;
- in the logic rows the devices on bias lines (the kick switches and the charging sources) come first,
  so the bias tracks end before the switching terminals begin;
- within a channel the switching tracks lie next to their row, then the rail, then the quiet tracks;
- every ring is strapped to its rail at all four corners, and in a channel with a switching track the
  rail tracks run on to the VDD and VSS trunks beside the switching trunks, so a rail lies between
  the switching tracks and the other row's tracks along their whole length.

In the netlist from ``make extract`` no net of the hold chain (``charge`` to ``holdo``) has more than
0.05 fF to any bias or reference net.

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
     - 96,918 um2 (96,224 um2 before ``busy``, its reset and the delay kick capacitors CHF and COF;
       100,064 um2 with the latching PMOS they replaced)
     - signoff's lvs, commit d70afbd
   * - bias_core, worst output over 1.62 to 1.98 V
     - 0.128 % at tt, 0.163 % at ss_cold, 0.097 % at ss_hot, 0.213 % at ff_hot, limit 2 %
     - signoff's spec, commits fffb0fb and d70afbd (the same to three digits)
   * - bias_supply (whole receiver), worst output
     - 0.098 to 0.213 % (ff_hot)
     - run 2a42975
   * - startup, settle_us
     - 36.2 us at tt, 38.0 us at ss_cold, 45.0 us at ss_hot, 34.0 us at ff_hot (limit 50 us)
     - ``signoff sim ... startup``, commit d70afbd
   * - chain, 20 mV peak at the nominal codes
     - 0 bit errors, eye 37.2 us, no idle toggle, 2.65 uA at tt
     - run 2a42975
   * - startup, hold and holdo fall
     - 36.1 and 76.7 us at tt, 33.9 to 44.8 and 68.4 to 98.1 us over the four corners, once each
     - ``signoff sim ... startup``, commit d70afbd

The bias_core bench loads each output with the devices it meets in the receiver: followers on the
detector sinks with their gates on the generator's diodes, the DAC units into ``vthb``, lvt input pairs
on the two tails, the OTA's cascode-stack diodes and the comparator and buffer output diodes.
powerup_offset (-0.93 to -0.06 mV) and powerup_quiet are met at the four corners in the same startup
runs. Before ``holdo`` was given a slow fall, the DAC units dipped by up to 3.1 % for about 30 ns as it
fell at ff_hot. No mismatch run was made of pw_bias alone. The operating-point currents of the fingered
schematic and its extraction are listed in the pw_bias failure notes.

Known limits of this first cut:

- The cell is large for what it holds, because every net that leaves its channel gets a trunk and the
  DAC's 20 um devices set the width of four rows.
- Wiring and coupling on ``charge`` and ``ocharge`` (about 44 and 52 fF, with the Miller coupling
  to the first inverter outputs) slow both delays. CH and CO were trimmed from 8.6 and 12.2 um to 5.7
  and 9.6 um for the extracted view, and CH again to 4.7 um when the supply check lengthened its trunk. The schematic has no wiring, so its edges will come earlier. It
  was not rerun with the trimmed sizes.
- RREF, RSN and RSP are in one row but not interleaved with each other.
- Antenna rules are not run, and resistance is not extracted.
