# ----------------------------------------------------------------------
# plots.py    Typical curves of the datasheet
# ----------------------------------------------------------------------
# This script generates doc/ac_typical.png, doc/ac_corners.png,
# doc/noise.png, doc/dcoc.png, doc/beat.png and doc/modes.png from the run
# folders of make plots. The pictures carry no date, so they change only
# with the data.

import argparse
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot
from matplotlib.lines import Line2D
from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter

# The package lies beside doc/, and the script is run by its path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chirlev import measure
from chirlev.measure import MeasureError
from chirlev.post import DCOC_COLUMNS, GAIN_STEPS, RANGES, ac_sweep, read_table

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
TYPICAL = "tt"

NOISE_COLUMNS = ("frequency", "inoise_spectrum")
BEAT_COLUMNS  = ("range", "range_m", "beat_hz", "input_v", "output_v", "int1_v", "int2_v")

RANGE_NAMES  = {"low": "1.85 kHz range", "high": "12.5 kHz range"}

# loop states of the modes picture, as the model run names their sweeps,
# beside both loops from the ac run
LOOP_STATES = {"model_channel_biquad_loop": "biquad loop only", "model_channel_pga_loop": "PGA loop only",
               "model_channel_lowpass": "no loop (low-pass mode)"}
LOOP_COLORS = ("tab:blue", "tab:orange", "tab:green")
RANGE_STYLES = {"low": "-", "high": "--"}
CORNER_COLORS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue",
                 "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}

# 640 by 400 pixels
SIZE_IN = (6.4, 4.0)
DPI     = 100

AC_SPAN_HZ    = (10, 20e6)
NOISE_SPAN_HZ = (100, 10e6)

DEFAULTS = {"ac": "build/plots/corners/spec/ac", "noise": "build/plots/corners/spec/noise_curve",
            "dcoc": "build/plots/typical/spec/dcoc/tt", "model": "build/plots/typical/spec/model/tt"}


# ----------------------------------------------------------------------
# Data
# ----------------------------------------------------------------------

def corner_folder(folder, corner):
    path = Path(folder) / corner
    if not path.is_dir():
        raise MeasureError(f"the run folder {path} does not exist")
    return path


def read_ac(folder):
    sweeps = {}
    for corner in CORNERS:
        path = corner_folder(folder, corner)
        for band in RANGES:
            for step in range(GAIN_STEPS):
                try:
                    sweeps[(corner, band, step)] = ac_sweep(path, f"ac_{band}_g{step}")
                except MeasureError as error:
                    raise MeasureError(f"ac at {corner}: {error}") from None
    return sweeps


def noise_spectrum(folder):
    table = read_table(folder / "noise_curve.dat", NOISE_COLUMNS)
    try:
        freq = measure.check_frequency(table["frequency"])
    except MeasureError as error:
        raise MeasureError(f"noise_curve.dat: {error}") from None
    if not np.all(table["inoise_spectrum"] > 0):
        raise MeasureError("noise_curve.dat holds a noise density at or below zero")
    return freq, table["inoise_spectrum"]


def read_noise(folder):
    spectra = {}
    for corner in CORNERS:
        try:
            spectra[corner] = noise_spectrum(corner_folder(folder, corner))
        except MeasureError as error:
            raise MeasureError(f"noise_curve at {corner}: {error}") from None
    return spectra


def read_dcoc(folder):
    table = read_table(Path(folder) / "dcoc.dat", DCOC_COLUMNS)
    try:
        time = measure.check_scale(table["time"], "time")
        step = measure.step_index(table["vin"])
    except MeasureError as error:
        raise MeasureError(f"dcoc.dat: {error}") from None
    return time, table["vod"], table["voc"], time[step], table["vin"][-1] - table["vin"][0]


def read_modes(folder):
    """The transistor channel at 0 and 36 dB on the 1.85 kHz range in each loop state, from the model run."""
    return {(prefix, step): ac_sweep(Path(folder), f"{prefix}_{RANGES[0]}_g{step}")
            for prefix in LOOP_STATES for step in (0, GAIN_STEPS - 1)}


def read_beat(folder):
    path = Path(folder) / "model_beat.csv"
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    try:
        lines = path.read_bytes().decode("ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path.name} cannot be read as text ({error})") from None

    # header
    if not lines or lines[0].split(",") != list(BEAT_COLUMNS):
        raise MeasureError(f"{path.name} does not start with the header '{','.join(BEAT_COLUMNS)}'")

    # rows of each range
    rows = {band: [] for band in RANGES}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            values = []
        if (len(fields) != len(BEAT_COLUMNS) or fields[0] not in rows or len(values) != len(BEAT_COLUMNS) - 1
                or not all(math.isfinite(value) and value > 0 for value in values)):
            raise MeasureError(f"{path.name} line {number} is not a range and six positive numbers: '{line[:60]}'")
        rows[fields[0]].append(values)

    beats = {}
    for band, band_rows in rows.items():
        if len(band_rows) < 2:
            raise MeasureError(f"{path.name} holds {len(band_rows)} rows of the {band} range, fewer than two")
        data = np.array(band_rows)
        if not np.all(np.diff(data[:, 0]) > 0):
            raise MeasureError(f"{path.name}: range_m does not rise at every row of the {band} range")
        beats[band] = data[:, 0], data[:, 3]
    return beats


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def new_figure(rows=1):
    figure, axes = pyplot.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path):
    figure.tight_layout()
    # The Software key carries matplotlib's version, so it is dropped to keep the file still.
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)


def frequency_axis(axis, span):
    axis.set_xscale("log")
    axis.set_xlim(*span)
    axis.set_xlabel("Frequency (Hz)")
    axis.grid(True, which="major", alpha=0.4)
    axis.grid(True, which="minor", alpha=0.15)


def plain_log_axis(axis):
    # Ticks at 1, 2 and 5 of each decade, written as plain numbers, label spans of less than a decade too.
    axis.set_yscale("log")
    axis.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.yaxis.set_minor_formatter(NullFormatter())


def range_key(axis, **place):
    handles = [Line2D([], [], color="gray", linestyle=RANGE_STYLES[band], label=RANGE_NAMES[band])
               for band in RANGES]
    return axis.legend(handles=handles, fontsize="small", **place)


def finish_ac(figure, axis, path, title, key):
    frequency_axis(axis, AC_SPAN_HZ)
    axis.set_ylim(-50, 45)
    axis.set_ylabel("Gain (dB)")
    axis.set_title(title)
    axis.add_artist(axis.legend(fontsize="small", loc="upper left", title=key, title_fontsize="small",
                                bbox_to_anchor=(1.01, 1.0), borderaxespad=0))
    range_key(axis, loc="lower left", bbox_to_anchor=(1.01, 0.0), borderaxespad=0)
    save(figure, path)


def draw_ac_typical(sweeps, path):
    figure, (axis,) = new_figure()
    colors = matplotlib.colormaps["viridis"](np.linspace(0, 0.9, GAIN_STEPS))
    for band in RANGES:
        for step in range(GAIN_STEPS):
            freq, gain_db = sweeps[(TYPICAL, band, step)]
            axis.plot(freq, gain_db, RANGE_STYLES[band], color=colors[step], linewidth=1.2,
                      label=f"{6 * step} dB" if band == RANGES[0] else None)

    finish_ac(figure, axis, path, "Channel response at every gain step, tt", "gain step")


def draw_ac_corners(sweeps, path):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        for band in RANGES:
            for step in (0, GAIN_STEPS - 1):
                freq, gain_db = sweeps[(corner, band, step)]
                first = band == RANGES[0] and step == 0
                axis.plot(freq, gain_db, RANGE_STYLES[band], color=CORNER_COLORS[corner], linewidth=1.0,
                          label=corner if first else None)

    # step names above the tt plateaus
    for step in (0, GAIN_STEPS - 1):
        freq, gain_db = sweeps[(TYPICAL, RANGES[0], step)]
        axis.annotate(f"{6 * step} dB step", (measure.MIDBAND_HZ, measure.midband_gain(freq, gain_db)),
                      xytext=(0, 4), textcoords="offset points", ha="center", va="bottom", fontsize="small")

    finish_ac(figure, axis, path, "0 dB and 36 dB steps at the five corners", "corner")


def draw_noise(spectra, path):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        freq, density = spectra[corner]
        axis.plot(freq, 1e9 * density, color=CORNER_COLORS[corner], linewidth=1.2, label=corner)

    frequency_axis(axis, NOISE_SPAN_HZ)
    plain_log_axis(axis)
    axis.set_ylabel("Input noise (nV/\u221aHz)")
    axis.set_title("Input-referred noise at 36 dB, 1.85 kHz range")
    axis.legend(fontsize="small", loc="upper right")
    save(figure, path)


def draw_dcoc(dcoc, path):
    time, vod, voc, step_at, step_v = dcoc
    figure, (top, bottom) = new_figure(rows=2)
    for axis, signal, band, name in ((top, vod, measure.BAND_DIFF_V, "Differential (mV)"),
                                     (bottom, voc, measure.BAND_CM_V, "Common mode\nagainst vcm (mV)")):
        axis.axhspan(-1e3 * band, 1e3 * band, color="tab:green", alpha=0.15, linewidth=0,
                     label=f"\u00b1{1e3 * band:.0f} mV")
        axis.plot(1e6 * time, 1e3 * signal, color="black", linewidth=1.0)
        axis.axvline(1e6 * step_at, color="gray", linestyle=":", linewidth=1.0)
        axis.set_ylabel(name)
        axis.grid(True, alpha=0.4)
        axis.legend(fontsize="small", loc="upper right")

    top.annotate(f"{1e3 * step_v:.0f} mV input step", (1e6 * step_at, 0.95), xycoords=("data", "axes fraction"),
                 xytext=(-4, 0), textcoords="offset points", ha="right", va="top", fontsize="small")
    bottom.set_xlim(0, 1e6 * time[-1])
    bottom.set_xlabel("Time (\u00b5s)")
    top.set_title("Output at start-up and after an input step, 36 dB, 12.5 kHz range, tt", fontsize="medium")
    save(figure, path)


def draw_beat(beats, path):
    figure, (axis,) = new_figure()
    for band in RANGES:
        range_m, output_v = beats[band]
        axis.plot(range_m, 1e3 * output_v, RANGE_STYLES[band], marker="o", markersize=4, color="black",
                  label=RANGE_NAMES[band])

    plain_log_axis(axis)
    axis.set_xlim(0, 16)
    axis.set_xlabel("Range (m)")
    axis.set_ylabel("Output peak (mV)")
    axis.set_title("Beat tone at the output, 36 dB, Python model at tt")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize="small")
    save(figure, path)


def draw_modes(data, path):
    modes, sweeps = data
    figure, (axis,) = new_figure()
    for step in (0, GAIN_STEPS - 1):
        freq, gain_db = sweeps[(TYPICAL, RANGES[0], step)]
        axis.plot(freq, gain_db, color="black", linewidth=1.2, label="both loops" if step == 0 else None)
    for (prefix, name), color in zip(LOOP_STATES.items(), LOOP_COLORS):
        for step in (0, GAIN_STEPS - 1):
            freq, gain_db = modes[(prefix, step)]
            axis.plot(freq, gain_db, color=color, linewidth=1.2, label=name if step == 0 else None)

    frequency_axis(axis, AC_SPAN_HZ)
    axis.set_ylim(-50, 45)
    axis.set_ylabel("Gain (dB)")
    axis.set_title("0 dB and 36 dB steps in each loop state, 1.85 kHz range, tt")
    axis.legend(fontsize="small", loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0)
    save(figure, path)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    # Usage errors are raised, so that they leave one line on stderr like every other failure.
    def error(self, message):
        raise MeasureError(message)


def main(argv=None):
    parser = Parser(prog="doc/plots.py", description="Draw the typical curves of the datasheet.")
    parser.add_argument("--ac", default=DEFAULTS["ac"], help="ac runs, a folder for each corner")
    parser.add_argument("--noise", default=DEFAULTS["noise"], help="noise_curve runs, a folder for each corner")
    parser.add_argument("--dcoc", default=DEFAULTS["dcoc"], help="dcoc run at tt")
    parser.add_argument("--model", default=DEFAULTS["model"], help="model run at tt")
    parser.add_argument("--out", default="doc", help="folder of the pictures")

    try:
        args = parser.parse_args(argv)
        out = Path(args.out)
        if not out.is_dir():
            raise MeasureError(f"the picture folder {out} does not exist")

        # Every file is read before the first picture is drawn, so a bad run leaves the old pictures.
        sweeps = read_ac(args.ac)
        spectra = read_noise(args.noise)
        dcoc = read_dcoc(args.dcoc)
        beats = read_beat(args.model)
        modes = read_modes(args.model)
    except MeasureError as error:
        print(f"plots: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    # pictures
    pictures = {"ac_typical.png": (draw_ac_typical, sweeps), "ac_corners.png": (draw_ac_corners, sweeps),
                "noise.png": (draw_noise, spectra), "dcoc.png": (draw_dcoc, dcoc), "beat.png": (draw_beat, beats),
                "modes.png": (draw_modes, (modes, sweeps))}
    for name, (draw, data) in pictures.items():
        draw(data, out / name)
        print(f"plots: wrote {out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
