Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the
plan. They worked concrete cases by hand and reported nine faults, each with its failing case. A second
reading of the plan added two more cases (10 and 11). Case 12 was found in simulation and changed the
hold scheme of the plan, so it is listed here too. The plan was changed for every one of them and no
limit of the specification was eased. The last column names the bench or test that now covers each case.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - NMOS followers rise with the carrier, but the planned amplifier inverted, so ``bb`` fell by about
       60 mV while the comparator waited for a rise. Every mark was lost at every corner.
     - high
     - Symmetric capacitive-feedback amplifier with ``vdet`` on the non-inverting input and ``vbase`` on
       the inverting one, so ``bb`` rises with the carrier.
     - ``chain`` bench, rows ``decode_typical`` and ``decode``
   * - 2
     - The threshold DAC's current returned through the replica follower. At some codes the replica cut
       off, a code step moved ``vbase`` by about 25 mV and the replica's noise rose to 46 to 73 uV.
     - high
     - A third matched follower makes ``vthb``. The DAC's full scale always flows into ``vthb``, so
       ``vbase`` carries only its own sink.
     - ``trim_step`` bench, rows ``trim_vbase`` and ``trim_quiet``; ``noise`` bench
   * - 3
     - At ss_cold and 1.62 V the regular PMOS pair left too little room for a cascoded tail, and the tail
       currents fell by several percent.
     - high
     - pfet_01v8_lvt input pairs with their wells on their sources, ``vbase`` near 0.45 V, and at least
       4 U_T across every tail cascode.
     - ``bias_supply`` at every corner; row ``tail_headroom`` at ss_cold
   * - 4
     - A plain current-mirror OTA gave a closed-loop gain of 25 instead of 31.6, and a small coupling
       capacitor lost another quarter of the detector's output. At ss_hot ``bb`` barely reached the trip.
     - high
     - Cascoded OTA output branch (at least 66 dB), coupling MIM at least ten times the gate node,
       threshold recentred to 4 + 4 x code mV with 3 mV of hysteresis.
     - ``chain`` at every corner; rows ``ota_gain`` and ``ota_highpass``
   * - 5
     - From power-up the detector gates reach their DC only through pseudo-resistors, so the detector sinks
       were still out of compliance at 300 us and the start-up bench took a wrong final value.
     - high
     - ``hold`` from pw_bias shorts the detector's and the OTA's pseudo-resistors until the bias is up.
       Final values come from the same deck's operating point, detector sinks included.
     - ``startup`` bench at every corner, row ``bias_startup``
   * - 6
     - At 16 GOhm a picoampere of junction current or simulator gmin on a summing node moves ``bb`` by
       16 mV, more than the falling trip's margin.
     - high
     - Pseudo-resistor wells tied to their own terminals, no other diffusion on a summing node, leakage
       times pseudo-resistance below 1 mV at ff_hot.
     - row ``bb_offset`` from the ``chain`` operating point at every corner
   * - 7
     - The noise budget was worked at 27 C without flicker. At ss_hot the thermal part alone is 26.5 uV
       and flicker on small devices took the total past 50 uV.
     - high
     - Budget at 70 C with flicker: followers and sinks of at least 50 um2, OTA mirrors of at least
       100 um2, lvt PMOS pairs.
     - ``noise`` bench at ss_hot, row ``noise``
   * - 8
     - The cascode stacks were fed from cascoded copies of the reference, so a state with every cascode off
       was a second DC solution that a kick on the reference alone could not leave.
     - high
     - Stacks fed from uncascoded copies. The start-up kicks both gate lines and the P cascode line until a
       cascoded copy of the reference conducts.
     - ``startup`` bench from zero, from the held-off reference at full supply, and with a 1 ms ramp
   * - 9
     - The gate generator's noise reached the replica directly but the signal gate through a pseudo-resistor,
       so it did not cancel and took the whole noise budget.
     - medium
     - Replica and threshold gates get the same pseudo-resistor and an equal MIM to VSS as the signal gate.
     - ``noise`` bench at ss_hot
   * - 10
     - A repeated DC-balanced pattern settles around the baseline once the high-pass has removed its mean,
       so marks reach only half the swing. At ss_hot that is 18.5 mV against a 22.9 mV rising trip at
       code 100, and DOUT stays low after about six repetitions.
     - high
     - The nominal threshold code is 010 (12 mV at 27 C, 13.7 mV at 70 C), below half the smallest swing.
     - row ``decode_settled`` at every corner
   * - 11
     - Mismatch in the comparator's cross-coupled loads can cancel its 3 mV of hysteresis, and no corner
       run shows it because corners have no mismatch and transients no device noise.
     - medium
     - Both trips are measured in every ``comp_offset`` sample, and mean hysteresis minus three sigma must
       stay above zero. The cross-coupled loads have a ratio of 1.06 and 40 um2 each, which gives a mean
       of about 8.5 mV and a sigma of about 1.9 mV over 30 samples at tt.
     - ``comp_offset`` bench, row ``comp_hysteresis``
   * - 12
     - One ``hold`` released the detector and the amplifier together. At ss_cold (a copy of the
       ``startup`` deck that also wrote ``bb`` and ``vbase``, schematic) ``vdet`` and ``vbase``
       were still rising at different rates then, and their difference moved by 0.6 mV afterwards. Times
       31.6 that left ``bb`` 22 mV above ``vbase`` and DOUT high, for the high-pass time of about 100 ms.
     - high
     - pw_bias makes a second line, ``holdo``, that falls 30 to 55 us after ``hold`` and releases only the
       amplifier. Its switches have slow edges, so the release does not kick the bias sinks.
     - ``startup`` bench, rows ``powerup_offset`` and ``powerup_quiet``
