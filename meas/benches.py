"""Figures of each bench from its wrdata files in the sign-off folder."""

from contextlib import contextmanager

from meas.crossings import frequency
from meas.devices import device_peaks
from meas.errors import MeasError
from meas.leeson import kelvin, leeson_dbc, noise_factor, tank_resonance, value_at
from meas.phase import lead_deg, quadrature_error_deg
from meas.pick import least, most
from meas.settling import (check_oscillation, enable_time, startup_ns, swing_mvpp,
                           time_mean)
from meas.wrdata import read_wrdata

TRANSIENT_ROWS = 200
SWEEP_ROWS = 5
BANDS = ("b0", "b1")
OUTPUTS = ("lo0", "lo90", "lo180", "lo270")
DRIVE_GHZ = 5.85
DRIVE_TOLERANCE_GHZ = 0.02
PHASE_NOISE_OFFSET = 1e6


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
    for table in tables:
        oscillating(table, OUTPUTS + ("tank_i",))
        vpeak, vds_peak = device_peaks(table)
        figures += [("lead_deg", lead(table)), ("f_ghz", tank_ghz(table)),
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
        table = transient(folder, f"startup_{band}.txt")
        t, en = table["time"], table["en"]
        half_supply = (table["vdd"] if "vdd" in table
                       else environment_number(env, "SIGNOFF_VDD")) / 2
        with about(f"{table.path.name}: en"):
            enabled_at = enable_time(t, en, half_supply)
        settling = []
        for name in ("tank_i", "tank_q"):
            tank = table[name]
            with about(f"{table.path.name}: {name}"):
                settling.append(startup_ns(t, tank, enabled_at))
        oscillating(table, ("lo0", "lo90"))
        figures += [("t90_ns", most(settling)), ("lead_deg", lead(table))]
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
    # settled tank amplitude
    table = transient(folder, "pnoise.txt")
    t, tank = table["time"], table["tank_i"]
    with about(f"{table.path.name}: tank_i"):
        amplitude = check_oscillation(t, tank)
        carrier = frequency(t, tank)

    # resonance, loss and loaded Q
    ac = read_wrdata(folder / "pnoise_ac.txt", "frequency", SWEEP_ROWS)
    impedance = ac["zre"] + 1j * ac["zim"]
    with about(ac.path.name):
        f0, rp, ql = tank_resonance(ac["frequency"], impedance)

    # noise factor
    noise = read_wrdata(folder / "pnoise_noise.txt", "frequency", SWEEP_ROWS)
    temp_k = kelvin(environment_number(env, "SIGNOFF_TEMP"))
    onoise = noise["onoise"]
    with about(noise.path.name):
        # onoise is a voltage across the open-loop tank; through Rp it is a current
        density = value_at(noise["frequency"], onoise, f0) ** 2 / rp ** 2
        factor = noise_factor(density, rp, temp_k)

    phase_noise = leeson_dbc(PHASE_NOISE_OFFSET, carrier, ql, rp, amplitude, factor, temp_k)
    return [("pn_1mhz_dbc", phase_noise), ("ql", ql), ("rp_ohm", rp),
            ("noise_factor", factor), ("amp_v", amplitude), ("f_ghz", carrier / 1e9)]


BENCHES = {
    "quad": quad,
    "tune": tune,
    "order": order,
    "mismatch": mismatch,
    "startup": startup,
    "drive": drive,
    "pnoise": pnoise,
}
