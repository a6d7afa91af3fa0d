"""Zero crossings, frequency and half-cycle peaks of a differential waveform."""

import numpy as np

from meas.errors import MeasError

WINDOW = 3e-9


def zero_crossings(t, v, rising=True):
    """Times where v crosses zero upward (rising) or downward, interpolated linearly."""
    above = v >= 0
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def frequency(t, v, cycles=20):
    """Mean frequency over the last `cycles` periods, from rising crossings."""
    rising = zero_crossings(t, v, rising=True)
    if len(rising) < cycles + 1:
        raise MeasError(f"{len(rising)} rising crossings, {cycles + 1} needed for the frequency")
    return cycles / (rising[-1] - rising[-1 - cycles])


def frequency_after(t, v, start):
    """Mean frequency over the whole periods from the first rising crossing at or after start."""
    rising = zero_crossings(t, v, rising=True)
    rising = rising[rising >= start]
    if len(rising) < 2:
        raise MeasError(f"{len(rising)} rising crossings after {start * 1e9:.4g} ns, two needed")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def half_cycles(t, v):
    """Time and signed value of the largest |v| between each pair of consecutive zero crossings."""
    above = v >= 0
    edges = np.flatnonzero(above[:-1] != above[1:]) + 1
    times, peaks = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        peak = start + np.argmax(np.abs(v[start:stop]))
        times.append(t[peak])
        peaks.append(v[peak])
    return np.array(times), np.array(peaks)
