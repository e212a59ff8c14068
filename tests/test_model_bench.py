import pytest

from model import bench


def project(tmp_path):
    (tmp_path / "benches" / "include").mkdir(parents=True)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "bias.spice").write_text(".subckt bias vdd vss a b\n.ends bias\n")
    (tmp_path / "cells" / "copixeltanh.spice").write_text(".subckt copixeltanh vdd vss\n.ends copixeltanh\n")
    (tmp_path / "benches" / "include" / "probes.spice").write_text(".control\nprint v(vdd)\n.endc\n")
    (tmp_path / "benches" / "trim.sp").write_text(
        "title of the bench\n.include ../cells/bias.spice\n.include ../cells/copixeltanh.spice\nvdd vdd 0 1.8\n"
        ".include include/probes.spice\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt BIAS vdd vss a b\n.ends\n")
    return netlist


def test_listed_blocks_come_from_the_netlist(tmp_path):
    netlist = project(tmp_path)
    lines = bench.deck_text("trim", tmp_path, "/kit/header.spice", netlist).splitlines()
    assert lines[:3] == ["title of the bench", ".include /kit/header.spice", f".include {netlist}"]
    assert not any("bias.spice" in line for line in lines)
    assert f".include {tmp_path / 'cells' / 'copixeltanh.spice'}" in lines
    assert f".include {tmp_path / 'benches' / 'include' / 'probes.spice'}" in lines


def test_a_missing_include_fails(tmp_path):
    netlist = project(tmp_path)
    (tmp_path / "cells" / "copixeltanh.spice").unlink()
    with pytest.raises(bench.RunError, match="does not exist"):
        bench.deck_text("trim", tmp_path, "/kit/header.spice", netlist)


def test_the_bench_needs_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_a_failing_deck_fails(tmp_path):
    with pytest.raises(bench.RunError, match="broken.sp"):
        bench.run_deck(tmp_path / "broken", "broken deck\nx1 a b nosuchcell\n.end\n", "broken")
