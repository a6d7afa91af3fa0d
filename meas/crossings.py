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


def vertex(t, v, index):
    """Time and value of the parabola's vertex through samples index - 1, index, index + 1.

    A sampled peak lies up to A (1 - cos(omega h / 2)) below the waveform's, 0.3 %
    at 6 GHz with a 4 ps step; the vertex of the three samples about it, which may
    be unevenly spaced, takes that back. The sample stands where it has no
    neighbour on both sides or where the three do not bend towards it.
    """
    if index <= 0 or index >= len(v) - 1:
        return t[index], v[index]
    t0, t1, t2 = t[index - 1], t[index], t[index + 1]
    v0, v1, v2 = v[index - 1], v[index], v[index + 1]
    slope_left = (v1 - v0) / (t1 - t0)
    slope_right = (v2 - v1) / (t2 - t1)
    curvature = (slope_right - slope_left) / (t2 - t0)   # half the second derivative
    if curvature == 0 or np.sign(curvature) == np.sign(v1):
        return t1, v1
    # v(t) = v1 + b (t - t1) + curvature (t - t1)^2 through the three samples
    b = slope_left + curvature * (t1 - t0)
    shift = -b / (2 * curvature)
    if not t0 <= t1 + shift <= t2:
        return t1, v1
    return t1 + shift, v1 + b * shift + curvature * shift ** 2


def peak_abs(t, v):
    """Largest |v|, at the vertex through its largest sample and their neighbours."""
    index = int(np.argmax(np.abs(v)))
    return abs(vertex(t, v, index)[1])


def half_cycles(t, v):
    """Time and signed value of the largest |v| between each pair of consecutive zero crossings.

    Each peak is the vertex through the largest sample and its neighbours.
    """
    above = v >= 0
    edges = np.flatnonzero(above[:-1] != above[1:]) + 1
    times, peaks = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        peak = start + np.argmax(np.abs(v[start:stop]))
        time, value = vertex(t, v, peak)
        times.append(time)
        peaks.append(value)
    return np.array(times), np.array(peaks)
