# ----------------------------------------------------------------------
# post.py    Figures of the benches that write wrdata files
# ----------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from chirlev import measure
from chirlev.measure import MeasureError, print_figures

GAIN_STEPS = 7
RANGES     = ("low", "high")

# The modes bench runs each loop alone at the two ends of the gain range.
LOOPS          = (1, 2)
ONE_LOOP_STEPS = (0, GAIN_STEPS - 1)

AC_COLUMNS   = ("frequency", "gain_db")
STAB_COLUMNS = ("frequency", "v1_re", "v1_im", "i2_re", "i2_im")
DCOC_COLUMNS = ("time", "vod", "voc", "vin")
RAILS_COLUMNS = ("time", "vod", "voc")
RAMP_COLUMNS  = ("time", "supply", "vod", "voc")
BEAT_COLUMNS = ("time", "int1", "int2")
GAIN_CHANGE_COLUMNS = ("time", "vod", "supply", *(f"g{step}" for step in range(GAIN_STEPS)), "rng")
HOLD_COLUMNS        = GAIN_CHANGE_COLUMNS + ("fast",)
MODE_COLUMNS        = ("time", "vod", "supply", "dcoc1", "dcoc2", "fast", "pd")
FULLSCALE_COLUMNS = ("time", "vin", "vod")

# The gain_change bench steps through these select lines, one a window,
# and the gain_change_mismatch bench through its worst changes.
GAIN_SEQUENCE     = (0, 1, 2, 3, 4, 5, 6, 5, 4, 3, 2, 1, 0)
MISMATCH_SEQUENCE = (0, 6, 5, 6, 0, 1)

# The fullscale bench runs this many amplitudes of its 200 kHz tone a step.
FULLSCALE_RUNS = 4
TONE_HZ        = 200e3

# The beat bench runs three periods of the beat and measures the last.
BEAT_SHARE = 1 / 3

NUMBER = re.compile(r"[-+]?\d\.(\d+)[eE][-+]\d{2,3}")


# ----------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------

def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    try:
        text = path.read_bytes().decode("ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path.name} cannot be read as text ({error})") from None

    # header
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name} is empty")
    header = lines[0][1]
    if header != list(columns):
        raise MeasureError(f"{path.name} has the columns '{' '.join(header)[:80]}', not '{' '.join(columns)}'")

    # Every field must have the digit count of the first one, because a line cut short can still parse as numbers.
    rows, digits = [], None
    for number, fields in lines[1:]:
        shapes = [NUMBER.fullmatch(field) for field in fields]
        digits = digits or (shapes[0] and len(shapes[0][1]))
        if (len(fields) != len(columns) or not all(shape and len(shape[1]) == digits for shape in shapes)
                or not all(math.isfinite(float(field)) for field in fields)):
            raise MeasureError(f"{path.name} line {number} is not {len(columns)} numbers as wrdata writes them: "
                               f"'{' '.join(fields)[:60]}'")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path.name} holds {len(rows)} rows of numbers, fewer than two")

    data = np.array(rows)
    return {name: data[:, k] for k, name in enumerate(columns)}


# ----------------------------------------------------------------------
# Simulator log
# ----------------------------------------------------------------------

# ngspice falls back to a transient operating point when gmin and source
# stepping both fail, says only this, and carries on.
TRANSIENT_OP = "Transient op started"


def check_operating_points(folder):
    path = folder / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if TRANSIENT_OP.lower() in line.lower():
            raise MeasureError(f"{path.name} line {number}: an operating point fell back to a transient one")
    return f"{path.name}: every operating point solved without a transient one"


# ----------------------------------------------------------------------
# Bench ac
# ----------------------------------------------------------------------

def ac_sweep(folder, name):
    table = read_table(folder / f"{name}.dat", AC_COLUMNS)
    try:
        return measure.check_frequency(table["frequency"]), table["gain_db"]
    except MeasureError as error:
        raise MeasureError(f"{name}.dat: {error}") from None


def range_sweeps(folder, prefix, slope=True):
    """Mid-band gain, corner and, if asked, slope of each sweep PREFIX_RANGE_gN, with a line on each."""
    output, midband, corners, slopes = [], {}, {}, {}
    for band in RANGES:
        for step in range(GAIN_STEPS):
            name = f"{prefix}_{band}_g{step}"
            freq, gain_db = ac_sweep(folder, name)
            try:
                midband[name] = measure.midband_gain(freq, gain_db)
                corners[name] = measure.corner_frequency(freq, gain_db)
                if slope:
                    slopes[name] = measure.slope_per_decade(freq, gain_db, corners[name])
            except MeasureError as error:
                raise MeasureError(f"{name}.dat: {error}") from None
            line = f"{name}: mid-band {midband[name]:.3f} dB, corner {corners[name]:.1f} Hz"
            if slope:
                line += f", slope {slopes[name]:.2f} dB/decade"
            output.append(line)
    return output, midband, corners, slopes


def by_range(table, prefix, band):
    return [table[f"{prefix}_{band}_g{step}"] for step in range(GAIN_STEPS)]


def ac_figures(folder):
    output, midband, corners, slopes = range_sweeps(folder, "ac")

    # low-pass point at 36 dB
    name = f"ac_low_g{GAIN_STEPS - 1}"
    freq, gain_db = ac_sweep(folder, name)
    try:
        lowpass = measure.lowpass_frequency(freq, gain_db)
    except MeasureError as error:
        raise MeasureError(f"{name}.dat: {error}") from None
    output.append(f"{name}: -3 dB point {lowpass:.4g} Hz")

    # every select line low, which must keep the 36 dB gain
    name = "ac_low_none"
    freq, gain_db = ac_sweep(folder, name)
    try:
        all_low = measure.midband_gain(freq, gain_db) - midband[f"ac_low_g{GAIN_STEPS - 1}"]
    except MeasureError as error:
        raise MeasureError(f"{name}.dat: {error}") from None
    output.append(f"{name}: mid-band {all_low:+.3f} dB from the 36 dB step")

    # figures in their printed order
    output += gain_steps(midband, "ac")
    for band in RANGES:
        output += [(f"fc_{band}_hz", corner) for corner in by_range(corners, "ac", band)]
    output += corner_tracking(corners, "ac")
    for band in RANGES:
        output += [("slope_db_dec", slope) for slope in by_range(slopes, "ac", band)]
    output.append(("f3db_hz", lowpass))
    output.append(("all_low_db", all_low))
    return output


# Each 6 dB step between neighbouring gains of the sweeps PREFIX_RANGE_gN,
# low range first
def gain_steps(midband, prefix):
    output = []
    for band in RANGES:
        gains = [midband[f"{prefix}_{band}_g{step}"] for step in range(GAIN_STEPS)]
        output += [("step_db", change) for change in np.diff(gains)]
    return output


# Each step's corner against the mean of the seven on its range, low
# range first
def corner_tracking(corners, prefix):
    return [("corner_dev_pct", deviation) for band in RANGES
            for deviation in measure.corner_deviation_pct(by_range(corners, prefix, band))]


# ----------------------------------------------------------------------
# Bench matching
# ----------------------------------------------------------------------

# The gain steps and corner tracking of the ac bench, from the short
# sweeps of one mismatch sample
def matching_figures(folder):
    output, midband, corners, _ = range_sweeps(folder, "matching", slope=False)
    return output + gain_steps(midband, "matching") + corner_tracking(corners, "matching")


# ----------------------------------------------------------------------
# Bench modes
# ----------------------------------------------------------------------

# With fast high the 12.5 kHz range corner lies near 110 kHz, where
# 200 kHz is no longer mid-band, so each fast sweep takes its mid-band
# gain from the sweep with fast low at the same step and range.
def fast_ratios(folder):
    output, ratios = [], []
    for band in RANGES:
        for step in range(GAIN_STEPS):
            name = f"modes_normal_{band}_g{step}"
            freq, gain_db = ac_sweep(folder, name)
            try:
                midband = measure.midband_gain(freq, gain_db)
                corner = measure.corner_frequency(freq, gain_db)
            except MeasureError as error:
                raise MeasureError(f"{name}.dat: {error}") from None

            name = f"modes_fast_{band}_g{step}"
            freq, gain_db = ac_sweep(folder, name)
            try:
                fast_corner = measure.corner_against(freq, gain_db, midband)
            except MeasureError as error:
                raise MeasureError(f"{name}.dat: {error}") from None
            ratios.append(fast_corner / corner)
            output.append(f"{name}: corner {fast_corner:.1f} Hz against {corner:.1f} Hz with fast low, "
                          f"{ratios[-1]:.3f} times")
    return output, ratios


# With one loop the channel is a first-order high-pass, whose -3 dB
# point is the corner.
def one_loop_slopes(folder):
    output, slopes = [], []
    for loop in LOOPS:
        for band in RANGES:
            for step in ONE_LOOP_STEPS:
                name = f"modes_loop{loop}_{band}_g{step}"
                freq, gain_db = ac_sweep(folder, name)
                try:
                    corner = measure.corner_frequency(freq, gain_db, measure.ONE_LOOP_DB)
                    slopes.append(measure.slope_per_decade(freq, gain_db, corner))
                except MeasureError as error:
                    raise MeasureError(f"{name}.dat: {error}") from None
                output.append(f"{name}: -3 dB point {corner:.1f} Hz, slope {slopes[-1]:.2f} dB/decade")
    return output, slopes


def lowpass_flatness(folder):
    output, flatness = [], []
    for step in range(GAIN_STEPS):
        name = f"modes_lowpass_g{step}"
        freq, gain_db = ac_sweep(folder, name)
        try:
            midband = measure.midband_gain(freq, gain_db)
            flatness.append(measure.flatness(freq, gain_db))
        except MeasureError as error:
            raise MeasureError(f"{name}.dat: {error}") from None
        output.append(f"{name}: gain {midband:.3f} dB at 200 kHz, {flatness[-1]:+.3f} dB at 10 Hz from it")
    return output, flatness


# Figures in the order fast ratios, one-loop slopes, low-pass flatness
def modes_figures(folder):
    checked = check_operating_points(folder)
    fast_lines, ratios = fast_ratios(folder)
    loop_lines, slopes = one_loop_slopes(folder)
    lowpass_lines, flatness = lowpass_flatness(folder)
    output = [checked] + fast_lines + loop_lines + lowpass_lines
    output += [("fast_ratio", ratio) for ratio in ratios]
    output += [("one_loop_slope_db_dec", slope) for slope in slopes]
    output += [("lowpass_flat_db", flat) for flat in flatness]
    return output


# ----------------------------------------------------------------------
# Bench lowpass_offset
# ----------------------------------------------------------------------

# The deck prints the offsets; a sample whose operating point fell back
# to a transient one would print an unsettled output as its offset.
def lowpass_offset_figures(folder):
    return [check_operating_points(folder)]


# ----------------------------------------------------------------------
# Bench steps
# ----------------------------------------------------------------------

def steps_figures(folder):
    output, midband = [], {}
    for band in RANGES:
        for step in range(GAIN_STEPS):
            name = f"steps_{band}_g{step}"
            freq, gain_db = ac_sweep(folder, name)
            try:
                midband[name] = measure.midband_gain(freq, gain_db)
            except MeasureError as error:
                raise MeasureError(f"{name}.dat: {error}") from None
            output.append(f"{name}: gain {midband[name]:.3f} dB at 200 kHz")
    return output + gain_steps(midband, "steps")


# ----------------------------------------------------------------------
# Bench stage
# ----------------------------------------------------------------------

def stage_figures(folder):
    freq, gain_db = ac_sweep(folder, "stage")
    try:
        midband = measure.midband_gain(freq, gain_db)
        lowpass = measure.lowpass_frequency(freq, gain_db)
    except MeasureError as error:
        raise MeasureError(f"stage.dat: {error}") from None
    return [f"stage: gain {midband:.3f} dB at 200 kHz, -3 dB point {lowpass:.4g} Hz", ("f3db_hz", lowpass)]


# ----------------------------------------------------------------------
# Bench stab
# ----------------------------------------------------------------------

def stab_figures(folder):
    paths = sorted(folder.glob("stab_*.dat"), key=lambda path: path.name)
    if not paths:
        raise MeasureError(f"no stab_*.dat file in {folder}")

    output = []
    for path in paths:
        table = read_table(path, STAB_COLUMNS)
        try:
            freq = measure.check_frequency(table["frequency"])
            loop = measure.loop_gain(table["v1_re"] + 1j * table["v1_im"], table["i2_re"] + 1j * table["i2_im"])
            unity, margin = measure.phase_margin(freq, loop)
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
        output.append(f"{path.stem.removeprefix('stab_')}: unity gain at {unity:.4g} Hz, phase margin {margin:.2f} deg")
        output.append(("pm_deg", margin))
    return output


# ----------------------------------------------------------------------
# Bench dcoc
# ----------------------------------------------------------------------

def dcoc_figures(folder):
    table = read_table(folder / "dcoc.dat", DCOC_COLUMNS)
    try:
        time = measure.check_scale(table["time"], "time")
        start = measure.startup_time(time, table["vod"], table["voc"], table["vin"])
        recovery = measure.recovery_time(time, table["vod"], table["vin"])
    except MeasureError as error:
        raise MeasureError(f"dcoc.dat: {error}") from None
    return [("t_start_us", 1e6 * start), ("t_rec_us", 1e6 * recovery)]


# ----------------------------------------------------------------------
# Bench rails
# ----------------------------------------------------------------------

def rails_figures(folder):
    output = []
    for level in ("high", "low"):
        name = f"rails_{level}"
        table = read_table(folder / f"{name}.dat", RAILS_COLUMNS)
        try:
            time = measure.check_scale(table["time"], "time")
            start = measure.settling_time(time, (table["vod"], table["voc"]),
                                          (measure.BAND_DIFF_V, measure.BAND_CM_V), 0, len(time) - 1)
        except MeasureError as error:
            raise MeasureError(f"{name}.dat: {error}") from None
        output.append(f"{name}: settled at {1e6 * start:.1f} us")
        output.append(("t_start_us", 1e6 * start))
    return output


# ----------------------------------------------------------------------
# Bench ramp
# ----------------------------------------------------------------------

def ramp_figures(folder):
    table = read_table(folder / "ramp.dat", RAMP_COLUMNS)
    try:
        time = measure.check_scale(table["time"], "time")
        amplitude, at = measure.ringing_amplitude(time, table["voc"])
    except MeasureError as error:
        raise MeasureError(f"ramp.dat: {error}") from None
    supply = float(np.interp(at, time, table["supply"]))
    return [f"ramp: largest common-mode ringing {1e3 * amplitude:.2f} mV at {1e6 * at:.1f} us, supply {supply:.3f} V",
            ("ring_mv", 1e3 * amplitude), ("ring_supply_v", supply)]


# ----------------------------------------------------------------------
# Bench beat
# ----------------------------------------------------------------------

def beat_figures(folder):
    output = []
    for band in RANGES:
        name = f"beat_{band}"
        table = read_table(folder / f"{name}.dat", BEAT_COLUMNS)
        try:
            time = measure.check_scale(table["time"], "time")
            peaks = [measure.last_period_peak(time, table[signal], BEAT_SHARE) for signal in ("int1", "int2")]
        except MeasureError as error:
            raise MeasureError(f"{name}.dat: {error}") from None
        output.append(f"{name}: int1 peak {1e3 * peaks[0]:.1f} mV, int2 peak {1e3 * peaks[1]:.1f} mV")
        output += [("int_peak_mv", 1e3 * peak) for peak in peaks]
    return output


# ----------------------------------------------------------------------
# Bench gain_change
# ----------------------------------------------------------------------

def select_lines(state):
    return [step for step in range(GAIN_STEPS) if state >> step & 1]


def check_sequence(time, states, starts, ends, sequence):
    range_bit = 1 << GAIN_STEPS

    # the PGA loop stays closed
    open_loop = np.flatnonzero((states & (range_bit - 1)) == 0)
    if len(open_loop):
        raise MeasureError(f"every select line is low at {1e6 * time[open_loop[0]]:.4g} us")

    # one line before the first change and at the end of each window,
    # stepping as the bench's codes do
    lines = []
    for end in [starts[0] - 1] + ends:
        high = select_lines(states[end])
        if len(high) != 1:
            raise MeasureError(f"the select lines {high} are high at {1e6 * time[end]:.4g} us, the end of a window")
        if not lines or lines[-1] != high[0]:
            lines.append(high[0])
    if tuple(lines) != sequence:
        raise MeasureError(f"the select lines step through {lines}, not {list(sequence)}")

    # a range change inside a gain change
    for start, end in zip(starts, ends):
        moved = np.bitwise_or.reduce(states[start:end + 1] ^ states[start - 1])
        if moved & range_bit and moved & (range_bit - 1):
            return
    raise MeasureError("rng never changes within a change of the select lines")


# The gain-change benches clock chirlev_ctrl at 1 MHz.
CLOCK_S = 1e-6


def check_holds(time, supply, fast, starts, ends, hold):
    """fast stays low with no hold, and with one rises in each change for hold clocks within its window."""
    high = measure.line_states(supply, [fast]) == 1
    if not hold:
        if np.any(high):
            raise MeasureError(f"fast is high at {1e6 * time[np.argmax(high)]:.4g} us, though no hold was asked")
        return []
    # The next change's hold rises at the edge that ends a window, so a
    # hold is judged by its first fall inside the window.
    lengths = []
    for start, end in zip(starts, ends):
        window = high[start:end + 1]
        raised = np.flatnonzero(window)
        if not len(raised):
            raise MeasureError(f"fast never rises in the change at {1e6 * time[start]:.4g} us")
        fallen = np.flatnonzero(~window[raised[0]:])
        if not len(fallen):
            raise MeasureError(f"fast never falls in the window of the change at {1e6 * time[start]:.4g} us")
        length = time[start + raised[0] + fallen[0]] - time[start + raised[0]]
        if abs(length - hold * CLOCK_S) > CLOCK_S / 2:
            raise MeasureError(f"fast is high for {1e6 * length:.1f} us in the change at {1e6 * time[start]:.4g} us, "
                               f"not {hold} clocks of {1e6 * CLOCK_S:g} us")
        lengths.append(length)
    return lengths


def change_figures(folder, name, sequence, hold=None):
    """Each change's largest departure from its window's last value, and the time it takes to settle.

    A file with the fast line, written by the bench of the worst changes,
    is checked for a fast hold of hold clocks in each change, or none."""
    columns = GAIN_CHANGE_COLUMNS if hold is None else HOLD_COLUMNS
    table = read_table(folder / f"{name}.dat", columns)
    lines = [table[f"g{step}"] for step in range(GAIN_STEPS)] + [table["rng"]]
    output, departures, settles = [], [], []
    try:
        time = measure.check_scale(table["time"], "time")
        states = measure.line_states(table["supply"], lines)
        starts = measure.mode_changes(time, states)
        ends = [start - 1 for start in starts[1:]] + [len(time) - 1]
        check_sequence(time, states, starts, ends, sequence)
        holds = [] if hold is None else check_holds(time, table["supply"], table["fast"], starts, ends, hold)
        for k, (start, end) in enumerate(zip(starts, ends)):
            settled, largest = measure.change_settling(time, table["vod"], start, end, measure.BAND_DIFF_V)
            departures.append(largest)
            settles.append(settled)
            line = (f"change at {1e6 * time[start]:.2f} us, lines {select_lines(states[start - 1])} to "
                    f"{select_lines(states[end])}, rng {states[end] >> GAIN_STEPS}: "
                    f"largest departure {1e3 * largest:.2f} mV, settled at {1e6 * settled:.2f} us")
            if holds:
                line += f", fast high for {1e6 * holds[k]:.1f} us"
            output.append(line)
    except MeasureError as error:
        raise MeasureError(f"{name}.dat: {error}") from None
    return output, departures, settles


def gain_change_figures(folder):
    output, departures, settles = change_figures(folder, "gain_change", GAIN_SEQUENCE)
    output += [("departure_mv", 1e3 * largest) for largest in departures]
    output.append(("t_settle_us", 1e6 * max(settles)))
    return output


# The jump of a change is its largest departure, and every change's
# settling time is judged.
def gain_change_mismatch_figures(folder, hold=0):
    output, jumps, settles = change_figures(folder, "gain_change_mismatch", MISMATCH_SEQUENCE, hold)
    output += [("jump_mv", 1e3 * jump) for jump in jumps]
    output += [("t_settle_us", 1e6 * settled) for settled in settles]
    return output


# The same changes with a fast hold of HOLD_CLOCKS clocks at each
HOLD_CLOCKS = 32


def gain_change_hold_figures(folder):
    return gain_change_mismatch_figures(folder, HOLD_CLOCKS)


# ----------------------------------------------------------------------
# Bench mode_change
# ----------------------------------------------------------------------

# The judged edge of each change, as (line, its level after the edge), and
# the lines that must move in the same clock
MODE_EDGES = {
    1: ("both loops enabled", ("dcoc1", 1), ("dcoc2", 1, "fast", 1)),
    2: ("fast released",      ("fast", 0),  ()),
    3: ("power-down released", ("pd", 0),   ("fast", 1)),
}


def last_edge(time, high, level, name):
    """Sample at which a line last reaches level from the other one."""
    moves = np.flatnonzero(high[1:] != high[:-1]) + 1
    moves = moves[high[moves] == bool(level)]
    if not len(moves):
        raise MeasureError(f"{name} never {'rises' if level else 'falls'}")
    return int(moves[-1])


def mode_change_figures(folder):
    # signoff writes a parameter as the row gives it or as a float (3.0)
    text = os.environ.get("SIGNOFF_CHANGE", "")
    if not re.fullmatch(r"[123](\.0*)?", text.strip()):
        raise MeasureError(f"SIGNOFF_CHANGE is '{text}', not the change 1, 2 or 3 that the deck made")
    change = int(float(text))
    name, (line, level), together = MODE_EDGES[change]

    table = read_table(folder / "mode_change.dat", MODE_COLUMNS)
    try:
        time = measure.check_scale(table["time"], "time")
        high = {key: measure.line_states(table["supply"], [table[key]]) == 1 for key in MODE_COLUMNS[3:]}
        edge = last_edge(time, high[line], level, line)
        for other, other_level in zip(together[::2], together[1::2]):
            moved = last_edge(time, high[other], other_level, other)
            if abs(time[moved] - time[edge]) > measure.CHANGE_GAP_S:
                raise MeasureError(f"{other} moves at {1e6 * time[moved]:.4g} us, not with {line} at "
                                   f"{1e6 * time[edge]:.4g} us")
        if any(high[key][-1] != expected for key, expected in (("dcoc1", 1), ("dcoc2", 1), ("fast", 0), ("pd", 0))):
            raise MeasureError("the lines do not end with both loops closed, fast low and pd low")
        settled, largest = measure.change_settling(time, table["vod"], edge, len(time) - 1, measure.BAND_DIFF_V)
    except MeasureError as error:
        raise MeasureError(f"mode_change.dat: {error}") from None
    return [f"{name} at {1e6 * time[edge]:.2f} us: largest departure {1e3 * largest:.1f} mV, "
            f"settled at {1e6 * settled:.2f} us", ("t_settle_us", 1e6 * settled)]


# ----------------------------------------------------------------------
# Bench fullscale
# ----------------------------------------------------------------------

def fullscale_figures(folder):
    output = []
    for step in range(GAIN_STEPS):
        amplitudes, distortions = [], []
        for index in range(FULLSCALE_RUNS):
            name = f"fullscale_g{step}_{index}"
            table = read_table(folder / f"{name}.dat", FULLSCALE_COLUMNS)
            try:
                amplitude = measure.tone_amplitudes(table["time"], table["vin"], TONE_HZ)[0]
                distortion = measure.total_distortion(table["time"], table["vod"], TONE_HZ)
            except MeasureError as error:
                raise MeasureError(f"{name}.dat: {error}") from None
            amplitudes.append(amplitude)
            distortions.append(distortion)
            output.append(f"fullscale_g{step}: input {1e3 * amplitude:.3f} mV, THD {100 * distortion:.3f}%")

        try:
            fullscale = measure.fullscale_amplitude(amplitudes, distortions)
        except MeasureError as error:
            raise MeasureError(f"fullscale_g{step}: {error}") from None
        output.append(f"fullscale_g{step}: {6 * step} dB, 1% THD at {1e3 * fullscale:.2f} mV input, "
                      f"differential peak")
        output.append(("fullscale_mv", 1e3 * fullscale))
    return output


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

BENCHES = {"ac": ac_figures, "matching": matching_figures, "stab": stab_figures, "dcoc": dcoc_figures,
           "beat": beat_figures, "rails": rails_figures, "ramp": ramp_figures, "stage": stage_figures, "steps": steps_figures,
           "gain_change": gain_change_figures, "gain_change_mismatch": gain_change_mismatch_figures,
           "gain_change_hold": gain_change_hold_figures, "mode_change": mode_change_figures,
           "fullscale": fullscale_figures, "modes": modes_figures,
           "lowpass_offset": lowpass_offset_figures}


class Parser(argparse.ArgumentParser):
    # Usage errors are raised, so that they leave one line on stderr like every other failure.
    def error(self, message):
        raise MeasureError(message)


def main(argv=None):
    parser = Parser(prog="python3 -m chirlev.post", description="Print the figures of one bench from its wrdata files.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", help="the run folder, in place of $SIGNOFF_DIR")

    try:
        args = parser.parse_args(argv)
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run folder, give --folder or set SIGNOFF_DIR")
        if not Path(folder).is_dir():
            raise MeasureError(f"the run folder {folder} does not exist")
        output = BENCHES[args.bench](Path(folder))
    except MeasureError as error:
        print(f"chirlev.post: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    print_figures(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
