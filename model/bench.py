"""The model bench: fit tobquad_core.va to the core at this corner, then compare frequencies."""

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas.__main__ import figure_line
from meas.errors import MeasError
from model import fit, sims

POINTS = [(band, vtune) for band in (0, 1) for vtune in (0.1, 0.6, 1.1)]
# The block check's and the six points' runs are independent: three at a time,
# each ngspice on one thread
JOBS = 3
# temp is the run's, which the model reads as $temperature
NOT_PARAMETERS = ("current_rms_pct", "current_all_rms_pct", "id_op_ma", "charge_rms_ff",
                  "drain_worst_ff", "ctank", "bank_loss", "loss_rms_us", "temp")


def environment():
    env = {}
    for key, name in (("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST"),
                      ("folder", "SIGNOFF_DIR"), ("vdd", "SIGNOFF_VDD"),
                      ("temp", "SIGNOFF_TEMP")):
        if not os.environ.get(name):
            raise MeasError(f"{name} is not set")
        env[key] = os.environ[name]
    for key in ("vdd", "temp"):
        try:
            env[key] = float(env[key])
        except ValueError:
            raise MeasError(f"{key} = {env[key]!r} is not a number") from None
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
    params.update(fit.fit_current(curves, vs, vdd, source_levels, pair, env["temp"]))

    # CHARGES
    on = sims.operating_matrix(folder, env, vs, sims.AC_HZ, 0)
    off = sims.operating_matrix(folder, env, vs, sims.AC_HZ, 1)
    params.update(fit.fit_cross(off[0]))
    params.update(fit.fit_charge(sims.pair_charge(folder, env, vs), params, vs, vdd))
    params.update(fit.fit_source(off[0], params, vdd - vs, vdd - vs))
    params.update(fit.fit_bank(on, off))
    drain, tune = sims.drain_sweep(folder, env, vs)
    params.update(fit.fit_drain(drain, params, vs, vdd))
    params.update(fit.fit_tune(tune, params, vdd))
    params.update(fit.fit_loss(drain, params, vdd))
    params["ctank"] = fit.tank_capacitance(on[0])
    return params


def law_figures(params, device, vdd):
    """The law's fit over the swing, and its gm, gds and gmb against the held device's."""
    law = fit.law_small_signal(params, vdd, vdd, params["vtail0"])
    figures = [("fit_current_rms_pct", params["current_rms_pct"]),
               ("fit_current_all_rms_pct", params["current_all_rms_pct"])]
    for name in ("gm", "gds", "gmb"):
        figures += [(f"op_{name}_ms", 1e3 * device[name]), (f"law_{name}_ms", 1e3 * law[name]),
                    (f"law_{name}_err_pct", 100 * (law[name] / device[name] - 1))]
    return figures


def card(params):
    values = " ".join(f"{name}={value:.6g}" for name, value in sorted(params.items())
                      if name not in NOT_PARAMETERS)
    return f".model tobquad_core_fit tobquad_core {values}"


def main():
    try:
        env = environment()
        folder, vdd = env["folder"], env["vdd"]
        params = fit_model(folder, env)
        model_card = card(params)
        Path(folder, "tobquad_core_fit.spice").write_text(model_card + "\n")
        transistor_top = (sims.ROOT / "cells" / "tobquad.spice").read_text()
        model_top = sims.model_top(model_card)
        figures = law_figures(params, sims.pair_small_signal(folder, env, params["vtail0"]), vdd)

        # RUNS
        vs = params["vtail0"]
        cores = {"check_transistors": sims.CORE_LINE,
                 "check_model": sims.model_core_line(model_card)}
        tops = {"transistors": transistor_top, "model": model_top}
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            checks = {(name, point): pool.submit(sims.check_point, folder, env, vs, name, core,
                                                 point)
                      for name, core in cores.items() for point in sims.CHECK_POINTS}
            transients = {(name, band, vtune): pool.submit(
                              sims.transient, folder, env,
                              f"{name}_b{band}_{int(round(vtune * 10)):02d}", top, band, vtune)
                          for band, vtune in POINTS for name, top in tops.items()}
            checks = {key: job.result() for key, job in checks.items()}
            transients = {key: job.result() for key, job in transients.items()}

        # BLOCK CHECK
        c_errors, g_errors = [], []
        for point in sims.CHECK_POINTS:
            band, vtune, _ = point
            (g_t, c_t), (g_m, c_m) = (checks["check_transistors", point],
                                      checks["check_model", point])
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
            f_transistors, swing_transistors = transients["transistors", band, vtune]
            f_model, swing_model = transients["model", band, vtune]
            error = 100 * (f_model / f_transistors - 1)
            errors.append(abs(error))
            figures += [(f"f_transistors_{tag}_ghz", f_transistors / 1e9),
                        (f"f_model_{tag}_ghz", f_model / 1e9), (f"err_{tag}_pct", error),
                        (f"swing_ratio_{tag}", swing_model / swing_transistors)]
        figures.append(("freq_err_pct", max(errors)))
        figures += [("fit_itail_ma", 1e3 * params["itail"]),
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
