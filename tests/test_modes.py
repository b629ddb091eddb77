# ----------------------------------------------------------------------
# test_modes.py    Figures of the mode benches, and failures
# ----------------------------------------------------------------------

import shutil

import numpy as np
import pytest

# ----------------------------------------------------------------------
# Sweeps of known answer
# ----------------------------------------------------------------------
# The modes bench sweeps 40 points a decade to 212 kHz, from 562 Hz and
# 3.16 kHz with both loops on, from 31.6 Hz and 178 Hz with one loop, and
# from 10 Hz with both loops off.
NORMAL_SWEEPS = {"low": np.logspace(2.75, 5.325, 104), "high": np.logspace(3.5, 5.325, 74)}
LOOP_SWEEPS   = {"low": np.logspace(1.5, 5.325, 154), "high": np.logspace(2.25, 5.325, 124)}
LOWPASS_SWEEP = np.logspace(1, 5.325, 174)

STEP_GAINS   = [6.0 * step - 0.3 for step in range(7)]
LOWPASS_HZ   = 1.9e6
CORNERS      = {"low": [1650.0 * (1 + 0.02 * (n - 3)) for n in range(7)],
                "high": [11300.0 * (1 - 0.015 * (n - 3)) for n in range(7)]}

# The 12.5 kHz range with fast high puts its corner near 100 kHz, where
# the sweep's own 200 kHz gain is 2 to 3 dB below mid-band. One ratio on
# each range falls under the row's 6, which must print as it is.
FAST_RATIOS  = {"low": [9.8, 9.6, 9.9, 5.5, 9.7, 9.5, 9.4], "high": [9.3, 8.9, 9.4, 9.1, 4.0, 9.2, 9.0]}

# Each one-loop sweep is a high-pass of slope near 20 p dB/decade, with
# a different p and corner a sweep, so a figure out of its place shows.
ONE_LOOP = {
    (1, "low", 0): (0.93, 1600.0), (1, "low", 6): (1.04, 1700.0),
    (1, "high", 0): (0.97, 11000.0), (1, "high", 6): (1.08, 11800.0),
    (2, "low", 0): (1.02, 1550.0), (2, "low", 6): (0.95, 1750.0),
    (2, "high", 0): (1.06, 12000.0), (2, "high", 6): (0.91, 10500.0),
}

# gain at 10 Hz against that at 200 kHz with both loops off, a step each
FLATNESS_DB = [-0.30, 0.12, -0.05, 0.45, -0.62, 0.02, 0.20]


def lowpass_db(freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    w0 = 2 * np.pi * LOWPASS_HZ
    return 20 * np.log10(np.abs(w0 ** 2 / (s ** 2 + s * w0 / 0.7071 + w0 ** 2)))


def one_loop_db(freq, gain, power, corner):
    x = np.asarray(freq, dtype=float) / corner
    return gain + 10 * power * np.log10(x ** 2 / (1 + x ** 2)) + lowpass_db(freq)


def shelf_db(freq, gain, flat_db):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    wc, low = 2 * np.pi * 300.0, 10 ** (flat_db / 20)
    return gain + 20 * np.log10(np.abs((s + low * wc) / (s + wc))) + lowpass_db(freq)


def fast_name(band, step):
    return f"modes_fast_{band}_g{step}"


def write_modes(folder, wrdata, signals, cases, sweeps=None):
    sweeps = sweeps or {}
    for band in ("low", "high"):
        for step in range(7):
            corner, fast = CORNERS[band][step], CORNERS[band][step] * FAST_RATIOS[band][step]
            for name, at in ((f"modes_normal_{band}_g{step}", corner), (fast_name(band, step), fast)):
                freq = sweeps.get(name, NORMAL_SWEEPS[band])
                wrdata(folder / f"{name}.dat", {"frequency": freq,
                                               "gain_db": signals.channel_gain_db(freq, STEP_GAINS[step], at, LOWPASS_HZ)})
    for (loop, band, step), (power, corner) in ONE_LOOP.items():
        name = f"modes_loop{loop}_{band}_g{step}"
        freq = sweeps.get(name, LOOP_SWEEPS[band])
        wrdata(folder / f"{name}.dat", {"frequency": freq,
                                       "gain_db": one_loop_db(freq, STEP_GAINS[step], power, corner)})
    for step in range(7):
        name = f"modes_lowpass_g{step}"
        freq = sweeps.get(name, LOWPASS_SWEEP)
        wrdata(folder / f"{name}.dat", {"frequency": freq, "gain_db": shelf_db(freq, STEP_GAINS[step], FLATNESS_DB[step])})
    shutil.copy(cases / "ngspice_log_clean.txt", folder / "run.log")


# ----------------------------------------------------------------------
# Expected figures, solved from the functions themselves
# ----------------------------------------------------------------------

def expected_ratios(signals, own_midband=False):
    ratios = []
    for band in ("low", "high"):
        for step in range(7):
            def normal(f):
                return signals.channel_gain_db(f, STEP_GAINS[step], CORNERS[band][step], LOWPASS_HZ)

            def fast(f):
                return signals.channel_gain_db(f, STEP_GAINS[step], CORNERS[band][step] * FAST_RATIOS[band][step],
                                               LOWPASS_HZ)
            reference = fast(200e3) if own_midband else normal(200e3)
            corner = signals.solve_log(normal, 10.0, 200e3, normal(200e3) - 6.0)
            ratios.append(signals.solve_log(fast, 10.0, 200e3, reference - 6.0) / corner)
    return ratios


def expected_slopes(signals):
    slopes = []
    for (loop, band, step), (power, corner) in ONE_LOOP.items():
        def gain(f):
            return one_loop_db(f, STEP_GAINS[step], power, corner)
        point = signals.solve_log(gain, 1.0, 200e3, gain(200e3) - 3.0)
        slopes.append((gain(point / 10) - gain(point / 20)) / np.log10(2))
    return slopes


def expected_flatness():
    return [float(shelf_db(10.0, 0.0, flat) - shelf_db(200e3, 0.0, flat)) for flat in FLATNESS_DB]


# ----------------------------------------------------------------------
# Bench modes
# ----------------------------------------------------------------------

def test_modes_figures(tmp_path, wrdata, signals, cases, post):
    write_modes(tmp_path, wrdata, signals, cases)
    run = post("modes", folder=tmp_path)
    assert run.returncode == 0, run.stderr

    figure_names = [line.split(" = ")[0] for line in run.stdout.splitlines() if " = " in line]
    assert figure_names == ["fast_ratio"] * 14 + ["one_loop_slope_db_dec"] * 8 + ["lowpass_flat_db"] * 7

    assert run.figures["fast_ratio"] == pytest.approx(expected_ratios(signals), rel=2e-3)
    assert run.figures["fast_ratio"] == pytest.approx(FAST_RATIOS["low"] + FAST_RATIOS["high"], rel=1e-2)
    assert run.figures["one_loop_slope_db_dec"] == pytest.approx(expected_slopes(signals), abs=0.01)
    assert run.figures["one_loop_slope_db_dec"] == pytest.approx([20 * power for power, _ in ONE_LOOP.values()],
                                                                 abs=0.15)
    assert run.figures["lowpass_flat_db"] == pytest.approx(expected_flatness(), abs=2e-3)
    assert run.figures["lowpass_flat_db"] == pytest.approx(FLATNESS_DB, abs=0.01)


def test_modes_fast_corner_against_the_fast_low_midband(tmp_path, wrdata, signals, cases, post):
    # A fast sweep's own 200 kHz gain would read the 12.5 kHz range's corners near 100 kHz more than a tenth low.
    write_modes(tmp_path, wrdata, signals, cases)
    run = post("modes", folder=tmp_path)
    own = expected_ratios(signals, own_midband=True)
    near = [step for step in range(7) if FAST_RATIOS["high"][step] > 8]
    assert len(near) == 6
    assert all(own[7 + step] < 0.9 * run.figures["fast_ratio"][7 + step] for step in near)


def test_modes_one_loop_corner_is_the_3_db_point(tmp_path, wrdata, signals, cases, post):
    # A 6 dB point would move each slope by about 0.07 dB/decade, seven times the tolerance.
    write_modes(tmp_path, wrdata, signals, cases)
    run = post("modes", folder=tmp_path)
    slopes = []
    for (loop, band, step), (power, corner) in ONE_LOOP.items():
        def gain(f):
            return one_loop_db(f, STEP_GAINS[step], power, corner)
        point = signals.solve_log(gain, 1.0, 200e3, gain(200e3) - 6.0)
        slopes.append((gain(point / 10) - gain(point / 20)) / np.log10(2))
    assert all(abs(wrong - printed) > 0.05 for wrong, printed in zip(slopes, run.figures["one_loop_slope_db_dec"]))
    line = next(line for line in run.stdout.splitlines() if line.startswith("modes_loop2_high_g6:"))
    assert float(line.split()[4]) == pytest.approx(10500.0 / np.sqrt(10 ** (0.3 / 0.91) - 1), rel=5e-3)


def test_modes_missing_file_fails(tmp_path, wrdata, signals, cases, post):
    write_modes(tmp_path, wrdata, signals, cases)
    (tmp_path / "modes_fast_high_g3.dat").unlink()
    post("modes", folder=tmp_path).assert_fails("modes_fast_high_g3.dat is missing")


def test_modes_garbled_line_fails(tmp_path, wrdata, signals, cases, post):
    write_modes(tmp_path, wrdata, signals, cases)
    path = tmp_path / "modes_loop2_low_g6.dat"
    lines = path.read_text().splitlines()
    lines[60] = lines[60][:22]
    path.write_text("\n".join(lines) + "\n")
    post("modes", folder=tmp_path).assert_fails("modes_loop2_low_g6.dat line 61")


def test_modes_wrong_column_fails(tmp_path, wrdata, signals, cases, post):
    write_modes(tmp_path, wrdata, signals, cases)
    path = tmp_path / "modes_lowpass_g4.dat"
    path.write_text(path.read_text().replace("gain_db", "vdb_out", 1))
    post("modes", folder=tmp_path).assert_fails("modes_lowpass_g4.dat has the columns")


def test_modes_lowpass_sweep_short_of_10_hz_fails(tmp_path, wrdata, signals, cases, post):
    write_modes(tmp_path, wrdata, signals, cases, sweeps={"modes_lowpass_g0": np.logspace(1.3, 5.325, 162)})
    post("modes", folder=tmp_path).assert_fails("modes_lowpass_g0.dat: the sweep from 19.9526 Hz to 211349 Hz does not reach 10 Hz")


def test_modes_one_loop_sweep_short_of_twentieth_fails(tmp_path, wrdata, signals, cases, post):
    write_modes(tmp_path, wrdata, signals, cases, sweeps={"modes_loop1_low_g6": np.logspace(2, 5.325, 134)})
    post("modes", folder=tmp_path).assert_fails("modes_loop1_low_g6.dat: the sweep from 100 Hz")


def test_modes_fast_sweep_below_the_corner_level_fails(tmp_path, wrdata, signals, cases, post):
    write_modes(tmp_path, wrdata, signals, cases)
    freq = NORMAL_SWEEPS["high"]
    wrdata(tmp_path / "modes_fast_high_g0.dat", {"frequency": freq,
                                                "gain_db": signals.channel_gain_db(freq, STEP_GAINS[0], 500e3, LOWPASS_HZ)})
    post("modes", folder=tmp_path).assert_fails("modes_fast_high_g0.dat: the gain at 200000 Hz is already")


def test_modes_missing_log_fails(tmp_path, wrdata, signals, cases, post):
    write_modes(tmp_path, wrdata, signals, cases)
    (tmp_path / "run.log").unlink()
    post("modes", folder=tmp_path).assert_fails("run.log is missing")


def test_modes_transient_operating_point_fails(tmp_path, wrdata, signals, cases, post):
    write_modes(tmp_path, wrdata, signals, cases)
    shutil.copy(cases / "ngspice_log_transient_op.txt", tmp_path / "run.log")
    post("modes", folder=tmp_path).assert_fails("run.log line 23: an operating point fell back to a transient one")


# ----------------------------------------------------------------------
# Bench lowpass_offset
# ----------------------------------------------------------------------

def test_lowpass_offset_clean_log(tmp_path, cases, post):
    shutil.copy(cases / "ngspice_log_clean.txt", tmp_path / "run.log")
    run = post("lowpass_offset", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.figures == {}
    assert run.stdout.strip() == "run.log: every operating point solved without a transient one"


def test_lowpass_offset_transient_operating_point_fails(tmp_path, cases, post):
    shutil.copy(cases / "ngspice_log_transient_op.txt", tmp_path / "run.log")
    post("lowpass_offset", folder=tmp_path).assert_fails("run.log line 23")


def test_lowpass_offset_missing_log_fails(tmp_path, post):
    post("lowpass_offset", folder=tmp_path).assert_fails("run.log is missing")
