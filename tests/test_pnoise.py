import math

import numpy as np
import pytest

from meas.errors import MeasError
from meas.leeson import (bias_current_density, bias_dbc, check_at_carrier, kelvin, leeson_dbc,
                         noise_factor, pushing, tank_resonance, total_dbc)
from tests.helpers import assert_refused, figures, run_meas, sample_times, write_wrdata

BOLTZMANN = 1.380649e-23
PNOISE_FILES = ["pnoise.txt", "pnoise_ac.txt", "pnoise_noise.txt", "pnoise_push_lo.txt",
                "pnoise_push_hi.txt", "pnoise_bias.txt"]


# HELPERS

def tank_columns(frequency_hz, amplitude=0.6, **extra):
    t = sample_times(stop=20e-9)
    columns = {"time": t, "tank_i": amplitude * np.sin(2 * np.pi * frequency_hz * t)}
    columns.update({name: np.full_like(t, value) for name, value in extra.items()})
    return columns


def parallel_tank(f, f0=5.25e9, q=12.0, rp=400.0):
    return rp / (1 + 1j * q * (f / f0 - f0 / f))


def filtered_bias(f, gain_ohm=1500.0, pole_hz=450e3, current=9e-12):
    """A flat noise current at iref seen through one pole at the tail gates."""
    response = gain_ohm / np.sqrt(1 + (f / pole_hz) ** 2)
    return current * response, np.full_like(f, current)


# LEESON PART

def test_leeson_known_answer():
    # Psig = 0.8^2 / (2 * 500) = 6.4e-4 W
    # 2 F k T / Psig = 2 * 2 * 1.380649e-23 * 300 / 6.4e-4 = 2.588717e-17
    # 1 + (5.25e9 / (2 * 10 * 1e6))^2 = 1 + 262.5^2 = 68907.25
    # 10 log10(2.588717e-17 * 68907.25) = 10 log10(1.783814e-12) = -117.4865
    value = leeson_dbc(1e6, 5.25e9, 10.0, 500.0, 0.8, 2.0, kelvin(26.85))
    assert value == pytest.approx(-117.4865, abs=1e-3)


def test_noise_factor_of_tank_noise_alone():
    # the tank's own 4kT/Rp alone is F = 1; device noise equal to it doubles it
    temp_k = 300.0
    tank = 4 * BOLTZMANN * temp_k / 500.0
    assert noise_factor(tank, 500.0, temp_k) == pytest.approx(1.0)
    assert noise_factor(2 * tank, 500.0, temp_k) == pytest.approx(2.0)
    with pytest.raises(MeasError):
        noise_factor(0.0, 500.0, temp_k)
    with pytest.raises(MeasError):
        noise_factor(0.5 * tank, 500.0, temp_k)


def test_tank_resonance_of_parallel_rlc():
    f = np.linspace(5.0e9, 5.5e9, 201)
    f0, rp, ql = tank_resonance(f, parallel_tank(f))
    assert f0 == pytest.approx(5.25e9, rel=1e-4)
    assert rp == pytest.approx(400.0, rel=1e-3)
    assert ql == pytest.approx(12.0, rel=5e-3)
    above = np.linspace(5.4e9, 5.6e9, 51)
    with pytest.raises(MeasError):
        tank_resonance(above, parallel_tank(above))


def test_open_loop_resonance_against_carrier():
    # 5.255 GHz is 0.095 % above 5.25 GHz, 5.256 GHz 0.114 %
    check_at_carrier(5.255e9, 5.25e9, 1e-3)
    check_at_carrier(5.245e9, 5.25e9, 1e-3)
    with pytest.raises(MeasError):
        check_at_carrier(5.256e9, 5.25e9, 1e-3)
    with pytest.raises(MeasError):
        check_at_carrier(5.244e9, 5.25e9, 1e-3)


# BIAS PART

def test_bias_part_known_answer():
    # K_I i_n = 0.5 MHz/uA * 4 pA/rtHz = 5e11 * 4e-12 = 2 Hz/rtHz
    # 2^2 / (2 * (1e6)^2) = 2e-12, 10 log10(2e-12) = -116.9897
    assert bias_dbc(1e6, 5e11, 4e-12) == pytest.approx(-116.9897, abs=1e-4)
    assert bias_dbc(1e6, -5e11, 4e-12) == pytest.approx(-116.9897, abs=1e-4)
    with pytest.raises(MeasError):
        bias_dbc(1e6, 0.0, 4e-12)


def test_total_of_two_parts():
    # 10 log10(1e-11 + 1e-11) = -106.9897; 10 log10(1e-11 + 1e-12) = -109.5861
    assert total_dbc(-110.0, -110.0) == pytest.approx(-106.9897, abs=1e-4)
    assert total_dbc(-110.0, -120.0) == pytest.approx(-109.5861, abs=1e-4)
    assert total_dbc(-110.0) == pytest.approx(-110.0)


def test_pushing_of_two_runs():
    # 4 MHz over 20 uA is 2e11 Hz/A, 0.2 MHz/uA
    assert pushing((5.248e9, 5.252e9), (90e-6, 110e-6)) == pytest.approx(2e11)
    assert pushing((5.252e9, 5.248e9), (90e-6, 110e-6)) == pytest.approx(-2e11)
    with pytest.raises(MeasError):
        pushing((5.248e9, 5.252e9), (100e-6, 100e-6))
    with pytest.raises(MeasError):
        pushing((5.248e9, 5.252e9), (110e-6, 90e-6))


def test_bias_noise_through_the_filter():
    # 9 pA/rtHz at iref through a 450 kHz pole: at 1 MHz the gates see
    # 9 pA * 1500 ohm / sqrt(1 + (1e6 / 450e3)^2) = 9 pA * 1500 ohm * 0.410365,
    # which is 3.6933 pA/rtHz at iref through the 1500 ohm of DC gain
    f = np.logspace(3, 8, 51)
    onoise, inoise = filtered_bias(f)
    assert bias_current_density(f, onoise, inoise, 1e6) == pytest.approx(3.6933e-12, rel=1e-4)


def test_bias_noise_refuses_sweep_above_dc():
    f = np.logspace(5.5, 8, 26)
    onoise, inoise = filtered_bias(f)
    with pytest.raises(MeasError):
        bias_current_density(f, onoise, inoise, 1e6)
    f = np.logspace(3, 8, 51)
    onoise, inoise = filtered_bias(f)
    with pytest.raises(MeasError):
        bias_current_density(f, onoise, inoise, 2e8)
    with pytest.raises(MeasError):
        bias_current_density(f, onoise, np.zeros_like(f), 1e6)


# BENCH

def write_pnoise(folder, sweep=np.linspace(5.0e9, 5.5e9, 201), f_open=5.25e9):
    write_wrdata(folder / "pnoise.txt", tank_columns(5.25e9))
    z = parallel_tank(sweep, f0=f_open)
    write_wrdata(folder / "pnoise_ac.txt", {"frequency": sweep, "zre": z.real, "zim": z.imag})
    # onoise = Rp sqrt(2 4kT/Rp) at 300 K, so F = 2
    onoise = np.full_like(sweep, 400.0 * math.sqrt(2 * 4 * BOLTZMANN * 300.0 / 400.0))
    write_wrdata(folder / "pnoise_noise.txt", {"frequency": sweep, "onoise": onoise})
    # 40 MHz over 20 uA: 2 MHz/uA
    write_wrdata(folder / "pnoise_push_lo.txt", tank_columns(5.23e9, iref=90e-6))
    write_wrdata(folder / "pnoise_push_hi.txt", tank_columns(5.27e9, iref=110e-6))
    f = np.logspace(3, 8, 51)
    onoise, inoise = filtered_bias(f)
    write_wrdata(folder / "pnoise_bias.txt", {"frequency": f, "onoise": onoise, "inoise": inoise})


def test_pnoise_bench(tmp_path):
    write_pnoise(tmp_path)
    result = run_meas("pnoise", tmp_path, SIGNOFF_TEMP="26.85")
    assert result.returncode == 0, result.stderr
    printed = dict(figures(result.stdout))
    assert list(printed) == ["pn_1mhz_dbc", "pn_leeson_dbc", "pn_bias_dbc", "pushing_mhz_per_ua",
                             "bias_noise_pa_rthz", "f_open_ghz", "ql", "rp_ohm", "noise_factor",
                             "amp_v", "f_ghz"]
    assert printed["f_open_ghz"] == pytest.approx(5.25, rel=1e-4)
    assert printed["ql"] == pytest.approx(12.0, rel=5e-3)
    assert printed["rp_ohm"] == pytest.approx(400.0, rel=1e-3)
    assert printed["noise_factor"] == pytest.approx(2.0, rel=1e-3)
    assert printed["amp_v"] == pytest.approx(0.6, rel=2e-3)
    leeson = leeson_dbc(1e6, 5.25e9, 12.0, 400.0, 0.6, 2.0, 300.0)
    assert printed["pn_leeson_dbc"] == pytest.approx(leeson, abs=0.05)
    assert printed["pushing_mhz_per_ua"] == pytest.approx(2.0, rel=1e-3)
    assert printed["bias_noise_pa_rthz"] == pytest.approx(3.6933, rel=1e-4)

    # (2e12 * 3.6933e-12)^2 / 2e12 = 2.7282e-11, -105.64 dBc/Hz
    assert printed["pn_bias_dbc"] == pytest.approx(-105.64, abs=0.01)
    total = 10 * math.log10(10 ** (leeson / 10) + 2.7282e-11)
    assert printed["pn_1mhz_dbc"] == pytest.approx(total, abs=0.05)


def test_pnoise_refuses_open_loop_off_carrier(tmp_path):
    # 0.15 % above the 5.25 GHz carrier
    write_pnoise(tmp_path, f_open=5.2579e9)
    assert_refused(run_meas("pnoise", tmp_path, SIGNOFF_TEMP="26.85"))


def test_pnoise_refuses_sweep_without_resonance(tmp_path):
    write_pnoise(tmp_path, sweep=np.linspace(5.4e9, 5.6e9, 51))
    assert_refused(run_meas("pnoise", tmp_path, SIGNOFF_TEMP="26.85"))


@pytest.mark.parametrize("name", PNOISE_FILES)
def test_pnoise_refuses_missing_file(tmp_path, name):
    write_pnoise(tmp_path)
    (tmp_path / name).unlink()
    assert_refused(run_meas("pnoise", tmp_path, SIGNOFF_TEMP="26.85"))


@pytest.mark.parametrize("name", PNOISE_FILES)
def test_pnoise_refuses_garbled_file(tmp_path, name):
    write_pnoise(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[3].split()
    fields[-1] = "1.0e-0x"
    lines[3] = " ".join(fields) + "\n"
    path.write_text("".join(lines))
    assert_refused(run_meas("pnoise", tmp_path, SIGNOFF_TEMP="26.85"))


def test_pnoise_refuses_moving_iref(tmp_path):
    write_pnoise(tmp_path)
    columns = tank_columns(5.23e9, iref=90e-6)
    columns["iref"][-10:] = 95e-6
    write_wrdata(tmp_path / "pnoise_push_lo.txt", columns)
    assert_refused(run_meas("pnoise", tmp_path, SIGNOFF_TEMP="26.85"))
