#!/usr/bin/env python3
"""Types out pw_comp.sch, the comparator with its threshold DAC, from the device table below."""

import sys

from schematic import cap, mos, res, write

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("holdo", "ipin"), ("TH0", "ipin"), ("TH1", "ipin"), ("TH2", "ipin"), ("ict", "ipin"),
         ("ico", "ipin"), ("id0", "ipin"), ("id1", "ipin"), ("id2", "ipin"), ("id4", "ipin"), ("ihy", "ipin"), ("bb", "ipin"),
         ("vthb", "iopin"), ("DOUT", "opin")]

SIZES = dict(
    pair=(8, 10),          # input pair
    diode=(5.66, 7.07),    # latch diode loads
    cross=(6, 7.07),       # cross-coupled loads, B = 1.06
    second=(1, 4),         # second stage NMOS
    mirror=(1, 4),         # second stage PMOS mirror
    steer=(0.42, 0.35),    # DAC steering, least charge per edge
    limit=(2, 8),          # output pull-down limit
    limit_diode=(1, 8),
    threshold=173,         # res_xhigh_po length, 1.28 MOhm
)


def devices(size):
    out = []

    # INPUT PAIR AND LATCH LOADS
    out += [mos("M1", "pfet_01v8_lvt", "outa", "bb", "ict", "ict", *size["pair"], "80 um2, 1.8 mV offset sigma"),
            mos("M2", "pfet_01v8_lvt", "outb", "vtop", "ict", "ict", *size["pair"]),
            mos("M3", "nfet_01v8", "outa", "outa", "VSS", "VSS", *size["diode"], "40 um2, hysteresis sigma 1.9 mV"),
            mos("M4", "nfet_01v8", "outb", "outb", "VSS", "VSS", *size["diode"]),
            mos("M5", "nfet_01v8", "outa", "outb", "VSS", "VSS", *size["cross"], "B = 1.06, about 8 mV hysteresis at tt"),
            mos("M6", "nfet_01v8", "outb", "outa", "VSS", "VSS", *size["cross"])]

    # SECOND STAGE
    out += [mos("M7", "nfet_01v8", "mir", "outa", "VSS", "VSS", *size["second"], "0.3 of the branch current"),
            mos("M8", "nfet_01v8", "stage2", "outb", "VSS", "VSS", *size["second"]),
            mos("M9", "pfet_01v8", "mir", "mir", "VDD", "VDD", *size["mirror"], "mirror, low leakage"),
            mos("M10", "pfet_01v8", "stage2", "mir", "VDD", "VDD", *size["mirror"])]

    # OUTPUT STAGE
    out += [mos("M11", "pfet_01v8", "DOUT", "stage2", "VDD", "VDD", 1, 0.5, "output inverter"),
            mos("M12", "nfet_01v8", "DOUT", "stage2", "limit", "VSS", 1, 0.5),
            mos("M13", "nfet_01v8", "limit", "ico", "VSS", "VSS", *size["limit"], "pull-down limit 2x ico"),
            mos("M14", "nfet_01v8", "ico", "ico", "VSS", "VSS", *size["limit_diode"])]

    # THRESHOLD DAC
    # Each unit flows into vtop or straight into vthb, so vthb always takes the full scale.
    out.append(mos("M15", "pfet_01v8_lvt", "vtop", "VSS", "id0", "id0", *size["steer"], "DAC steering switches"))
    for bit, unit, number in (("0", "id1", 16), ("1", "id2", 18), ("2", "id4", 20)):
        out += [mos(f"M{number}", "pfet_01v8_lvt", "vtop", f"th{bit}_n", unit, unit, *size["steer"]),
                mos(f"M{number + 1}", "pfet_01v8_lvt", "vthb", f"th{bit}_p", unit, unit, *size["steer"])]
    number = 22
    for bit in "012":
        out += [mos(f"M{number}", "pfet_01v8", f"th{bit}_n", f"TH{bit}", "VDD", "VDD", 0.42, 0.5,
                    "bit inverters" if bit == "0" else ""),
                mos(f"M{number + 1}", "nfet_01v8", f"th{bit}_n", f"TH{bit}", "VSS", "VSS", 0.42, 0.5),
                mos(f"M{number + 2}", "pfet_01v8", f"th{bit}_p", f"th{bit}_n", "VDD", "VDD", 0.42, 0.5),
                mos(f"M{number + 3}", "nfet_01v8", f"th{bit}_p", f"th{bit}_n", "VSS", "VSS", 0.42, 0.5)]
        number += 4
    out.append(mos("M34", "pfet_01v8_lvt", "vthb", "VSS", "ihy", "ihy", *size["steer"], "hysteresis unit, idle"))
    out.append(res("R1", "res_xhigh_po_0p35", "vtop", "vthb", "VSS", 0.35, size["threshold"],
                   "1.28 MOhm, 4 mV per 3.1 nA unit"))
    out.append(cap("C1", "vtop", "vthb", 22.4, 22.4, "1 pF, slows a code step below the amplifier's recovery"))
    return out


if __name__ == "__main__":
    write(sys.argv, "pw_comp", PORTS, devices(SIZES))
