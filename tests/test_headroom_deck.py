import re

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
