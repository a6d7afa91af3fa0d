"""ngspice runs of the model bench: the held core's sweeps and the two tops' transients."""

import re
import subprocess
from pathlib import Path

import numpy as np

from meas.crossings import frequency
from meas.errors import MeasError
from meas.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
AC_HZ = 5.3e9
# straddle both bands, so the loss is read against frequency
LOSS_HZ = (4.9e9, 6.2e9)
TANKS = {"i": ("di_p", "di_n", "gi_p", "gi_n", "si_p", "si_n", "ti", "xsi_p", "xsi_n"),
         "q": ("dq_p", "dq_n", "gq_p", "gq_n", "sq_p", "sq_n", "tq", "xsq_p", "xsq_n")}
VTUNE_SWEEP = (0.1, 0.35, 0.6, 0.85, 1.1)
DRAIN_SWEEP = np.round(np.arange(-0.6, 0.61, 0.05), 3)
# the gates swing in antiphase with the drains
GATE_LEVELS = (-0.2, 0.0, 0.2)
VGS_GRID = np.round(np.arange(0.1, 0.91, 0.1), 3)
VDS_GRID = np.round(np.arange(0.1, 0.91, 0.1), 3)
TRANSIENT_NS = 16
KICK = "Ikick xdut.di_n xdut.di_p pulse(0 80u 0 1p 1p 10p)"
FAILURES = ("error", "simulation interrupted", "no simulations run", "timestep too small",
            "singular matrix")


def run(folder, name, text):
    """Write and run one deck; any ngspice error fails the bench."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasError(f"{name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FAILURES) and "warning" not in lowered:
            raise MeasError(f"{name}: {line.strip()}")
    return log


def tagged(log, tag, count):
    """Numbers of every line echoed as 'tag ...', each with count values."""
    rows = []
    for line in log.splitlines():
        if line.startswith(tag + " "):
            fields = line.split()[1:]
            if len(fields) != count:
                raise MeasError(f"unparsed line: {line.strip()}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasError(f"unparsed line: {line.strip()}") from None
    if not rows:
        raise MeasError(f"no '{tag}' lines in the log")
    return np.array(rows)


# HELD CORE
# Every tank node and each pair's inner source sits on a voltage source, so each
# sweep moves one node and reads the charge that flows into the others. The bias
# cell sets nb_core only; sw and swb come from the bench (band 0: sw high).

def fixture(env, vs):
    vdd = env["vdd"]
    lines = [f".include {env['header']}", f".include {env['netlist']}",
             f"Vdd vdd 0 {vdd}", "Iref vdd iref 100u",
             "Xb iref 0 vdd en_bias nb_core nb_buf vg_bias sw_bias swb_bias vdd 0 tobquad_bias",
             "Xc di_p di_n dq_p dq_n gi_p gi_n gq_p gq_n si_p si_n sq_p sq_n ti tq nb_core en"
             " vtune sw swb 0 tobquad_core",
             f"Ven en 0 {vdd}", f"Vsw sw 0 {vdd}", "Vswb swb 0 0", "Vtune vtune 0 0.6"]
    for tank, (dp, dn, gp, gn, sp, sn, tail, xp, xn) in TANKS.items():
        lines += [f"Vd{tank}p {dp} 0 dc {vdd} ac 0", f"Vd{tank}n {dn} 0 dc {vdd} ac 0",
                  f"Vg{tank}p {gp} 0 dc {vdd} ac 0", f"Vg{tank}n {gn} 0 dc {vdd} ac 0",
                  f"Vx{tank}p xc.{xp} 0 dc {vs} ac 0", f"Vx{tank}n xc.{xn} 0 dc {vs} ac 0",
                  f"Vs{tank}p {sp} 0 dc {vs}", f"Vs{tank}n {sn} 0 dc {vs}",
                  f"Vt{tank} {tail} 0 dc {vs} ac 0"]
    return "\n".join(lines)


def control(body):
    return "\n".join([".options method=trap reltol=1e-4", ".control", "set num_threads=1",
                      "set wr_singlescale", "set wr_vecnames", body, ".endc", ".end"])


def band_lines(band, vdd):
    return (f"alter vsw dc {vdd}\nalter vswb dc 0" if band == 0
            else f"alter vsw dc 0\nalter vswb dc {vdd}")


def rewire(deck, names, node):
    """Move the low side of the named held sources from ground onto node."""
    for name in names:
        deck, count = re.subn(rf"^{name} (\S+) 0 dc \S+", rf"{name} \1 {node} dc 0", deck,
                              flags=re.MULTILINE)
        if count != 1:
            raise MeasError(f"held core: source {name} not found")
    return deck


def source_level(folder, env):
    """Pair and tail current of tank I against one level on every source node."""
    deck = rewire(fixture(env, 0.65), ("Vxip", "Vxin", "Vsip", "Vsin", "Vti"), "common")
    body = ("dc vcommon 0.45 0.9 0.005\n"
            "let pair = i(vxip) + i(vxin)\nlet tail = -i(vti)\n"
            "wrdata source_level.txt pair tail")
    run(folder, "source_level", "\n".join(["held core: source level", deck,
                                            "Vcommon common 0 dc 0.65", control(body)]))
    table = read_wrdata(Path(folder) / "source_level.txt", "v-sweep", 10)
    return table["v-sweep"], table["pair"], table["tail"]


def tail_sweep(folder, env, vs):
    text = ["held core: tail", fixture(env, vs),
            control("dc vti 0.02 1.0 0.01\nlet tail = -i(vti)\nwrdata tail.txt tail")]
    run(folder, "tail", "\n".join(text))
    table = read_wrdata(Path(folder) / "tail.txt", "v-sweep", 10)
    return table["v-sweep"], table["tail"]


# Finer gate levels about the operating point, where the gates swing
PAIR_FINE_STEP = 0.025
PAIR_FINE = np.round(np.arange(-0.35, 0.351, PAIR_FINE_STEP), 3)
SMALL_SIGNAL_HZ = 1e6


def pair_dc(folder, env, vs):
    """Drain current of pair I's p device over vgs and vds, its source held; rs from a step."""
    vdd = env["vdd"]
    vgs0 = round(vdd - vs, 4)
    levels = [0.0, 1.0] + VGS_GRID.tolist()
    for offset in PAIR_FINE:
        level = round(vgs0 + offset, 4)
        if 0 <= level <= 1 and min(abs(level - other) for other in levels) > 0.004:
            levels.append(level)
    levels = sorted(levels)
    body = []
    for vgs in levels:
        body.append(f"alter vgip dc {vs + vgs:.4f}")
        body.append(f"dc vdip {vs + 0.02:.4f} {vs + 1.1:.4f} 0.02")
        body.append(f"let id = -i(vdip)\nwrdata pair_dc_{int(round(vgs * 1e4)):05d}.txt id")
    body.append(f"alter vgip dc {vdd}")
    body.append(f"op\nlet i0 = i(vsip)\necho \"rs0 $&i0\"\nalter vsip dc {vs + 0.01:.4f}\nop\n"
                "let i1 = i(vsip)\necho \"rs1 $&i1\"")
    run(folder, "pair_dc", "\n".join(["held core: pair current", fixture(env, vs),
                                      control("\n".join(body))]))
    log = (Path(folder) / "pair_dc.log").read_text()
    i0, i1 = tagged(log, "rs0", 1)[0, 0], tagged(log, "rs1", 1)[0, 0]
    rs = -0.01 / (i1 - i0)
    curves = {}
    for vgs in levels:
        table = read_wrdata(Path(folder) / f"pair_dc_{int(round(vgs * 1e4)):05d}.txt",
                            "v-sweep", 10)
        curves[vgs] = (table["v-sweep"] - vs, table["id"])
    return curves, rs


def pair_small_signal(folder, env, vs):
    """gm, gds and the source's own dId/dvs of pair I's p device at the operating point."""
    body = []
    for k, drive in enumerate(("vgip", "vdip", "vxip")):
        body += ac_point(drive, ("vdip",), f"small {k}", SMALL_SIGNAL_HZ)
    log = run(folder, "pair_small_signal", "\n".join(["held core: pair small signal",
                                                     fixture(env, vs), control("\n".join(body))]))
    rows = tagged(log, "small", 3)
    gm, gds, gs = rows[:, 2]
    # the four terminal derivatives sum to zero, which gives the bulk's
    return {"gm": gm, "gds": gds, "gmb": -(gm + gds + gs)}


def ac_point(drive, readings, tag, hz):
    """AC lines: drive one source, echo the charge derivative at each reading source."""
    lines = [f"alter @{drive}[acmag]=1", f"ac lin 1 {hz} {hz}"]
    names = []
    for k, source in enumerate(readings):
        # i(V) flows into the source's + node, so the node's own current is -i
        lines.append(f"let c{k} = -imag(i({source}))/(2*pi*{hz})")
        lines.append(f"let g{k} = -real(i({source}))")
        names += [f"$&c{k}", f"$&g{k}"]
    lines.append(f"echo \"{tag} {' '.join(names)}\"")
    lines.append(f"alter @{drive}[acmag]=0")
    lines.append("destroy all")
    return lines


def tail_capacitance(folder, env, vs):
    body = "\n".join(ac_point("vti", ("vti",), "tail", AC_HZ))
    log = run(folder, "tail_c", "\n".join(["held core: tail node", fixture(env, vs),
                                            control(body)]))
    return float(tagged(log, "tail", 2)[0, 0])


def pair_charge(folder, env, vs):
    """Charge derivatives of pair I's p device over the vgs, vds grid."""
    readings = ("vdip", "vgip", "vxip")
    body = []
    for vgs in VGS_GRID:
        for vds in VDS_GRID:
            body += [f"alter vgip dc {vs + vgs:.4f}", f"alter vdip dc {vs + vds:.4f}"]
            for drive in readings:
                body += ac_point(drive, readings, f"grid {vgs} {vds}", AC_HZ)
    log = run(folder, "pair_charge", "\n".join(["held core: pair charge", fixture(env, vs),
                                                control("\n".join(body))]))
    rows = tagged(log, "grid", 2 + 2 * len(readings))
    # three rows a point, one a driven terminal (d, g, s)
    return rows.reshape(-1, 3, rows.shape[1])


def operating_matrix(folder, env, vs, hz, band):
    """The 6 x 6 charge derivatives of tank I's nodes at the operating point."""
    readings = ("vdip", "vdin", "vgip", "vgin", "vxip", "vxin")
    body = [band_lines(band, env["vdd"])]
    for drive in readings:
        body += ac_point(drive, readings, "op", hz)
    log = run(folder, f"op_{band}_{int(hz / 1e6)}",
              "\n".join(["held core: operating point", fixture(env, vs),
                         control("\n".join(body))]))
    rows = tagged(log, "op", 2 * len(readings))
    return rows[:, 0::2], rows[:, 1::2]


def drain_sweep(folder, env, vs):
    """Self and cross admittance of tank I's p drain over gate level, vd, vtune and band,
    with the part of its charge that returns through vtune (the varactors' channels),
    at the two loss frequencies; and vtune's own capacitance with the drains at vdd.

    Tank Q is drawn as tank I's mirror image, and its extracted nodes match
    within a femtofarad at the operating point, so one tank is swept. The p gate
    moves with the sweep's gate level, the n gate stays at vdd.
    """
    vdd = env["vdd"]
    low, high = LOSS_HZ
    readings = ("vdip", "vdin", "vtune")
    body = []
    for offset in GATE_LEVELS:
        body.append(f"alter vgip dc {vdd + offset:.4f}")
        for band in (0, 1):
            body.append(band_lines(band, vdd))
            for vt in VTUNE_SWEEP:
                body.append(f"alter vtune dc {vt}")
                for dv in DRAIN_SWEEP:
                    body += [f"alter vdip dc {vdd + dv:.4f}", "alter @vdip[acmag]=1",
                             f"ac lin 3 {low} {high}"]
                    names = []
                    # ngspice's lin 2 gives one point, so three are run; the loss is read
                    # from the two ends, the capacitance from all three
                    for k, source in enumerate(readings):
                        for j in range(3):
                            body.append(f"let c{k}{j} = -imag(i({source})[{j}])"
                                        f"/(2*pi*frequency[{j}])")
                            body.append(f"let g{k}{j} = -real(i({source})[{j}])")
                            names += [f"$&c{k}{j}", f"$&g{k}{j}"]
                    body += [f"echo \"drain {offset} {band} {vt} {vdd + dv:.4f} "
                             f"{' '.join(names)}\"", "alter @vdip[acmag]=0", "destroy all"]
                body.append(f"alter vdip dc {vdd}")
                if offset == 0:
                    body += ac_point("vtune", ("vtune",), f"tune {band} {vt}", AC_HZ)
    body.append(f"alter vgip dc {vdd}")
    log = run(folder, "drain", "\n".join(["held core: drain C-V", fixture(env, vs),
                                          control("\n".join(body))]))
    rows = tagged(log, "drain", 4 + 6 * len(readings))
    return DrainSweep(rows), tagged(log, "tune", 4)


class DrainSweep:
    """Columns of the drain sweep by name: gate offset, band, vtune, vd, then for each
    reading (pp, pn, tune) its capacitance and conductance at the low loss frequency,
    midway and at the high one."""

    def __init__(self, rows):
        self.rows = rows
        self.gate, self.band, self.vt, self.vd = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]
        for k, reading in enumerate(("pp", "pn", "tune")):
            base = 4 + 6 * k
            setattr(self, f"c_{reading}", rows[:, [base, base + 2, base + 4]])
            setattr(self, f"g_{reading}", rows[:, [base + 1, base + 3, base + 5]])


# BLOCK CHECK
# The core alone, transistors or model, with tank I's drains, gates and S2 ends
# driven by sinusoids about their levels, its tail taps and tank Q held, and vtune
# fed as at the pin, so that the fundamental current of a drain gives the node's
# large-signal conductance and capacitance. Transistor transients at band 1,
# vtune 0.35 and 0.85 V (tt) put the gates at 0.68 of the drains in antiphase and
# the S2 ends at 0.30 of them, 80 degrees ahead, driven by tank Q through S2. The
# points lie away from the model row's six.

CHECK_POINTS = ((1, 0.35, 0.45), (1, 0.85, 0.47), (0, 0.85, 0.43))  # band, vtune, drain pp
CHECK_HZ = 5.5e9
CHECK_GATE_RATIO = 0.68
CHECK_SOURCE_RATIO = 0.30
CHECK_SOURCE_PHASE = 80          # degrees ahead of the drain
CHECK_PERIODS = 8


def check_deck(env, vs, core, band, vtune, swing):
    vdd = env["vdd"]
    drain = swing / 2
    gate = CHECK_GATE_RATIO * drain
    source = CHECK_SOURCE_RATIO * drain
    lines = [f".include {env['header']}", f".include {env['netlist']}", f"Vdd vdd 0 {vdd}",
             "Iref vdd iref 100u",
             "Xb iref 0 vdd en_bias nb_core nb_buf vg_bias sw_bias swb_bias vdd 0 tobquad_bias",
             core, f"Ven en 0 {vdd}", f"Vband band 0 {vdd if band else 0}",
             f"Vsw sw 0 {0 if band else vdd}", f"Vswb swb 0 {vdd if band else 0}",
             f"Vtune tune_source 0 {vtune}", "Ctune tune_source 0 100p",
             "Rtune tune_source vtune 10k",
             f"Vdip di_p 0 sin({vdd} {drain} {CHECK_HZ})",
             f"Vdin di_n 0 sin({vdd} {-drain} {CHECK_HZ})",
             f"Vgip gi_p 0 sin({vdd} {-gate} {CHECK_HZ})",
             f"Vgin gi_n 0 sin({vdd} {gate} {CHECK_HZ})",
             f"Vsip si_p 0 sin({vs} {source:.6g} {CHECK_HZ} 0 0 {CHECK_SOURCE_PHASE})",
             f"Vsin si_n 0 sin({vs} {-source:.6g} {CHECK_HZ} 0 0 {CHECK_SOURCE_PHASE})",
             f"Vti ti 0 {vs}",
             f"Vdqp dq_p 0 {vdd}", f"Vdqn dq_n 0 {vdd}", f"Vgqp gq_p 0 {vdd}",
             f"Vgqn gq_n 0 {vdd}", f"Vsqp sq_p 0 {vs}", f"Vsqn sq_n 0 {vs}", f"Vtq tq 0 {vs}"]
    period = 1 / CHECK_HZ
    lines.append(control(f"tran 0.5p {CHECK_PERIODS * period:.6g} 0 0.5p\n"
                         "let idrain = -i(vdip)\nlet vdrain = v(di_p)\n"
                         "let igate = -i(vgip)\nlet isource = -i(vsip)\nlet tune = v(vtune)\n"
                         "wrdata check.txt idrain vdrain igate isource tune"))
    return "\n".join(lines)


def fundamental(t, v, hz, periods):
    """Complex amplitude of v at hz over the last whole periods of the record."""
    start = t[-1] - periods / hz
    grid = np.linspace(start, t[-1], 64 * periods, endpoint=False)
    values = np.interp(grid, t, v)
    return 2 * np.mean(values * np.exp(-2j * np.pi * hz * grid))


def check_point(folder, env, vs, name, core, point):
    """Large-signal G and C of drain di_p at one check point."""
    band, vtune, swing = point
    tag = f"{name}_b{band}_{int(round(vtune * 100)):03d}"
    deck = check_deck(env, vs, core, band, vtune, swing).replace("check.txt", f"{tag}.txt")
    run(folder, tag, f"block check: {name}, band {band}, vtune {vtune}\n" + deck)
    table = read_wrdata(Path(folder) / f"{tag}.txt", "time", 200)
    current = fundamental(table["time"], table["idrain"], CHECK_HZ, CHECK_PERIODS - 2)
    voltage = fundamental(table["time"], table["vdrain"], CHECK_HZ, CHECK_PERIODS - 2)
    admittance = current / voltage
    return admittance.real, admittance.imag / (2 * np.pi * CHECK_HZ)


CORE_LINE = ("Xc di_p di_n dq_p dq_n gi_p gi_n gq_p gq_n si_p si_n sq_p sq_n ti tq nb_core en"
             " vtune sw swb 0 tobquad_core")


def model_core_line(card):
    return (f"{card}\nNc di_p di_n dq_p dq_n gi_p gi_n gq_p gq_n si_p si_n sq_p sq_n ti tq"
            " nb_core en vtune sw swb 0 band tobquad_core_fit")


# TRANSIENTS
# Both tops are cells/tobquad.spice; the model's has its core instance replaced by
# the Verilog-A core, which also takes the band pin.

def model_top(card):
    top = (ROOT / "cells" / "tobquad.spice").read_text()
    pattern = re.compile(r"^XC (.*?)\n\+ (.*?) tobquad_core$", re.MULTILINE)
    if not pattern.search(top):
        raise MeasError("cells/tobquad.spice: the core instance line was not found")
    top = pattern.sub(r"NC \1\n+ \2 band tobquad_core_fit", top)
    return f"{card}\n{top}"


def transient(folder, env, name, top, band, vtune):
    vdd = env["vdd"]
    lines = [f"{name}: band {band}, vtune {vtune}", f".include {env['header']}",
             f".include {env['netlist']}", top,
             f".param band_level={band} band_to={band} band_at=1 tune_level={vtune}",
             ".param en_start=1 en_at=0.1n off_at=1 off_for=2n",
             f".include {ROOT / 'benches' / 'tobquad_pins.inc'}", KICK,
             control(f"tran 4p {TRANSIENT_NS}n 0 4p\n"
                     "let tank_i = v(xdut.di_p)-v(xdut.di_n)\n"
                     "let tank_q = v(xdut.dq_p)-v(xdut.dq_n)\n"
                     "let di_p = v(xdut.di_p)\nlet gi_p = v(xdut.gi_p)\n"
                     "let si_p = v(xdut.si_p)\nlet ti = v(xdut.ti)\n"
                     f"wrdata {name}.txt tank_i tank_q di_p gi_p si_p ti")]
    text = "\n".join(lines).replace("{vdd}", str(vdd))
    run(folder, name, text)
    table = read_wrdata(Path(folder) / f"{name}.txt", "time", 200)
    t, tank_i, tank_q = table["time"], table["tank_i"], table["tank_q"]
    if np.ptp(tank_i[t > t[-1] - 3e-9]) < 0.1:
        raise MeasError(f"{name}: tank I does not oscillate")
    return frequency(t, tank_i), np.ptp(tank_i[t > t[-1] - 3e-9])
