#!/usr/bin/env python3
"""Types out pw_buf.sch, the test buffer, from the device table below."""

import sys

from schematic import cap, mos, write

# The inverting input fb is a port of its own, joined to TESTOUT at the top level, so that the
# loop bench can open the unity-gain loop.
PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("TEST", "ipin"), ("ibt", "ipin"), ("ibo", "ipin"), ("bb", "ipin"),
         ("TESTOUT", "opin"), ("fb", "ipin")]

SIZES = dict(
    input=(0.5, 0.7),   # pair, load side: its gate charge is what a TEST edge throws onto bb
    dump=(1.5, 0.7),    # pair, share sent to VSS; L above 0.5 keeps the pair out of triode at ff_hot
    mirror=(4, 1),      # wide so its drains sit low under the short pair at ff_hot
    output=(48, 1),     # 12x mirror
    miller=27,          # MIM side, for the pair's lower gm at L = 0.7
    switch=4,           # output current switch width
)

def devices(size):
    return [
        # INPUT STAGE
        mos("M1", "pfet_01v8_lvt", "stage1", "bb", "tail", "tail", *size["input"], "quarter of side current to load"),
        mos("M2", "pfet_01v8_lvt", "mirror", "fb", "tail", "tail", *size["input"]),
        mos("M3", "pfet_01v8_lvt", "VSS", "bb", "tail", "tail", *size["dump"], "dumped share, sets gm for Cc"),
        mos("M4", "pfet_01v8_lvt", "VSS", "fb", "tail", "tail", *size["dump"]),
        mos("M5", "nfet_01v8", "mirror", "mirror", "VSS", "VSS", *size["mirror"], "mirror load"),
        mos("M6", "nfet_01v8", "stage1", "mirror", "VSS", "VSS", *size["mirror"]),

        # OUTPUT STAGE
        mos("M7", "nfet_01v8", "TESTOUT", "stage1", "VSS", "VSS", *size["output"], "12x mirror, weak inversion gm"),
        cap("C1", "stage1", "TESTOUT", size["miller"], size["miller"], "1.5 pF, 60 deg into 20 pF"),

        # TEST SWITCHES
        mos("M8", "pfet_01v8", "tail", "test_n", "ibt", "ibt", 2, 0.5, "TEST switches, wells on source"),
        mos("M9", "pfet_01v8", "TESTOUT", "test_n", "ibo", "ibo", size["switch"], 1),
        mos("M10", "nfet_01v8", "stage1", "test_n", "VSS", "VSS", 0.42, 1),
        mos("M11", "pfet_01v8", "test_n", "TEST", "VDD", "VDD", 0.42, 0.5),
        mos("M12", "nfet_01v8", "test_n", "TEST", "VSS", "VSS", 0.42, 0.5),
    ]


if __name__ == "__main__":
    write(sys.argv, "pw_buf", PORTS, devices(SIZES))
