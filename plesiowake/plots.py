"""Datasheet plots from bench run folders."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .waves import read_wrdata  # noqa: E402

CHAIN_RUN = Path("build/signoff/plesiowake.sim.chain/spec/chain/tt")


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
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].set_title(title)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main(argv):
    if len(argv) != 2 or argv[0] != "demo":
        raise SystemExit("usage: python3 -m plesiowake.plots demo OUT.png")
    chain_figure(CHAIN_RUN, argv[1])


if __name__ == "__main__":
    main(sys.argv[1:])
