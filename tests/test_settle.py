import numpy as np
import pytest

from measure import settle, wrdata

LOW = 3e-6 - 2e-6 * np.tanh(2.5)
HIGH = 3e-6 + 2e-6 * np.tanh(2.5)
RISE = 2e-6
FALL = 11e-6
EDGE = 5e-9


def steps(tau_rise, tau_fall, stop=20e-6, spacing=5e-9, edge=EDGE):
    time = np.arange(0, stop + spacing / 2, spacing)
    isrc = np.interp(time, [0, RISE, RISE + edge, FALL, FALL + edge, stop], [-5e-6, -5e-6, 5e-6, 5e-6, -5e-6, -5e-6])
    iout = np.full_like(time, LOW)
    rising = (time >= RISE) & (time < FALL)
    iout[rising] = HIGH + (LOW - HIGH) * np.exp(-(time[rising] - RISE) / tau_rise)
    level = iout[rising][-1]
    falling = time >= FALL
    iout[falling] = LOW + (level - LOW) * np.exp(-(time[falling] - FALL) / tau_fall)
    return {"time": time, "isrc": isrc, "iout": iout}


def expected_us(tau, initial, final):
    return 1e6 * tau * np.log(abs(initial - final) / (0.01 * final))


def run(tmp_path, capsys, data):
    wrdata.write(tmp_path / "settle.dat", data)
    code = settle.main(["--dir", str(tmp_path)])
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, output.err


@pytest.mark.parametrize("tau_rise, tau_fall", [(0.4e-6, 0.15e-6), (0.15e-6, 0.4e-6)])
def test_known_settling(tmp_path, capsys, tau_rise, tau_fall):
    code, figures, _ = run(tmp_path, capsys, steps(tau_rise, tau_fall))
    assert code == 0
    rise = expected_us(tau_rise, LOW, HIGH)
    fall = expected_us(tau_fall, HIGH, LOW)
    assert figures["settle_rise_us"] == pytest.approx(rise, rel=2e-3)
    assert figures["settle_fall_us"] == pytest.approx(fall, rel=2e-3)
    assert figures["settle_us"] == pytest.approx(max(rise, fall), rel=2e-3)


def test_fall_measured_against_its_own_final_value():
    # 1% of the low output is about 10 nA, so an equal time constant settles later on the fall
    figures = settle.analyse(steps(0.2e-6, 0.2e-6))
    assert figures["settle_fall_us"] / figures["settle_rise_us"] == pytest.approx(
        expected_us(1, HIGH, LOW) / expected_us(1, LOW, HIGH), rel=2e-3)


def test_step_starts_at_the_edge_start():
    # a slow 0.5 us input edge, so timing from its middle or its end would read short
    figures = settle.analyse(steps(0.2e-6, 0.3e-6, edge=0.5e-6))
    assert figures["settle_rise_us"] == pytest.approx(expected_us(0.2e-6, LOW, HIGH), rel=2e-3)
    assert figures["settle_fall_us"] == pytest.approx(expected_us(0.3e-6, HIGH, LOW), rel=2e-3)


def test_glitch_is_a_third_edge():
    data = steps(0.2e-6, 0.2e-6)
    data["isrc"] = np.where((data["time"] > 15e-6) & (data["time"] < 15.1e-6), 5e-6, data["isrc"])
    with pytest.raises(wrdata.DataError, match="found 4 edges"):
        settle.analyse(data)


def test_no_step_down():
    data = steps(0.2e-6, 0.2e-6, stop=10e-6)
    with pytest.raises(wrdata.DataError, match="found 1 edges"):
        settle.analyse(data)


def test_flat_input():
    data = steps(0.2e-6, 0.2e-6)
    data["isrc"] = np.zeros_like(data["time"])
    with pytest.raises(wrdata.DataError, match="no step"):
        settle.analyse(data)


@pytest.mark.parametrize("output", ["dead", "inverted"])
def test_output_that_does_not_follow(output):
    data = steps(0.2e-6, 0.2e-6)
    data["iout"] = np.full_like(data["time"], 3e-6) if output == "dead" else 6e-6 - data["iout"]
    with pytest.raises(wrdata.DataError, match="does not follow"):
        settle.analyse(data)


def test_window_too_short():
    data = steps(0.2e-6, 0.5e-6, stop=FALL + 3e-6)
    with pytest.raises(wrdata.DataError, match="too near the end"):
        settle.analyse(data)


def test_missing_column(tmp_path, capsys):
    data = steps(0.2e-6, 0.2e-6)
    del data["iout"]
    code, figures, error = run(tmp_path, capsys, data)
    assert code == 1
    assert figures == {}
    assert "no column iout" in error


def test_garbled_line(tmp_path, capsys):
    wrdata.write(tmp_path / "settle.dat", steps(0.2e-6, 0.2e-6))
    path = tmp_path / "settle.dat"
    lines = path.read_text().splitlines()
    lines[50] = lines[50][:20]
    path.write_text("\n".join(lines) + "\n")
    assert settle.main(["--dir", str(tmp_path)]) == 1
    assert ":51: 2 columns" in capsys.readouterr().err


def test_missing_file(tmp_path, capsys):
    assert settle.main(["--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def staircase(levels, taus, ringing=None, spacing=5e-9, window=10e-6):
    """Input steps through levels (in x) every window, the output following 3 ua + 2 ua tanh(x) with one time
    constant a step; ringing gives each step an added damped cosine of that relative height and frequency."""
    time = np.arange(0, window * len(levels) + spacing / 2, spacing)
    corners = [0.0]
    values = [2e-6 * levels[0]]
    for number, level in enumerate(levels[1:], start=1):
        corners += [number * window, number * window + EDGE]
        values += [2e-6 * levels[number - 1], 2e-6 * level]
    isrc = np.interp(time, corners + [time[-1]], values + [values[-1]])
    iout = np.full_like(time, 3e-6 + 2e-6 * np.tanh(levels[0]))
    for number, level in enumerate(levels[1:], start=1):
        after = time >= number * window
        elapsed = time[after] - number * window
        initial = iout[after][0]
        final = 3e-6 + 2e-6 * np.tanh(level)
        iout[after] = final + (initial - final) * np.exp(-elapsed / taus[number - 1])
        if ringing is not None:
            height, frequency = ringing[number - 1]
            iout[after] += (final - initial) * height * np.sin(2 * np.pi * frequency * elapsed) * np.exp(-elapsed / 0.3e-6)
    return {"time": time, "isrc": isrc, "iout": iout}


def test_named_steps():
    levels = [-2.5, 1.0, 1.6, -1.0, -2.5]
    taus = [0.2e-6, 0.1e-6, 0.3e-6, 0.25e-6]
    figures = settle.analyse(staircase(levels, taus), names=["on", "over", "down", "low"])
    for name, tau, before, after in zip(["on", "over", "down", "low"], taus, levels, levels[1:]):
        initial, final = (3e-6 + 2e-6 * np.tanh(level) for level in (before, after))
        assert figures[f"settle_{name}_us"] == pytest.approx(expected_us(tau, initial, final), rel=2e-3)
        assert figures[f"overshoot_{name}_pct"] == 0
    assert figures["settle_us"] == pytest.approx(figures["settle_down_us"])


def test_overshoot_of_a_known_bump():
    # a sine of 0.1 of the step under a 0.3 us envelope on an exponential of 20 ns; its peak is found numerically
    figures = settle.analyse(staircase([-2.5, 1.0], [20e-9], ringing=[(0.1, 1e6)]), names=["on"])
    elapsed = np.arange(0, 10e-6, 1e-10)
    shape = -np.exp(-elapsed / 20e-9) + 0.1 * np.sin(2 * np.pi * 1e6 * elapsed) * np.exp(-elapsed / 0.3e-6)
    assert figures["overshoot_on_pct"] == pytest.approx(100 * shape.max(), rel=1e-3)


@pytest.mark.parametrize("heights", [(0.05, 0.12), (0.12, 0.05)])
def test_worst_overshoot_in_both_orders(heights):
    data = staircase([-2.5, 2.5, -2.5], [20e-9, 20e-9], ringing=[(heights[0], 1e6), (heights[1], 1e6)])
    figures = settle.analyse(data, names=["up", "down"])
    assert figures["overshoot_pct"] == max(figures["overshoot_up_pct"], figures["overshoot_down_pct"])
    larger = "up" if heights[0] > heights[1] else "down"
    assert figures["overshoot_pct"] == figures[f"overshoot_{larger}_pct"]
    assert figures["overshoot_pct"] > 1.5 * min(figures["overshoot_up_pct"], figures["overshoot_down_pct"])


def test_small_step_that_does_not_follow():
    data = staircase([-2.5, 1.0, 1.6], [0.2e-6, 0.2e-6])
    # the handover step of 0.32 ua is under ten of its 1% bands, so a dead output must still be caught
    later = data["time"] >= 20e-6
    data["iout"][later] = data["iout"][later][0]
    with pytest.raises(wrdata.DataError, match="does not follow the step at 2e-05"):
        settle.analyse(data, names=["on", "over"])


def test_fewer_names_than_steps():
    with pytest.raises(wrdata.DataError, match="expected 2 steps, found 3 edges"):
        settle.analyse(staircase([-2.5, 1.0, 1.6, 1.0], [0.2e-6] * 3), names=["on", "over"])


def test_repeated_step_name(tmp_path, capsys):
    wrdata.write(tmp_path / "settle.dat", staircase([-2.5, 1.0, 1.6], [0.2e-6] * 2))
    with pytest.raises(SystemExit):
        settle.main(["--dir", str(tmp_path), "--steps", "on", "on"])
    assert "must differ" in capsys.readouterr().err
