#!/usr/bin/env python3
"""Types out pw_ota.sch, the baseband amplifier, from the device table below."""

import sys

from schematic import cap, mos, write

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("hold", "ipin"), ("GAIN0", "ipin"), ("GAIN1", "ipin"),
         ("iota", "iopin"), ("iocn", "iopin"), ("iocp", "iopin"), ("vdet", "ipin"), ("vbase", "ipin"),
         ("bb", "opin"), ("fb", "ipin")]

# SIZES
INPUT = (50, 1)
N_MIRROR, N_CASCODE = (20, 5), (40, 1)
P_MIRROR, P_CASCODE = (20, 5), (30, 0.5)
N_STACK = (0.6, 20)
P_STACK, P_STACK_COUNT = (1, 8), 2
PSEUDO = (0.42, 4)
HOLD_SWITCH, HOLD_DUMMY = (1, 0.35), (0.5, 0.35)
GAIN_SWITCH = (0.42, 0.15)
INVERTER = (0.42, 1)
SLOW_DRIVER = (0.42, 8)
UNIT = 6.92              # 0.1 pF MIM unit
INPUT_UNITS = 66

DIGITAL = {"hold", "holdb", "holdd", "GAIN0", "GAIN1", "g0n", "g0p", "g1n", "g1p"}


def devices():
    out = []

    # INPUT PAIR AND MIRRORS
    out += [mos("M1", "pfet_01v8_lvt", "da", "xp", "iota", "iota", *INPUT, "lvt, weak inversion, 50 um2"),
            mos("M2", "pfet_01v8_lvt", "db", "xn", "iota", "iota", *INPUT)]
    out += [mos("M3", "nfet_01v8", "sa", "da", "VSS", "VSS", *N_MIRROR, "100 um2, flicker"),
            mos("M4", "nfet_01v8", "da", "iocn", "sa", "VSS", *N_CASCODE, "wide, weak inversion cascode"),
            mos("M5", "nfet_01v8", "so", "da", "VSS", "VSS", *N_MIRROR),
            mos("M6", "nfet_01v8", "bb", "iocn", "so", "VSS", *N_CASCODE),
            mos("M7", "nfet_01v8", "sb", "db", "VSS", "VSS", *N_MIRROR),
            mos("M8", "nfet_01v8", "db", "iocn", "sb", "VSS", *N_CASCODE),
            mos("M9", "nfet_01v8", "sc", "db", "VSS", "VSS", *N_MIRROR),
            mos("M10", "nfet_01v8", "gp", "iocn", "sc", "VSS", *N_CASCODE)]
    out += [mos("M11", "pfet_01v8", "sp", "gp", "VDD", "VDD", *P_MIRROR, "100 um2, flicker"),
            mos("M12", "pfet_01v8", "gp", "iocp", "sp", "VDD", *P_CASCODE, "wide, weak inversion cascode"),
            mos("M13", "pfet_01v8", "sq", "gp", "VDD", "VDD", *P_MIRROR),
            mos("M14", "pfet_01v8", "bb", "iocp", "sq", "VDD", *P_CASCODE)]

    # CASCODE GATE STACKS
    out.append(mos("M15", "nfet_01v8", "iocn", "iocn", "VSS", "VSS", *N_STACK, "long L, mirror VDS 0.15 V"))
    nodes = ["iocp", "pcas1", "VDD"]
    for index in range(P_STACK_COUNT):
        out.append(mos(f"M{16 + index}", "pfet_01v8", nodes[index], "iocp", nodes[index + 1], "VDD", *P_STACK,
                       "long L, mirror VSD 0.2 V" if index == 0 else ""))

    # PSEUDO-RESISTORS
    out += [mos("M18", "pfet_01v8", "rn", "xn", "xn", "xn", *PSEUDO, "pseudo-resistor, gate to own end"),
            mos("M19", "pfet_01v8", "rn", "fb", "fb", "fb", *PSEUDO),
            mos("M20", "pfet_01v8", "rp", "xp", "xp", "xp", *PSEUDO),
            mos("M21", "pfet_01v8", "rp", "vbase", "vbase", "vbase", *PSEUDO)]

    # HOLD SWITCHES
    # Each dummy has source, drain and well on its summing node, so it adds charge but no biased junction.
    out += [mos("M22", "pfet_01v8_lvt", "fb", "holdb", "xn", "xn", *HOLD_SWITCH, "1 um, low charge injection"),
            mos("M23", "pfet_01v8_lvt", "vbase", "holdb", "xp", "xp", *HOLD_SWITCH),
            mos("M24", "pfet_01v8_lvt", "xn", "holdd", "xn", "xn", *HOLD_DUMMY, "half-size charge dummy"),
            mos("M25", "pfet_01v8_lvt", "xp", "holdd", "xp", "xp", *HOLD_DUMMY)]

    # GAIN SWITCHES
    out += [mos("M26", "nfet_01v8", "fb", "g0n", "f0", "VSS", *GAIN_SWITCH, "Cf plate switches"),
            mos("M27", "nfet_01v8", "vbase", "g0p", "f0", "VSS", *GAIN_SWITCH),
            mos("M28", "nfet_01v8", "fb", "g1n", "f1", "VSS", *GAIN_SWITCH),
            mos("M29", "nfet_01v8", "vbase", "g1p", "f1", "VSS", *GAIN_SWITCH)]

    # PIN DRIVERS
    number = 30
    for source, sink in (("hold", "holdb"), ("holdb", "holdd"), ("GAIN0", "g0n"), ("g0n", "g0p"),
                         ("GAIN1", "g1n"), ("g1n", "g1p")):
        out += [mos(f"M{number}", "nfet_01v8", sink, source, "VSS", "VSS", *SLOW_DRIVER, "slow pin drivers" if number == 30 else ""),
                mos(f"M{number + 1}", "pfet_01v8", sink, source, "VDD", "VDD", *SLOW_DRIVER)]
        number += 2

    # CAPACITORS
    # Every capacitor is built of one 0.1 pF unit, so ratios hold across corners.
    for side, top, bottom in (("p", "xp", "vdet"), ("n", "xn", "vbase")):
        for index in range(INPUT_UNITS):
            out.append(cap(f"Cin{side}{index + 1}", top, bottom, UNIT, UNIT,
                           "66 units of 0.1 pF" if side == "p" and index == 0 else ""))
    out += [cap("Cf1", "xn", "fb", UNIT, UNIT, "Cf 0.1 pF units"), cap("Cf2", "xn", "f0", UNIT, UNIT),
            cap("Cf3", "xn", "f1", UNIT, UNIT), cap("Cf4", "xn", "f1", UNIT, UNIT)]
    out += [cap(f"Cp{index + 1}", "xp", "vbase", UNIT, UNIT, "0.4 pF, matches xn side" if index == 0 else "")
            for index in range(4)]
    out.append(cap("Cc1", "bb", "VSS", UNIT, UNIT, "0.1 pF, phase margin"))

    # SWITCH EDGES
    # Weak drivers into 0.2 pF give edges of tens of nanoseconds. A 1 ns hold release kicked vbase and bb
    # fast enough that the bias sinks on those nets read 7 to 40 % off for a nanosecond. Slow GAIN edges let
    # the amplifier take up the switch charge on bb.
    nets = ("holdb", "holdd", "g0n", "g0p", "g1n", "g1p")
    out += [cap(f"Ch{index + 1}", net, "VSS", UNIT, UNIT, "0.2 pF on each, slows the switch edges" if index == 0 else "")
            for index, net in enumerate(net for net in nets for _ in range(2))]

    notes = {}
    for device in out:
        if device["kind"] not in ("nfet", "pfet"):
            continue
        key = (device["model"], device["W"], device["L"])
        if device["note"]:
            notes[key] = device["note"]
        elif key in notes and device["pins"]["G"] not in DIGITAL:
            device["note"] = notes[key]
    return out


if __name__ == "__main__":
    write(sys.argv, "pw_ota", PORTS, devices(), columns=10)
