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


def test_quad_square_law():
    vgs = np.linspace(0.4001, 1.2, 8000)
    curve = size.Curve(vgs, 1e-5 * (vgs - 0.4) ** 2)
    assert size.quad(curve, BIAS, IX) == pytest.approx(IX ** 2 / (8 * BIAS), rel=1e-4, abs=1e-13)

    k, residual = size.coefficient(curve, size.SEGMENTS["inner"], 0.6)
    assert k == pytest.approx(0.2e-6, rel=1e-4)
    assert residual < 1e-4 * k


def test_counts_known_piece():
    k = 0.2e-6
    right = {"piece": "inner_pos", "m": 0.6, "A": -0.25, "B": 0.5, "C": 0.5}
    exact, used, signs = size.counts(right, k)
    assert exact["a"] == pytest.approx(20) and signs["a"] == -1
    assert used["b"] == 30 and signs["b"] == 1
    assert exact["centring"] == pytest.approx(72)

    # 3 uA + 1 uA, less 3.6 uA of the b term, plus 0.2 uA that the a term sources
    assert exact["c"] == pytest.approx(15) and signs["c"] == 1

    left = {"piece": "inner_neg", "m": -0.6, "A": 0.25, "B": 0.5, "C": -0.5}
    exact, used, signs = size.counts(left, k)
    assert used["a"] == 20 and signs["a"] == 1
    assert exact["c"] == pytest.approx(15) and signs["c"] == -1


def test_netlist_counts(tmp_path):
    cell = tmp_path / "piece.spice"
    cell.write_text("\n".join([
        "xic1 nc gin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=24 mult=24 $ 0.4 of the input",
        "xce1 nce vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=72 mult=72 $ centring",
        "xsqo nsqo sq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=20 mult=20 $ a term, 20/8 of the square",
        "xbc1 nb gin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=42 mult=42 $ b term, 42/60 of the input",
        "xk1 nk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=19 mult=19 $ c term, 0.76 ua sourced",
        "xh1 nh1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 $ half a unit: 2 static units in series",
        "xh2 nh2 vbp nh1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 $ see xh1",
    ]) + "\n")
    assert size.netlist(cell) == {"copy": 24, "centring": -72, "a": -20, "b": 42, "c": -19.5}

    cell.write_text(cell.read_text().replace("b term", "mirror"))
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
