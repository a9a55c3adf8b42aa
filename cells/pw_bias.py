#!/usr/bin/env python3
"""Types out pw_bias.sch, the bias core, from the device tables below."""

import sys

from schematic import cap, mos, res, write

CASCODE = 1          # cascode length

PORTS = [
    ("VDD", "iopin"), ("VSS", "iopin"), ("hold", "opin"), ("holdo", "opin"), ("busy", "ipin"),
    ("isig", "iopin"), ("irep", "iopin"), ("ithr", "iopin"), ("iocp", "iopin"), ("ico", "iopin"),
    ("igen", "iopin"), ("iota", "iopin"), ("iocn", "iopin"), ("ict", "iopin"),
    ("id0", "iopin"), ("id1", "iopin"), ("id2", "iopin"), ("id4", "iopin"), ("ihy", "iopin"),
    ("ibt", "iopin"), ("ibo", "iopin"),
]

# MIRROR ARRAY
# Every size is per finger, and the layout draws one finger per instance. The kit's models depend
# strongly on finger width in weak inversion, so an output that must track its reference is built
# from the reference's own finger (N from MN1's 20/5, P from MP1's 5/5) and set by the finger count.
# name, polarity, fingers, width, length, cascode fingers, width, length, reason
OUTPUTS = [
    ("isig", "n", 2, 20, 5, 4, 5, 0.5, "two of MN1's fingers, 200 nA for the detector's bandwidth"),
    ("irep", "n", 2, 20, 5, 4, 5, 0.5, "as isig"),
    ("ithr", "n", 1, 25.55, 5, 3, 4.27, 0.5, "irep plus 9 DAC units at tt, one wide finger like MN1"),
    ("iocp", "n", 1, 5, 5, 1, 5, 1, "OTA P cascode stack, 25 nA"),
    ("ico", "p", 1, 5.015, 5.25, 1, 3.8, 1, "comparator output stage, 24 nA, L set at tt"),
    ("igen", "p", 4, 5, 5, 2, 5, 0.5, "MP2's finger, 100 nA"),
    ("iota", "p", 8, 4, 2.13, 8, 5, 0.5, "OTA tail, 480 nA, short for a light pg, L set at tt"),
    ("iocn", "p", 1, 5.015, 5.25, 1, 3.8, 1, "OTA N cascode stack, as ico"),
    ("ict", "p", 8, 4, 2.13, 8, 5, 0.5, "comparator tail, as iota"),
    ("id0", "p", 1, 2, 15.7, 1, 0.5, 1, "DAC unit, series pair, 3.1 nA, L set at tt"),
    ("id1", "p", 1, 2, 15.7, 1, 0.5, 1, ""),
    ("id2", "p", 2, 2, 15.7, 1, 0.5, 1, ""),
    ("id4", "p", 4, 2, 15.7, 1, 0.5, 1, ""),
    ("ihy", "p", 1, 2, 15.7, 1, 0.5, 1, "comparator hysteresis unit"),
    ("ibt", "p", 6, 4, 1.035, 12, 5, 0.5, "buffer tail, 1 uA, L set at tt"),
    ("ibo", "p", 9, 4, 1.045, 18, 5, 0.5, "buffer output stage, 1.5 uA, L set at tt"),
]


def fingers(name, count, model, drain, gate, source, body, width, length, note=""):
    """A device drawn as `count` fingers, one instance each (NAME_0, NAME_1, ...), or NAME alone."""
    if count == 1:
        return [mos(name, model, drain, gate, source, body, width, length, note)]
    return [mos(f"{name}_{index}", model, drain, gate, source, body, width, length, note if index == 0 else "")
            for index in range(count)]


def delay(letter, source, node, capacitor, side, resets, stages, notes, last_fall=1):
    """A cascoded copy of the P line charging a MIM, held at zero by each reset device, then inverters.

    last_fall is the length of the last inverter's NMOS, which sets how fast the output falls.
    """
    nfet, pfet = "nfet_01v8", "pfet_01v8"
    charge_note, reset_note, cap_note = notes
    out = [mos(f"M{letter}P", pfet, source, "pg", "VDD", "VDD", 0.5, 20, charge_note),
           mos(f"M{letter}PC", pfet, node, "vcp", source, "VDD", 0.42, CASCODE)]
    out += [mos(name, nfet, node, gate, "VSS", "VSS", 2, 0.5, reset_note if index == 0 else "")
            for index, (name, gate) in enumerate(resets)]
    out.append(cap(capacitor, node, "VSS", side, side, cap_note))
    out.append(cap(f"C{letter}F", stages[1], node, 3.2, 3.2,
                   "20 fF from the second inverter kicks the node on past its trip, with no DC loop"))
    for index, (before, after) in enumerate(zip((node,) + stages[:-1], stages)):
        out.append(mos(f"M{letter}IP{index}", pfet, after, before, "VDD", "VDD", 0.42, 1))
        length = last_fall if index == len(stages) - 1 else 1
        out.append(mos(f"M{letter}IN{index}", nfet, after, before, "VSS", "VSS", 0.42, length,
                       "slow fall, so the release does not kick the DAC units" if length != 1 else ""))
    return out


def stack(name, top, gate, count, note):
    """`count` 1/16 PMOS fingers in series from VDD to top, every gate on gate (NAME_0 at VDD)."""
    nodes = ["VDD"] + [f"{top}_{index}" for index in range(1, count)] + [top]
    return [mos(f"{name}_{index}", "pfet_01v8", nodes[index + 1], gate, nodes[index], "VDD", 1, 16,
                note if index == 0 else "")
            for index in range(count)]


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
    ("MDPT", "p", 4, 2.13, 2),     # OTA and comparator tails
    ("MDPB", "p", 4, 1.04, 2),     # buffer outputs
    ("MDPO", "p", 5.015, 5.25, 2),  # one-unit outputs
    ("MDPD", "p", 2, 15.7, 8),     # DAC rows
    ("MDPC", "p", 5, 1, 2),        # P cascode row
    ("MDPW", "p", 5, 0.5, 2),      # wide P cascodes
]


def devices():
    nfet, pfet = "nfet_01v8", "pfet_01v8"
    out = []

    # REFERENCE
    out += fingers("MP1", 4, pfet, "p1", "pg", "VDD", "VDD", 5, 5, "4 fingers, 100 nA")
    out += fingers("MPC1", 4, pfet, "ng", "vcp", "p1", "VDD", 5, CASCODE)
    out += fingers("MNC1", 4, nfet, "ng", "vcn", "n1", "VSS", 5, CASCODE)
    out.append(mos("MN1", nfet, "n1", "ng", "VSS", "VSS", 20, 5, "centre of 3x3 centroid"))
    out += fingers("MP2", 4, pfet, "p2", "pg", "VDD", "VDD", 5, 5)
    out += fingers("MPC2", 4, pfet, "pg", "vcp", "p2", "VDD", 5, CASCODE)
    out += fingers("MNC2", 4, nfet, "pg", "vcn", "n2", "VSS", 5, CASCODE)
    for index in range(8):
        out.append(mos(f"MN2_{index}", nfet, "n2", "ng", "rs", "VSS", 20, 5, "K = 8" if index == 0 else ""))
    out += segments("RREF", "rs", "VSS", 4, 86, "U_T ln K over 100 nA, 4 strips")

    # STRIP CLAMPS
    # The poly model's resistance turns negative above about 245 V across a strip, and Newton settled
    # there at ff_hot with the strip nodes near +490 V and every current 1000 times high. The drain
    # junctions of these off devices hold every strip node within a diode drop of the rails, and their
    # channels leak about 4 pA each at ff_hot. The eight MN2 sources already hold rs above VSS.
    for index, node in enumerate(["rs", "rref_1", "rref_2", "rref_3"]):
        out.append(mos(f"MCLR{index}", pfet, node, "VDD", "VDD", "VDD", 0.42, 1,
                       "strip clamp, minimum junction" if index == 0 else ""))
    for index, node in enumerate(["rref_1", "rref_2", "rref_3"], start=1):
        out.append(mos(f"MCLN{index}", nfet, node, "VSS", "VSS", "VSS", 0.42, 1))

    # CASCODE STACKS
    out += fingers("MPSN", 2, pfet, "vcn", "pg", "VDD", "VDD", 5, 5, "uncascoded feed, 50 nA")
    out += fingers("MNSD", 2, nfet, "vcn", "vcn", "ns", "VSS", 5, CASCODE, "cascode density")
    out += segments("RSN", "ns", "VSS", 5, 380, "5.8 U_T across lower devices, 5 strips")
    out += fingers("MNSP", 2, nfet, "vcp", "ng", "VSS", "VSS", 5, 5, "uncascoded feed, 50 nA")
    out += fingers("MPSD", 2, pfet, "vcp", "vcp", "ps", "VDD", 5, CASCODE, "cascode density")
    out += segments("RSP", "VDD", "ps", 5, 420, "P cascodes need more, 5 strips")

    # The stack resistors' inner nodes are clamped like RREF's, because mismatch samples at ff_hot ran
    # their strips out of range in gmin stepping. Long strips keep the number of clamped nodes small.
    for chain in ("RSN", "RSP"):
        for index in range(1, 5):
            node = f"{chain.lower()}_{index}"
            out.append(mos(f"MC{chain}P_{index - 1}", pfet, node, "VDD", "VDD", "VDD", 0.42, 1))
            out.append(mos(f"MC{chain}N_{index - 1}", nfet, node, "VSS", "VSS", "VSS", 0.42, 1))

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
    # busy comes from the detector, and keeps the delay reset until its gates are near igen.
    # The drawn charge and ocharge nodes carry about 50 fF of wiring and coupling each, so both MIMs are
    # trimmed until the extracted hold and holdo fall when the schematic's did with 0.15 pF and 0.3 pF.
    # The supply check's rows lengthen the charge trunk to about 60 fF, so CH was trimmed again, and once
    # more by the 20 fF of each delay's kick capacitor.
    out += delay("H", "hc", "charge", "CH", 3.5,
                 (("MHR", "sense"), ("MHQ", "pkick"), ("MHG", "readyb"), ("MHB", "busy")), ("h1", "h2", "hold"),
                 ("about 4 nA, hold falls near 30 us at tt", "reset while kicking or short of supply",
                  "hold delay, 25 fF plus wiring and CHF, falls before 50 us at ss_hot"))

    # AMPLIFIER HOLD
    # The amplifier stays in reset until the detector has settled, because a drift of vdet - vbase after
    # its release reaches bb times 31.6. The second delay starts when hold falls.
    out += delay("O", "oc", "ocharge", "CO", 9.1, (("MOR", "hold"),), ("o1", "o2", "holdo"),
                 ("same charging current as MHP", "reset while hold is high",
                  "0.17 pF plus wiring and COF, holdo falls 30 to 55 us after hold"), last_fall=8)

    # From every node at 0 V, and below about 0.9 V where the inverters cannot drive, o1 and holdo must
    # already sit high. MIMs from VDD lift them to about 0.7 VDD at the first step.
    out += [cap("CO1", "o1", "VDD", 4.5, 4.5, "40 fF against o1's 25 fF to VSS"),
            cap("CHO", "holdo", "VDD", 7, 7, "0.1 pF against holdo's 60 fF of wire and gates")]

    # SUPPLY CHECK
    # The amplifier regulates only once its P cascode stack (pw_ota M16 and M17) leaves room for the iocp
    # output below it. Both hold delays stay reset until a denser replica of that stack carries at least
    # half of its cascoded N copy, so they cannot run out on a supply the amplifier cannot yet use. MHG
    # resets the first delay, and hold then resets the second.
    # The twelve long gates put about 1.6 pF on replica, which a fast ramp lifts towards VDD and 12 nA
    # takes 60 us to pull down, so the P kick pulls it low and it settles from below.
    out += stack("MAD", "replica", "replica", 6, "six 1/16 in series, 3x pw_ota M16/M17 density")
    out += [mos("MAN", nfet, "replica_sink", "ng", "VSS", "VSS", 5, 10, "as MQN, 12 nA"),
            mos("MANC", nfet, "replica", "vcn", "replica_sink", "VSS", 2.5, CASCODE),
            mos("MAK", nfet, "replica", "pkick", "VSS", "VSS", 0.42, 1, "kick, replica from below")]
    out += stack("MAM", "ready", "replica", 6, "copy of the replica")
    out += [mos("MAL", nfet, "ready", "ng", "VSS", "VSS", 5, 20, "half of MAN"),
            mos("MAIP", pfet, "readyb", "ready", "VDD", "VDD", 0.42, 1, "ready inverter"),
            mos("MAIN", nfet, "readyb", "ready", "VSS", "VSS", 0.42, 1)]

    # MIRROR ARRAY
    # A DAC unit is two fingers in series, both on the gate line, and its count is the number of units.
    for name, polarity, count, width, length, cascodes, cascode_width, cascode_length, note in OUTPUTS:
        model, gate, cascode, rail, body = ((nfet, "ng", "vcn", "VSS", "VSS") if polarity == "n"
                                            else (pfet, "pg", "vcp", "VDD", "VDD"))
        if name.startswith("id") or name == "ihy":
            for copy in range(count):
                suffix = f"_{copy}" if count > 1 else ""
                out.append(mos(f"MS{name}{suffix}", model, f"y{name}{suffix}", gate, rail, body, width, length,
                               note if copy == 0 else ""))
                out.append(mos(f"MO{name}{suffix}", model, f"x{name}{suffix}", gate, f"y{name}{suffix}", body,
                               width, length))
                out.append(mos(f"MC{name}{suffix}", model, name, cascode, f"x{name}{suffix}", body,
                               cascode_width, cascode_length))
            continue
        out += fingers(f"MO{name}", count, model, f"x{name}", gate, rail, body, width, length, note)
        out += fingers(f"MC{name}", cascodes, model, name, cascode, f"x{name}", body, cascode_width, cascode_length)

    # DUMMIES
    for name, polarity, width, length, copies in DUMMIES:
        model, rail = (nfet, "VSS") if polarity == "n" else (pfet, "VDD")
        out += [mos(f"{name}{index}", model, rail, rail, rail, rail, width, length) for index in range(copies)]
    out += [res(f"RD{index}", "res_xhigh_po_0p35", "VSS", "VSS", "VSS", 0.35, 20) for index in range(2)]
    return out


if __name__ == "__main__":
    write(sys.argv, "pw_bias", PORTS, devices())
