import math
from pathlib import Path

import pytest

from measure import startup
from measure.wrdata import DataError

CASES = Path(__file__).parent / "cases" / "startup"

# exponential recovery after the ramp: |a| exp(-t / tau) = 1%
FAST_1US = 1.0 * math.log(50)
SLOW_2US = 2.0 * math.log(30)


def test_slow_ramp_worst():
    figures = startup.measure(CASES / "slow_worst")
    assert figures["startup_fast_us"] == pytest.approx(FAST_1US, rel=2e-3)
    assert figures["startup_slow_us"] == pytest.approx(SLOW_2US, rel=2e-3)
    assert figures["startup_us"] == pytest.approx(SLOW_2US, rel=2e-3)


def test_fast_ramp_worst():
    figures = startup.measure(CASES / "fast_worst")
    assert figures["startup_fast_us"] == pytest.approx(SLOW_2US, rel=2e-3)
    assert figures["startup_slow_us"] == pytest.approx(FAST_1US, rel=2e-3)
    assert figures["startup_us"] == pytest.approx(SLOW_2US, rel=2e-3)


def test_currents_at_ramp_end_and_final():
    figures = startup.measure(CASES / "slow_worst")
    assert figures["iraw_fast_ramp_end_ua"] == pytest.approx(1.5, rel=1e-3)
    assert figures["iraw_slow_ramp_end_ua"] == pytest.approx(0.7, rel=1e-3)
    assert figures["iraw_fast_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["iraw_slow_ua"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("case", ["unsettled", "garbled", "missing"])
def test_bad_input_fails(case):
    with pytest.raises(DataError):
        startup.measure(CASES / case)


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_main_exits_nonzero(case, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
    assert startup.main([]) != 0
    assert "startup_us" not in capsys.readouterr().out


def test_main_prints_figure(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "slow_worst"))
    assert startup.main([]) == 0
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("startup_us ="))
    assert float(line.split("=")[1]) == pytest.approx(SLOW_2US, rel=2e-3)


def test_main_without_directory(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main([]) != 0


def write_ramp(path, column, ramp_end, tau, final=1e-6, ramp=1e-6, stop=40e-6, points=4001):
    """A record whose supply ramps to 1.8 V and whose current recovers from ramp_end with time constant tau."""
    time = [stop * index / (points - 1) for index in range(points)]
    lines = [f" time supply {column}"]
    for moment in time:
        supply = 1.8 * min(moment / ramp, 1.0)
        current = final * supply / 1.8 if moment < ramp else final + (ramp_end - final) * math.exp(-(moment - ramp) / tau)
        lines.append(f" {moment:.12e} {supply:.12e} {current:.12e}")
    path.write_text("\n".join(lines) + "\n")


def test_named_current(tmp_path, monkeypatch, capsys):
    # the master current of the whole circuit comes in a column of its own, and its figures carry that name
    write_ramp(tmp_path / "startup_fast.txt", "imaster", 0.5e-6, 2e-6)
    write_ramp(tmp_path / "startup_slow.txt", "imaster", 0.9e-6, 1e-6, ramp=20e-6, stop=80e-6)
    figures = startup.measure(tmp_path, "imaster")
    assert figures["startup_fast_us"] == pytest.approx(2.0 * math.log(50), rel=5e-3)
    assert figures["startup_slow_us"] == pytest.approx(1.0 * math.log(10), rel=5e-3)
    assert figures["imaster_fast_ramp_end_ua"] == pytest.approx(0.5, rel=1e-3)
    assert figures["imaster_slow_ua"] == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(DataError):
        startup.measure(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main(["--current", "imaster"]) == 0
    assert "imaster_fast_ua = 1" in capsys.readouterr().out
