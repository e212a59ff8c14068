import json

import numpy as np
import pytest

from design import size

BIAS = 0.4e-6
IX = np.linspace(-0.5e-6, 0.5e-6, 21)


def test_quad_weak_inversion():
    # id = i0 exp(vgs / (n ut)) gives i3 i4 = ib^2
    vgs = np.linspace(0, 1, 1001)
    curve = size.Curve(vgs, 1e-15 * np.exp(vgs / (1.4 * 0.02585)))
    exact = np.sqrt(IX ** 2 + 4 * BIAS ** 2) - 2 * BIAS
    assert size.quad(curve, BIAS, IX) == pytest.approx(exact, rel=1e-6, abs=1e-15)


def square_law():
    vgs = np.linspace(0.4001, 1.2, 8000)
    return size.Curve(vgs, 1e-5 * (vgs - 0.4) ** 2)


def test_quad_square_law():
    curve = square_law()
    assert size.quad(curve, BIAS, IX) == pytest.approx(IX ** 2 / (8 * BIAS), rel=1e-4, abs=1e-13)

    k, residual = size.coefficient(curve, size.SEGMENTS["inner"], 0.6, BIAS)
    assert k == pytest.approx(0.2e-6, rel=1e-4)
    assert residual < 1e-4 * k


def test_exact_counts_known_piece():
    # square law: k = gain^2 / (8 ib), and a k = 2 uA |A| gives ib = a gain^2 / (16 uA |A|)
    a = 1.5
    right = {"piece": "inner_pos", "m": 0.6, "A": -0.25, "B": 0.5, "C": 0.5}
    counts = size.exact(right, a, square_law())
    assert counts["ib"] * size.UNIT == pytest.approx(-a * size.GAIN ** 2 / (8 * 2e-6 * 0.25), rel=1e-3)
    assert counts["b"] == pytest.approx(30)
    assert counts["centring"] == pytest.approx(-72)

    # 3 uA + 1 uA less the b term's 0.5 (6 uA + 1.2 uA) = 0.4 uA sunk
    assert counts["c"] == pytest.approx(10)

    left = {"piece": "inner_neg", "m": -0.6, "A": 0.25, "B": 0.5, "C": -0.5}
    counts = size.exact(left, a, square_law())
    # 3 uA - 1 uA less 0.5 (6 uA - 1.2 uA) = -0.4 uA, sourced
    assert counts["c"] == pytest.approx(-10)
    assert counts["centring"] == pytest.approx(-48)

    # twice the copies want twice the bias
    doubled = size.exact(right, 2 * a, square_law())
    assert doubled["ib"] == pytest.approx(2 * size.exact(right, a, square_law())["ib"], rel=1e-3)


def test_netlist_counts(tmp_path):
    cell = tmp_path / "piece.spice"
    cell.write_text("\n".join([
        "xic1 nc gin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=24 mult=24 $ 0.4 of the input",
        "xce1 nce vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=72 mult=72 $ centring",
        "xib1 nib vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 m=5 mult=5 $ ib",
        "xa3 na3 s vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 m=6 mult=6 $ i3 copy",
        "xbc1 nb gin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1.05 m=42 mult=42 $ b term",
        "xk1 nk vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=19 mult=19 $ c term",
    ]) + "\n")
    found = size.netlist(cell)
    assert found == pytest.approx({"copy": 24, "centring": -72, "ib": -4, "a": 1.5, "b": 40, "c": 19})

    cell.write_text(cell.read_text().replace("xbc1", "xother"))
    with pytest.raises(size.SizingError, match="no device for b"):
        size.netlist(cell)


def test_missing_fit(tmp_path, capsys):
    out = tmp_path / "size.json"
    assert size.main(["--fit", str(tmp_path / "fit.json"), "--out", str(out)]) != 0
    assert "no fit" in capsys.readouterr().err
    assert not out.exists()


def test_missing_table(tmp_path, capsys):
    fitted = tmp_path / "fit.json"
    fitted.write_text(json.dumps({"pieces": []}))
    out = tmp_path / "size.json"
    assert size.main(["--fit", str(fitted), "--gmid", str(tmp_path), "--out", str(out)]) != 0
    assert "no table" in capsys.readouterr().err
    assert not out.exists()
