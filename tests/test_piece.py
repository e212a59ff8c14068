import json

import numpy as np
import pytest

from measure import piece, wrdata

FITTED = {
    "outer_neg": (-1.85, 0.0873, 0.1157, -0.9510),
    "inner_neg": (-0.6, 0.3132, 0.6992, -0.5323),
    "inner_pos": (0.6, -0.3132, 0.6992, 0.5323),
    "outer_pos": (1.85, -0.0873, 0.1157, 0.9510),
}


def sweep(fitted=FITTED, change=None):
    x = np.linspace(-2.5, 2.5, 501)
    columns = {"isrc": x * piece.UNIT}
    for name, column, _ in piece.PIECES:
        centre, a, b, c = fitted[name]
        if change and change[0] == name:
            a, b, c = change[1](a, b, c)
        u = x - centre
        columns[column] = piece.STANDING + piece.UNIT * (a * u * u + b * u + c)
    return columns


def write_fit(path, fitted=FITTED):
    rows = [{"piece": name, "m": m, "A": a, "B": b, "C": c} for name, (m, a, b, c) in fitted.items()]
    path.write_text(json.dumps({"pieces": rows}))


def run(tmp_path, capsys, columns):
    wrdata.write(tmp_path / "piece.dat", columns)
    write_fit(tmp_path / "fit.json")
    code = piece.main(["--dir", str(tmp_path), "--fit", str(tmp_path / "fit.json")])
    output = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in output.out.splitlines())}
    return code, figures, output.err


def test_exact_pieces_read_back(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, sweep())
    assert code == 0
    assert figures["inner_neg_a"] == pytest.approx(0.3132, abs=1e-4)
    assert figures["outer_pos_b"] == pytest.approx(0.1157, abs=1e-4)
    assert figures["inner_pos_c"] == pytest.approx(0.5323, abs=1e-4)
    assert figures["err_max_pct"] < 1e-3


def test_doubled_square_term_is_caught(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, sweep(change=("inner_pos", lambda a, b, c: (2 * a, b, c))))
    assert code == 0
    assert figures["inner_pos_a"] == pytest.approx(-0.6264, abs=1e-3)
    # the error is largest at the far end of the segment, u = 0.6
    assert figures["inner_pos_err_pct"] == pytest.approx(100 * 0.3132 * 0.36, rel=1e-3)
    assert figures["err_max_pct"] == figures["inner_pos_err_pct"]
    assert figures["inner_neg_err_pct"] < 1e-3


def test_swapped_sign_of_the_slope_is_caught(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, sweep(change=("outer_neg", lambda a, b, c: (a, -b, c))))
    assert code == 0
    assert figures["outer_neg_b"] == pytest.approx(-0.1157, abs=1e-4)
    assert figures["outer_neg_err_pct"] == pytest.approx(100 * 2 * 0.1157 * 0.65, rel=2e-2)


@pytest.mark.parametrize("left, right", [(0.01, 0.03), (0.03, 0.01)])
def test_step_at_a_breakpoint(tmp_path, capsys, left, right):
    shifted = dict(FITTED)
    m, a, b, c = FITTED["inner_neg"]
    shifted["inner_neg"] = (m, a, b, c + left)
    m, a, b, c = FITTED["inner_pos"]
    shifted["inner_pos"] = (m, a, b, c + right)
    code, figures, _ = run(tmp_path, capsys, sweep(shifted))
    assert code == 0
    assert figures["step_mid_pct"] == pytest.approx(100 * abs(right - left), abs=0.02)
    assert figures["step_lo_pct"] == pytest.approx(100 * left, abs=0.02)
    assert figures["step_hi_pct"] == pytest.approx(100 * right, abs=0.02)


def test_missing_column_fails(tmp_path, capsys):
    columns = sweep()
    del columns["ip2"]
    code, _, error = run(tmp_path, capsys, columns)
    assert code == 1
    assert "no column ip2" in error


def test_garbled_fit_fails(tmp_path, capsys):
    wrdata.write(tmp_path / "piece.dat", sweep())
    (tmp_path / "fit.json").write_text("{\"pieces\": [{\"piece\": \"inner_neg\"}]}")
    code = piece.main(["--dir", str(tmp_path), "--fit", str(tmp_path / "fit.json")])
    assert code == 1
    assert "not a fit record" in capsys.readouterr().err


def test_short_sweep_fails(tmp_path, capsys):
    columns = {name: values[:200] for name, values in sweep().items()}
    code, _, error = run(tmp_path, capsys, columns)
    assert code == 1


def test_hold_before_the_ramp_is_skipped(tmp_path, capsys):
    columns = {name: np.concatenate((np.full(5, values[0]), values)) for name, values in sweep().items()}
    code, figures, _ = run(tmp_path, capsys, columns)
    assert code == 0
    assert figures["err_max_pct"] < 1e-3


def test_input_that_falls_back_fails(tmp_path, capsys):
    columns = sweep()
    columns["isrc"] = columns["isrc"].copy()
    columns["isrc"][300] = columns["isrc"][100]
    code, _, error = run(tmp_path, capsys, columns)
    assert code == 1
    assert "does not rise through" in error
