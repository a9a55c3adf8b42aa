"""Types out a copy of the top level with a 0 V ammeter in every bias wire, for the benches.

The copy is a build product: `python3 -m plesiowake.probe cells/plesiowake.spice build/pw_bias.spice OUT`.
"""

import re
import sys
from pathlib import Path

from .waves import MeasurementError

SUPPLY_AND_HOLD = 5   # VDD VSS hold holdo busy lead the bias cell's ports


def bias_outputs(bias_netlist):
    """Output port names of pw_bias, in order, from its netlist."""
    match = re.search(r"(?im)^\.subckt\s+pw_bias\s+(.*)$", Path(bias_netlist).read_text())
    if not match:
        raise MeasurementError(f"{bias_netlist} has no .subckt pw_bias")
    return match[1].split()[SUPPLY_AND_HOLD:]


def probed(top_text, outputs):
    """The top level renamed plesiowake_probed, with vprobe_<port> between each bias output and its net."""
    lines, probes, found = [], [], False
    for line in top_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "plesiowake":
            line = line.replace("plesiowake", "plesiowake_probed", 1)
        if words and words[0].lower() == "xbias":
            found = True
            nets = words[1:-1]
            if len(nets) != SUPPLY_AND_HOLD + len(outputs) or words[-1] != "pw_bias":
                raise MeasurementError("the top's xbias line does not match pw_bias's ports")
            for port, net in zip(outputs, nets[SUPPLY_AND_HOLD:]):
                probes.append(f"vprobe_{port} probe_{port} {net} 0")
            nets[SUPPLY_AND_HOLD:] = [f"probe_{port}" for port in outputs]
            line = " ".join(["xbias", *nets, "pw_bias"])
        lines.append(line)
        if found and probes and line.startswith("xbias"):
            lines += probes
    if not found:
        raise MeasurementError("the top level has no xbias instance")
    return "\n".join(lines) + "\n"


def opened(probed_text, loops):
    """plesiowake_open: the probed top with the last port of each named instance on a net of its own.

    loops maps an instance name to the new net, which a loop bench reaches as xdut.NET.
    """
    lines, found = [], set()
    for line in probed_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "plesiowake_probed":
            line = line.replace("plesiowake_probed", "plesiowake_open", 1)
        if words and words[0] in loops:
            found.add(words[0])
            line = " ".join([*words[:-2], loops[words[0]], words[-1]])
        lines.append(line)
    if found != set(loops):
        raise MeasurementError(f"the top level lacks {', '.join(sorted(set(loops) - found))}")
    return "\n".join(lines) + "\n"


LOOPS = {"xota": "ota_fb", "xbuf": "buf_fb"}


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m plesiowake.probe TOP BIAS_NETLIST OUT")
    top, bias, out = map(Path, argv)
    out.parent.mkdir(parents=True, exist_ok=True)
    text = probed(top.read_text(), bias_outputs(bias))
    out.write_text("* Typed out by plesiowake.probe from cells/plesiowake.spice; do not edit.\n"
                   + text + "\n" + opened(text, LOOPS))


if __name__ == "__main__":
    main(sys.argv[1:])
