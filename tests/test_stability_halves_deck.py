import re

import pytest

from design import stability_halves_deck as deck_module

LOOPS = deck_module.FOLLOWERS


@pytest.mark.parametrize("cell", sorted(LOOPS))
def test_probed_copy_changes_only_the_followers(cell):
    original = (deck_module.CELLS / f"{cell}.spice").read_text().splitlines()
    probed = deck_module.probed_cell(cell).splitlines()
    assert len(original) == len(probed)
    changed = [(before, after) for before, after in zip(original, probed) if before != after]
    followers = {name: net for name, net in LOOPS[cell]}
    assert len(changed) == len(followers) + 2
    for before, after in changed:
        words, new = before.split(), after.split()
        if words[0] in followers:
            net = followers[words[0]]
            assert words[3] == net and new[3] == f"{net}_drive"
            assert words[:3] + words[4:] == new[:3] + new[4:]
        elif words[0] == ".subckt":
            ports = [f"{net}{suffix}" for _, net in LOOPS[cell] for suffix in ("_drive", "")]
            assert new == [".subckt", f"{cell}_loops"] + words[2:] + ports
        else:
            assert new == [".ends", f"{cell}_loops"]


def test_follower_that_no_longer_drives_its_line(tmp_path):
    text = (deck_module.CELLS / "output_halves.spice").read_text()
    (tmp_path / "output_halves.spice").write_text(text.replace("xfd vdd dump gd vss", "xfd vdd dump gdx vss"))
    with pytest.raises(ValueError, match="xfd"):
        deck_module.probed_cell("output_halves", tmp_path)


def test_every_loop_has_both_probes_on_its_nets():
    text = deck_module.deck()
    names = [name for _, loops in deck_module.top_blocks() for name, _, _ in loops]
    assert len(names) == 4 * 3 + 4
    for name in names:
        assert f"vb_{name} {name} {name}_drive dc 0 ac 0" in text
        assert f"ib_{name} 0 {name} dc 0 ac 0" in text
        assert re.search(rf"^print pm_{name}_deg fc_{name}_mhz gain_{name}_db$", text, re.M)


def test_pieces_judged_over_their_own_range():
    assert deck_module.halves_of() == {"xp3": 1, "xp2": 1, "xp1": -1, "xp0": -1}
    points = deck_module.judged_points()
    assert points["p3_pf3"] == [1.1, 1.3, 1.5, 1.9, 2.5]
    assert points["p0_pf3"] == [-2.5, -1.9, -1.5, -1.3, -1.1]
    assert points["p2_pg4"] == [-2.5, 0.0, 0.65, 1.1, 1.3, 1.5]
    assert points["p1_pg4"] == [-1.5, -1.3, -1.1, -0.65, 0.0, 2.5]
    assert all(points[f"{piece}_pg4r"] == [0.0] for piece in ("p0", "p1", "p2", "p3"))
    assert points["out_gf"] == deck_module.OUTPUT


def test_flags_follow_the_points():
    text = deck_module.deck()
    flags = re.search(r"^compose judge_p3_pg4 values (.*)$", text, re.M)[1].split()
    assert [x for x, flag in zip(deck_module.POINTS, flags) if flag == "1"] == deck_module.OUTER
    assert "foreach x " + " ".join(f"{x:g}" for x in deck_module.POINTS) in text


def test_point_outside_the_list(monkeypatch):
    monkeypatch.setattr(deck_module, "OUTER", [1.1, 2.0])
    with pytest.raises(ValueError, match="x = \\[2.0\\]"):
        deck_module.judged_points()


def test_committed_deck_is_the_generated_one():
    committed = (deck_module.CELLS.parent / "benches" / "stability_halves.sp").read_text()
    assert committed == deck_module.deck()
