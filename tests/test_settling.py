import numpy as np
import pytest

from measure.settling import settle_time
from measure.wrdata import DataError


def exponential(start, initial, final, tau, stop, points=4001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, value


def test_exponential_rise():
    time, value = exponential(1e-6, 1e-6, 5e-6, 0.2e-6, 6e-6)
    expected = 0.2e-6 * np.log(4e-6 / (0.01 * 5e-6))
    assert settle_time(time, value, 1e-6, 0.01) == pytest.approx(expected, rel=2e-3)


def test_band_is_relative_to_final():
    # 1% of 1 uA is a tighter band than 1% of 5 uA, so the fall takes longer
    time, value = exponential(1e-6, 5e-6, 1e-6, 0.2e-6, 6e-6)
    expected = 0.2e-6 * np.log(4e-6 / (0.01 * 1e-6))
    assert settle_time(time, value, 1e-6, 0.01) == pytest.approx(expected, rel=2e-3)


def test_given_final():
    time, value = exponential(0, 0, 2.0, 1.0, 20.0)
    assert settle_time(time, value, 0, 0.1, final=2.0) == pytest.approx(np.log(10 / 1.0), rel=2e-3)


def test_already_settled():
    time = np.linspace(0, 1, 11)
    assert settle_time(time, np.full(11, 3.0), 0.5, 0.01) == 0.0


def test_ringing_counts_last_exit():
    time = np.linspace(0, 10, 10001)
    value = 1 + np.exp(-time / 2) * np.cos(2 * np.pi * time)
    seconds = settle_time(time, value, 0, 0.05)
    tail = value[time >= seconds + 0.01]
    assert np.all(np.abs(tail - 1) <= 0.05)
    assert np.any(np.abs(value[time >= seconds - 0.05] - 1) > 0.05)


@pytest.mark.parametrize("time, value, start, message", [
    ([0, 2, 1, 3], [1, 1, 1, 1], 0, "backwards"),
    ([0, 1, 2, 3], [1, np.nan, 1, 1], 0, "not finite"),
    ([0, 1, 2], [1, 1], 0, "same length"),
    ([0, 1, 2, 3], [0, 0, 0, 0], 0, "zero"),
    ([0, 1, 2, 3], [1, 1, 1, 1], 2.5, "no samples after"),
])
def test_bad_input(time, value, start, message):
    with pytest.raises(DataError, match=message):
        settle_time(time, value, start, 0.01)


def test_not_settled_by_the_end():
    with pytest.raises(DataError, match="not settled"):
        settle_time([0, 1, 2, 3], [0, 1, 0, 1], 0, 0.01, final=2.0)
