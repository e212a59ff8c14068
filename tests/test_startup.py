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
    assert startup.main() != 0
    assert "startup_us" not in capsys.readouterr().out


def test_main_prints_figure(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "slow_worst"))
    assert startup.main() == 0
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("startup_us ="))
    assert float(line.split("=")[1]) == pytest.approx(SLOW_2US, rel=2e-3)


def test_main_without_directory(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main() != 0
