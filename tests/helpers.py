"""Waveforms, files and runs of the measurement code shared by the tests."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def sample_times(stop=25e-9, seed=0):
    """Uneven steps of 2 to 3 ps, as a transient writes them."""
    steps = np.random.default_rng(seed).uniform(2e-12, 3e-12, int(stop / 2e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def write_wrdata(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="% .8e")


def run_meas(bench, folder, **env):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), **env}
    return subprocess.run([sys.executable, "-m", "meas", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return [(name, float(value)) for name, value in pairs]


def assert_refused(result):
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.strip()
