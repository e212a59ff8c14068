import json

import numpy as np
import pytest

from measure import wrdata
from measure.wrdata import DataError
from model import fit

DESIGN = {
    "outer_neg": {"m": -1.85, "A": 0.0873, "B": 0.1157, "C": -0.9510},
    "inner_neg": {"m": -0.6, "A": 0.3132, "B": 0.6992, "C": -0.5323},
    "inner_pos": {"m": 0.6, "A": -0.3132, "B": 0.6992, "C": 0.5323},
    "outer_pos": {"m": 1.85, "A": -0.0873, "B": 0.1157, "C": 0.9510},
}
MASTER = 1.04e-6


def piece_data(coefficients, master=MASTER):
    """A piece sweep in amperes whose pieces follow the given coefficients at a master of 1 ua."""
    scale = master / fit.NOMINAL_MASTER
    isrc = np.concatenate([np.full(5, -5e-6), np.linspace(-5e-6, 5e-6, 501)])
    x = isrc / fit.UNIT / scale
    data = {"time": np.arange(isrc.size) * 2e-6, "isrc": isrc}
    for name, column, _ in fit.PIECES:
        u = x - DESIGN[name]["m"]
        a, b, c = coefficients[name]
        data[column] = fit.UNIT * scale * (fit.STANDING + a * u * u + b * u + c)
    return data


def wanted(name):
    return tuple(DESIGN[name][key] for key in ("A", "B", "C"))


def test_known_coefficients_are_recovered():
    given = {name: tuple(1.05 * value for value in wanted(name)) for name in DESIGN}
    parameters, laws = fit.fit_pieces(piece_data(given), MASTER, DESIGN)
    for index, (name, _, _) in enumerate(fit.PIECES):
        found = (parameters[f"a{index}"], parameters[f"b{index}"], parameters[f"c{index}"])
        assert found == pytest.approx(given[name], rel=1e-6)
        assert parameters[f"centre{index}"] == DESIGN[name]["m"]
        assert laws[name] < 1e-9


def test_coefficients_are_taken_at_a_master_of_one_microampere():
    given = {name: wanted(name) for name in DESIGN}
    parameters, _ = fit.fit_pieces(piece_data(given, master=0.8e-6), 0.8e-6, DESIGN)
    assert parameters["a1"] == pytest.approx(DESIGN["inner_neg"]["A"], rel=1e-6)


def test_a_swapped_sign_is_caught():
    given = {name: wanted(name) for name in DESIGN}
    a, b, c = given["inner_pos"]
    given["inner_pos"] = (-a, b, c)
    with pytest.raises(fit.FitError, match="A of inner_pos.*opposite sign"):
        fit.fit_pieces(piece_data(given), MASTER, DESIGN)


def test_a_factor_of_two_is_caught():
    given = {name: wanted(name) for name in DESIGN}
    a, b, c = given["outer_neg"]
    given["outer_neg"] = (a, 2 * b, c)
    with pytest.raises(fit.FitError, match="B of outer_neg.*2.00 times"):
        fit.fit_pieces(piece_data(given), MASTER, DESIGN)


def test_a_wrong_master_is_caught_as_a_factor():
    given = {name: wanted(name) for name in DESIGN}
    with pytest.raises(fit.FitError):
        fit.fit_pieces(piece_data(given), MASTER / 2, DESIGN)


def test_a_piece_that_is_not_quadratic_fails():
    given = {name: wanted(name) for name in DESIGN}
    data = piece_data(given)
    data["ip2"] = data["ip2"] + 0.05 * fit.UNIT * np.sin(data["isrc"] / 0.3e-6)
    with pytest.raises(fit.FitError, match="inner_pos departs from a quadratic"):
        fit.fit_pieces(data, MASTER, DESIGN)


def test_a_missing_column_fails():
    data = piece_data({name: wanted(name) for name in DESIGN})
    del data["ip3"]
    with pytest.raises(DataError, match="no column ip3"):
        fit.fit_pieces(data, MASTER, DESIGN)


def test_a_sweep_short_of_a_segment_fails():
    data = piece_data({name: wanted(name) for name in DESIGN})
    keep = data["isrc"] < 1e-6
    with pytest.raises(DataError, match="outer_pos"):
        fit.fit_pieces({key: value[keep] for key, value in data.items()}, MASTER, DESIGN)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        wrdata.read(tmp_path / "piece.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("isrc ip0 ip1\n1e-6 2e-6\n")
    with pytest.raises(DataError, match="columns"):
        wrdata.read(garbled)
    with pytest.raises(DataError, match="no such file"):
        fit.printed_figures(tmp_path / "comparator.log")
    with pytest.raises(DataError, match="no such file"):
        fit.design_pieces(tmp_path / "fit.json")
    broken = tmp_path / "fit.json"
    broken.write_text(json.dumps({"pieces": [{"piece": "outer_neg"}]}))
    with pytest.raises(DataError, match="not a fit record"):
        fit.design_pieces(broken)


def trim_data(fixed, weights):
    codes = np.arange(32)
    master = np.array([fixed + sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)
                       for code in codes])
    return {"trim_code": codes.astype(float), "master": master, "asks_more": (master < 1e-6).astype(float)}


def test_trim_weights_are_recovered():
    weights = [16e-9, 32.5e-9, 63e-9, 128e-9, 255e-9]
    parameters, masters, residual = fit.fit_trim(trim_data(0.745e-6, weights))
    assert parameters["master_fixed"] == pytest.approx(0.745e-6, rel=1e-9)
    for bit, weight in enumerate(weights):
        assert parameters[f"master_bit{bit}"] == pytest.approx(weight, rel=1e-9)
    assert fit.master_at(parameters, 16) == pytest.approx(masters[16], rel=1e-9)
    assert residual < 1e-9


def test_a_trim_bit_that_takes_current_away_is_caught():
    with pytest.raises(fit.FitError, match="takes current away"):
        fit.fit_trim(trim_data(0.745e-6, [16e-9, 32e-9, -64e-9, 128e-9, 256e-9]))


def test_a_trim_table_with_a_missing_code_fails():
    data = trim_data(0.745e-6, [16e-9, 32e-9, 64e-9, 128e-9, 256e-9])
    with pytest.raises(DataError, match="codes"):
        fit.fit_trim({key: value[:-1] for key, value in data.items()})


COMPARATOR_LOG = """cmp_lo_switch_x = -1.2026
cmp_lo_width_x = 0.0114
cmp_mid_switch_x = -1.0165e-03
cmp_mid_width_x = 0.0121
cmp_hi_switch_x = 1.1950
cmp_hi_width_x = 0.0130
missing_measurements = 0
"""


def test_comparators_are_read_from_the_log(tmp_path):
    log = tmp_path / "comparator.log"
    log.write_text("Doing analysis at TEMP = 27\n" + COMPARATOR_LOG)
    parameters = fit.fit_comparators(fit.printed_figures(log), [-1.2, 0.0, 1.2])
    assert parameters == pytest.approx({"break_low": -1.2026, "width_low": 0.0114, "break_mid": -1.0165e-3,
                                        "width_mid": 0.0121, "break_high": 1.195, "width_high": 0.013})


def test_a_swapped_comparator_is_caught(tmp_path):
    log = tmp_path / "comparator.log"
    log.write_text(COMPARATOR_LOG.replace("cmp_hi_switch_x = 1.1950", "cmp_hi_switch_x = -1.1950"))
    with pytest.raises(fit.FitError, match="comparator hi switches"):
        fit.fit_comparators(fit.printed_figures(log), [-1.2, 0.0, 1.2])


def test_a_missed_measurement_fails(tmp_path):
    log = tmp_path / "comparator.log"
    log.write_text(COMPARATOR_LOG.replace("missing_measurements = 0", "missing_measurements = 2"))
    with pytest.raises(fit.FitError, match="missed a measurement"):
        fit.fit_comparators(fit.printed_figures(log), [-1.2, 0.0, 1.2])
    log.write_text(COMPARATOR_LOG.replace("cmp_mid_width_x = 0.0121\n", ""))
    with pytest.raises(DataError, match="cmp_mid_width_x was not printed"):
        fit.fit_comparators(fit.printed_figures(log), [-1.2, 0.0, 1.2])


def test_gain_and_trip_point_are_bounded():
    assert fit.fit_gain({"mirror_gain": 1.0015, "cmp_ratio": 3.97}) == {"mirror_gain": 1.0015, "cmp_ratio": 3.97}
    with pytest.raises(fit.FitError, match="mirror gain"):
        fit.fit_gain({"mirror_gain": 2.0, "cmp_ratio": 3.97})
    with pytest.raises(fit.FitError, match="trips"):
        fit.fit_gain({"mirror_gain": 1.0, "cmp_ratio": 8.0})


def test_model_card_lists_every_parameter():
    card = fit.model_card({"a0": 0.0873, "break_mid": -1e-3})
    assert card.splitlines() == [".model tanhmodel copixeltanh", "+ a0=0.0873", "+ break_mid=-0.001"]
