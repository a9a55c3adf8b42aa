import numpy as np
import pytest

from plesiowake import chain, post
from plesiowake.waves import MeasurementError


def write_bias(folder, scale=1.0, buffer_on=False, skip=None):
    lines = []
    for port, nominal in post.BIAS:
        if port == skip:
            continue
        value = 0.0 if port in post.BUFFER and not buffer_on else nominal * scale * 1e-9
        sign = -1 if port in ("isig", "irep", "ithr", "iocp", "ico") else 1
        lines.append(f"i(v.xdut.vprobe_{port}) = {sign * value:e}")
    (folder / "bias_op.txt").write_text("\n".join(lines) + "\n")


def test_bias_nominal_passes(tmp_path, capsys):
    write_bias(tmp_path)
    post.check_bias(post.read_bias_op(tmp_path), test_on=False)
    assert "bias isig 200 nA" in capsys.readouterr().out


@pytest.mark.parametrize("scale", [0.01, 3.0])
def test_bias_dead_or_runaway_fails(tmp_path, scale):
    write_bias(tmp_path, scale=scale)
    with pytest.raises(MeasurementError):
        post.check_bias(post.read_bias_op(tmp_path), test_on=False)


def test_buffer_on_when_test_low_fails(tmp_path):
    write_bias(tmp_path, buffer_on=True)
    with pytest.raises(MeasurementError):
        post.check_bias(post.read_bias_op(tmp_path), test_on=False)
    post.check_bias(post.read_bias_op(tmp_path), test_on=True)


def test_bias_file_missing_or_short(tmp_path):
    with pytest.raises(MeasurementError):
        post.read_bias_op(tmp_path)
    write_bias(tmp_path, skip="iota")
    with pytest.raises(MeasurementError):
        post.read_bias_op(tmp_path)
    (tmp_path / "bias_op.txt").write_text("i(v.xdut.vprobe_isig) = oops\n")
    with pytest.raises(MeasurementError):
        post.read_bias_op(tmp_path)


LEVELS = [1.8, 1.7, 1.62, 1.9, 1.98]


def write_steps(folder, deviation_port=None, deviation=0.0, levels=LEVELS):
    rows = []
    for index, level in enumerate(levels):
        for step in range(11):
            time = index * 110e-6 + step * 10e-6
            row = [time, level]
            for port, nominal in post.BIAS:
                value = nominal * 1e-9
                if port == deviation_port:
                    value *= 1 + deviation * (level - 1.8) / 0.18
                row += [time, value]
            rows.append(row)
    (folder / "bias_supply.dat").write_text("\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


@pytest.mark.parametrize("first,second", [("iota", "isig"), ("isig", "iota")])
def test_bias_supply_worst_either_order(tmp_path, capsys, first, second):
    write_bias(tmp_path, buffer_on=True)
    write_steps(tmp_path, deviation_port=first, deviation=0.03)
    post.post_bias_supply(tmp_path, 1.8, 27)
    out = capsys.readouterr().out
    assert "worst_pct = 3" in out and f"worst output {first}" in out


def test_bias_supply_range_not_covered(tmp_path):
    write_bias(tmp_path, buffer_on=True)
    write_steps(tmp_path, levels=[1.8, 1.7, 1.9])
    with pytest.raises(MeasurementError):
        post.post_bias_supply(tmp_path, 1.8, 27)


def test_plateau_ends():
    time = np.arange(0, 30) * 10e-6
    supply = np.array([1.8] * 10 + [1.7] * 10 + [1.9] * 10)
    assert post.plateau_ends(time, supply) == [9, 19, 29]


def test_main_reports_missing_folder(tmp_path, capsys):
    assert post.main(["chain", "--folder", str(tmp_path), "--vdd", "1.8"]) == 1
    assert "missing" in capsys.readouterr().err


def test_trips_from_triangle():
    time = np.linspace(0, 12e-3, 12001)
    level = np.interp(time, [0, 6e-3, 12e-3], [-15, 45, -15])
    dout = np.where((level > 20) | ((time > 6e-3) & (level > 12)), 1.8, 0.0)
    rise, fall = post.trips(time, dout, level, 1.8)
    assert rise == pytest.approx(20, abs=0.1) and fall == pytest.approx(12, abs=0.1)


@pytest.mark.parametrize("kick", [1.5, -1.5])
def test_trips_before_the_kick(kick):
    time = np.linspace(0, 12e-3, 24001)
    level = np.interp(time, [0, 6e-3, 12e-3], [-15, 45, -15])
    dout = np.where((level > 20) | ((time > 6e-3) & (level > 12)), 1.8, 0.0)
    rise_time, fall_time = 3.5e-3, 9.3e-3
    seen = level - kick * ((time >= rise_time) & (time < rise_time + 5e-6)) + kick * ((time >= fall_time) & (time < fall_time + 5e-6))
    rise, fall = post.trips(time, dout, seen, 1.8, lead=(3e-6, 0.5e-6))
    assert rise == pytest.approx(20, abs=0.02) and fall == pytest.approx(12, abs=0.02)
    kicked = post.trips(time, dout, seen, 1.8)
    assert (20 - kicked[0]) * kick > 0.5 and (kicked[1] - 12) * kick > 0.5


def test_trips_before_an_edge_at_the_start_fail():
    time = np.linspace(0, 1e-3, 2001)
    dout = np.where((time > 1e-6) & (time < 0.5e-3), 1.8, 0.0)
    with pytest.raises(MeasurementError):
        post.trips(time, dout, time, 1.8, lead=(3e-6, 0.5e-6))


def test_trips_without_edges_fail():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        post.trips(time, np.zeros(11), time, 1.8)
    with pytest.raises(MeasurementError):
        post.trips(time, np.where(time > 0.5, 1.8, 0.0), time, 1.8)


def write_sweep(folder, rise, fall, threshold=16.0, kicks=(0.0, 0.0), vbase_step=0.0):
    (folder / "comp_op.txt").write_text(f"threshold_mv = {threshold:e}\nfollower_mv = 2.0e-01\n")
    time = np.linspace(0, 8e-3, 8001)
    level = np.interp(time, [0, 4e-3, 8e-3], [-10, 70, -10])
    dout = np.where((level > rise) | ((time > 4e-3) & (level > fall)), 1.8, 0.0)
    vbase = np.where(time > 6e-3, 0.45 + vbase_step, 0.45)
    departure = kicks[0] * pulse(time, 1e-3, 1.003e-3) / 1.8 + kicks[1] * pulse(time, 7e-3, 7.003e-3) / 1.8
    # bb rests 3 mV above vbase, which the coupled gate does not see
    bb = vbase + (level + 3.0 + departure) * 1e-3
    vthb = np.full_like(time, 0.46)
    coupled = vthb + level * 1e-3
    write_columns(folder / "comp.dat", time, [dout, bb, vbase, (level + 3.0) * 1e-3, coupled, vthb])


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}


@pytest.mark.parametrize("rise, fall", [(8.0, 4.0), (36.0, 32.0), (12.0, -3.0)])
def test_th_sweep_trips(tmp_path, capsys, rise, fall):
    write_sweep(tmp_path, rise, fall)
    post.post_th_sweep(tmp_path, 1.8, 27)
    printed = figures(capsys.readouterr().out)
    assert printed["rise_mv"] == pytest.approx(rise, abs=0.1)
    assert printed["fall_mv"] == pytest.approx(fall, abs=0.1)
    assert printed["hyst_mv"] == pytest.approx(rise - fall, abs=0.1)


def test_comp_offset_fall_and_offset(tmp_path, capsys):
    write_sweep(tmp_path, 18.0, 13.0, threshold=16.0)
    post.post_comp_offset(tmp_path, 1.8, 27)
    printed = figures(capsys.readouterr().out)
    assert printed["offset_mv"] == pytest.approx(2.0, abs=0.1)
    assert printed["fall_mv"] == pytest.approx(13.0, abs=0.1)
    assert printed["hyst_mv"] == pytest.approx(5.0, abs=0.1)


@pytest.mark.parametrize("kicks, largest", [((0.7, -0.3), 0.7), ((-0.3, 0.7), 0.7), ((0.3, -0.7), 0.7), ((0.0, 0.0), 0.0)])
def test_sweep_kick_is_largest_departure(tmp_path, capsys, kicks, largest):
    write_sweep(tmp_path, 36.0, 32.0, kicks=kicks)
    post.post_th_sweep(tmp_path, 1.8, 27)
    assert figures(capsys.readouterr().out)["kick_mv"] == pytest.approx(largest, abs=0.01)
    write_sweep(tmp_path, 18.0, 13.0, kicks=kicks)
    post.post_comp_offset(tmp_path, 1.8, 27)
    assert figures(capsys.readouterr().out)["kick_mv"] == pytest.approx(largest, abs=0.01)


@pytest.mark.parametrize("step", [-0.3, 0.002])
def test_sweep_with_collapsed_bias_fails(tmp_path, step):
    write_sweep(tmp_path, 36.0, 32.0, vbase_step=step)
    with pytest.raises(MeasurementError, match="vbase moved"):
        post.post_th_sweep(tmp_path, 1.8, 27)
    with pytest.raises(MeasurementError, match="vbase moved"):
        post.post_comp_offset(tmp_path, 1.8, 27)


def test_sweep_with_small_vbase_drift_passes(tmp_path, capsys):
    write_sweep(tmp_path, 36.0, 32.0, vbase_step=0.0005)
    post.post_th_sweep(tmp_path, 1.8, 27)
    assert figures(capsys.readouterr().out)["rise_mv"] == pytest.approx(36.0, abs=0.1)


def test_th_sweep_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        post.post_th_sweep(tmp_path, 1.8, 27)
    write_sweep(tmp_path, 8.0, 4.0)
    (tmp_path / "comp_op.txt").write_text("threshold_mv = 16\n")
    with pytest.raises(MeasurementError, match="follower_mv"):
        post.post_th_sweep(tmp_path, 1.8, 27)
    write_sweep(tmp_path, 8.0, 4.0)
    (tmp_path / "comp.dat").write_text("0 0 0\n")
    with pytest.raises(MeasurementError):
        post.post_th_sweep(tmp_path, 1.8, 27)


def test_th_sweep_without_a_trip_fails(tmp_path):
    write_sweep(tmp_path, 90.0, 80.0)
    with pytest.raises(MeasurementError, match="never rose"):
        post.post_th_sweep(tmp_path, 1.8, 27)


def sweep_folders(root, trips):
    folders = {}
    for code, (rise, fall) in enumerate(trips):
        folders[code] = root / f"tt_th_code_{code}"
        folders[code].mkdir()
        write_sweep(folders[code], rise, fall)
    return folders


def test_code_trips_in_code_order(tmp_path):
    rise, fall = post.code_trips(sweep_folders(tmp_path, [(8.0, 5.0), (12.0, 9.0), (30.0, 20.0)]), 1.8)
    assert rise == pytest.approx([8.0, 12.0, 30.0], abs=0.1)
    assert fall == pytest.approx([5.0, 9.0, 20.0], abs=0.1)


def test_code_trips_missing_or_garbled(tmp_path):
    folders = sweep_folders(tmp_path, [(8.0, 5.0), (12.0, 9.0), (16.0, 13.0)])
    with pytest.raises(MeasurementError, match="every code"):
        post.code_trips({code: folders[code] for code in (0, 2)}, 1.8)
    with pytest.raises(MeasurementError, match="every code"):
        post.code_trips({}, 1.8)
    (folders[1] / "comp.dat").write_text("0 0 0\n")
    with pytest.raises(MeasurementError):
        post.code_trips(folders, 1.8)


def write_noise(folder, density, gain, frequency=None):
    frequency = np.geomspace(100, 100e3, 121) if frequency is None else frequency
    write_columns(folder / "noise.dat", frequency, [np.full_like(frequency, density)])
    transfer = np.full_like(frequency, gain, dtype=complex)
    write_columns(folder / "transfer.dat", np.geomspace(100, 100e3, 121), [transfer.real, transfer.imag])


def write_rest(folder, current="8.5313367335e-01", resistance="1.9138193894e+01"):
    (folder / "rest_op.txt").write_text(f"rest_na = {current}\nrest_gohm = {resistance}\n")


@pytest.mark.parametrize("gain", [31.6, -31.6j])
def test_noise_referred_to_detector(tmp_path, capsys, gain):
    write_bias(tmp_path)
    write_rest(tmp_path)
    write_noise(tmp_path, 1e-6, gain)
    frequency, density, referred = post.read_noise(tmp_path)
    assert density == pytest.approx(np.full(121, 1e-6))
    assert referred == pytest.approx(np.full(121, 1e-6 / 31.6))
    post.post_noise(tmp_path, 1.8, 27)
    assert figures(capsys.readouterr().out)["det_rms_uv"] == pytest.approx(1 / 31.6 * np.sqrt(19e3), rel=1e-3)


def test_rest_bias_read(tmp_path, capsys):
    write_bias(tmp_path)
    write_rest(tmp_path, current="-4.2e-01", resistance="3.5e+01")
    write_noise(tmp_path, 1e-6, 31.6)
    post.post_noise(tmp_path, 1.8, 27)
    found = figures(capsys.readouterr().out)
    assert found["rest_na"] == pytest.approx(-0.42)
    assert found["rest_gohm"] == pytest.approx(35)


@pytest.mark.parametrize("current, resistance", [("oops", "19"), ("0.85", "-2.0e+01"), ("0.85", "nan")])
def test_rest_bias_garbled_fails(tmp_path, current, resistance):
    write_rest(tmp_path, current, resistance)
    with pytest.raises(MeasurementError):
        post.read_rest(tmp_path)


def test_rest_bias_missing_fails(tmp_path):
    write_bias(tmp_path)
    write_noise(tmp_path, 1e-6, 31.6)
    with pytest.raises(MeasurementError, match="missing"):
        post.post_noise(tmp_path, 1.8, 27)
    (tmp_path / "rest_op.txt").write_text("rest_na = 8.5e-01\n")
    with pytest.raises(MeasurementError, match="rest_gohm"):
        post.read_rest(tmp_path)


def test_noise_sweeps_disagree_or_missing(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        post.read_noise(tmp_path)
    write_noise(tmp_path, 1e-6, 31.6, frequency=np.geomspace(100, 200e3, 121))
    with pytest.raises(MeasurementError, match="different frequencies"):
        post.read_noise(tmp_path)


def test_printed_values(tmp_path):
    (tmp_path / "op.txt").write_text("threshold_mv = 1.200000e+01\nfollower_mv = -3.0e-01\n")
    assert post.read_printed(tmp_path / "op.txt", ["threshold_mv"])["follower_mv"] == -0.3
    with pytest.raises(MeasurementError):
        post.read_printed(tmp_path / "op.txt", ["hyst_mv"])
    (tmp_path / "bad.txt").write_text("threshold_mv = twelve\n")
    with pytest.raises(MeasurementError):
        post.read_printed(tmp_path / "bad.txt", ["threshold_mv"])


# POWER-UP OFFSET

def test_largest_offset_known_answer():
    time = np.linspace(0, 200e-6, 201)
    reference = np.full_like(time, 0.47)
    value = reference + np.where(time < 120e-6, 0.050, 0.002)
    assert post.largest_offset(time, value, reference, (130e-6, 150e-6)) == pytest.approx(0.002)


@pytest.mark.parametrize("first, second", [(0.003, -0.001), (-0.001, 0.003), (-0.003, 0.001)])
def test_largest_offset_keeps_sign_of_larger(first, second):
    time = np.linspace(0, 200e-6, 201)
    reference = np.zeros_like(time)
    value = np.where(time < 140e-6, first, second)
    expected = first if abs(first) > abs(second) else second
    assert post.largest_offset(time, value, reference, (130e-6, 150e-6)) == pytest.approx(expected)


def test_largest_offset_empty_window_fails():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(MeasurementError):
        post.largest_offset(time, time, time, (130e-6, 150e-6))


CONVERGED_LOG = "Circuit: deck\nDoing analysis at TEMP = 27.000000\n"
FALLBACK_LOG = "Circuit: deck\nNote: Transient op started\nNote: Transient op finished successfully\n"


def write_starts(folder, scale=1.0, settle=20e-6, buffer_on=False, stuck=None, slower=None):
    """Bias records of the three starts: each live output ramps linearly to scale times nominal by `settle`
    after its start; `stuck` names a start whose currents stay at a tenth of that, and `slower` maps a
    port to its own rise time."""
    names = [port for port, _ in post.BIAS]
    for name, length, start in (("ramp", 1.065e-3, 0.0), ("off", 100e-6, 5e-6), ("slow", 1.1e-3, 0.0)):
        time = np.linspace(0, length, 10651 if name == "ramp" else 3001)
        columns = []
        for port, nominal in post.BIAS:
            rise = np.clip((time - start) / (slower or {}).get(port, settle), 0, 1)
            if port in post.BUFFER:
                columns.append(np.full_like(time, nominal * 1e-9 if buffer_on else 0.0))
            else:
                level = nominal * scale * 1e-9 * (0.1 if name == stuck else 1.0)
                columns.append(-level * rise if port in ("isig", "irep") else level * rise)
        write_columns(folder / f"startup_{name}.dat", time, columns)
    write_bias(folder)
    (folder / "run.log").write_text(CONVERGED_LOG)
    return names


def test_startup_without_node_file_fails(tmp_path):
    write_starts(tmp_path)
    with pytest.raises(MeasurementError):
        post.post_startup(tmp_path, 1.8, 27)


def test_startup_without_bias_records_fails(tmp_path):
    write_nodes(tmp_path)
    with pytest.raises(MeasurementError):
        post.post_startup(tmp_path, 1.8, 27)


def figures_of(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def startup_figures(capsys):
    return figures_of(capsys.readouterr().out)


def test_startup_settling_known_answer(tmp_path, capsys):
    write_starts(tmp_path, settle=20e-6)
    write_nodes(tmp_path)
    post.post_startup(tmp_path, 1.8, 27)
    printed = startup_figures(capsys)
    # A linear rise reaches 98 % of its final value at 0.98 of its rise time.
    assert float(printed["settle_us"]) == pytest.approx(19.6, abs=0.1)
    assert float(printed["settle_off_us"]) == pytest.approx(19.6, abs=0.1)
    assert float(printed["settle_slow_us"]) == pytest.approx(19.6, abs=0.5)


def test_startup_settling_scales_with_rise(tmp_path, capsys):
    write_starts(tmp_path, settle=40e-6)
    write_nodes(tmp_path)
    post.post_startup(tmp_path, 1.8, 27)
    assert float(startup_figures(capsys)["settle_us"]) == pytest.approx(39.2, abs=0.1)


@pytest.mark.parametrize("slower", [{"isig": 30e-6, "id4": 25e-6}, {"isig": 25e-6, "id4": 30e-6}])
def test_startup_settling_takes_the_last_output(tmp_path, capsys, slower):
    write_starts(tmp_path, settle=20e-6, slower=slower)
    write_nodes(tmp_path)
    post.post_startup(tmp_path, 1.8, 27)
    out = capsys.readouterr().out
    last = max(slower, key=slower.get)
    assert f"last to settle after the ramp start: {last}" in out
    assert "settle_us = 29.4" in out


@pytest.mark.parametrize("scale", [0.001, 3.0])
def test_startup_dead_or_runaway_bias_reads_whole_record(tmp_path, capsys, scale):
    write_starts(tmp_path, scale=scale)
    post.post_startup(tmp_path, 1.8, 27)
    printed = startup_figures(capsys)
    assert float(printed["settle_us"]) == pytest.approx(205)
    assert float(printed["settle_off_us"]) == pytest.approx(95)
    assert float(printed["settle_slow_us"]) == pytest.approx(1100)
    assert "powerup_bb_mv" not in printed and "powerup_dout_high" not in printed


def test_startup_stuck_start_reads_its_whole_record(tmp_path, capsys):
    write_starts(tmp_path, stuck="off")
    write_nodes(tmp_path)
    post.post_startup(tmp_path, 1.8, 27)
    printed = startup_figures(capsys)
    assert float(printed["settle_us"]) == pytest.approx(19.6, abs=0.1)
    assert float(printed["settle_off_us"]) == pytest.approx(95)


def test_startup_buffer_on_with_test_low_fails(tmp_path):
    write_starts(tmp_path, buffer_on=True)
    write_nodes(tmp_path)
    with pytest.raises(MeasurementError, match="TEST low"):
        post.post_startup(tmp_path, 1.8, 27)


def test_final_values_take_the_last_window():
    time = np.linspace(0, 100e-6, 1001)
    values = np.where(time < 95e-6, 1.0, 3.0)
    final = post.final_values(time, {"isig": values}, window=4e-6)
    assert final["isig"] == pytest.approx(3.0)
    final = post.final_values(time, {"isig": values}, window=10e-6)
    assert final["isig"] == pytest.approx(2.0, abs=0.05)
    with pytest.raises(MeasurementError):
        post.final_values(time[:5], {"isig": values[:5]}, window=10e-6)


def write_columns(path, time, columns):
    rows = [[value for column in columns for value in (moment, column[index])] for index, moment in enumerate(time)]
    path.write_text("\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def pulse(time, start, stop):
    return np.where((time >= start) & (time < stop), 1.8, 0.0)


GATE_OP = {"gate_s": 1.068, "gate_r": 1.068, "gate_t": 1.068, "base": 0.4702}


def pattern_dout(time, missed=()):
    """DOUT of a receiver that reads the pattern from 210 us, 2 us late, leaving out the marks in missed."""
    dout = np.zeros_like(time)
    for index, bit in enumerate(chain.pattern_bits()):
        if bit and index not in missed:
            dout += pulse(time, post.POWERUP_PATTERN + index * chain.BIT_TIME + 2e-6,
                          post.POWERUP_PATTERN + (index + 1) * chain.BIT_TIME + 2e-6)
    return dout


def write_nodes(folder, hold_fall=30e-6, holdo_fall=70e-6, offset=0.5e-3, dout_high=False, pulses=None,
                hold_chatter=0, gates=None, missed=()):
    """Every file of the startup deck but the bias records: the ramp start's nodes with the pattern read from
    210 us, its gates, the operating point, and the other two starts' DOUT. pulses maps a start to a DOUT
    pulse (start, stop); hold_chatter adds that many 0.2 us returns of hold before it falls; gates maps a
    gate to its offsets (before hold falls, after it) from GATE_OP."""
    pulses = dict(pulses or {})
    if dout_high:
        pulses["ramp"] = (0.0, 1.0)
    time = np.linspace(0, 1.065e-3, 10651)
    ramp = np.clip(time / 10e-6, 0, 1) * 1.8
    vbase = np.full_like(time, 0.47)
    hold = np.where(time < hold_fall, ramp, 0.0)
    for index in range(hold_chatter):
        hold = np.maximum(hold, pulse(time, hold_fall + (2 * index + 1) * 0.2e-6, hold_fall + (2 * index + 2) * 0.2e-6))
    dout = np.maximum(pulse(time, *pulses.get("ramp", (0, 0))), pattern_dout(time, missed))
    write_columns(folder / "startup_nodes.dat", time,
                  [vbase + offset, vbase, dout, hold, np.where(time < holdo_fall, ramp, 0.0)])
    last_fall = hold_fall + 2 * hold_chatter * 0.2e-6
    columns = []
    for name in post.GATES:
        early, late = (gates or {}).get(name, (0.0, 0.0))
        columns.append(GATE_OP[name] + np.where(time < last_fall + 0.5e-6, early, late))
    write_columns(folder / "startup_gates.dat", time, columns + [np.zeros_like(time)])
    (folder / "startup_op.txt").write_text("".join(f"{name} = {value:e}\n" for name, value in GATE_OP.items()))
    write_bias(folder)
    for name, length in (("off", 100e-6), ("slow", 1.1e-3)):
        other = np.linspace(0, length, 1101)
        write_columns(folder / f"startup_{name}_nodes.dat", other,
                      [pulse(other, *pulses.get(name, (0, 0))), np.where(other < length / 2, 1.8, 0.0),
                       np.full_like(other, 0.47), np.full_like(other, 0.47)])


def test_startup_hold_edges_and_offset(tmp_path, capsys):
    write_starts(tmp_path)
    write_nodes(tmp_path, hold_fall=30e-6, holdo_fall=70e-6, offset=-0.5e-3)
    post.post_startup(tmp_path, 1.8, 27)
    printed = startup_figures(capsys)
    assert float(printed["hold_fall_us"]) == pytest.approx(30, abs=0.2)
    assert float(printed["holdo_fall_us"]) == pytest.approx(70, abs=0.2)
    assert float(printed["powerup_bb_mv"]) == pytest.approx(-0.5)
    assert printed["powerup_dout_high"] == "0"


def test_startup_dout_high_is_counted(tmp_path, capsys):
    write_starts(tmp_path)
    write_nodes(tmp_path, dout_high=True)
    post.post_startup(tmp_path, 1.8, 27)
    assert "powerup_dout_high = 1" in capsys.readouterr().out


@pytest.mark.parametrize("starts", [{"ramp": (8e-6, 20e-6)}, {"off": (2e-6, 3e-6)}, {"slow": (600e-6, 601e-6)},
                                    {"ramp": (8e-6, 9e-6), "slow": (500e-6, 700e-6)}])
def test_startup_dout_pulse_in_any_start_is_counted(tmp_path, capsys, starts):
    write_starts(tmp_path)
    write_nodes(tmp_path, pulses=starts)
    post.post_startup(tmp_path, 1.8, 27)
    out = capsys.readouterr().out
    assert f"powerup_dout_high = {len(starts)}" in out
    for name, (start, _) in starts.items():
        assert f"DOUT high {start * 1e6:.2f} us into the {name} start" in out


def test_startup_without_other_starts_fails(tmp_path):
    write_starts(tmp_path)
    write_nodes(tmp_path)
    (tmp_path / "startup_slow_nodes.dat").unlink()
    with pytest.raises(MeasurementError, match="startup_slow_nodes.dat is missing"):
        post.post_startup(tmp_path, 1.8, 27)


def test_first_high():
    time = np.linspace(0, 10e-6, 101)
    assert post.first_high(time, np.where(time > 4e-6, 1.0, 0.0), 1.8) == pytest.approx(4.05e-6, abs=0.1e-6)
    assert post.first_high(time, np.where(time > 4e-6, 0.8, 0.0), 1.8) is None
    assert post.first_high(time, np.where(time > 4e-6, 1.0, 0.0), 1.62) == pytest.approx(4.05e-6, abs=0.1e-6)
    with pytest.raises(MeasurementError):
        post.first_high(time, np.zeros(5), 1.8)


def test_startup_holdo_that_never_falls_fails(tmp_path, capsys):
    write_starts(tmp_path)
    write_nodes(tmp_path, holdo_fall=1.0)
    with pytest.raises(MeasurementError, match="holdo does not fall"):
        post.post_startup(tmp_path, 1.8, 27)


OP_FIGURES = ("hold_fall_us", "holdo_fall_us", "powerup_bb_mv", "gate_release_mv", "gate_end_mv", "vbase_end_mv",
              "bit_errors", "powerup_dout_high")


@pytest.mark.parametrize("log", [FALLBACK_LOG, None])
def test_startup_without_operating_point_gives_settling_only(tmp_path, capsys, log):
    write_starts(tmp_path, settle=20e-6)
    write_nodes(tmp_path, hold_fall=30e-6, holdo_fall=70e-6)
    if log is None:
        (tmp_path / "run.log").unlink()
    else:
        (tmp_path / "run.log").write_text(log)
    post.post_startup(tmp_path, 1.8, 27)
    captured = capsys.readouterr()
    printed = figures_of(captured.out)
    assert float(printed["settle_us"]) == pytest.approx(19.6, abs=0.1)
    assert not set(OP_FIGURES) & set(printed)
    assert ("did not converge" if log else "is missing") in captured.err


def test_startup_operating_point_gives_every_figure(tmp_path, capsys):
    write_starts(tmp_path, settle=20e-6)
    write_nodes(tmp_path, hold_fall=30e-6, holdo_fall=70e-6)
    post.post_startup(tmp_path, 1.8, 27)
    printed = startup_figures(capsys)
    assert set(OP_FIGURES) <= set(printed)


def test_main_checks_the_operating_point_before_other_posts(tmp_path, capsys):
    write_starts(tmp_path)
    write_nodes(tmp_path, hold_fall=30e-6, holdo_fall=70e-6)
    (tmp_path / "run.log").write_text(FALLBACK_LOG)
    assert post.main(["trim_step", "--folder", str(tmp_path), "--vdd", "1.8"]) == 1
    assert "did not converge" in capsys.readouterr().err
    assert post.main(["startup", "--folder", str(tmp_path), "--vdd", "1.8"]) == 0
    captured = capsys.readouterr()
    assert "settle_us = " in captured.out and "gate_end_mv" not in captured.out


def test_transient_operating_point_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post.check_operating_point(tmp_path)
    (tmp_path / "run.log").write_text("Circuit: deck\nNote: Transient op started\nNote: Transient op finished\n")
    with pytest.raises(MeasurementError):
        post.check_operating_point(tmp_path)
    (tmp_path / "run.log").write_text("Circuit: deck\nDoing analysis at TEMP = 27.000000\n")
    post.check_operating_point(tmp_path)


# TEST EDGES

LIVE = [port for port, _ in post.BIAS if port not in post.BUFFER]
RISE, FALL = 20e-6 - 1e-9, 270e-6 - 1e-9    # just ahead of a sample


def step_kick(time, start, height, tau):
    return np.where(time >= start, height * np.exp(-(time - start) / tau), 0.0)


def write_test_step(folder, moves=None, bb_kicks=(5e-3, -3e-3), dout_pulse=False, test_falls=True, skip=None):
    """moves maps a port to (fraction, time constant) applied after the rise and, halved, after the fall."""
    time = np.linspace(0, 520e-6, 26001)
    # TEST switches up to 30 ns ahead of the kicks, inside the 0.05 us that the checks allow.
    test = np.where((time > RISE - 30e-9) & ((time < FALL - 30e-9) | (not test_falls)), 1.8, 0.0)
    dout = np.where(dout_pulse & (time > 30e-6) & (time < 40e-6), 1.8, 0.0)
    bb = 0.47 + step_kick(time, RISE, bb_kicks[0], 5e-6) + step_kick(time, FALL, bb_kicks[1], 5e-6)
    columns = [test, dout, bb]
    for port, nominal in post.BIAS:
        if port in post.BUFFER or port == skip:
            continue
        fraction, tau = (moves or {}).get(port, (0.0, 1e-6))
        current = nominal * 1e-9 * (1 + step_kick(time, RISE, fraction, tau) + step_kick(time, FALL, fraction / 2, tau))
        columns.append(-current if port in ("isig", "irep") else current)
    rows = [[value for column in columns for value in (moment, column[index])] for index, moment in enumerate(time)]
    (folder / "test_step.dat").write_text("\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def printed_figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)
            if not name.startswith("bias")}


@pytest.mark.parametrize("large, slow", [("ict", "id0"), ("id0", "ict"), ("isig", "iocn"), ("iocn", "isig")])
def test_test_step_known_answer(tmp_path, capsys, large, slow):
    write_bias(tmp_path)
    write_test_step(tmp_path, moves={large: (0.10, 2e-6), slow: (-0.05, 6e-6)})
    post.post_test_step(tmp_path, 1.8, 27)
    out = capsys.readouterr().out
    figures = printed_figures(out)
    assert figures["rise_bias_pct"] == pytest.approx(10, rel=1e-3)
    assert figures["fall_bias_pct"] == pytest.approx(5, rel=1e-3)
    assert figures["rise_bias_us"] == pytest.approx(6 * np.log(2.5), abs=0.05)
    assert figures["fall_bias_us"] == pytest.approx(2 * np.log(2.5), abs=0.05)     # halved moves: the fast one is last
    assert f"TEST rise: largest bias move {large}, last back within 2% {slow}" in out
    assert figures["rise_bb_mv"] == pytest.approx(5, rel=1e-3)
    assert figures["fall_bb_mv"] == pytest.approx(-3, rel=1e-3)
    assert figures["rise_bb_us"] == pytest.approx(5 * np.log(5), abs=0.05)
    assert figures["fall_bb_us"] == pytest.approx(5 * np.log(3), abs=0.05)
    assert figures["dout_edges"] == 0


def test_test_step_counts_dout_pulse(tmp_path, capsys):
    write_bias(tmp_path)
    write_test_step(tmp_path, dout_pulse=True)
    post.post_test_step(tmp_path, 1.8, 27)
    assert printed_figures(capsys.readouterr().out)["dout_edges"] == 2


def test_test_step_rise_judged_before_fall(tmp_path, capsys):
    write_bias(tmp_path)
    write_test_step(tmp_path, bb_kicks=(0.0, -20e-3))
    post.post_test_step(tmp_path, 1.8, 27)
    figures = printed_figures(capsys.readouterr().out)
    assert figures["rise_bb_us"] == 0 and figures["rise_bb_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["fall_bb_us"] == pytest.approx(5 * np.log(20), abs=0.05)


def test_test_step_never_back_fails(tmp_path):
    write_bias(tmp_path)
    write_test_step(tmp_path, moves={"ict": (0.5, 100e-6)})
    with pytest.raises(MeasurementError, match="outside its band"):
        post.post_test_step(tmp_path, 1.8, 27)


def test_test_step_without_fall_fails(tmp_path):
    write_bias(tmp_path)
    write_test_step(tmp_path, test_falls=False)
    with pytest.raises(MeasurementError, match="TEST must rise once and then fall once"):
        post.post_test_step(tmp_path, 1.8, 27)


def test_test_step_missing_or_short_file_fails(tmp_path):
    write_bias(tmp_path)
    with pytest.raises(MeasurementError):
        post.post_test_step(tmp_path, 1.8, 27)
    write_test_step(tmp_path, skip="ihy")
    with pytest.raises(MeasurementError):
        post.post_test_step(tmp_path, 1.8, 27)


# DECISION BENCH

def write_decision(folder, rise_delay=5e-6, fall_delay=12e-6, invert=False, end=875e-6, vbase_step=0.0):
    """DOUT follows the pattern from 20 us, late by the given delays; vbase steps at 400 us."""
    from plesiowake import chain
    time = np.arange(0, end, 0.05e-6)
    bits = chain.pattern_bits()
    levels = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = post.DECISION_START + index * chain.BIT_TIME
        before = bits[index - 1] if index else 0
        after = bits[index + 1] if index + 1 < len(bits) else 0
        if bit:
            begin = start + (rise_delay if not before else 0)
            finish = start + chain.BIT_TIME + (fall_delay if not after else 0)
            levels[(time >= begin) & (time < finish)] = 1.8
    if invert:
        levels = 1.8 - levels
    vbase = 0.47 + vbase_step * (time >= 400e-6)
    columns = [levels, np.full_like(time, 0.47), vbase, np.zeros_like(time)]
    rows = [[value for column in columns for value in (moment, column[index])] for index, moment in enumerate(time)]
    (folder / "decision.dat").write_text("\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_decision_known_eye(tmp_path, capsys):
    write_bias(tmp_path)
    write_decision(tmp_path, rise_delay=5e-6, fall_delay=12e-6)
    post.post_decision(tmp_path, 1.8, 27)
    figures = printed_figures(capsys.readouterr().out)
    assert figures["bit_errors"] == 0
    # A 1 reads from its rise at 5 us, a 0 after a 1 from 12 us, so the eye is 12 to 50 us.
    assert figures["eye_us"] == pytest.approx(38.0, abs=0.2)
    assert figures["eye_margin_us"] == pytest.approx(12.5, abs=0.2)


def test_decision_inverted_output_misreads_every_bit(tmp_path, capsys):
    write_bias(tmp_path)
    write_decision(tmp_path, invert=True)
    post.post_decision(tmp_path, 1.8, 27)
    figures = printed_figures(capsys.readouterr().out)
    assert figures["bit_errors"] >= 16
    assert figures["eye_us"] == 0


def test_decision_short_or_missing_record_fails(tmp_path):
    write_bias(tmp_path)
    with pytest.raises((MeasurementError, OSError)):
        post.post_decision(tmp_path, 1.8, 27)
    write_decision(tmp_path, end=700e-6)
    with pytest.raises(MeasurementError):
        post.post_decision(tmp_path, 1.8, 27)


@pytest.mark.parametrize("step", [-2e-3, 2e-3, -0.4])
def test_decision_moving_vbase_fails(tmp_path, step):
    # A bias collapse drags vbase down by hundreds of mV; a 2 mV step either way must fail too.
    write_bias(tmp_path)
    write_decision(tmp_path, vbase_step=step)
    with pytest.raises(MeasurementError, match="vbase moved"):
        post.post_decision(tmp_path, 1.8, 27)


def test_decision_small_vbase_move_passes(tmp_path, capsys):
    write_bias(tmp_path)
    write_decision(tmp_path, vbase_step=0.5e-3)
    post.post_decision(tmp_path, 1.8, 27)
    assert printed_figures(capsys.readouterr().out)["bit_errors"] == 0


def test_check_vbase_band():
    post.check_vbase(np.array([0.47, 0.4709, 0.4691]))
    with pytest.raises(MeasurementError):
        post.check_vbase(np.array([0.47, 0.4711]))
    with pytest.raises(MeasurementError):
        post.check_vbase(np.array([0.47, 0.4689]))


def test_level_before_leaves_out_the_edge():
    time = np.concatenate((np.linspace(0, 2e-6, 201), np.linspace(2.0001e-6, 2.001e-6, 10)))
    test = np.clip((time - 2e-6) / 1e-9, 0, 1) * 1.8
    current = np.where(time < 2.0002e-6, 100e-9, 5e-9)     # swings from 20 % of the edge
    edge = post.logic_edges(time, test, 1.8)[0][0]
    start = post.departure(time, test, edge, 1, 1.8)
    assert start == pytest.approx(2e-6 + 0.1e-9, abs=1e-12)
    assert post.level_before(time, current, start) == pytest.approx(100e-9, rel=1e-6)


def test_level_before_weights_by_time():
    # Dense samples in the last tenth of the window must not outweigh the rest.
    time = np.concatenate((np.linspace(0, 0.9e-6, 4), np.linspace(0.901e-6, 1e-6, 100), [1.5e-6]))
    value = np.where(time <= 0.9e-6, 1.0, 3.0)
    assert post.level_before(time, value, 1e-6) == pytest.approx(1.2, abs=0.01)


def test_level_before_needs_a_whole_window():
    time = np.linspace(0, 2e-6, 21)
    with pytest.raises(MeasurementError, match="starts less than"):
        post.level_before(time, np.ones_like(time), 0.5e-6)


def test_departure_needs_the_edge_to_start():
    time = np.linspace(0, 2e-6, 21)
    with pytest.raises(MeasurementError, match="does not leave its level"):
        post.departure(time, np.full_like(time, 1.8), 1e-6, 1, 1.8)


# START AND RELEASE OF THE DETECTOR

def test_startup_gates_and_vbase_known_answer(tmp_path, capsys):
    write_starts(tmp_path)
    write_nodes(tmp_path, hold_fall=30e-6, gates={"gate_s": (0.004, 0.002), "gate_r": (-0.006, 0.0),
                                                  "gate_t": (0.0, -0.001)})
    post.post_startup(tmp_path, 1.8, 27)
    printed = startup_figures(capsys)
    assert float(printed["gate_release_mv"]) == pytest.approx(-6.0)
    assert float(printed["gate_end_mv"]) == pytest.approx(2.0)
    assert float(printed["vbase_end_mv"]) == pytest.approx(-0.2)


@pytest.mark.parametrize("first, second", [(0.003, -0.005), (-0.005, 0.003), (0.005, -0.003)])
def test_startup_gate_distance_takes_the_larger_in_either_order(tmp_path, capsys, first, second):
    write_starts(tmp_path)
    write_nodes(tmp_path, gates={"gate_s": (first, first), "gate_t": (second, second)})
    post.post_startup(tmp_path, 1.8, 27)
    printed = startup_figures(capsys)
    expected = (first if abs(first) > abs(second) else second) * 1e3
    assert float(printed["gate_release_mv"]) == pytest.approx(expected)
    assert float(printed["gate_end_mv"]) == pytest.approx(expected)


def test_startup_hold_returns_are_counted(tmp_path, capsys):
    write_starts(tmp_path)
    write_nodes(tmp_path, hold_fall=30e-6, hold_chatter=3)
    post.post_startup(tmp_path, 1.8, 27)
    printed = startup_figures(capsys)
    assert printed["hold_falls"] == "4" and printed["holdo_falls"] == "1"
    assert float(printed["hold_fall_us"]) == pytest.approx(31.2, abs=0.2)


def test_startup_decodes_the_pattern_after_the_start(tmp_path, capsys):
    write_starts(tmp_path)
    write_nodes(tmp_path)
    post.post_startup(tmp_path, 1.8, 27)
    printed = startup_figures(capsys)
    assert printed["bit_errors"] == "0" and printed["powerup_dout_high"] == "0"
    write_nodes(tmp_path, missed=(4,))
    post.post_startup(tmp_path, 1.8, 27)
    assert startup_figures(capsys)["bit_errors"] == "1"


@pytest.mark.parametrize("name", ["startup_op.txt", "startup_gates.dat", "bias_op.txt"])
def test_startup_without_gate_files_fails(tmp_path, name):
    write_starts(tmp_path)
    write_nodes(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError):
        post.post_startup(tmp_path, 1.8, 27)


def test_startup_garbled_operating_point_fails(tmp_path):
    write_starts(tmp_path)
    write_nodes(tmp_path)
    (tmp_path / "startup_op.txt").write_text("gate_s = 1.068\ngate_r = nan-ish\n")
    with pytest.raises(MeasurementError):
        post.post_startup(tmp_path, 1.8, 27)


def test_largest_distance_needs_a_reference_and_an_instant_inside():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasurementError):
        post.largest_distance(time, {"gate_s": time}, {"gate_r": 1.0}, 0.5e-3)
    with pytest.raises(MeasurementError):
        post.largest_distance(time, {"gate_s": time}, {"gate_s": 1.0}, 2e-3)
    assert post.largest_distance(time, {"gate_s": time}, {"gate_s": 1e-4}, 0.5e-3) == ("gate_s", pytest.approx(4e-4))


def test_before_cuts_the_record_and_fails_when_short():
    time = np.linspace(0, 1e-3, 11)
    cut, values = post.before(time, {"a": time * 2}, 0.5e-3)
    assert cut[-1] == pytest.approx(0.5e-3) and values["a"][-1] == pytest.approx(1e-3)
    with pytest.raises(MeasurementError):
        post.before(time, {"a": time}, 2e-3)


def falling_record(rate=20.0, fall=400e-6, end=800e-6, pulses=(), high_from=20e-6, step=0.5e-6):
    """Time, DOUT and bb of a falling-trip run: bb falls at rate uV/us from 150 us, DOUT falls at fall."""
    time = np.linspace(0, end, int(round(end / step)) + 1)
    bb = 0.45 + 0.010 - rate * np.clip(time - 150e-6, 0, None)
    dout = pulse(time, high_from, fall)
    for start, stop in pulses:
        dout = dout + pulse(time, start, stop)
    return time, dout, bb


def test_falling_edges_known_answer():
    time, dout, bb = falling_record()
    count, rate, trip = post.falling_edges(time, dout, bb, bb - 0.45, 1.8, 0.5e-6)
    assert count == 1
    assert rate == pytest.approx(20.0, rel=0.01)
    assert trip == pytest.approx(5.0, abs=0.02)


@pytest.mark.parametrize("rate", [0.3, 20.0])
def test_falling_edges_rate_and_sign(rate):
    end = 150e-6 + 0.5e-3 / rate + 200e-6
    fall = end - 150e-6
    time, dout, bb = falling_record(rate=rate, fall=fall, end=end)
    _, falling, _ = post.falling_edges(time, dout, bb, bb - 0.45, 1.8, 0.5e-6)
    assert falling == pytest.approx(rate, rel=0.01)
    _, rising, _ = post.falling_edges(time, dout, 0.9 - bb, bb - 0.45, 1.8, 0.5e-6)
    assert rising == pytest.approx(-rate, rel=0.01)


def test_falling_edges_counts_chatter():
    time, dout, bb = falling_record(pulses=[(401e-6, 403e-6), (405e-6, 408e-6)])
    count, _, trip = post.falling_edges(time, dout, bb, bb - 0.45, 1.8, 0.5e-6)
    assert count == 5
    assert trip == pytest.approx((0.010 - 20.0 * 250e-6) * 1e3, abs=0.02)


@pytest.mark.parametrize("record", [dict(high_from=200e-6), dict(fall=750e-6), dict(fall=900e-6), dict(end=140e-6)])
def test_falling_edges_refuses_what_it_cannot_judge(record):
    time, dout, bb = falling_record(**record)
    with pytest.raises(MeasurementError):
        post.falling_edges(time, dout, bb, bb - 0.45, 1.8, 0.5e-6)


def test_falling_edges_refuses_coarse_steps_in_its_window():
    time, dout, bb = falling_record(step=0.1e-6)
    assert post.falling_edges(time, dout, bb, bb - 0.45, 1.8, 0.1e-6)[0] == 1
    time, dout, bb = falling_record(step=0.5e-6)
    with pytest.raises(MeasurementError):
        post.falling_edges(time, dout, bb, bb - 0.45, 1.8, 0.1e-6)
    # One coarse step between the start of the fall and the end of the tail is enough to refuse.
    time, dout, bb = falling_record(step=0.1e-6)
    keep = np.ones(time.size, bool)
    keep[(time > 480e-6) & (time < 480.25e-6)] = False
    with pytest.raises(MeasurementError):
        post.falling_edges(time[keep], dout[keep], bb[keep], bb[keep] - 0.45, 1.8, 0.1e-6)
    # Coarse steps after the tail are not judged.
    later = np.concatenate([time[time <= 600e-6], np.arange(601e-6, 800e-6, 1e-6)])
    dout, bb = np.interp(later, time, dout), np.interp(later, time, bb)
    assert post.falling_edges(later, dout, bb, bb - 0.45, 1.8, 0.1e-6)[0] == 1


def write_falling(folder, ramp_pulses=0, drift_rate=0.3, skip=None, drift_step=0.1e-6):
    write_bias(folder)
    (folder / "falling_op.txt").write_text("threshold_mv = 1.1587e+01\nper_amp_mv_na = 6.126e+00\n")
    for run, rate, pulses in (("ramp", 20.0, ramp_pulses), ("drift", drift_rate, 0)):
        if run == skip:
            continue
        end = 150e-6 + 0.5e-3 / rate + 200e-6
        fall = end - 150e-6
        chatter = [(fall + (2 * index + 1) * 1e-6, fall + (2 * index + 2) * 1e-6) for index in range(pulses)]
        step = drift_step if run == "drift" else 0.5e-6
        time, dout, bb = falling_record(rate=rate, fall=fall, end=end, pulses=chatter, step=step)
        vthb = np.full_like(time, 0.46)
        write_columns(folder / f"falling_{run}.dat", time, [dout, bb, np.full_like(time, 0.45), vthb + bb - 0.45, vthb])


def test_falling_trip_figures(tmp_path, capsys):
    write_falling(tmp_path, ramp_pulses=1)
    post.post_falling_trip(tmp_path, 1.8, 27)
    printed = figures(capsys.readouterr().out)
    assert printed["ramp_edges"] == 3
    assert printed["drift_edges"] == 1
    assert printed["ramp_rate_uv_us"] == pytest.approx(20.0, rel=0.01)
    assert printed["drift_rate_uv_us"] == pytest.approx(0.3, rel=0.01)


@pytest.mark.parametrize("rate", [0.1, 1.2])
def test_falling_trip_drift_off_its_rate_fails(tmp_path, rate):
    write_falling(tmp_path, drift_rate=rate)
    with pytest.raises(MeasurementError):
        post.post_falling_trip(tmp_path, 1.8, 27)


def test_falling_trip_coarse_drift_run_fails(tmp_path):
    write_falling(tmp_path, drift_step=0.5e-6)
    with pytest.raises(MeasurementError):
        post.post_falling_trip(tmp_path, 1.8, 27)


@pytest.mark.parametrize("skip", ["ramp", "drift"])
def test_falling_trip_missing_run_fails(tmp_path, skip):
    write_falling(tmp_path, skip=skip)
    with pytest.raises(MeasurementError):
        post.post_falling_trip(tmp_path, 1.8, 27)


def test_falling_trip_garbled_fails(tmp_path):
    write_falling(tmp_path)
    (tmp_path / "falling_op.txt").write_text("threshold_mv = 1.1587e+01\nper_amp_mv_na = nan\n")
    with pytest.raises(MeasurementError):
        post.post_falling_trip(tmp_path, 1.8, 27)
    write_falling(tmp_path)
    with (tmp_path / "falling_drift.dat").open("a") as record:
        record.write("1.0e-3 oops\n")
    with pytest.raises(MeasurementError):
        post.post_falling_trip(tmp_path, 1.8, 27)
