"""Figures of each bench from its wrdata files in the sign-off folder."""

from contextlib import contextmanager

import numpy as np

from meas.crossings import frequency, frequency_after, zero_crossings
from meas.devices import device_peaks
from meas.errors import MeasError
from meas.leeson import (bias_current_density, bias_dbc, check_at_carrier, kelvin,
                         leeson_dbc, noise_factor, pushing, tank_resonance, total_dbc,
                         value_at)
from meas.phase import lead_deg, quadrature_error_deg
from meas.pick import least, most
from meas.settling import (check_oscillation, cycle_mean, enable_time, envelope_error,
                           reach_ns, swing_mvpp, time_mean)
from meas.wrdata import read_wrdata

TRANSIENT_ROWS = 200
SWEEP_ROWS = 5
BANDS = ("b0", "b1")
OUTPUTS = ("lo0", "lo90", "lo180", "lo270")
TANKS = ("tank_i", "tank_q")
TAILS = ("tail_i", "tail_q", "tail_buf")
SETTLED_AFTER = 20e-9
TAIL_AFTER = 10e-9
OFF_MARGIN = 50e-12
TAIL_CYCLES = 5
DRIVE_GHZ = 5.85
DRIVE_TOLERANCE_GHZ = 0.02
CENTRE_GHZ = {"b0": 5.25, "b1": 5.7875}
PHASE_NOISE_OFFSET = 1e6
OPEN_LOOP_TOLERANCE = 1e-3   # open-loop resonance against the carrier, relative


@contextmanager
def about(label):
    try:
        yield
    except MeasError as error:
        raise MeasError(f"{label}: {error}") from None


def environment_number(env, name):
    if not env.get(name):
        raise MeasError(f"{name} is not set")
    try:
        return float(env[name])
    except ValueError:
        raise MeasError(f"{name} = {env[name]!r} is not a number") from None


def transient(folder, name):
    return read_wrdata(folder / name, "time", TRANSIENT_ROWS)


def oscillating(table, names):
    t = table["time"]
    for name in names:
        v = table[name]
        with about(f"{table.path.name}: {name}"):
            check_oscillation(t, v)


def lead(table):
    t, lo0, lo90 = table["time"], table["lo0"], table["lo90"]
    with about(f"{table.path.name}: lead of lo0 over lo90"):
        return lead_deg(t, lo0, lo90)


def tank_ghz(table):
    t, tank = table["time"], table["tank_i"]
    with about(f"{table.path.name}: tank_i"):
        return frequency(t, tank) / 1e9


def least_swing(table):
    t = table["time"]
    swings = []
    for name in OUTPUTS:
        v = table[name]
        with about(f"{table.path.name}: {name}"):
            swings.append(swing_mvpp(t, v))
    return least(swings)


def tail_ma(table, name):
    t, current = table["time"], table[name]
    with about(f"{table.path.name}: {name}"):
        return time_mean(t, current) * 1e3


# BENCHES

def quad(folder, env):
    tables = [transient(folder, f"quad_{band}.txt") for band in BANDS]
    figures = []
    for band, table in zip(BANDS, tables):
        oscillating(table, OUTPUTS + ("tank_i",))
        f_ghz = tank_ghz(table)
        vpeak, vds_peak = device_peaks(table)
        figures += [("lead_deg", lead(table)), ("f_ghz", f_ghz),
                    ("centre_err_mhz", 1e3 * abs(f_ghz - CENTRE_GHZ[band])),
                    ("swing_mvpp", least_swing(table)), ("vpeak_v", vpeak),
                    ("vds_peak_v", vds_peak)]
        figures += [(f"{name}_ma", tail_ma(table, name))
                    for name in ("tail_i", "tail_q", "tail_buf")]
    t, idd = tables[0]["time"], tables[0]["idd"]
    with about(f"{tables[0].path.name}: idd"):
        figures.append(("idd_ma", time_mean(t, idd) * 1e3))
    return figures


def tune(folder, env):
    tables = {(band, end): transient(folder, f"tune_{band}_{end}.txt")
              for band in BANDS for end in ("lo", "hi")}
    for table in tables.values():
        oscillating(table, ("lo0", "lo90", "tank_i"))
    low = [tank_ghz(tables["b0", end]) for end in ("lo", "hi")]
    high = [tank_ghz(tables["b1", end]) for end in ("lo", "hi")]
    figures = [("f_low_min_ghz", least(low)), ("f_low_max_ghz", most(low)),
               ("f_high_min_ghz", least(high)), ("f_high_max_ghz", most(high))]
    figures += [("lead_deg", lead(table)) for table in tables.values()]
    device = [device_peaks(table) for table in tables.values()]
    figures += [("vpeak_v", most(vpeak for vpeak, _ in device)),
                ("vds_peak_v", most(vds_peak for _, vds_peak in device))]
    return figures


def order(folder, env):
    paths = sorted(folder.glob("order_*.txt"), key=lambda path: path.name)
    if not paths:
        raise MeasError(f"no order_*.txt in {folder}")
    figures = []
    for path in paths:
        table = read_wrdata(path, "time", TRANSIENT_ROWS)
        oscillating(table, ("lo0", "lo90"))
        figures.append(("lead_deg", lead(table)))
    return figures


def mismatch(folder, env):
    table = transient(folder, "mismatch.txt")
    oscillating(table, OUTPUTS)
    t = table["time"]
    outputs = [table[name] for name in OUTPUTS]
    with about(f"{table.path.name}: quadrature error"):
        error = quadrature_error_deg(t, *outputs)
    return [("err_deg", error), ("lead_deg", lead(table))]


def startup(folder, env):
    figures = []
    for band in BANDS:
        steady = transient(folder, f"steady_{band}.txt")
        table = transient(folder, f"startup_{band}.txt")
        t, en = table["time"], table["en"]
        half_supply = (table["vdd"] if "vdd" in table
                       else environment_number(env, "SIGNOFF_VDD")) / 2
        with about(f"{table.path.name}: en"):
            enabled_at = enable_time(t, en, half_supply)
        oscillating(table, OUTPUTS + TANKS)

        # supply with en low, before its edge
        with about(f"{table.path.name}: idd"):
            off = t < enabled_at - OFF_MARGIN
            if np.count_nonzero(off) < 10:
                raise MeasError(f"{np.count_nonzero(off)} points before en, 10 needed")
            figures.append(("idd_off_ma", 1e3 * float(np.mean(table["idd"][off]))))

        # swing against the en-high run
        reach, settle = {}, []
        for name in TANKS + OUTPUTS:
            with about(f"{steady.path.name}: {name}"):
                final = check_oscillation(steady["time"], steady[name])
            with about(f"{table.path.name}: {name}"):
                reach[name] = reach_ns(t, table[name], enabled_at, final)
                settle.append(envelope_error(t, table[name], enabled_at + SETTLED_AFTER, final))
        figures += [("t90_ns", most(reach[name] for name in TANKS)),
                    ("t90_ns", most(reach[name] for name in OUTPUTS)),
                    ("lead_deg", lead(table)),
                    ("env_err_pct", 100 * most(settle))]

        # frequency against the en-high run
        with about(f"{steady.path.name}: tank_i"):
            f_steady = frequency(steady["time"], steady["tank_i"])
        with about(f"{table.path.name}: tank_i"):
            f_late = frequency_after(t, table["tank_i"], enabled_at + SETTLED_AFTER)
        figures.append(("freq_err_pct", 100 * abs(f_late / f_steady - 1)))

        # tail currents over whole cycles
        errors = []
        for name in TAILS:
            with about(f"{steady.path.name}: {name}"):
                rising = zero_crossings(steady["time"], steady["tank_i"], rising=True)
                if len(rising) < TAIL_CYCLES + 1:
                    raise MeasError(f"{len(rising)} rising crossings, {TAIL_CYCLES + 1} needed")
                final = cycle_mean(steady["time"], steady[name], steady["tank_i"],
                                   rising[-1 - TAIL_CYCLES], TAIL_CYCLES)
            with about(f"{table.path.name}: {name}"):
                early = cycle_mean(t, table[name], table["tank_i"], enabled_at + TAIL_AFTER,
                                   TAIL_CYCLES)
            errors.append(abs(early / final - 1))
        figures.append(("tail_err_pct", 100 * most(errors)))

        vpeak, vds_peak = device_peaks(table, start=enabled_at)
        figures += [("vpeak_v", vpeak), ("vds_peak_v", vds_peak)]
    return figures


def drive(folder, env):
    table = transient(folder, "drive.txt")
    oscillating(table, OUTPUTS + ("tank_i",))
    f_ghz = tank_ghz(table)
    if abs(f_ghz - DRIVE_GHZ) > DRIVE_TOLERANCE_GHZ:
        raise MeasError(f"{table.path.name}: tank_i at {f_ghz:.4f} GHz, "
                        f"drive is judged at {DRIVE_GHZ} +/- {DRIVE_TOLERANCE_GHZ} GHz")
    return [("swing_mvpp", least_swing(table)), ("f_ghz", f_ghz)]


def pnoise(folder, env):
    # settled tank amplitude and carrier
    table = transient(folder, "pnoise.txt")
    t, tank = table["time"], table["tank_i"]
    with about(f"{table.path.name}: tank_i"):
        amplitude = check_oscillation(t, tank)
        carrier = frequency(t, tank)

    # open-loop copy at the carrier: resonance, loss and loaded Q
    ac = read_wrdata(folder / "pnoise_ac.txt", "frequency", SWEEP_ROWS)
    impedance = ac["zre"] + 1j * ac["zim"]
    with about(ac.path.name):
        f_open, rp, ql = tank_resonance(ac["frequency"], impedance)
        check_at_carrier(f_open, carrier, OPEN_LOOP_TOLERANCE)

    # noise factor
    noise = read_wrdata(folder / "pnoise_noise.txt", "frequency", SWEEP_ROWS)
    temp_k = kelvin(environment_number(env, "SIGNOFF_TEMP"))
    onoise = noise["onoise"]
    with about(noise.path.name):
        # onoise is a voltage across the open-loop tank; through Rp it is a current
        density = value_at(noise["frequency"], onoise, f_open) ** 2 / rp ** 2
        factor = noise_factor(density, rp, temp_k)
    leeson = leeson_dbc(PHASE_NOISE_OFFSET, carrier, ql, rp, amplitude, factor, temp_k)

    # pushing from iref stepped either side of 100 uA
    frequencies, currents = [], []
    for side in ("lo", "hi"):
        push = transient(folder, f"pnoise_push_{side}.txt")
        t, tank, iref = push["time"], push["tank_i"], push["iref"]
        with about(f"{push.path.name}: tank_i"):
            check_oscillation(t, tank)
            frequencies.append(frequency(t, tank))
        if iref.max() != iref.min():
            raise MeasError(f"{push.path.name}: iref moves within the run")
        currents.append(float(iref[0]))
    with about("pushing"):
        pushing_hz_per_a = pushing(frequencies, currents)

    # bias noise reaching the tails
    bias = read_wrdata(folder / "pnoise_bias.txt", "frequency", SWEEP_ROWS)
    with about(bias.path.name):
        bias_noise = bias_current_density(bias["frequency"], bias["onoise"], bias["inoise"],
                                          PHASE_NOISE_OFFSET)
        bias_part = bias_dbc(PHASE_NOISE_OFFSET, pushing_hz_per_a, bias_noise)

    return [("pn_1mhz_dbc", total_dbc(leeson, bias_part)), ("pn_leeson_dbc", leeson),
            ("pn_bias_dbc", bias_part), ("pushing_mhz_per_ua", pushing_hz_per_a / 1e12),
            ("bias_noise_pa_rthz", bias_noise * 1e12), ("f_open_ghz", f_open / 1e9),
            ("ql", ql), ("rp_ohm", rp), ("noise_factor", factor), ("amp_v", amplitude),
            ("f_ghz", carrier / 1e9)]


STEP_WAYS = ("gear2", "trap4", "trap2", "trap1")
STEP_POINTS = ("b0_lo", "b0_mid", "b1_mid", "b1_hi")


def step(folder, env):
    """Frequency and swing of the same record four ways, at four tuning points.

    move_pct: trapezoidal at 4 ps against gear at 2 ps. lag_pct: each way
    against the step-converged frequency, extrapolated from trapezoidal at 2 and
    1 ps as f1 + (f1 - f2)/3, since trapezoidal's error goes as the step squared.
    """
    figures = []
    for point in STEP_POINTS:
        f_ghz, swing = {}, {}
        for way in STEP_WAYS:
            table = transient(folder, f"step_{point}_{way}.txt")
            oscillating(table, ("tank_i", "lo0"))
            f_ghz[way] = tank_ghz(table)
            with about(f"{table.path.name}: tank_i"):
                swing[way] = swing_mvpp(table["time"], table["tank_i"])
        converged = f_ghz["trap1"] + (f_ghz["trap1"] - f_ghz["trap2"]) / 3
        figures += [(f"f_{way}_ghz", f_ghz[way]) for way in STEP_WAYS]
        figures.append(("move_pct", 100 * (f_ghz["trap4"] / f_ghz["gear2"] - 1)))
        figures.append(("swing_move_pct", 100 * (swing["trap4"] / swing["gear2"] - 1)))
        figures += [(f"lag_{way}_pct", 100 * (f_ghz[way] / converged - 1))
                    for way in STEP_WAYS]
    return figures


BENCHES = {
    "quad": quad,
    "tune": tune,
    "order": order,
    "mismatch": mismatch,
    "startup": startup,
    "drive": drive,
    "pnoise": pnoise,
    "step": step,
}
