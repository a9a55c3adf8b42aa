"""Datasheet plots from bench run folders."""

import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MultipleLocator  # noqa: E402

import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from . import spectra  # noqa: E402
from .model import Receiver, load_parameters  # noqa: E402
from .model_bench import PLATEAU, REST, steady_carrier, window_mean  # noqa: E402
from .post import (BIAS, BUFFER, GAIN_HZ, GATES, NOISE_BAND, START_END, before, bias_columns, code_trips,  # noqa: E402
                   final_values, read_noise, read_printed)
from .waves import read_wrdata  # noqa: E402

# Supply of each sign-off corner, which the trip sweeps need to find DOUT's edges.
CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_hot": 1.98}
COLORS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
WIDTH = 7.8

CHAIN_RUN = Path("build/signoff/plesiowake.sim.chain/spec/chain/tt")
STARTUP_RUN = Path("build/signoff/plesiowake.sim.startup/spec/startup/tt")
NOISE_RUN = Path("build/signoff/plesiowake.sim.noise/spec/noise/ss_hot")


def corner_runs(bench):
    """Run folders of one bench at every sign-off corner, each from its own `signoff sim --out`."""
    return {corner: Path(f"build/signoff/plesiowake.sim.{bench}.{corner}/spec/{bench}/{corner}") for corner in CORNERS}


def finish(figure, axes, title, out):
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].set_title(title)
    figure.tight_layout()
    save_png(figure, out)


def save_png(figure, out, colors=256):
    """Writes the figure at 90 dpi with a palette, which keeps four corners' curves well under 100 kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=colors).save(out, optimize=True)


def chain_figure(folder, out, amplitude_mv=20, title="Whole receiver, schematic with pw_bias extracted, tt"):
    data = read_wrdata(Path(folder) / "chain.dat", ["dout", "idd", "bb", "vbase", "vdet", "env"])
    time = data["x"] * 1e6
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(WIDTH, 6.5))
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


def startup_figure(folder, out, title="Power-up from zero, then the pattern, schematic with pw_bias extracted, tt"):
    folder = Path(folder)
    time, currents = bias_columns(folder / "startup_ramp.dat")
    final = final_values(*before(time, currents, START_END))
    nodes = read_wrdata(folder / "startup_nodes.dat", ["bb", "vbase", "dout", "hold", "holdo"])
    gates = read_wrdata(folder / "startup_gates.dat", [*GATES, "busy"])
    op = read_printed(folder / "startup_op.txt", [*GATES, "base"])
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(WIDTH, 8))
    for port, _ in BIAS:
        if port not in BUFFER:
            axes[0].plot(time * 1e6, 100 * (currents[port] / final[port] - 1), linewidth=0.8, label=port)
    axes[0].axhspan(-2, 2, color="tab:green", alpha=0.15)
    axes[0].set_ylim(-10, 10)
    axes[0].set_ylabel("bias error (%)")
    axes[0].legend(ncol=5, fontsize=6, loc="lower right")
    for name, label in zip(GATES, ("gs", "gr", "gt")):
        axes[1].plot(gates["x"] * 1e6, 1e3 * (gates[name] - op[name]), linewidth=0.8, label=label)
    axes[1].axhspan(-5, 5, color="tab:green", alpha=0.15)
    axes[1].set_ylim(-20, 20)
    axes[1].set_ylabel("gate - op\n(mV)")
    axes[1].legend(ncol=3, fontsize=7, loc="lower right")
    axes[2].plot(nodes["x"] * 1e6, 1e3 * (nodes["bb"] - nodes["vbase"]), color="tab:green")
    axes[2].set_ylabel("bb - vbase\n(mV)")
    axes[3].plot(nodes["x"] * 1e6, nodes["dout"], color="tab:red", label="DOUT")
    axes[3].plot(nodes["x"] * 1e6, nodes["hold"], color="tab:gray", linestyle="--", label="hold")
    axes[3].plot(nodes["x"] * 1e6, nodes["holdo"], color="black", linestyle=":", label="holdo")
    axes[3].legend(fontsize=7, loc="upper right")
    axes[3].set_ylabel("(V)")
    axes[3].set_xlabel("time from the start of the ramp (us)")
    finish(figure, axes, title, out)


def response(path):
    data = read_wrdata(path, ["real", "imag"])
    return data["x"], data["real"] + 1j * data["imag"]


def gain_figure(runs, out, title="Amplifier, vdet to bb, GAIN 10, schematic with pw_bias extracted"):
    figure, axes = plt.subplots(4, 1, figsize=(WIDTH, 8.5), gridspec_kw={"height_ratios": [3, 2, 3, 2]})
    axes[1].sharex(axes[0])
    axes[3].sharex(axes[2])
    for corner, folder in runs.items():
        color = COLORS[corner]
        frequency, gain = response(Path(folder) / "gain.dat")
        mid = 20 * np.log10(np.interp(np.log(GAIN_HZ), np.log(frequency), np.abs(gain)))
        corner_hz = spectra.corner_below(frequency, gain, GAIN_HZ)
        axes[0].semilogx(frequency, 20 * np.log10(np.abs(gain)), color=color,
                         label=f"{corner}: {mid:.2f} dB at 5 kHz, high-pass {corner_hz:.2f} Hz")
        axes[0].plot(corner_hz, mid - 3, "o", color=color, markersize=4)
        axes[1].semilogx(frequency, spectra.phase_deg(frequency, gain, GAIN_HZ), color=color)

        frequency, loop = response(Path(folder) / "loop.dat")
        margin, unity = spectra.phase_margin(frequency, loop)
        axes[2].semilogx(frequency, 20 * np.log10(np.abs(loop)), color=color,
                         label=f"{corner}: {margin:.1f} deg at {unity / 1e3:.1f} kHz")
        axes[3].semilogx(frequency, spectra.phase_deg(frequency, loop, frequency[0]), color=color)
    for axis in axes[:2]:
        axis.axvline(GAIN_HZ, color="gray", linestyle=":", linewidth=0.8)
    axes[2].axhline(0, color="gray", linestyle=":", linewidth=0.8)
    for axis in (axes[1], axes[3]):
        axis.yaxis.set_major_locator(MultipleLocator(90))
    axes[0].tick_params(labelbottom=False)
    axes[2].tick_params(labelbottom=False)
    axes[0].set_ylabel("closed-loop gain (dB)")
    axes[0].legend(fontsize=7, loc="lower center")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[2].set_title("Loop gain, Tian probe at bb", fontsize=10)
    axes[2].set_ylabel("loop gain (dB)")
    axes[2].legend(fontsize=7, loc="lower left", title="phase margin", title_fontsize=7)
    axes[3].set_ylabel("phase (deg)")
    axes[3].set_xlabel("frequency (Hz)")
    finish(figure, axes, title, out)


def noise_figure(folder, out, title="Baseband noise, .noise, schematic with pw_bias extracted, ss_hot"):
    frequency, density, referred = read_noise(folder)
    low, high = NOISE_BAND
    figure, axes = plt.subplots(1, 1, figsize=(WIDTH, 4.5))
    for values, color, name in ((density, "tab:green", "bb - vbase"), (referred, "tab:blue", "referred to vdet")):
        rms = spectra.band_rms(frequency, values, low, high) * 1e6
        axes.loglog(frequency, values * 1e6, color=color, label=f"{name}, {rms:.1f} uV rms from 1 to 20 kHz")
    axes.axvspan(low, high, color="tab:gray", alpha=0.15)
    axes.set_ylabel("noise density (uV/sqrt(Hz))")
    axes.set_xlabel("frequency (Hz)")
    axes.legend(fontsize=8)
    finish(figure, [axes], title, out)


def code_folders(folder):
    """{TH code: run folder} of a trip sweep, whose runs sit beside the corner's folder as CORNER_th_code_N."""
    folder = Path(folder)
    prefix = f"{folder.name}_th_code_"
    return {int(path.name[len(prefix):]): path for path in folder.parent.glob(prefix + "*") if path.is_dir()}


def trips_figure(runs, out, title="Comparator trips above its input's rest, schematic with pw_bias extracted"):
    figure, axes = plt.subplots(1, 1, figsize=(WIDTH, 5))
    for corner, folder in runs.items():
        rise, fall = code_trips(code_folders(folder), CORNERS[corner])
        codes = np.arange(len(rise))
        axes.plot(codes, rise, "o-", color=COLORS[corner], label=f"{corner} rising")
        axes.plot(codes, fall, "s--", color=COLORS[corner], markerfacecolor="none", label=f"{corner} falling")
    axes.set_xticks(codes, [f"{code:03b}" for code in codes])
    axes.set_ylabel("coupled - vthb (mV)")
    axes.set_xlabel("TH code")
    axes.legend(fontsize=7, ncol=2)
    finish(figure, [axes], title, out)


def model_figure(folder, out, title="Model against the whole receiver, 20 mV at 13.56 MHz, tt"):
    """bb under a steady carrier from the model bench's transistor run and from the fitted model."""
    folder = Path(folder)
    data = read_wrdata(folder / "receiver.dat", ["bb", "vbase"])
    measured = data["bb"] - data["vbase"]
    rest = window_mean(data["x"], measured, REST)
    time, predicted = steady_carrier(Receiver(load_parameters(folder / "model_parameters.json")))
    figure, axes = plt.subplots(1, 1, figsize=(WIDTH, 3.2))
    axes.plot(data["x"] * 1e6, 1e3 * (measured - rest), color="tab:green", label="transistors (pw_bias extracted)")
    axes.plot(time * 1e6, 1e3 * predicted, color="black", linestyle="--", label="model")
    axes.axvspan(PLATEAU[0] * 1e6, PLATEAU[1] * 1e6, color="tab:gray", alpha=0.15, label="compared")
    axes.set_ylabel("bb - vbase (mV)")
    axes.set_xlabel("time (us)")
    axes.legend(fontsize=7, loc="lower right")
    finish(figure, [axes], title, out)


MODEL_RUN = Path("build/signoff/plesiowake.sim.model/spec/model/tt")

FIGURES = {"demo": (chain_figure, CHAIN_RUN), "model": (model_figure, MODEL_RUN), "startup": (startup_figure, STARTUP_RUN),
           "amplifier_gain": (gain_figure, corner_runs("ota_loop")), "noise": (noise_figure, NOISE_RUN),
           "trips": (trips_figure, corner_runs("th_sweep"))}


def main(argv):
    if len(argv) != 2 or argv[0] not in FIGURES:
        raise SystemExit(f"usage: python3 -m plesiowake.plots {{{','.join(FIGURES)}}} OUT.png")
    draw, folder = FIGURES[argv[0]]
    draw(folder, argv[1])


if __name__ == "__main__":
    main(sys.argv[1:])
