#!/usr/bin/env python3
"""Types out pw_det.sch, the envelope detector, from the device table below."""

import sys

from schematic import cap, mos, write

FOLLOWER = (10, 10)
PSEUDO = (0.42, 2)
MIM = (48, 48)
SWITCH = (0.42, 0.5)

DEVICES = []


def add(model, name, size, pins, note):
    if model.startswith("cap"):
        DEVICES.append(cap(name, pins["c0"], pins["c1"], *size, note))
    else:
        DEVICES.append(mos(name, model, pins["D"], pins["G"], pins["S"], pins["B"], *size, note))


# FOLLOWERS AND GATE BIAS GENERATOR
for suffix, gate, source, note in (('S', 'gs', 'vdet', '100 um2, 200 nA for a 3 us pole at tt, near moderate inversion'),
                                    ('R', 'gr', 'vbase', 'matches MS, at 200 nA'),
                                    ('T', 'gt', 'vthb', 'matches MS, at 100 nA')):
    add('nfet_01v8', f'M{suffix}', FOLLOWER, {'D': 'VDD', 'G': gate, 'S': source, 'B': 'VSS'}, note)
add('nfet_01v8', 'MG1', FOLLOWER, {'D': 'igen', 'G': 'igen', 'S': 'vmid', 'B': 'VSS'}, 'replica of MS')
add('nfet_01v8', 'MG2', (10, 4), {'D': 'vmid', 'G': 'vmid', 'S': 'VSS', 'B': 'VSS'}, 'sets vbase near 0.42 V')

# GATE NETWORKS
for suffix, gate in (('S', 'gs'), ('R', 'gr'), ('T', 'gt')):
    middle = 'm' + gate[1]
    note = 'pseudo-resistor, zero-bias wells' if suffix == 'S' else 'matches PAS'
    add('pfet_01v8', f'PA{suffix}', PSEUDO, {'S': 'igen', 'D': middle, 'G': middle, 'B': middle}, note)
    add('pfet_01v8', f'PB{suffix}', PSEUDO, {'S': gate, 'D': middle, 'G': middle, 'B': middle}, '')
add('cap_mim_m3_1', 'CS', MIM, {'c0': 'gs', 'c1': 'RFIN'}, '4.7 pF, 22x gate node')
add('cap_mim_m3_1', 'CR', MIM, {'c0': 'gr', 'c1': 'VSS'}, 'matches CS')
add('cap_mim_m3_1', 'CT', MIM, {'c0': 'gt', 'c1': 'VSS'}, 'matches CS')
add('cap_mim_m3_1', 'CLS', MIM, {'c0': 'vdet', 'c1': 'VSS'}, 'carrier filter, 40 kHz pole')
add('cap_mim_m3_1', 'CLR', MIM, {'c0': 'vbase', 'c1': 'VSS'}, 'matches CLS')
add('cap_mim_m3_1', 'CLT', MIM, {'c0': 'vthb', 'c1': 'VSS'}, 'matches CLS')

# HOLD PATH
add('pfet_01v8', 'MIP', (1, 0.5), {'S': 'VDD', 'D': 'holdb', 'G': 'hold', 'B': 'VDD'}, 'switches, minimum size')
add('nfet_01v8', 'MIN', SWITCH, {'D': 'holdb', 'G': 'hold', 'S': 'VSS', 'B': 'VSS'}, '')
for suffix, gate in (('S', 'gs'), ('R', 'gr'), ('T', 'gt')):
    add('pfet_01v8_lvt', f'PH{suffix}', SWITCH, {'S': 'vfast', 'D': gate, 'G': 'holdb', 'B': 'vfast'},
        'low threshold, so igen leaves overdrive at 1.62 V' if suffix == 'S' else '')
# PK follows hold itself, not the delayed holdd. On holdd it could conduct together with PSO while
# Newton passed through a half-held state, the buffer then drove its own input, and the operating
# point fell back to a transient one at sf and at ff with high passives.
add('pfet_01v8', 'PK', SWITCH, {'S': 'igen', 'D': 'vfast', 'G': 'hold', 'B': 'igen'}, 'parks vfast on igen')
add('pfet_01v8', 'MDP', (1, 0.5), {'S': 'VDD', 'D': 'holdd', 'G': 'holdb', 'B': 'VDD'}, 'delayed hold, slow fall')
add('nfet_01v8', 'MDN', (0.42, 8), {'D': 'holdd', 'G': 'holdb', 'S': 'VSS', 'B': 'VSS'}, '')

# START-UP BUFFER
add('nfet_01v8', 'MA1', (10, 4), {'D': 'n1', 'G': 'igen', 'S': 'cs', 'B': 'VSS'}, 'buffer pair, 40 um2')
add('nfet_01v8_lvt', 'MC1', (20, 0.5), {'D': 'oa', 'G': 'igen', 'S': 'n1', 'B': 'VSS'}, 'cascode, gate on igen')
add('nfet_01v8', 'MA2', (10, 4), {'D': 'n2', 'G': 'vout', 'S': 'cs', 'B': 'VSS'}, 'matches MA1')
add('nfet_01v8_lvt', 'MC2', (20, 0.5), {'D': 'vout', 'G': 'igen', 'S': 'n2', 'B': 'VSS'}, 'matches MC1')
add('pfet_01v8_lvt', 'PL1', (16, 8), {'S': 'VDD', 'D': 'p1', 'G': 'oa', 'B': 'VDD'}, 'self-cascode load, long')
add('pfet_01v8_lvt', 'PC1', (80, 0.5), {'S': 'p1', 'D': 'oa', 'G': 'oa', 'B': 'VDD'}, 'self-cascode, wide')
add('pfet_01v8_lvt', 'PL2', (16, 8), {'S': 'VDD', 'D': 'p2', 'G': 'oa', 'B': 'VDD'}, 'matches PL1')
add('pfet_01v8_lvt', 'PC2', (80, 0.5), {'S': 'p2', 'D': 'vout', 'G': 'oa', 'B': 'VDD'}, 'matches PC1')
# The idle buffer is cut off from vfast, so that nothing leaks between igen and the buffer's floating nodes.
add('pfet_01v8_lvt', 'PSO', (2, 0.5), {'S': 'vout', 'D': 'vfast', 'G': 'holdb', 'B': 'vfast'}, 'disconnects the idle buffer')
# A floating idle output left the operating point to leakage, and it failed at ss_hot in the buffer's
# loop bench.
add('nfet_01v8', 'MSO', SWITCH, {'D': 'vout', 'G': 'holdb', 'S': 'VSS', 'B': 'VSS'}, 'parks the idle output at VSS')
add('pfet_01v8', 'PU', SWITCH, {'S': 'VDD', 'D': 'oa', 'G': 'holdd', 'B': 'VDD'}, 'turns mirror off')
add('nfet_01v8', 'MH', (0.42, 8), {'D': 'cs', 'G': 'holdd', 'S': 'VSS', 'B': 'VSS'}, 'tail and switch, 2 to 4 uA')

# RELEASE CHECK
# busy holds the bias core's hold delay in reset while a replica gate is more than about 50 mV below
# igen. The replica charges from vfast like the three gates, through a switch with four times their
# switch's resistance onto a quarter of their capacitance. The pair is unequal, so that it reads the
# replica against igen less nU_T ln 4.
add('pfet_01v8_lvt', 'PHX', (0.42, 2), {'S': 'vfast', 'D': 'gx', 'G': 'holdb', 'B': 'vfast'}, 'four times PHS')
add('cap_mim_m3_1', 'CX', (24, 24), {'c0': 'gx', 'c1': 'VSS'}, 'a quarter of CS, same RC')
add('pfet_01v8', 'PXR', SWITCH, {'S': 'vfast', 'D': 'gx', 'G': 'hold', 'B': 'vfast'}, 'parks the replica on vfast once released')
add('nfet_01v8', 'MW1', (2, 1), {'D': 'wa', 'G': 'igen', 'S': 'wt', 'B': 'VSS'}, 'one unit')
for index in range(4):
    add('nfet_01v8', f'MW2_{index}', (2, 1), {'D': 'wb', 'G': 'gx', 'S': 'wt', 'B': 'VSS'},
        'four units, 47 mV of built-in offset' if index == 0 else '')
add('pfet_01v8', 'PW1', (1, 4), {'S': 'VDD', 'D': 'wb', 'G': 'wb', 'B': 'VDD'}, 'mirror load')
add('pfet_01v8', 'PW2', (1, 4), {'S': 'VDD', 'D': 'wa', 'G': 'wb', 'B': 'VDD'}, '')
add('nfet_01v8', 'MWT', (10, 4), {'D': 'wt', 'G': 'vmid', 'S': 'ws', 'B': 'VSS'}, 'copy of MG2, 100 nA')
add('nfet_01v8', 'MWS', SWITCH, {'D': 'ws', 'G': 'holdd', 'S': 'VSS', 'B': 'VSS'}, 'off once released')
add('pfet_01v8', 'PWR', SWITCH, {'S': 'VDD', 'D': 'wa', 'G': 'holdd', 'B': 'VDD'}, 'clears busy once released')
add('pfet_01v8', 'PWI', SWITCH, {'S': 'VDD', 'D': 'busy', 'G': 'wa', 'B': 'VDD'}, 'inverter')
add('nfet_01v8', 'MWI', SWITCH, {'D': 'busy', 'G': 'wa', 'S': 'VSS', 'B': 'VSS'}, '')


PORTS = [('VDD', 'iopin'), ('VSS', 'iopin'), ('RFIN', 'ipin'), ('hold', 'ipin'), ('igen', 'ipin'),
         ('vdet', 'opin'), ('vbase', 'opin'), ('vthb', 'opin'), ('busy', 'opin')]


if __name__ == "__main__":
    write(sys.argv, "pw_det", PORTS, DEVICES)
