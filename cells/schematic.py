"""Writes xschem schematics of kit devices joined by net labels, for the cell scripts beside it."""

from pathlib import Path

HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# Pin offsets of the kit symbols
PINS = {
    "nfet": dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
    "pfet": dict(S=(20, -30), D=(20, 30), G=(-20, 0), B=(20, 0)),
    "res": dict(P=(0, -30), M=(0, 30), B=(-20, 0)),
    "cap": dict(c0=(0, -30), c1=(0, 30)),
    "diode": dict(d0=(0, 30), d1=(0, -30)),
}


def mos(name, model, drain, gate, source, body, width, length, note="", units=1):
    return dict(kind="nfet" if model.startswith("nfet") else "pfet", name=name, model=model,
                pins=dict(D=drain, G=gate, S=source, B=body), W=width, L=length, note=note, units=units)


def res(name, model, plus, minus, body, width, length, note=""):
    return dict(kind="res", name=name, model=model, pins=dict(P=plus, M=minus, B=body), W=width, L=length, note=note)


def cap(name, top, bottom, width, length, note=""):
    return dict(kind="cap", name=name, model="cap_mim_m3_1", pins=dict(c0=top, c1=bottom), W=width, L=length,
                note=note)


def diode(name, model, anode, cathode, area, perimeter, note=""):
    return dict(kind="diode", name=name, model=model, symbol="diode", pins=dict(d0=anode, d1=cathode), W=area,
                L=perimeter, note=note)


def number(value):
    return f"{value:.6g}"


def attributes(device):
    width, length = device["W"], device["L"]
    if device["kind"] in ("nfet", "pfet"):
        area, perimeter, squares = number(width * 0.29), number(2 * (width + 0.29)), number(0.29 / width)
        return (f"name={device['name']} L={number(length)} W={number(width)} nf=1 mult={device['units']} ad={area} pd={perimeter} "
                f"as={area} ps={perimeter} nrd={squares} nrs={squares} sa=0 sb=0 sd=0 model={device['model']} "
                f"spiceprefix=X")
    if device["kind"] == "res":
        return f"name={device['name']} W={number(width)} L={number(length)} model={device['model']} spiceprefix=X mult=1"
    if device["kind"] == "diode":
        return f"name={device['name']} model={device['model']} area={number(width)} perim={number(length)} spiceprefix=X"
    return f"name={device['name']} model=cap_mim_m3_1 W={number(width)} L={number(length)} MF=1 spiceprefix=X"


def text(ports, devices, script, columns=8):
    """The schematic: ports in order, then one device a grid cell with a label on each terminal."""
    lines = HEADER + [f"T {{Typed out by {script}; edit the script, not this file.}} -400 -500 0 0 0.4 0.4 {{}}"]
    for index, (name, kind) in enumerate(ports):
        lines.append(f"C {{{kind}.sym}} -400 {-400 + 20 * index} 0 0 {{name=p{index} lab={name}}}")
    label = 0
    for index, device in enumerate(devices):
        x, y = 300 * (index % columns), 250 * (index // columns)
        lines.append(f"C {{sky130_fd_pr/{device.get('symbol', device['model'])}.sym}} {x} {y} 0 0 {{{attributes(device)}}}")
        for pin, net in device["pins"].items():
            dx, dy = PINS[device["kind"]][pin]
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {1 if dx > 0 else 0} {{name=l{label} lab={net}}}")
        if device["note"]:
            lines.append(f"T {{{device['note']}}} {x - 60} {y + 50} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def write(argv, cell, ports, devices, columns=8):
    """Writes cells/CELL.sch, or the path given as the script's one argument."""
    target = Path(argv[1]) if len(argv) > 1 else Path(__file__).with_name(f"{cell}.sch")
    target.write_text(text(ports, devices, f"cells/{cell}.py", columns))
