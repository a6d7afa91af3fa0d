"""The model bench: fit tobquad_core.va to the core at this corner, then compare frequencies."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from meas.__main__ import figure_line
from meas.errors import MeasError
from model import fit, sims

POINTS = [(band, vtune) for band in (0, 1) for vtune in (0.1, 0.6, 1.1)]
NOT_PARAMETERS = ("current_rms_pct", "id_op_ma", "charge_rms_ff", "drain_worst_ff", "ctank",
                  "loss_rms_us")


def environment():
    env = {}
    for key, name in (("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST"),
                      ("folder", "SIGNOFF_DIR"), ("vdd", "SIGNOFF_VDD")):
        if not os.environ.get(name):
            raise MeasError(f"{name} is not set")
        env[key] = os.environ[name]
    env["vdd"] = float(env["vdd"])
    for key in ("header", "netlist", "folder"):
        if not Path(env[key]).exists():
            raise MeasError(f"{env[key]} does not exist")
    return env


def fit_model(folder, env):
    vdd = env["vdd"]

    # OPERATING POINT
    source_levels, pair, tail = sims.source_level(folder, env)
    vs = round(fit.crossing(source_levels, pair - tail), 4)
    params = {"vband": vdd / 2, "ven": vdd / 2}

    # TAIL AND PAIR CURRENT
    levels, tail = sims.tail_sweep(folder, env, vs)
    params.update(fit.fit_tail(levels, tail, vs))
    params["ctail"] = fit.check("ctail", sims.tail_capacitance(folder, env, vs), 10e-15, 1e-12)
    curves, rs = sims.pair_dc(folder, env, vs)
    params["rs"] = fit.check("rs", rs, 1, 50)
    params.update(fit.fit_current(curves, vs, vdd, source_levels, pair, params["itail"]))

    # CHARGES
    on = sims.operating_matrix(folder, env, vs, sims.AC_HZ, 0)
    off = sims.operating_matrix(folder, env, vs, sims.AC_HZ, 1)
    params.update(fit.fit_cross(off[0]))
    params.update(fit.fit_charge(sims.pair_charge(folder, env, vs), params, vdd - vs))
    params.update(fit.fit_source(off[0], params, vdd - vs, vdd - vs))
    params.update(fit.fit_bank(on, off))
    drain, tune = sims.drain_sweep(folder, env, vs)
    params.update(fit.fit_drain(drain, params, vs, vdd))
    params.update(fit.fit_tune(tune, params, vdd))
    params.update(fit.fit_loss(drain, params, vdd))
    params["ctank"] = fit.tank_capacitance(on[0])
    return params


def card(params):
    values = " ".join(f"{name}={value:.6g}" for name, value in sorted(params.items())
                      if name not in NOT_PARAMETERS)
    return f".model tobquad_core_fit tobquad_core {values}"


def main():
    try:
        env = environment()
        folder = env["folder"]
        params = fit_model(folder, env)
        model_card = card(params)
        Path(folder, "tobquad_core_fit.spice").write_text(model_card + "\n")
        transistor_top = (sims.ROOT / "cells" / "tobquad.spice").read_text()
        model_top = sims.model_top(model_card)
        figures = []

        # BLOCK CHECK
        vs = params["vtail0"]
        transistors = sims.block_check(folder, env, vs, "check_transistors", sims.CORE_LINE)
        model = sims.block_check(folder, env, vs, "check_model", sims.model_core_line(model_card))
        c_errors, g_errors = [], []
        for (band, vtune, _), (g_t, c_t), (g_m, c_m) in zip(sims.CHECK_POINTS, transistors, model):
            tag = f"b{band}_{int(round(vtune * 100)):03d}"
            c_errors.append(100 * (c_m / c_t - 1))
            g_errors.append(100 * (g_m - g_t) / abs(g_t))
            figures += [(f"check_c_{tag}_ff", c_t * 1e15), (f"check_g_{tag}_ms", g_t * 1e3),
                        (f"check_c_err_{tag}_pct", c_errors[-1]),
                        (f"check_g_err_{tag}_pct", g_errors[-1])]
        figures += [("check_c_pct", max(abs(error) for error in c_errors)),
                    ("check_g_pct", max(abs(error) for error in g_errors))]

        # THE SIX POINTS
        errors = []
        for band, vtune in POINTS:
            tag = f"b{band}_{int(round(vtune * 10)):02d}"
            f_transistors, swing_transistors = sims.transient(folder, env, f"transistors_{tag}",
                                                              transistor_top, band, vtune)
            f_model, swing_model = sims.transient(folder, env, f"model_{tag}", model_top,
                                                  band, vtune)
            error = 100 * (f_model / f_transistors - 1)
            errors.append(abs(error))
            figures += [(f"f_transistors_{tag}_ghz", f_transistors / 1e9),
                        (f"f_model_{tag}_ghz", f_model / 1e9), (f"err_{tag}_pct", error),
                        (f"swing_ratio_{tag}", swing_model / swing_transistors)]
        figures.append(("freq_err_pct", max(errors)))
        figures += [("fit_current_rms_pct", params["current_rms_pct"]),
                    ("fit_itail_ma", 1e3 * params["itail"]),
                    ("fit_charge_rms_ff", params["charge_rms_ff"]),
                    ("fit_drain_worst_ff", params["drain_worst_ff"])]
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures.append(("cpu_s", usage.ru_utime + usage.ru_stime))
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasError(f"{name} is not finite")
    except MeasError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(figure_line(name, value) for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
