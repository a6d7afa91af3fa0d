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


def pair_current(vg, vd, vs, p):
    """Drain current of one pair device, every voltage against the bulk (vss).

    A charge-based law: the channel's inversion level at the source end (uf) and
    at the drain end (ur) follow the pinch-off voltage (vg - vt0 + sigma |vds|) / n,
    so the current is odd in vds and the body effect comes with n; sigma is the
    drain-induced barrier lowering. theta softens it with the mean inversion level,
    ecl with the channel's own voltage drop (velocity saturation), and lambda adds
    channel-length modulation.
    """
    pinch = (vg - p["vt0"] + p["sigma"] * smooth_abs(vd - vs)) / p["n"]
    uf = p["vsm"] * softplus((pinch - vs) / p["vsm"])
    ur = p["vsm"] * softplus((pinch - vd) / p["vsm"])
    channel = uf - ur
    return (0.5 * p["beta"] * p["n"] * channel * (uf + ur)
            / (1 + p["theta"] * 0.5 * (uf + ur) + p["ecl"] * smooth_abs(channel))
            * (1 + p["lambda"] * smooth_abs(vd - vs)))


def channel_charge(vgs, vds, vthq, nvtq, kdsat):
    """Gate and drain charge per farad of cch."""
    vgst = nvtq * softplus((vgs - vthq) / nvtq)
    vsat = kdsat * vgst + 1e-3
    vpos = 0.5 * (vds + np.sqrt(vds * vds + 1e-4))
    vdse = 0.5 * (vpos + vsat - np.sqrt((vpos - vsat) ** 2 + 1e-4))
    alpha = 1 - vdse / vsat
    qi = -vgst * 2 / 3 * (1 + alpha + alpha ** 2) / (1 + alpha)
    qd = -vgst * (4 + 8 * alpha + 12 * alpha ** 2 + 6 * alpha ** 3) / (15 * (1 + alpha) ** 2)
    return -qi, qd


def channel_jacobian(vgs, vds, vthq, nvtq, kdsat, step=1e-4):
    """d(qg, qd, qs)/d(vd, vg, vs) per farad of cch, source charge -(qg + qd)."""
    def charges(vg_delta, vd_delta, vs_delta):
        qg, qd = channel_charge(vgs + vg_delta - vs_delta, vds + vd_delta - vs_delta,
                                vthq, nvtq, kdsat)
        return np.array([qg, qd, -(qg + qd)])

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


def varactor_resistance(vt, p):
    """Series resistance of one drain's varactors, against vtune."""
    return np.maximum(p["rv0"] + p["rv1"] * vt + p["rv2"] * vt * vt, 1e-3)


def loss_slopes(vd, vt, band, p):
    """Conductance over omega squared of a drain node's series branches, to vss and
    across the tank: each branch gives (omega C)^2 R while omega R C stays small."""
    vd, vt, band = np.atleast_1d(vd), np.atleast_1d(vt), np.atleast_1d(band)
    on = (band == 0).astype(float)
    varactor = varactor_basis(vd, vt, p) @ varactor_coefficients(p)
    ground = (varactor ** 2 * varactor_resistance(vt, p) + p["cd0"] ** 2 * p["rloss"]
              + on * p["cbank_gnd"] ** 2 * p["rbank_gnd"])
    across = on * p["cbank_on"] ** 2 * p["rbank_on"]
    return ground, across
