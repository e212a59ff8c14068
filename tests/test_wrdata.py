from pathlib import Path

import numpy as np
import pytest

from measure import wrdata
from measure.wrdata import DataError

CASES = Path(__file__).parent / "cases" / "measure"


def test_reads_ngspice_output():
    data = wrdata.read(CASES / "wrdata_tran.dat")
    assert list(data) == ["time", "vnode", "iload"]
    assert data["time"][-1] == pytest.approx(1e-6)

    # 2 uA/us ramp into 100 kohm || 1 pF lags by one time constant of 0.1 us
    assert data["iload"][-1] == pytest.approx(1.8e-6, rel=1e-3)
    assert np.allclose(data["vnode"], data["iload"] * 100e3, rtol=1e-6)


def test_column_ignores_case():
    data = wrdata.read(CASES / "wrdata_tran.dat")
    assert wrdata.column(data, "iLoad") is data["iload"]


def test_round_trip(tmp_path):
    path = tmp_path / "round.dat"
    wrdata.write(path, {"time": [0, 1e-6, 2e-6], "iout": [1e-6, -2.5e-6, 3e-9]})
    data = wrdata.read(path)
    assert data["iout"].tolist() == [1e-6, -2.5e-6, 3e-9]


def test_missing_file(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        wrdata.read(tmp_path / "absent.dat")


def test_missing_column():
    data = wrdata.read(CASES / "wrdata_tran.dat")
    with pytest.raises(DataError, match="no column iout"):
        wrdata.column(data, "iout")


@pytest.mark.parametrize("text, message", [
    ("", "no data rows"),
    ("time iout\n", "no data rows"),
    ("time iout\n0 1e-6\n1e-6\n", ":3: 1 columns"),
    ("time iout\n0 1e-6\n\n1e-6 2e-6x\n", ":4: not a number"),
    ("time iout\n0 nan\n", "not finite"),
    ("0 1e-6\n1e-6 2e-6\n", "no column names"),
    ("time iout IOUT\n0 1 2\n", "repeats"),
])
def test_garbled(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(DataError, match=message):
        wrdata.read(path)


def test_binary(tmp_path):
    path = tmp_path / "raw.dat"
    path.write_bytes(b"time iout\n\xff\xfe\x00\x01\n")
    with pytest.raises(DataError):
        wrdata.read(path)
