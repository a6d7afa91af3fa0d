"""The model's equations in numpy, line for line as in tobquad_core.va, for the fit."""

import numpy as np

U_STEPS = 12
VD_STEPS = 8


# Boltzmann's constant over the electron charge, as constants.vams gives them
K_OVER_Q = 1.3806503e-23 / 1.602176462e-19
NEWTON_STEPS = 5


def softplus(x):
    return np.maximum(x, 0) + np.log1p(np.exp(-np.abs(x)))


def smooth_abs(x, width=1e-3):
    return np.sqrt(x * x + width * width)


def thermal_voltage(p):
    return K_OVER_Q * (p["temp"] + 273.15)


def inversion_charge(x):
    """q with 2 q + ln q = x, by Newton steps on ln q.

    The start is ln(1 + exp(x / 2)), and x itself below -30, where that start
    underflows. A fixed count of steps keeps q smooth in x: five take every x of
    a sweep or a transient to rounding.
    """
    x = np.asarray(x, dtype=float)
    y = np.where(x < -30, x, np.log(softplus(np.maximum(x, -30) / 2)))
    for _ in range(NEWTON_STEPS):
        q = np.exp(y)
        y = y - (2 * q + y - x) / (2 * q + 1)
    return np.exp(y)


def inversion_charges(vg, vd, vs, p):
    """Normalised inversion charge at the source end (qf) and the drain end (qr).

    EKV's v_p - v_x = U_T (2 q + ln q) at each end, with the gate moving the
    pinch-off voltage by 1/n and the channel's own potential entering with nb/n,
    so that n is the gate's slope and nb - 1 the body effect's share of gm. The
    barrier lowering sigma flattens out over vdibl.
    """
    ut = thermal_voltage(p)
    vds = smooth_abs(vd - vs)
    dibl = p["sigma"] * p["vdibl"] * np.log1p(vds / p["vdibl"])
    gate = vg - p["vt0"] + dibl
    qf = inversion_charge((gate - p["nb"] * vs) / (p["n"] * ut))
    qr = inversion_charge((gate - p["nb"] * vd) / (p["n"] * ut))
    return qf, qr


def pair_current(vg, vd, vs, p):
    """Drain current of one pair device, every voltage against the bulk (vss).

    I_spec [(qf^2 + qf) - (qr^2 + qr)], odd in vds. Velocity saturation keeps each
    end at least ksat of the other's charge, so the channel pinches before qr
    reaches zero; theta softens the current with the mean inversion charge, ecl
    with the channel's own drop, and lambda adds channel-length modulation.
    """
    ut = thermal_voltage(p)
    qf, qr = inversion_charges(vg, vd, vs, p)
    forward = np.sqrt(qf * qf + (p["ksat"] * qr) ** 2)
    reverse = np.sqrt(qr * qr + (p["ksat"] * qf) ** 2)
    spec = 2 * p["n"] * p["beta"] * ut * ut
    return (spec * ((forward * forward + forward) - (reverse * reverse + reverse))
            / (1 + p["theta"] * ut * (forward + reverse)
               + p["ecl"] * smooth_abs(2 * ut * (forward - reverse)))
            * (1 + p["lambda"] * smooth_abs(vd - vs)))


def pair_charges(vg, vd, vs, p):
    """Gate, drain and source charge of one pair device per farad of cch.

    EKV's Ward-Dutton partition of the channel between qf and qr, in units of
    2 n U_T so that cch is the gate's capacitance in strong inversion: the drain
    takes half the channel at vds = 0 and 0.4 of it in saturation.
    """
    ut = thermal_voltage(p)
    qf, qr = inversion_charges(vg, vd, vs, p)
    xf, xr = qf + 0.5, qr + 0.5
    total = xf + xr
    qi = 1 - 4 / 3 * (xf * xf + xf * xr + xr * xr) / total
    qd = 0.5 - 4 / 15 * (3 * xr ** 3 + 6 * xr * xr * xf + 4 * xr * xf * xf + 2 * xf ** 3) / (
        total * total)
    qs = qi - qd
    scale = 2 * p["n"] * ut
    return -scale * (qd + qs), scale * qd, scale * qs


def charge_jacobian(vg, vd, vs, p, step=1e-4):
    """d(qg, qd, qs)/d(vd, vg, vs) per farad of cch, every terminal against the bulk."""
    def charges(vg_delta, vd_delta, vs_delta):
        return np.array(pair_charges(vg + vg_delta, vd + vd_delta, vs + vs_delta, p))

    columns = {}
    for name, delta in (("d", (0, 1, 0)), ("g", (1, 0, 0)), ("s", (0, 0, 1))):
        up = charges(*(step * d for d in delta))
        down = charges(*(-step * d for d in delta))
        columns[name] = (up - down) / (2 * step)
    # rows g, d, s; columns by driven terminal
    return columns


def step_capacitance(x, width, first, spacing, count):
    """dq/dx of each tanh step of the drain charge, one column a step."""
    centres = first + spacing * np.arange(count)
    return 0.5 * (1 + np.tanh((np.atleast_1d(x)[:, None] - centres[None, :]) / width))


def varactor_basis(vd, vt, p):
    """dq/dvd of the charge that returns through vtune: the varactors' channels."""
    u = vd - (1 + p["kbody"]) * vt
    return np.column_stack([np.ones_like(vd),
                            step_capacitance(u, p["wstep"], p["ustep"], p["dustep"], U_STEPS)])


def drain_basis(vd, vt, p):
    """dq/dvd of the rest of the drain node, which returns to vss."""
    u = vd - (1 + p["kbody"]) * vt
    return np.column_stack([np.ones_like(vd), vd - p["vd0"],
                            step_capacitance(u, p["wstep"], p["ustep"], p["dustep"], U_STEPS),
                            step_capacitance(vd, p["wdrain"], p["vstep"], p["dvstep"], VD_STEPS)])


def varactor_coefficients(p):
    return np.array([p["cv0"]] + [p[f"a{k}"] for k in range(U_STEPS)])
