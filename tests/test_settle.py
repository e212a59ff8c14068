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
