import math
from pathlib import Path

import pytest

from design import dcmatch

CASES = Path(__file__).parent / "cases" / "dcmatch"


def test_sigma_from_the_models():
    sigma = dcmatch.sigma_table(CASES)

    # 4 mV um over sqrt(8 um2), with the width factor of the test models at w = 1 and w = 2
    assert sigma("nfet_01v8", 1, 4, 2) == pytest.approx(4e-3 / math.sqrt(8), rel=1e-9)
    assert sigma("nfet_01v8", 2, 4, 1) == pytest.approx(0.75 * 4e-3 / math.sqrt(8), rel=1e-9)

    # the corner shift in swx_vth is not mismatch
    assert sigma("nfet_01v8_lvt", 1, 1, 1) == pytest.approx(5e-3, rel=1e-9)
    assert sigma("pfet_01v8_lvt", 2, 2, 1) == pytest.approx(5e-3, rel=1e-9)
    assert sigma("pfet_01v8", 1, 1, 4) == pytest.approx(3e-3, rel=1e-9)


def test_sigma_missing_models():
    with pytest.raises(dcmatch.DcmatchError, match="no delvto"):
        dcmatch.sigma_table(CASES / "nodelvto")
    with pytest.raises(FileNotFoundError):
        dcmatch.sigma_table(CASES / "absent")


def test_gate_sources_number_every_copy():
    cells = dcmatch.read_cells(CASES / "cells")
    found = dcmatch.devices(cells, top="top", models=CASES)
    assert [device["path"] for device in found] == ["xdut.x1.xm1", "xdut.x1.xm2", "xdut.x2.xm1", "xdut.x2.xm2",
                                                    "xdut.xp"]
    assert [device["index"] for device in found] == [1, 2, 3, 4, 5]

    netlist = dcmatch.gate_sources(cells, found, top="top")
    assert ".subckt pair__xdut__x1 vdd vss a b" in netlist
    assert ".subckt pair__xdut__x2 vdd vss a b" in netlist
    assert "x1 vdd vss a1 b1 pair__xdut__x1" in netlist
    assert "xm2 b a__mm_xm2 vss vss sky130_fd_pr__nfet_01v8" in netlist
    assert "bmm_xm2 a__mm_xm2 a v = abs(v(sel) - 4) < 0.5 ? 1.414214e-03 : 0" in netlist
    assert "xp b1 b2__mm_xp vdd vdd" in netlist
    assert "bmm_xp b2__mm_xp b2 v = abs(v(sel) - 5) < 0.5" in netlist


def combined(compared_master, step_master=1.015):
    found = [{"path": "one", "index": 1}, {"path": "two", "index": 2}]
    compared = {"master": compared_master, "reference": [1.0, 1.0, 1.0]}
    shifts = [{"iout": [3e-6, 3.02e-6, 3.001e-6], "master": [1.0, 1.0, 1.0]}]
    steps = [{"iout": [3.03e-6], "master": [step_master]}]
    return dcmatch.combine(found, compared, shifts, steps, [0.0])


def test_calibration_takes_out_what_it_sees():
    # one moves the compared ratio by 1% and iout by 1% of 2 uA, which is what a 1% master step gives
    calibrated, fixed, nominal = combined([1.0, 1.01, 1.0])
    assert nominal[0.0] == pytest.approx(3e-6)
    assert fixed[0.0]["one"] == pytest.approx(1.0, rel=1e-9)
    assert calibrated[0.0]["one"] == pytest.approx(0.0, abs=1e-9)
    assert calibrated[0.0]["two"] == pytest.approx(0.05, rel=1e-9)

    # the same in the other order: two moves the ratio, so one stays and two is taken down
    calibrated, fixed, _ = combined([1.0, 1.0, 1.01])
    assert calibrated[0.0]["one"] == pytest.approx(1.0, rel=1e-9)
    assert calibrated[0.0]["two"] == pytest.approx(0.05 - 1.0, rel=1e-9)


def test_code_step_that_moves_nothing_fails():
    with pytest.raises(dcmatch.DcmatchError, match="code step"):
        combined([1.0, 1.01, 1.0], step_master=1.0)
