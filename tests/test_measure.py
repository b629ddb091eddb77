# ----------------------------------------------------------------------
# test_measure.py    Measurement functions on signals of known answer
# ----------------------------------------------------------------------

import numpy as np
import pytest

from chirlev import measure
from chirlev.measure import MeasureError

SWEEP = np.logspace(1, np.log10(20e6), 240)


# ----------------------------------------------------------------------
# Scales
# ----------------------------------------------------------------------

def test_scale_must_rise():
    with pytest.raises(MeasureError, match="does not rise"):
        measure.check_scale([0.0, 1e-6, 1e-6, 2e-6], "time")


def test_frequency_must_be_positive():
    with pytest.raises(MeasureError, match="not above 0"):
        measure.check_frequency([0.0, 10.0, 100.0])


# ----------------------------------------------------------------------
# AC sweep
# ----------------------------------------------------------------------

def test_gain_is_linear_in_log_frequency():
    freq, gain_db = np.array([100.0, 1000.0]), np.array([0.0, -20.0])
    assert measure.gain_at(freq, gain_db, np.sqrt(1e5)) == pytest.approx(-10.0, abs=1e-12)


def test_gain_outside_sweep_fails():
    freq, gain_db = np.array([100.0, 1000.0]), np.array([0.0, -20.0])
    with pytest.raises(MeasureError, match="does not reach"):
        measure.gain_at(freq, gain_db, 50.0)


def test_corner_of_two_poles(signals):
    gain_db = signals.channel_gain_db(SWEEP, 24.0, 1650.0, 2e6)
    exact = signals.solve_log(lambda f: signals.channel_gain_db(f, 24.0, 1650.0, 2e6), 100.0, 200e3,
                              signals.channel_gain_db(200e3, 24.0, 1650.0, 2e6) - 6.0)
    assert measure.corner_frequency(SWEEP, gain_db) == pytest.approx(exact, rel=2e-3)
    assert exact == pytest.approx(1650.0, rel=5e-3)


def test_corner_is_first_fall_below_midband():
    freq = np.array([10.0, 300.0, 1000.0, 3000.0, 200e3, 1e6])
    gain_db = np.array([-20.0, 0.0, -10.0, 0.0, 0.0, 0.0])
    expected = 10 ** (np.log10(3000.0) + 0.6 * np.log10(1000.0 / 3000.0))
    assert measure.corner_frequency(freq, gain_db) == pytest.approx(expected, rel=1e-12)


def test_corner_missing_fails():
    with pytest.raises(MeasureError, match="never falls"):
        measure.corner_frequency(SWEEP, np.full(len(SWEEP), 12.0))


def test_lowpass_is_first_fall_above_midband():
    freq = np.array([10.0, 200e3, 1e6, 2e6, 5e6, 20e6])
    gain_db = np.array([0.0, 0.0, 0.0, -5.0, 0.0, -40.0])
    expected = 10 ** (6 + 0.6 * np.log10(2.0))
    assert measure.lowpass_frequency(freq, gain_db) == pytest.approx(expected, rel=1e-12)


def test_lowpass_missing_fails():
    freq = np.array([10.0, 200e3, 20e6])
    with pytest.raises(MeasureError, match="above"):
        measure.lowpass_frequency(freq, np.array([-30.0, 0.0, -2.0]))


def test_slope_of_two_poles(signals):
    gain_db = signals.channel_gain_db(SWEEP, 0.0, 11300.0, 2e6)
    corner = measure.corner_frequency(SWEEP, gain_db)
    exact = (signals.channel_gain_db(corner / 10, 0.0, 11300.0, 2e6)
             - signals.channel_gain_db(corner / 20, 0.0, 11300.0, 2e6)) / np.log10(2)
    assert measure.slope_per_decade(SWEEP, gain_db, corner) == pytest.approx(exact, abs=0.05)
    assert 39.0 < exact < 40.5


def test_slope_beyond_sweep_fails(signals):
    freq = np.logspace(np.log10(500.0), 7, 100)
    gain_db = signals.channel_gain_db(freq, 0.0, 1850.0, 2e6)
    with pytest.raises(MeasureError, match="does not reach"):
        measure.slope_per_decade(freq, gain_db, measure.corner_frequency(freq, gain_db))


def one_pole_db(freq, corner):
    x = np.asarray(freq, dtype=float) / corner
    return 10 * np.log10(x ** 2 / (1 + x ** 2))


def test_one_loop_corner_is_the_3_db_point():
    # One pole falls 3.01 dB at its corner and 6.02 dB at the corner over the root of three.
    gain_db = 30.0 + one_pole_db(SWEEP, 2000.0)
    midband = measure.midband_gain(SWEEP, gain_db)
    exact = 2000.0 / np.sqrt(10 ** ((30.0 - midband + 3.0) / 10) - 1)
    assert exact == pytest.approx(2000.0, rel=5e-3)
    assert measure.corner_frequency(SWEEP, gain_db, measure.ONE_LOOP_DB) == pytest.approx(exact, rel=3e-3)
    assert measure.corner_frequency(SWEEP, gain_db) == pytest.approx(2000.0 / np.sqrt(3), rel=5e-3)


def test_slope_of_one_pole():
    gain_db = one_pole_db(SWEEP, 12000.0)
    corner = measure.corner_frequency(SWEEP, gain_db, measure.ONE_LOOP_DB)
    exact = (one_pole_db(corner / 10, 12000.0) - one_pole_db(corner / 20, 12000.0)) / np.log10(2)
    assert measure.slope_per_decade(SWEEP, gain_db, corner) == pytest.approx(exact, abs=0.01)
    assert 19.85 < exact < 19.9


def test_corner_against_a_given_midband(signals):
    # Two poles at 110 kHz leave the sweep 2.2 dB low at 200 kHz, so its own mid-band reads the corner low.
    gain_db = signals.channel_gain_db(SWEEP, 24.0, 110e3, 2e6)
    exact = signals.solve_log(lambda f: signals.channel_gain_db(f, 24.0, 110e3, 2e6), 1e3, 200e3, 24.0 - 6.0)
    assert exact == pytest.approx(110e3, rel=5e-3)
    assert measure.corner_against(SWEEP, gain_db, 24.0) == pytest.approx(exact, rel=3e-3)
    assert measure.corner_frequency(SWEEP, gain_db) < 0.85 * exact


def test_corner_against_a_midband_already_passed_fails(signals):
    gain_db = signals.channel_gain_db(SWEEP, 24.0, 500e3, 2e6)
    with pytest.raises(MeasureError, match="already at or below 18.000 dB"):
        measure.corner_against(SWEEP, gain_db, 24.0)


@pytest.mark.parametrize("low_db", [-0.4, 0.25])
def test_flatness_sign(low_db):
    freq = np.logspace(1, 5.4, 100)
    gain_db = np.where(freq < 1e3, 12.0 + low_db, 12.0)
    assert measure.flatness(freq, gain_db) == pytest.approx(low_db, abs=1e-12)


def test_flatness_beyond_sweep_fails():
    freq = np.logspace(1.2, 5.4, 100)
    with pytest.raises(MeasureError, match="does not reach 10 Hz"):
        measure.flatness(freq, np.zeros(len(freq)))


def test_corner_deviation_against_mean():
    deviation = measure.corner_deviation_pct([900.0, 1000.0, 1100.0, 1200.0])
    assert deviation == pytest.approx([-14.2857142857, -4.7619047619, 4.7619047619, 14.2857142857])


# ----------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------

def test_loop_gain_through_probe_model(signals):
    freq = np.logspace(1, 10, 200)
    loop = signals.pole_loop(freq, 3000.0, (1e4, 40e6, 300e6))
    v1, i2 = signals.probe_readings(loop, signals.output_ratio(freq))
    assert np.allclose(measure.loop_gain(v1, i2), loop, rtol=1e-9, atol=0)


def test_loop_gain_with_zero_voltage_fails():
    with pytest.raises(MeasureError, match="not finite"):
        measure.loop_gain(np.array([-0.5, 0.0]), np.array([-0.5, -0.5]))


def test_margin_of_three_poles(signals):
    freq = np.logspace(1, 10, 600)
    loop = signals.pole_loop(freq, 3000.0, (1e4, 40e6, 300e6))
    unity, margin = measure.phase_margin(freq, loop)
    exact_unity, exact_margin = signals.pole_margin(3000.0, (1e4, 40e6, 300e6))
    assert margin == pytest.approx(exact_margin, abs=0.2)
    assert unity == pytest.approx(exact_unity, rel=5e-3)
    assert 40 < exact_margin < 80


def test_unstable_loop_gives_negative_margin(signals):
    freq = np.logspace(0, 8, 600)
    loop = signals.pole_loop(freq, 1e4, (100.0, 1e5, 2e5))
    exact_unity, exact_margin = signals.pole_margin(1e4, (100.0, 1e5, 2e5))
    assert exact_margin < -10
    assert measure.phase_margin(freq, loop)[1] == pytest.approx(exact_margin, abs=0.3)


BREAKS = [1, 3, 4, 5, 6, 7, 9]
LEVELS = [40, 20, -20, 20, 20, -40, -80]


@pytest.mark.parametrize("phase, worst_unity, margins", [
    ([-10, -130, -150, -70, -100, -160, -200], 10 ** 3.5, [40, 70, 60]),
    ([-10, -110, -130, -90, -100, -220, -260], 10 ** (19 / 3), [60, 70, 40]),
])
def test_worst_margin_in_both_orders(signals, phase, worst_unity, margins):
    freq = np.logspace(1, 9, 81)
    loop = signals.piecewise_loop(freq, BREAKS, LEVELS, phase)
    crossings = measure.unity_crossings(freq, loop)
    assert [margin for _, margin in crossings] == pytest.approx(margins, abs=1e-9)
    assert measure.phase_margin(freq, loop) == pytest.approx((worst_unity, 40.0), rel=1e-9)


def test_negative_loop_at_start_counts_from_minus_180(signals):
    freq = np.logspace(1, 10, 200)
    loop = -signals.pole_loop(freq, 3000.0, (1e4, 40e6, 300e6))
    unity, exact_margin = signals.pole_margin(3000.0, (1e4, 40e6, 300e6))
    assert measure.phase_margin(freq, loop)[1] == pytest.approx(exact_margin - 180, abs=0.3)


def test_opened_stage_with_a_pole_on_the_right(signals):
    # T = K / ((s/p - 1)(1 + s/p2)) is stable closed for K > 1 and p < p2,
    # with a margin of atan(fu/p) - atan(fu/p2) at its unity crossing fu.
    freq = np.logspace(0, 10, 400)
    s = 2j * np.pi * freq
    right, left, gain = 1e3, 100e6, 1000.0
    loop = gain / ((s / (2 * np.pi * right) - 1) * (1 + s / (2 * np.pi * left)))
    unity = signals.solve_log(lambda f: abs(gain / ((2j * np.pi * f / (2 * np.pi * right) - 1) * (1 + 2j * np.pi * f / (2 * np.pi * left)))), 1e3, 1e9, 1.0)
    margin = np.degrees(np.arctan(unity / right) - np.arctan(unity / left))
    assert measure.phase_margin(freq, loop) == pytest.approx((unity, margin), rel=2e-3)


@pytest.mark.parametrize("lead, margin", [(20, 160), (241, 61)])
def test_leading_loop_counts_from_minus_1(signals, lead, margin):
    # The phase climbs from 0 at 10 Hz to +lead at 100 kHz and stays there
    # through the unity crossing near 1 MHz.
    freq = np.logspace(1, 9, 161)
    loop = signals.piecewise_loop(freq, [1, 5, 9], [40, 20, -20], [0, lead, lead])
    assert measure.phase_margin(freq, loop)[1] == pytest.approx(margin, abs=1e-6)


def test_loop_below_unity_at_start_fails(signals):
    freq = np.logspace(1, 10, 200)
    with pytest.raises(MeasureError, match="below 1 at the lowest"):
        measure.phase_margin(freq, signals.pole_loop(freq, 0.5, (1e3,)))


def test_loop_never_below_unity_fails(signals):
    freq = np.logspace(1, 6, 200)
    with pytest.raises(MeasureError, match="never falls below 1"):
        measure.phase_margin(freq, signals.pole_loop(freq, 1e7, (10.0,)))


# ----------------------------------------------------------------------
# Start-up and recovery
# ----------------------------------------------------------------------

TIME = np.arange(0, 1000.25e-6, 0.5e-6)


def test_step_is_first_sample_past_half():
    vin = np.array([0.010, 0.010, 0.012, 0.016, 0.019, 0.020])
    assert measure.step_index(vin) == 3
    assert measure.step_index(-vin) == 3


def test_step_under_one_millivolt_fails():
    with pytest.raises(MeasureError, match="no step"):
        measure.step_index(np.array([0.010, 0.010, 0.0109, 0.0109]))


def settling(diff_tau, common_tau, recovery_tau, recovery_sign):
    before = TIME < 500e-6
    vin = np.where(before, 0.010, 0.020)
    vod = np.where(before, -0.6 * np.exp(-TIME / diff_tau),
                   recovery_sign * 0.63 * np.exp(-(TIME - 500e-6) / recovery_tau))
    voc = 0.3 * np.exp(-TIME / common_tau)
    return vod, voc, vin


@pytest.mark.parametrize("diff_tau, common_tau, expected", [
    (30e-6, 20e-6, 30e-6 * np.log(40)),
    (10e-6, 80e-6, 80e-6 * np.log(6)),
])
def test_startup_takes_later_of_both_bands(diff_tau, common_tau, expected):
    vod, voc, vin = settling(diff_tau, common_tau, 14e-6, 1)
    assert measure.startup_time(TIME, vod, voc, vin) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_recovery_counts_from_step(sign):
    vod, voc, vin = settling(30e-6, 20e-6, 14e-6, sign)
    assert measure.recovery_time(TIME, vod, vin) == pytest.approx(14e-6 * np.log(42), rel=1e-3)


def test_recovery_is_last_entry_into_band():
    time = np.arange(8) * 1e-6
    vin = np.array([0.0, 0.0, 0.01, 0.01, 0.01, 0.01, 0.01, 0.01])
    vod = np.array([0.0, 0.0, -0.4, -0.03, 0.01, -0.02, 0.0, 0.001])
    assert measure.recovery_time(time, vod, vin) == pytest.approx(3.25e-6, rel=1e-9)


def test_startup_unsettled_before_step_fails():
    vod, voc, vin = settling(30e-6, 400e-6, 14e-6, 1)
    with pytest.raises(MeasureError, match="before the input step.*outside"):
        measure.startup_time(TIME, vod, voc, vin)


def test_startup_never_leaving_band_fails():
    vod, voc, vin = settling(30e-6, 20e-6, 14e-6, 1)
    with pytest.raises(MeasureError, match="never leaves"):
        measure.startup_time(TIME, vod * 0, voc * 0, vin)


def test_recovery_unsettled_at_end_fails():
    vod, voc, vin = settling(30e-6, 20e-6, 400e-6, 1)
    with pytest.raises(MeasureError, match="after the input step.*outside"):
        measure.recovery_time(TIME, vod, vin)


def test_recovery_never_leaving_band_fails():
    vod, voc, vin = settling(30e-6, 20e-6, 14e-6, 1)
    vod = np.where(TIME < 500e-6, vod, 0.01)
    with pytest.raises(MeasureError, match="after the input step.*never leaves"):
        measure.recovery_time(TIME, vod, vin)


# ----------------------------------------------------------------------
# Integrator swing
# ----------------------------------------------------------------------

BEAT_TIME = np.linspace(0, 9e-3, 9001)


@pytest.mark.parametrize("offset, amplitude, peak", [(0.05, 0.2, 0.25), (-0.08, 0.15, 0.23)])
def test_last_period_peak_of_a_sine(offset, amplitude, peak):
    signal = offset + amplitude * np.sin(2 * np.pi * 333.33 * BEAT_TIME)
    assert measure.last_period_peak(BEAT_TIME, signal, 1 / 3) == pytest.approx(peak, rel=1e-4)


def test_last_period_peak_leaves_out_the_settling():
    signal = 0.1 * np.sin(2 * np.pi * 333.33 * BEAT_TIME) + 0.6 * np.exp(-BEAT_TIME / 0.5e-3)
    assert measure.last_period_peak(BEAT_TIME, signal, 1 / 3) == pytest.approx(0.1, rel=2e-3)


def test_last_period_peak_needs_samples():
    with pytest.raises(MeasureError, match="fewer than"):
        measure.last_period_peak(BEAT_TIME[::200], np.zeros(len(BEAT_TIME[::200])), 1 / 3)


# ----------------------------------------------------------------------
# Ringing
# ----------------------------------------------------------------------

def uneven_time(stop, seed=7):
    steps = np.random.default_rng(seed).uniform(5e-9, 50e-9, int(2 * stop / 27.5e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def burst(time, amplitude, start, stop, period=1e-6):
    # The envelope rises and falls smoothly, so its peak is the amplitude.
    inside = (time >= start) & (time <= stop)
    envelope = np.sin(np.pi * (time - start) / (stop - start)) ** 2
    return np.where(inside, amplitude * envelope * np.sin(2 * np.pi * (time - start) / period + 0.3), 0.0)


@pytest.mark.parametrize("first, second", [(0.08, 0.02), (0.02, 0.08)])
def test_ringing_finds_the_larger_burst(first, second):
    time = uneven_time(200e-6)
    signal = 0.2 * time / time[-1] + burst(time, first, 40e-6, 60e-6) + burst(time, second, 120e-6, 140e-6)
    amplitude, at = measure.ringing_amplitude(time, signal)
    assert amplitude == pytest.approx(max(first, second), rel=0.03)
    assert 40e-6 <= at <= 60e-6 if first > second else 120e-6 <= at <= 140e-6


def test_ringing_leaves_out_a_slow_transition():
    time = uneven_time(200e-6)
    signal = 0.06 * np.tanh((time - 100e-6) / 5e-6)
    amplitude, _ = measure.ringing_amplitude(time, signal)
    assert amplitude < 0.002


def test_ringing_needs_three_windows():
    time = uneven_time(5e-6)
    with pytest.raises(MeasureError, match="shorter than three windows"):
        measure.ringing_amplitude(time, np.zeros(len(time)))


# ----------------------------------------------------------------------
# Mode changes
# ----------------------------------------------------------------------

def test_line_states_read_against_the_supply():
    lines = [[0.0, 1.8, 0.9], [1.8, 0.0, 0.95], [0.1, 0.1, 1.7]]
    assert list(measure.line_states([1.8, 1.8, 1.89], lines)) == [0b010, 0b001, 0b110]
    assert list(measure.line_states([1.8, 1.8, 1.71], lines)) == [0b010, 0b001, 0b111]


def test_line_states_without_supply_fail():
    with pytest.raises(MeasureError, match="no line level"):
        measure.line_states([1.8, 0.0], [[0.0, 0.0]])


def test_make_and_break_are_one_change():
    time = np.arange(0, 100e-6, 0.25e-6)
    states = np.full(len(time), 0b01)
    states[time >= 10.5e-6] = 0b11
    states[time >= 11.5e-6] = 0b10
    states[time >= 50.5e-6] = 0b110
    states[time >= 51.5e-6] = 0b100
    assert [time[start] for start in measure.mode_changes(time, states)] == pytest.approx([10.5e-6, 50.5e-6])


def test_lines_that_never_change_fail():
    with pytest.raises(MeasureError, match="never change"):
        measure.mode_changes(np.arange(5) * 1e-6, np.ones(5, dtype=int))


CHANGE_TIME = np.arange(321) * 0.125e-6


def decay_settling(amplitude, tau, length):
    # The band is taken about the last sample, which still holds the decay's tail.
    return -tau * np.log(0.015 / abs(amplitude) + np.exp(-length / tau))


@pytest.mark.parametrize("amplitude, tau", [(0.06, 4e-6), (-0.03, 9e-6)])
def test_change_settles_on_its_last_value(amplitude, tau):
    signal = 0.004 + amplitude * np.exp(-CHANGE_TIME / tau)
    settled, largest = measure.change_settling(CHANGE_TIME, signal, 0, len(CHANGE_TIME) - 1, 0.015)
    assert settled == pytest.approx(decay_settling(amplitude, tau, 40e-6), rel=1e-3)
    assert largest == pytest.approx(abs(amplitude) * (1 - np.exp(-40e-6 / tau)), rel=1e-3)


def test_change_counts_from_its_first_sample():
    signal = np.where(CHANGE_TIME < 10e-6, 0.0, 0.06 * np.exp(-(CHANGE_TIME - 10e-6) / 4e-6))
    settled, _ = measure.change_settling(CHANGE_TIME, signal, 80, len(CHANGE_TIME) - 1, 0.015)
    assert settled == pytest.approx(decay_settling(0.06, 4e-6, 30e-6), rel=1e-3)


def test_change_inside_the_band_settles_at_once():
    signal = 0.01 * np.exp(-CHANGE_TIME / 4e-6)
    settled, largest = measure.change_settling(CHANGE_TIME, signal, 0, len(CHANGE_TIME) - 1, 0.015)
    assert settled == 0
    assert largest == pytest.approx(0.01, rel=1e-3)


def test_change_settling_late_in_its_window_fails():
    signal = 0.2 * np.exp(-CHANGE_TIME / 25e-6)
    with pytest.raises(MeasureError, match="not held for the last 25%"):
        measure.change_settling(CHANGE_TIME, signal, 0, len(CHANGE_TIME) - 1, 0.015)


def test_change_window_of_two_samples_fails():
    with pytest.raises(MeasureError, match="fewer than three samples"):
        measure.change_settling(CHANGE_TIME, np.zeros(len(CHANGE_TIME)), 4, 5, 0.015)


# ----------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------

TONE_HZ   = 200e3
TONE_TIME = 25e-6 + np.arange(101) * 100e-9


def tone(time, amplitude, harmonics=None):
    phase = 2 * np.pi * TONE_HZ * time
    signal = 0.02 + amplitude * np.sin(phase + 0.4)
    for order, share in (harmonics or {}).items():
        signal = signal + share * amplitude * np.sin(order * phase + 0.3 * order)
    return signal


def test_pure_sine_has_no_distortion():
    amplitudes = measure.tone_amplitudes(TONE_TIME, tone(TONE_TIME, 0.3), TONE_HZ)
    assert amplitudes[0] == pytest.approx(0.3, rel=1e-9)
    assert measure.total_distortion(TONE_TIME, tone(TONE_TIME, 0.3), TONE_HZ) < 1e-9


# A tenth harmonic of 5% rides along, outside the harmonics counted.
@pytest.mark.parametrize("order, share", [(3, 0.01), (2, 0.02), (9, 0.01)])
def test_distortion_of_one_harmonic(order, share):
    signal = tone(TONE_TIME, 0.25, {order: share, 10: 0.05})
    assert measure.total_distortion(TONE_TIME, signal, TONE_HZ) == pytest.approx(share, rel=1e-6)


def test_distortion_sums_harmonics_in_power():
    signal = tone(TONE_TIME, 0.25, {2: 0.006, 3: 0.008})
    assert measure.total_distortion(TONE_TIME, signal, TONE_HZ) == pytest.approx(0.01, rel=1e-6)


def test_distortion_of_partial_periods_fails():
    time = 25e-6 + np.arange(126) * 100e-9
    with pytest.raises(MeasureError, match="2.5 periods"):
        measure.total_distortion(time, tone(time, 0.25), TONE_HZ)


def test_distortion_of_uneven_steps_fails():
    time = TONE_TIME.copy()
    time[40] += 20e-9
    with pytest.raises(MeasureError, match="not uniform"):
        measure.total_distortion(time, tone(time, 0.25), TONE_HZ)


def test_distortion_of_few_samples_fails():
    time = 25e-6 + np.arange(33) * 312.5e-9
    with pytest.raises(MeasureError, match="too few for harmonic 9"):
        measure.total_distortion(time, tone(time, 0.25), TONE_HZ)


def test_distortion_without_tone_fails():
    with pytest.raises(MeasureError, match="no tone"):
        measure.total_distortion(TONE_TIME, np.zeros(len(TONE_TIME)), TONE_HZ)


# ----------------------------------------------------------------------
# Full scale
# ----------------------------------------------------------------------

# The 1% point lies halfway between 0.5% at 100 mV and 2% at 140 mV on
# log scales, at the geometric mean, and the outer runs are off that line.
FULLSCALE_RUNS = [(0.08, 0.002), (0.10, 0.005), (0.14, 0.02), (0.20, 0.05)]


@pytest.mark.parametrize("runs", [FULLSCALE_RUNS, FULLSCALE_RUNS[::-1]])
def test_fullscale_between_its_bracket(runs):
    amplitudes, distortions = zip(*runs)
    assert measure.fullscale_amplitude(amplitudes, distortions) == pytest.approx(np.sqrt(0.10 * 0.14), rel=1e-9)


def test_fullscale_takes_the_first_crossing():
    amplitudes = [0.08, 0.10, 0.12, 0.14, 0.16]
    distortions = [0.004, 0.016, 0.009, 0.012, 0.03]
    expected = np.exp(np.log(0.08) + np.log(0.01 / 0.004) * np.log(0.10 / 0.08) / np.log(0.016 / 0.004))
    assert measure.fullscale_amplitude(amplitudes, distortions) == pytest.approx(expected, rel=1e-9)


def test_fullscale_never_reached_fails():
    with pytest.raises(MeasureError, match="stays under 1%"):
        measure.fullscale_amplitude([0.10, 0.12, 0.14], [0.002, 0.004, 0.0099])


def test_fullscale_passed_at_the_smallest_amplitude_fails():
    with pytest.raises(MeasureError, match="already 1.2% at the smallest"):
        measure.fullscale_amplitude([0.14, 0.10, 0.12], [0.03, 0.012, 0.02])


def test_fullscale_of_one_run_fails():
    with pytest.raises(MeasureError, match="not two or more"):
        measure.fullscale_amplitude([0.10], [0.02])


def test_fullscale_with_repeated_amplitude_fails():
    with pytest.raises(MeasureError, match="same amplitude"):
        measure.fullscale_amplitude([0.10, 0.12, 0.12], [0.005, 0.008, 0.02])


def test_fullscale_with_zero_distortion_fails():
    with pytest.raises(MeasureError, match="no log"):
        measure.fullscale_amplitude([0.10, 0.12], [0.0, 0.02])
