import re

import pytest

from design import headroom_deck


def test_margin_takes_magnitudes_for_every_model():
    # the lvt pmos model gives vds and vdsat negative, the standard pmos and the nmos positive
    for model in (headroom_deck.PFET, headroom_deck.PFET_STANDARD, headroom_deck.NFET):
        text = headroom_deck.margin("x.m", model)
        assert text == f"(abs(@m.x.m.{model}[vds]) - abs(@m.x.m.{model}[vdsat]))"


def test_input_pairs_count_at_their_own_breakpoint():
    deck = headroom_deck.deck()
    inputs = [x for x, _ in headroom_deck.INPUTS]
    for stem, breakpoint in (("cmp_l", -1.2), ("cmp_m", 0.0), ("cmp_h", 1.2)):
        for side in ("c", "t"):
            found = re.findall(rf"if {stem}_input_{side}\[(\d)\] lt margin_min_v", deck)
            assert found == [str(inputs.index(breakpoint))]
        assert f"if vecmin({stem}_tail) lt margin_min_v" in deck


def test_every_steering_pair_counts_everywhere():
    deck = headroom_deck.deck()
    for stem, *_ in headroom_deck.PAIRS:
        assert f"if vecmin({stem}) lt margin_min_v" in deck


def test_pair_judged_by_the_higher_gate():
    deck = headroom_deck.deck()
    block = deck[deck.index("if v(xdut.qlb) gt v(xdut.ql)"):]
    first, second = block.split("  else", 1)
    assert "xdut.xst.xa0" in first and "xdut.xst.xb0" not in first
    assert "xdut.xst.xb0" in second.split("  end", 1)[0]


def test_code_found_before_the_sweep():
    # the margins are taken at the calibrated code: the search tries all 32 codes on the trim comparator,
    # sets the one it found and disables the comparator before the first input of the sweep
    deck = headroom_deck.deck()
    search = deck.index("repeat 32")
    chosen = deck.index("alterparam enable = 0")
    sweep = deck.index("foreach bias")
    assert search < chosen < sweep
    assert "sky130_fd_sc_hd__conb_1" not in deck
    block = deck[search:chosen]
    for bit in range(5):
        assert f"alterparam b{bit} = $&bit" in block


def test_set_code_takes_each_bit():
    lines = headroom_deck.set_code("k")
    assert lines[0] == "let bit = floor($k/16) - 2*floor($k/32)"
    assert lines[-2] == "let bit = floor($k/1) - 2*floor($k/2)"
    assert [line.split()[1] for line in lines[1::2]] == ["b4", "b3", "b2", "b1", "b0"]


def test_piece_devices_come_from_the_cells():
    stems = {stem: (path, inside) for stem, path, _, inside in headroom_deck.PIECE_DEVICES}
    assert stems["p2_p4c"] == ("xdut.xp2.xp4c", [2, 3])
    assert stems["p0_f4"] == ("xdut.xp0.xf4", [0, 1])
    assert stems["p3_sr_m4"] == ("xdut.xp3.xsr.xm4", [3, 4])
    assert stems["p1_sq_m1c"][1] == [1, 2]
    models = {stem: model for stem, _, model, _ in headroom_deck.PIECE_DEVICES}
    assert models["p3_k1"] == headroom_deck.NFET
    assert models["p3_ce1"] == headroom_deck.PFET
    assert models["p0_ic1"] == headroom_deck.NFET_STANDARD


def test_piece_devices_count_over_their_own_segment_only():
    deck = headroom_deck.deck()
    assert "let p2_p4c_v = p2_p4c[2]\nif p2_p4c[3] lt p2_p4c_v\n" in deck
    assert "p2_p4c[0] lt" not in deck and "p2_p4c[4] lt" not in deck
    assert "if p2_p4c_v lt margin_min_v" in deck


def test_a_piece_without_devices_fails(tmp_path):
    for cell in headroom_deck.PIECE_CELLS + ["squarer"]:
        (tmp_path / f"{cell}.spice").write_text(".subckt x a b\n.ends\n")
    with pytest.raises(ValueError, match="piece_outer_neg: no devices or no squarer read"):
        headroom_deck.piece_devices(tmp_path)
