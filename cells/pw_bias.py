#!/usr/bin/env python3
"""Types out pw_bias.sch, the bias core, from the device tables below."""

import sys

from schematic import cap, mos, res, write

UNIT_WIDTH = 5       # 25 nA lower device, N and P
UNIT_LENGTH = 5
CASCODE = 1          # cascode length

PORTS = [
    ("VDD", "iopin"), ("VSS", "iopin"), ("hold", "opin"), ("holdo", "opin"),
    ("isig", "iopin"), ("irep", "iopin"), ("ithr", "iopin"), ("iocp", "iopin"), ("ico", "iopin"),
    ("igen", "iopin"), ("iota", "iopin"), ("iocn", "iopin"), ("ict", "iopin"),
    ("id0", "iopin"), ("id1", "iopin"), ("id2", "iopin"), ("id4", "iopin"), ("ihy", "iopin"),
    ("ibt", "iopin"), ("ibo", "iopin"),
]

# MIRROR ARRAY
# name, polarity, current in 25 nA units, copies, lower length, reason
OUTPUTS = [
    ("isig", "n", 4, 1, 5, "signal follower sink, 100 nA, 100 um2"),
    ("irep", "n", 4, 1, 5, "replica sink, 100 um2"),
    ("ithr", "n", 5.125, 1, 5, "threshold sink, 100 nA plus DAC and hysteresis"),
    ("iocp", "n", 1, 1, 5, "OTA P cascode stack"),
    ("ico", "p", 0.76, 1, 6.6, "comparator output stage"),
    ("igen", "p", 4, 1, 5, "detector gate generator, 100 nA"),
    ("iota", "p", 16, 1, 2, "OTA tail, 400 nA, short for a light pg"),
    ("iocn", "p", 0.76, 1, 6.6, "OTA N cascode stack, narrow runs 1.3x"),
    ("ict", "p", 16, 1, 2, "comparator tail, 400 nA"),
    ("id0", "p", 0.1, 1, 20, "DAC unit, 2 nA, narrow"),
    ("id1", "p", 0.1, 1, 20, ""),
    ("id2", "p", 0.1, 2, 20, ""),
    ("id4", "p", 0.1, 4, 20, ""),
    ("ihy", "p", 0.1, 1, 20, "comparator hysteresis unit"),
    ("ibt", "p", 24, 1, 1, "buffer tail, 1 uA, short L runs 1.7x"),
    ("ibo", "p", 36, 1, 1, "buffer output stage, 1.5 uA"),
]


def scaled(units, length):
    """Width for a current of `units` unit devices at the unit's density and the given length."""
    return round(UNIT_WIDTH / UNIT_LENGTH * units * length, 3), length


def cascode_size(units):
    """Cascode at the stack diode's density: 1 um long up to 50 nA, then 0.5 um to keep the gate line light."""
    if units < 0.2:
        return 0.5, round(0.5 / (UNIT_WIDTH * units), 3)
    length = CASCODE if units <= 2 else 0.5
    return round(UNIT_WIDTH * units * length, 3), length


def delay(letter, source, node, capacitor, side, resets, stages, notes):
    """A cascoded copy of the P line charging a MIM, held at zero by each reset device, then inverters."""
    nfet, pfet = "nfet_01v8", "pfet_01v8"
    charge_note, reset_note, cap_note = notes
    out = [mos(f"M{letter}P", pfet, source, "pg", "VDD", "VDD", 0.5, 20, charge_note),
           mos(f"M{letter}PC", pfet, node, "vcp", source, "VDD", 0.42, CASCODE)]
    out += [mos(name, nfet, node, gate, "VSS", "VSS", 2, 0.5, reset_note if index == 0 else "")
            for index, (name, gate) in enumerate(resets)]
    out.append(cap(capacitor, node, "VSS", side, side, cap_note))
    for index, (before, after) in enumerate(zip((node,) + stages[:-1], stages)):
        out.append(mos(f"M{letter}IP{index}", pfet, after, before, "VDD", "VDD", 0.42, 1))
        out.append(mos(f"M{letter}IN{index}", nfet, after, before, "VSS", "VSS", 0.42, 1))
    return out


def segments(name, plus, minus, count, length, note):
    """A res_xhigh_po_0p35 split into equal series segments, one per drawn strip."""
    nodes = [plus] + [f"{name.lower()}_{index}" for index in range(1, count)] + [minus]
    return [res(f"{name}_{index}", "res_xhigh_po_0p35", nodes[index], nodes[index + 1], "VSS", 0.35,
                round(length / count, 3), note if index == 0 else "")
            for index in range(count)]


# DUMMIES
# name, polarity, width, length, copies; every terminal on the row's rail
DUMMIES = [
    ("MDR", "n", 20, 5, 6),        # reference centroid rows
    ("MDN", "n", 5, 5, 2),         # N mirror row
    ("MDNC", "n", 5, 1, 2),        # N cascode row
    ("MDP", "p", 5, 5, 2),         # P reference row
    ("MDPT", "p", 4, 2, 2),        # OTA and comparator tails
    ("MDPB", "p", 4, 1, 2),        # buffer outputs
    ("MDPO", "p", 5.016, 6.6, 2),  # one-unit outputs
    ("MDPD", "p", 2, 20, 8),       # DAC rows
    ("MDPC", "p", 5, 1, 2),        # P cascode row
    ("MDPW", "p", 5, 0.5, 2),      # wide P cascodes
]


def devices():
    nfet, pfet = "nfet_01v8", "pfet_01v8"
    out = []

    # REFERENCE
    out.append(mos("MP1", pfet, "p1", "pg", "VDD", "VDD", 20, 5, "4 units, 100 nA"))
    out.append(mos("MPC1", pfet, "ng", "vcp", "p1", "VDD", 20, CASCODE))
    out.append(mos("MNC1", nfet, "ng", "vcn", "n1", "VSS", 20, CASCODE))
    out.append(mos("MN1", nfet, "n1", "ng", "VSS", "VSS", 20, 5, "centre of 3x3 centroid"))
    out.append(mos("MP2", pfet, "p2", "pg", "VDD", "VDD", 20, 5))
    out.append(mos("MPC2", pfet, "pg", "vcp", "p2", "VDD", 20, CASCODE))
    out.append(mos("MNC2", nfet, "pg", "vcn", "n2", "VSS", 20, CASCODE))
    for index in range(8):
        out.append(mos(f"MN2_{index}", nfet, "n2", "ng", "rs", "VSS", 20, 5, "K = 8" if index == 0 else ""))
    out += segments("RREF", "rs", "VSS", 4, 86, "U_T ln K over 100 nA, 4 strips")

    # CASCODE STACKS
    out.append(mos("MPSN", pfet, "vcn", "pg", "VDD", "VDD", 10, 5, "uncascoded feed, 50 nA"))
    out.append(mos("MNSD", nfet, "vcn", "vcn", "ns", "VSS", 10, CASCODE, "cascode density"))
    out += segments("RSN", "ns", "VSS", 20, 380, "5.8 U_T across lower devices, 20 strips")
    out.append(mos("MNSP", nfet, "vcp", "ng", "VSS", "VSS", 10, 5, "uncascoded feed, 50 nA"))
    out.append(mos("MPSD", pfet, "vcp", "vcp", "ps", "VDD", 10, CASCODE, "cascode density"))
    out += segments("RSP", "VDD", "ps", 20, 420, "P cascodes need more, 20 strips")

    # START-UP
    # Two detectors each weigh a cascoded copy of one side against a half-strength cascoded copy of the
    # other. sense stays low only while the N side conducts, psense stays high only while the P side
    # does. Either one kicks its own side, so neither a dead reference nor one with its P cascodes off
    # is a resting state, and since both sides carry the same branch current in normal operation the
    # kick cannot hold itself on. The two capacitors set both detectors to "kick" as the supply rises.
    out.append(mos("MRN", nfet, "rn", "ng", "VSS", "VSS", 5, 5, "cascoded N copy, 25 nA"))
    out.append(mos("MRNC", nfet, "sense", "vcn", "rn", "VSS", 5, CASCODE))
    out.append(mos("MRP", pfet, "rp", "pg", "VDD", "VDD", 5, 10, "cascoded P copy, 12 nA"))
    out.append(mos("MRPC", pfet, "sense", "vcp", "rp", "VDD", 2.5, CASCODE))
    out.append(mos("MLK", "pfet_01v8_lvt", "sense", "VDD", "VDD", "VDD", 0.42, 1, "leakage pull-up, 1 nA at ff_hot"))
    out.append(cap("CSU", "VDD", "sense", 4, 4, "lifts sense with VDD"))
    out.append(mos("MQP", pfet, "qp", "pg", "VDD", "VDD", 5, 5, "cascoded P copy, 25 nA"))
    out.append(mos("MQPC", pfet, "psense", "vcp", "qp", "VDD", 5, CASCODE))
    out.append(mos("MQN", nfet, "qn", "ng", "VSS", "VSS", 5, 10, "cascoded N copy, 12 nA"))
    out.append(mos("MQNC", nfet, "psense", "vcn", "qn", "VSS", 2.5, CASCODE))
    out.append(cap("CSP", "psense", "VSS", 4, 4, "holds psense low as VDD rises"))
    out.append(mos("MSIP", pfet, "kickb", "sense", "VDD", "VDD", 0.42, 1, "detector inverters"))
    out.append(mos("MSIN", nfet, "kickb", "sense", "VSS", "VSS", 0.42, 1))
    out.append(mos("MPIP", pfet, "pkick", "psense", "VDD", "VDD", 0.42, 1))
    out.append(mos("MPIN", nfet, "pkick", "psense", "VSS", "VSS", 0.42, 1))
    out.append(mos("MSUN", nfet, "VDD", "sense", "ng", "VSS", 0.42, 1, "kicks N gate line up"))
    out.append(mos("MSUV", pfet, "vcn", "kickb", "VDD", "VDD", 0.42, 1, "kicks N cascode line up"))
    out.append(mos("MSUP", nfet, "pg", "pkick", "VSS", "VSS", 0.42, 1, "kicks P gate line down"))
    out.append(mos("MSUC", nfet, "vcp", "pkick", "VSS", "VSS", 0.42, 1, "kicks P cascode line down"))

    # HOLD
    # The drawn charge and ocharge nodes carry about 50 fF of wiring and coupling each, so both MIMs are
    # trimmed until the extracted hold and holdo fall when the schematic's did with 0.15 pF and 0.3 pF.
    out += delay("H", "hc", "charge", "CH", 5.7, (("MHR", "sense"), ("MHQ", "pkick")), ("h1", "h2", "hold"),
                 ("about 4 nA, hold falls near 30 us at tt", "reset while kicking",
                  "hold delay, 69 fF plus wiring, falls before 50 us at ss_hot"))

    # AMPLIFIER HOLD
    # The amplifier stays in reset until the detector has settled, because a drift of vdet - vbase after
    # its release reaches bb times 31.6. The second delay starts when hold falls.
    out += delay("O", "oc", "ocharge", "CO", 9.6, (("MOR", "hold"),), ("o1", "o2", "holdo"),
                 ("same charging current as MHP", "reset while hold is high",
                  "0.19 pF plus wiring, holdo falls 30 to 55 us after hold"))

    # MIRROR ARRAY
    for name, polarity, units, copies, length, note in OUTPUTS:
        lower = scaled(units, length)
        upper = cascode_size(units)
        model, gate, cascode, rail, body = ((nfet, "ng", "vcn", "VSS", "VSS") if polarity == "n"
                                            else (pfet, "pg", "vcp", "VDD", "VDD"))
        for copy in range(copies):
            suffix = f"_{copy}" if copies > 1 else ""
            if name.startswith("id") or name == "ihy":
                out.append(mos(f"MS{name}{suffix}", model, f"y{name}{suffix}", gate, rail, body, 2, 20,
                               "pair in series, 2.5 nA, tracks to 9 %" if copy == 0 else ""))
                out.append(mos(f"MO{name}{suffix}", model, f"x{name}{suffix}", gate, f"y{name}{suffix}", body, 2, 20))
            else:
                out.append(mos(f"MO{name}{suffix}", model, f"x{name}{suffix}", gate, rail, body, *lower,
                               note if copy == 0 else ""))
            out.append(mos(f"MC{name}{suffix}", model, name, cascode, f"x{name}{suffix}", body, *upper))

    # DUMMIES
    for name, polarity, width, length, copies in DUMMIES:
        model, rail = (nfet, "VSS") if polarity == "n" else (pfet, "VDD")
        out += [mos(f"{name}{index}", model, rail, rail, rail, rail, width, length) for index in range(copies)]
    out += [res(f"RD{index}", "res_xhigh_po_0p35", "VSS", "VSS", "VSS", 0.35, 20) for index in range(2)]
    return out


if __name__ == "__main__":
    write(sys.argv, "pw_bias", PORTS, devices())
