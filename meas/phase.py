"""Relative phase of differential outputs and the quadrature error of four phases."""

import numpy as np

from meas.crossings import WINDOW, frequency, zero_crossings
from meas.errors import MeasError
from meas.pick import worst

MIN_EDGES = 5


def wrap_deg(angle):
    """Angle in degrees wrapped into (-180, 180]."""
    return angle - 360.0 * np.ceil((angle - 180.0) / 360.0)


def _circular_mean_deg(angles):
    center = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(angles)))))
    return wrap_deg(center + np.mean(wrap_deg(angles - center)))


def _edge_leads_deg(a_times, b_times, period):
    # B's crossing at or after each of A's, so a lead near 90 never takes the wrong neighbour
    following = np.searchsorted(b_times, a_times)
    paired = following < len(b_times)
    delay = b_times[following[paired]] - a_times[paired]
    if (delay > 1.1 * period).any():
        raise MeasError("a crossing of the lagging signal is missing")
    return 360.0 * delay / period


def lead_deg(t, a, b, frequency_hz=None, window=WINDOW):
    """Phase in degrees by which a leads b over the last window, in (-180, 180].

    Rising and falling edges are averaged with equal weight, so a duty-cycle
    offset moves them in opposite directions and cancels.
    """
    if frequency_hz is None:
        frequency_hz = frequency(t, a)
    period = 1.0 / frequency_hz
    start = t[-1] - window
    means = []
    for rising in (True, False):
        a_times = zero_crossings(t, a, rising)
        leads = _edge_leads_deg(a_times[a_times >= start], zero_crossings(t, b, rising), period)
        if len(leads) < MIN_EDGES:
            edge = "rising" if rising else "falling"
            raise MeasError(f"{len(leads)} {edge} crossing pairs in the window, "
                            f"at least {MIN_EDGES} needed")
        means.append(_circular_mean_deg(leads))
    return float(wrap_deg(means[0] + wrap_deg(means[1] - means[0]) / 2))


def pair_errors_deg(t, lo0, lo90, lo180, lo270, window=WINDOW):
    """I/Q error implied by each adjacent pair 0-90, 90-180, 180-270, 270-0."""
    frequency_hz = frequency(t, lo0)
    outputs = (lo0, lo90, lo180, lo270)
    leads = np.array([lead_deg(t, outputs[k], outputs[(k + 1) % 4], frequency_hz, window)
                      for k in range(4)])
    # Measured from +90 or -90 by the direction of the sequence, so a swapped
    # I and Q reads as the opposite error rather than as one near 180.
    direction = 1.0 if leads.mean() >= 0 else -1.0
    return (leads - 90.0 * direction) * np.array([1.0, -1.0, 1.0, -1.0])


def quadrature_error_deg(t, lo0, lo90, lo180, lo270, window=WINDOW):
    """The pair error of largest magnitude, sign kept."""
    return worst(pair_errors_deg(t, lo0, lo90, lo180, lo270, window))
