import json

import numpy as np
import pytest

from design import fit

FITTED = fit.fit()


def test_minimax_error():
    assert 100 * FITTED["max_error"] == pytest.approx(0.534, abs=0.002)
    x = np.linspace(-2.5, 2.5, 50001)
    assert np.abs(fit.approximation(x, FITTED) - np.tanh(x)).max() <= FITTED["max_error"] + 1e-9


def test_continuous_and_odd():
    assert fit.approximation(np.array([0.0]), FITTED)[0] == pytest.approx(0, abs=1e-12)
    for edge in (-1.2, 1.2):
        sides = fit.approximation(np.array([edge - 1e-9, edge + 1e-9]), FITTED)
        assert sides[0] == pytest.approx(sides[1], abs=1e-8)
    x = np.linspace(0.01, 2.5, 250)
    assert np.allclose(fit.approximation(-x, FITTED), -fit.approximation(x, FITTED))


def test_listed_pieces_evaluate_alone():
    segments = {-1.85: (-2.5, -1.2), -0.6: (-1.2, 0), 0.6: (0, 1.2), 1.85: (1.2, 2.5)}
    listed = fit.pieces(FITTED)
    assert [row["m"] for row in listed] == [-1.85, -0.6, 0.6, 1.85]
    for row in listed:
        x = np.linspace(*segments[row["m"]], 101)
        u = x - row["m"]
        direct = row["A"] * u ** 2 + row["B"] * u + row["C"]
        assert np.allclose(direct, np.tanh(x), atol=FITTED["max_error"] + 1e-9)


def test_shape_is_used():
    doubled = fit.fit(lambda u: 2 * u ** 2, lambda u: 2 * u ** 2)
    for name in ("inner", "outer"):
        assert doubled[name]["A"] == pytest.approx(FITTED[name]["A"] / 2, rel=1e-6)
        assert doubled[name]["B"] == pytest.approx(FITTED[name]["B"], rel=1e-6)
    assert doubled["max_error"] == pytest.approx(FITTED["max_error"], rel=1e-6)

    # a squarer that compresses at large |u| leaves a different fit, still continuous at the breakpoint
    soft = fit.fit(lambda u: u ** 2 - 0.05 * u ** 4, lambda u: u ** 2 - 0.05 * u ** 4)
    assert soft["inner"]["A"] != pytest.approx(FITTED["inner"]["A"], rel=1e-3)
    sides = fit.approximation(np.array([1.2 - 1e-9, 1.2 + 1e-9]), soft,
                              lambda u: u ** 2 - 0.05 * u ** 4, lambda u: u ** 2 - 0.05 * u ** 4)
    assert sides[0] == pytest.approx(sides[1], abs=1e-8)


def test_record(tmp_path, capsys):
    out = tmp_path / "fit.json"
    assert fit.main(["--out", str(out)]) == 0
    record = json.loads(out.read_text())
    assert record["max_error_pct"] == pytest.approx(100 * FITTED["max_error"])
    assert [row["piece"] for row in record["pieces"]] == ["outer_neg", "inner_neg", "inner_pos", "outer_pos"]
    assert "fit_error_pct = 0.53" in capsys.readouterr().out


HALVES = fit.fit(ranges=fit.HALVES, centres=fit.HALVES_CENTRES)


def test_overlapped_fit():
    assert 100 * FITTED["max_error"] == pytest.approx(0.534, abs=0.002)
    assert 100 * HALVES["max_error_in_ranges"] == pytest.approx(0.62, abs=0.01)
    assert 100 * HALVES["max_error"] == pytest.approx(0.62, abs=0.01)
    assert HALVES["max_error"] > FITTED["max_error"]

    # each piece holds the fit's error over its whole range, past the breakpoint too
    for name, bounds in fit.HALVES.items():
        x = np.linspace(*bounds, 2001)
        assert np.abs(fit.value(name, x, HALVES) - np.tanh(x)).max() <= HALVES["max_error"] + 1e-9
    assert fit.value("inner", np.array([0.0]), HALVES)[0] == pytest.approx(0, abs=1e-12)
    sides = fit.value("inner", 1.2, HALVES), fit.value("outer", 1.2, HALVES)
    assert sides[0] == pytest.approx(sides[1], abs=1e-9)


def test_handover_step():
    assert 100 * fit.handover_step(HALVES, 1.1, 1.5) == pytest.approx(0.709, abs=0.005)
    assert 100 * fit.handover_step(HALVES, 1.2, 1.5) == pytest.approx(0.33, abs=0.01)
    assert fit.handover_step(HALVES, 1.2, 1.2 + 1e-6) == pytest.approx(0, abs=1e-6)

    # a handover late in the overlap costs the inner piece's error beyond 1.2, early the outer's
    late = fit.approximation(np.array([1.45]), HALVES, handover=1.5)[0] - np.tanh(1.45)
    early = fit.approximation(np.array([1.15]), HALVES, handover=1.1)[0] - np.tanh(1.15)
    assert abs(late) <= HALVES["max_error"] + 1e-9
    assert abs(early) <= HALVES["max_error"] + 1e-9


def test_halves_record(tmp_path, capsys):
    out = tmp_path / "fit_halves.json"
    assert fit.main(["--ranges", "halves", "--out", str(out)]) == 0
    record = json.loads(out.read_text())
    assert record["ranges"] == {"inner": [0.0, 1.5], "outer": [1.1, 2.5]}
    assert [row["m"] for row in record["pieces"]] == [-1.8, -0.75, 0.75, 1.8]
    printed = capsys.readouterr().out
    assert "step_in_overlap_pct = 0.70" in printed
    assert "fit_error_pct = 0.62" in printed


def test_unknown_ranges():
    with pytest.raises(SystemExit):
        fit.main(["--ranges", "thirds"])
