"""Settling time of a sampled waveform."""

import numpy as np

from .wrdata import DataError


def settle_time(time, value, start, tolerance, final=None):
    """Seconds from start until value stays within tolerance (a fraction) of its final value.

    The final value is the last sample unless given. A waveform that is still outside the band at its last
    sample, or has no sample after start, raises DataError."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise DataError("time and value need the same length, two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise DataError("a sample is not finite")
    if np.any(np.diff(time) < 0):
        raise DataError("time runs backwards")
    if tolerance <= 0:
        raise DataError("tolerance must be positive")
    after = time >= start
    if after.sum() < 2:
        raise DataError(f"no samples after {start:g} s")
    final = value[-1] if final is None else final
    if not np.isfinite(final):
        raise DataError("the final value is not finite")
    band = tolerance * abs(final)
    if band == 0:
        raise DataError("the final value is zero, so a relative band is empty")
    outside = np.flatnonzero(after & (np.abs(value - final) > band))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise DataError("the waveform has not settled by its last sample")
    # interpolate the re-entry into the band between the last sample outside and the next one
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(value[last] - final) - band, abs(value[last + 1] - final) - band
    entry = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return max(entry - start, 0.0)
