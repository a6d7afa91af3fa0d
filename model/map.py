"""Phase error and image rejection of the model against tank mismatch and S2 coupling."""

import json
import re
import sys
from datetime import date
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from meas.__main__ import figure_line
from meas.crossings import frequency
from meas.errors import MeasError
from meas.phase import lead_deg
from meas.wrdata import read_wrdata
from model import bench, sims

MISMATCH_PCT = (0.0, 0.5, 1.0, 1.5, 2.0)
COUPLING = (0.5, 0.75, 1.0, 1.25, 1.5)
TARGETS_GHZ = {0: (5.15, 5.25, 5.35), 1: (5.725, 5.7875, 5.85)}
TUNING = (0.1, 0.3, 0.5, 0.7, 0.9, 1.1)
LS2 = 0.2e-9
WORKERS = 6
QUADRATURE_DEG = 4.0
CHECK_TOLERANCE = 0.1           # the model's step against the transistors', relative


def irr_db(error_deg, ratio):
    """Image rejection of a quadrature pair with phase error e and amplitude ratio g."""
    c = 2 * ratio * np.cos(np.radians(error_deg))
    return 10 * np.log10((1 + c + ratio ** 2) / (1 - c + ratio ** 2))


def top(text, coupling, mismatch_f):
    """The top with S2 scaled in voltage by coupling (its inductance by the square) and a
    capacitance step across tank Q."""
    if coupling != 1.0:
        text, count = re.subn(r"^(XT[IQ] .* tobquad_xfmr)$",
                              rf"\1 ls2={LS2 * coupling ** 2:.6g}", text, flags=re.MULTILINE)
        if count != 2:
            raise MeasError("cells/tobquad.spice: the two transformer lines were not found")
    if mismatch_f:
        text += f"\nCmismatch xdut.dq_p xdut.dq_n {mismatch_f:.6g}"
    return text


def run_point(job):
    folder, env, name, text, band, vtune = job
    lines = [f"{name}: band {band}, vtune {vtune}", f".include {env['header']}",
             f".include {env['netlist']}", text,
             f".param band_level={band} band_to={band} band_at=1 tune_level={vtune}",
             ".param en_start=1 en_at=0.1n off_at=1 off_for=2n",
             f".include {sims.ROOT / 'benches' / 'tobquad_pins.inc'}", sims.KICK,
             sims.control(f"tran 4p {sims.TRANSIENT_NS}n 0 4p\n"
                          "let lo0 = v(lo0_p)-v(lo0_n)\nlet lo90 = v(lo90_p)-v(lo90_n)\n"
                          f"wrdata {name}.txt lo0 lo90")]
    sims.run(folder, name, "\n".join(lines))
    table = read_wrdata(Path(folder) / f"{name}.txt", "time", 200)
    t, lo0, lo90 = table["time"], table["lo0"], table["lo90"]
    window = t > t[-1] - 3e-9
    error = lead_deg(t, lo0, lo90) - 90.0
    ratio = np.ptp(lo90[window]) / np.ptp(lo0[window])
    return name, frequency(t, lo0), error, ratio


def simulate(folder, env):
    params = bench.fit_model(folder, env)
    model_card = bench.card(params)
    transistor_text = (sims.ROOT / "cells" / "tobquad.spice").read_text()
    model_text = sims.model_top(model_card)
    step_f = params["ctank"] / 100

    with Pool(WORKERS) as pool:
        # TUNING OF THE MODEL
        jobs = [(folder, env, f"tune_b{band}_{int(vtune * 10):02d}", model_text, band, vtune)
                for band in (0, 1) for vtune in TUNING]
        tuning = {name: f for name, f, _, _ in pool.map(run_point, jobs)}
        points = []
        for band in (0, 1):
            curve = np.array([tuning[f"tune_b{band}_{int(vtune * 10):02d}"] for vtune in TUNING])
            if np.any(np.diff(curve) <= 0):
                raise MeasError(f"band {band}: the model's tuning curve is not monotonic")
            for target in TARGETS_GHZ[band]:
                if not curve[0] <= target * 1e9 <= curve[-1]:
                    raise MeasError(f"band {band}: {target} GHz is outside the model's range")
                points.append((band, target, float(np.interp(target * 1e9, curve, TUNING))))

        # MAP
        jobs, keys = [], []
        for index, (band, target, vtune) in enumerate(points):
            for coupling in COUPLING:
                for mismatch in MISMATCH_PCT:
                    name = f"map_{index}_{int(coupling * 100):03d}_{int(mismatch * 10):02d}"
                    jobs.append((folder, env, name, top(model_text, coupling, mismatch * step_f),
                                 band, vtune))
                    keys.append((band, target, vtune, coupling, mismatch))
        results = pool.map(run_point, jobs)

        # TRANSISTOR CHECK
        # a 1 % step on tank Q at each band's centre, coupling as drawn
        centres = [point for point in points if point[1] in (5.25, 5.7875)]
        jobs = [(folder, env, f"transistors_b{band}_{int(mismatch * 10):02d}",
                 top(transistor_text, 1.0, mismatch * step_f), band, vtune)
                for band, _, vtune in centres for mismatch in (0.0, 1.0)]
        check = pool.map(run_point, jobs)

    rows = [dict(band=band, target_ghz=target, vtune=vtune, coupling=coupling,
                 mismatch_pct=mismatch, f_ghz=f / 1e9, error_deg=error, ratio=ratio,
                 irr_db=irr_db(error, ratio))
            for (band, target, vtune, coupling, mismatch), (_, f, error, ratio)
            in zip(keys, results)]
    checks = []
    for index, (band, target, vtune) in enumerate(centres):
        model_step = sorted((row for row in rows if row["band"] == band
                             and row["target_ghz"] == target and row["coupling"] == 1.0
                             and row["mismatch_pct"] in (0.0, 1.0)),
                            key=lambda row: row["mismatch_pct"])
        transistors = check[2 * index:2 * index + 2]
        checks.append({"band": band, "target_ghz": target, "vtune": vtune,
                       "transistors_deg": [error for _, _, error, _ in transistors],
                       "transistors_ratio": [ratio for _, _, _, ratio in transistors],
                       "model_deg": [row["error_deg"] for row in model_step],
                       "model_ratio": [row["ratio"] for row in model_step]})
    return {"ctank_f": params["ctank"], "rows": rows, "checks": checks}


def step(check, key):
    return check[key][1] - check[key][0]


def command():
    try:
        env = bench.environment()
        result = simulate(env["folder"], env)
    except MeasError as error:
        print(f"map: {error}", file=sys.stderr)
        return 1
    Path(env["folder"], "map.json").write_text(json.dumps(result, indent=1))
    figures = [("worst_error_deg", max(abs(row["error_deg"]) for row in result["rows"])),
               ("least_irr_db", min(row["irr_db"] for row in result["rows"]))]
    for check in result["checks"]:
        band = check["band"]
        model_step, transistor_step = step(check, "model_deg"), step(check, "transistors_deg")
        figures += [(f"step_model_b{band}_deg", model_step),
                    (f"step_transistors_b{band}_deg", transistor_step),
                    (f"step_err_b{band}_pct", 100 * (model_step / transistor_step - 1))]
    print("\n".join(figure_line(name, value) for name, value in figures))
    return 0


# REPORT

def report(run_folder, markdown, png):
    result = json.loads((Path(run_folder) / "map.json").read_text())
    rows = result["rows"]
    lines = [f"Generated by `make model-map` on {date.today().isoformat()} from "
             f"{run_folder}/map.json (model/map.py); do not edit.", "",
             "The model's phase error of lo0 against lo90 (deg, from 90) and image rejection "
             "(dB) with a capacitance step across tank Q (per cent of the tank's differential "
             f"drain capacitance at the operating point, {result['ctank_f'] * 1e15:.0f} fF) and "
             "the S2 windings' voltage ratio scaled (their inductance by the square), at tt. "
             f"A phase error beyond the specification's {QUADRATURE_DEG:.0f} deg is marked as a "
             "miss.", ""]
    misses = 0
    for (band, target), group in _groups(rows):
        lines += [f"## Band {band}, {target} GHz (vtune {group[0]['vtune']:.3f} V)", "",
                  "| S2 coupling | " + " | ".join(f"dC/C {m:.1f} %" for m in MISMATCH_PCT) + " |",
                  "|---|" + "---|" * len(MISMATCH_PCT)]
        for coupling in COUPLING:
            cells = []
            for mismatch in MISMATCH_PCT:
                row = next(r for r in group if r["coupling"] == coupling
                           and r["mismatch_pct"] == mismatch)
                miss = abs(row["error_deg"]) > QUADRATURE_DEG
                misses += miss
                cells.append(f"{row['error_deg']:+.2f} deg, {row['irr_db']:.1f} dB"
                             + (" (miss)" if miss else ""))
            lines.append(f"| {coupling:.2f} | " + " | ".join(cells) + " |")
        lines.append("")
    lines += ["## Transistor check", "",
              "A 1 % step at each band's centre, coupling as drawn, on the model and on the "
              "transistors (extracted core, buffers and bias). The model's change must lie "
              f"within {CHECK_TOLERANCE * 100:.0f} % of the transistors'.", "",
              "| point | model, no step | with the step | change | transistors, no step | "
              "with the step | change | model against transistors |",
              "|---|---|---|---|---|---|---|---|"]
    for check in result["checks"]:
        model_step, transistor_step = step(check, "model_deg"), step(check, "transistors_deg")
        error = model_step / transistor_step - 1
        miss = abs(error) > CHECK_TOLERANCE
        misses += miss
        lines.append(f"| band {check['band']}, {check['target_ghz']} GHz | "
                     f"{check['model_deg'][0]:+.3f} deg | {check['model_deg'][1]:+.3f} deg | "
                     f"{model_step:+.3f} deg | {check['transistors_deg'][0]:+.3f} deg | "
                     f"{check['transistors_deg'][1]:+.3f} deg | {transistor_step:+.3f} deg | "
                     f"{100 * error:+.1f} %" + (" (miss)" if miss else "") + " |")
    lines += ["", f"Misses: {misses} of {len(rows) + len(result['checks'])} points."]
    Path(markdown).write_text("\n".join(lines) + "\n")
    _plot(rows, png)


def _groups(rows):
    keys = sorted({(row["band"], row["target_ghz"]) for row in rows})
    return [(key, [row for row in rows if (row["band"], row["target_ghz"]) == key])
            for key in keys]


def _plot(rows, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for (band, target), group in _groups(rows):
        style = "-" if band == 0 else "--"
        for coupling, marker in ((0.5, "v"), (1.0, "o"), (1.5, "^")):
            points = sorted((r["mismatch_pct"], r["error_deg"], r["irr_db"]) for r in group
                            if r["coupling"] == coupling)
            x, error, irr = zip(*points)
            label = f"{target} GHz, S2 x{coupling:g}"
            axes[0].plot(x, error, style, marker=marker, markersize=3, linewidth=1, label=label)
            axes[1].plot(x, irr, style, marker=marker, markersize=3, linewidth=1)
    axes[0].set_xlabel("dC/C on tank Q (%)")
    axes[0].set_ylabel("phase error (deg)")
    axes[1].set_xlabel("dC/C on tank Q (%)")
    axes[1].set_ylabel("image rejection (dB)")
    # with no step the error is below a hundredth of a degree and the rejection
    # only numerical, so the axis stops at 60 dB
    axes[1].set_ylim(10, 60)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=5, ncol=2)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "--report":
        report(*sys.argv[2:])
        sys.exit(0)
    sys.exit(command())
