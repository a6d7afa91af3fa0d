"""Parameters of tobquad_core.va from the held core's sweeps."""

import itertools

import numpy as np

from meas.errors import MeasError
from model.equations import (U_STEPS, VD_STEPS, channel_jacobian, drain_basis, pair_current,
                             varactor_basis, varactor_coefficients)
from model.sims import LOSS_HZ, VTUNE_SWEEP

# Index of each node in the operating-point matrices
DP, DN, GP, GN, XP, XN = range(6)


def crossing(x, y):
    """x where y first changes sign, interpolated."""
    sign = np.sign(y)
    index = np.flatnonzero(sign[:-1] != sign[1:])
    if len(index) == 0:
        raise MeasError("no crossing in the sweep")
    k = index[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def check(name, value, low, high):
    if not np.isfinite(value) or not low <= value <= high:
        raise MeasError(f"fit: {name} = {value:.4g} is outside {low:.4g} to {high:.4g}")
    return float(value)


# TAIL

def fit_tail(levels, tail, vs):
    itail = float(np.interp(vs, levels, tail))
    slope = np.polyfit(levels[np.abs(levels - vs) < 0.1], tail[np.abs(levels - vs) < 0.1], 1)[0]
    lambda_tail = max(slope / itail, 0.0)
    knee = levels < 0.4
    best = None
    for vsat in np.arange(0.01, 0.4, 0.002):
        model = itail * np.tanh(levels[knee] / vsat) * (1 + lambda_tail * (levels[knee] - vs))
        error = np.sum((model - tail[knee]) ** 2)
        if best is None or error < best[0]:
            best = (error, vsat)
    return {"itail": check("itail", itail, 1e-3, 5e-3),
            "lambda_tail": check("lambda_tail", lambda_tail, 0, 1),
            "vtail0": vs, "vsat_tail": check("vsat_tail", best[1], 0.011, 0.39)}


# PAIR CURRENT

CURRENT_NAMES = ("vt0", "n", "vsm", "sigma", "theta", "ecl", "lambda")
# Levenberg-Marquardt from each start, the best kept
CURRENT_STARTS = [(vt0, n, vsm, 0.05, 0.5, 0.5, 0.2) for vt0 in (0.3, 0.45)
                  for n in (1.1, 1.3, 1.6) for vsm in (0.04, 0.08)]
CURRENT_BOUNDS = {"vt0": (0.0, 1.0), "n": (1.0, 2.5), "vsm": (0.01, 0.3), "sigma": (0, 0.5),
                  "theta": (0, 20), "ecl": (0, 20), "lambda": (0, 6)}
# The gates swing 0.63 of the drains in antiphase, the drains' peak is held within
# 0.4 V of vdd by the device rows, and the sources ride about 0.1 V on top: each
# device moves along vds - vds0 = -(vgs - vgs0) / 0.63 within vgs0 +/- 0.3 V, and
# within 0.2 V of that line. The tail holds the pair's sum, so no device carries
# more than twice the tail's current.
GATE_RATIO = 0.63
VGS_WINDOW = 0.3
LINE_WINDOW = 0.2
CURRENT_WINDOW = 2.0


def current_points(curves, vs, vdd, levels, pair, itail):
    """The pair's sweep points as (vg, vd, vs, current), voltages against vss.

    The drain sweeps hold the source at vs; the source-level sweep holds gate
    and drain at vdd and gives the sum of both devices. Only the points inside
    the swing's window are kept.
    """
    vgs0 = vdd - vs
    points = [(vs + vgs, vs + v, vs, i) for vgs, (vds, current) in curves.items()
              if abs(vgs - vgs0) <= VGS_WINDOW + 1e-9 for v, i in zip(vds, current)]
    points += [(vdd, vdd, level, total / 2) for level, total in zip(levels, pair)
               if abs(vdd - level - vgs0) <= VGS_WINDOW + 1e-9]
    points = [(vg, vd, vsource, current) for vg, vd, vsource, current in points
              if current <= CURRENT_WINDOW * itail
              and abs(vd - vsource - vgs0 + (vg - vsource - vgs0) / GATE_RATIO) <= LINE_WINDOW]
    return (np.array(column) for column in zip(*points))


def least_squares(residual, values, valid, steps=300):
    """Levenberg-Marquardt steps on residual(values) from values; valid() rejects a trial."""
    damping = 1e-2
    error = np.sum(residual(values) ** 2)
    for _ in range(steps):
        base = residual(values)
        jacobian = np.empty((len(base), len(values)))
        for k in range(len(values)):
            step = np.zeros_like(values)
            step[k] = 1e-6 * max(abs(values[k]), 1e-3)
            jacobian[:, k] = (residual(values + step) - base) / step[k]
        normal = jacobian.T @ jacobian
        update = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30),
                                  jacobian.T @ base)
        trial = values + update
        trial_error = np.sum(residual(trial) ** 2) if valid(trial) else np.inf
        if trial_error < error:
            converged = error - trial_error < 1e-10 * error
            values, error, damping = trial, trial_error, damping / 3
            if converged:
                break
        else:
            damping *= 10
    return values


def fit_current(curves, vs, vdd, levels, pair, itail):
    """The pair law over the sweeps' points in the swing's window, in absolute error.

    Every point counts alike, in units of the device's current at the operating
    point, over the window that the swing covers, deep triode with the gate high
    included. beta is solved for at each step.
    """
    vg, vd, vsource, current = current_points(curves, vs, vdd, levels, pair, itail)
    scale = float(np.interp(vdd - vs, *zip(*sorted(
        (g, np.interp(vdd - vs, *curves[g])) for g in curves))))

    def law(values):
        shape = pair_current(vg, vd, vsource, dict(zip(CURRENT_NAMES, values), beta=1.0))
        beta = np.sum(shape * current) / np.sum(shape ** 2)
        return shape, beta

    def residual(values):
        shape, beta = law(values)
        return (beta * shape - current) / scale

    def valid(values):
        return all(low <= value <= high for value, (low, high)
                   in zip(values, (CURRENT_BOUNDS[name] for name in CURRENT_NAMES)))

    fits = [least_squares(residual, np.array(start), valid) for start in CURRENT_STARTS]
    values = min(fits, key=lambda fitted: np.sum(residual(fitted) ** 2))
    params = dict(zip(CURRENT_NAMES, (float(value) for value in values)))
    params["beta"] = float(law(values)[1])
    params["current_rms_pct"] = 100 * float(np.sqrt(np.mean(residual(values) ** 2)))
    for name in CURRENT_NAMES:
        check(name, params[name], *CURRENT_BOUNDS[name])
    params["id_op_ma"] = 1e3 * float(pair_current(vdd, vdd, vs, params))
    return params


# PAIR CHARGE

def fit_charge(grid, cross, vgs0):
    """Intrinsic charge, overlaps and gate wiring from the grid's terminal derivatives.

    grid rows: vgs, vds, then for each reading (d, g, s) its capacitance and
    conductance, one row a driven terminal (d, g, s). The drain's own derivative
    also holds the varactors, which depend on vd alone, so it enters as its change
    from the operating vgs at each vds; the source's holds the MIM, a constant.
    """
    vgs = grid[:, 0, 0]
    vds = grid[:, 0, 1]
    # measured[drive][reading]
    measured = {drive: {reading: grid[:, k, 2 + 2 * j] for j, reading in enumerate("dgs")}
                for k, drive in enumerate("dgs")}
    pairs = [("d", "g", "gdo"), ("g", "d", "gdo"), ("d", "s", "dso"), ("s", "d", "dso"),
             ("g", "s", "gso"), ("s", "g", "gso")]
    row_of = {"g": 0, "d": 1, "s": 2}
    gate_rest = cross["cdg_x"] + cross["cgs_x"] + cross["cgg_x"]
    reference = np.array([np.flatnonzero((vds == v) & (np.abs(vgs - vgs0) == np.min(
        np.abs(vgs[vds == v] - vgs0))))[0] for v in vds])
    # The oscillation spends its time within about 0.2 V of the operating point
    near = np.exp(-((vgs - vgs0) / 0.25) ** 2 - ((vds - vgs0) / 0.35) ** 2) + 0.2
    weight = np.tile(near, 9)
    best = None
    vgd = vgs - vds
    vgd_reference = vgd[reference]
    for vthq, nvtq, kdsat in itertools.product(np.arange(0.1, 0.7, 0.01),
                                               (0.03, 0.05, 0.08, 0.11, 0.15),
                                               np.arange(0.1, 1.51, 0.05)):
        jacobian = channel_jacobian(vgs, vds, vthq, nvtq, kdsat)
        rows, targets = [], []
        # unknowns: cch, cgdo, cds, cgso, cg0, the source node's constant, and the
        # overlaps' slopes against their own voltage, kgdo and kgso
        for drive, reading, overlap in pairs:
            column = np.zeros((len(vgs), 8))
            column[:, 0] = jacobian[drive][row_of[reading]]
            column[:, {"gdo": 1, "dso": 2, "gso": 3}[overlap]] = -1
            if overlap == "gdo":
                column[:, 6] = -vgd
            if overlap == "gso":
                column[:, 7] = -vgs
            rows.append(column)
            targets.append(measured[drive][reading])
        column = np.zeros((len(vgs), 8))
        column[:, 0] = jacobian["g"][0]
        column[:, [1, 3, 4]] = 1
        column[:, 6] = vgd
        column[:, 7] = vgs
        rows.append(column)
        targets.append(measured["g"]["g"] - gate_rest)
        column = np.zeros((len(vgs), 8))
        column[:, 0] = jacobian["d"][1] - jacobian["d"][1][reference]
        column[:, 6] = vgd - vgd_reference
        rows.append(column)
        targets.append(measured["d"]["d"] - measured["d"]["d"][reference])
        column = np.zeros((len(vgs), 8))
        column[:, 0] = jacobian["s"][2]
        column[:, [2, 3, 5]] = 1
        column[:, 7] = vgs
        rows.append(column)
        targets.append(measured["s"]["s"])
        a = np.vstack(rows) * weight[:, None]
        b = np.concatenate(targets) * weight
        solution, *_ = np.linalg.lstsq(a, b, rcond=None)
        error = np.sum((a @ solution - b) ** 2)
        if best is None or error < best[0]:
            residual = (a @ solution - b) / weight
            best = (error, vthq, nvtq, kdsat, solution, np.sqrt(np.mean(residual ** 2)))
    _, vthq, nvtq, kdsat, solution, rms = best
    cch, cgdo, cds, cgso, cg0, _, kgdo, kgso = solution
    return {"cch": check("cch", cch, 0, 2e-12), "vthq": vthq, "nvtq": nvtq, "kdsat": kdsat,
            "cgdo": check("cgdo", cgdo, 0, 1e-12), "cds": max(float(cds), 0.0),
            "cgso": check("cgso", cgso, 0, 1e-12), "cgb": 0.0, "cg0": max(float(cg0), 0.0),
            "kgdo": float(kgdo), "kgso": float(kgso), "charge_rms_ff": rms * 1e15}


def intrinsic(params, vgs, vds, drive, reading):
    jacobian = channel_jacobian(np.atleast_1d(vgs), np.atleast_1d(vds), params["vthq"],
                                params["nvtq"], params["kdsat"])
    return params["cch"] * jacobian[drive][{"g": 0, "d": 1, "s": 2}[reading]]


# OPERATING POINT

def fit_cross(low):
    """Wiring between the two sides of a tank, from the operating point at band 1."""
    def across(a, b):
        return -0.5 * (low[a][b] + low[b][a])

    return {"cdg_x": max(across(DP, GN), 0.0), "cds_x": max(across(DP, XN), 0.0),
            "cgs_x": max(across(GP, XN), 0.0), "cgg_x": max(across(GP, GN), 0.0),
            "cxs": check("cxs", across(XP, XN), 0.3e-12, 2e-12)}


def fit_source(low, params, vgs0, vds0):
    pair = (intrinsic(params, vgs0, vds0, "s", "s")[0] + params["cgso"] + params["kgso"] * vgs0
            + params["cds"])
    cs0 = low[XP][XP] - params["cxs"] - pair - params["cds_x"] - params["cgs_x"]
    return {"cs0": check("cs0", cs0, 0, 1e-12)}


def fit_bank(on, off):
    """Bank capacitances from the operating point in each band, each as (C, G)."""
    on_c, _ = on
    off_c, _ = off
    cx = -off_c[DP][DN]
    cbank_on = -on_c[DP][DN] - cx
    cbank_gnd = (on_c[DP][DP] - off_c[DP][DP]) - cbank_on
    return {"cx": check("cx", cx, 0, 1e-12), "cbank_on": check("cbank_on", cbank_on, 0, 1e-12),
            "cbank_gnd": check("cbank_gnd", cbank_gnd, 1e-15, 1e-12)}


# the drains swing about 0.3 V each way about vdd
SWING_WINDOW = 0.35
# largest omega R C of a series branch for which G = (omega C)^2 R holds within 1 %
LOSS_OMEGA_RC = 0.1


def fit_loss(sweep, params, vdd):
    """Series loss of the drain node against vtune and band, from the drain sweep's
    conductance at the two loss frequencies.

    Between the two frequencies each point's conductance splits into a part that
    rises as the square of frequency and a flat part (the pair's output
    conductance, which the current law holds). The first is read to vss on each
    node (G_pp + G_pn) and across the tank (-G_pn), so that the tank sees
    (G_pp - G_pn) / 2. Across the tank it is the bank's switch behind cbank_on.
    To vss it is the varactors' series resistance, a quadratic in vtune, behind
    their fitted capacitance, the bank's path to ground behind cbank_gnd, and the
    rest of the node behind cd0. Every gate level counts alike.
    """
    omega = 2 * np.pi * np.array(LOSS_HZ)
    spread = omega[1] ** 2 - omega[0] ** 2
    ground = sweep.g_pp + sweep.g_pn
    across = -sweep.g_pn
    ground_slope = (ground[:, -1] - ground[:, 0]) / spread
    across_slope = (across[:, -1] - across[:, 0]) / spread
    on = (sweep.band == 0).astype(float)
    window = np.abs(sweep.vd - vdd) <= SWING_WINDOW + 1e-9

    # BANK SWITCH
    switch = (np.mean(across_slope[window & (on == 1)])
              - np.mean(across_slope[window & (on == 0)]))
    rbank_on = switch / params["cbank_on"] ** 2

    # TO VSS
    c_varactor = varactor_basis(sweep.vd, sweep.vt, params) @ varactor_coefficients(params)
    squared = c_varactor ** 2
    basis = np.column_stack([squared, squared * sweep.vt, squared * sweep.vt ** 2,
                             on, np.ones_like(on)])[window]
    scale = np.max(np.abs(basis), axis=0)
    solution, *_ = np.linalg.lstsq(basis / scale, ground_slope[window], rcond=None)
    rv0, rv1, rv2, bank, rest = solution / scale
    residual = basis @ (solution / scale) - ground_slope[window]
    result = {"rbank_on": check("rbank_on", rbank_on, 0.1, 200),
              "rv0": float(rv0), "rv1": float(rv1), "rv2": float(rv2),
              "rbank_gnd": check("rbank_gnd", bank / params["cbank_gnd"] ** 2, 1e-3, 1e3),
              "rloss": check("rloss", rest / params["cd0"] ** 2, 1e-3, 1e3),
              "loss_rms_us": float(np.sqrt(np.mean(residual ** 2)) * np.mean(omega) ** 2 * 1e6)}
    for tune in VTUNE_SWEEP:
        check(f"varactor resistance at {tune} V", rv0 + rv1 * tune + rv2 * tune ** 2, 0, 100)
    largest = max(params["cbank_on"] * result["rbank_on"], params["cd0"] * result["rloss"],
                  params["cbank_gnd"] * result["rbank_gnd"],
                  np.max(c_varactor) * max(rv0 + rv1 * tune + rv2 * tune ** 2
                                                  for tune in VTUNE_SWEEP))
    check("omega R C of the series loss", omega[1] * largest, 0, LOSS_OMEGA_RC)
    return result


# DRAIN NODE

def fit_drain(sweep, params, vs, vdd):
    """Varactors and the rest of the drain node against vd and vtune, both bands.

    The varactors' channels return their charge through vtune, which the sweep
    reads on its own, and the rest returns to vss. The sweep runs at several
    levels of the pair's gate, whose own charge is taken out at each, so that it
    cannot settle in the varactor steps; every level counts alike.
    """
    band, vt, vd = sweep.band, sweep.vt, sweep.vd
    vg = vdd + sweep.gate
    c_self, c_tune = sweep.c_pp.mean(axis=1), -sweep.c_tune.mean(axis=1)
    on = (band == 0).astype(float)
    known = (intrinsic(params, vg - vs, vd - vs, "d", "d") + params["cgdo"]
             + params["kgdo"] * (vg - vd) + params["cds"]
             + params["cx"] + on * (params["cbank_on"] + params["cbank_gnd"])
             + params["cdg_x"] + params["cds_x"])
    rest = c_self - c_tune - known
    # the swing is about 0.3 V each way: fit the whole sweep, that part first
    weight = np.where(np.abs(vd - vdd) <= SWING_WINDOW + 1e-9, 3.0, 1.0)
    shape = {"vd0": vdd, "ustep": -0.3, "dustep": 0.1, "vstep": vdd - 0.6, "dvstep": 0.15}
    best = None
    for kbody, wstep, wdrain in itertools.product(np.arange(0, 0.41, 0.02),
                                                  (0.05, 0.07, 0.1, 0.14, 0.2),
                                                  (0.05, 0.1, 0.15, 0.2)):
        trial = dict(shape, kbody=kbody, wstep=wstep, wdrain=wdrain)
        solutions, residuals = [], []
        for basis, target in ((varactor_basis(vd, vt, trial), c_tune),
                              (drain_basis(vd, vt, trial), rest)):
            solution, *_ = np.linalg.lstsq(basis * weight[:, None], target * weight, rcond=None)
            solutions.append(solution)
            residuals.append(basis @ solution - target)
        error = sum(np.sum((residual * weight) ** 2) for residual in residuals)
        if best is None or error < best[0]:
            best = (error, trial, solutions, np.max(np.abs(residuals[0] + residuals[1])))
    _, result, (tune_part, rest_part), worst = best
    result["cv0"] = float(tune_part[0])
    result.update({f"a{k}": float(tune_part[1 + k]) for k in range(U_STEPS)})
    result["cd0"], result["cd1"] = float(rest_part[0]), float(rest_part[1])
    result.update({f"b{k}": float(rest_part[2 + k]) for k in range(U_STEPS)})
    result.update({f"e{k}": float(rest_part[2 + U_STEPS + k]) for k in range(VD_STEPS)})
    result["drain_worst_ff"] = worst * 1e15
    return result


def fit_tune(rows, params, vdd):
    """vtune's own capacitance beyond what the varactors' channels give it.

    The four drain nodes' channel charge q(u) returns through vtune, which makes
    (1 + kbody) dq/du of vtune's own capacitance each; the rest (junctions,
    wiring) is a quadratic in vtune, fitted at vd = vdd in both bands.
    """
    tune, c_tune = rows[:, 1], rows[:, 2]
    channels = 4 * (1 + params["kbody"]) * (
        varactor_basis(np.full_like(tune, vdd), tune, params) @ varactor_coefficients(params))
    coefficients = np.polyfit(tune, c_tune - channels, 2)[::-1]
    return {f"ct{k}": float(value) for k, value in enumerate(coefficients)}


def tank_capacitance(low):
    """Differential capacitance of tank I at the operating point: half the node plus across."""
    return 0.5 * (low[DP][DP] - low[DP][DN])
