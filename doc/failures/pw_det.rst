pw_det design failures
======================

All figures below are from schematic simulations of ``cells/pw_det.sch`` in the
scratch decks named with each note.

Coupling capacitor too small
----------------------------

The first cut used 30 x 30 um MIM capacitors (1.8 pF). In ``rf.sp`` the gate
kept only 0.896 of the RFIN amplitude at tt and 0.884 at ff_hot, and the rise
of vdet with a 20 mV carrier was 1.38 mV at ss_hot, below the 1.45 mV the
chain needs.

The gate node carries about 0.21 pF (follower gate plus switch and
pseudo-resistor diffusion), more than we had allowed for. We enlarged the three
MIM capacitors to 48 x 48 um (4.7 pF). The coupling is now 0.951 to 0.962 and
the rise is 1.49 mV at ss_hot.

Gates not charged during hold
-----------------------------

In the first ``startup.sp`` run the hold path was a simple buffer with a
0.37 uA tail. At tt the gates had reached only 0.72 V when hold fell at 30 us,
against 1.07 V at the operating point, and they stayed there because the
pseudo-resistors take seconds to move them.

The 50 nA generator cannot charge three gate nodes of several pF in the time
available, and the buffer was slew limited. The final buffer has a 2.4 to
4 uA tail.

Buffer offset across supply corners
-----------------------------------

With a plain five-transistor buffer, ``ophold.sp`` showed an offset of
-2.6 mV at tt and -10.4 mV at ss_cold. Longer devices and lvt loads brought it
to about 1.5 mV, still above the 1 mV the start-up must reach.

The mirror diode and the buffer output sit at different drain voltages, and
the difference follows the supply from -0.4 V (ss_cold) to +0.3 V (ff_hot).
We added NMOS cascodes whose gates sit on igen, so both input devices see the
same drain voltage, and made the PMOS loads self-cascoded. The offset is now
between -0.16 mV (ss_cold) and +0.20 mV (ff_hot).

Two-stage buffer overshoot and release kick
-------------------------------------------

A two-stage Miller buffer fixed the offset but failed in ``startup.sp``. At
ff_hot the gates reached 1.39 V during the supply ramp against 0.98 V final,
because the output PMOS conducted while its gate was still low. vdet then
needed tens of microseconds to come down through its 50 nA sink. At the fall
of hold the charge on the Miller capacitor and on the output stage kicked igen
by up to 270 mV (tt), and the gates moved by 9 mV (tt) when the buffer stopped
before the gate switches had opened.

We went back to a single-stage buffer, whose output carries current only while
its tail flows, so nothing drives the gates before igen is valid. The buffer
tail and the park switch now take a delayed copy of hold (holdd, from a slow
inverter), so the gate switches open first. PU turns the load mirror off at
the same time.

Tail mirrored from vmid
-----------------------

Mirroring the buffer tail from vmid put 2.4 pF of gate on the generator and
slowed its start. At ss_cold (``startup.sp``) the gates were still 5 mV low
when hold fell. In an earlier run the gates had settled, but vdet was still
30 mV low at the fall of hold and its further rise reached the floating gate
through the follower gate-source capacitance, leaving the gate 2 mV high.

The tail is now a long NMOS (0.42/8 um) driven by holdd, with no load on vmid.
The gates now settle 24.5 us after the start of the ramp at ss_cold, 1.4 us
after igen itself, and the residual error after release is below 0.4 mV at
every corner.

Operating point fell back to a transient one
--------------------------------------------

At fs (1.8 V, 27 °C), sf, and ff with high passives, ngspice's gmin and
source stepping both failed on the whole receiver and it took a transient
operating point. With hold forced to either level in a scratch copy the
operating point converged, and removing PK, PSO or the gate switches also
made it converge. While Newton passed through a half-held state, PSO and PK
(then on holdd) conducted together, so the buffer drove its own input igen and
the Jacobian became nearly singular. The bias-line guesses in ``pins.inc`` did
not cure it and hid part of it.

PK now takes hold itself. The overlap with PSO at the fall of hold only ties the
buffer output to igen, which it already copies. The noise bench converges at
all twelve corners and crossings of ``benches/crossings.toml`` with no
``.nodeset`` at all, and the bias-line guesses were removed from ``pins.inc``.

The crossings then found the buffer's loop bench (TEST high) at ss_hot still
falling back. With the buffer's idle output floating, its level was left to
leakage. MSO now parks it at VSS while hold is low, and the same benches
converge again (``make crossings`` and the signoff corners).

Gate switches without overdrive at the lowest supply
----------------------------------------------------

The gate switches (PHS, PHR, PHT) and the buffer's output switch (PSO) were pfet_01v8 with their gates
at VSS during hold, so they passed ``igen`` (about 1.05 V) with only ``igen`` - abs(Vth) of overdrive,
47 mV at sf, 1.62 V, 0 C. There the gates charged at about 18 mV/us and were far from ``igen`` when
``hold`` fell on its own delay (``startup`` at that crossing on commit 105485b gave ``vbase`` at 0.129 V
and ``powerup_offset`` at -93.9 mV). The four switches are now pfet_01v8_lvt, and the hold delay waits
for a replica gate (``busy``). At the same crossing the gates are 1.1 mV from their operating point when
``hold`` falls and the pattern 200 us after the ramp decodes (``signoff sim benches/crossings.toml startup
--corner sf_low_cold``, extracted pw_bias, the other blocks as schematics).

In a scratch copy of that deck with the four switches and the replica's switch back on pfet_01v8, ``busy``
held the delay until 33 us, ``hold`` fell at 43 us instead of 34 us, and the gates were then within
0.3 mV of ``igen`` (schematic pw_bias, 150 us record).

Replica gate with no DC path
----------------------------

The replica gate of the release check first floated once released, and ``bias_supply`` at tt (TEST high)
fell back to a transient operating point. An NMOS that emptied it to VSS gave the operating point a DC
path but left the check's pair with only leakage paths, and six crossings of ``startup`` (commit
e96e507) then fell back to transient operating points, two of them into the threshold resistor's false
root. PXR now parks the replica on ``vfast``, which ``igen`` holds once released, and every operating
point of those runs and of the sixteen crossings converged in gmin stepping (commit 50f6b87).
