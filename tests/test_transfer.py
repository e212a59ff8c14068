import numpy as np
import pytest

from measure import transfer, wrdata

VDD = 1.8
HOLD = 0.1e-3
HALF = 2e-3
THRESHOLDS = {"qlo": -1.2, "qmid": 0.0, "qhi": 1.2}
HYSTERESIS = 0.02
WINDOW = ["--start", str(HOLD), "--stop", str(HOLD + 2 * HALF)]
# an offset after a decision is held over 0.25 of x, past the far end of the step's fit
HELD = 100e-6


def ramp(spacing_up=0.5e-6, spacing_down=0.5e-6):
    """Samples of a -5 -> +5 -> -5 uA ramp with a hold at each end."""
    turn = HOLD + HALF
    time = np.concatenate([
        np.arange(0, turn, spacing_up),
        np.arange(turn, turn + HALF + HOLD + spacing_down / 2, spacing_down),
    ])
    x = np.interp(time, [HOLD, turn, turn + HALF], [-2.5, 2.5, -2.5])
    up = time <= turn
    return time, x, up


def comparator(x, up, threshold, width=0.002):
    # crosses vdd/2 exactly at its threshold, which moves by the hysteresis with the direction
    level = np.where(up, threshold + HYSTERESIS, threshold - HYSTERESIS)
    return VDD * np.clip((x - level) / width + 0.5, 0, 1)


def crossing_times():
    found = {}
    for name, threshold in THRESHOLDS.items():
        found[name, "up"] = HOLD + (threshold + HYSTERESIS + 2.5) / 5 * HALF
        found[name, "down"] = HOLD + HALF + (2.5 - threshold + HYSTERESIS) / 5 * HALF
    return found


def columns(time, x, up, error=None, idd=None, stuck=None):
    """Columns of transfer.dat, error in units of 2 uA."""
    error = np.zeros_like(time) if error is None else error
    data = {
        "time": time,
        "isrc": 2e-6 * x,
        "iout": 3e-6 + 2e-6 * np.tanh(x) + 2e-6 * error,
    }
    for name, threshold in THRESHOLDS.items():
        data[name] = comparator(x, up, threshold)
    if stuck:
        # held high through one half, so it never crosses there
        name, direction = stuck
        data[name] = np.where(up if direction == "up" else ~up, VDD, data[name])
    data["idd"] = np.full_like(time, 30e-6) if idd is None else idd
    return data


def bump(x, half, centre, height):
    return np.where(half, height * np.exp(-((x - centre) / 0.05) ** 2), 0.0)


def run(tmp_path, capsys, data, *options):
    wrdata.write(tmp_path / "transfer.dat", data)
    code = transfer.main(["--dir", str(tmp_path), "--vdd", str(VDD), *options])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, output.err


def test_ideal_output_has_no_error(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, columns(*ramp()), *WINDOW)
    assert code == 0
    assert figures["err_max_pct"] < 1e-4
    assert figures["step_max_pct"] < 1e-4
    assert figures["crossings"] == 6


def test_swapped_sign_is_large():
    time, x, up = ramp()
    data = columns(time, x, up)
    data["iout"] = 3e-6 - 2e-6 * np.tanh(x)
    figures = transfer.analyse(data, VDD)
    assert figures["err_max_pct"] == pytest.approx(200 * np.tanh(2.5), rel=1e-6)


@pytest.mark.parametrize("up_height, down_height", [(0.012, 0.005), (0.005, 0.012)])
def test_worst_direction(up_height, down_height):
    time, x, up = ramp()
    error = bump(x, up, -1.6, up_height) + bump(x, ~up, 0.9, -down_height)
    figures = transfer.analyse(columns(time, x, up, error), VDD)
    assert figures["err_up_pct"] == pytest.approx(100 * up_height, rel=1e-3)
    assert figures["err_down_pct"] == pytest.approx(100 * down_height, rel=1e-3)
    assert figures["err_max_pct"] == pytest.approx(1.2, rel=1e-3)
    assert figures["err_worst_x"] == pytest.approx(-1.6 if up_height > down_height else 0.9, abs=0.01)


def test_window_excludes_holds(tmp_path, capsys):
    time, x, up = ramp()
    outside = (time < HOLD - 1e-9) | (time > HOLD + 2 * HALF + 1e-9)
    error = np.where(outside, 0.3, 0.0) + bump(x, up, 2.0, 0.004)
    code, figures, _ = run(tmp_path, capsys, columns(time, x, up, error), *WINDOW)
    assert code == 0
    assert figures["err_max_pct"] == pytest.approx(0.4, rel=1e-3)

    code, figures, _ = run(tmp_path, capsys, columns(time, x, up, error))
    assert figures["err_max_pct"] == pytest.approx(30, rel=1e-6)


@pytest.mark.parametrize("steps, worst", [
    ({("qmid", "up"): 0.006, ("qhi", "down"): -0.003, ("qlo", "down"): 0.001}, 0.6),
    ({("qlo", "up"): 0.002, ("qhi", "down"): 0.001, ("qlo", "down"): -0.009}, 0.9),
])
def test_breakpoint_step(steps, worst):
    time, x, up = ramp()
    moments = crossing_times()
    error = np.zeros_like(time)

    # offset from 3 us after the decision on, as an output that settles off target
    for key, height in steps.items():
        error += np.where((time > moments[key] + 3e-6) & (time < moments[key] + HELD), height, 0.0)
    figures = transfer.analyse(columns(time, x, up, error), VDD, HOLD, HOLD + 2 * HALF)
    assert figures["step_max_pct"] == pytest.approx(worst, rel=1e-6)
    assert figures["crossings"] == 6


def test_step_between_sloped_sides():
    # the error runs into the handover on one slope and leaves it on another, with a dip of 2% inside
    # 0.005 of x of the decision; the step is the gap of the two lines at the handover
    time, x, up = ramp()
    handover = -HYSTERESIS
    distance = x - handover
    near = ~up & (np.abs(distance) < 0.5)
    error = np.where(near, np.where(distance > 0, 0.004 + 0.02 * distance, 0.01 * distance), 0.0)
    error += np.where(near & (np.abs(distance) < 0.005), -0.02, 0.0)
    figures = transfer.analyse(columns(time, x, up, error), VDD, HOLD, HOLD + 2 * HALF)
    assert figures["step_max_pct"] == pytest.approx(0.4, rel=1e-3)


def test_handover_too_near_the_window_end():
    time, x, up = ramp()
    stop = crossing_times()["qlo", "down"] + 10e-6
    with pytest.raises(wrdata.DataError, match="qlo hands over at x = -1.220 with fewer than 3 samples"):
        transfer.analyse(columns(time, x, up), VDD, HOLD, stop)


def test_crossing_taken_at_half_supply():
    # a slow decision edge over 0.6 of x, so a crossing taken a quarter of the swing off moves by 0.15 of x
    # and its fit would take in the step
    time, x, up = ramp()
    moment = crossing_times()["qmid", "up"]
    error = np.where((time > moment) & (time < moment + HELD), 0.005, 0.0)
    data = columns(time, x, up, error)
    data["qmid"] = comparator(x, up, 0.0, width=0.6)
    assert transfer.analyse(data, VDD)["step_max_pct"] == pytest.approx(0.5, rel=1e-6)


def test_crossing_taken_at_middle_of_swing():
    # outputs that swing from 0.1 v to 1.5 v cross at 0.8 v, not at vdd/2. the middle comparator's edge
    # spans 0.6 of x, so a crossing taken at 0.9 v comes 0.043 of x late and its fit before the handover
    # would take in 0.013 of x of the step
    time, x, up = ramp()
    moment = crossing_times()["qmid", "up"]
    error = np.where((time > moment) & (time < moment + HELD), 0.005, 0.0)
    data = columns(time, x, up, error)
    for name, threshold in THRESHOLDS.items():
        data[name] = 0.1 + 1.4 / VDD * comparator(x, up, threshold, width=0.6 if name == "qmid" else 0.002)
    figures = transfer.analyse(data, VDD)
    assert figures["step_max_pct"] == pytest.approx(0.5, rel=1e-6)
    assert figures["crossings"] == 6


def test_every_crossing_counts():
    time, x, up = ramp()
    data = columns(time, x, up)

    # a chattering comparator adds two crossings on the way up
    chatter = (x > -0.5) & (x < -0.4) & up
    data["qmid"] = np.where(chatter, VDD, data["qmid"])
    assert transfer.analyse(data, VDD)["crossings"] == 8


@pytest.mark.parametrize("name, direction", [("qlo", "down"), ("qhi", "up"), ("qmid", "up")])
def test_comparator_that_never_crosses(name, direction):
    time, x, up = ramp()
    data = columns(time, x, up, stuck=(name, direction))
    with pytest.raises(wrdata.DataError, match=f"{name} never crosses the middle of its swing on the ramp {direction}"):
        transfer.analyse(data, VDD)


def test_power_is_time_weighted(tmp_path, capsys):
    # dense samples at 30 uA and sparse ones at 40 uA, so a plain mean of samples would read low
    time, x, up = ramp(spacing_up=0.5e-6, spacing_down=2e-6)
    idd = np.where(up, 30e-6, 40e-6)
    code, figures, _ = run(tmp_path, capsys, columns(time, x, up, idd=idd), *WINDOW)
    assert code == 0
    assert figures["power_uw"] == pytest.approx(1.8 * 35, rel=1e-3)


def test_environment(tmp_path, capsys, monkeypatch):
    wrdata.write(tmp_path / "transfer.dat", columns(*ramp(), idd=None))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert transfer.main(WINDOW) == 0
    assert "power_uw = 48.6\n" in capsys.readouterr().out

    monkeypatch.delenv("SIGNOFF_VDD")
    assert transfer.main(WINDOW) == 1
    assert "supply voltage" in capsys.readouterr().err


def test_precal(tmp_path, capsys):
    x = np.linspace(-2.5, 2.5, 101)
    iout = 3e-6 + 2e-6 * np.tanh(x)
    iout[30] -= 0.08e-6
    iout[70] += 0.05e-6
    wrdata.write(tmp_path / "precal.dat", {"i-sweep": 2e-6 * x, "isrc": 2e-6 * x, "iout": iout})
    code, figures, _ = run(tmp_path, capsys, columns(*ramp()), *WINDOW, "--precal", "precal.dat")
    assert code == 0
    assert figures["err_precal_pct"] == pytest.approx(4.0, rel=1e-6)
    assert figures["err_max_pct"] < 1e-4


def garble(path):
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "e=", 1)
    path.write_text("\n".join(lines) + "\n")


def reverse_time(data):
    data["time"][[200, 201]] = data["time"][[201, 200]]
    return data


@pytest.mark.parametrize("change, options, message", [
    (lambda data: data, ["--start", "5e-3", "--stop", "6e-3"], "fewer than two samples"),
    (lambda data: {name: value for name, value in data.items() if name != "idd"}, [], "no column idd"),
    (reverse_time, [], "time runs backwards"),
    (lambda data: data, ["--precal", "absent.dat"], "absent.dat: no such file"),
])
def test_unusable_input(tmp_path, capsys, change, options, message):
    code, figures, error = run(tmp_path, capsys, change(columns(*ramp())), *options)
    assert code == 1
    assert figures == {}
    assert message in error


def test_garbled_line(tmp_path, capsys):
    wrdata.write(tmp_path / "transfer.dat", columns(*ramp()))
    garble(tmp_path / "transfer.dat")
    assert transfer.main(["--dir", str(tmp_path), "--vdd", "1.8"]) == 1
    assert ":101: not a number" in capsys.readouterr().err


def test_missing_file(tmp_path, capsys):
    assert transfer.main(["--dir", str(tmp_path), "--vdd", "1.8"]) == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("window, expected", [((0, HOLD + HALF), 0.5), ((HOLD + HALF, 2 * HOLD + 2 * HALF), 1.2)])
def test_precal_window(tmp_path, capsys, window, expected):
    time, x, up = ramp()
    error = bump(x, up, -1.6, -0.005) + bump(x, ~up, 0.9, 0.012)
    code, figures, _ = run(tmp_path, capsys, columns(time, x, up, error), "--precal-window", *map(str, window))
    assert code == 0
    assert figures["err_precal_pct"] == pytest.approx(expected, rel=1e-3)
    assert figures["err_max_pct"] == pytest.approx(1.2, rel=1e-3)


def test_precal_error_with_and_without_window():
    time, x, up = ramp()
    data = columns(time, x, up, bump(x, up, -1.6, -0.005) + bump(x, ~up, 0.9, 0.012))
    assert transfer.precal_error(data, window=(HOLD, HOLD + HALF)) == pytest.approx(0.5, rel=1e-3)
    assert transfer.precal_error(data) == pytest.approx(1.2, rel=1e-3)


@pytest.mark.parametrize("window", [(5e-3, 6e-3), (HOLD + 2 * HALF, HOLD), (0.9999e-3, 1.0001e-3)])
def test_precal_window_without_samples(tmp_path, capsys, window):
    code, figures, error = run(tmp_path, capsys, columns(*ramp()), "--precal-window", *map(str, window))
    assert code == 1
    assert figures == {}
    assert f"fewer than two samples between {window[0]:g} s and {window[1]:g} s" in error


def test_precal_window_needs_time():
    data = columns(*ramp())
    del data["time"]
    with pytest.raises(wrdata.DataError, match="no column time"):
        transfer.precal_error(data, "transfer.dat", (HOLD, HOLD + HALF))


def two_ramps():
    """A ramp before calibration followed by the same ramp after it, each with its own step and supply."""
    time, x, up = ramp()
    first = columns(time, x, up, idd=np.full_like(time, 40e-6))
    second = columns(time, x, up, idd=np.full_like(time, 30e-6))
    moments = crossing_times()
    span = time[-1] + 0.5e-6
    for data, key, height in ((first, ("qhi", "down"), 0.008), (second, ("qmid", "up"), 0.003)):
        data["iout"] += 2e-6 * np.where((time > moments[key] + 3e-6) & (time < moments[key] + HELD), height, 0.0)
    second["time"] = second["time"] + span
    return {name: np.concatenate([first[name], second[name]]) for name in first}, span


@pytest.mark.parametrize("order", ["before larger", "after larger"])
def test_precal_steps(tmp_path, capsys, order):
    data, span = two_ramps()
    if order == "after larger":
        for name in ("iout", "idd", *THRESHOLDS):
            half = data[name].size // 2
            data[name] = np.concatenate([data[name][half:], data[name][:half]])
    before, after = (0.8, 0.3) if order == "before larger" else (0.3, 0.8)
    power_before, power_after = (72, 54) if order == "before larger" else (54, 72)
    code, figures, _ = run(tmp_path, capsys, data, "--start", str(span + HOLD), "--stop", str(span + HOLD + 2 * HALF),
                           "--precal-window", str(HOLD), str(HOLD + 2 * HALF), "--precal-steps")
    assert code == 0
    assert figures["step_precal_pct"] == pytest.approx(before, rel=1e-6)
    assert figures["step_max_pct"] == pytest.approx(after, rel=1e-6)
    assert figures["power_precal_uw"] == pytest.approx(power_before, rel=1e-3)
    assert figures["power_uw"] == pytest.approx(power_after, rel=1e-3)


def test_precal_steps_need_both_directions(tmp_path, capsys):
    data, span = two_ramps()
    code, figures, error = run(tmp_path, capsys, data, "--start", str(span + HOLD), "--stop", str(span + HOLD + 2 * HALF),
                               "--precal-window", str(HOLD), str(HOLD + HALF), "--precal-steps")
    assert code == 1
    assert figures == {}
    assert "holds no ramp down" in error


def test_precal_steps_need_a_window(tmp_path, capsys):
    wrdata.write(tmp_path / "transfer.dat", columns(*ramp()))
    with pytest.raises(SystemExit):
        transfer.main(["--dir", str(tmp_path), "--vdd", "1.8", "--precal-steps"])


def test_halves_read_two_comparators(tmp_path, capsys):
    # the halves have no middle comparator: its column is left out, and a step is read at the two handovers
    time, x, up = ramp()
    data = columns(time, x, up, error=bump(x, up, 1.25, 0.004))
    del data["qmid"]
    code, figures, _ = run(tmp_path, capsys, data, *WINDOW, "--comparators", "qlo", "qhi")
    assert code == 0
    assert figures["crossings"] == 4
    assert figures["step_max_pct"] > 0.1
    code, _, error = run(tmp_path, capsys, data, *WINDOW)
    assert code != 0 and "qmid" in error


def test_no_comparator_fails():
    time, x, up = ramp()
    with pytest.raises(wrdata.DataError, match="no comparator"):
        transfer.analyse(columns(time, x, up), VDD, comparators=())
