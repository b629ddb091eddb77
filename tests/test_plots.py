# ----------------------------------------------------------------------
# test_plots.py    Datasheet curves drawn from small run folders
# ----------------------------------------------------------------------

import struct
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

CORNERS  = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
PICTURES = ("ac_typical.png", "ac_corners.png", "noise.png", "dcoc.png", "beat.png", "modes.png")
SWEEP    = np.logspace(1, np.log10(20e6), 41)


# ----------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------

def write_runs(folder, wrdata, signals):
    folders = {name: folder / name for name in ("ac", "noise", "dcoc", "model", "doc")}
    for path in folders.values():
        path.mkdir()

    # ac and noise_curve at every corner
    for n, corner in enumerate(CORNERS):
        (folders["ac"] / corner).mkdir()
        for band, corner_hz in (("low", 1850.0), ("high", 12500.0)):
            for step in range(7):
                gain_db = signals.channel_gain_db(SWEEP, 6.0 * step, corner_hz * (1 + 0.05 * n), 2e6)
                wrdata(folders["ac"] / corner / f"ac_{band}_g{step}.dat", {"frequency": SWEEP, "gain_db": gain_db})
        (folders["noise"] / corner).mkdir()
        freq = np.logspace(2, 7, 21)
        wrdata(folders["noise"] / corner / "noise_curve.dat",
               {"frequency": freq, "inoise_spectrum": 40e-9 * (1 + (2e3 / freq) ** 2)})

    # dcoc at tt
    time = np.linspace(0, 700e-6, 141)
    vin = np.where(time < 400e-6, 10e-3, 20e-3)
    vod = 0.5 * np.exp(-time / 50e-6) + 0.1 * np.exp(-(time - 400e-6) / 30e-6) * (time >= 400e-6)
    wrdata(folders["dcoc"] / "dcoc.dat", {"time": time, "vod": vod, "voc": 0.2 * vod, "vin": vin})

    # model at tt
    lines = ["range,range_m,beat_hz,input_v,output_v,int1_v,int2_v"]
    for band in ("low", "high"):
        for range_m in range(1, 16):
            lines.append(f"{band},{range_m},{333.3 * range_m:.6g},{1e-3 / range_m ** 2:.6g},"
                         f"{0.2 / (1 + range_m / 5):.6g},0.05,0.04")
    (folders["model"] / "model_beat.csv").write_text("\n".join(lines) + "\n")
    for prefix in ("model_channel_biquad_loop", "model_channel_pga_loop", "model_channel_lowpass"):
        for step in (0, 6):
            gain_db = signals.channel_gain_db(SWEEP, 6.0 * step, 1850.0, 2e6)
            wrdata(folders["model"] / f"{prefix}_low_g{step}.dat", {"frequency": SWEEP, "gain_db": gain_db})
    return folders


def draw(folders):
    command = [sys.executable, str(ROOT / "doc" / "plots.py")]
    command += [f"--{name}={path}" for name, path in folders.items() if name != "doc"] + [f"--out={folders['doc']}"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# ----------------------------------------------------------------------
# Damaged runs
# ----------------------------------------------------------------------

def remove_ac_sweep(folders):
    (folders["ac"] / "ff_cold" / "ac_high_g3.dat").unlink()


def rename_noise_corner(folders):
    (folders["noise"] / "ss_hot").rename(folders["noise"] / "ss_warm")


def remove_dcoc(folders):
    (folders["dcoc"] / "dcoc.dat").unlink()


def cut_beat_row(folders):
    path = folders["model"] / "model_beat.csv"
    lines = path.read_text().splitlines()
    lines[1] = lines[1].rsplit(",", 1)[0]
    path.write_text("\n".join(lines) + "\n")


def remove_mode_sweep(folders):
    (folders["model"] / "model_channel_pga_loop_low_g6.dat").unlink()


# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

def test_every_picture_is_drawn(tmp_path, wrdata, signals):
    folders = write_runs(tmp_path, wrdata, signals)
    run = draw(folders)
    assert run.returncode == 0, run.stderr
    for name in PICTURES:
        assert png_size(folders["doc"] / name) == (640, 400), name


@pytest.mark.parametrize("damage, words", [
    (remove_ac_sweep, "ac at ff_cold: ac_high_g3.dat is missing"),
    (rename_noise_corner, "noise_curve at ss_hot"),
    (remove_dcoc, "dcoc.dat is missing"),
    (cut_beat_row, "model_beat.csv line 2"),
    (remove_mode_sweep, "model_channel_pga_loop_low_g6.dat"),
])
def test_missing_or_garbled_file_fails(tmp_path, wrdata, signals, damage, words):
    folders = write_runs(tmp_path, wrdata, signals)
    damage(folders)
    run = draw(folders)
    assert run.returncode != 0
    assert len(run.stderr.strip().splitlines()) == 1
    assert words in run.stderr, run.stderr
    assert not any((folders["doc"] / name).exists() for name in PICTURES)
