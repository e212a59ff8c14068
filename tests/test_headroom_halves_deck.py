import pytest

from design import headroom_halves_deck as generator


def stems():
    return {stem: (group, path, model, counted) for group, stem, path, model, counted in generator.all_devices()}


def test_lower_segments_are_left_out():
    found = stems()
    assert "splitter_xmnb" in found and "splitter_xmna" not in found
    assert "output_xkp1c" in found and "output_xkp1a" not in found and "output_xkp1b" not in found
    assert "lines_xpcd" in found and "lines_xpcc" not in found
    assert "p2_xsq_xm4b" in found and "p2_xsq_xm4a" not in found
    # a diode that closes a stack is its top segment
    assert "splitter_xmdb" in found and "splitter_xmda" not in found


def test_single_devices_are_all_kept():
    found = stems()
    for name in ("xxn", "xxp", "xmpc", "xvf"):
        assert f"splitter_{name}" in found
    for name in ("xsp", "xdp", "xcp", "xhs", "xhd"):
        assert f"steer_{name}" in found
    for name in ("xdfc", "xff", "xdd", "xfd"):
        assert f"output_{name}" in found
    assert found["cmp_pos_xs2"][1] == "xdut.xcp.xs2"
    assert found["cmp_neg_xs2"][1] == "xdut.xcn.xs2"


def test_calibration_devices_are_left_out():
    found = stems()
    for name in generator.CALIBRATION_ONLY["static_lines"]:
        assert f"lines_{name}" not in found
    assert "lines_xsw1" in found and "lines_xsnmc" in found


def test_models_come_from_the_cells():
    found = stems()
    assert found["splitter_xxn"][2] == "msky130_fd_pr__nfet_01v8_lvt"
    assert found["output_xonb"][2] == "msky130_fd_pr__pfet_01v8"
    assert found["splitter_xmp"][2] == "msky130_fd_pr__pfet_01v8_lvt"
    assert found["splitter_xmnb"][2] == "msky130_fd_pr__nfet_01v8"


def test_every_device_counts_somewhere():
    for stem, (_, _, _, counted) in stems().items():
        assert counted is None or counted, stem


def test_followers_count_on_their_own_sign():
    inputs = generator.points()
    found = stems()
    negative = [inputs[index][2] for index in found["splitter_xxn"][3]]
    positive = [inputs[index][2] for index in found["splitter_xxp"][3]]
    assert set(negative) == {-1, 0} and set(positive) == {0, 1}
    assert [inputs[index][2] for index in found["splitter_xmpc"][3]] == [inputs[index][2] for index in found["splitter_xxn"][3]]
    assert set(inputs[index][2] for index in found["splitter_xmnc"][3]) == {0, 1}
    assert len(found["splitter_xms1"][3]) == len(inputs)


def test_comparator_copy_counts_on_its_own_half():
    inputs = generator.points()
    found = stems()
    assert set(inputs[index][2] for index in found["cmp_pos_xdc"][3]) == {0, 1}
    assert set(inputs[index][2] for index in found["cmp_neg_xc2"][3]) == {0, -1}
    assert len(found["cmp_neg_xdt"][3]) == len(inputs)


def test_comparator_switches_count_at_their_own_handover():
    inputs = generator.points()
    found = stems()
    assert [inputs[index][1] for index in found["cmp_pos_xm3"][3]] == ["hand_pos"]
    assert [inputs[index][1] for index in found["cmp_neg_xm3"][3]] == ["hand_neg"]
    assert len(found["cmp_pos_xs2"][3]) == len(inputs)


def test_outer_pieces_count_on_their_own_side():
    inputs = generator.points()
    found = stems()
    xs = [inputs[index][1] for index in found["p3_xib2"][3]]
    assert "hand_pos" in xs and 2.5 in xs and 1.2 in xs and 0.0 not in xs and -2.5 not in xs
    xs = [inputs[index][1] for index in found["p1_xib2"][3]]
    assert set(xs) == {-1.2, 0.0, 1.2, "hand_neg", "hand_pos"}


def test_steering_switch_counts_where_its_gate_is_higher():
    deck = generator.deck()
    assert stems()["steer_xsp"][3] is None
    assert "if v(xdut.qnmb) gt v(xdut.qnm) - 0.02\n  let steer_xsp[0] =" in deck
    assert "if v(xdut.qnm) gt v(xdut.qnmb) - 0.02\n  let steer_xdp[0] =" in deck


def test_margin_takes_magnitudes_in_millivolts():
    text = generator.margin("xdut.x.m", "msky130_fd_pr__pfet_01v8_lvt")
    device = "@m.xdut.x.m.msky130_fd_pr__pfet_01v8_lvt"
    assert text == f"1000 * (abs({device}[vds]) - abs({device}[vdsat]))"


def test_handovers_found_after_the_code_and_before_the_points():
    deck = generator.deck()
    chosen = deck.index("alterparam enable = 0")
    negative = deck.index("if v(xdut.qn) gt v(xdut.qnb)")
    positive = deck.index("if v(xdut.qp) gt v(xdut.qpb)")
    first = deck.index("* xm2p5")
    assert chosen < negative < first and chosen < positive < first
    assert "alterparam ibias = $hand_pos" in deck
    assert "set low = -2e-06\nset high = -3.2e-06\n" in deck


def test_bisection_keeps_the_side_past_the_handover():
    # past its handover a half's q is above qb, so the upper end moves there and the lower end otherwise
    block = generator.handover_search()
    start = block.index("set low = 2e-06")
    text = "\n".join(block[start:])
    assert "  if v(xdut.qp) gt v(xdut.qpb)\n    set high = $middle\n  else\n    set low = $middle" in text


def test_each_device_prints_and_joins_its_group():
    deck = generator.deck()
    assert "print splitter_xxn_mv" in deck
    assert "if splitter_xxn_mv lt splitter_min_mv" in deck
    assert "if p0_xsq_xm4b_mv lt p0_min_mv" in deck
    assert "print steer_min_mv" in deck


def test_a_cell_without_devices_fails(tmp_path):
    (tmp_path / "splitter.spice").write_text(".subckt splitter a b\n.ends\n")
    with pytest.raises(ValueError, match="splitter: no devices read"):
        generator.all_devices(tmp_path)


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        generator.all_devices(tmp_path)


def test_bench_is_written_from_the_cells():
    bench = generator.CELLS_FOLDER.parent / "benches" / "headroom_halves.sp"
    assert bench.read_text() == generator.deck()
