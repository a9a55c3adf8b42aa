"""Figures of the project's benches, from the files that each deck writes into its run folder.

Run as `python3 -m plesiowake.post BENCH` after the deck; the folder is $SIGNOFF_DIR, or --folder.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import chain, spectra
from .waves import MeasurementError, crossings, level_at, logic_edges, read_wrdata, recovery_time, settling_time

# BIAS OUTPUTS
# Port, nominal current at tt in nA (sign dropped), in pw_bias's port order.
BIAS = [("isig", 200), ("irep", 200), ("ithr", 125), ("iocp", 25), ("ico", 25), ("igen", 100), ("iota", 400),
        ("iocn", 25), ("ict", 400), ("id0", 3), ("id1", 3), ("id2", 6), ("id4", 12), ("ihy", 3), ("ibt", 1000), ("ibo", 1500)]
BUFFER = ("ibt", "ibo")
BAND = (0.5, 2.0)          # a live bias lies within this factor of nominal at every corner
OFF_NA = 1.0               # the buffer's outputs with TEST low
SETTLE_BAND = 0.02
NOISE_BAND = (1e3, 20e3)
BUFFER_HZ = 10e3
GAIN_HZ = 5e3
KELVIN = 273.15
DECISION_START = 20e-6      # first bit of the decision bench
POWERUP_WINDOW = (130e-6, 150e-6)   # after holdo has fallen at every corner
POWERUP_PATTERN = 210e-6    # first bit after the 10 us ramp
START_END = 205e-6          # the start is judged just before the pattern
GATES = ("gate_s", "gate_r", "gate_t")
FINAL_WINDOW = 10e-6       # end of a start-up record that gives the final currents
TRANSIENT_OP = "Transient op started"
TEST_BB_BAND = 1e-3
TEST_LEAD = 1e-6           # the level before a TEST edge is the mean over this time
TEST_DEPARTURE = 0.1       # TEST has left its level once it is this fraction of the supply away
VBASE_BAND = 1e-3          # vbase drift that marks a collapsed bias during a run


def emit(name, value):
    print(f"{name} = {value:.6g}")


def check_operating_point(folder):
    """Raise when the run's log is missing or shows that ngspice fell back to a transient operating point."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    if TRANSIENT_OP in path.read_text(errors="replace"):
        raise MeasurementError(f"{path}: '{TRANSIENT_OP}', the operating point did not converge")


def read_bias_op(folder):
    """{port: current in nA} from the deck's bias_op.txt."""
    path = Path(folder) / "bias_op.txt"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing: the deck did not reach its operating point")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*i\(v\.xdut\.vprobe_(\w+)\)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\s*", line)
        if not match:
            raise MeasurementError(f"{path}: cannot read {line!r}")
        found[match[1]] = abs(float(match[2])) * 1e9
    missing = [port for port, _ in BIAS if port not in found]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return found


def check_bias(currents, test_on):
    """Raise when any bias current at the operating point is dead, runaway or on when it should be off."""
    wrong = []
    for port, nominal in BIAS:
        value = currents[port]
        if port in BUFFER and not test_on:
            if value > OFF_NA:
                wrong.append(f"{port} {value:.3g} nA with TEST low")
        elif not BAND[0] * nominal <= value <= BAND[1] * nominal:
            wrong.append(f"{port} {value:.3g} nA against {nominal} nA nominal")
    for port, _ in BIAS:
        print(f"bias {port} {currents[port]:.4g} nA")
    if wrong:
        raise MeasurementError("bias at the operating point is wrong: " + "; ".join(wrong))


def bias_columns(path):
    names = [port for port, _ in BIAS]
    data = read_wrdata(path, names)
    return data["x"], {port: np.abs(data[port]) for port in names}


# BENCHES

def emit_decoding(time, dout, supply, start):
    emit("bit_errors", chain.bit_errors(time, dout, supply, start=start))
    window = chain.eye(time, dout, supply, start=start)
    if window is None:
        print("eye closed: no sampling offset reads every bit; margin reported as minus one bit time")
        emit("eye_us", 0.0)
        emit("eye_margin_us", -chain.BIT_TIME * 1e6)
    else:
        print(f"eye from {window[0] * 1e6:.1f} to {window[1] * 1e6:.1f} us after each bit starts")
        emit("eye_us", (window[1] - window[0]) * 1e6)
        emit("eye_margin_us", chain.eye_margin(window) * 1e6)


def check_vbase(vbase):
    """Fails a run whose vbase moved by more than VBASE_BAND from its first sample.

    The replica follower carries no carrier, so vbase moves by well under 1 mV in a sound run (0.4 mV
    during the pattern). A larger move means that the bias left its operating point.
    """
    drift = float(np.max(np.abs(vbase - vbase[0])))
    if drift > VBASE_BAND:
        raise MeasurementError(f"vbase moved by {drift * 1e3:.3g} mV during the run, so the bias left its operating point")


def post_chain(folder, supply, temperature):
    check_bias(read_bias_op(folder), test_on=False)
    data = read_wrdata(Path(folder) / "chain.dat", ["dout", "idd", "bb", "vbase", "vdet", "env"])
    check_vbase(data["vbase"])
    time = data["x"]
    emit_decoding(time, data["dout"], supply, chain.PATTERN_START)
    emit("idle_toggles", chain.idle_toggles(time, data["dout"], supply))
    emit("idd_ua", -chain.mean_current(time, data["idd"]) * 1e6)


def post_decision(folder, supply, temperature):
    check_bias(read_bias_op(folder), test_on=False)
    data = read_wrdata(Path(folder) / "decision.dat", ["dout", "bb", "vbase", "env"])
    check_vbase(data["vbase"])
    emit_decoding(data["x"], data["dout"], supply, DECISION_START)


def read_noise(folder):
    """Frequency, the noise density of bb - vbase and the same density referred to the detector output."""
    noise = read_wrdata(Path(folder) / "noise.dat", ["onoise"])
    transfer = read_wrdata(Path(folder) / "transfer.dat", ["real", "imag"])
    if len(noise["x"]) != len(transfer["x"]) or not np.allclose(noise["x"], transfer["x"], rtol=1e-9):
        raise MeasurementError("the noise and transfer sweeps have different frequencies")
    return noise["x"], noise["onoise"], spectra.referred(noise["onoise"], transfer["real"] + 1j * transfer["imag"])


def read_rest(folder):
    """The comparator's rest diode current (nA) and rest device resistance (GOhm) at the operating point."""
    printed = read_printed(Path(folder) / "rest_op.txt", ["rest_na", "rest_gohm"])
    if not printed["rest_gohm"] > 0:
        raise MeasurementError(f"rest device resistance {printed['rest_gohm']:.3g} GOhm is not positive")
    return printed["rest_na"], printed["rest_gohm"]


def post_noise(folder, supply, temperature):
    check_bias(read_bias_op(folder), test_on=False)
    rest_na, rest_gohm = read_rest(folder)
    emit("rest_na", rest_na)
    emit("rest_gohm", rest_gohm)
    frequency, _, density = read_noise(folder)
    emit("det_rms_uv", spectra.band_rms(frequency, density, *NOISE_BAND) * 1e6)


def plateau_ends(time, supply, least=50e-6, flat=1e-4):
    """Indices of the last sample of every stretch, at least `least` long, where the supply is flat."""
    ends, start = [], 0
    for index in range(1, len(time) + 1):
        if index == len(time) or abs(supply[index] - supply[start]) > flat:
            if time[index - 1] - time[start] >= least:
                ends.append(index - 1)
            start = index
    return ends


def post_bias_supply(folder, supply, temperature):
    check_bias(read_bias_op(folder), test_on=True)
    names = [port for port, _ in BIAS]
    data = read_wrdata(Path(folder) / "bias_supply.dat", ["vdd", *names])
    ends = plateau_ends(data["x"], data["vdd"])
    levels = data["vdd"][ends]
    if not ends or abs(levels[0] - 1.8) > 1e-3 or levels.min() > 1.62 + 1e-3 or levels.max() < 1.98 - 1e-3:
        raise MeasurementError("the supply steps must start at 1.8 V and reach 1.62 V and 1.98 V")
    worst, where = 0.0, ""
    for port in names:
        values = np.abs(data[port][ends])
        deviation = float(np.max(np.abs(values / values[0] - 1)) * 100)
        if deviation > worst:
            worst, where = deviation, port
    print(f"worst output {where}, levels {', '.join(f'{level:.2f}' for level in levels)} V")
    emit("worst_pct", worst)


def largest_offset(time, value, reference, window):
    """The signed difference value - reference of largest magnitude inside the time window."""
    inside = (time >= window[0]) & (time <= window[1])
    if not inside.any():
        raise MeasurementError(f"no samples between {window[0]:.3g} and {window[1]:.3g} s")
    difference = (value - reference)[inside]
    return float(difference[np.argmax(np.abs(difference))])


def first_high(time, value, supply):
    """The first instant at which value exceeds half the supply, or None when it never does."""
    if len(time) < 2 or len(time) != len(value):
        raise MeasurementError("a waveform needs at least two points and equal lengths")
    above = np.flatnonzero(np.asarray(value) > supply / 2)
    return float(time[above[0]]) if above.size else None


def final_values(time, currents, window=FINAL_WINDOW):
    """{port: mean of each current over the last `window` of the record}."""
    time = np.asarray(time, float)
    if len(time) < 2 or time[-1] - time[0] <= window:
        raise MeasurementError(f"the record is shorter than its final window of {window * 1e6:.3g} us")
    inside = time >= time[-1] - window
    return {port: float(np.mean(np.asarray(values, float)[inside])) for port, values in currents.items()}


def dead_outputs(final):
    """Outputs whose final current (A) lies outside BAND of nominal, as printable strings."""
    return [f"{port} {final[port] * 1e9:.3g} nA against {nominal} nA nominal" for port, nominal in BIAS
            if port in final and not BAND[0] * nominal <= final[port] * 1e9 <= BAND[1] * nominal]


def settle_or_end(time, value, final):
    """Settling time within SETTLE_BAND of final, or the record's end when it is still outside there."""
    if abs(value[-1] / final - 1) > SETTLE_BAND:
        return float(time[-1])
    return settling_time(time, value, final, SETTLE_BAND)


def before(time, values, end):
    """The part of a record, time and each waveform of the dict values, up to the instant end."""
    time = np.asarray(time, float)
    inside = time <= end
    if inside.sum() < 2 or time[-1] < end:
        raise MeasurementError(f"the record does not reach {end * 1e6:.3g} us")
    return time[inside], {name: np.asarray(value, float)[inside] for name, value in values.items()}


def largest_distance(time, values, reference, instant):
    """(name, value - reference) of largest magnitude at the instant, over the waveforms in values."""
    time = np.asarray(time, float)
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(f"{instant * 1e6:.3g} us is outside the record")
    missing = [name for name in values if name not in reference]
    if missing or not values:
        raise MeasurementError(f"no reference value for {', '.join(missing) or 'any waveform'}")
    distances = {name: float(np.interp(instant, time, value)) - reference[name] for name, value in values.items()}
    name = max(distances, key=lambda key: abs(distances[key]))
    return name, distances[name]


def post_startup(folder, supply, temperature):
    # FINAL VALUES
    # Every start begins with uic from zero, so a reference that cannot start stays dead in the record.
    # The final values come from the end of the 10 us ramp's start, before its pattern, and must be live,
    # or every start is reported as unsettled over its whole record.
    live = [port for port, _ in BIAS if port not in BUFFER]
    ramp = before(*bias_columns(Path(folder) / "startup_ramp.dat"), START_END)
    final = final_values(*ramp)
    for port in BUFFER:
        if final[port] * 1e9 > OFF_NA:
            raise MeasurementError(f"{port} carries {final[port] * 1e9:.3g} nA at the end with TEST low")
    for port, _ in BIAS:
        print(f"final {port} {final[port] * 1e9:.4g} nA")
    dead = dead_outputs({port: final[port] for port in live})
    if dead:
        print("bias not live at the end of the ramp start: " + "; ".join(dead))

    # SETTLING
    for name, figure, start in (("ramp", "settle_us", 0.0), ("off", "settle_off_us", 5e-6), ("slow", "settle_slow_us", 0.0)):
        time, currents = ramp if name == "ramp" else bias_columns(Path(folder) / f"startup_{name}.dat")
        if dead:
            times = {port: float(time[-1]) for port in live}
        else:
            times = {port: settle_or_end(time, currents[port], final[port]) for port in live}
        last = max(times, key=times.get)
        if times[last] >= time[-1]:
            print(f"{last} not settled at the end of the {name} start")
        else:
            print(f"last to settle after the {name} start: {last}")
        emit(figure, (times[last] - start) * 1e6)
    if dead:
        print("no hold, offset or DOUT figures from a bias that is not live")
        return

    # OPERATING POINT
    # The settling figures above come from uic records and need no operating point. Every figure below
    # is judged against it or follows the bias it checks, so a run whose operating point is missing or fell
    # back to a transient one gives none of them, and the rows that want them fail for want of a value.
    try:
        check_operating_point(folder)
    except MeasurementError as error:
        print(f"error: {error}; no bias, hold, gate, offset or DOUT figure", file=sys.stderr)
        return
    check_bias(read_bias_op(folder), test_on=False)

    # HOLD AND OFFSET
    # Every edge of the two holds is counted, because a hold that falls and rises again kicks bb.
    nodes = read_wrdata(Path(folder) / "startup_nodes.dat", ["bb", "vbase", "dout", "hold", "holdo"])
    start_time, start = before(nodes["x"], nodes, START_END)
    falls = {}
    for line in ("hold", "holdo"):
        edges = logic_edges(start_time, start[line], supply)
        if not edges or edges[-1][1] != -1:
            raise MeasurementError(f"{line} does not fall after the ramp")
        falls[line] = edges[-1][0]
        emit(f"{line}_fall_us", edges[-1][0] * 1e6)
        emit(f"{line}_falls", sum(1 for _, direction in edges if direction < 0))
    emit("powerup_bb_mv", largest_offset(nodes["x"], nodes["bb"], nodes["vbase"], POWERUP_WINDOW) * 1e3)

    # DETECTOR GATES
    op = read_printed(Path(folder) / "startup_op.txt", [*GATES, "base"])
    gates = read_wrdata(Path(folder) / "startup_gates.dat", [*GATES, "busy"])
    gate_values = {name: gates[name] for name in GATES}
    for figure, instant in (("gate_release_mv", falls["hold"]), ("gate_end_mv", START_END)):
        name, distance = largest_distance(gates["x"], gate_values, op, instant)
        print(f"{figure}: {name} {distance * 1e3:+.2f} mV from its operating point at {instant * 1e6:.1f} us")
        emit(figure, distance * 1e3)
    _, distance = largest_distance(nodes["x"], {"base": nodes["vbase"]}, op, START_END)
    emit("vbase_end_mv", distance * 1e3)

    # DECODE AFTER THE START
    emit_decoding(nodes["x"], nodes["dout"], supply, POWERUP_PATTERN)

    # DOUT OVER EACH WHOLE START
    records = {"ramp": (start_time, start["dout"])}
    for name in ("off", "slow"):
        other = read_wrdata(Path(folder) / f"startup_{name}_nodes.dat", ["dout", "holdo", "bb", "vbase"])
        records[name] = (other["x"], other["dout"])
    high = 0
    for name, (time, dout) in records.items():
        moment = first_high(time, dout, supply)
        if moment is not None:
            print(f"DOUT high {moment * 1e6:.2f} us into the {name} start")
            high += 1
    emit("powerup_dout_high", high)


def post_buffer_gain(folder, supply, temperature):
    check_bias(read_bias_op(folder), test_on=True)
    data = read_wrdata(Path(folder) / "buffer.dat", ["bb", "testout"])
    time = data["x"]
    window = time >= time[-1] - 3 / BUFFER_HZ
    swing = 2 * spectra.sine_amplitude(time[window], data["bb"][window], BUFFER_HZ)
    print(f"bb swing {swing * 1e3:.1f} mV peak to peak")
    emit("error_pct", spectra.gain_error_pct(time[window], data["bb"][window], data["testout"][window], BUFFER_HZ))


def post_trim_step(folder, supply, temperature):
    check_bias(read_bias_op(folder), test_on=False)
    data = read_wrdata(Path(folder) / "trim.dat", ["dout", "vbase", "bb"])
    emit("vbase_step_mv", float(np.max(np.abs(data["vbase"] - data["vbase"][0]))) * 1e3)
    emit("dout_edges", len(logic_edges(data["x"], data["dout"], supply)))


def departure(time, test, edge, direction, supply):
    """Last time before a TEST edge's mid-supply crossing at which TEST left its previous level."""
    level = TEST_DEPARTURE * supply if direction > 0 else (1 - TEST_DEPARTURE) * supply
    found = [moment for moment, sense in crossings(time, test, level) if sense == direction and moment <= edge]
    if not found:
        raise MeasurementError(f"TEST does not leave its level before the edge at {edge * 1e6:.3f} us")
    return found[-1]


def level_before(time, value, start):
    """Time-weighted mean of value over TEST_LEAD up to start, where TEST begins to move.

    Samples inside the edge itself are left out, because the currents already swing there.
    """
    if start - TEST_LEAD < time[0]:
        raise MeasurementError(f"the record starts less than {TEST_LEAD * 1e6:g} us before the edge at {start * 1e6:.3f} us")
    inside = (time > start - TEST_LEAD) & (time < start)
    moments = np.concatenate(([start - TEST_LEAD], time[inside], [start]))
    samples = np.interp(moments, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(moments)) / (2 * TEST_LEAD))


def post_test_step(folder, supply, temperature):
    check_bias(read_bias_op(folder), test_on=False)
    live = [port for port, _ in BIAS if port not in BUFFER]
    data = read_wrdata(Path(folder) / "test_step.dat", ["test", "dout", "bb", *live])
    time = data["x"]
    edges = logic_edges(time, data["test"], supply)
    if [direction for _, direction in edges] != [1, -1]:
        raise MeasurementError("TEST must rise once and then fall once")
    emit("dout_edges", len(logic_edges(time, data["dout"], supply)))

    # Each edge is judged until TEST_LEAD before the next, where the next one's level is taken.
    starts = [departure(time, data["test"], moment, direction, supply) for moment, direction in edges]
    windows = {"rise": (edges[0][0], starts[1] - TEST_LEAD), "fall": (edges[1][0], time[-1])}
    for (name, window), start in zip(windows.items(), starts):
        moves, times = {}, {}
        for port in live:
            current = np.abs(data[port])
            reference = level_before(time, current, start)
            moves[port] = largest_offset(time, current, reference, window) / reference * 100
            times[port] = recovery_time(time, current, reference, SETTLE_BAND * reference, *window)
        worst = max(moves, key=lambda port: abs(moves[port]))
        last = max(times, key=times.get)
        print(f"TEST {name}: largest bias move {worst}, last back within {SETTLE_BAND:.0%} {last}")
        emit(f"{name}_bias_pct", moves[worst])
        emit(f"{name}_bias_us", times[last] * 1e6)
        baseline = level_before(time, data["bb"], start)
        emit(f"{name}_bb_mv", largest_offset(time, data["bb"], baseline, window) * 1e3)
        emit(f"{name}_bb_us", recovery_time(time, data["bb"], baseline, TEST_BB_BAND, *window) * 1e6)


def loop_margin(folder):
    loop = read_wrdata(Path(folder) / "loop.dat", ["real", "imag"])
    margin, unity = spectra.phase_margin(loop["x"], loop["real"] + 1j * loop["imag"])
    print(f"unity-gain frequency {unity / 1e3:.1f} kHz")
    emit("phase_margin_deg", margin)


def post_buffer_loop(folder, supply, temperature):
    check_bias(read_bias_op(folder), test_on=True)
    loop_margin(folder)


def post_ota_loop(folder, supply, temperature):
    check_bias(read_bias_op(folder), test_on=False)
    loop_margin(folder)
    closed = read_wrdata(Path(folder) / "gain.dat", ["real", "imag"])
    response = closed["real"] + 1j * closed["imag"]
    emit("closed_gain_db", 20 * np.log10(np.interp(np.log(GAIN_HZ), np.log(closed["x"]), np.abs(response))))
    emit("highpass_hz", spectra.corner_below(closed["x"], response, GAIN_HZ))


def read_printed(path, names):
    """{name: value} from `print` lines of ngspice, which must hold every name asked for."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\s*", line)
        if not match:
            raise MeasurementError(f"{path}: cannot read {line!r}")
        found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return found


def trips(time, dout, input_level, supply, lead=None):
    """Input level at DOUT's first rising and first falling edge after it, from a triangle sweep.

    With lead = (start, stop) before each edge, the level is a straight line fitted over that window and
    taken at the edge, so that the comparator's own kick on its input as it switches is left out.
    """
    edges = logic_edges(time, dout, supply)
    rising = [edge for edge, direction in edges if direction > 0]
    if not rising:
        raise MeasurementError("DOUT never rose during the sweep")
    falling = [edge for edge, direction in edges if direction < 0 and edge > rising[0]]
    if not falling:
        raise MeasurementError("DOUT never fell after rising")
    if lead is None:
        return float(np.interp(rising[0], time, input_level)), float(np.interp(falling[0], time, input_level))
    time, input_level = np.asarray(time, float), np.asarray(input_level, float)
    levels = []
    for edge in (rising[0], falling[0]):
        window = (time >= edge - lead[0]) & (time <= edge - lead[1])
        if np.count_nonzero(window) < 3:
            raise MeasurementError(f"fewer than three samples in the approach to the edge at {edge:g} s")
        levels.append(float(np.polyval(np.polyfit(time[window], input_level[window], 1), edge)))
    return levels[0], levels[1]


def read_sweep(folder, supply):
    """Printed threshold, both trips and the largest departure of bb from its drive, from a trip sweep.

    The trips are read at the comparator's own input, the coupled gate against vthb, because the input
    coupling's high-pass moves the gate away from bb over a slow sweep. vbase carries no signal in these
    benches, so a drift of more than VBASE_BAND means the bias collapsed during the run and the trips
    are false.
    """
    printed = read_printed(Path(folder) / "comp_op.txt", ["threshold_mv", "follower_mv"])
    data = read_wrdata(Path(folder) / "comp.dat", ["dout", "bb", "vbase", "ramp", "coupled", "vthb"])
    check_vbase(data["vbase"])
    rise, fall = trips(data["x"], data["dout"], (data["coupled"] - data["vthb"]) * 1e3, supply)
    kick = float(np.max(np.abs(data["bb"] - data["vbase"] - data["ramp"]))) * 1e3
    return printed, rise, fall, kick


def code_trips(folders, supply):
    """Rising and falling trips (mV) at TH codes 0, 1, 2 and so on, from {code: th_sweep run folder}."""
    codes = sorted(folders)
    if codes != list(range(len(codes))) or not codes:
        raise MeasurementError(f"the sweep runs cover codes {codes}, not every code from 0")
    rise, fall = [], []
    for code in codes:
        _, rising, falling, _ = read_sweep(folders[code], supply)
        rise.append(rising)
        fall.append(falling)
    return np.array(rise), np.array(fall)


def post_comp_offset(folder, supply, temperature):
    printed, rise, fall, kick = read_sweep(folder, supply)
    print(f"threshold {printed['threshold_mv']:.3f} mV, vthb - vbase {printed['follower_mv']:.3f} mV, "
          f"trips {rise:.3f} and {fall:.3f} mV")
    emit("offset_mv", rise - printed["threshold_mv"])
    emit("hyst_mv", rise - fall)
    emit("fall_mv", fall)
    emit("kick_mv", kick)


def post_th_sweep(folder, supply, temperature):
    printed, rise, fall, kick = read_sweep(folder, supply)
    print(f"threshold {printed['threshold_mv']:.3f} mV, vthb - vbase {printed['follower_mv']:.3f} mV")
    emit("rise_mv", rise)
    emit("fall_mv", fall)
    emit("hyst_mv", rise - fall)
    emit("kick_mv", kick)


# FALLING TRIP
# Both runs of the falling-trip bench hold the drive until DRIVE_SETTLED, where DOUT must already be
# high, and the input then falls through the trip. The rate is bb's fall from there to the trip.
DRIVE_SETTLED = 150e-6
FALL_RATES = {"ramp": (10.0, 40.0), "drift": (0.15, 0.6)}   # uV/us that each run is meant to give
FALL_TAIL = 100e-6         # record kept after the first fall, many times the threshold's settling
# Largest time step that each run may take from DRIVE_SETTLED until FALL_TAIL after the first fall. At
# ss_cold a slow fall can leave onb part way up for about 1 us, and 0.5 us steps smooth that away.
FALL_STEPS = {"ramp": 0.5e-6, "drift": 0.1e-6}


def falling_edges(time, dout, bb, level, supply, largest_step, start=DRIVE_SETTLED):
    """DOUT edges from start on, bb's falling rate (uV/us) up to the first edge, and the input there (mV).

    DOUT must be high at start, the record must go on for FALL_TAIL after the first edge, so that a
    count of one is one fall with no rise after it, and no step in between may exceed largest_step.
    """
    time = np.asarray(time, float)
    if not time[0] < start < time[-1]:
        raise MeasurementError(f"the record does not reach {start * 1e6:g} us")
    if level_at(time, dout, start, supply) != 1:
        raise MeasurementError(f"DOUT is not high at {start * 1e6:g} us, where the input starts to fall")
    after = time >= start
    edges = logic_edges(time[after], np.asarray(dout, float)[after], supply)
    if not edges:
        raise MeasurementError("DOUT never fell")
    first = edges[0][0]
    if time[-1] - first < FALL_TAIL:
        raise MeasurementError(f"the record ends {(time[-1] - first) * 1e6:.3g} us after the fall")
    window = (time >= start) & (time <= first + FALL_TAIL)
    step = np.diff(time[window]).max()
    if step > 1.001 * largest_step:
        raise MeasurementError(f"the record takes a step of {step * 1e6:.3g} us, above {largest_step * 1e6:g} us")
    approach = (time >= start) & (time <= first)
    if np.count_nonzero(approach) < 2:
        raise MeasurementError("no samples between the start of the fall and the trip")
    rate = -np.polyfit(time[approach], np.asarray(bb, float)[approach], 1)[0]   # V/s is uV/us
    return len(edges), rate, float(np.interp(first, time, level)) * 1e3


def post_falling_trip(folder, supply, temperature):
    check_bias(read_bias_op(folder), test_on=False)
    printed = read_printed(Path(folder) / "falling_op.txt", ["threshold_mv", "per_amp_mv_na"])
    print(f"threshold {printed['threshold_mv']:.3f} mV, {printed['per_amp_mv_na']:.3f} mV per nA into vdet")
    for run, (least, most) in FALL_RATES.items():
        data = read_wrdata(Path(folder) / f"falling_{run}.dat", ["dout", "bb", "vbase", "coupled", "vthb"])
        check_vbase(data["vbase"])
        count, rate, trip = falling_edges(data["x"], data["dout"], data["bb"], data["coupled"] - data["vthb"], supply,
                                          FALL_STEPS[run])
        if not least <= rate <= most:
            raise MeasurementError(f"bb fell at {rate:.3g} uV/us in the {run} run, outside {least:g} to {most:g}")
        print(f"{run}: bb falls at {rate:.3g} uV/us, first fall at {trip:.3f} mV, {count} DOUT edges")
        emit(f"{run}_edges", count)
        emit(f"{run}_rate_uv_us", rate)


# The startup post checks its operating point itself, after the settling figures, which need none.
OWN_OP_CHECK = {"startup"}

POSTS = {"chain": post_chain, "noise": post_noise, "bias_supply": post_bias_supply, "startup": post_startup,
         "buffer_gain": post_buffer_gain, "ota_loop": post_ota_loop,
         "buffer_loop": post_buffer_loop, "comp_offset": post_comp_offset, "th_sweep": post_th_sweep,
         "trim_step": post_trim_step, "test_step": post_test_step, "decision": post_decision,
         "falling_trip": post_falling_trip}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m plesiowake.post")
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    args = parser.parse_args(argv)
    if not args.folder or not np.isfinite(args.vdd):
        parser.error("needs the run folder and the supply ($SIGNOFF_DIR, $SIGNOFF_VDD or --folder, --vdd)")
    try:
        if args.bench not in OWN_OP_CHECK:
            check_operating_point(args.folder)
        POSTS[args.bench](args.folder, args.vdd, args.temp)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
