"""Phase-noise estimate: Leeson's equation (Lee and Hajimiri's form) from the tank's AC and noise
response, and the bias noise that reaches the tails through frequency pushing."""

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


def check_at_carrier(f_open_hz, carrier_hz, tolerance):
    """Refuse an open-loop resonance more than `tolerance` (relative) off the carrier."""
    offset = (f_open_hz - carrier_hz) / carrier_hz
    if not abs(offset) <= tolerance:
        raise MeasError(f"open-loop resonance {f_open_hz / 1e9:.5g} GHz is {offset * 100:+.3g} % "
                        f"off the carrier {carrier_hz / 1e9:.5g} GHz, at most "
                        f"{tolerance * 100:.3g} % allowed")


def pushing(frequencies_hz, currents_a):
    """K_I = df/diref in Hz/A from two runs at different iref."""
    (f_low, f_high), (i_low, i_high) = frequencies_hz, currents_a
    if not i_high > i_low:
        raise MeasError(f"iref of {i_low * 1e6:.4g} and {i_high * 1e6:.4g} uA, "
                        "two different currents in rising order needed")
    return float((f_high - f_low) / (i_high - i_low))


def bias_current_density(frequency, onoise, inoise, offset_hz, flatness=1e-3):
    """Noise current at iref, in A/sqrt(Hz), equivalent to the tail-gate noise at offset_hz.

    onoise/inoise is the gain from iref to the gates. Pushing is measured at DC, so
    the gate noise is referred through the gain at the bottom of the sweep: the
    input-referred density at the offset would undo the bias filter. The gain at the
    first two points must agree within `flatness`.
    """
    if not (np.all(onoise > 0) and np.all(inoise > 0)):
        raise MeasError("noise densities must be positive")
    gain = onoise / inoise
    if abs(gain[1] - gain[0]) > flatness * gain[0]:
        raise MeasError(f"gain from iref {gain[0]:.5g} ohm at {frequency[0]:.4g} Hz and "
                        f"{gain[1]:.5g} ohm at {frequency[1]:.4g} Hz: the sweep does not "
                        "start at DC")
    return value_at(frequency, onoise, offset_hz) / float(gain[0])


def bias_dbc(offset_hz, pushing_hz_per_a, current_density):
    """L(df) = 10 log10[(K_I i_n)^2 / (2 df^2)] in dBc/Hz: bias noise as frequency modulation."""
    deviation = pushing_hz_per_a * current_density
    if not abs(deviation) > 0:
        raise MeasError("no frequency deviation from the bias noise: pushing or noise is zero")
    return float(10 * np.log10(deviation ** 2 / (2 * offset_hz ** 2)))


def total_dbc(*parts_dbc):
    """Power sum of uncorrelated phase-noise parts in dBc/Hz."""
    return float(10 * np.log10(np.sum(10 ** (np.asarray(parts_dbc) / 10))))
