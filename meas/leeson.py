"""Leeson phase-noise estimate (Lee and Hajimiri's form) from the tank's AC and noise response."""

import numpy as np

from meas.errors import MeasError

BOLTZMANN = 1.380649e-23


def kelvin(temp_c):
    temp_k = temp_c + 273.15
    if not temp_k > 0:
        raise MeasError(f"temperature {temp_c} C is below absolute zero")
    return temp_k


def tank_resonance(frequency, impedance):
    """Resonance f0, parallel loss Rp and loaded Q of a tank from its complex impedance Z(f).

    f0 is where Im Z falls through zero, Rp = Re Z there and QL = (f0/2) |d(phase)/df|.
    """
    reactance = impedance.imag
    falling = np.flatnonzero((reactance[:-1] >= 0) & (reactance[1:] < 0))
    if len(falling) != 1:
        raise MeasError(f"Im Z falls through zero {len(falling)} times in the sweep, once needed")
    i = falling[0]
    fraction = reactance[i] / (reactance[i] - reactance[i + 1])
    f0 = frequency[i] + fraction * (frequency[i + 1] - frequency[i])
    rp = impedance.real[i] + fraction * (impedance.real[i + 1] - impedance.real[i])
    phase = np.unwrap(np.angle(impedance))
    slope = (phase[i + 1] - phase[i]) / (frequency[i + 1] - frequency[i])
    ql = f0 / 2 * abs(slope)
    if not rp > 0:
        raise MeasError(f"tank loss Rp = {rp:.4g} ohm at resonance")
    if not ql >= 1:
        raise MeasError(f"loaded Q of {ql:.4g}, not a resonant tank")
    return float(f0), float(rp), float(ql)


def value_at(frequency, density, f0):
    """Density interpolated at f0, which must lie inside the sweep."""
    if not frequency[0] <= f0 <= frequency[-1]:
        raise MeasError(f"{f0 / 1e9:.4g} GHz is outside the sweep "
                        f"{frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz")
    return float(np.interp(f0, frequency, density))


def noise_factor(current_density, rp_ohm, temp_k):
    """F = 1 + (device noise) / (4kT/Rp), from the total noise current density at the tank.

    The total holds the tank's own loss noise, 4kT/Rp, so F is the total over that.
    """
    if not current_density > 0:
        raise MeasError(f"noise current density {current_density:.3g} A^2/Hz at the tank")
    factor = current_density / (4 * BOLTZMANN * temp_k / rp_ohm)
    if not (np.isfinite(factor) and factor >= 1):
        raise MeasError(f"noise factor {factor:.4g}: the tank's noise is below its own "
                        "loss noise, so the sweep or Rp is wrong")
    return float(factor)


def leeson_dbc(offset_hz, f0_hz, ql, rp_ohm, amplitude_v, noise_factor, temp_k):
    """L(df) = 10 log10[(2 F k T / Psig) (1 + (f0 / (2 QL df))^2)] in dBc/Hz, Psig = A^2 / (2 Rp)."""
    signal_power = amplitude_v ** 2 / (2 * rp_ohm)
    noise_ratio = 2 * noise_factor * BOLTZMANN * temp_k / signal_power
    shaping = 1 + (f0_hz / (2 * ql * offset_hz)) ** 2
    return float(10 * np.log10(noise_ratio * shaping))
