# ----------------------------------------------------------------------
# test_model.py    Known answers of the channel model and its fits
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from chirlev import model, model_bench
from chirlev.measure import MeasureError
from chirlev.model import Integrator, Lowpass, PolePair, Stage

FREQ = np.logspace(1, 7, 121)
S    = model.laplace(FREQ)

# ----------------------------------------------------------------------
# Synthetic blocks
# ----------------------------------------------------------------------
FLAT = 1e12


def ideal_stage(gain, corner_hz, k=1.0):
    """A stage whose loop gives one first-order high-pass at corner_hz."""
    tau = k / (2 * np.pi * corner_hz)
    return Stage(gain=gain, path=Lowpass(f0=FLAT, q=0.7, fp=FLAT), k=k, integrator=Integrator(a0=1e9, tau=tau))


def drives(input_path, loop_path, transfer):
    """Stage output and integrator output for an input drive and a loop drive."""
    out1 = input_path / (1 - loop_path * transfer)
    int1 = transfer * out1

    # The current driven into the integrator output moves it by 1 mV
    int2 = np.full_like(out1, 1e-3)
    out2 = loop_path * int2
    return (out1, int1), (out2, int2)


def measured_stage(gain, path, k, integrator):
    """Drives of a stage with its polarity, as a bench would write them."""
    input_path = gain * path(S)
    loop_path = -k * path(S)
    return drives(input_path, loop_path, integrator(S))


# ----------------------------------------------------------------------
# Loops and corners
# ----------------------------------------------------------------------

def test_two_coincident_high_pass_poles_give_six_db_at_corner():
    channel = model.Channel(ideal_stage(4.0, 1000.0), ideal_stage(2.0, 1000.0))
    midband = model.response_db(channel, [200e3])[0]
    at_corner = model.response_db(channel, [1000.0])[0]
    assert at_corner - midband == pytest.approx(-6.0206, abs=0.005)


def test_one_high_pass_pole_gives_three_db_at_corner():
    stage = ideal_stage(1.0, 1000.0, k=0.75)
    ratio = abs(stage(model.laplace(1000.0))) / abs(stage(model.laplace(200e3)))
    assert 20 * math.log10(ratio) == pytest.approx(-3.0103, abs=0.005)


def test_corner_follows_k_over_tau():
    # k doubled with tau held moves the corner up by two
    slow = Stage(gain=1, path=Lowpass(FLAT, 0.7, FLAT), k=1.0, integrator=Integrator(1e9, 1e-4))
    fast = Stage(gain=1, path=Lowpass(FLAT, 0.7, FLAT), k=2.0, integrator=Integrator(1e9, 1e-4))
    corner = 1 / (2 * np.pi * 1e-4)
    assert abs(slow(model.laplace(corner))) == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert abs(fast(model.laplace(2 * corner))) == pytest.approx(1 / math.sqrt(2), rel=1e-3)


def test_finite_integrator_gain_sets_the_floor():
    stage = Stage(gain=4, path=Lowpass(FLAT, 0.7, FLAT), k=0.75, integrator=Integrator(a0=300, tau=75e-6))
    assert abs(stage(model.laplace(1e-3))) == pytest.approx(4 / (1 + 0.75 * 300), rel=1e-3)


# ----------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------

def mode_corner():
    """Both stages with a 1 kHz loop, and ten times faster loops with fast high."""
    return model.Corner(biquad={"low": ideal_stage(4.0, 1000.0)}, pga={("low", 6): ideal_stage(16.0, 1000.0)},
                        biquad_fast={"low": ideal_stage(4.0, 10e3)}, pga_fast={("low", 6): ideal_stage(16.0, 10e3)})


def mode(name):
    return next(mode for mode in model.MODES if mode.name == name)


def test_opened_stage_is_its_path_alone():
    stage = ideal_stage(4.0, 1000.0).opened()
    assert abs(stage(model.laplace(10.0))) == pytest.approx(4.0, rel=1e-6)
    assert ideal_stage(4.0, 1000.0).k == 1.0


@pytest.mark.parametrize("name", ["biquad loop only", "PGA loop only"])
def test_one_loop_gives_twenty_db_a_decade_and_three_db_at_its_corner(name):
    channel = mode_corner().channel("low", 6, mode(name))
    midband = model.response_db(channel, [200e3])[0]
    assert model.response_db(channel, [1000.0])[0] - midband == pytest.approx(-3.0103, abs=0.005)
    # one pole at 1 kHz: (20 log 2 + 10 log((50^2 + 1000^2) / (100^2 + 1000^2))) / log 2
    slope = np.diff(model.response_db(channel, [50.0, 100.0]))[0] / np.log10(2)
    assert slope == pytest.approx(19.8925, abs=0.002)


def test_lowpass_mode_is_flat_down_to_ten_hertz():
    channel = mode_corner().channel("low", 6, mode("low-pass"))
    assert model.response_db(channel, [10.0, 200e3]) == pytest.approx([36.124, 36.124], abs=0.001)


def test_fast_mode_takes_the_fast_fits():
    corner = mode_corner()
    normal = model.response_db(corner.channel("low", 6), [1000.0, 200e3])
    fast = model.response_db(corner.channel("low", 6, mode("fast")), [10e3, 200e3])
    assert normal[0] - normal[1] == pytest.approx(-6.0206, abs=0.01)
    assert fast[0] - fast[1] == pytest.approx(-6.0206, abs=0.05)


def test_mode_without_its_fit_fails():
    corner = model.Corner(biquad={"low": ideal_stage(4.0, 1000.0)}, pga={("low", 6): ideal_stage(16.0, 1000.0)})
    with pytest.raises(MeasureError, match="fast mode"):
        corner.channel("low", 6, mode("fast"))
    with pytest.raises(MeasureError, match="g5"):
        corner.channel("low", 5)


# ----------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------

def test_open_loop_recovers_the_three_paths():
    path = PolePair(f0=6e6, q=0.5)
    integrator = Integrator(a0=-500, tau=2e-4)
    input_drive, loop_drive = measured_stage(-16.0, path, 2.0, integrator)
    input_path, loop_path, transfer = model.open_loop(input_drive, loop_drive)
    assert np.allclose(input_path, -16.0 * path(S))
    assert np.allclose(loop_path, -2.0 * path(S))
    assert np.allclose(transfer, integrator(S))


def test_lowpass_fit_recovers_its_parameters():
    truth = Lowpass(f0=1.86e6, q=0.845, fp=3.6e6)
    gain, fitted = model.fit_lowpass(FREQ, -3.9 * truth(S))
    assert gain == pytest.approx(-3.9, rel=1e-4)
    assert fitted.f0 == pytest.approx(truth.f0, rel=1e-3)
    assert fitted.q == pytest.approx(truth.q, rel=1e-3)
    assert fitted.fp == pytest.approx(truth.fp, rel=1e-3)


def test_pole_pair_fit_recovers_its_parameters():
    for truth in (PolePair(f0=6.25e6, q=0.51), PolePair(f0=27.6e6, q=0.56)):
        gain, fitted = model.fit_pole_pair(FREQ, 0.25 * truth(S))
        assert gain == pytest.approx(0.25, rel=1e-4)
        assert fitted.f0 == pytest.approx(truth.f0, rel=1e-3)
        assert fitted.q == pytest.approx(truth.q, rel=1e-3)


def test_integrator_fit_tells_a_g0_fit_from_a_g6_fit():
    # int2 loaded by the 2.5 kOhm branch of g0 and by the 160 kOhm branch of g6
    g0 = Integrator(a0=79.0, tau=194e-6)
    g6 = Integrator(a0=1176.0, tau=192e-6)
    fitted0 = model.fit_integrator(FREQ, g0(S))
    fitted6 = model.fit_integrator(FREQ, g6(S))
    assert fitted0.a0 == pytest.approx(79.0, rel=0.01)
    assert fitted6.a0 == pytest.approx(1176.0, rel=0.01)
    assert fitted0.tau == pytest.approx(194e-6, rel=0.01)
    assert fitted6.tau == pytest.approx(192e-6, rel=0.01)


def test_integrator_fit_finds_the_lag_of_drawn_segments():
    # int2 on the 12.5 kHz range with a lag near 300 kHz, and without one
    lagging = Integrator(a0=480.0, tau=28.9e-6, lag=0.53e-6)
    fitted = model.fit_integrator(FREQ, lagging(S))
    assert fitted.a0 == pytest.approx(480.0, rel=0.01)
    assert fitted.tau == pytest.approx(28.9e-6, rel=0.01)
    assert fitted.lag == pytest.approx(0.53e-6, rel=0.02)
    plain = model.fit_integrator(FREQ, Integrator(a0=480.0, tau=28.9e-6)(S))
    assert plain.lag < 1e-9


def test_integrator_lag_turns_its_phase():
    lagging = Integrator(a0=480.0, tau=28.9e-6, lag=0.5e-6)
    f = 1 / (2 * np.pi * 0.5e-6)
    extra = np.angle(lagging(model.laplace(f)), deg=True) - np.angle(Integrator(480.0, 28.9e-6)(model.laplace(f)), deg=True)
    assert extra == pytest.approx(-45.0, abs=0.01)


def test_fit_stage_keeps_k_and_the_loop_negative():
    path = PolePair(f0=6e6, q=0.5)
    input_drive, loop_drive = measured_stage(16.0, path, 2.0, Integrator(a0=1000, tau=2e-4))
    stage = model.fit_stage(FREQ, input_drive, loop_drive, model.fit_pole_pair)
    assert stage.gain == pytest.approx(16.0, rel=1e-4)
    assert stage.k == pytest.approx(2.0, rel=1e-3)
    assert stage.integrator.a0 == pytest.approx(1000, rel=0.01)


def test_fit_stage_refuses_a_positive_loop():
    path = PolePair(f0=6e6, q=0.5)
    input_drive, loop_drive = measured_stage(16.0, path, -2.0, Integrator(a0=1000, tau=2e-4))
    with pytest.raises(MeasureError, match="positive feedback"):
        model.fit_stage(FREQ, input_drive, loop_drive, model.fit_pole_pair)


# ----------------------------------------------------------------------
# Beat tone, noise and offset
# ----------------------------------------------------------------------

def test_beat_at_one_metre():
    # -37 dBm into 50 Ohm is 4.467 mV peak, and 18 dB of mixer gain makes 35.48 mV
    assert model.beat_input_peak(1.0) == pytest.approx(35.48e-3, rel=1e-3)
    assert model.beat_input_peak(10.0) == pytest.approx(35.48e-5, rel=1e-3)


def test_limiter_describing_function():
    assert model.limiter(0.4, 0.5) == pytest.approx(1.0)
    assert model.limiter(1.0, 0.5) == pytest.approx(0.6090, abs=1e-4)


def test_clipped_stage_passes_more_when_its_integrator_clips():
    stage = ideal_stage(4.0, 11e3, k=0.75)
    s = model.laplace(333.3)
    stage.integrator.swing = 0.2
    small, small_int = model.clipped_stage(stage, s, 1e-3)
    large, large_int = model.clipped_stage(stage, s, 0.1)
    assert abs(small) == pytest.approx(abs(stage(s)), rel=1e-6)
    assert small_int == pytest.approx(4.0 / 0.75 * 1e-3, rel=0.01)
    assert abs(large) > 5 * abs(small)


def test_beat_spread_of_a_flat_and_a_sloped_output():
    rows = [(r, 0, 0, out, 0, 0) for r, out in ((1, 2e-3), (2, 1e-3), (3, 4e-3))]
    assert model.beat_spread_db(rows) == pytest.approx(12.041, abs=1e-3)
    rows.reverse()
    assert model.beat_spread_db(rows) == pytest.approx(12.041, abs=1e-3)


def test_noise_adds_the_pga_through_the_biquad_gain():
    corner = model.Corner(biquad={"low": ideal_stage(4.0, 10.0)}, pga={}, noise_biquad=30e-9, noise_pga=160e-9)
    assert model.noise_at_input(corner) == pytest.approx(50e-9, rel=1e-3)


def test_offset_takes_the_side_further_from_zero():
    assert model.offset_3sigma([1e-3, 2e-3, 3e-3]) == pytest.approx(5e-3)
    assert model.offset_3sigma([-3e-3, -2e-3, -1e-3]) == pytest.approx(-5e-3)


def test_offset_needs_two_samples():
    with pytest.raises(MeasureError):
        model.offset_3sigma([1e-3])


# ----------------------------------------------------------------------
# Bench input
# ----------------------------------------------------------------------

def write_block(folder, name, freq, stage, integrator):
    lines = ["frequency stage_re stage_im int_re int_im"]
    for f, out, vint in zip(freq, stage, integrator):
        lines.append(" ".join(f"{value: .8e}" for value in (f, out.real, out.imag, vint.real, vint.imag)))
    (folder / f"{name}.dat").write_text("\n".join(lines) + "\n")


def test_block_files_fit_a_stage(tmp_path):
    path = PolePair(f0=6e6, q=0.5)
    input_drive, loop_drive = measured_stage(16.0, path, 2.0, Integrator(a0=1000, tau=2e-4))
    write_block(tmp_path, "block_0", FREQ, *input_drive)
    write_block(tmp_path, "block_1", FREQ, *loop_drive)
    stage = model_bench.fit_stage(tmp_path, "block", model.fit_pole_pair)
    assert stage.k == pytest.approx(2.0, rel=1e-3)


def test_missing_block_file_fails(tmp_path):
    path = PolePair(f0=6e6, q=0.5)
    input_drive, _ = measured_stage(16.0, path, 2.0, Integrator(a0=1000, tau=2e-4))
    write_block(tmp_path, "block_0", FREQ, *input_drive)
    with pytest.raises(MeasureError, match="missing"):
        model_bench.fit_stage(tmp_path, "block", model.fit_pole_pair)


def test_garbled_block_file_fails(tmp_path):
    path = PolePair(f0=6e6, q=0.5)
    input_drive, loop_drive = measured_stage(16.0, path, 2.0, Integrator(a0=1000, tau=2e-4))
    write_block(tmp_path, "block_0", FREQ, *input_drive)
    write_block(tmp_path, "block_1", FREQ, *loop_drive)
    text = (tmp_path / "block_1.dat").read_text().splitlines()
    text[40] = text[40][:25]
    (tmp_path / "block_1.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        model_bench.fit_stage(tmp_path, "block", model.fit_pole_pair)


def write_ramp(folder, name, vin, vint):
    lines = ["time input integrator"]
    for t, a, b in zip(np.linspace(0, 2e-3, len(vin)), vin, vint):
        lines.append(f"{t: .8e} {a: .8e} {b: .8e}")
    (folder / f"{name}.dat").write_text("\n".join(lines) + "\n")


def test_linear_swing_of_a_hard_clip(tmp_path):
    vin = np.linspace(0, 0.25, 401)
    write_ramp(tmp_path, "swing", vin, -np.clip(5.33 * vin, -0.8, 0.8))
    assert model_bench.linear_swing(tmp_path, "swing") == pytest.approx(0.8, abs=0.01)


def test_linear_swing_never_clipping_fails(tmp_path):
    vin = np.linspace(0, 0.25, 401)
    write_ramp(tmp_path, "swing", vin, 5.33 * vin)
    with pytest.raises(MeasureError, match="linear"):
        model_bench.linear_swing(tmp_path, "swing")


def test_sample_header_switches_mismatch_on(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 reltol=1e-4\n")
    text = model_bench.sample_header(header, 17)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=17 reltol=1e-4" in text
    assert ".param MC_PR_SWITCH=0" in text


def test_sample_header_without_a_seed_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n")
    with pytest.raises(MeasureError, match="seeds"):
        model_bench.sample_header(header, 3)


def test_worst_difference_keeps_its_sign_in_both_orders():
    corner = model.Corner(biquad={"low": ideal_stage(1.0, 10.0)}, pga={("low", 0): ideal_stage(1.0, 10.0)})
    freq = np.logspace(np.log10(500), 6, 41)
    truth = model.response_db(corner.channel("low", 0), freq)
    for worst in (+0.3, -0.3):
        shifted = truth.copy()
        shifted[10] -= worst
        shifted[30] += worst / 2
        errors = model_bench.errors_db(corner, {("low", 0): (freq, shifted)})
        assert errors[("low", 0)][0] == pytest.approx(worst, abs=1e-9)
        assert errors[("low", 0)][1] == pytest.approx(freq[10])


def test_environment_without_a_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_DIR", ".")
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST"):
        model_bench.environment()


def test_failed_simulation_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    (tmp_path / "broken.sp").write_text("xmissing a b no_such_cell\n.control\nop\n.endc\n")
    with pytest.raises(MeasureError, match="run failed"):
        model_bench.simulate(tmp_path, "broken", header, netlist, ["broken.sp"])
