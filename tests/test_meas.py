import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas.crossings import frequency, half_cycles, peak_abs
from meas.errors import MeasError
from meas.leeson import kelvin, leeson_dbc, noise_factor, tank_resonance
from meas.phase import lead_deg, pair_errors_deg, quadrature_error_deg, wrap_deg
from meas.pick import least, most, worst
from meas.settling import (check_oscillation, cycle_mean, enable_time, envelope_error,
                           reach_ns)
from meas.wrdata import read_wrdata
from tests.helpers import ROOT, assert_refused, figures, run_meas, sample_times, write_wrdata

CASES = Path(__file__).resolve().parent / "cases"
BROKEN_CASES = ["empty.txt", "header_only.txt", "truncated.txt", "garbled_field.txt",
                "wrong_columns.txt", "decreasing_time.txt", "nan_value.txt"]


# HELPERS

def four_phases(t, frequency_hz, lag_deg=90.0, amplitude=0.3, skew180_deg=0.0,
                skew270_deg=0.0):
    """lo0 at zero phase, lo90 lagging by lag_deg, lo180 and lo270 their inverses delayed by a skew."""
    phase = 2 * np.pi * frequency_hz * t
    lag, skew180, skew270 = np.radians([lag_deg, skew180_deg, skew270_deg])
    return {"lo0": amplitude * np.sin(phase),
            "lo90": amplitude * np.sin(phase - lag),
            "lo180": -amplitude * np.sin(phase - skew180),
            "lo270": -amplitude * np.sin(phase - lag - skew270)}


def core_columns(t, frequency_hz, tank_amplitude=0.6, lo_amplitude=0.3):
    """A settled core: tanks, outputs, supply current and device nodes."""
    phase = 2 * np.pi * frequency_hz * t
    columns = {"time": t, **four_phases(t, frequency_hz, amplitude=lo_amplitude),
               "tank_i": tank_amplitude * np.sin(phase),
               "tank_q": tank_amplitude * np.sin(phase - np.pi / 2),
               "idd": 0.012 + 0.001 * np.sin(2 * phase),
               "vtune": np.full_like(t, 0.6),
               "tail_i": 2.7e-3 + 0.4e-3 * np.sin(2 * phase),
               "tail_q": 2.6e-3 + 0.4e-3 * np.cos(2 * phase),
               "tail_buf": 2.0e-3 + 0.8e-3 * np.abs(np.sin(phase)) - 0.8e-3 * 2 / np.pi}
    for core, tank in (("i", columns["tank_i"]), ("q", columns["tank_q"])):
        columns[f"d{core}_p"] = 0.9 + tank / 2
        columns[f"d{core}_n"] = 0.9 - tank / 2
        columns[f"g{core}_p"] = columns[f"d{core}_n"]
        columns[f"g{core}_n"] = columns[f"d{core}_p"]
        columns[f"s{core}_p"] = columns[f"s{core}_n"] = np.full_like(t, 0.2)
    return columns


# PHASE AND FREQUENCY

def test_frequency_and_lead_of_iq_pair():
    t = sample_times()
    outputs = four_phases(t, 5.25e9, lag_deg=93.0)
    assert frequency(t, outputs["lo0"]) == pytest.approx(5.25e9, rel=1e-3)
    assert lead_deg(t, outputs["lo0"], outputs["lo90"]) == pytest.approx(93.0, abs=0.1)


def test_swapped_iq_flips_lead():
    t = sample_times()
    outputs = four_phases(t, 5.25e9, lag_deg=93.0)
    assert lead_deg(t, outputs["lo90"], outputs["lo0"]) == pytest.approx(-93.0, abs=0.1)


def test_wrap_deg_range():
    assert wrap_deg(180.0) == 180.0
    assert wrap_deg(-180.0) == 180.0
    assert wrap_deg(270.0) == -90.0
    assert wrap_deg(-93.0) == -93.0


def test_duty_cycle_offset_leaves_phase():
    t = sample_times()
    phase = 2 * np.pi * 5.25e9 * t
    offset = np.tanh(3 * np.sin(phase)) + 0.3
    reference = np.tanh(3 * np.sin(phase - np.pi / 2))
    assert lead_deg(t, offset, reference) == pytest.approx(90.0, abs=0.1)


def test_quadrature_error_with_skews():
    t = sample_times()
    outputs = four_phases(t, 5.25e9, lag_deg=93.0, skew180_deg=0.2, skew270_deg=-0.2)
    order = [outputs[name] for name in ("lo0", "lo90", "lo180", "lo270")]
    assert pair_errors_deg(t, *order) == pytest.approx([3.0, 2.8, 2.6, 2.8], abs=0.05)
    assert quadrature_error_deg(t, *order) == pytest.approx(3.0, abs=0.1)
    swapped = [outputs[name] for name in ("lo90", "lo0", "lo270", "lo180")]
    assert quadrature_error_deg(t, *swapped) == pytest.approx(-3.0, abs=0.1)


@pytest.mark.parametrize("values", [[1.0, -3.2, 2.9], [2.9, -3.2, 1.0]])
def test_worst_pick_in_both_orders(values):
    assert worst(values) == -3.2
    assert least(values) == -3.2
    assert most(values) == 2.9


def test_pick_refuses_nothing_and_nan():
    with pytest.raises(MeasError):
        worst([])
    with pytest.raises(MeasError):
        most([1.0, float("nan")])


# READER

@pytest.mark.parametrize("case", BROKEN_CASES)
def test_reader_refuses_broken_file(case):
    with pytest.raises(MeasError):
        read_wrdata(CASES / case)


def test_reader_refuses_missing_and_short_files(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        read_wrdata(tmp_path / "quad_b0.txt")
    with pytest.raises(MeasError, match="rows"):
        read_wrdata(CASES / "repeated_time.txt", min_rows=100)


def test_reader_drops_repeated_time():
    table = read_wrdata(CASES / "repeated_time.txt")
    assert list(table["time"]) == [0.0, 2.5e-12, 5e-12, 7.5e-12]
    assert table["lo0"][1] == 2.48e-2


@pytest.mark.parametrize("case", BROKEN_CASES + [None])
def test_quad_refuses_broken_or_missing_file(tmp_path, case):
    if case is not None:
        for band in ("b0", "b1"):
            shutil.copy(CASES / case, tmp_path / f"quad_{band}.txt")
    assert_refused(run_meas("quad", tmp_path))


def test_unset_signoff_dir_exits_2():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "meas", "quad"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr


# OSCILLATION CHECK

def enveloped_pair(t, envelope):
    phase = 2 * np.pi * 5.25e9 * t
    return {"time": t, "lo0": envelope * np.sin(phase), "lo90": envelope * np.sin(phase - np.pi / 2)}


RING_DOWN = 1e-3 * np.exp(-0.24 * sample_times() * 1e9)
GROWING = 0.05 * np.exp(0.1 * sample_times() * 1e9)


@pytest.mark.parametrize("envelope", [RING_DOWN, GROWING], ids=["ring_down", "growing"])
def test_unsettled_oscillation_refused(tmp_path, envelope):
    columns = enveloped_pair(sample_times(), envelope)
    with pytest.raises(MeasError):
        check_oscillation(columns["time"], columns["lo0"])
    write_wrdata(tmp_path / "order_a.txt", columns)
    assert_refused(run_meas("order", tmp_path))


def test_steady_oscillation_accepted(tmp_path):
    t = sample_times()
    columns = enveloped_pair(t, np.full_like(t, 0.5))
    assert check_oscillation(t, columns["lo0"]) == pytest.approx(0.5, rel=2e-3)
    write_wrdata(tmp_path / "order_a.txt", columns)
    result = run_meas("order", tmp_path)
    assert result.returncode == 0, result.stderr
    (name, value), = figures(result.stdout)
    assert name == "lead_deg"
    assert value == pytest.approx(90.0, abs=0.1)


# START-UP

ENABLED_AT = 1.05e-9


def startup_columns(t, tau_i=1.5e-9, tau_q=1.8e-9, final=0.6, f_hz=5.25e9, droop=0.0,
                    tail_error=0.0):
    """en crossing half of 1.2 V at 1.05 ns; tank envelopes rising from then with tau_i and tau_q.

    droop adds an envelope error decaying with 5 ns, tail_error a step on every
    tail current that ends 12 ns after enable.
    """
    since = np.clip(t - ENABLED_AT, 0.0, None)
    phase = 2 * np.pi * f_hz * t
    extra = 1 + droop * np.exp(-since / 5e-9)
    tank_i = final * (1 - np.exp(-since / tau_i)) * extra * np.sin(phase)
    tank_q = final * (1 - np.exp(-since / tau_q)) * extra * np.sin(phase - np.pi / 2)
    columns = core_columns(t, f_hz, tank_amplitude=final)
    tail_scale = 1 + tail_error * (since < 12e-9)
    for name in ("tail_i", "tail_q", "tail_buf"):
        columns[name] = columns[name] * tail_scale
    columns.update({"en": np.clip((t - 1e-9) / 0.1e-9, 0.0, 1.0) * 1.2,
                    "vdd": np.full_like(t, 1.2), "idd": np.where(t < 1e-9, 0.3e-3, 13e-3),
                    "tank_i": tank_i, "tank_q": tank_q,
                    "lo0": tank_i / 2, "lo90": tank_q / 2, "lo180": -tank_i / 2,
                    "lo270": -tank_q / 2})
    return columns


def write_startup(folder, steady_final=0.6, steady_f_hz=5.25e9, **enable):
    t = sample_times(stop=30e-9)
    for band in ("b0", "b1"):
        write_wrdata(folder / f"startup_{band}.txt", startup_columns(t, **enable))
        columns = core_columns(sample_times(), steady_f_hz, tank_amplitude=steady_final,
                               lo_amplitude=steady_final / 2)
        columns.update({"tank_i": steady_final * np.sin(2 * np.pi * steady_f_hz
                                                        * columns["time"]),
                        "tank_q": steady_final * np.sin(2 * np.pi * steady_f_hz
                                                        * columns["time"] - np.pi / 2)})
        write_wrdata(folder / f"steady_{band}.txt", columns)


def startup_figures(folder):
    result = run_meas("startup", folder)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert [name for name, _ in printed] == [
        "idd_off_ma", "t90_ns", "t90_ns", "lead_deg", "env_err_pct", "freq_err_pct",
        "tail_err_pct", "vpeak_v", "vds_peak_v"] * 2
    return printed[:9]


def test_reach_time_of_one_tank():
    columns = startup_columns(sample_times())
    t = columns["time"]
    enabled_at = enable_time(t, columns["en"], 0.6)
    assert enabled_at == pytest.approx(ENABLED_AT, abs=1e-13)
    # the first half cycle past 1.5 ns * ln 10, within half a period
    assert 3.42 < reach_ns(t, columns["tank_i"], enabled_at, 0.6) < 3.56
    # against twice the swing the tank never gets there
    with pytest.raises(MeasError):
        reach_ns(t, columns["tank_i"], enabled_at, 1.2)


def test_startup_bench_against_steady_run(tmp_path):
    write_startup(tmp_path)
    idd_off, t90_tanks, t90_outputs, lead, envelope, freq, tail, vpeak, vds_peak = (
        value for _, value in startup_figures(tmp_path))
    # the supply before the en edge only
    assert idd_off == pytest.approx(0.3, rel=1e-6)
    # later tank: 1.8 ns * ln 10 = 4.14 ns, within half a period
    assert 4.10 < t90_tanks < 4.26
    assert 4.10 < t90_outputs < 4.26
    assert lead == pytest.approx(90.0, abs=0.1)
    assert envelope < 0.2
    assert freq < 2e-3
    # the tail step has ended by 12 ns, so the window at 11.05 ns holds it
    assert tail < 0.1
    assert vpeak == pytest.approx(1.2, abs=5e-3)
    assert vds_peak == pytest.approx(1.0, abs=5e-3)


def test_startup_bench_final_from_steady_run(tmp_path):
    # the enable run settles at 0.6 V, the en-high run at 0.75 V: 90% is 0.675 V
    write_startup(tmp_path, steady_final=0.75)
    result = run_meas("startup", tmp_path)
    assert_refused(result)
    assert "never reaches 90%" in result.stderr


def test_startup_bench_reads_droop_drift_and_tails(tmp_path):
    # 50% droop decaying with 5 ns is 50 exp(-4) = 0.916 % at 20 ns, and
    # 0.916 (1 - exp(-0.2)) / 0.2 = 0.830 % over the first 1 ns block
    write_startup(tmp_path, droop=0.5, tail_error=0.03, f_hz=5.2552e9)
    _, _, _, _, envelope, freq, tail, _, _ = (value for _, value in startup_figures(tmp_path))
    assert envelope == pytest.approx(0.830, rel=0.03)
    assert freq == pytest.approx(0.1, rel=0.02)
    assert tail == pytest.approx(3.0, abs=0.02)


def test_startup_bench_refuses_missing_steady_run(tmp_path):
    write_startup(tmp_path)
    (tmp_path / "steady_b1.txt").unlink()
    result = run_meas("startup", tmp_path)
    assert_refused(result)
    assert "steady_b1.txt" in result.stderr


def test_cycle_mean_of_ripple():
    t = sample_times()
    reference = np.sin(2 * np.pi * 5.25e9 * t)
    current = 2.5e-3 + 0.4e-3 * np.sin(4 * np.pi * 5.25e9 * t + 0.3)
    assert cycle_mean(t, current, reference, 10e-9, 5) == pytest.approx(2.5e-3, rel=1e-4)
    with pytest.raises(MeasError):
        cycle_mean(t, current, reference, 24e-9, 5)


def test_envelope_error_of_step():
    t = sample_times()
    envelope = np.where(t < 15e-9, 0.66, 0.6)
    v = envelope * np.sin(2 * np.pi * 5.25e9 * t)
    assert envelope_error(t, v, 16e-9, 0.6) == pytest.approx(0.0, abs=2e-3)
    assert envelope_error(t, v, 10e-9, 0.6) == pytest.approx(0.1, abs=2e-3)


# BENCHES END TO END

def test_quad_bench(tmp_path):
    t = sample_times()
    write_wrdata(tmp_path / "quad_b0.txt", core_columns(t, 5.25e9))
    write_wrdata(tmp_path / "quad_b1.txt", core_columns(t, 5.7875e9))
    result = run_meas("quad", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    band = ["lead_deg", "f_ghz", "centre_err_mhz", "swing_mvpp", "vpeak_v", "vds_peak_v",
            "tail_i_ma", "tail_q_ma", "tail_buf_ma"]
    assert [name for name, _ in printed] == band * 2 + ["idd_ma"]
    for values, f_ghz in ((printed[0:9], 5.25), (printed[9:18], 5.7875)):
        lead, f, centre, swing, vpeak, vds_peak, tail_i, tail_q, tail_buf = (
            value for _, value in values)
        assert centre < 5
        assert lead == pytest.approx(90.0, abs=0.1)
        assert f == pytest.approx(f_ghz, rel=1e-3)
        assert swing == pytest.approx(600.0, rel=5e-3)
        # drains reach 0.9 + 0.3 V against ground; sources sit at 0.2 V
        assert vpeak == pytest.approx(1.2, abs=5e-3)
        assert vds_peak == pytest.approx(1.0, abs=5e-3)
        # ripple at twice the carrier averages out over the window
        assert tail_i == pytest.approx(2.7, rel=2e-3)
        assert tail_q == pytest.approx(2.6, rel=2e-3)
        assert tail_buf == pytest.approx(2.0, rel=2e-3)
    assert printed[18][1] == pytest.approx(12.0, rel=2e-3)


def test_quad_reads_off_centre(tmp_path):
    # band 1 at 5.646 GHz, where the band-0 vtune left it at fast
    t = sample_times()
    write_wrdata(tmp_path / "quad_b0.txt", core_columns(t, 5.25e9))
    write_wrdata(tmp_path / "quad_b1.txt", core_columns(t, 5.646e9))
    result = run_meas("quad", tmp_path)
    assert result.returncode == 0, result.stderr
    errors = [value for name, value in figures(result.stdout) if name == "centre_err_mhz"]
    assert errors == pytest.approx([0.0, 141.5], abs=1.0)


def test_quad_refuses_missing_tail_current(tmp_path):
    t = sample_times()
    for band, f_hz in (("b0", 5.25e9), ("b1", 5.7875e9)):
        columns = core_columns(t, f_hz)
        del columns["tail_buf"]
        write_wrdata(tmp_path / f"quad_{band}.txt", columns)
    result = run_meas("quad", tmp_path)
    assert_refused(result)
    assert "tail_buf" in result.stderr


def test_drive_bench(tmp_path):
    write_wrdata(tmp_path / "drive.txt", core_columns(sample_times(), 5.85e9))
    result = run_meas("drive", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert [name for name, _ in printed] == ["swing_mvpp", "f_ghz"]
    assert printed[0][1] == pytest.approx(600.0, rel=5e-3)
    assert printed[1][1] == pytest.approx(5.85, rel=1e-3)


def test_drive_bench_refuses_other_frequency(tmp_path):
    write_wrdata(tmp_path / "drive.txt", core_columns(sample_times(), 5.25e9))
    assert_refused(run_meas("drive", tmp_path))


def test_tune_bench(tmp_path):
    t = sample_times()
    ends = {("b0", "lo"): 5.10e9, ("b0", "hi"): 5.40e9, ("b1", "lo"): 5.70e9, ("b1", "hi"): 5.90e9}
    for (band, end), f_hz in ends.items():
        columns = core_columns(t, f_hz)
        del columns["idd"]
        write_wrdata(tmp_path / f"tune_{band}_{end}.txt", columns)
    result = run_meas("tune", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert [name for name, _ in printed] == (
        ["f_low_min_ghz", "f_low_max_ghz", "f_high_min_ghz", "f_high_max_ghz"]
        + ["lead_deg"] * 4 + ["vpeak_v", "vds_peak_v"])
    assert [value for _, value in printed[:4]] == pytest.approx([5.10, 5.40, 5.70, 5.90], rel=1e-3)


def test_mismatch_bench(tmp_path):
    t = sample_times()
    columns = core_columns(t, 5.25e9)
    columns.update(four_phases(t, 5.25e9, lag_deg=87.0))
    write_wrdata(tmp_path / "mismatch.txt", columns)
    result = run_meas("mismatch", tmp_path)
    assert result.returncode == 0, result.stderr
    (error_name, error), (lead_name, lead) = figures(result.stdout)
    assert (error_name, lead_name) == ("err_deg", "lead_deg")
    assert error == pytest.approx(-3.0, abs=0.1)
    assert lead == pytest.approx(87.0, abs=0.1)


def test_peak_at_the_vertex_of_uneven_samples():
    # uneven steps of 3.5 to 4.5 ps, as the benches' 4 ps step writes them
    steps = np.random.default_rng(3).uniform(3.5e-12, 4.5e-12, 1000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    v = 0.4 * np.sin(2 * np.pi * 6e9 * t + 0.3)
    # the largest sample may lie 0.2 % low; the vertex within 1e-4
    assert 0.4 - np.abs(v).max() < 1e-3 * 0.4
    assert peak_abs(t, v) == pytest.approx(0.4, rel=1e-4)
    _, peaks = half_cycles(t, v)
    assert np.abs(peaks[1:-1]) == pytest.approx(0.4, rel=1e-4)


def test_step_bench(tmp_path):
    # converged 5 GHz; trapezoidal lags 0.16, 0.04 and 0.01 % at 4, 2 and 1 ps
    t = sample_times(16e-9)
    ways = {"gear2": 4.992e9, "trap4": 4.992e9, "trap2": 4.998e9, "trap1": 4.9995e9}
    for point in ("b0_lo", "b0_mid", "b1_mid", "b1_hi"):
        for way, f_hz in ways.items():
            wave = 0.4 * np.sin(2 * np.pi * f_hz * t)
            write_wrdata(tmp_path / f"step_{point}_{way}.txt",
                         {"time": t, "tank_i": wave, "lo0": wave})
    result = run_meas("step", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(figures(result.stdout))
    assert printed["move_pct"] == pytest.approx(0.0, abs=1e-6)
    assert printed["lag_trap4_pct"] == pytest.approx(-0.16, abs=1e-3)
    assert printed["lag_trap1_pct"] == pytest.approx(-0.01, abs=1e-3)


def test_step_bench_refuses_a_missing_record(tmp_path):
    assert_refused(run_meas("step", tmp_path))
