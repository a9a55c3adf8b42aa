"""The model bench: block runs at one corner, the model fitted to them, and the whole receiver beside it.

Run by signoff as a command bench, once per corner, in $SIGNOFF_DIR, with the corner's models in
$SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST. Prints the model's parameters, its decoding of the
chain's pattern and its error on bb's amplitude against a transistor run of the whole receiver.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import chain, spectra
from .model import Receiver, baseband_moments, detector_law, fit_poles, fit_slope, pattern_envelope, rice_rate_per_hour, save_parameters
from .post import check_bias, read_bias_op, read_printed, trips
from .waves import MeasurementError, crossings, logic_edges, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "build" / "plesiowake_probed.spice"
AMPLITUDES = {"rise10": 10e-3, "rise20": 20e-3, "rise30": 30e-3}
DETECTOR_REFERENCE_HZ = 10e3
GAIN_HZ = 5e3
COMPARATOR_REFERENCE_HZ = 1e3
NOISE_BAND = (1e3, 20e3)
CARRIER_START = 5e-6         # steady carrier of the receiver deck
PLATEAU = (55e-6, 65e-6)     # where bb's amplitude is compared
REST = (2e-6, 5e-6)
MODEL_STEP = 50e-9
PATTERN_STEP = 100e-9
# The comparator kicks bb as it switches, and the kick is no part of its threshold, so each trip is
# read from bb's approach over this window before the edge (s).
KICK_LEAD = (3e-6, 0.5e-6)
PATTERN_END = 1.1e-3
AMPLITUDE = 20e-3
NOISE_SEED = 1
FAILED = re.compile(r"^\s*error|transient op started|timestep too small|aborted", re.IGNORECASE)


# DECKS

def compose(name, folder, header, netlist, params=None):
    """Writes model_NAME.sp into folder: its title, the corner and cells, the top level, then the body.

    params replaces the values of the body's own `.param NAME=VALUE` lines.
    """
    body = (ROOT / "benches" / f"model_{name}.sp").read_text().splitlines()
    for key, value in (params or {}).items():
        lines = [index for index, line in enumerate(body) if line.startswith(f".param {key}=")]
        if len(lines) != 1:
            raise MeasurementError(f"model_{name}.sp has no single .param {key} line")
        body[lines[0]] = f".param {key}={value}"
    lines = [body[0], f".include {header}", f".include {netlist}"]
    if any(line.startswith("xdut ") for line in body):
        lines += [f".include {TOP}", ".param test=0", f".include {ROOT / 'benches' / 'pins.inc'}"]
    for line in body[1:]:
        if line.strip() == ".include bias_op.inc":
            line = f".include {ROOT / 'benches' / 'bias_op.inc'}"
        lines.append(line)
        if line.strip() == ".control":
            lines.append("set num_threads=1")
    path = Path(folder) / f"model_{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(deck, folder):
    """Runs one deck in folder; a non-zero exit or an error line in its log fails the bench."""
    log = Path(folder) / (deck.stem + ".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if FAILED.search(line)]
    if result.returncode != 0 or bad:
        raise MeasurementError(f"{deck.name} failed (exit {result.returncode}): {'; '.join(bad[:3])}")


# BLOCK FIGURES

def detector_figures(folder, temp_c):
    """Slope of the law, the poles fitted to the step record, the small-signal pole and the law's worst error."""
    check_bias(read_bias_op(folder), test_on=False)
    printed = read_printed(Path(folder) / "detector.txt", ["rest", *AMPLITUDES])
    amplitudes = np.array(list(AMPLITUDES.values()))
    rises = np.array([printed[name] - printed["rest"] for name in AMPLITUDES])
    slope = fit_slope(amplitudes, rises, temp_c)
    fit_pct = float(np.max(np.abs(detector_law(amplitudes, slope, temp_c) / rises - 1)) * 100)
    for amplitude, rise in zip(amplitudes, rises):
        print(f"detector rise at {amplitude * 1e3:.0f} mV: {rise * 1e3:.4f} mV")
    step = read_wrdata(Path(folder) / "detector_step.dat", ["rise", "amplitude"])
    poles = fit_poles(step["x"], step["amplitude"], step["rise"] - printed["rest"], slope, temp_c)
    ac = read_wrdata(Path(folder) / "detector_ac.dat", ["real", "imag"])
    small_signal = spectra.corner_above(ac["x"], ac["real"] + 1j * ac["imag"], DETECTOR_REFERENCE_HZ)
    return slope, poles, small_signal, fit_pct


def amplifier_figures(folder):
    """Gain, corners, the comparator's first-stage pole and both detector-referred noise densities."""
    ac = read_wrdata(Path(folder) / "amplifier_ac.dat", ["real", "imag"])
    response = ac["real"] + 1j * ac["imag"]
    gain = float(np.interp(np.log(GAIN_HZ), np.log(ac["x"]), np.abs(response)))
    highpass = spectra.corner_below(ac["x"], response, GAIN_HZ)
    lowpass = spectra.corner_above(ac["x"], response, GAIN_HZ)
    noise = read_wrdata(Path(folder) / "noise.dat", ["onoise"])
    decision_noise = read_wrdata(Path(folder) / "decision_noise.dat", ["onoise"])
    transfer = read_wrdata(Path(folder) / "transfer.dat", ["real", "imag", "decision_real", "decision_imag"])
    for other in (decision_noise, transfer):
        if len(noise["x"]) != len(other["x"]) or not np.allclose(noise["x"], other["x"], rtol=1e-9):
            raise MeasurementError("the noise and transfer sweeps have different frequencies")
    to_bb = transfer["real"] + 1j * transfer["imag"]
    to_decision = transfer["decision_real"] + 1j * transfer["decision_imag"]
    comparator = spectra.corner_above(noise["x"], spectra.referred(np.abs(to_decision), to_bb), COMPARATOR_REFERENCE_HZ)
    return {"gain": gain, "highpass": highpass, "lowpass": lowpass, "comparator": comparator, "frequency": noise["x"],
            "bb": spectra.referred(noise["onoise"], to_bb), "decision": spectra.referred(decision_noise["onoise"], to_decision)}


def comparator_figures(folder, supply):
    """Rising and falling trip on bb - vbase from the ramp before each edge, and each edge's delay from the step."""
    ramp_end = read_printed(Path(folder) / "comparator_op.txt", ["ramp_end"])["ramp_end"]
    data = read_wrdata(Path(folder) / "comparator.dat", ["dout", "bb", "vbase"])
    time, dout, level = data["x"], data["dout"], data["bb"] - data["vbase"]
    ramp = time < ramp_end
    rise, fall = trips(time[ramp], dout[ramp], level[ramp], supply, lead=KICK_LEAD)
    step = ~ramp
    edges = logic_edges(time[step], dout[step], supply)
    if [direction for _, direction in edges] != [1, -1]:
        raise MeasurementError("DOUT must rise once and fall once on the delay step")
    up = [moment for moment, sense in crossings(time[step], level[step], rise) if sense > 0]
    down = [moment for moment, sense in crossings(time[step], level[step], fall) if sense < 0]
    if not up or not down:
        raise MeasurementError("the delay step does not cross both trips")
    return rise, fall, edges[0][0] - up[0], edges[1][0] - down[-1]


def receiver_figures(folder):
    check_bias(read_bias_op(folder), test_on=False)
    data = read_wrdata(Path(folder) / "receiver.dat", ["bb", "vbase"])
    return data["x"], data["bb"] - data["vbase"]


def window_mean(time, value, window):
    inside = (time >= window[0]) & (time <= window[1])
    if not inside.any():
        raise MeasurementError(f"no samples between {window[0] * 1e6:.3g} and {window[1] * 1e6:.3g} us")
    return float(np.mean(value[inside]))


# MODEL RUNS

def steady_carrier(model, amplitude=AMPLITUDE, end=PLATEAU[1]):
    time = np.arange(0, end + MODEL_STEP / 2, MODEL_STEP)
    envelope = amplitude * np.clip((time - CARRIER_START) / 1e-6, 0, 1)
    return time, model.run(time, envelope, supply=1.0)["bb"]


def pattern_run(model, supply, amplitude=AMPLITUDE, seed=None):
    time = np.arange(0, PATTERN_END + PATTERN_STEP / 2, PATTERN_STEP)
    envelope = pattern_envelope(time, chain.pattern_bits(), chain.PATTERN_START, chain.BIT_TIME, amplitude)
    return time, model.run(time, envelope, supply, seed=seed)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def command_parser(prog):
    """Arguments of a command bench, from signoff's environment unless given."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    return parser


def command_arguments(parser, argv):
    args = parser.parse_args(argv)
    if not (args.folder and args.header and args.netlist) or not np.isfinite(args.vdd) or not np.isfinite(args.temp):
        parser.error("needs the run folder, header, netlist, supply and temperature ($SIGNOFF_DIR and the rest)")
    args.folder = Path(args.folder)
    args.header, args.netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    return args


def main(argv=None):
    args = command_arguments(command_parser("python3 -m plesiowake.model_bench"), argv)
    folder = args.folder
    try:
        for name in ("detector", "comparator", "amplifier", "receiver"):
            simulate(compose(name, folder, args.header, args.netlist), folder)

        # PARAMETERS
        slope, (pole, slow_pole, slow_share), small_signal, fit_pct = detector_figures(folder, args.temp)
        amplifier = amplifier_figures(folder)
        rise, fall, delay_rise, delay_fall = comparator_figures(folder, args.vdd)
        parameters = {"temp_c": args.temp, "det_slope_v_per_v2": slope, "det_pole_hz": pole,
                      "det_slow_pole_hz": slow_pole, "det_slow_share": slow_share,
                      "gain_v_per_v": amplifier["gain"], "highpass_hz": amplifier["highpass"],
                      "lowpass_hz": amplifier["lowpass"], "rise_trip_v": rise, "fall_trip_v": fall,
                      "delay_rise_s": delay_rise, "delay_fall_s": delay_fall, "comp_pole_hz": amplifier["comparator"],
                      "noise_hz": amplifier["frequency"], "noise_v_per_rthz": amplifier["decision"]}
        save_parameters(parameters, folder / "model_parameters.json")
        model = Receiver(parameters)
        emit("det_rise_20mv_mv", detector_law(AMPLITUDE, slope, args.temp) * 1e3)
        emit("det_fit_pct", fit_pct)
        emit("det_pole_khz", pole / 1e3)
        emit("det_slow_pole_khz", slow_pole / 1e3)
        emit("det_slow_share_pct", slow_share * 100)
        emit("det_ac_pole_khz", small_signal / 1e3)
        emit("gain_db", 20 * np.log10(amplifier["gain"]))
        emit("highpass_hz", amplifier["highpass"])
        emit("lowpass_khz", amplifier["lowpass"] / 1e3)
        emit("comp_pole_khz", amplifier["comparator"] / 1e3)
        emit("rise_trip_mv", rise * 1e3)
        emit("hysteresis_mv", (rise - fall) * 1e3)
        emit("delay_rise_us", delay_rise * 1e6)
        emit("delay_fall_us", delay_fall * 1e6)
        emit("noise_uv", spectra.band_rms(amplifier["frequency"], amplifier["bb"], *NOISE_BAND) * 1e6)
        sigma, rms_frequency = baseband_moments(parameters)
        emit("decision_noise_mv", sigma * 1e3)
        emit("rice_khz", rms_frequency / 1e3)
        emit("false_wakes_per_hour", rice_rate_per_hour(rise, parameters))

        # AGREEMENT ON BB
        time, measured = receiver_figures(folder)
        transistors = window_mean(time, measured, PLATEAU) - window_mean(time, measured, REST)
        model_time, model_bb = steady_carrier(model)
        predicted = window_mean(model_time, model_bb, PLATEAU)
        emit("bb_transistors_mv", transistors * 1e3)
        emit("bb_model_mv", predicted * 1e3)
        emit("bb_error_pct", abs(predicted / transistors - 1) * 100)

        # DECODING
        pattern_time, waves = pattern_run(model, args.vdd)
        emit("bit_errors", chain.bit_errors(pattern_time, waves["dout"], args.vdd))
        window = chain.eye(pattern_time, waves["dout"], args.vdd)
        emit("eye_us", 0.0 if window is None else (window[1] - window[0]) * 1e6)
        pattern_time, waves = pattern_run(model, args.vdd, seed=NOISE_SEED)
        emit("bit_errors_noise", chain.bit_errors(pattern_time, waves["dout"], args.vdd))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
