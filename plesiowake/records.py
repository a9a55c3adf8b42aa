"""Long records of the behavioural model, and the transistor block runs that they need."""

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import chain
from .model import (Receiver, baseband_noise, delayed, detector_law, hysteresis, load_parameters, pattern_envelope,
                    rice_rate_per_hour)
from .model_bench import (ROOT, command_arguments, command_parser, comparator_figures, compose, emit, pattern_run, simulate,
                          window_mean)
from .post import check_bias, read_bias_op
from .waves import MeasurementError, read_wrdata

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CODES = tuple(range(8))
NOMINAL_CODE = 1

TRANSFER_LEVELS_MV = (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000)
TRANSFER_START = 3e-6
TRANSFER_HOLD = 25e-6
TRANSFER_READ = 3e-6
TRANSFER_EARLY = 10e-6
SQUARE_LAW_TOLERANCE = 0.1

BURST = (20e-6, 1021e-6)
OVERLOAD_PATTERN_START = 2020e-6
OVERLOAD_REST = (5e-6, 20e-6)
RECOVERY_BAND = 2e-3
RECOVERY_STEP = 1e-6
RECOVERY_END = 3.0

AMPLITUDES_MV = tuple(np.arange(5, 30.01, 2.5))
SEEDS = tuple(range(1, 21))
NOISE_STEP = 0.5e-6           # Nyquist at the last point of the .noise sweep, 1 MHz
NOISE_CHUNK = 2 ** 21         # about 1 s of record per seed
NOISE_CHUNKS = 300
LEAST_RISES = 50

SETTLE_STEP = 0.5e-6
SETTLE_PATTERNS = 3000        # 2.4 s, about 18 high-pass time constants at 1.2 Hz
SETTLE_TAIL = 10              # periods averaged for the settled level
SPACE_WINDOW = (730e-6, 750e-6)   # end of the three-bit space before the last mark of each period
SETTLE_MOMENTS = (0.01, 0.1, 0.2, 0.5, 1.0, 2.0)


# MEASUREMENTS

def finite_record(values, name="record"):
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasurementError(f"the {name} needs at least two samples")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"the {name} holds a value that is not finite")
    return values


def count_rises(values, rise, fall):
    """Rising edges of a comparator with hysteresis on a record that starts low."""
    values = finite_record(values)
    if not fall < rise:
        raise MeasurementError("the falling trip must lie below the rising trip")
    state = hysteresis(values, rise, fall)
    return int(np.count_nonzero(np.diff(np.concatenate([[0], state])) > 0))


def rate_per_hour(count, seconds):
    if count < 0 or not seconds > 0:
        raise MeasurementError("a rate needs a count of at least zero and a positive record length")
    return 3600 * count / seconds


def bit_error_ratio(errors, bits):
    """Errors over all bits sent, with each run's count capped at its own bits."""
    errors = np.asarray(errors, float)
    if errors.size == 0 or bits <= 0:
        raise MeasurementError("a bit error ratio needs at least one run")
    if not np.all(np.isfinite(errors)) or np.any(errors < 0) or np.any(errors != np.round(errors)):
        raise MeasurementError("bit error counts must be whole numbers of at least zero")
    return float(np.minimum(errors, bits).sum() / (bits * errors.size))


def least_decoded(amplitudes, errors):
    """Least amplitude from which every amplitude up to the top decodes with no error in any seed.

    errors holds one row of per-seed counts for each amplitude. Returns None when the top amplitude
    itself has an error.
    """
    amplitudes = np.asarray(amplitudes, float)
    errors = np.asarray(errors, float)
    if len(amplitudes) == 0 or errors.ndim != 2 or errors.shape[0] != len(amplitudes) or errors.shape[1] == 0:
        raise MeasurementError("least_decoded needs a row of seeds for each amplitude")
    if np.any(np.diff(amplitudes) <= 0) or not np.all(np.isfinite(errors)) or np.any(errors < 0):
        raise MeasurementError("amplitudes must rise and error counts must be at least zero")
    clean = np.all(errors == 0, axis=1)
    if not clean[-1]:
        return None
    failing = np.flatnonzero(~clean)
    return float(amplitudes[failing[-1] + 1] if len(failing) else amplitudes[0])


def worst_least(values):
    """The highest of several least decoded amplitudes, where None (not decoded) is worst of all."""
    values = list(values)
    if not values:
        raise MeasurementError("no least amplitudes to compare")
    if any(value is None for value in values):
        return None
    return max(values)


def recovery(time, value, reference, band, start, stop=None):
    """(seconds from start until value stays within band of reference, recovered).

    When value is still outside at stop, returns the whole window with recovered False, a lower bound.
    """
    time, value = finite_record(time, "time"), finite_record(value)
    stop = time[-1] if stop is None else stop
    if len(time) != len(value) or not band > 0 or not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("recovery needs equal records, a positive band and a window inside the record")
    inside = np.flatnonzero((time >= start) & (time <= stop))
    outside = np.abs(value[inside] - reference) > band
    if outside[-1]:
        return float(stop - start), False
    if not outside.any():
        return 0.0, True
    last = inside[np.flatnonzero(outside)[-1]]
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    edge = reference + math.copysign(band, v0 - reference)
    back = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return float(max(back - start, 0.0)), True


def period_levels(time, value, first, period, window):
    """Mean of value over the same window of every whole period from first."""
    time, value = finite_record(time, "time"), finite_record(value)
    if len(time) != len(value) or not period > 0 or not 0 <= window[0] < window[1] <= period:
        raise MeasurementError("period_levels needs equal records and a window inside the period")
    count = int((time[-1] - first) // period)
    if count < 1:
        raise MeasurementError("the record holds no whole period")
    index = np.floor((time - first) / period).astype(int)
    phase = time - first - index * period
    chosen = (index >= 0) & (index < count) & (phase >= window[0]) & (phase <= window[1])
    sums = np.bincount(index[chosen], value[chosen], minlength=count)
    counts = np.bincount(index[chosen], minlength=count)
    if np.any(counts == 0):
        raise MeasurementError("a period has no sample inside the window")
    return sums / counts


def settled_shift(levels, tail=SETTLE_TAIL):
    """How far below its rest the baseline has settled: minus the mean of the last tail levels."""
    levels = np.asarray(levels, float)
    if levels.ndim != 1 or len(levels) < tail or not np.all(np.isfinite(levels)):
        raise MeasurementError(f"a settled level needs at least {tail} finite levels")
    return float(-np.mean(levels[-tail:]))


def decision_shift(time, bb, run_start, bit_time=chain.BIT_TIME):
    """The decision bench's settled shift from a two-bit run of marks from idle.

    The run's whole area over four bits, tail included, and its level over the last fifth of the run give
    the pattern's mean as 5 run areas less 2 bits of plateau, over 16 bits.
    """
    time, bb = finite_record(time, "time"), finite_record(bb)
    end = run_start + 4 * bit_time
    if len(time) != len(bb) or time[0] > run_start or time[-1] < end:
        raise MeasurementError("the record does not hold the run and its tail")
    window = (time >= run_start) & (time <= end)
    area = float(np.trapezoid(bb[window], time[window]))
    plateau = window_mean(time, bb, (run_start + 1.8 * bit_time, run_start + 2 * bit_time))
    return (5 * area - 2 * bit_time * plateau) / (16 * bit_time)


def levels_at(edges, instants):
    """Logic level (0 or 1) at each instant from (time, +1 or -1) edges of a signal that starts low."""
    if not edges:
        return np.zeros(len(instants), int)
    moments = np.array([moment for moment, _ in edges])
    after = np.array([1 if direction > 0 else 0 for _, direction in edges])
    if np.any(np.diff(moments) < 0) or np.any(after[1:] == after[:-1]):
        raise MeasurementError("edges must alternate in time order")
    index = np.searchsorted(moments, instants, side="right") - 1
    return np.where(index >= 0, after[np.maximum(index, 0)], 0)


def repeated_errors(edges, bits, repeats, start=chain.PATTERN_START, bit_time=chain.BIT_TIME,
                    delay=chain.SAMPLE_DELAY):
    """Wrong bits in each of repeats back-to-back patterns, and DOUT edges beyond the patterns' own."""
    bits = list(bits)
    if not bits or repeats < 1:
        raise MeasurementError("repeated_errors needs a pattern and at least one repeat")
    stream = np.array(bits * repeats)
    instants = start + np.arange(len(stream)) * bit_time + delay
    wrong = (levels_at(edges, instants) != stream).reshape(repeats, len(bits)).sum(axis=1)
    own = chain.own_edges(list(stream))
    later = [edge for edge in edges if edge[0] >= start]
    return wrong, max(0, len(later) - own)


def square_law_limit(amplitudes, rises, slope, tolerance=SQUARE_LAW_TOLERANCE, above=10e-3):
    """Least amplitude from above on whose rise is off slope A^2 by more than tolerance, or None."""
    amplitudes, rises = finite_record(amplitudes, "amplitudes"), finite_record(rises, "rises")
    if len(amplitudes) != len(rises) or np.any(np.diff(amplitudes) <= 0) or not slope > 0:
        raise MeasurementError("square_law_limit needs rising amplitudes, one rise each and a positive slope")
    error = np.abs(rises / (slope * amplitudes ** 2) - 1)
    off = np.flatnonzero((amplitudes >= above) & (error > tolerance))
    return float(amplitudes[off[0]]) if len(off) else None


# TRANSISTOR RUNS

def bench_trips(args):
    table = {}
    for code in CODES:
        folder = args.folder / f"th{code}"
        folder.mkdir(exist_ok=True)
        simulate(compose("comparator", folder, args.header, args.netlist, params={"th_code": code}), folder)
        rise, fall, delay_rise, delay_fall = comparator_figures(folder, args.vdd)
        table[code] = {"rise_trip_v": rise, "fall_trip_v": fall, "delay_rise_s": delay_rise, "delay_fall_s": delay_fall}
        emit(f"rise_th{code}_mv", rise * 1e3)
        emit(f"fall_th{code}_mv", fall * 1e3)
        emit(f"delay_rise_th{code}_us", delay_rise * 1e6)
        emit(f"delay_fall_th{code}_us", delay_fall * 1e6)
    (args.folder / "trips.json").write_text(json.dumps(table, indent=1) + "\n")


def transfer_rises(time, rise):
    """Late and early reads of the detector's rise at each level of the transfer deck, less its rest."""
    rest = window_mean(time, rise, (1e-6, TRANSFER_START))
    late, early = [], []
    for index in range(len(TRANSFER_LEVELS_MV)):
        end = TRANSFER_START + (index + 1) * TRANSFER_HOLD
        late.append(window_mean(time, rise, (end - TRANSFER_READ, end)) - rest)
        early.append(window_mean(time, rise, (end - TRANSFER_EARLY - TRANSFER_READ, end - TRANSFER_EARLY)) - rest)
    return np.array(late), np.array(early)


def bench_transfer(args):
    simulate(compose("transfer", args.folder, args.header, args.netlist), args.folder)
    check_bias(read_bias_op(args.folder), test_on=False)
    data = read_wrdata(args.folder / "transfer.dat", ["vdet", "vbase", "amplitude"])
    late, early = transfer_rises(data["x"], data["vdet"] - data["vbase"])
    for level, rise, before in zip(TRANSFER_LEVELS_MV, late, early):
        emit(f"rise_{level}mv_mv", rise * 1e3)
        emit(f"settling_{level}mv_pct", 100 * (rise - before) / rise)
    table = {"amplitude_v": [level * 1e-3 for level in TRANSFER_LEVELS_MV], "rise_v": list(late),
             "early_rise_v": list(early), "temp_c": args.temp}
    (args.folder / "transfer.json").write_text(json.dumps(table, indent=1) + "\n")


def overload_figures(time, dout, bb, supply):
    rest = window_mean(time, bb, OVERLOAD_REST)
    level = bb - rest
    seconds, recovered = recovery(time, level, 0.0, RECOVERY_BAND, BURST[1], OVERLOAD_PATTERN_START)
    pattern = time >= OVERLOAD_PATTERN_START
    return {"rest_v": rest, "bb_low_v": float(level.min()), "bb_high_v": float(level.max()),
            "recovery_s": seconds, "recovered": recovered,
            "bb_at_pattern_v": float(np.interp(OVERLOAD_PATTERN_START, time, level)),
            "bb_pattern_high_v": float(level[pattern].max()),
            "bit_errors": chain.bit_errors(time, dout, supply, start=OVERLOAD_PATTERN_START)}


def bench_overload(args):
    simulate(compose("overload", args.folder, args.header, args.netlist), args.folder)
    check_bias(read_bias_op(args.folder), test_on=False)
    data = read_wrdata(args.folder / "overload.dat", ["dout", "bb", "vbase", "vdet"])
    figures = overload_figures(data["x"], data["dout"], data["bb"] - data["vbase"], args.vdd)
    for name in ("bb_low_v", "bb_high_v", "bb_at_pattern_v", "bb_pattern_high_v"):
        emit(name.replace("_v", "_mv"), figures[name] * 1e3)
    emit("recovery_ms", figures["recovery_s"] * 1e3)
    emit("recovered", int(figures["recovered"]))
    emit("bit_errors", figures["bit_errors"])
    step = max(1, len(data["x"]) // 3000)
    figures["trace"] = {"time_s": list(data["x"][::step]), "bb_v": list((data["bb"] - data["vbase"])[::step] - figures["rest_v"])}
    (args.folder / "overload.json").write_text(json.dumps(figures, indent=1) + "\n")


# MODEL RUNS

def corner_models(runs, corner):
    """{code: Receiver} at one corner, the model bench's fit with each code's own trips and delays."""
    parameters = load_parameters(Path(runs) / "model" / corner / "model_parameters.json")
    path = Path(runs) / "trips" / f"{corner}.json"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    trips = json.loads(path.read_text())
    models = {}
    for code in CODES:
        if str(code) not in trips:
            raise MeasurementError(f"{path} has no code {code}")
        entry = {name: trips[str(code)][name] for name in ("rise_trip_v", "fall_trip_v", "delay_rise_s", "delay_fall_s")}
        models[code] = Receiver({**parameters, **entry})
    return models


def record_sensitivity(runs, corner, supply):
    models = corner_models(runs, corner)
    table = {}
    for code, model in models.items():
        errors = [[chain.bit_errors(*record_dout(model, supply, amplitude * 1e-3, seed), supply) for seed in SEEDS]
                  for amplitude in AMPLITUDES_MV]
        ratios = [bit_error_ratio(row, chain.PATTERN_BITS) for row in errors]
        least = least_decoded(AMPLITUDES_MV, errors)
        table[code] = {"errors": errors, "ratio": ratios, "least_mv": least}
        for amplitude, row in zip(AMPLITUDES_MV, errors):
            print(f"{corner} TH {code} {amplitude:.1f} mV: {sum(row)} errors in {len(row)} patterns")
        print(f"least_{corner}_th{code}_mv = {'none' if least is None else f'{least:g}'}")
    return table


def record_dout(model, supply, amplitude, seed):
    time, waves = pattern_run(model, supply, amplitude=amplitude, seed=seed)
    return time, waves["dout"]


def record_false_wakes(runs, corner, chunks=NOISE_CHUNKS):
    models = corner_models(runs, corner)
    parameters = models[NOMINAL_CODE].p
    counts = {code: 0 for code in CODES}
    for seed in range(1, chunks + 1):
        bb = baseband_noise(NOISE_CHUNK, NOISE_STEP, parameters, seed)
        peak = bb.max()
        for code, model in models.items():
            if peak > model.p["rise_trip_v"]:
                counts[code] += count_rises(bb, model.p["rise_trip_v"], model.p["fall_trip_v"])
    seconds = chunks * NOISE_CHUNK * NOISE_STEP
    table = {}
    for code, model in models.items():
        rice = rice_rate_per_hour(model.p["rise_trip_v"], model.p)
        table[code] = {"rises": counts[code], "seconds": seconds, "rate_per_hour": rate_per_hour(counts[code], seconds),
                       "bound_per_hour": rate_per_hour(3, seconds) if counts[code] == 0 else None, "rice_per_hour": rice}
        emit(f"false_wakes_{corner}_th{code}", counts[code])
        emit(f"false_wakes_{corner}_th{code}_per_hour", table[code]["rate_per_hour"])
        emit(f"rice_{corner}_th{code}_per_hour", rice)
    emit(f"record_{corner}_s", seconds)
    return table


def record_settling(runs, corner, supply, patterns=SETTLE_PATTERNS):
    model = corner_models(runs, corner)[NOMINAL_CODE]
    bits = chain.pattern_bits()
    period = len(bits) * chain.BIT_TIME
    time = np.arange(0, chain.PATTERN_START + patterns * period + 2 * chain.BIT_TIME, SETTLE_STEP)
    envelope = pattern_envelope(time, bits * patterns, chain.PATTERN_START, chain.BIT_TIME, 20e-3)
    bb = model.amplifier(model.detector(envelope, SETTLE_STEP), SETTLE_STEP)
    levels = period_levels(time, bb, chain.PATTERN_START, period, SPACE_WINDOW)
    table = {"shift_v": settled_shift(levels), "levels_v": list(levels)}

    # DECODING THROUGH THE SETTLING
    for name, seed in (("clean", None), ("noise", 1)):
        level = bb if seed is None else bb + baseband_noise(len(time), SETTLE_STEP, model.p, seed)
        edges = delayed(time, hysteresis(level, model.p["rise_trip_v"], model.p["fall_trip_v"]),
                        model.p["delay_rise_s"], model.p["delay_fall_s"])
        wrong, extra = repeated_errors(edges, bits, patterns)
        table[name] = {"wrong_bits": int(wrong.sum()), "patterns_with_errors": int(np.count_nonzero(wrong)),
                       "extra_edges": extra, "first_error_s": first_error(wrong, period)}

    # DECISION BENCH'S START ON THE MODEL
    run_time = np.arange(0, chain.PATTERN_START + 6 * chain.BIT_TIME, 0.1e-6)
    run = model.amplifier(model.detector(pattern_envelope(run_time, [1, 1], chain.PATTERN_START, chain.BIT_TIME, 20e-3),
                                         0.1e-6), 0.1e-6)
    table["decision_shift_v"] = decision_shift(run_time, run, chain.PATTERN_START)
    idle_time, idle = pattern_run(model, supply)
    area = idle["bb"][idle_time >= chain.PATTERN_START]
    table["pattern_mean_v"] = float(np.trapezoid(area, idle_time[idle_time >= chain.PATTERN_START]) / period)
    for moment in SETTLE_MOMENTS:
        index = min(int((moment - chain.PATTERN_START) // period), len(levels) - 1)
        emit(f"baseline_{corner}_{moment:g}s_mv", levels[index] * 1e3)
    emit(f"settled_shift_{corner}_mv", table["shift_v"] * 1e3)
    emit(f"decision_shift_{corner}_mv", table["decision_shift_v"] * 1e3)
    emit(f"pattern_mean_{corner}_mv", table["pattern_mean_v"] * 1e3)
    for name in ("clean", "noise"):
        emit(f"settling_wrong_bits_{corner}_{name}", table[name]["wrong_bits"])
        emit(f"settling_extra_edges_{corner}_{name}", table[name]["extra_edges"])
    return table


def first_error(wrong, period):
    index = np.flatnonzero(wrong)
    return None if len(index) == 0 else float(chain.PATTERN_START + index[0] * period)


def record_recovery(runs, supply):
    path = Path(runs) / "overload" / "tt.json"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    transistors = json.loads(path.read_text())
    base = corner_models(runs, "tt")[NOMINAL_CODE].p
    model = Receiver({**base, "bb_low_v": transistors["bb_low_v"], "bb_high_v": transistors["bb_high_v"]})

    # BURST AND PATTERN
    time = np.arange(0, 2900e-6, 0.1e-6)
    envelope = burst_envelope(time) + pattern_envelope(time, chain.pattern_bits(), OVERLOAD_PATTERN_START,
                                                       chain.BIT_TIME, 20e-3)
    waves = model.run(time, envelope, supply)
    errors = chain.bit_errors(time, waves["dout"], supply, start=OVERLOAD_PATTERN_START)

    # BURST ALONE, SECONDS LONG
    long_time = np.arange(0, RECOVERY_END, RECOVERY_STEP)
    bb = model.amplifier(model.detector(burst_envelope(long_time), RECOVERY_STEP), RECOVERY_STEP)
    seconds, recovered = recovery(long_time, bb, 0.0, RECOVERY_BAND, BURST[1])
    table = {"bit_errors": errors, "recovery_s": seconds, "recovered": recovered,
             "bb_low_v": transistors["bb_low_v"], "bb_high_v": transistors["bb_high_v"],
             "bb_at_pattern_v": float(np.interp(OVERLOAD_PATTERN_START, time, waves["bb"])),
             "transistors": {name: transistors[name] for name in ("recovery_s", "recovered", "bit_errors",
                                                                 "bb_at_pattern_v", "bb_pattern_high_v")}}
    emit("model_recovery_ms", seconds * 1e3)
    emit("model_recovered", int(recovered))
    emit("model_bit_errors", errors)
    emit("model_bb_at_pattern_mv", table["bb_at_pattern_v"] * 1e3)
    return table


def burst_envelope(time):
    return np.interp(time, [0, BURST[0], BURST[0] + 1e-6, BURST[1] - 1e-6, BURST[1]], [0, 0, 1.0, 1.0, 0])


def record_transfer(runs):
    table = {}
    for corner in CORNERS:
        path = Path(runs) / "transfer" / f"{corner}.json"
        if not path.is_file():
            print(f"{corner}: no transistor transfer ({path} is missing)")
            continue
        measured = json.loads(path.read_text())
        parameters = load_parameters(Path(runs) / "model" / corner / "model_parameters.json")
        amplitudes, rises = np.array(measured["amplitude_v"]), np.array(measured["rise_v"])
        law = detector_law(amplitudes, parameters["det_slope_v_per_v2"], parameters["temp_c"])
        slope = parameters["det_slope_v_per_v2"]
        table[corner] = {"amplitude_v": list(amplitudes), "rise_v": list(rises), "model_v": list(law),
                         "slope": slope, "temp_c": parameters["temp_c"],
                         "square_law_limit_v": square_law_limit(amplitudes, rises, slope),
                         "model_limit_v": square_law_limit(amplitudes, law, slope)}
        for amplitude, rise, predicted in zip(amplitudes, rises, law):
            print(f"{corner} {amplitude * 1e3:g} mV: transistors {rise * 1e3:.5g} mV, model {predicted * 1e3:.5g} mV, "
                  f"square law {slope * amplitude ** 2 * 1e3:.5g} mV")
        for name in ("square_law_limit_v", "model_limit_v"):
            value = table[corner][name]
            print(f"{name.replace('_v', '_mv')}_{corner} = {'none' if value is None else f'{value * 1e3:g}'}")
    return table


# COMMANDS

def bench_arguments(argv):
    parser = command_parser("python3 -m plesiowake.records")
    parser.add_argument("record")
    return command_arguments(parser, argv)


def model_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m plesiowake.records")
    parser.add_argument("record")
    parser.add_argument("runs", type=Path)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--chunks", type=int, default=NOISE_CHUNKS)
    args = parser.parse_args(argv)
    args.corners = args.corners.split(",")
    return args


def corner_supply(corner):
    limits = tomllib.loads((ROOT / "signoff" / "plesiowake.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == corner:
            return float(entry["vdd"])
    raise MeasurementError(f"no corner named {corner}")


BENCHES = {"trips": bench_trips, "transfer": bench_transfer, "overload": bench_overload}


def each_corner(record, corners, *extra):
    """{corner: table}, where a corner that cannot be recorded holds its error."""
    tables = {}
    for corner in corners:
        try:
            tables[corner] = record(corner, *extra)
        except MeasurementError as error:
            print(f"{corner}: {error}")
            tables[corner] = {"error": str(error)}
    return tables


def run_model_record(args):
    runs = args.runs
    if args.record == "sensitivity":
        return each_corner(lambda corner: record_sensitivity(runs, corner, corner_supply(corner)), args.corners)
    if args.record == "false_wakes":
        return each_corner(lambda corner: record_false_wakes(runs, corner, args.chunks), args.corners)
    if args.record == "settling":
        return each_corner(lambda corner: record_settling(runs, corner, corner_supply(corner)), args.corners)
    if args.record == "recovery":
        return record_recovery(runs, corner_supply("tt"))
    if args.record == "transfer_model":
        return record_transfer(runs)
    raise MeasurementError(f"no record named {args.record}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv and argv[0] in BENCHES:
            args = bench_arguments(argv)
            BENCHES[args.record](args)
        else:
            args = model_arguments(argv)
            table = run_model_record(args)
            (args.runs / f"{args.record}.json").write_text(json.dumps(table, indent=1) + "\n")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
