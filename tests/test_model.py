import numpy as np
import pytest

from model.equations import inversion_charge, pair_charges, pair_current

# A law near the fit at tt
LAW = {"temp": 27.0, "beta": 0.4, "vt0": 0.44, "n": 1.3, "nb": 1.15, "sigma": 0.06,
       "vdibl": 0.4, "ksat": 0.2, "theta": 0.1, "ecl": 1.0, "lambda": 0.2}


def test_inversion_charge_solves_its_relation():
    x = np.linspace(-60, 80, 281)
    q = inversion_charge(x)
    assert np.all(q > 0)
    assert np.max(np.abs(2 * q + np.log(q) - x)) < 1e-9


def test_inversion_charge_limits():
    # weak inversion: q = exp(x); strong: q = x / 2 less half its own log
    assert inversion_charge(-20.0) == pytest.approx(np.exp(-20.0), rel=1e-6)
    assert inversion_charge(60.0) == pytest.approx(30 - 0.5 * np.log(30 - 0.5 * np.log(30)),
                                                   rel=1e-4)


def test_pair_current_is_odd_in_vds():
    vg, vs = 1.2, 0.65
    for vd in (0.3, 0.6, 0.7, 1.0):
        forward = pair_current(vg, vd, vs, LAW)
        assert pair_current(vg, vs, vd, LAW) == pytest.approx(-forward, rel=1e-9, abs=1e-15)
    assert pair_current(vg, vs, vs, LAW) == pytest.approx(0.0, abs=1e-12)


def test_pair_current_rises_with_gate_and_drain():
    vs = 0.65
    gates = np.linspace(0.7, 1.4, 15)
    assert np.all(np.diff(pair_current(gates, 1.2, vs, LAW)) > 0)
    drains = np.linspace(0.66, 1.6, 30)
    assert np.all(np.diff(pair_current(1.2, drains, vs, LAW)) > 0)


def test_ward_dutton_partition():
    # vds = 0: the drain and the source take half the channel each
    gate, drain, source = pair_charges(1.4, 0.65, 0.65, LAW)
    assert drain == pytest.approx(source, rel=1e-9)
    assert gate == pytest.approx(-(drain + source), rel=1e-12)
    # deep saturation in strong inversion: the drain takes 0.4 of the channel
    saturated = {**LAW, "sigma": 0.0}
    gate, drain, source = pair_charges(1.8, 1.8, 0.0, saturated)
    assert drain / (drain + source) == pytest.approx(0.4, abs=0.01)
