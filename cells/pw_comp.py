#!/usr/bin/env python3
"""Types out pw_comp.sch, the comparator with its threshold DAC, from the device table below."""

import sys

from schematic import cap, diode, mos, res, write

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("holdo", "ipin"), ("TH0", "ipin"), ("TH1", "ipin"), ("TH2", "ipin"), ("ict", "ipin"),
         ("ico", "ipin"), ("id0", "ipin"), ("id1", "ipin"), ("id2", "ipin"), ("id4", "ipin"), ("ihy", "ipin"), ("bb", "ipin"),
         ("vthb", "iopin"), ("DOUT", "opin")]

SIZES = dict(
    pair=(12, 10),         # input pair
    diode=(8, 8),          # first stage diode loads
    cross=(4, 8),          # cross-coupled loads, B = 0.5
    second=(4, 8),         # second stage NMOS
    mirror=(2, 8),         # second stage PMOS mirror
    steer=(0.42, 0.35),    # DAC and hysteresis steering, least charge per edge
    limit=(18, 8),         # first gate pull-down limit
    limit_diode=(1, 8),
    threshold=42.0,        # res_xhigh_po segment length, a quarter of 1.24 MOhm
    coupling=54,           # MIM side
    pseudo=(0.42, 4),      # coupling pseudo-resistor halves
    rest=(1, 20),          # rest device
    rest_diode=(100, 0.5),
    rest_mirror=(1, 8),    # PMOS mirror unit
    rest_sink=(1, 8),      # the ico diode's own unit (M16)
    sink_units=8,
    threshold_kick=(0.42, 0.5),
    boost=(9, 8),          # extra pull-down while on is low, half of the limit
)


def devices(size):
    out = []

    # INPUT PAIR AND LOADS
    out += [mos("M1", "pfet_01v8_lvt", "outa", "coupled", "ict", "ict", *size["pair"], "120 um2, offset sigma under 2 mV"),
            mos("M2", "pfet_01v8_lvt", "outb", "vtop", "ict", "ict", *size["pair"]),
            mos("M3", "nfet_01v8", "outa", "outa", "VSS", "VSS", *size["diode"], "64 um2 against load mismatch"),
            mos("M4", "nfet_01v8", "outb", "outb", "VSS", "VSS", *size["diode"]),
            mos("M5", "nfet_01v8", "outa", "outb", "VSS", "VSS", *size["cross"],
                "B = 0.5, linear to about 25 mV of input, so no side collapses"),
            mos("M6", "nfet_01v8", "outb", "outa", "VSS", "VSS", *size["cross"])]

    # INPUT COUPLING
    # bb reaches the pair through C4, and the pair's gate rests at vthb, so the amplifier's offset at bb and
    # the threshold follower's offset against vbase leave the comparison. A pseudo-resistor alone leaves the
    # corner anywhere from millihertz to microhertz, and any junction on the gate then sets its level, so
    # every device on `coupled` sits in a well tied to vthb (n-wells, and for M47 and M48 a p-well in deep
    # n-well). M47 holds the gate at 16 to 27 GOhm over the corners (76 to 150 ms with C4) as a
    # subthreshold copy of the M48 diode, which takes about ico / 28 from VDD through the sink stack and a
    # 4:1 PMOS mirror. A PMOS rest pair cannot be biased, because vthb is far below a PMOS threshold.
    # The hold shorts the gate at power-up.
    out += [cap("C4", "coupled", "bb", size["coupling"], size["coupling"], "6 pF, the pair's gate takes 3 % of the swing"),
            mos("M42", "pfet_01v8", "restore", "coupled", "coupled", "vthb", *size["pseudo"], "pseudo-resistor for large steps"),
            mos("M43", "pfet_01v8", "restore", "vthb", "vthb", "vthb", *size["pseudo"]),
            mos("M44", "pfet_01v8_lvt", "vthb", "holdb", "coupled", "vthb", 1, 0.35, "hold short, as in the amplifier"),
            mos("M45", "pfet_01v8", "holdb", "holdo", "VDD", "VDD", 0.42, 8, "long, with C6 for a slow edge"),
            mos("M46", "nfet_01v8", "holdb", "holdo", "VSS", "VSS", 0.42, 8),
            cap("C6", "holdb", "VSS", 6.92, 6.92, "0.1 pF, so the switch's charge does not kick the DAC units"),
            mos("M47", "nfet_01v8", "coupled", "rest", "vthb", "vthb", *size["rest"],
                "about 1 pA, so U_T / I near 20 GOhm; 0.42 um wide gives NaN at zero V_DS at ss"),
            mos("M48", "nfet_01v8", "rest", "rest", "vthb", "vthb", *size["rest_diode"],
                "615 to 757 times M47 as simulated, not its W/L ratio"),
            mos("M49", "pfet_01v8", "rest", "rest_mirror", "VDD", "VDD", *size["rest_mirror"], "one unit of four")]
    out += [mos(f"M50_{index}", "pfet_01v8", "rest_mirror", "rest_mirror", "VDD", "VDD", *size["rest_mirror"],
                "four units, 4:1" if index == 0 else "") for index in range(4)]

    # REST SINK
    # Eight units of the ico diode in series carry ico / 7.1 within 1 % at every corner, for a few
    # nanoamperes of supply.
    stack = ["rest_mirror"] + [f"sink{index}" for index in range(1, size["sink_units"])] + ["VSS"]
    for index in range(size["sink_units"]):
        out.append(mos(f"M{51 + index}", "nfet_01v8", stack[index], "ico", stack[index + 1], "VSS", *size["rest_sink"],
                       "ico / 7 in series units" if index == 0 else ""))

    # SECOND STAGE
    out += [mos("M7", "nfet_01v8", "mir", "outa", "VSS", "VSS", *size["second"], "half the diode, 67 nA, sets the stage2 slew"),
            mos("M8", "nfet_01v8", "stage2", "outb", "VSS", "VSS", *size["second"]),
            mos("M9", "pfet_01v8", "mir", "mir", "VDD", "VDD", *size["mirror"], "mirror, low leakage"),
            mos("M10", "pfet_01v8", "stage2", "mir", "VDD", "VDD", *size["mirror"])]

    # OUTPUT STAGE
    # The first gate is a NOR with holdo, so DOUT stays low until the amplifier is released. Only the
    # stage2 side of its pull-down is limited, because ico is not yet flowing early in the supply ramp.
    # From every node at 0 V, onb must start high before its inverter can drive, or DOUT rises at once.
    # While stage2 moves slowly through the NOR's trip, on crosses the next inverter's trip just as slowly,
    # and onb could rise part way and fall back. So the NOR has hysteresis of its own: while onb is high
    # (on low) a second pull-down branch, its own stage2 device and 9x ico, joins M13 and M15. Whichever
    # of M13 or the limit sets the pull-down at the trip, it is stronger while on is low, so stage2 must
    # fall further to lift on. Once on passes the inverter's trip, the branch completes the edge.
    out += [mos("M11", "pfet_01v8", "nor", "holdo", "VDD", "VDD", 1, 0.5, "NOR of stage2 and holdo"),
            mos("M12", "pfet_01v8", "on", "stage2", "nor", "VDD", 0.42, 1,
                "at 18x ico it trips near V(mir)"),
            mos("M13", "nfet_01v8", "on", "stage2", "limit", "VSS", 0.42, 0.5),
            mos("M14", "nfet_01v8", "on", "holdo", "VSS", "VSS", 0.42, 0.5),
            mos("M15", "nfet_01v8", "limit", "ico", "VSS", "VSS", *size["limit"],
                "18x ico, only while stage2 is mid-rail"),
            mos("M16", "nfet_01v8", "ico", "ico", "VSS", "VSS", *size["limit_diode"]),
            cap("C3", "ico", "VSS", 16, 16, "0.5 pF, keeps the holdo edge off the ico line"),
            mos("M17", "pfet_01v8", "onb", "on", "VDD", "VDD", 0.42, 0.5, "inverters"),
            mos("M18", "nfet_01v8", "onb", "on", "VSS", "VSS", 0.42, 0.5),
            mos("M19", "pfet_01v8", "DOUT", "onb", "VDD", "VDD", 1, 0.5, "drives 0.1 pF"),
            mos("M20", "nfet_01v8", "DOUT", "onb", "VSS", "VSS", 1, 0.5),
            cap("C5", "onb", "VDD", 4, 4, "lifts onb with VDD, so DOUT starts low"),
            mos("M69", "nfet_01v8", "on", "stage2", "second", "VSS", 0.42, 0.5, "a second M13 while on is low"),
            mos("M67", "nfet_01v8", "second", "onb", "boost", "VSS", 0.42, 0.5, "output hysteresis switch"),
            mos("M68", "nfet_01v8", "boost", "ico", "VSS", "VSS", *size["boost"],
                "9x ico, so the limit is 27x ico while on is low")]

    # THRESHOLD DAC
    # Each unit flows into vtop or straight into vthb, so vthb always takes the full scale.
    out.append(mos("M21", "pfet_01v8_lvt", "vtop", "VSS", "id0", "id0", *size["steer"], "DAC steering switches"))
    for bit, unit, number in (("0", "id1", 22), ("1", "id2", 24), ("2", "id4", 26)):
        out += [mos(f"M{number}", "pfet_01v8_lvt", "vtop", f"th{bit}_n", unit, unit, *size["steer"]),
                mos(f"M{number + 1}", "pfet_01v8_lvt", "vthb", f"th{bit}_p", unit, unit, *size["steer"])]
    number = 28
    for bit in "012":
        out += [mos(f"M{number}", "pfet_01v8", f"th{bit}_n", f"TH{bit}", "VDD", "VDD", 0.42, 0.5,
                    "bit inverters" if bit == "0" else ""),
                mos(f"M{number + 1}", "nfet_01v8", f"th{bit}_n", f"TH{bit}", "VSS", "VSS", 0.42, 0.5),
                mos(f"M{number + 2}", "pfet_01v8", f"th{bit}_p", f"th{bit}_n", "VDD", "VDD", 0.42, 0.5),
                mos(f"M{number + 3}", "nfet_01v8", f"th{bit}_p", f"th{bit}_n", "VSS", "VSS", 0.42, 0.5)]
        number += 4

    # HYSTERESIS
    # One DAC unit flows into vtop while the output is low and into the tap a quarter of the way up the
    # threshold resistor while it is high. The hysteresis is then three quarters of a threshold step and
    # matches like the DAC, and the falling trip sits a quarter step above the code's threshold.
    # The unit's step reaches vtop only through C1 and the resistor, while the steering edges and the
    # pair's swing move vtop and the input about 0.2 mV the wrong way at once, enough to flip the output
    # back on a slow input. M66 steps vtop the right way at the edge itself by its gate charge from onb.
    out += [mos("M40", "pfet_01v8_lvt", "vtop", "on", "ihy", "ihy", *size["steer"], "hysteresis steering"),
            mos("M41", "pfet_01v8_lvt", "tap", "onb", "ihy", "ihy", *size["steer"]),
            mos("M66", "nfet_01v8", "vtop", "onb", "vtop", "VSS", *size["threshold_kick"],
                "gate charge, 0.6 to 1.5 mV on vtop; a larger step reaches bb through the pair")]

    # THRESHOLD RESISTOR
    out += [res("R1", "res_xhigh_po_0p35", "vtop", "tap", "VSS", 0.35, 3 * size["threshold"],
                "1.24 MOhm, 4 mV per 3.1 nA unit at bb after the 3 % loss in C4"),
            res("R2", "res_xhigh_po_0p35", "tap", "vthb", "VSS", 0.35, size["threshold"])]
    out.append(cap("C1", "vtop", "vthb", 22.4, 22.4, "1 pF, slows a code step below the amplifier's recovery"))
    out.append(cap("C2", "tap", "vthb", 7, 7, "0.1 pF, damps the tap against the steering edges"))

    # CLAMPS
    # Nothing else holds vtop and the tap below VSS, and the poly model's voltage coefficient turns negative
    # at hundreds of volts, so Newton could settle there (vtop at -32 kV at ff, 0 C, high passives). The
    # junctions are reverse biased by about 0.5 V in use and leak femtoamperes.
    out += [diode("D1", "diode_pw2nd_05v5", "VSS", "vtop", 0.2025, 1.8, "minimum n+ junctions"),
            diode("D2", "diode_pw2nd_05v5", "VSS", "tap", 0.2025, 1.8)]
    return out


if __name__ == "__main__":
    write(sys.argv, "pw_comp", PORTS, devices(SIZES))
