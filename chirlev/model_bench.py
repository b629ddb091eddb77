# ----------------------------------------------------------------------
# model_bench.py    Model fitted from block runs, held to the channel
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from chirlev import measure, model
from chirlev.measure import MeasureError
from chirlev.model import GAIN_STEPS, RANGES
from chirlev.post import read_table

ROOT = Path.cwd()

BLOCK_COLUMNS   = ("frequency", "stage_re", "stage_im", "int_re", "int_im")
SWING_COLUMNS   = ("time", "input", "integrator")
CHANNEL_COLUMNS = ("frequency", "gain_db")

# The offset row takes 3 sigma of 30 samples at the typical corner, so
# the model does too. Its transistor counterpart is drawn at that corner
# only, because a sample of the channel costs about 15 s.
OFFSET_SAMPLES = 30
TYPICAL_CORNER = "tt"

# An integrator is linear while its incremental gain holds 90% of its
# small-signal value.
SWING_SHARE = 0.9

# Every deck of a run is written here from these parts, after the kit's
# header and the netlist of the cells.
DECKS = {
    "biquad":         ["benches/sources.sp", "benches/controls.sp", "benches/model_biquad.sp"],
    "pga":            ["benches/sources.sp", "benches/controls.sp", "benches/model_pga.sp"],
    "channel":        ["benches/sources.sp", "benches/controls.sp", "benches/stages.sp", "benches/model_channel.sp"],
    "offset_int2":    ["benches/sources.sp", "benches/controls.sp", "benches/pga_stage.sp", "benches/model_offset.sp"],
    "offset_channel": ["benches/sources.sp", "benches/controls.sp", "benches/stages.sp", "benches/model_offset.sp"],
}

# ngspice goes on after these, so the log is read for them.
FAILURES = re.compile(r"^(Error|Fatal|.*simulation\(s\) aborted|.*no such vector|.*singular matrix)", re.I | re.M)
PRINTED = re.compile(r"^(\w+) = ([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", re.M)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{' and '.join(missing)} not set, so the model has no cells to simulate")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    return header, netlist, folder


def sample_header(header, seed):
    """The kit header with mismatch on and its own seed, as signoff draws a sample."""
    text = header.read_text()
    text, switches = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeds = re.subn(r"(?im)^(\.option.*\bseed\s*=\s*)\d+", lambda m: f"{m[1]}{seed}", text)
    if switches != 1 or seeds != 1:
        raise MeasureError(f"{header.name} has {switches} mismatch switches and {seeds} seeds, not one of each")
    return text


def simulate(folder, name, header, netlist, parts):
    deck = folder / f"{name}.sp"
    lines = [f"* {name} for the Chirlev model", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / part}" for part in parts]
    deck.write_text("\n".join(lines + [".end", ""]))

    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    failure = FAILURES.search(text)
    if status != 0 or failure:
        reason = failure[0].strip() if failure else f"exit status {status}"
        raise MeasureError(f"{name} run failed: {reason[:120]}")
    return {key: float(value) for key, value in PRINTED.findall(text)}


def printed(values, key, run):
    if key not in values:
        raise MeasureError(f"{run} run printed no {key}")
    return values[key]


# ----------------------------------------------------------------------
# Block data
# ----------------------------------------------------------------------

def drive(folder, name):
    table = read_table(folder / f"{name}.dat", BLOCK_COLUMNS)
    freq = measure.check_frequency(table["frequency"])
    return freq, (table["stage_re"] + 1j * table["stage_im"], table["int_re"] + 1j * table["int_im"])


def fit_stage(folder, prefix, path_fit):
    freq, input_drive = drive(folder, f"{prefix}_0")
    loop_freq, loop_drive = drive(folder, f"{prefix}_1")
    if len(freq) != len(loop_freq) or not np.allclose(freq, loop_freq):
        raise MeasureError(f"{prefix}_0.dat and {prefix}_1.dat are not swept at the same frequencies")
    try:
        return model.fit_stage(freq, input_drive, loop_drive, path_fit)
    except MeasureError as error:
        raise MeasureError(f"{prefix}: {error}") from None


def linear_swing(folder, name):
    """Integrator output at which its gain from the ramped input falls to 90%.

    The gain between a fifth and two fifths of the ramp, where the loop
    has settled onto the ramp, is the reference.
    """
    table = read_table(folder / f"{name}.dat", SWING_COLUMNS)
    vin = measure.check_scale(table["input"], "input ramp")
    vint = np.abs(table["integrator"])
    slope = np.abs(np.gradient(vint, vin))
    early = (vin >= 0.2 * vin[-1]) & (vin <= 0.4 * vin[-1])
    if early.sum() < 10:
        raise MeasureError(f"{name}.dat holds {early.sum()} samples on the early ramp, fewer than 10")
    reference = np.median(slope[early])

    later = np.flatnonzero((vin > 0.4 * vin[-1]) & (slope < SWING_SHARE * reference))
    if len(later) == 0:
        raise MeasureError(f"{name}.dat: the integrator stays linear over the whole ramp, so its swing is not found")
    return float(vint[later[0] - 1])


def channel_sweeps(folder, prefix="model_channel", steps=range(GAIN_STEPS)):
    sweeps = {}
    for band in RANGES:
        for step in steps:
            table = read_table(folder / f"{prefix}_{band}_g{step}.dat", CHANNEL_COLUMNS)
            sweeps[(band, step)] = (measure.check_frequency(table["frequency"]), table["gain_db"])
    return sweeps


def mode_sweeps(folder):
    return {mode: channel_sweeps(folder, f"model_channel_{mode.label}", model.MODE_STEPS) for mode in model.MODES}


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def errors_db(corner, sweeps, mode=model.NORMAL):
    errors = {}
    low, high = model.COMPARE_HZ
    for (band, step), (freq, gain_db) in sweeps.items():
        if freq[0] > low * 1.001 or freq[-1] < high * 0.999:
            raise MeasureError(f"the channel sweep {band} g{step} does not cover {low:g} Hz to {high:g} Hz")
        band_freq = (freq >= low * 0.999) & (freq <= high * 1.001)
        response = model.response_db(corner.channel(band, step, mode), freq[band_freq])
        difference = response - gain_db[band_freq]
        worst = np.argmax(np.abs(difference))
        errors[(band, step)] = (float(difference[worst]), float(freq[band_freq][worst]))
    return errors


def midband_and_corner(freq, gain_db):
    return measure.midband_gain(freq, gain_db), measure.corner_frequency(freq, gain_db)


def model_sweep(corner, band, step, mode=model.NORMAL):
    freq = np.logspace(np.log10(100), np.log10(1e6), 401)
    return freq, model.response_db(corner.channel(band, step, mode), freq)


def spread_pct(corners):
    corners = np.asarray(corners)
    return float(100 * (corners.max() - corners.min()) / corners.mean())


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def run(output):
    header, netlist, folder = environment()
    folder.mkdir(parents=True, exist_ok=True)

    # block runs
    values = simulate(folder, "biquad", header, netlist, DECKS["biquad"])
    noise_biquad = printed(values, "inoise_spectrum", "biquad")
    values = simulate(folder, "pga", header, netlist, DECKS["pga"])
    noise_pga = printed(values, "inoise_spectrum", "pga")

    # fits, with fast low and high
    fits = {}
    for prefix in ("", "_fast"):
        fits[f"biquad{prefix}"] = {band: fit_stage(folder, f"model_biquad{prefix}_{band}", model.fit_lowpass)
                                   for band in RANGES}
        fits[f"pga{prefix}"] = {(band, step): fit_stage(folder, f"model_pga{prefix}_{band}_g{step}",
                                                        model.fit_pole_pair)
                                for band in RANGES for step in range(GAIN_STEPS)}
    swing1 = linear_swing(folder, "model_biquad_swing")
    swing2 = linear_swing(folder, "model_pga_swing")
    for stage in [*fits["biquad"].values(), *fits["biquad_fast"].values()]:
        stage.integrator.swing = swing1
    for stage in [*fits["pga"].values(), *fits["pga_fast"].values()]:
        stage.integrator.swing = swing2

    # offset samples
    offsets = {"int2": [], "channel": []}
    kinds = list(offsets) if os.environ.get("SIGNOFF_CORNER") == TYPICAL_CORNER else ["int2"]
    for seed in range(1, OFFSET_SAMPLES + 1):
        sample = folder / f"header_sample_{seed}.spice"
        sample.write_text(sample_header(header, seed))
        for kind in kinds:
            values = simulate(folder, f"offset_{kind}_{seed}", sample, netlist, DECKS[f"offset_{kind}"])
            offsets[kind].append(printed(values, "offset_v", f"offset_{kind}_{seed}"))

    corner = model.Corner(biquad=fits["biquad"], pga=fits["pga"], noise_biquad=noise_biquad, noise_pga=noise_pga,
                          offset_int2=offsets["int2"], biquad_fast=fits["biquad_fast"], pga_fast=fits["pga_fast"])

    # transistor channel
    values = simulate(folder, "channel", header, netlist, DECKS["channel"])
    noise_channel = printed(values, "inoise_spectrum", "channel")
    sweeps = channel_sweeps(folder)

    report(output, corner, sweeps, noise_channel, offsets["channel"], folder, mode_sweeps(folder))


def write_beat(folder, tables):
    lines = ["range,range_m,beat_hz,input_v,output_v,int1_v,int2_v"]
    for band, rows in tables.items():
        lines += [",".join([band] + [f"{value:.6g}" for value in row]) for row in rows]
    (folder / "model_beat.csv").write_text("\n".join(lines) + "\n")


def report_modes(output, corner, modes):
    for mode, sweeps in modes.items():
        errors = errors_db(corner, sweeps, mode)
        for (band, step), (error, at) in errors.items():
            line = f"mode {mode.name}, {band} g{step}: largest difference {error:+.3f} dB at {at:.4g} Hz"
            if mode.fast:
                line += (f", corner model {measure.corner_frequency(*model_sweep(corner, band, step, mode)):.0f} Hz, "
                         f"transistors {measure.corner_frequency(*sweeps[(band, step)]):.0f} Hz")
            output(line)


def report(output, corner, sweeps, noise_channel, offsets_channel, folder=None, modes=None):
    # parameters
    for band in RANGES:
        stage = corner.biquad[band]
        output(f"biquad {band}: G1 {stage.gain:.4f}, f0 {stage.path.f0 / 1e6:.3f} MHz, Q {stage.path.q:.3f}, "
               f"pole {stage.path.fp / 1e6:.2f} MHz, k1 {stage.k:.4f}, A0 {stage.integrator.a0:.4g}, "
               f"Rx Cx {stage.integrator.tau * 1e6:.2f} us, lag {stage.integrator.lag * 1e9:.0f} ns")
    for band in RANGES:
        for step in range(GAIN_STEPS):
            stage = corner.pga[(band, step)]
            output(f"pga {band} g{step}: G2 {stage.gain:.4f}, f0 {stage.path.f0 / 1e6:.2f} MHz, Q {stage.path.q:.3f}, "
                   f"k2 {stage.k:.4f}, A0 {stage.integrator.a0:.4g}, Rx Cx {stage.integrator.tau * 1e6:.2f} us, "
                   f"lag {stage.integrator.lag * 1e9:.0f} ns")
    swing1 = corner.biquad[RANGES[0]].integrator.swing
    swing2 = corner.pga[(RANGES[0], 0)].integrator.swing
    output(f"linear swing: int1 {swing1 * 1e3:.0f} mV, int2 {swing2 * 1e3:.0f} mV differential peak")

    # agreement
    errors = errors_db(corner, sweeps)
    for (band, step), (error, at) in errors.items():
        output(f"agreement {band} g{step}: largest difference {error:+.3f} dB at {at:.4g} Hz")

    # gain steps and corners
    for band in RANGES:
        model_points = [midband_and_corner(*model_sweep(corner, band, step)) for step in range(GAIN_STEPS)]
        channel_points = [midband_and_corner(*sweeps[(band, step)]) for step in range(GAIN_STEPS)]
        for step in range(1, GAIN_STEPS):
            model_step = model_points[step][0] - model_points[step - 1][0]
            channel_step = channel_points[step][0] - channel_points[step - 1][0]
            output(f"gain error {band} g{step - 1} to g{step}: model {model_step - 6:+.3f} dB, "
                   f"transistors {channel_step - 6:+.3f} dB")
        output(f"corner spread {band}: model {spread_pct([p[1] for p in model_points]):.2f} %, "
               f"transistors {spread_pct([p[1] for p in channel_points]):.2f} %, "
               f"model corners {' '.join(f'{p[1]:.0f}' for p in model_points)} Hz, "
               f"transistor corners {' '.join(f'{p[1]:.0f}' for p in channel_points)} Hz")

    # noise and offset
    output(f"noise at 10 kHz: model {model.noise_at_input(corner) * 1e9:.2f} nV/rtHz "
           f"(biquad {corner.noise_biquad * 1e9:.2f}, PGA {corner.noise_pga * 1e9:.2f}), "
           f"transistors {noise_channel * 1e9:.2f} nV/rtHz")
    offset = f"output offset at 3 sigma of {len(corner.offset_int2)} samples: model " \
             f"{model.offset_3sigma(corner.offset_int2) * 1e3:+.3f} mV"
    if offsets_channel:
        offset += f", transistors {model.offset_3sigma(offsets_channel) * 1e3:+.3f} mV"
    else:
        offset += ", transistors drawn at the typical corner only"
    output(offset)

    # beat tone
    spreads, tables = {}, {}
    for band in RANGES:
        rows = tables[band] = model.beat_table(corner, band, GAIN_STEPS - 1)
        spreads[band] = model.beat_spread_db(rows)
        output(f"beat tone at 36 dB on the {band} range (range m, beat Hz, input mV, output mV, int1 mV, int2 mV):")
        for row in rows:
            output("  " + "  ".join(f"{value:9.3f}" for value in (row[0], row[1], row[2] * 1e3, row[3] * 1e3,
                                                                   row[4] * 1e3, row[5] * 1e3)))
        output(f"beat spread {band}: {spreads[band]:.2f} dB")
    if folder is not None:
        write_beat(folder, tables)

    # modes
    if modes is not None:
        report_modes(output, corner, modes)

    output(("err_db", max(abs(error) for error, _ in errors.values())))
    output(("beat_spread_db", spreads["high"]))


def main():
    def output(line):
        if isinstance(line, tuple):
            line = f"{line[0]} = {line[1]:.6g}"
        print(line, flush=True)

    try:
        run(output)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
