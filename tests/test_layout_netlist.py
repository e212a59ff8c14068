from pathlib import Path

import pytest

from layout import netlist

CASES = Path(__file__).parent / "cases" / "layout"
SCHEMATIC = (CASES / "pair.spice").read_text()
MAGIC = (CASES / "pair_magic.spice").read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(("x", "cw")):
            found[words[0]] = words
    return found


def params(words):
    return {key: value for key, value in (word.split("=") for word in words if "=" in word)}


def test_fingers_merge_into_their_instance():
    merged = devices(netlist.merge(SCHEMATIC, MAGIC, "pair"))
    bank = merged["xo"]
    assert bank[1:6] == ["out", "in", "vss", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    assert params(bank)["m"] == "3" and params(bank)["mult"] == "3"
    # out holds 0.69 um2 for three fingers; vss holds 0.8, without the dropped dummy's, for the bank's three and
    # the diode's one; in holds 0.2 for the diode and both sides of the kept dummy, whose own area is left out
    assert float(params(bank)["ad"]) == pytest.approx(0.69 / 3, rel=1e-5)
    assert float(params(bank)["as"]) == pytest.approx(0.8 / 4, rel=1e-5)
    diode = params(merged["xd"])
    assert float(diode["ad"]) == pytest.approx(0.2 / 3, rel=1e-5)


def test_dummies_on_a_signal_stay_and_dummies_on_the_body_go():
    merged = devices(netlist.merge(SCHEMATIC, MAGIC, "pair"))
    dummies = [words for name, words in merged.items() if name.startswith("xdummy")]
    assert len(dummies) == 1
    assert dummies[0][1:5] == ["in", "in", "in", "vss"]


def test_wiring_capacitors_are_kept():
    merged = devices(netlist.merge(SCHEMATIC, MAGIC, "pair"))
    values = sorted(float(words[3]) for name, words in merged.items() if name.startswith("cw"))
    assert values == pytest.approx([0.5e-15, 1.25e-15])


@pytest.mark.parametrize("broken, says", [
    ("X2 out in vss vss", "X2 out vss vss vss"),
    ("X2 out in vss vss", "X2 out in vdd vss"),
])
def test_a_finger_on_other_nets_fails(broken, says):
    with pytest.raises(netlist.NetlistError, match="no schematic instance"):
        netlist.merge(SCHEMATIC, MAGIC.replace(broken, says), "pair")


@pytest.mark.parametrize("count", ["2", "4"])
def test_a_bank_with_other_than_m_fingers_fails(count):
    with pytest.raises(netlist.NetlistError, match="fingers drawn"):
        netlist.merge(SCHEMATIC.replace("m=3 mult=3", f"m={count} mult={count}"), MAGIC, "pair")


def test_an_unlabelled_net_fails():
    with pytest.raises(netlist.NetlistError, match="unlabelled"):
        netlist.merge(SCHEMATIC, MAGIC.replace("X3 in in vss", "X3 in in a_10_20#"), "pair")


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.merge(SCHEMATIC, "* nothing here\n", "pair")
    with pytest.raises(netlist.NetlistError, match="ports differ"):
        netlist.merge(SCHEMATIC, MAGIC.replace(".subckt pair out vss in vdd", ".subckt pair out vss in"), "pair")
    with pytest.raises(SystemExit):
        netlist.main(["--schematic", str(CASES / "pair.spice"), "--extracted", str(tmp_path / "none.spice"),
                      "--out", str(tmp_path / "out.spice")])


NEST = (CASES / "nest.spice").read_text()
NEST_MAGIC = (CASES / "nest_magic.spice").read_text()


def test_a_subcircuit_keeps_its_instance_and_device_names():
    merged = netlist.merge(NEST, NEST_MAGIC, "nest", NEST)
    lines = [line.split() for line in merged.splitlines()]
    # the stack's inner net n couples to out, so its subcircuit gains out as a port
    assert ["xs", "in", "vss", "out", "nest_xs"] in lines
    assert [".subckt", "nest_xs", "in", "vss", "out"] in lines
    inner = merged.split(".ends nest_xs")[0]
    top = merged.split(".ends nest_xs")[1]
    assert devices(inner)["xd"][1:5] == ["in", "in", "n", "vss"]
    assert devices(inner)["xr"][1:5] == ["n", "in", "vss", "vss"]
    assert "xo" in devices(top) and "xd" not in devices(top)


def test_inner_capacitors_stay_inside():
    merged = netlist.merge(NEST, NEST_MAGIC, "nest", NEST)
    inner, top = merged.split(".ends nest_xs")
    values = sorted(float(words[3]) for name, words in devices(inner).items() if name.startswith("cw"))
    assert values == pytest.approx([0.2e-15, 0.3e-15])
    assert [words[1:3] for name, words in devices(top).items() if name.startswith("cw")] == [["in", "vss"]]


def test_a_subcircuit_missing_from_the_library_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit stack"):
        netlist.merge(NEST, NEST_MAGIC, "nest", "")
    with pytest.raises(netlist.NetlistError, match="no schematic instance"):
        netlist.merge(NEST, NEST_MAGIC.replace("X1 xs_n in vss", "X1 xs_n vss vss"), "nest", NEST)


TWIN = (CASES / "twin.spice").read_text()
TWIN_MAGIC = (CASES / "twin_magic.spice").read_text()


def test_two_instances_of_one_master_get_a_subcircuit_each():
    merged = netlist.merge(TWIN, TWIN_MAGIC, "twin", TWIN)
    lines = [line.split() for line in merged.splitlines()]
    assert [".subckt", "twin_xs", "in", "vss", "n"] in lines
    assert ["xs", "in", "vss", "xs_n", "twin_xs"] in lines
    # the second stack's own n couples to the first one's, and to the net in of the level above, which inside it
    # would be its port in
    assert [".subckt", "twin_xt", "in", "vss", "outer_in", "n"] in lines
    assert ["xt", "ref", "vss", "in", "xt_n", "twin_xt"] in lines
    inner = merged.split(".ends twin_xs")[1].split(".ends twin_xt")[0]
    assert devices(inner)["xd"][1:5] == ["in", "in", "n", "vss"]
    assert devices(inner)["cw0"][1:4] == ["outer_in", "n", "3e-16"]


def test_a_capacitor_between_two_instances_stays_at_the_top():
    merged = netlist.merge(TWIN, TWIN_MAGIC, "twin", TWIN)
    top = merged.split(".ends twin_xt")[1]
    assert [words[1:4] for name, words in devices(top).items() if name.startswith("cw")] == \
        [["xs_n", "xt_n", "4e-16"]]
    first = merged.split(".ends twin_xs")[0]
    assert [words[1:4] for name, words in devices(first).items() if name.startswith("cw")] == [["vss", "n", "2e-16"]]


def test_the_order_of_magics_capacitors_does_not_matter():
    head, rest = TWIN_MAGIC.split("C0 ")
    capacitors = ("C0 " + rest).splitlines()
    shuffled = head + "\n".join(capacitors[2::-1] + capacitors[3:]) + "\n"
    assert shuffled != TWIN_MAGIC
    assert netlist.merge(TWIN, shuffled, "twin", TWIN) == netlist.merge(TWIN, TWIN_MAGIC, "twin", TWIN)


LEVEL = (CASES / "level.spice").read_text()
LEVEL_MAGIC = (CASES / "level_magic.spice").read_text()


def test_a_bent_resistor_keeps_the_schematic_length():
    merged = devices(netlist.merge(LEVEL, LEVEL_MAGIC, "level"))
    assert merged["xr"][1:5] == ["r", "base", "vss", "sky130_fd_pr__res_high_po_0p35"]
    assert params(merged["xr"]) == {"l": "1100"}
    assert params(merged["xd"])["w"] == "0.42"
    values = sorted(float(words[3]) for name, words in merged.items() if name.startswith("cw"))
    assert values == pytest.approx([0.5e-15, 2e-15])


def test_a_resistor_with_its_ends_swapped_still_matches():
    swapped = LEVEL_MAGIC.replace("X1 r base vss", "X1 base r vss")
    assert netlist.merge(LEVEL, swapped, "level") == netlist.merge(LEVEL, LEVEL_MAGIC, "level")


@pytest.mark.parametrize("broken, says, error", [
    ("X1 r base vss", "X1 r q vss", "no schematic instance"),
    ("X1 r base vss", "X1 r base vdd", "no schematic instance"),
    ("l=1.09975k", "l=550", "l=550 drawn, l=1100"),
    ("l=1.09975k", "l=2.2k", "l=2200 drawn, l=1100"),
    ("X1 r base vss", "X1 r a_5_5# vss", "unlabelled"),
    ("X1 r base vss sky130_fd_pr__res_high_po_0p35 l=1.09975k\n", "", "0 resistors drawn, 1 in the schematic"),
])
def test_a_resistor_on_other_nets_or_of_another_length_fails(broken, says, error):
    assert broken in LEVEL_MAGIC
    with pytest.raises(netlist.NetlistError, match=error):
        netlist.merge(LEVEL, LEVEL_MAGIC.replace(broken, says), "level")
