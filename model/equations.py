"""The model's equations in numpy, line for line as in tobquad_core.va, for the fit."""

import numpy as np

U_STEPS = 12
VD_STEPS = 8


def softplus(x):
    return np.maximum(x, 0) + np.log1p(np.exp(-np.abs(x)))


def lncosh(x):
    return np.abs(x) + np.log1p(np.exp(-2 * np.abs(x))) - np.log(2)


def smooth_abs(x, width=1e-3):
    return np.sqrt(x * x + width * width)


def inversion_levels(vg, vd, vs, p):
    """Inversion level at the source end (uf) and at the drain end (ur), in volts.

    Both follow the pinch-off voltage (vg - vt0 + dibl) / n, so the law is odd in
    vds and the body effect comes with n; vsm is the width of the weak-inversion
    corner. The barrier lowering sigma flattens out over vdibl. Velocity saturation
    keeps each end at least ksat of the other's level, which pinches the channel
    at vds = (1 - ksat) uf instead of uf.
    """
    vds = smooth_abs(vd - vs)
    dibl = p["sigma"] * p["vdibl"] * np.log1p(vds / p["vdibl"])
    pinch = (vg - p["vt0"] + dibl) / p["n"]
    source = p["vsm"] * softplus((pinch - vs) / p["vsm"])
    drain = p["vsm"] * softplus((pinch - vd) / p["vsm"])
    uf = np.sqrt(source * source + (p["ksat"] * drain) ** 2)
    ur = np.sqrt(drain * drain + (p["ksat"] * source) ** 2)
    return uf, ur


def pair_current(vg, vd, vs, p):
    """Drain current of one pair device, every voltage against the bulk (vss).

    theta softens it with the mean inversion level, ecl with the channel's own
    voltage drop (velocity saturation), and lambda adds channel-length modulation.
    """
    uf, ur = inversion_levels(vg, vd, vs, p)
    channel = uf - ur
    return (0.5 * p["beta"] * p["n"] * channel * (uf + ur)
            / (1 + p["theta"] * 0.5 * (uf + ur) + p["ecl"] * smooth_abs(channel))
            * (1 + p["lambda"] * smooth_abs(vd - vs)))


def pair_charges(vg, vd, vs, p):
    """Gate, drain and source charge of one pair device per farad of cch.

    Ward-Dutton partition of a channel whose charge runs linearly from uf at the
    source to ur at the drain, the same levels as the current: the drain takes half
    the channel at vds = 0 and 0.4 of it in saturation.
    """
    uf, ur = inversion_levels(vg, vd, vs, p)
    total = uf + ur + 1e-12
    qi = -2 / 3 * (uf * uf + uf * ur + ur * ur) / total
    qd = -(4 * uf ** 3 + 8 * uf * uf * ur + 12 * uf * ur * ur + 6 * ur ** 3) / (15 * total * total)
    qs = qi - qd
    return -(qd + qs), qd, qs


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


def drain_coefficients(p):
    return np.array([p["cd0"], p["cd1"]] + [p[f"b{k}"] for k in range(U_STEPS)]
                    + [p[f"e{k}"] for k in range(VD_STEPS)])


def drain_capacitance(vd, vt, p):
    """The drain's own capacitance with vtune held: both parts."""
    vd, vt = np.atleast_1d(vd), np.atleast_1d(vt)
    return (varactor_basis(vd, vt, p) @ varactor_coefficients(p)
            + drain_basis(vd, vt, p) @ drain_coefficients(p))
