import shutil
import struct
from pathlib import Path

import pytest

from measure import wrdata
from tools import plot_datasheet

RUN = Path(__file__).parent / "cases" / "plots" / "run"
PLOTS = ("transfer_corners.png", "transfer_mismatch.png", "step.png", "calibration.png", "model.png")
WINDOW = ["--start", "0", "--stop", "20e-6"]


def plot(run, out):
    return plot_datasheet.main([str(run), "--run", "made-up run", "--out", str(out), *WINDOW])


def png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def test_writes_every_plot(tmp_path):
    out = tmp_path / "doc"
    assert plot(RUN, out) == 0
    for name in PLOTS:
        width, height = png_size(out / name)
        assert width <= 900 and height <= 500
        assert (out / name).stat().st_size < 100_000


def test_one_temperature_of_the_step_is_enough(run, tmp_path):
    shutil.rmtree(run / "spec" / "settle" / "ss_temp_-20")
    assert plot(run, tmp_path / "doc") == 0
    assert (tmp_path / "doc" / "step.png").is_file()


def drop_column(path, name):
    data = wrdata.read(path)
    del data[name]
    wrdata.write(path, data)


# each case breaks the copied run and names what the message must hold
BROKEN = {
    "settle_data": (lambda run: (run / "spec/settle/ss_temp_85/settle.dat").unlink(), "settle.dat: no such file"),
    "corner_folder": (lambda run: shutil.rmtree(run / "spec/transfer/ff"), "ff: no such run folder"),
    "sample_data": (lambda run: (run / "spec/transfer/ss_sample_1/transfer.dat").unlink(), "transfer.dat: no such file"),
    "samples": (lambda run: [shutil.rmtree(path) for path in (run / "spec/transfer").glob("*_sample_*")],
                "no mismatch samples"),
    "settle_folders": (lambda run: [shutil.rmtree(path) for path in (run / "spec/settle").iterdir()],
                       "no run folder at ss"),
    "calibration_deck": (lambda run: (run / "spec/calibration/tt/run.sp").unlink(), "run.sp: no such file"),
    "comparator_column": (lambda run: drop_column(run / "spec/calibration/tt/calibration.dat", "cmp"), "no column cmp"),
    "iout_column": (lambda run: drop_column(run / "spec/transfer/tt/transfer.dat", "iout"), "no column iout"),
    "model_record": (lambda run: (run / "spec/model/ss/parameters.json").unlink(), "parameters.json: no such file"),
    "model_sweep": (lambda run: (run / "spec/model/ff/sweep/sweep.dat").unlink(), "sweep.dat: no such file"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_run_fails_and_writes_nothing(case, run, tmp_path, capsys):
    breaking, message = BROKEN[case]
    breaking(run)
    out = tmp_path / "doc"
    assert plot(run, out) != 0
    assert message in capsys.readouterr().err
    assert not out.exists() or not any(out.iterdir())


def test_window_beyond_the_data_fails(tmp_path, capsys):
    out = tmp_path / "doc"
    assert plot_datasheet.main([str(RUN), "--run", "made-up run", "--out", str(out), "--start", "0",
                                "--stop", "30e-6"]) != 0
    assert "short of the window" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path, capsys):
    assert plot(tmp_path / "nowhere", tmp_path / "doc") != 0
    assert "no such run folder" in capsys.readouterr().err


def test_corner_label_from_the_deck():
    words = plot_datasheet.conditions(RUN / "spec" / "transfer" / "ss")
    assert words == ("ss", "1.62 V", "-20 C")
    assert plot_datasheet.label(words) == "ss, 1.62 V, −20 °C"
