# ----------------------------------------------------------------------
# conftest.py    Shared fixtures of the measurement tests
# ----------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT))


# ----------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------

def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [f" {row[0]:.8e} " + " ".join(f"{value: .8e}" for value in row[1:]) + " " for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Signals of known answer
# ----------------------------------------------------------------------

def channel_gain_db(freq, gain_db, corner, lowpass, q=0.7071):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    wc, w0 = 2 * np.pi * corner, 2 * np.pi * lowpass
    response = (s / wc) ** 2 / (1 + s / wc) ** 2 * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)
    return gain_db + 20 * np.log10(np.abs(response))


def solve_log(function, low, high, level):
    rising = function(high) > function(low)
    for _ in range(200):
        middle = np.sqrt(low * high)
        if (function(middle) > level) == rising:
            high = middle
        else:
            low = middle
    return float(np.sqrt(low * high))


def pole_loop(freq, dc_gain, poles):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    loop = dc_gain + 0j
    for pole in poles:
        loop = loop / (1 + s / (2 * np.pi * pole))
    return loop


def pole_margin(dc_gain, poles):
    unity = solve_log(lambda f: abs(pole_loop(f, dc_gain, poles)), 1e-3, 1e12, 1.0)
    return unity, 180 - sum(np.degrees(np.arctan(unity / pole)) for pole in poles)


def piecewise_loop(freq, breaks, magnitude_db, phase_deg):
    x = np.log10(freq)
    return 10 ** (np.interp(x, breaks, magnitude_db) / 20) * np.exp(1j * np.radians(np.interp(x, breaks, phase_deg)))


def output_ratio(freq, source=5e3, load=20e3, capacitance=2e-12):
    return source * (1 / load + 2j * np.pi * freq * capacitance)


def probe_readings(loop, ratio):
    # The OTA is modelled as a source -H vb behind its output resistance Ro, loaded at node b by Zl.
    # With ratio = Ro/Zl the true loop gain is T = H/(1 + ratio), so H = T (1 + ratio).
    drive = loop * (1 + ratio)
    v1 = -1 / (1 + drive + ratio)
    i2 = -(1 + drive) / (1 + drive + ratio)
    return v1, i2


def stab_columns(freq, loop, ratio):
    v1, i2 = probe_readings(loop, ratio)
    return {"frequency": freq, "v1_re": v1.real, "v1_im": v1.imag, "i2_re": i2.real, "i2_im": i2.imag}


@pytest.fixture
def signals():
    return SimpleNamespace(channel_gain_db=channel_gain_db, solve_log=solve_log, pole_loop=pole_loop,
                           pole_margin=pole_margin, piecewise_loop=piecewise_loop, output_ratio=output_ratio,
                           probe_readings=probe_readings, stab_columns=stab_columns)


# ----------------------------------------------------------------------
# Command runs
# ----------------------------------------------------------------------

class Run:
    def __init__(self, done):
        self.returncode = done.returncode
        self.stdout = done.stdout
        self.stderr = done.stderr
        self.figures = {}
        for line in done.stdout.splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                self.figures.setdefault(name.strip(), []).append(float(value))

    def assert_fails(self, words):
        assert self.returncode != 0
        assert self.stdout == ""
        assert self.figures == {}
        assert len(self.stderr.strip().splitlines()) == 1
        assert words in self.stderr, self.stderr


def run_post(*arguments, folder=None, environment=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env |= environment or {}
    command = [sys.executable, "-m", "chirlev.post", *arguments]
    if folder is not None:
        command += ["--folder", str(folder)]
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    return Run(done)


@pytest.fixture
def wrdata():
    return write_wrdata


@pytest.fixture
def post():
    return run_post


@pytest.fixture
def cases():
    return CASES
