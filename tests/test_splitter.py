import numpy as np
import pytest

from measure import splitter, wrdata

EDGES = (10e-6, 15e-6, 25e-6, 35e-6, 40e-6, 50e-6, 60e-6, 70e-6)
STOP = 80e-6
EDGE = 20e-9


def waveform(taus, spacing=5e-9):
    """The bench's input and two half lines that settle exponentially after each edge; taus gives the time
    constant of the half that each measured edge turns on or moves."""
    levels = [2.5e-6] + [level for level, _ in splitter.SCHEDULE]
    time = np.arange(0, STOP + spacing / 2, spacing)
    corners_t, corners_i = [0.0], [levels[0]]
    for edge, level in zip(EDGES, levels[1:]):
        corners_t += [edge, edge + EDGE]
        corners_i += [corners_i[-1], level]
    corners_t.append(STOP)
    corners_i.append(corners_i[-1])
    isrc = np.interp(time, corners_t, corners_i)

    halves = {"iplus": np.zeros_like(time), "iminus": np.zeros_like(time)}
    targets = {"iplus": 0.4 * max(levels[0], 0), "iminus": 0.4 * max(-levels[0], 0)}
    values = dict(targets)
    starts = [0.0] + list(EDGES)
    for number, start in enumerate(starts):
        stop = starts[number + 1] if number + 1 < len(starts) else STOP + spacing
        inside = (time >= start) & (time < stop)
        level = levels[number]
        for name, sign in (("iplus", 1), ("iminus", -1)):
            target = 0.4 * max(sign * level, 0)
            tau = taus.get((number, name), 0.05e-6)
            halves[name][inside] = target + (values[name] - target) * np.exp(-(time[inside] - start) / tau)
            values[name] = halves[name][inside][-1]
    return {"time": time, "isrc": isrc, **halves}


def expected_us(tau, initial, final):
    return 1e6 * tau * np.log(abs(initial - final) / (0.01 * abs(final)))


def run(tmp_path, capsys, data):
    wrdata.write(tmp_path / "splitter.dat", data)
    code = splitter.main(["--dir", str(tmp_path)])
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, output.err


def test_known_settling(tmp_path, capsys):
    taus = {(2, "iplus"): 0.3e-6, (5, "iminus"): 0.2e-6, (7, "iplus"): 0.25e-6, (8, "iminus"): 0.15e-6}
    code, figures, _ = run(tmp_path, capsys, waveform(taus))
    assert code == 0
    assert figures["recover_plus_us"] == pytest.approx(expected_us(0.3e-6, 3e-6, 1e-6), abs=0.02)
    assert figures["recover_minus_us"] == pytest.approx(expected_us(0.2e-6, 3e-6, 1e-6), abs=0.02)
    assert figures["step_up_us"] == pytest.approx(expected_us(0.25e-6, 0, 2e-6), abs=0.02)
    assert figures["step_down_us"] == pytest.approx(expected_us(0.15e-6, 0, 2e-6), abs=0.02)


@pytest.mark.parametrize("slow", ["iplus", "iminus"])
def test_worst_in_both_orders(tmp_path, capsys, slow):
    taus = {(2, "iplus"): 0.1e-6, (5, "iminus"): 0.1e-6, (7, "iplus"): 0.1e-6, (8, "iminus"): 0.1e-6}
    taus[(7, "iplus") if slow == "iplus" else (8, "iminus")] = 0.4e-6
    code, figures, _ = run(tmp_path, capsys, waveform(taus))
    assert code == 0
    assert figures["recover_us"] == pytest.approx(expected_us(0.4e-6, 0, 2e-6), abs=0.02)
    assert figures["recover_us"] == max(figures[name] for name in
                                        ("recover_plus_us", "recover_minus_us", "step_up_us", "step_down_us"))


def test_missing_file(tmp_path, capsys):
    assert splitter.main(["--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_file(tmp_path, capsys):
    (tmp_path / "splitter.dat").write_text("time isrc iplus iminus\n0 1e-6 x 0\n")
    assert splitter.main(["--dir", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_edge(tmp_path, capsys):
    data = waveform({})
    keep = data["time"] < 65e-6
    code, _, error = run(tmp_path, capsys, {name: values[keep] for name, values in data.items()})
    assert code == 1
    assert "edges" in error


def test_half_that_does_not_follow(tmp_path, capsys):
    data = waveform({})
    data["iplus"] = np.full_like(data["time"], 1e-6)
    code, _, error = run(tmp_path, capsys, data)
    assert code == 1
    assert "does not follow" in error


def test_unsettled_half(tmp_path, capsys):
    code, _, error = run(tmp_path, capsys, waveform({(8, "iminus"): 20e-6}))
    assert code == 1
    assert "not settled" in error
