"""Oscillation check, swing, start-up time and settled means of transient waveforms."""

import numpy as np

from meas.crossings import WINDOW, half_cycles, zero_crossings
from meas.errors import MeasError

MIN_AMPLITUDE = 0.05
SETTLE_TOLERANCE = 0.05
MIN_HALF_CYCLES = 6
MIN_SAMPLES_PER_CYCLE = 20


def check_oscillation(t, v, window=WINDOW):
    """Settled amplitude of v, the mean half-cycle envelope over the last window.

    Refused unless at least 50 mV and within 5% of the mean over the window before.
    """
    end = t[-1]
    if end - t[0] < 2 * window:
        raise MeasError(f"record of {(end - t[0]) * 1e9:.3g} ns, "
                        f"two windows of {window * 1e9:.3g} ns needed")
    # last window and the one before
    times, peaks = half_cycles(t, v)
    envelope = np.abs(peaks)
    late = envelope[times >= end - window]
    early = envelope[(times >= end - 2 * window) & (times < end - window)]
    if min(len(early), len(late)) < MIN_HALF_CYCLES:
        raise MeasError(f"{len(early)} and {len(late)} half cycles in the last two windows, "
                        f"at least {MIN_HALF_CYCLES} each needed")
    settled, before = late.mean(), early.mean()
    if settled < MIN_AMPLITUDE:
        raise MeasError(f"no oscillation: settled amplitude {settled * 1e3:.3g} mV, "
                        f"at least {MIN_AMPLITUDE * 1e3:.0f} mV needed")
    if abs(settled - before) > SETTLE_TOLERANCE * before:
        raise MeasError(f"not settled: envelope {before * 1e3:.4g} mV, then {settled * 1e3:.4g} mV")
    # a coarse time step clips the sampled peaks and so the envelope
    samples = np.count_nonzero(t >= end - window)
    if samples < MIN_SAMPLES_PER_CYCLE * len(late) / 2:
        raise MeasError(f"{samples} samples for {len(late) / 2:.3g} cycles in the window, "
                        f"at least {MIN_SAMPLES_PER_CYCLE} a cycle needed")
    return float(settled)


def swing_mvpp(t, v, window=WINDOW):
    """Peak-to-peak swing in mV: mean positive plus mean negative half-cycle peak over the last window."""
    times, peaks = half_cycles(t, v)
    late = peaks[times >= t[-1] - window]
    positive, negative = late[late >= 0], late[late < 0]
    if min(len(positive), len(negative)) < MIN_HALF_CYCLES // 2:
        raise MeasError(f"{len(positive)} positive and {len(negative)} negative half cycles "
                        f"in the window, at least {MIN_HALF_CYCLES // 2} each needed")
    return float(1e3 * (positive.mean() - negative.mean()))


def enable_time(t, en, threshold):
    """First rising crossing of en through threshold (a number or a waveform)."""
    crossings = zero_crossings(t, en - threshold, rising=True)
    if len(crossings) == 0:
        raise MeasError("en never rises through half the supply")
    return float(crossings[0])


def reach_ns(t, v, enabled_at, final):
    """Time in ns from enabled_at to the first half cycle of v at 90% of final."""
    times, peaks = half_cycles(t, v)
    reached = (times >= enabled_at) & (np.abs(peaks) >= 0.9 * final)
    if not reached.any():
        raise MeasError(f"the envelope never reaches 90% of {final * 1e3:.4g} mV after enable")
    return float((times[np.argmax(reached)] - enabled_at) * 1e9)


def envelope_error(t, v, start, final, block=1e-9):
    """Largest deviation from final of the mean half-cycle envelope in blocks from start on, as a fraction."""
    times, peaks = half_cycles(t, v)
    edges = np.arange(start, t[-1] - block / 2, block)
    if len(edges) == 0:
        raise MeasError(f"the record ends at {t[-1] * 1e9:.4g} ns, before {start * 1e9:.4g} ns")
    errors = []
    for edge in edges:
        inside = (times >= edge) & (times < edge + block)
        if np.count_nonzero(inside) < MIN_HALF_CYCLES:
            raise MeasError(f"{np.count_nonzero(inside)} half cycles in the block at "
                            f"{edge * 1e9:.4g} ns, at least {MIN_HALF_CYCLES} needed")
        errors.append(abs(np.abs(peaks[inside]).mean() / final - 1))
    return float(max(errors))


def cycle_mean(t, v, reference, start, cycles):
    """Time average of v over whole periods of reference, the first rising crossing at or after start."""
    rising = zero_crossings(t, reference, rising=True)
    rising = rising[rising >= start]
    if len(rising) < cycles + 1:
        raise MeasError(f"{len(rising)} rising crossings after {start * 1e9:.4g} ns, "
                        f"{cycles + 1} needed")
    begin, end = rising[0], rising[cycles]
    inside = (t > begin) & (t < end)
    times = np.concatenate(([begin], t[inside], [end]))
    values = np.interp(times, t, v)
    return float(np.trapezoid(values, times) / (end - begin))


def time_mean(t, v, window=WINDOW):
    """Time average of v over the last window."""
    late = t >= t[-1] - window
    if np.count_nonzero(late) < 2:
        raise MeasError("fewer than two samples in the window")
    return float(np.trapezoid(v[late], t[late]) / (t[late][-1] - t[late][0]))
