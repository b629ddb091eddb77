# ----------------------------------------------------------------------
# test_post.py    Bench figures from wrdata files, and failures
# ----------------------------------------------------------------------

import shutil

import numpy as np
import pytest

SWEEP = np.logspace(1, np.log10(20e6), 251)

LOW_STEPS     = [6.0, 6.2, 5.8, 6.1, 5.9, 6.3]
HIGH_STEPS    = [5.9, 6.0, 6.3, 5.7, 6.1, 6.0]
LOW_CORNERS   = [1650.0 * (1 + 0.02 * (n - 3)) for n in range(7)]
HIGH_CORNERS  = [11300.0 * (1 - 0.015 * (n - 3)) for n in range(7)]
LOWPASS_HZ    = [2.2e6 - 0.05e6 * n for n in range(7)]


def edit_line(path, index, change):
    lines = path.read_text().splitlines()
    lines[index] = change(lines[index])
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Bench ac
# ----------------------------------------------------------------------

def ac_responses(prefix="ac"):
    responses = {}
    for band, steps, corners in (("low", LOW_STEPS, LOW_CORNERS), ("high", HIGH_STEPS, HIGH_CORNERS)):
        gains = np.concatenate([[0.0], np.cumsum(steps)])
        for n in range(7):
            responses[f"{prefix}_{band}_g{n}"] = (gains[n], corners[n], LOWPASS_HZ[n])
    return responses


# With every select line low the channel must keep its 36 dB step; this
# sweep sits 0.7 dB under it, so a swapped sign shows.
ALL_LOW_DB = -0.7


def write_ac(folder, wrdata, signals, sweep=SWEEP):
    for name, (gain, corner, lowpass) in ac_responses().items():
        wrdata(folder / f"{name}.dat", {"frequency": sweep,
                                       "gain_db": signals.channel_gain_db(sweep, gain, corner, lowpass)})
    gain, corner, lowpass = ac_responses()["ac_low_g6"]
    wrdata(folder / "ac_low_none.dat", {"frequency": sweep,
                                       "gain_db": signals.channel_gain_db(sweep, gain + ALL_LOW_DB, corner, lowpass)})


def ac_expected(signals):
    midband, corners, slopes = {}, {}, {}
    for name, parameters in ac_responses().items():
        def gain(f):
            return signals.channel_gain_db(f, *parameters)
        midband[name] = gain(200e3)
        corners[name] = signals.solve_log(gain, 10.0, 200e3, midband[name] - 6.0)
        slopes[name] = (gain(corners[name] / 10) - gain(corners[name] / 20)) / np.log10(2)
    name = "ac_low_g6"
    lowpass = signals.solve_log(lambda f: signals.channel_gain_db(f, *ac_responses()[name]), 200e3, 20e6,
                                midband[name] - 3.0)
    return midband, corners, slopes, lowpass


def test_ac_figures(tmp_path, wrdata, signals, post):
    write_ac(tmp_path, wrdata, signals)
    run = post("ac", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    midband, corners, slopes, lowpass = ac_expected(signals)
    order = [f"ac_{band}_g{n}" for band in ("low", "high") for n in range(7)]

    figure_names = [line.split(" = ")[0] for line in run.stdout.splitlines() if " = " in line]
    assert figure_names == (["step_db"] * 12 + ["fc_low_hz"] * 7 + ["fc_high_hz"] * 7
                            + ["corner_dev_pct"] * 14 + ["slope_db_dec"] * 14 + ["f3db_hz", "all_low_db"])

    steps = [midband[order[k + 1]] - midband[order[k]] for k in list(range(6)) + list(range(7, 13))]
    assert run.figures["step_db"] == pytest.approx(steps, abs=0.005)
    assert run.figures["step_db"] == pytest.approx(LOW_STEPS + HIGH_STEPS, abs=0.02)

    assert run.figures["fc_low_hz"] == pytest.approx([corners[name] for name in order[:7]], rel=2e-3)
    assert run.figures["fc_high_hz"] == pytest.approx([corners[name] for name in order[7:]], rel=2e-3)

    deviations = []
    for names in (order[:7], order[7:]):
        mean = np.mean([corners[name] for name in names])
        deviations += [100 * (corners[name] / mean - 1) for name in names]
    assert run.figures["corner_dev_pct"] == pytest.approx(deviations, abs=0.05)
    assert run.figures["corner_dev_pct"][0] == pytest.approx(-6.0, abs=0.1)
    assert run.figures["corner_dev_pct"][7] == pytest.approx(4.5, abs=0.1)

    assert run.figures["slope_db_dec"] == pytest.approx([slopes[name] for name in order], abs=0.05)
    assert run.figures["f3db_hz"] == pytest.approx([lowpass], rel=3e-3)
    assert 1.8e6 < lowpass < 2.0e6
    assert run.figures["all_low_db"] == pytest.approx([ALL_LOW_DB], abs=0.01)


def test_ac_missing_file_fails(tmp_path, wrdata, signals, post):
    write_ac(tmp_path, wrdata, signals)
    (tmp_path / "ac_high_g3.dat").unlink()
    post("ac", folder=tmp_path).assert_fails("ac_high_g3.dat is missing")


def test_ac_missing_all_low_sweep_fails(tmp_path, wrdata, signals, post):
    write_ac(tmp_path, wrdata, signals)
    (tmp_path / "ac_low_none.dat").unlink()
    post("ac", folder=tmp_path).assert_fails("ac_low_none.dat is missing")


def test_ac_empty_file_fails(tmp_path, wrdata, signals, post):
    write_ac(tmp_path, wrdata, signals)
    (tmp_path / "ac_low_g0.dat").write_text("")
    post("ac", folder=tmp_path).assert_fails("ac_low_g0.dat is empty")


def test_ac_garbled_line_fails(tmp_path, wrdata, signals, post):
    write_ac(tmp_path, wrdata, signals)
    edit_line(tmp_path / "ac_low_g4.dat", 100, lambda line: line[:20])
    post("ac", folder=tmp_path).assert_fails("ac_low_g4.dat line 101")


def test_ac_wrong_column_fails(tmp_path, wrdata, signals, post):
    write_ac(tmp_path, wrdata, signals)
    path = tmp_path / "ac_high_g6.dat"
    path.write_text(path.read_text().replace("gain_db", "vdb_out", 1))
    post("ac", folder=tmp_path).assert_fails("ac_high_g6.dat has the columns")


def test_ac_missing_corner_fails(tmp_path, wrdata, signals, post):
    write_ac(tmp_path, wrdata, signals)
    wrdata(tmp_path / "ac_low_g2.dat", {"frequency": SWEEP,
                                       "gain_db": signals.channel_gain_db(SWEEP, 12.0, 1e-3, 2e6)})
    post("ac", folder=tmp_path).assert_fails("never falls")


def test_ac_sweep_short_of_twentieth_fails(tmp_path, wrdata, signals, post):
    write_ac(tmp_path, wrdata, signals, sweep=np.logspace(np.log10(500.0), np.log10(20e6), 200))
    post("ac", folder=tmp_path).assert_fails("does not reach")


def test_ac_sweep_short_of_midband_fails(tmp_path, wrdata, signals, post):
    write_ac(tmp_path, wrdata, signals, sweep=np.logspace(1, 5, 200))
    post("ac", folder=tmp_path).assert_fails("does not reach 200000 Hz")


def test_ac_missing_lowpass_fails(tmp_path, wrdata, signals, post):
    write_ac(tmp_path, wrdata, signals)
    wrdata(tmp_path / "ac_low_g6.dat", {"frequency": SWEEP,
                                       "gain_db": signals.channel_gain_db(SWEEP, 36.0, 1650.0, 1e12)})
    post("ac", folder=tmp_path).assert_fails("ac_low_g6.dat: the gain never falls")


# ----------------------------------------------------------------------
# Bench matching
# ----------------------------------------------------------------------

# The matching bench sweeps 40 points a decade from 562 Hz to 212 kHz.
MATCHING_SWEEP = np.logspace(2.75, 5.325, 104)


def write_matching(folder, wrdata, signals, sweep=MATCHING_SWEEP):
    for name, (gain, corner, lowpass) in ac_responses("matching").items():
        wrdata(folder / f"{name}.dat", {"frequency": sweep,
                                       "gain_db": signals.channel_gain_db(sweep, gain, corner, lowpass)})


def test_matching_figures(tmp_path, wrdata, signals, post):
    write_matching(tmp_path, wrdata, signals)
    run = post("matching", folder=tmp_path)
    assert run.returncode == 0, run.stderr

    figure_names = [line.split(" = ")[0] for line in run.stdout.splitlines() if " = " in line]
    assert figure_names == ["step_db"] * 12 + ["corner_dev_pct"] * 14
    assert run.figures["step_db"] == pytest.approx(LOW_STEPS + HIGH_STEPS, abs=0.02)

    deviations = []
    for corners in (LOW_CORNERS, HIGH_CORNERS):
        deviations += [100 * (corner / np.mean(corners) - 1) for corner in corners]
    assert run.figures["corner_dev_pct"] == pytest.approx(deviations, abs=0.05)
    assert run.figures["corner_dev_pct"][0] == pytest.approx(-6.0, abs=0.1)
    assert run.figures["corner_dev_pct"][7] == pytest.approx(4.5, abs=0.1)


def test_matching_agrees_with_ac(tmp_path, wrdata, signals, post):
    # the ac bench's grid of 40 points a decade from 10 Hz, of which the matching sweeps are a part
    write_ac(tmp_path, wrdata, signals, sweep=np.logspace(1, 7.3, 253))
    write_matching(tmp_path, wrdata, signals)
    ac = post("ac", folder=tmp_path)
    matching = post("matching", folder=tmp_path)
    assert matching.returncode == 0, matching.stderr
    for name in ("step_db", "corner_dev_pct"):
        assert matching.figures[name] == pytest.approx(ac.figures[name], abs=1e-4)


def test_matching_missing_file_fails(tmp_path, wrdata, signals, post):
    write_matching(tmp_path, wrdata, signals)
    (tmp_path / "matching_high_g5.dat").unlink()
    post("matching", folder=tmp_path).assert_fails("matching_high_g5.dat is missing")


def test_matching_garbled_line_fails(tmp_path, wrdata, signals, post):
    write_matching(tmp_path, wrdata, signals)
    edit_line(tmp_path / "matching_low_g1.dat", 50, lambda line: line[:25])
    post("matching", folder=tmp_path).assert_fails("matching_low_g1.dat line 51")


def test_matching_sweep_short_of_midband_fails(tmp_path, wrdata, signals, post):
    write_matching(tmp_path, wrdata, signals, sweep=np.logspace(2.75, 5.2, 99))
    post("matching", folder=tmp_path).assert_fails("does not reach 200000 Hz")


def test_matching_sweep_above_corner_fails(tmp_path, wrdata, signals, post):
    write_matching(tmp_path, wrdata, signals, sweep=np.logspace(3.5, 5.325, 74))
    post("matching", folder=tmp_path).assert_fails("matching_low_g0.dat: the gain never falls")


# ----------------------------------------------------------------------
# Bench stage
# ----------------------------------------------------------------------

STAGE_SWEEP = np.logspace(4, np.log10(20e6), 200)


@pytest.mark.parametrize("lowpass, q", [(1.75e6, 0.7071), (2.6e6, 0.85)])
def test_stage_lowpass(tmp_path, wrdata, signals, post, lowpass, q):
    def gain(f):
        return signals.channel_gain_db(f, 12.0, 1650.0, lowpass, q)
    wrdata(tmp_path / "stage.dat", {"frequency": STAGE_SWEEP, "gain_db": gain(STAGE_SWEEP)})
    run = post("stage", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    expected = signals.solve_log(gain, 200e3, 20e6, gain(200e3) - 3.0)
    assert run.figures == {"f3db_hz": pytest.approx([expected], rel=2e-3)}


def test_stage_missing_file_fails(tmp_path, post):
    post("stage", folder=tmp_path).assert_fails("stage.dat is missing")


def test_stage_sweep_short_of_lowpass_fails(tmp_path, wrdata, signals, post):
    sweep = STAGE_SWEEP[STAGE_SWEEP < 1e6]
    wrdata(tmp_path / "stage.dat", {"frequency": sweep, "gain_db": signals.channel_gain_db(sweep, 12.0, 1650.0, 1.75e6)})
    post("stage", folder=tmp_path).assert_fails("stage.dat: the gain never falls")


def test_stage_garbled_line_fails(tmp_path, wrdata, signals, post):
    wrdata(tmp_path / "stage.dat", {"frequency": STAGE_SWEEP,
                                    "gain_db": signals.channel_gain_db(STAGE_SWEEP, 12.0, 1650.0, 1.75e6)})
    edit_line(tmp_path / "stage.dat", 120, lambda line: line[:-8])
    post("stage", folder=tmp_path).assert_fails("stage.dat line 121")


# ----------------------------------------------------------------------
# Bench steps
# ----------------------------------------------------------------------

STEPS_SWEEP = np.logspace(5, np.log10(4e5), 25)


def write_steps(folder, wrdata, signals, low=LOW_STEPS, high=HIGH_STEPS):
    # The PGA stage alone, a flat gain with its corner and low-pass point
    # well away from 200 kHz.
    for band, steps, corner in (("low", low, 1650.0), ("high", high, 11300.0)):
        gains = -12.0 + np.concatenate(([0.0], np.cumsum(steps)))
        for step, gain in enumerate(gains):
            wrdata(folder / f"steps_{band}_g{step}.dat",
                   {"frequency": STEPS_SWEEP, "gain_db": signals.channel_gain_db(STEPS_SWEEP, gain, corner, 5e6)})


def test_steps_figures(tmp_path, wrdata, signals, post):
    write_steps(tmp_path, wrdata, signals)
    run = post("steps", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.figures == {"step_db": pytest.approx(LOW_STEPS + HIGH_STEPS, abs=2e-3)}


def test_steps_ranges_in_order(tmp_path, wrdata, signals, post):
    write_steps(tmp_path, wrdata, signals, low=HIGH_STEPS, high=LOW_STEPS)
    run = post("steps", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.figures == {"step_db": pytest.approx(HIGH_STEPS + LOW_STEPS, abs=2e-3)}


def test_steps_falling_gain_is_negative(tmp_path, wrdata, signals, post):
    write_steps(tmp_path, wrdata, signals, low=[-step for step in LOW_STEPS])
    run = post("steps", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.figures["step_db"][:6] == pytest.approx([-step for step in LOW_STEPS], abs=2e-3)


def test_steps_missing_file_fails(tmp_path, wrdata, signals, post):
    write_steps(tmp_path, wrdata, signals)
    (tmp_path / "steps_high_g4.dat").unlink()
    post("steps", folder=tmp_path).assert_fails("steps_high_g4.dat is missing")


def test_steps_sweep_short_of_midband_fails(tmp_path, wrdata, signals, post):
    write_steps(tmp_path, wrdata, signals)
    sweep = STEPS_SWEEP[STEPS_SWEEP < 150e3]
    wrdata(tmp_path / "steps_low_g2.dat", {"frequency": sweep, "gain_db": np.zeros(len(sweep))})
    post("steps", folder=tmp_path).assert_fails("steps_low_g2.dat: the sweep")


def test_steps_garbled_line_fails(tmp_path, wrdata, signals, post):
    write_steps(tmp_path, wrdata, signals)
    edit_line(tmp_path / "steps_low_g0.dat", 10, lambda line: line[:-8])
    post("steps", folder=tmp_path).assert_fails("steps_low_g0.dat line 11")


# ----------------------------------------------------------------------
# Bench stab
# ----------------------------------------------------------------------

STAB_SWEEP = np.logspace(1, 10, 451)

LOOPS = {
    "stab_pga_ota_dm.dat":     (3000.0, (1e4, 40e6, 300e6)),
    "stab_biquad_ota1_cm.dat": (1000.0, (3e4, 120e6, 500e6)),
    "stab_int1_ota_dm.dat":    (5000.0, (2e3, 8e6, 60e6)),
}


def test_stab_figures_sorted_by_file(tmp_path, wrdata, signals, post):
    ratio = signals.output_ratio(STAB_SWEEP)
    for name, (dc_gain, poles) in LOOPS.items():
        loop = signals.pole_loop(STAB_SWEEP, dc_gain, poles)
        wrdata(tmp_path / name, signals.stab_columns(STAB_SWEEP, loop, ratio))
    run = post("stab", folder=tmp_path)
    assert run.returncode == 0, run.stderr

    names = sorted(LOOPS)
    expected = [signals.pole_margin(*LOOPS[name]) for name in names]
    assert run.figures["pm_deg"] == pytest.approx([margin for _, margin in expected], abs=0.2)
    assert len(set(np.round(run.figures["pm_deg"]))) == 3

    lines = run.stdout.splitlines()
    assert [line.split(":")[0] for line in lines[0::2]] == ["biquad_ota1_cm", "int1_ota_dm", "pga_ota_dm"]
    assert [line.split(" = ")[0] for line in lines[1::2]] == ["pm_deg"] * 3
    for line, (unity, _) in zip(lines[0::2], expected):
        assert float(line.split("unity gain at ")[1].split(" Hz")[0]) == pytest.approx(unity, rel=5e-3)


@pytest.mark.parametrize("phase, unity", [
    ([-10, -130, -150, -70, -100, -160, -200], "3162 Hz"),
    ([-10, -110, -130, -90, -100, -220, -260], "2.154e+06 Hz"),
])
def test_stab_worst_crossing_in_both_orders(tmp_path, wrdata, signals, post, phase, unity):
    freq = np.logspace(1, 9, 81)
    loop = signals.piecewise_loop(freq, [1, 3, 4, 5, 6, 7, 9], [40, 20, -20, 20, 20, -40, -80], phase)
    wrdata(tmp_path / "stab_pga_ota_cm.dat", signals.stab_columns(freq, loop, signals.output_ratio(freq)))
    run = post("stab", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.figures["pm_deg"] == pytest.approx([40.0], abs=1e-3)
    assert f"unity gain at {unity}" in run.stdout


def test_stab_unstable_loop_prints_negative_margin(tmp_path, wrdata, signals, post):
    freq = np.logspace(0, 8, 601)
    loop = signals.pole_loop(freq, 1e4, (100.0, 1e5, 2e5))
    wrdata(tmp_path / "stab_int2_ota_dm.dat", signals.stab_columns(freq, loop, signals.output_ratio(freq)))
    run = post("stab", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.figures["pm_deg"] == pytest.approx([signals.pole_margin(1e4, (100.0, 1e5, 2e5))[1]], abs=0.3)
    assert run.figures["pm_deg"][0] < -10


def write_stab(folder, wrdata, signals, name="stab_pga_ota_dm.dat", sign=1, dc_gain=3000.0):
    loop = sign * signals.pole_loop(STAB_SWEEP, dc_gain, (1e4, 40e6, 300e6))
    wrdata(folder / name, signals.stab_columns(STAB_SWEEP, loop, signals.output_ratio(STAB_SWEEP)))


def test_stab_no_file_fails(tmp_path, wrdata, signals, post):
    write_stab(tmp_path, wrdata, signals, name="loop_pga_ota_dm.dat")
    post("stab", folder=tmp_path).assert_fails("no stab_*.dat file")


def test_stab_garbled_line_fails(tmp_path, wrdata, signals, post):
    write_stab(tmp_path, wrdata, signals)
    write_stab(tmp_path, wrdata, signals, name="stab_biquad_ota2_dm.dat")
    edit_line(tmp_path / "stab_pga_ota_dm.dat", 200, lambda line: line.replace("e", "f", 1))
    post("stab", folder=tmp_path).assert_fails("stab_pga_ota_dm.dat line 201")


def test_stab_wrong_column_fails(tmp_path, wrdata, signals, post):
    write_stab(tmp_path, wrdata, signals)
    path = tmp_path / "stab_pga_ota_dm.dat"
    path.write_text(path.read_text().replace("i2_re", "i1_re", 1))
    post("stab", folder=tmp_path).assert_fails("stab_pga_ota_dm.dat has the columns")


def test_stab_missing_column_fails(tmp_path, wrdata, signals, post):
    freq = STAB_SWEEP
    v1, i2 = signals.probe_readings(signals.pole_loop(freq, 3000.0, (1e4, 40e6, 300e6)), signals.output_ratio(freq))
    wrdata(tmp_path / "stab_pga_ota_dm.dat", {"frequency": freq, "v1_re": v1.real, "v1_im": v1.imag, "i2_re": i2.real})
    post("stab", folder=tmp_path).assert_fails("has the columns")


def test_stab_no_unity_crossing_fails(tmp_path, wrdata, signals, post):
    write_stab(tmp_path, wrdata, signals)
    write_stab(tmp_path, wrdata, signals, name="stab_pga_ota_cm.dat", dc_gain=1e12)
    post("stab", folder=tmp_path).assert_fails("stab_pga_ota_cm.dat: |T| never falls below 1")


def test_stab_below_unity_at_start_fails(tmp_path, wrdata, signals, post):
    write_stab(tmp_path, wrdata, signals, dc_gain=0.8)
    post("stab", folder=tmp_path).assert_fails("below 1 at the lowest frequency")


def test_stab_negative_loop_at_start_prints_its_margin(tmp_path, wrdata, signals, post):
    write_stab(tmp_path, wrdata, signals, sign=-1)
    result = post("stab", folder=tmp_path)
    margins = result.figures["pm_deg"]
    assert margins and all(margin < 0 for margin in margins)


# ----------------------------------------------------------------------
# Bench dcoc
# ----------------------------------------------------------------------

def copy_case(cases, name, folder):
    shutil.copy(cases / name, folder / "dcoc.dat")


def test_dcoc_hand_case(tmp_path, cases, post):
    copy_case(cases, "dcoc_ringing.dat", tmp_path)
    run = post("dcoc", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.figures == {"t_start_us": pytest.approx([4.5], abs=1e-6), "t_rec_us": pytest.approx([4.25], abs=1e-6)}


TIME = np.arange(0, 1000.25e-6, 0.5e-6)


def settling(diff_tau, common_tau, recovery_tau, recovery_sign):
    before = TIME < 500e-6
    vod = np.where(before, -0.6 * np.exp(-TIME / diff_tau),
                   recovery_sign * 0.63 * np.exp(-(TIME - 500e-6) / recovery_tau))
    return {"time": TIME, "vod": vod, "voc": 0.3 * np.exp(-TIME / common_tau), "vin": np.where(before, 0.010, 0.020)}


@pytest.mark.parametrize("diff_tau, common_tau, sign, start", [
    (30e-6, 20e-6, 1, 30 * np.log(40)),
    (10e-6, 80e-6, -1, 80 * np.log(6)),
])
def test_dcoc_exponential_settling(tmp_path, wrdata, post, diff_tau, common_tau, sign, start):
    wrdata(tmp_path / "dcoc.dat", settling(diff_tau, common_tau, 14e-6, sign))
    run = post("dcoc", folder=tmp_path, environment={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    assert run.figures["t_start_us"] == pytest.approx([start], rel=1e-3)
    assert run.figures["t_rec_us"] == pytest.approx([14 * np.log(42)], rel=1e-3)


def test_dcoc_missing_file_fails(tmp_path, post):
    post("dcoc", folder=tmp_path).assert_fails("dcoc.dat is missing")


def test_dcoc_garbled_line_fails(tmp_path, cases, post):
    copy_case(cases, "dcoc_garbled.dat", tmp_path)
    post("dcoc", folder=tmp_path).assert_fails("dcoc.dat line 7")


def test_dcoc_wrong_column_fails(tmp_path, cases, post):
    copy_case(cases, "dcoc_wrong_column.dat", tmp_path)
    post("dcoc", folder=tmp_path).assert_fails("has the columns 'time vout voc vin'")


def test_dcoc_header_only_fails(tmp_path, cases, post):
    (tmp_path / "dcoc.dat").write_text((cases / "dcoc_ringing.dat").read_text().splitlines()[0] + "\n")
    post("dcoc", folder=tmp_path).assert_fails("fewer than two")


def test_dcoc_unsettled_at_end_fails(tmp_path, wrdata, post):
    wrdata(tmp_path / "dcoc.dat", settling(30e-6, 20e-6, 400e-6, 1))
    post("dcoc", folder=tmp_path).assert_fails("after the input step, the output is outside")


def test_dcoc_unsettled_before_step_fails(tmp_path, wrdata, post):
    wrdata(tmp_path / "dcoc.dat", settling(30e-6, 400e-6, 14e-6, 1))
    post("dcoc", folder=tmp_path).assert_fails("before the input step, the output is outside")


def test_dcoc_no_recovery_crossing_fails(tmp_path, wrdata, post):
    columns = settling(30e-6, 20e-6, 14e-6, 1)
    columns["vod"] = np.where(TIME < 500e-6, columns["vod"], 0.004)
    wrdata(tmp_path / "dcoc.dat", columns)
    post("dcoc", folder=tmp_path).assert_fails("after the input step, the output never leaves")


def test_dcoc_no_input_step_fails(tmp_path, wrdata, post):
    columns = settling(30e-6, 20e-6, 14e-6, 1)
    columns["vin"] = np.where(TIME < 500e-6, 0.010, 0.0105)
    wrdata(tmp_path / "dcoc.dat", columns)
    post("dcoc", folder=tmp_path).assert_fails("no step is seen")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_folder_from_environment(tmp_path, cases, post):
    copy_case(cases, "dcoc_ringing.dat", tmp_path)
    run = post("dcoc", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    assert run.figures["t_rec_us"] == pytest.approx([4.25], abs=1e-6)


def test_folder_option_overrides_environment(tmp_path, cases, post):
    copy_case(cases, "dcoc_ringing.dat", tmp_path)
    run = post("dcoc", folder=tmp_path, environment={"SIGNOFF_DIR": str(tmp_path / "nowhere")})
    assert run.returncode == 0, run.stderr


def test_no_folder_fails(post):
    post("dcoc").assert_fails("no run folder")


def test_absent_folder_fails(tmp_path, post):
    post("dcoc", folder=tmp_path / "nowhere").assert_fails("does not exist")


def test_unknown_bench_fails(tmp_path, post):
    post("noise", folder=tmp_path).assert_fails("invalid choice")


# ----------------------------------------------------------------------
# Bench beat
# ----------------------------------------------------------------------

BEAT_TIME = np.linspace(0, 9e-3, 4501)


def write_beat(folder, wrdata, peaks):
    tone = np.sin(2 * np.pi * 333.33 * BEAT_TIME)
    for band, (first, second) in zip(("low", "high"), peaks):
        wrdata(folder / f"beat_{band}.dat", {"time": BEAT_TIME, "int1": 0.02 + (first - 0.02) * tone,
                                             "int2": -0.01 + (second - 0.01) * tone})


@pytest.mark.parametrize("peaks", [((0.30, 0.12), (0.05, 0.2)), ((0.12, 0.30), (0.2, 0.05))])
def test_beat_figures_in_order(tmp_path, wrdata, post, peaks):
    write_beat(tmp_path, wrdata, peaks)
    run = post("beat", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    expected = [1e3 * peak for pair in peaks for peak in pair]
    assert run.figures == {"int_peak_mv": pytest.approx(expected, abs=0.05)}


def test_beat_missing_range_fails(tmp_path, wrdata, post):
    write_beat(tmp_path, wrdata, ((0.3, 0.1), (0.1, 0.3)))
    (tmp_path / "beat_high.dat").unlink()
    post("beat", folder=tmp_path).assert_fails("beat_high.dat is missing")


def test_beat_wrong_column_fails(tmp_path, wrdata, post):
    wrdata(tmp_path / "beat_low.dat", {"time": BEAT_TIME, "int1": BEAT_TIME, "vod": BEAT_TIME})
    wrdata(tmp_path / "beat_high.dat", {"time": BEAT_TIME, "int1": BEAT_TIME, "int2": BEAT_TIME})
    post("beat", folder=tmp_path).assert_fails("beat_low.dat has the columns")


def test_beat_garbled_line_fails(tmp_path, wrdata, post):
    write_beat(tmp_path, wrdata, ((0.3, 0.1), (0.1, 0.3)))
    edit_line(tmp_path / "beat_low.dat", 3000, lambda line: line[:20])
    post("beat", folder=tmp_path).assert_fails("beat_low.dat line")


# ----------------------------------------------------------------------
# Bench rails
# ----------------------------------------------------------------------

RAILS_TIME = np.arange(0, 200.25e-6, 0.25e-6)


def rails_start(diff_tau, common_tau):
    return {"time": RAILS_TIME, "vod": 0.9 * np.exp(-RAILS_TIME / diff_tau),
            "voc": -0.35 * np.exp(-RAILS_TIME / common_tau)}


@pytest.mark.parametrize("high, low", [((40e-6, 20e-6), (10e-6, 60e-6)), ((10e-6, 60e-6), (40e-6, 20e-6))])
def test_rails_figures_in_order(tmp_path, wrdata, post, high, low):
    wrdata(tmp_path / "rails_high.dat", rails_start(*high))
    wrdata(tmp_path / "rails_low.dat", rails_start(*low))
    run = post("rails", folder=tmp_path)
    assert run.returncode == 0, run.stderr

    # the later of the differential band (0.9 V to 15 mV) and the common-mode band (0.35 V to 50 mV)
    def start(diff_tau, common_tau):
        return 1e6 * max(diff_tau * np.log(60), common_tau * np.log(7))
    assert run.figures == {"t_start_us": pytest.approx([start(*high), start(*low)], rel=1e-3)}


def test_rails_missing_level_fails(tmp_path, wrdata, post):
    wrdata(tmp_path / "rails_high.dat", rails_start(40e-6, 20e-6))
    post("rails", folder=tmp_path).assert_fails("rails_low.dat is missing")


def test_rails_unsettled_fails(tmp_path, wrdata, post):
    wrdata(tmp_path / "rails_high.dat", rails_start(40e-6, 20e-6))
    wrdata(tmp_path / "rails_low.dat", rails_start(40e-6, 900e-6))
    post("rails", folder=tmp_path).assert_fails("rails_low.dat: the output is outside its band")


def test_rails_garbled_line_fails(tmp_path, wrdata, post):
    wrdata(tmp_path / "rails_high.dat", rails_start(40e-6, 20e-6))
    wrdata(tmp_path / "rails_low.dat", rails_start(40e-6, 20e-6))
    edit_line(tmp_path / "rails_high.dat", 500, lambda line: line.replace("e-", "e"))
    post("rails", folder=tmp_path).assert_fails("rails_high.dat line 501")


# ----------------------------------------------------------------------
# Bench ramp
# ----------------------------------------------------------------------

RAMP_TIME = np.arange(0, 1200.0125e-6, 25e-9)


def ramp_run(ringing, at):
    supply = 1.8 * np.minimum(RAMP_TIME / 1e-3, 1)
    envelope = np.exp(-(((RAMP_TIME - at) / 8e-6) ** 2))
    voc = 0.03 * np.tanh((RAMP_TIME - 400e-6) / 20e-6) + ringing * envelope * np.sin(2 * np.pi * 1e6 * RAMP_TIME)
    return {"time": RAMP_TIME, "supply": supply, "vod": np.zeros(len(RAMP_TIME)), "voc": voc}


def test_ramp_ringing_and_its_supply(tmp_path, wrdata, post):
    wrdata(tmp_path / "ramp.dat", ramp_run(0.05, 600e-6))
    run = post("ramp", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.figures["ring_mv"] == pytest.approx([50], rel=0.03)
    assert run.figures["ring_supply_v"] == pytest.approx([1.08], abs=0.01)


def test_ramp_missing_file_fails(tmp_path, post):
    post("ramp", folder=tmp_path).assert_fails("ramp.dat is missing")


def test_ramp_wrong_column_fails(tmp_path, wrdata, post):
    columns = ramp_run(0.05, 600e-6)
    columns["vdd"] = columns.pop("supply")
    wrdata(tmp_path / "ramp.dat", {name: columns[name] for name in ("time", "vdd", "vod", "voc")})
    post("ramp", folder=tmp_path).assert_fails("ramp.dat has the columns 'time vdd vod voc'")


# ----------------------------------------------------------------------
# Bench gain_change
# ----------------------------------------------------------------------

CHANGE_TIME   = np.arange(4176) * 0.125e-6
CHANGE_START  = 2e-6
CHANGE_WINDOW = 40e-6
CODES         = [0, 1, 2, 3, 4, 5, 6, 5, 4, 3, 2, 1, 0]
RANGES        = [1] * 11 + [0, 1]
BAND          = 0.015


def change_at(k):
    return CHANGE_START + k * CHANGE_WINDOW + 0.5e-6


def gain_change_run(decays, codes=CODES, ranges=RANGES, first_range=1, supply=1.71):
    """Lines as chirlev_ctrl drives them, with the old line held for one 1 us clock, and an output
    that decays from each change by the amplitude and time constant given for it."""
    count = len(CHANGE_TIME)
    line, held, rng = np.full(count, codes[0]), np.full(count, -1), np.full(count, first_range)
    vod = np.zeros(count)
    for k, code in enumerate(codes):
        after = CHANGE_TIME >= change_at(k) - 1e-12
        both = after & (CHANGE_TIME < change_at(k) + 1e-6 - 1e-12)
        line[after], rng[after], held[after] = code, ranges[k], -1
        held[both] = codes[k - 1] if k and codes[k - 1] != code else -1
        amplitude, tau = decays.get(k, (0.0, 1e-6))
        vod += np.where(after, amplitude * np.exp(-(CHANGE_TIME - change_at(k)) / tau), 0.0)

    columns = {"time": CHANGE_TIME, "vod": vod, "supply": np.full(count, supply)}
    for step in range(7):
        columns[f"g{step}"] = supply * ((line == step) | (held == step))
    columns["rng"] = supply * rng
    return columns


def change_settling_us(amplitude, tau, k, last=len(CODES) - 1):
    length = (CHANGE_TIME[-1] if k == last else change_at(k + 1) - 0.125e-6) - change_at(k)
    return 1e6 * -tau * np.log(BAND / abs(amplitude) + np.exp(-length / tau))


@pytest.mark.parametrize("decays", [
    {5: (0.045, 5e-6), 6: (-0.056, 4e-6), 9: (0.02, 3e-6)},
    {5: (0.045, 2e-6), 6: (-0.056, 3e-6), 9: (0.02, 7e-6)},
])
def test_gain_change_worst_settling(tmp_path, wrdata, post, decays):
    wrdata(tmp_path / "gain_change.dat", gain_change_run(decays))
    run = post("gain_change", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    worst = max(change_settling_us(amplitude, tau, k) for k, (amplitude, tau) in decays.items())
    assert run.figures["t_settle_us"] == pytest.approx([worst], rel=1e-3)
    assert len([line for line in run.stdout.splitlines() if line.startswith("change at")]) == 12
    assert max(run.figures["departure_mv"]) == pytest.approx(56.0, rel=1e-3)


def test_gain_change_on_the_low_range_counts_the_first_range_change(tmp_path, wrdata, post):
    decays = {0: (-0.05, 6e-6), 6: (0.03, 4e-6)}
    wrdata(tmp_path / "gain_change.dat", gain_change_run(decays, ranges=[0] * 11 + [1, 0]))
    run = post("gain_change", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.figures["t_settle_us"] == pytest.approx([change_settling_us(-0.05, 6e-6, 0)], rel=1e-3)
    assert len([line for line in run.stdout.splitlines() if line.startswith("change at")]) == 13


def test_gain_change_unsettled_window_fails(tmp_path, wrdata, post):
    wrdata(tmp_path / "gain_change.dat", gain_change_run({6: (0.2, 25e-6)}))
    post("gain_change", folder=tmp_path).assert_fails("not held for the last 25%")


def test_gain_change_inside_the_band_settles_at_once(tmp_path, wrdata, post):
    wrdata(tmp_path / "gain_change.dat", gain_change_run({3: (0.012, 4e-6), 8: (-0.004, 4e-6)}))
    run = post("gain_change", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.figures["t_settle_us"] == [0.0]
    assert max(run.figures["departure_mv"]) == pytest.approx(12.0, rel=1e-3)


def test_gain_change_skipped_step_fails(tmp_path, wrdata, post):
    codes = [0, 1, 2, 3, 5, 5, 6, 5, 4, 3, 2, 1, 0]
    wrdata(tmp_path / "gain_change.dat", gain_change_run({6: (0.05, 4e-6)}, codes=codes))
    post("gain_change", folder=tmp_path).assert_fails("step through [0, 1, 2, 3, 5, 6, 5")


def test_gain_change_without_range_change_fails(tmp_path, wrdata, post):
    wrdata(tmp_path / "gain_change.dat", gain_change_run({6: (0.05, 4e-6)}, ranges=[1] * 13))
    post("gain_change", folder=tmp_path).assert_fails("rng never changes within a change")


def test_gain_change_with_every_line_low_fails(tmp_path, wrdata, post):
    columns = gain_change_run({6: (0.05, 4e-6)})
    gap = (CHANGE_TIME > 300e-6) & (CHANGE_TIME < 300.3e-6)
    for step in range(7):
        columns[f"g{step}"] = np.where(gap, 0.0, columns[f"g{step}"])
    wrdata(tmp_path / "gain_change.dat", columns)
    post("gain_change", folder=tmp_path).assert_fails("every select line is low at 300.1 us")


def test_gain_change_with_two_lines_held_fails(tmp_path, wrdata, post):
    columns = gain_change_run({6: (0.05, 4e-6)})
    columns["g2"] = np.where(CHANGE_TIME > 100e-6, 1.71, columns["g2"])
    wrdata(tmp_path / "gain_change.dat", columns)
    post("gain_change", folder=tmp_path).assert_fails("the select lines [2, 3] are high")


def test_gain_change_missing_file_fails(tmp_path, post):
    post("gain_change", folder=tmp_path).assert_fails("gain_change.dat is missing")


def test_gain_change_garbled_line_fails(tmp_path, wrdata, post):
    wrdata(tmp_path / "gain_change.dat", gain_change_run({6: (0.05, 4e-6)}))
    edit_line(tmp_path / "gain_change.dat", 2000, lambda line: line[:90])
    post("gain_change", folder=tmp_path).assert_fails("gain_change.dat line 2001")


def test_gain_change_wrong_column_fails(tmp_path, wrdata, post):
    columns = gain_change_run({6: (0.05, 4e-6)})
    columns["vdd"] = columns.pop("supply")
    wrdata(tmp_path / "gain_change.dat", {name: columns[name] for name in
                                          ("time", "vod", "vdd", *(f"g{step}" for step in range(7)), "rng")})
    post("gain_change", folder=tmp_path).assert_fails("gain_change.dat has the columns 'time vod vdd g0")


# ----------------------------------------------------------------------
# Bench gain_change_mismatch
# ----------------------------------------------------------------------

MISMATCH_CODES  = [0, 6, 5, 6, 0, 1]
MISMATCH_RANGES = [1, 1, 1, 1, 1, 0]


def mismatch_run(decays, codes=MISMATCH_CODES, ranges=MISMATCH_RANGES, hold=0.0):
    """The worst changes with the fast line, high for hold seconds from each change."""
    columns = gain_change_run(decays, codes=codes, ranges=ranges)
    fast = np.zeros(len(CHANGE_TIME), dtype=bool)
    for k in range(1, len(codes)) if hold else []:
        fast |= (CHANGE_TIME >= change_at(k) - 1e-12) & (CHANGE_TIME < change_at(k) + hold - 1e-12)
    columns["fast"] = columns["supply"] * fast
    return columns


@pytest.mark.parametrize("decays", [
    {1: (0.052, 5e-6), 4: (-0.026, 3e-6)},
    {1: (0.026, 3e-6), 4: (-0.052, 5e-6)},
])
def test_gain_change_mismatch_each_change(tmp_path, wrdata, post, decays):
    wrdata(tmp_path / "gain_change_mismatch.dat", mismatch_run(decays))
    run = post("gain_change_mismatch", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    last = len(MISMATCH_CODES) - 1
    settles = [change_settling_us(*decays[k], k, last=last) if k in decays else 0.0 for k in range(1, last + 1)]
    jumps = [1e3 * abs(decays[k][0]) if k in decays else 0.0 for k in range(1, last + 1)]
    assert run.figures["t_settle_us"] == pytest.approx(settles, rel=1e-3)
    assert run.figures["jump_mv"] == pytest.approx(jumps, rel=1e-3, abs=0.05)


def test_gain_change_mismatch_slow_change_reads_its_own_time(tmp_path, wrdata, post):
    wrdata(tmp_path / "gain_change_mismatch.dat", mismatch_run({2: (-0.06, 8e-6)}))
    run = post("gain_change_mismatch", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.figures["t_settle_us"][1] == pytest.approx(change_settling_us(-0.06, 8e-6, 2), rel=1e-3)
    assert run.figures["t_settle_us"][0] == 0.0


def test_gain_change_mismatch_full_sequence_fails(tmp_path, wrdata, post):
    columns = gain_change_run({6: (0.05, 4e-6)})
    columns["fast"] = 0 * columns["supply"]
    wrdata(tmp_path / "gain_change_mismatch.dat", columns)
    post("gain_change_mismatch", folder=tmp_path).assert_fails("not [0, 6, 5, 6, 0, 1]")


def test_gain_change_mismatch_with_a_hold_fails(tmp_path, wrdata, post):
    wrdata(tmp_path / "gain_change_mismatch.dat", mismatch_run({1: (0.05, 4e-6)}, hold=32e-6))
    post("gain_change_mismatch", folder=tmp_path).assert_fails("fast is high at 42.5 us, though no hold was asked")


@pytest.mark.parametrize("decays", [
    {1: (0.052, 5e-6), 4: (-0.026, 3e-6)},
    {1: (0.026, 3e-6), 4: (-0.052, 5e-6)},
])
def test_gain_change_hold_each_change(tmp_path, wrdata, post, decays):
    wrdata(tmp_path / "gain_change_mismatch.dat", mismatch_run(decays, hold=32e-6))
    run = post("gain_change_hold", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    last = len(MISMATCH_CODES) - 1
    settles = [change_settling_us(*decays[k], k, last=last) if k in decays else 0.0 for k in range(1, last + 1)]
    assert run.figures["t_settle_us"] == pytest.approx(settles, rel=1e-3)
    assert run.stdout.count("fast high for 32.0 us") == last


def test_gain_change_hold_without_a_hold_fails(tmp_path, wrdata, post):
    wrdata(tmp_path / "gain_change_mismatch.dat", mismatch_run({1: (0.05, 4e-6)}))
    post("gain_change_hold", folder=tmp_path).assert_fails("fast never rises in the change at 42.5 us")


@pytest.mark.parametrize("hold", [20e-6, 34e-6])
def test_gain_change_hold_of_another_length_fails(tmp_path, wrdata, post, hold):
    wrdata(tmp_path / "gain_change_mismatch.dat", mismatch_run({1: (0.05, 4e-6)}, hold=hold))
    post("gain_change_hold", folder=tmp_path).assert_fails(f"fast is high for {1e6 * hold:.1f} us in the change at 42.5 us, "
                                                           "not 32 clocks of 1 us")


def test_gain_change_hold_past_its_window_fails(tmp_path, wrdata, post):
    wrdata(tmp_path / "gain_change_mismatch.dat", mismatch_run({1: (0.05, 4e-6)}, hold=45e-6))
    post("gain_change_hold", folder=tmp_path).assert_fails("fast never falls in the window of the change at 42.5 us")


def test_gain_change_mismatch_without_range_change_fails(tmp_path, wrdata, post):
    wrdata(tmp_path / "gain_change_mismatch.dat", mismatch_run({1: (0.05, 4e-6)}, ranges=[1] * 6))
    post("gain_change_mismatch", folder=tmp_path).assert_fails("rng never changes within a change")


def test_gain_change_mismatch_missing_file_fails(tmp_path, wrdata, post):
    wrdata(tmp_path / "gain_change.dat", mismatch_run({1: (0.05, 4e-6)}))
    post("gain_change_mismatch", folder=tmp_path).assert_fails("gain_change_mismatch.dat is missing")


def test_gain_change_mismatch_garbled_line_fails(tmp_path, wrdata, post):
    wrdata(tmp_path / "gain_change_mismatch.dat", mismatch_run({1: (0.05, 4e-6)}))
    edit_line(tmp_path / "gain_change_mismatch.dat", 1500, lambda line: line.replace("e-", "x-", 1))
    post("gain_change_mismatch", folder=tmp_path).assert_fails("gain_change_mismatch.dat line 1501")


# ----------------------------------------------------------------------
# Bench fullscale
# ----------------------------------------------------------------------

FULLSCALE_TIME  = 25e-6 + np.arange(101) * 100e-9
FULLSCALE_MV    = [145.0, 144.0, 135.0, 88.0, 42.0, 19.0, 8.5]
FULLSCALE_SHARE = [0.84, 0.94, 1.06, 1.19]


def fullscale_run(amplitude, gain, distortion):
    phase = 2 * np.pi * 200e3 * FULLSCALE_TIME
    vod = gain * amplitude * (np.sin(phase) + distortion * np.sin(3 * phase + 0.7))
    return {"time": FULLSCALE_TIME, "vin": amplitude * np.sin(phase), "vod": 0.002 + vod}


def write_fullscale(folder, wrdata, shares=FULLSCALE_SHARE, fullscale_mv=FULLSCALE_MV):
    """Runs whose THD rises as the square of the amplitude, 1% at each step's full scale."""
    for step, fullscale in enumerate(fullscale_mv):
        for index, share in enumerate(shares):
            amplitude = 1e-3 * FULLSCALE_MV[step] * share
            distortion = 0.01 * (amplitude / (1e-3 * fullscale)) ** 2
            wrdata(folder / f"fullscale_g{step}_{index}.dat", fullscale_run(amplitude, 2 ** step, distortion))


@pytest.mark.parametrize("shares", [FULLSCALE_SHARE, FULLSCALE_SHARE[::-1]])
def test_fullscale_at_every_step(tmp_path, wrdata, post, shares):
    write_fullscale(tmp_path, wrdata, shares)
    run = post("fullscale", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.figures == {"fullscale_mv": pytest.approx(FULLSCALE_MV, rel=1e-6)}

    lines = [line for line in run.stdout.splitlines() if " = " not in line]
    assert len(lines) == 7 * 5
    assert lines[0] == f"fullscale_g0: input {145 * shares[0]:.3f} mV, THD {(shares[0] ** 2):.3f}%"
    assert lines[-1] == "fullscale_g6: 36 dB, 1% THD at 8.50 mV input, differential peak"


def test_fullscale_step_short_of_one_percent_fails(tmp_path, wrdata, post):
    write_fullscale(tmp_path, wrdata, fullscale_mv=FULLSCALE_MV[:4] + [60.0] + FULLSCALE_MV[5:])
    post("fullscale", folder=tmp_path).assert_fails("fullscale_g4: the THD stays under 1% up to 49.98 mV")


def test_fullscale_missing_file_fails(tmp_path, wrdata, post):
    write_fullscale(tmp_path, wrdata)
    (tmp_path / "fullscale_g3_2.dat").unlink()
    post("fullscale", folder=tmp_path).assert_fails("fullscale_g3_2.dat is missing")


def test_fullscale_garbled_line_fails(tmp_path, wrdata, post):
    write_fullscale(tmp_path, wrdata)
    edit_line(tmp_path / "fullscale_g5_1.dat", 40, lambda line: line[:30])
    post("fullscale", folder=tmp_path).assert_fails("fullscale_g5_1.dat line 41")


def test_fullscale_partial_periods_fail(tmp_path, wrdata, post):
    write_fullscale(tmp_path, wrdata)
    columns = fullscale_run(0.02, 32, 0.01)
    wrdata(tmp_path / "fullscale_g5_0.dat", {name: values[:-13] for name, values in columns.items()})
    post("fullscale", folder=tmp_path).assert_fails("fullscale_g5_0.dat: the samples span 1.74 periods")


# ----------------------------------------------------------------------
# Bench mode_change
# ----------------------------------------------------------------------

MODE_TIME   = np.arange(4001) * 0.25e-6
MODE_CHANGE = 300.5e-6


def mode_run(change, amplitude, tau, supply=1.8):
    """Lines as chirlev_ctrl moves them for each change, with a 32 us hold, and an output that
    decays from the judged edge by amplitude with time constant tau."""
    after = MODE_TIME >= MODE_CHANGE - 1e-12
    hold = after & (MODE_TIME < MODE_CHANGE + 32e-6 - 1e-12)
    early = (MODE_TIME >= 2.5e-6 - 1e-12) & (MODE_TIME < 34.5e-6 - 1e-12)
    loops = np.ones(len(MODE_TIME), dtype=bool)
    pd = np.zeros(len(MODE_TIME), dtype=bool)
    if change == 1:
        loops = after | (MODE_TIME < 2.5e-6)
        fast, edge = early | hold, MODE_CHANGE
    elif change == 2:
        fast, edge = early | hold, MODE_CHANGE + 32e-6
    else:
        pd = ~after & (MODE_TIME >= 2.5e-6)
        fast, edge = hold, MODE_CHANGE
    vod = np.where(MODE_TIME >= edge - 1e-12, amplitude * np.exp(-(MODE_TIME - edge) / tau), 0.0)
    line = lambda high: supply * high
    return {"time": MODE_TIME, "vod": vod, "supply": np.full(len(MODE_TIME), supply),
            "dcoc1": line(loops), "dcoc2": line(loops), "fast": line(fast), "pd": line(pd)}


@pytest.mark.parametrize("change", [1, 2, 3])
@pytest.mark.parametrize("amplitude, tau", [(0.3, 40e-6), (-0.1, 20e-6)])
def test_mode_change_settling(tmp_path, wrdata, post, change, amplitude, tau):
    wrdata(tmp_path / "mode_change.dat", mode_run(change, amplitude, tau))
    run = post("mode_change", folder=tmp_path, environment={"SIGNOFF_CHANGE": str(change)})
    assert run.returncode == 0, run.stderr
    length = MODE_TIME[-1] - (MODE_CHANGE + (32e-6 if change == 2 else 0.0))
    expected = 1e6 * -tau * np.log(BAND / abs(amplitude) + np.exp(-length / tau))
    assert run.figures["t_settle_us"] == pytest.approx([expected], rel=1e-3)


def test_mode_change_judges_the_edge_of_its_own_change(tmp_path, wrdata, post):
    # A file of change 2 read as change 1 finds the loops closed from the start.
    wrdata(tmp_path / "mode_change.dat", mode_run(2, 0.3, 40e-6))
    run = post("mode_change", folder=tmp_path, environment={"SIGNOFF_CHANGE": "1"})
    run.assert_fails("dcoc1 never rises")


def test_mode_change_with_the_hold_not_started_fails(tmp_path, wrdata, post):
    columns = mode_run(3, 0.3, 40e-6)
    columns["fast"] = 0 * columns["fast"]
    wrdata(tmp_path / "mode_change.dat", columns)
    post("mode_change", folder=tmp_path, environment={"SIGNOFF_CHANGE": "3"}).assert_fails("fast never rises")


def test_mode_change_named_as_a_float(tmp_path, wrdata, post):
    wrdata(tmp_path / "mode_change.dat", mode_run(3, 0.3, 40e-6))
    run = post("mode_change", folder=tmp_path, environment={"SIGNOFF_CHANGE": "3.0"})
    assert run.returncode == 0, run.stderr
    assert "power-down released" in run.stdout


@pytest.mark.parametrize("change", ["", "4", "1.5", "x"])
def test_mode_change_without_its_change_fails(tmp_path, wrdata, post, change):
    wrdata(tmp_path / "mode_change.dat", mode_run(1, 0.3, 40e-6))
    post("mode_change", folder=tmp_path, environment={"SIGNOFF_CHANGE": change}).assert_fails("not the change 1, 2 or 3")


def test_mode_change_missing_file_fails(tmp_path, post):
    post("mode_change", folder=tmp_path, environment={"SIGNOFF_CHANGE": "2"}).assert_fails("mode_change.dat is missing")
