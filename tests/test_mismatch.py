import math
from pathlib import Path

import pytest

from design import mismatch
from design import mismatch_segments as segments
from design.mismatch import Budget, Contribution, Device, Mirror

CASES = Path(__file__).parent / "cases" / "mismatch"
MODELS = CASES / "models_global.spice"

# gm/ID is 20 /V everywhere in the test table, and nfet_01v8_lvt has 5 mV um in the test models
PAIR = Device("nfet_01v8_lvt", 2, 1, 2)


def sigma(device, current=2e-6):
    return mismatch.sigma_device(device, current, "tt", tables=CASES, models=MODELS)


def test_constant_from_file():
    assert mismatch.constant("nfet_01v8_lvt", MODELS) == pytest.approx(5e-3)
    assert mismatch.constant("sky130_fd_pr__pfet_01v8_lvt", MODELS) == pytest.approx(1e-2)

    # nfet_01v8 must not be taken for nfet_01v8_lvt or the other way round
    assert mismatch.constant("nfet_01v8", MODELS) == pytest.approx(3e-3)


def test_constant_missing_or_garbled():
    with pytest.raises(mismatch.MismatchError, match="no such file"):
        mismatch.constant("nfet_01v8_lvt", CASES / "absent.spice")
    with pytest.raises(mismatch.MismatchError, match="no sw_mm_vth0"):
        mismatch.constant("pfet_01v8", MODELS)
    with pytest.raises(mismatch.MismatchError, match="not a number"):
        mismatch.constant("nfet_01v8_lvt", CASES / "models_garbled.spice")
    with pytest.raises(mismatch.MismatchError, match="not a matching constant"):
        mismatch.constant("pfet_01v8_lvt", CASES / "models_garbled.spice")


def test_known_pair():
    # 4 um2: 5 mV um / 2 um = 2.5 mV, times 20 /V is 5% a device and 5% * sqrt(2) for the ratio
    assert sigma(PAIR) == pytest.approx(0.05, rel=1e-6)
    ratio = mismatch.sigma_ratio(PAIR, PAIR, 2e-6, 2e-6, "tt", tables=CASES, models=MODELS)
    assert ratio == pytest.approx(0.05 * math.sqrt(2), rel=1e-6)

    mirror = Mirror("pair", PAIR, PAIR, lambda x: 2e-6, lambda x: 2e-6)
    assert mirror.sigma_pct(0, "tt", tables=CASES, models=MODELS) == pytest.approx(7.0711, rel=1e-4)

    # the same ratio error on a copy of 1 uA is half as much of 2 uA
    half = Mirror("half", PAIR, Device("nfet_01v8_lvt", 2, 1, 1), lambda x: 2e-6, lambda x: 1e-6)
    copy = math.hypot(0.05, 0.05 * math.sqrt(2))
    assert half.sigma_pct(0, "tt", tables=CASES, models=MODELS) == pytest.approx(100 * copy / 2, rel=1e-6)


def test_area_factor_of_two():
    double = Device("nfet_01v8_lvt", 2, 1, 4)
    assert sigma(PAIR) / sigma(double, 4e-6) == pytest.approx(math.sqrt(2), rel=1e-9)
    longer = Device("nfet_01v8_lvt", 4, 1, 2)
    assert sigma(longer, 4e-6) == pytest.approx(sigma(double, 4e-6), rel=1e-9)


def test_ratio_unequal_devices_both_orders():
    small = Device("nfet_01v8_lvt", 1, 1, 1)
    forward = mismatch.sigma_ratio(PAIR, small, 2e-6, 0.5e-6, "tt", tables=CASES, models=MODELS)
    backward = mismatch.sigma_ratio(small, PAIR, 0.5e-6, 2e-6, "tt", tables=CASES, models=MODELS)
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(math.hypot(0.05, 0.1), rel=1e-6)


def test_density_outside_the_table_fails():
    with pytest.raises(mismatch.MismatchError, match="outside"):
        sigma(PAIR, 1e-3)
    with pytest.raises(mismatch.MismatchError, match="no table at L"):
        sigma(Device("nfet_01v8_lvt", 2, 2, 1))


def test_budget_total_and_table():
    budget = Budget(0.5, [Contribution("first", 3.0), Contribution("second", 4.0)])
    assert budget.total == pytest.approx(5.0)
    text = mismatch.table([budget, Budget(-1, [Contribution("first", 1.0), Contribution("second", 0.0)])])
    last = text.splitlines()[-1].split()
    assert last[-2:] == ["5.000", "1.000"]

    with pytest.raises(mismatch.MismatchError, match="twice"):
        budget.add("first", 1.0)
    with pytest.raises(mismatch.MismatchError, match="not a positive"):
        budget.add("third", float("nan"))
    with pytest.raises(mismatch.MismatchError, match="same contributions"):
        mismatch.table([budget, Budget(0, [Contribution("other", 1.0)])])


def test_main_fails_without_models(capsys):
    assert mismatch.main(["--models", str(CASES / "absent.spice")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_neighbours_part_quadratically_at_zero():
    # the inner pieces mirror each other, so their gap grows as 2 a shift^2 about x = 0
    assert segments.breakpoint_error(0.0, 0.0) == pytest.approx(0, abs=1e-6)
    small = segments.breakpoint_error(0.0, 0.05)
    large = segments.breakpoint_error(0.0, 0.1)
    assert large == pytest.approx(4 * small, rel=0.02)
    assert large == pytest.approx(100 * 2 * 0.3132 * 0.1 ** 2, rel=0.02)


def test_neighbours_part_linearly_at_the_outer_breakpoints():
    # the slopes of the outer and inner pieces differ by about 0.094 at x = 1.2
    assert segments.breakpoint_error(1.2, 0.01) == pytest.approx(100 * 0.094 * 0.01, rel=0.05)
    assert segments.breakpoint_error(-1.2, 0.1) == pytest.approx(segments.breakpoint_error(1.2, 0.1), rel=1e-9)


def test_squarer_currents_follow_the_law():
    piece = segments.PIECES[2]
    ix, i3, i4 = segments.squarer_currents(piece, piece.centre - 0.5)
    assert ix == pytest.approx(0.4e-6)
    assert i3 - i4 == pytest.approx(ix)
    assert i3 + i4 == pytest.approx(2 * piece.bias + ix ** 2 / (8 * piece.bias))
    with pytest.raises(mismatch.MismatchError, match="no segment"):
        segments.active(3.0)


def test_pieces_read_from_the_cells():
    listed = {piece.name: piece for piece in segments.pieces()}
    assert listed["inner_neg"].centring_units == 48 and listed["outer_pos"].centring_units == 97
    assert listed["inner_pos"].copies == 3 and listed["outer_neg"].copies == 1
    assert listed["outer_pos"].constant_device.model == "nfet_01v8_lvt"
    assert listed["inner_neg"].constant_device.model == "pfet_01v8_lvt"


def test_pieces_fail_without_a_cell(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no cell"):
        segments.pieces(tmp_path)


def test_comparator_shift_known_answer(monkeypatch):
    # diodes of 4 um2 give 5 mV um * sqrt(2) / 2 um = 3.54 mV, the pair and the load of 1 um2 7.07 mV each; the
    # load's gm/ID equals the pair's in the test table, so it reaches the gates 1:1. 10.6 mV * 20 /V of the 0.6 uA
    # threshold is 127 nA, and the copy carries 0.1 of 2 uA per x
    monkeypatch.setattr(segments, "CMP_DIODE", Device("nfet_01v8_lvt", 4, 1, 1))
    monkeypatch.setattr(segments, "CMP_PAIR", Device("nfet_01v8_lvt", 1, 1, 1))
    monkeypatch.setattr(segments, "CMP_LOAD", Device("nfet_01v8_lvt", 1, 1, 1))
    shift = segments.comparator_shift("tt", tables=CASES, models=MODELS)
    assert shift == pytest.approx(math.sqrt(3.5355e-3 ** 2 + 2 * 7.0711e-3 ** 2) * 20 * 0.6e-6 / 0.2e-6, rel=1e-3)
    assert shift == pytest.approx(0.6364, rel=1e-3)


def test_geometry_factor_of_the_kit_subcircuits():
    # nfet_01v8 scales its random threshold with the corner's geometry product; at w = 0.5, l = 1 that is
    # (0.064 + 0.992) (0.49 + 0.965) (0.112 + 0.999) = 1.7070
    assert mismatch.geometry_factor("nfet_01v8", 0.5, 1, MODELS) == pytest.approx(1.056 * 1.455 * 1.111, rel=1e-6)
    assert mismatch.geometry_factor("nfet_01v8", 0.5, 1, MODELS) == pytest.approx(1.7070, rel=1e-4)
    # the lvt devices add the random part outside the product
    assert mismatch.geometry_factor("nfet_01v8_lvt", 0.5, 1, MODELS) == 1.0
    assert mismatch.geometry_factor("pfet_01v8_lvt", 1, 8, MODELS) == 1.0
    # a unit twice as wide loses most of the narrow-width part
    assert mismatch.geometry_factor("nfet_01v8", 1, 1, MODELS) == pytest.approx(1.056 * 1.21 * 1.055, rel=1e-6)


def test_geometry_factor_fails_when_not_read(tmp_path):
    # a subcircuit without the random term, and a missing file, are errors, never a factor of 1
    with pytest.raises(mismatch.MismatchError, match="has no sw_mm_vth0"):
        mismatch.geometry_factor("pfet_01v8", 1, 1, MODELS)
    with pytest.raises(mismatch.MismatchError, match="no subcircuit"):
        mismatch.geometry_factor("pfet_01v8_hvt", 1, 1, MODELS)
    with pytest.raises(mismatch.MismatchError, match="no such file"):
        mismatch.geometry_factor("nfet_01v8", 1, 1, tmp_path / "models_global.spice")
    garbled = tmp_path / "models_fet.spice"
    garbled.write_text(".subckt  sky130_fd_pr__nfet_01v8  d g s b\n"
                       "+ swx_vth = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*AGAUSS(0,1.0,1)}\n"
                       "+ delvto = {swx_vth*(0.008*8/l+0.992)*(w)}\n.ends\n")
    with pytest.raises(mismatch.MismatchError, match="is not read"):
        mismatch.geometry_factor("nfet_01v8", 1, 1, tmp_path / "models_global.spice")


def test_stack_known_answer():
    single = segments.stack_sigma(PAIR, 1, 2e-6, "tt", tables=CASES, models=MODELS)
    assert single == pytest.approx(sigma(PAIR), rel=1e-9)
    four = segments.stack_sigma(PAIR, 4, 2e-6, "tt", tables=CASES, models=MODELS)
    assert four == pytest.approx(0.025, rel=1e-6)
    with pytest.raises(mismatch.MismatchError, match="a stack of 0"):
        segments.stack_sigma(PAIR, 0, 2e-6, "tt", tables=CASES, models=MODELS)


def trim_cell(folder, diodes, copies):
    lines = [".subckt trim_cmp vdd vss iref"]
    lines += [f"xmr_{k + 1} a{k} g b{k} vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2 mult=2" for k in range(diodes)]
    lines += [f"xmq_{k + 1} c{k} g d{k} vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1" for k in range(copies)]
    (folder / "trim_cmp.spice").write_text("\n".join(lines + [".ends"]) + "\n")


def test_trim_reference_from_the_cell(tmp_path):
    # a stack of two: the diode of 4 um2 a device gives 5% / sqrt(2), its quarter of 2 um2 gives 5%
    trim_cell(tmp_path, 2, 2)
    found = segments.trim_reference("tt", tables=CASES, models=MODELS, cells=tmp_path)
    assert found == pytest.approx(math.hypot(0.05 / math.sqrt(2), 0.05), rel=1e-6)


def test_trim_reference_fails_on_a_broken_cell(tmp_path):
    trim_cell(tmp_path, 2, 3)
    with pytest.raises(mismatch.MismatchError, match="differ in length"):
        segments.trim_reference("tt", tables=CASES, models=MODELS, cells=tmp_path)
    (tmp_path / "trim_cmp.spice").write_text(".subckt trim_cmp vdd vss\n.ends\n")
    with pytest.raises(mismatch.MismatchError, match="no device xmr_1"):
        segments.trim_reference("tt", tables=CASES, models=MODELS, cells=tmp_path)


# the fourth revision's plan

def test_half_follows_the_fitted_pieces():
    from design import fit
    for name, bounds in fit.HALVES.items():
        for u in (bounds[0], sum(bounds) / 2, bounds[1]):
            half = mismatch.Half(mismatch.PLAN[name], u)
            assert half.value / mismatch.SCALE == pytest.approx(float(fit.value(name, u, mismatch.FIT)), abs=1e-9)
    zero = mismatch.Half(mismatch.PLAN["inner"], 0.0)
    assert zero.value == pytest.approx(0, abs=1e-15)
    # the squarer stays within three times its bias over the fitted ranges
    for name, bounds in fit.HALVES.items():
        for u in bounds:
            assert abs(mismatch.Half(mismatch.PLAN[name], u).ix) <= 3 * mismatch.PLAN[name].bias * (1 + 1e-9)


def test_residual_at_the_codes():
    assert 100 * mismatch.residual(16) == pytest.approx(0.781, abs=1e-3)
    assert 100 * mismatch.residual(9) == pytest.approx(0.877, abs=1e-3)
    assert 100 * mismatch.residual(4) == pytest.approx(0.962, abs=1e-3)
    assert mismatch.residual(31) < mismatch.residual(0)


def test_master_weight_has_the_output_static_and_the_pieces():
    # at x = 0 only the static 3 ua and the inner piece's statics, which sum to its zero, scale with the master
    assert mismatch.master_weight(0.0) == pytest.approx(3e-6, abs=1e-12)
    # the positive half adds its statics and the negative half takes them away
    up, down = mismatch.master_weight(2.5), mismatch.master_weight(-2.5)
    assert up - 3e-6 == pytest.approx(3e-6 - down, rel=1e-9)
    assert up > 3e-6 > down


def test_own_sigma_of_nothing_is_nothing():
    assert mismatch.own_sigma(mismatch.UNIT, 0.0, "tt") == 0.0


def test_tabulated_keeps_the_aspect():
    long = mismatch.tabulated(Device("nfet_01v8", 1, 48, 2))
    assert long.l == 16 and long.w * 48 == pytest.approx(16) and long.mult == 2
    assert mismatch.tabulated(Device("nfet_01v8", 1, 4, 1)) == Device("nfet_01v8", 1, 4, 1)


def test_report_at_each_corner_code(capsys):
    assert mismatch.main(["--corner", "ff", "--code", "9"]) == 0
    printed = capsys.readouterr().out
    assert "ff at code 9" in printed and "residual = +-0.877%" in printed
    for x in ("-2.500", "-1.200", "+0.000", "+1.200", "+2.500"):
        assert any(line.split()[:1] == [x] for line in printed.splitlines())
    assert "worst_sum_pct = " in printed and "handover_sigma_x = " in printed
    with pytest.raises(SystemExit):
        mismatch.main(["--corner", "tt", "--code", "32"])


def test_report_fails_without_models(tmp_path, capsys):
    assert mismatch.main(["--models", str(tmp_path / "none.spice")]) == 1
    assert "no such file" in capsys.readouterr().err
