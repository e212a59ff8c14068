import json

import numpy as np
import pytest

from measure import piece_halves, wrdata

FITTED = {
    "inner_pos": (0.75, -0.31911, 0.59929, 0.62896),
    "outer_pos": (1.8, -0.11464, 0.12406, 0.94973),
}
DEVICES = ("a4", "k1")


def polynomial(record, u):
    m, a, b, c = FITTED[record]
    return a * (u - m) ** 2 + b * (u - m) + c


def sweep(change=None, margins=None):
    """A hold at u = 0, then a ramp to 2.575, each piece exactly on its fitted polynomial."""
    u = np.concatenate((np.zeros(5), np.linspace(0, 2.575, 516)))
    columns = {"time": np.arange(u.size) * 2e-6, "ihalf": u * piece_halves.HALF_UNIT}
    for piece, record, _ in piece_halves.PIECES:
        value = polynomial(record, u)
        if change and change[0] == piece:
            value = change[1](u, value)
        columns[f"value_{piece}"] = value * piece_halves.UNIT
        columns[f"supply_{piece}"] = (4 + u) * 1e-6
        for device in DEVICES:
            level = (margins or {}).get((piece, device), 0.2)
            columns[f"margin_{piece}_{device}"] = np.full(u.size, level)
    return columns


def write_fit(path):
    rows = [{"piece": name, "m": m, "A": a, "B": b, "C": c} for name, (m, a, b, c) in FITTED.items()]
    path.write_text(json.dumps({"pieces": rows}))


def run(tmp_path, capsys, columns):
    wrdata.write(tmp_path / "piece_halves.dat", columns)
    write_fit(tmp_path / "fit.json")
    code = piece_halves.main(["--dir", str(tmp_path), "--fit", str(tmp_path / "fit.json")])
    output = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in output.out.splitlines())}
    return code, figures, output.err


def test_exact_pieces_read_back(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, sweep())
    assert code == 0
    assert figures["inner_a"] == pytest.approx(-0.31911, abs=1e-4)
    assert figures["inner_b"] == pytest.approx(0.59929, abs=1e-4)
    assert figures["outer_c"] == pytest.approx(0.94973, abs=1e-4)
    assert figures["inner_fit_err_pct"] < 1e-3
    assert figures["outer_fit_err_pct"] < 1e-3
    # the fit itself is 0.62% from tanh at the end of each range
    assert figures["inner_tanh_err_pct"] == pytest.approx(0.62, abs=0.01)
    assert figures["outer_tanh_err_pct"] == pytest.approx(0.62, abs=0.01)
    assert figures["inner_zero_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["outer_at_2p5_pct"] == pytest.approx(100 * polynomial("outer_pos", 2.5), abs=0.01)
    assert figures["handover_step_max_pct"] == pytest.approx(0.71, abs=0.01)
    assert figures["inner_supply_u1p3_ua"] == pytest.approx(5.3, abs=1e-3)


def test_doubled_square_term_is_caught(tmp_path, capsys):
    m, a, _, _ = FITTED["inner_pos"]
    code, figures, _ = run(tmp_path, capsys, sweep(("inner", lambda u, value: value + a * (u - m) ** 2)))
    assert code == 0
    assert figures["inner_a"] == pytest.approx(2 * a, abs=1e-3)
    # largest at either end of [0, 1.5], 0.75 from the centre
    assert figures["inner_fit_err_pct"] == pytest.approx(100 * -a * 0.75 ** 2, rel=1e-3)
    assert figures["outer_fit_err_pct"] < 1e-3


def test_offset_zero_is_read(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, sweep(("inner", lambda u, value: value + 0.004)))
    assert code == 0
    assert figures["inner_zero_pct"] == pytest.approx(0.4, abs=1e-3)
    assert figures["inner_fit_err_pct"] == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.01, 0.2), (0.2, 0.01)])
def test_least_margin_in_both_orders(tmp_path, capsys, first, second):
    margins = {("inner", "a4"): first, ("inner", "k1"): second}
    code, figures, _ = run(tmp_path, capsys, sweep(margins=margins))
    assert code == 0
    assert figures["inner_headroom_min_v"] == pytest.approx(min(first, second))
    assert figures["inner_headroom_misses"] == 1
    assert figures["headroom_inner_a4_v"] == pytest.approx(first)
    assert figures["outer_headroom_misses"] == 0


def test_margin_outside_the_range_is_not_counted(tmp_path, capsys):
    columns = sweep()
    u = columns["ihalf"] / piece_halves.HALF_UNIT
    columns["margin_outer_a4"] = np.where(u < 1.0, -0.3, 0.2)
    code, figures, _ = run(tmp_path, capsys, columns)
    assert code == 0
    assert figures["outer_headroom_min_v"] == pytest.approx(0.2)


@pytest.mark.parametrize("first, second", [(0.02, -0.03), (-0.03, 0.02)])
def test_worst_handover_step_in_both_orders(tmp_path, capsys, first, second):
    def bumped(u, value):
        return value + np.where(u < 1.3, first, second)
    code, figures, _ = run(tmp_path, capsys, sweep(("outer", bumped)))
    assert code == 0
    u = np.linspace(1.1, 1.5, 4001)
    exact = 100 * np.max(np.abs(bumped(u, polynomial("outer_pos", u)) - polynomial("inner_pos", u)))
    assert figures["handover_step_max_pct"] == pytest.approx(exact, abs=0.05)
    assert figures["handover_step_max_pct"] > 100 * max(abs(first), abs(second))


def test_missing_column_fails(tmp_path, capsys):
    columns = sweep()
    del columns["value_outer"]
    code, _, error = run(tmp_path, capsys, columns)
    assert code == 1
    assert "no column value_outer" in error


def test_short_ramp_fails(tmp_path, capsys):
    columns = {name: values[:300] for name, values in sweep().items()}
    code, _, error = run(tmp_path, capsys, columns)
    assert code == 1
    assert "does not cover" in error


def test_ramp_that_falls_back_fails(tmp_path, capsys):
    columns = sweep()
    columns["ihalf"] = columns["ihalf"].copy()
    columns["ihalf"][300] = columns["ihalf"][100]
    code, _, error = run(tmp_path, capsys, columns)
    assert code == 1
    assert "falls back" in error


def test_garbled_data_fails(tmp_path, capsys):
    (tmp_path / "piece_halves.dat").write_text("ihalf value_inner\n1e-7 nonsense\n")
    write_fit(tmp_path / "fit.json")
    code = piece_halves.main(["--dir", str(tmp_path), "--fit", str(tmp_path / "fit.json")])
    assert code == 1
    assert "not a number" in capsys.readouterr().err


def test_garbled_fit_fails(tmp_path, capsys):
    wrdata.write(tmp_path / "piece_halves.dat", sweep())
    (tmp_path / "fit.json").write_text("{\"pieces\": [{\"piece\": \"inner_pos\"}]}")
    code = piece_halves.main(["--dir", str(tmp_path), "--fit", str(tmp_path / "fit.json")])
    assert code == 1
    assert "not a fit record" in capsys.readouterr().err
