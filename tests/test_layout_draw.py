import collections
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import draw  # noqa: E402
import kit  # noqa: E402

P = "sky130_fd_pr__pfet_01v8_lvt"


def fingers(strip, source):
    """Fingers of each drain net and the gate net each finger is on."""
    count = collections.Counter()
    gates = collections.defaultdict(set)
    for j, net in enumerate(strip.gate_nets):
        left, right = strip.columns[j], strip.columns[j + 1]
        assert (left == source) != (right == source), strip.columns
        drain = right if left == source else left
        count[drain] += 1
        gates[drain].add(net)
    return count, gates


def test_odd_twins_share_one_strip_with_drains_taking_turns():
    table = {
        "xib1": ("nib", "vbp", "vdd", P, 500, 7180, 5),
        "xrb1": ("nrb", "vbp", "vdd", P, 500, 7180, 5),
    }
    strip = draw.twin_strip("xib1", "xrb1", table, 500, "p")
    drains = [net for net in strip.columns if net != "vdd"]
    assert drains == ["nib", "nrb"] * 3
    count, _ = fingers(strip, "vdd")
    assert count == {"nib": 5, "nrb": 5}
    # each twin has its lone finger at one end
    assert strip.columns[0] == "nib" and strip.columns[-1] == "nrb"


def test_twins_are_found_through_the_reference_nets():
    table = {
        "xp4": ("n4", "d4", "vdd", P, 1000, 2000, 2),
        "xr4": ("n4r", "d4r", "vdd", P, 1000, 2000, 2),
        "xa4": ("na4", "d4", "vdd", P, 1000, 2000, 3),
        "xra4": ("nra4", "d4r", "vdd", P, 1000, 2000, 6),
    }
    assert draw.twins(table, {"d4r": "d4"}) == {"xp4": "xp4", "xr4": "xp4"}
    assert draw.twins(table, {}) == {}


def test_a_bank_on_two_gates_keeps_counts_and_sets_twins_side_by_side():
    table = {
        "xp4": ("n4", "d4", "vdd", P, 1000, 2000, 2),
        "xa4": ("na4", "d4", "vdd", P, 1000, 2000, 3),
        "xr4": ("n4r", "d4r", "vdd", P, 1000, 2000, 2),
        "xra4": ("nra4", "d4r", "vdd", P, 1000, 2000, 6),
    }
    for order in (list(table), list(reversed(table))):
        strips = draw.bank_strips(order, table, "vdd", 100000, {"xp4": "xp4", "xr4": "xp4"}, "d4")
        assert len(strips) == 1
        strip = strips[0]
        count, gates = fingers(strip, "vdd")
        assert count == {"n4": 2, "na4": 3, "n4r": 2, "nra4": 6}
        assert gates == {"n4": {"d4"}, "na4": {"d4"}, "n4r": {"d4r"}, "nra4": {"d4r"}}
        assert strip.nets_of_gates == ["d4", "d4r"]
        drains = [net for net in strip.columns if net != "vdd"]
        assert abs(drains.index("n4") - drains.index("n4r")) == 1


def test_a_strip_on_three_gate_nets_fails():
    with pytest.raises(AssertionError):
        kit.Strip("p", True, 1000, [2000] * 3, ["vdd", "a", "vdd", "b"], ["g1", "g2", "g3"])


def test_the_second_gate_net_is_contacted_below():
    canvas = kit.Canvas("probe")
    strip = kit.Strip("p", True, 1000, [2000] * 4, ["vdd", "a", "vdd", "b", "vdd"], ["g", "g", "h", "h"])
    terminals, box = strip.draw(canvas, 0, 0)
    stubs = {terminal.net: terminal for terminal in terminals if terminal.net in ("g", "h")}
    assert stubs["g"].y > 1000 and stubs["h"].y < 0
    assert stubs["h"].x - stubs["g"].x == kit.STUB_PITCH
    assert box[1] == -kit.POLY_FOOT and strip.size()[0] == box[2] - box[0]


N = "sky130_fd_pr__nfet_01v8_lvt"


def test_a_chain_shares_each_column_with_the_finger_before():
    table = {
        "xl1": ("d1", "d1", "vdd", P, 500, 4000, 1),
        "xl2": ("o1", "d1", "vdd", P, 500, 4000, 1),
    }
    strip = draw.chain(table, "d1", ["xl1", "xl2"])
    assert strip.columns == ["d1", "vdd", "o1"]
    assert strip.gate_nets == ["d1", "d1"] and strip.polarity == "p"
    assert draw.chain(table, "o1", ["xl2", "xl1"]).columns == ["o1", "vdd", "d1"]


def test_diodes_in_a_chain_sit_common_centroid():
    table = {
        "xdc": ("c", "c", "vdd", P, 1000, 2000, 4),
        "xdt": ("t", "t", "vdd", P, 1000, 2000, 4),
    }
    strip = draw.chain(table, "vdd", "xdc xdc xdt xdt xdt xdt xdc xdc".split())
    count, gates = fingers(strip, "vdd")
    assert count == {"c": 4, "t": 4} and gates == {"c": {"c"}, "t": {"t"}}
    centre = lambda net: sum(j for j, gate in enumerate(strip.gate_nets) if gate == net) / 4
    assert centre("c") == centre("t") == 3.5


def test_a_chain_that_breaks_or_mixes_widths_fails():
    table = {
        "xm1": ("d1", "c", "s1", N, 1000, 1000, 1),
        "xm3": ("e3", "o1", "s2", N, 1000, 500, 1),
        "xs1": ("s1", "vbn", "vss", N, 500, 16000, 4),
    }
    with pytest.raises(ValueError, match="does not reach"):
        draw.chain(table, "d1", ["xm1", "xm3"])
    with pytest.raises(ValueError, match="more than one width"):
        draw.chain(table, "d1", ["xm1", "xs1"])


def test_a_meander_is_as_long_as_magic_reads_it():
    # Magic read l=99.99 um from this meander of eight legs 12.905 um high, and 1099.91 um from 40 legs 27.475 um high
    assert kit.Meander(("a", "b"), 100000, 8).height == 12905
    assert kit.Meander(("a", "b"), 1100000, 40).height == 27475
    canvas = kit.Canvas("probe")
    terminals, box = kit.Meander(("a", "b"), 100000, 8).draw(canvas, 0, 0)
    assert [t.net for t in terminals] == ["a", "b"]
    assert terminals[1].x - terminals[0].x == 7 * kit.RES_PITCH
    assert all(t.y > 12905 - kit.RES_HEAD for t in terminals)
    assert box[2] - box[0] == kit.Meander(("a", "b"), 100000, 8).size()[0]


def test_a_meander_with_its_heads_apart_fails():
    with pytest.raises(AssertionError):
        kit.Meander(("a", "b"), 100000, 7)
