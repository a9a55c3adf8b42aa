"""Datasheet plots from bench run folders."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .post import BIAS, BUFFER, bias_columns, final_values  # noqa: E402
from .waves import read_wrdata  # noqa: E402

CHAIN_RUN = Path("build/signoff/plesiowake.sim.chain/spec/chain/tt")
STARTUP_RUN = Path("build/signoff/plesiowake.sim.startup/spec/startup/tt")


def finish(figure, axes, title, out):
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].set_title(title)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def chain_figure(folder, out, amplitude_mv=20, title="Whole receiver, schematic, tt"):
    data = read_wrdata(Path(folder) / "chain.dat", ["dout", "idd", "bb", "vbase", "vdet", "env"])
    time = data["x"] * 1e6
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 6.5))
    axes[0].plot(time, amplitude_mv * data["env"], color="tab:gray")
    axes[0].set_ylabel("RFIN env.\n(mV pk)")
    axes[1].plot(time, 1e3 * (data["vdet"] - data["vbase"]), color="tab:blue", linewidth=0.6)
    axes[1].set_ylabel("vdet - vbase\n(mV)")
    axes[2].plot(time, 1e3 * (data["bb"] - data["vbase"]), color="tab:green")
    axes[2].set_ylabel("bb - vbase\n(mV)")
    axes[3].plot(time, data["dout"], color="tab:red")
    axes[3].set_ylabel("DOUT (V)")
    axes[3].set_xlabel("time (us)")
    finish(figure, axes, title, out)


def startup_figure(folder, out, title="Power-up from zero, 10 us ramp, schematic, tt"):
    folder = Path(folder)
    time, currents = bias_columns(folder / "startup_ramp.dat")
    final = final_values(time, currents)
    nodes = read_wrdata(folder / "startup_nodes.dat", ["bb", "vbase", "dout", "hold", "holdo"])
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    for port, _ in BIAS:
        if port not in BUFFER:
            axes[0].plot(time * 1e6, 100 * (currents[port] / final[port] - 1), linewidth=0.8, label=port)
    axes[0].axhspan(-2, 2, color="tab:green", alpha=0.15)
    axes[0].set_ylim(-10, 10)
    axes[0].set_ylabel("bias error (%)")
    axes[0].legend(ncol=5, fontsize=6, loc="lower right")
    axes[1].plot(nodes["x"] * 1e6, 1e3 * (nodes["bb"] - nodes["vbase"]), color="tab:green")
    axes[1].set_ylim(-20, 20)
    axes[1].set_ylabel("bb - vbase\n(mV)")
    axes[2].plot(nodes["x"] * 1e6, nodes["dout"], color="tab:red", label="DOUT")
    axes[2].plot(nodes["x"] * 1e6, nodes["hold"], color="tab:gray", linestyle="--", label="hold")
    axes[2].plot(nodes["x"] * 1e6, nodes["holdo"], color="black", linestyle=":", label="holdo")
    axes[2].legend(fontsize=7, loc="upper right")
    axes[2].set_ylabel("(V)")
    axes[2].set_xlabel("time from the start of the ramp (us)")
    finish(figure, axes, title, out)


FIGURES = {"demo": (chain_figure, CHAIN_RUN), "startup": (startup_figure, STARTUP_RUN)}


def main(argv):
    if len(argv) != 2 or argv[0] not in FIGURES:
        raise SystemExit(f"usage: python3 -m plesiowake.plots {{{','.join(FIGURES)}}} OUT.png")
    draw, folder = FIGURES[argv[0]]
    draw(folder, argv[1])


if __name__ == "__main__":
    main(sys.argv[1:])
