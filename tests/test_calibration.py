import numpy as np
import pytest

from measure import calibration, wrdata

VDD = 1.8
EDGE = 20e-9
RELEASE = 50.3e-6
DONE = 56.7e-6
START = 76e-6
STEP = 2e-6
SEARCH = "100101"
SWEEP = "1" * 21 + "0" * 11
SEARCH_CODES = [(2e-6, 16), (51.1e-6, 24), (52.1e-6, 20), (53.1e-6, 18), (54.1e-6, 19), (55.1e-6, 18)]


def logic(time, changes):
    """Levels that switch at the given moments with 20 ns edges, low at first."""
    moments, levels = [0.0], [0]
    for moment, level in changes:
        moments += [moment, moment + EDGE]
        levels += [levels[-1], level]
    return VDD * np.interp(time, moments, levels)


def record(sweep=SWEEP, pins=range(32), stop=142e-6):
    """A search that ends at code 18 after 6 clocks, then a sweep that holds pins[k] from START + k STEP."""
    time = np.arange(0, stop + 5e-9, 10e-9)
    edges = [2e-6, 3e-6, *(1e-6 * np.arange(50, 70))]
    codes = SEARCH_CODES + [(START + k * STEP, code) for k, code in enumerate(pins)]
    decisions = [(50.4e-6 + 1e-6 * k, int(level)) for k, level in enumerate(SEARCH)]
    decisions += [(START + k * STEP, int(level)) for k, level in enumerate(sweep)]
    data = {
        "time": time,
        "clk": logic(time, [change for edge in edges for change in ((edge, 1), (edge + 0.5e-6, 0))]),
        "rst_n": logic(time, [(RELEASE, 1)]),
        "done": logic(time, [(DONE, 1)]),
        "cmp": logic(time, decisions),
    }
    for bit, name in zip(range(4, -1, -1), calibration.BITS):
        data[name] = logic(time, [(moment, (code >> bit) & 1) for moment, code in codes])
    return data


def run(tmp_path, capsys, data, *options):
    wrdata.write(tmp_path / "calibration.dat", data)
    code = calibration.main(["--dir", str(tmp_path), "--sweep-start", str(START), "--sweep-step", str(STEP),
                             *options])
    output = capsys.readouterr()
    lines = dict(line.split(" = " if " = " in line else ": ") for line in output.out.splitlines())
    return code, lines, output.err


def test_known_search_and_sweep(tmp_path, capsys):
    # falling clock edges would count 7, and the two clocks under reset would make 8
    code, lines, _ = run(tmp_path, capsys, record(), "--vdd", str(VDD))
    assert code == 0
    assert lines["cycles"] == "6"
    assert lines["search_code"] == "18"
    assert lines["sweep_code"] == "20"
    assert lines["code_error"] == "2"
    assert lines["sweep_monotonic"] == "1"
    assert lines["search decisions, cmp at each clock edge"] == SEARCH
    assert lines["sweep decisions, cmp at codes 0 to 31"] == SWEEP


@pytest.mark.parametrize("sweep, found, monotonic", [
    ("1" * 9 + "0" * 23, 8, True),
    ("1" * 21 + "0" + "111" + "0" * 7, 20, False),
    ("0" * 32, 0, True),
    ("1" * 32, 31, True),
])
def test_sweep_code(sweep, found, monotonic):
    result = calibration.sweep(record(sweep), VDD, START, STEP, "calibration.dat")
    assert result == (found, [int(level) for level in sweep], monotonic)


def never_released(data):
    data["rst_n"] = np.zeros_like(data["time"])
    return data


def done_under_reset(data):
    data["done"] = logic(data["time"], [(10e-6, 1)])
    return data


def without_cmp(data):
    del data["cmp"]
    return data


@pytest.mark.parametrize("data, message", [
    (never_released(record()), "rst_n never rises"),
    (done_under_reset(record()), "done never rises after reset release"),
    (without_cmp(record()), "no column cmp"),
    (record(stop=130e-6), "the data end before the sweep of 32 codes does"),
    (record(pins=[*range(5), 7, *range(6, 32)]), "code 7 on the pins where the sweep applies 5"),
])
def test_unusable_record(data, message):
    with pytest.raises(wrdata.DataError, match=message):
        calibration.search(data, VDD, "calibration.dat")
        calibration.sweep(data, VDD, START, STEP, "calibration.dat")


def test_environment_supply(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code, lines, _ = run(tmp_path, capsys, record())
    assert code == 0
    assert lines["search_code"] == "18"

    monkeypatch.delenv("SIGNOFF_VDD")
    code, lines, error = run(tmp_path, capsys, record())
    assert code == 1
    assert lines == {}
    assert "the supply voltage is not known" in error


def test_missing_file(tmp_path, capsys):
    assert calibration.main(["--dir", str(tmp_path), "--vdd", str(VDD), "--sweep-start", str(START),
                             "--sweep-step", str(STEP)]) == 1
    assert "no such file" in capsys.readouterr().err
