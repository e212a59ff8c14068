import numpy as np
import pytest

from measure import supply, wrdata

VDD = 1.8
HALF = 1.95e-3
STARTS = {"high": 120e-6, "low": 4220e-6}
THRESHOLDS = {"qlo": -1.2, "qmid": 0.0, "qhi": 1.2}
HYSTERESIS = 0.02


def ramps(spacing=1e-6):
    """Input in units of 2 uA: -2.5 -> +2.5 -> -2.5 inside each window of the supply bench."""
    time = np.arange(0, 8300e-6, spacing)
    x = np.full_like(time, -2.5)
    up = np.zeros_like(time, dtype=bool)
    for start in STARTS.values():
        x = np.maximum(x, np.interp(time, [start, start + HALF, start + 2 * HALF], [-2.5, 2.5, -2.5]))
        up |= (time >= start) & (time <= start + HALF)
    return time, x, up


def columns(time, x, up, error):
    data = {
        "time": time,
        "isrc": 2e-6 * x,
        "iout": 3e-6 + 2e-6 * np.tanh(x) + 2e-6 * error,
    }
    for name, threshold in THRESHOLDS.items():
        level = np.where(up, threshold + HYSTERESIS, threshold - HYSTERESIS)
        data[name] = VDD * np.clip((x - level) / 0.01 + 0.5, 0, 1)
    data["idd"] = np.full_like(time, 30e-6)
    return data


def bump(x, centre, height):
    return height * np.exp(-((x - centre) / 0.05) ** 2)


def errors(high, low):
    """Error of the given height on the way up at the high supply, and of the opposite sign on the way down
    at the low supply."""
    time, x, up = ramps()
    first = time < STARTS["low"]
    error = np.where(first & up, bump(x, -1.6, high), 0.0)
    error += np.where(~first & ~up, bump(x, 0.9, -low), 0.0)
    return columns(time, x, up, error)


def run(tmp_path, capsys, data, *options):
    wrdata.write(tmp_path / "supply.dat", data)
    code = supply.main(["--dir", str(tmp_path), *options])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, output.err


@pytest.mark.parametrize("high, low", [(0.012, 0.005), (0.005, 0.012)])
def test_worst_supply(high, low):
    figures = supply.analyse(errors(high, low), VDD)
    assert figures["err_high_pct"] == pytest.approx(100 * high, rel=1e-3)
    assert figures["err_low_pct"] == pytest.approx(100 * low, rel=1e-3)
    assert figures["err_max_pct"] == pytest.approx(1.2, rel=1e-3)


def test_main_prints_figures(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, errors(0.004, 0.009), "--vdd", str(VDD))
    assert code == 0
    assert figures == pytest.approx({"err_high_pct": 0.4, "err_low_pct": 0.9, "err_max_pct": 0.9}, rel=1e-3)


def test_environment_supply(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code, figures, _ = run(tmp_path, capsys, errors(0.004, 0.009))
    assert code == 0
    assert figures["err_max_pct"] == pytest.approx(0.9, rel=1e-3)

    monkeypatch.delenv("SIGNOFF_VDD")
    code, figures, error = run(tmp_path, capsys, errors(0.004, 0.009))
    assert code == 1
    assert figures == {}
    assert "the supply voltage is not known" in error


def flat_low(data):
    second = data["time"] >= STARTS["low"]
    data["isrc"] = np.where(second, -5e-6, data["isrc"])
    return data


def without_idd(data):
    del data["idd"]
    return data


def ends_early(data):
    return {name: value[data["time"] < 4150e-6] for name, value in data.items()}


@pytest.mark.parametrize("change, message", [
    (flat_low, "the window holds no ramp up"),
    (without_idd, "no column idd"),
    (ends_early, "fewer than two samples between 0.004205 s and 0.0082 s"),
])
def test_unusable_data(change, message):
    with pytest.raises(wrdata.DataError, match=message):
        supply.analyse(change(errors(0.004, 0.009)), VDD)


def test_missing_file(tmp_path, capsys):
    assert supply.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "no such file" in capsys.readouterr().err
