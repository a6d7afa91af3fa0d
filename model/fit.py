"""Parameters of tobquad_core.va from the held core's sweeps."""

import itertools

import numpy as np

from meas.errors import MeasError
from model.equations import (U_STEPS, VD_STEPS, charge_jacobian, drain_basis, pair_current,
                             varactor_basis, varactor_coefficients)
from model.sims import LOSS_HZ, PAIR_FINE_STEP, VTUNE_SWEEP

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

CURRENT_NAMES = ("vt0", "n", "nb", "sigma", "vdibl", "ksat", "theta", "ecl", "lambda")
# Levenberg-Marquardt from each start, the best kept
CURRENT_STARTS = [(vt0, n, nb, sigma, 0.4, 0.5, 0.5, ecl, 0.2) for vt0 in (0.3, 0.45)
                  for n in (1.1, 1.3, 1.6) for nb in (1.05, 1.3) for sigma in (0.05, 0.15)
                  for ecl in (0.5, 3)]
CURRENT_BOUNDS = {"vt0": (0.0, 1.0), "n": (1.0, 2.5), "nb": (1.0, 2.5), "sigma": (0, 0.5),
                  "vdibl": (0.01, 5), "ksat": (0, 0.95), "theta": (0, 20), "ecl": (0, 20),
                  "lambda": (0, 6)}

# SWING
# Each point is weighted by the time an oscillating device spends near it, set
# from the circuit before any comparison. Transistor transients at band 1, vtune
# 0.35 and 0.85 V (tt) put the gate at 0.68 of the drain in antiphase and the
# source at 0.30 of it, 80 degrees ahead (the other tank through S2); the drain
# swings 0.2 V at the least and its peak stays within 0.4 V of vdd at the most.
# The floor keeps every point of every sweep in the fit.
GATE_RATIO = 0.68
SOURCE_RATIO = 0.3
SOURCE_PHASE = np.radians(80)
DRAIN_AMPLITUDES = (0.2, 0.25, 0.3, 0.35, 0.4)
SWING_SPREAD = 0.04
SWING_FLOOR = 0.05
SOURCE_STEP_WEIGHT = 0.25


def swing_density(vgs, vds, vgs0, vds0):
    """Time the oscillation spends near each (vgs, vds), 1 at its most."""
    phase = np.linspace(0, 2 * np.pi, 72, endpoint=False)
    density = np.zeros(np.broadcast(vgs, vds).shape)
    for amplitude in DRAIN_AMPLITUDES:
        drain = amplitude * np.cos(phase)
        source = SOURCE_RATIO * amplitude * np.cos(phase + SOURCE_PHASE)
        path_vgs = vgs0 - GATE_RATIO * drain - source
        path_vds = vds0 + drain - source
        density = density + np.sum(np.exp(
            -((np.asarray(vgs)[..., None] - path_vgs) ** 2
              + (np.asarray(vds)[..., None] - path_vds) ** 2) / (2 * SWING_SPREAD ** 2)), axis=-1)
    reference = np.max(density)
    return density / reference if reference > 0 else density


def spacing(levels):
    """Width of the band that each of the sorted levels stands for."""
    levels = np.asarray(levels, dtype=float)
    edges = np.concatenate([[levels[0]], 0.5 * (levels[1:] + levels[:-1]), [levels[-1]]])
    return np.diff(edges)


def current_points(curves, vs, vdd, levels, pair):
    """The pair's sweep points as (vg, vd, vs, current, swing, weight), voltages against vss.

    The drain sweeps hold the source at vs; the source-level sweep holds gate and
    drain at vdd and gives the sum of both devices. Every point is kept: each
    drain-sweep point stands for its band of gate levels, and the source-level
    sweep counts as a quarter of one fine gate level near the operating point.
    """
    vgs0 = vdd - vs
    gates = sorted(curves)
    widths = dict(zip(gates, spacing(gates)))
    vg, vd, vsource, current, band = [], [], [], [], []
    for vgs in gates:
        vds, drain_current = curves[vgs]
        vg += [vs + vgs] * len(vds)
        vd += list(vs + vds)
        vsource += [vs] * len(vds)
        current += list(drain_current)
        band += [widths[vgs]] * len(vds)
    vg += [vdd] * len(levels)
    vd += [vdd] * len(levels)
    vsource += list(levels)
    current += list(np.asarray(pair) / 2)
    band += [SOURCE_STEP_WEIGHT * PAIR_FINE_STEP] * len(levels)
    vg, vd, vsource, current, band = (np.array(column, dtype=float)
                                      for column in (vg, vd, vsource, current, band))
    swing = swing_density(vg - vsource, vd - vsource, vgs0, vgs0)
    return vg, vd, vsource, current, swing, (swing + SWING_FLOOR) * band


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


def fit_current(curves, vs, vdd, levels, pair, temp):
    """The pair law over every sweep point, weighted by the swing's dwell.

    Errors are in units of the device's current at the operating point (gate and
    drain at vdd). beta is solved for at each step; temp is the run's, in C.
    """
    vg, vd, vsource, current, swing, weight = current_points(curves, vs, vdd, levels, pair)
    scale = float(np.interp(vdd - vs, *zip(*sorted(
        (g, np.interp(vdd - vs, *curves[g])) for g in curves))))
    root = np.sqrt(weight)

    def law(values):
        trial = dict(zip(CURRENT_NAMES, values), beta=1.0, temp=temp)
        shape = pair_current(vg, vd, vsource, trial)
        beta = np.sum(weight * shape * current) / np.sum(weight * shape ** 2)
        return shape, beta

    def error(values):
        shape, beta = law(values)
        return (beta * shape - current) / scale

    def residual(values):
        return root * error(values)

    def valid(values):
        return all(low <= value <= high for value, (low, high)
                   in zip(values, (CURRENT_BOUNDS[name] for name in CURRENT_NAMES)))

    fits = [least_squares(residual, np.array(start), valid) for start in CURRENT_STARTS]
    values = min(fits, key=lambda fitted: np.sum(residual(fitted) ** 2))
    params = dict(zip(CURRENT_NAMES, (float(value) for value in values)))
    params["beta"] = float(law(values)[1])
    params["temp"] = float(temp)
    final = error(values)
    params["current_rms_pct"] = 100 * float(np.sqrt(np.sum(swing * final ** 2) / np.sum(swing)))
    params["current_all_rms_pct"] = 100 * float(np.sqrt(np.mean(final ** 2)))
    for name in CURRENT_NAMES:
        check(name, params[name], *CURRENT_BOUNDS[name])
    params["id_op_ma"] = 1e3 * float(pair_current(vdd, vdd, vs, params))
    return params


def law_small_signal(params, vg, vd, vs, step=1e-4):
    """gm, gds and gmb of the pair law, gmb from the four derivatives' zero sum."""
    def slope(dg, dd, ds):
        return float(pair_current(vg + dg, vd + dd, vs + ds, params)
                     - pair_current(vg - dg, vd - dd, vs - ds, params)) / (2 * step)

    gm, gds, gs = slope(step, 0, 0), slope(0, step, 0), slope(0, 0, step)
    return {"gm": gm, "gds": gds, "gmb": -(gm + gds + gs)}


# PAIR CHARGE

def fit_charge(grid, params, vs, vdd):
    """Intrinsic charge, overlaps and gate wiring from the grid's terminal derivatives.

    grid rows: vgs, vds, then for each reading (d, g, s) its capacitance and
    conductance, one row a driven terminal (d, g, s). The channel's charges come
    from the current law's own inversion charges, so only cch, the overlaps and the
    wiring are left, and they enter linearly. The drain's own derivative also
    holds the varactors, which depend on vd alone, so it enters as its change from
    the operating vgs at each vds; the source's holds the MIM, a constant. Each
    point is weighted by the swing's dwell near it, with the same floor as the law.
    """
    vgs = grid[:, 0, 0]
    vds = grid[:, 0, 1]
    vgs0 = vdd - vs
    # measured[drive][reading]
    measured = {drive: {reading: grid[:, k, 2 + 2 * j] for j, reading in enumerate("dgs")}
                for k, drive in enumerate("dgs")}
    pairs = [("d", "g", "gdo"), ("g", "d", "gdo"), ("d", "s", "dso"), ("s", "d", "dso"),
             ("g", "s", "gso"), ("s", "g", "gso")]
    row_of = {"g": 0, "d": 1, "s": 2}
    gate_rest = params["cdg_x"] + params["cgs_x"] + params["cgg_x"]
    reference = np.array([np.flatnonzero((vds == v) & (np.abs(vgs - vgs0) == np.min(
        np.abs(vgs[vds == v] - vgs0))))[0] for v in vds])
    weight = np.tile(np.sqrt(swing_density(vgs, vds, vgs0, vgs0) + SWING_FLOOR), 9)
    vgd = vgs - vds
    jacobian = charge_jacobian(vs + vgs, vs + vds, np.full_like(vgs, vs), params)

    # unknowns: cch, cgdo, cds, cgso, cg0, the source node's constant, and the
    # overlaps' slopes against their own voltage, kgdo and kgso
    rows, targets = [], []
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
    column[:, 6] = vgd - vgd[reference]
    rows.append(column)
    targets.append(measured["d"]["d"] - measured["d"]["d"][reference])
    column = np.zeros((len(vgs), 8))
    column[:, 0] = jacobian["s"][2]
    column[:, [2, 3, 5]] = 1
    column[:, 7] = vgs
    rows.append(column)
    targets.append(measured["s"]["s"])
    a = np.vstack(rows)
    b = np.concatenate(targets)
    solution, *_ = np.linalg.lstsq(a * weight[:, None], b * weight, rcond=None)
    residual = a @ solution - b
    cch, cgdo, cds, cgso, cg0, _, kgdo, kgso = solution
    return {"cch": check("cch", cch, 0, 5e-12),
            "cgdo": check("cgdo", cgdo, 0, 1e-12), "cds": max(float(cds), 0.0),
            "cgso": check("cgso", cgso, 0, 1e-12), "cgb": 0.0, "cg0": max(float(cg0), 0.0),
            "kgdo": float(kgdo), "kgso": float(kgso),
            "charge_rms_ff": float(np.sqrt(np.sum(weight ** 2 * residual ** 2)
                                           / np.sum(weight ** 2))) * 1e15}


def intrinsic(params, vgs, vds, drive, reading):
    """The channel's share of a terminal derivative, its source at vtail0."""
    vgs, vds = np.atleast_1d(vgs), np.atleast_1d(vds)
    vs = np.full(np.broadcast(vgs, vds).shape, params["vtail0"])
    jacobian = charge_jacobian(vs + vgs, vs + vds, vs, params)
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
