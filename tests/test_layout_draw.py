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
