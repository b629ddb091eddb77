# ----------------------------------------------------------------------
# measure.py    Figures measured on sampled bench curves
# ----------------------------------------------------------------------

import numpy as np

MIDBAND_HZ   = 200e3
CORNER_DB    = 6.0
LOWPASS_DB   = 3.0
ONE_LOOP_DB  = 3.0
FLAT_HZ      = 10.0
BAND_DIFF_V  = 15e-3
BAND_CM_V    = 50e-3
MIN_STEP_V   = 1e-3
MIN_WINDOW_SAMPLES = 100
RINGING_WINDOW_S   = 2e-6
RINGING_POINTS     = 40
CHANGE_GAP_S       = 2e-6
SETTLED_SHARE      = 0.25
HARMONICS          = 9
FULLSCALE_THD      = 0.01
UNIFORM_SHARE      = 1e-3


class MeasureError(Exception):
    pass


def print_figures(output):
    """Text lines as they are, and (name, value) pairs as signoff reads them."""
    for item in output:
        print(item if isinstance(item, str) else f"{item[0]} = {item[1]:.6g}")


# ----------------------------------------------------------------------
# Scales
# ----------------------------------------------------------------------

def check_scale(scale, name):
    scale = np.asarray(scale, dtype=float)
    if scale.ndim != 1 or len(scale) < 2:
        raise MeasureError(f"{name} needs at least two samples")
    if not np.all(np.diff(scale) > 0):
        raise MeasureError(f"{name} does not rise at every sample")
    return scale


def check_frequency(freq):
    freq = check_scale(freq, "frequency")
    if freq[0] <= 0:
        raise MeasureError(f"frequency starts at {freq[0]:.4g} Hz, not above 0")
    return freq


# ----------------------------------------------------------------------
# AC sweep
# ----------------------------------------------------------------------

def gain_at(freq, gain_db, at):
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"the sweep from {freq[0]:.6g} Hz to {freq[-1]:.6g} Hz does not reach {at:.6g} Hz")
    return float(np.interp(np.log10(at), np.log10(freq), gain_db))


def first_fall(freq, gain_db, start, level, direction):
    x0 = np.log10(start)
    y0 = gain_at(freq, gain_db, start)
    if y0 <= level:
        raise MeasureError(f"the gain at {start:.6g} Hz is already at or below {level:.3f} dB")

    if direction < 0:
        order, side = np.flatnonzero(freq < start)[::-1], "below"
    else:
        order, side = np.flatnonzero(freq > start), "above"

    for i in order:
        x1, y1 = np.log10(freq[i]), gain_db[i]
        if y1 <= level:
            return float(10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0)))
        x0, y0 = x1, y1
    raise MeasureError(f"the gain never falls to {level:.3f} dB {side} {start:.6g} Hz")


def midband_gain(freq, gain_db):
    return gain_at(freq, gain_db, MIDBAND_HZ)


def corner_frequency(freq, gain_db, drop=CORNER_DB):
    return corner_against(freq, gain_db, midband_gain(freq, gain_db), drop)


def corner_against(freq, gain_db, midband, drop=CORNER_DB):
    """Point below the mid-band frequency where the gain first falls drop dB under the given mid-band gain."""
    return first_fall(freq, gain_db, MIDBAND_HZ, midband - drop, -1)


def lowpass_frequency(freq, gain_db):
    return first_fall(freq, gain_db, MIDBAND_HZ, midband_gain(freq, gain_db) - LOWPASS_DB, +1)


def flatness(freq, gain_db, low=FLAT_HZ):
    return gain_at(freq, gain_db, low) - midband_gain(freq, gain_db)


def slope_per_decade(freq, gain_db, corner):
    return (gain_at(freq, gain_db, corner / 10) - gain_at(freq, gain_db, corner / 20)) / np.log10(2)


def corner_deviation_pct(corners):
    corners = np.asarray(corners, dtype=float)
    return 100 * (corners / corners.mean() - 1)


# ----------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------

def loop_gain(v1, i2):
    with np.errstate(all="ignore"):
        tv = -(1 + v1) / v1
        ti = -i2 / (1 + i2)
        loop = (tv * ti - 1) / (tv + ti + 2)
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise MeasureError("the loop gain is zero or not finite at some frequency")
    return loop


def unity_crossings(freq, loop):
    magnitude = np.log10(np.abs(loop))
    if magnitude[0] < 0:
        raise MeasureError(f"|T| is {10 ** magnitude[0]:.3g} at {freq[0]:.4g} Hz, below 1 at the lowest frequency")

    # The phase is unwrapped from the lowest frequency, where it is taken
    # in (-270, 90]. A stage opened at one OTA can keep a positive loop of
    # its own, so T starts near -180 deg, and the margin counts from there.
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase += 90 - (90 - phase[0]) % 360 - phase[0]

    logf = np.log10(freq)
    above = magnitude >= 0
    crossings = []
    for i in np.flatnonzero(above[:-1] != above[1:]):
        share = magnitude[i] / (magnitude[i] - magnitude[i + 1])
        unity = 10 ** (logf[i] + share * (logf[i + 1] - logf[i]))
        margin = 180 + phase[i] + share * (phase[i + 1] - phase[i])

        # A loop whose phase has led by more than a half turn is as far from
        # -1 as the wrapped phase at the crossing says.
        if margin > 180:
            wrapped = margin % 360 - 180
            margin = 180 - abs(wrapped)
        crossings.append((float(unity), float(margin)))
    if not crossings:
        raise MeasureError(f"|T| never falls below 1 up to {freq[-1]:.4g} Hz")
    return crossings


def phase_margin(freq, loop):
    return min(unity_crossings(freq, loop), key=lambda crossing: crossing[1])


# ----------------------------------------------------------------------
# Start-up and recovery
# ----------------------------------------------------------------------

def step_index(vin):
    change = vin[-1] - vin[0]
    if abs(change) < MIN_STEP_V:
        raise MeasureError(f"the input changes by {1e3 * change:.3g} mV in all, under {1e3 * MIN_STEP_V:.3g} mV, so no step is seen")
    return int(np.argmax(np.abs(vin - vin[0]) > abs(change) / 2))


def band_entry(time, signal, limit, i):
    edge = np.copysign(limit, signal[i])
    return time[i] + (edge - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])


def settling_time(time, signals, limits, first, last):
    window = slice(first, last + 1)
    outside = [np.abs(signal[window]) > limit for signal, limit in zip(signals, limits)]
    either = np.any(outside, axis=0)
    if either[-1]:
        raise MeasureError(f"the output is outside its band at {1e6 * time[last]:.4g} us")
    # An output that never leaves its band shows no settling at all, so it fails instead of reading as 0.
    if not np.any(either):
        raise MeasureError(f"the output never leaves its band from {1e6 * time[first]:.4g} us to {1e6 * time[last]:.4g} us")

    j = int(np.flatnonzero(either)[-1])
    return max(band_entry(time, signal, limit, first + j)
               for signal, limit, out in zip(signals, limits, outside) if out[j])


def startup_time(time, vod, voc, vin):
    step = step_index(vin)
    try:
        return settling_time(time, (vod, voc), (BAND_DIFF_V, BAND_CM_V), 0, step - 1)
    except MeasureError as error:
        raise MeasureError(f"before the input step, {error}") from None


def recovery_time(time, vod, vin):
    step = step_index(vin)
    try:
        return settling_time(time, (vod,), (BAND_DIFF_V,), step, len(time) - 1) - time[step]
    except MeasureError as error:
        raise MeasureError(f"after the input step, {error}") from None


# ----------------------------------------------------------------------
# Integrator swing
# ----------------------------------------------------------------------

def last_period_peak(time, signal, share):
    window = time >= time[-1] - share * (time[-1] - time[0])
    if np.count_nonzero(window) < MIN_WINDOW_SAMPLES:
        raise MeasureError(f"the last {share:.3g} of the run holds {np.count_nonzero(window)} samples, "
                           f"fewer than {MIN_WINDOW_SAMPLES}")
    return float(np.max(np.abs(signal[window])))


# ----------------------------------------------------------------------
# Ringing
# ----------------------------------------------------------------------

def ringing_amplitude(time, signal, window=RINGING_WINDOW_S):
    """Largest departure of the signal from its running mean over window.

    The run is resampled on a grid of window / RINGING_POINTS, because the
    simulator's own steps are uneven. Ringing whose period is well under
    the window keeps its full amplitude, while a slow drift or a single
    transition of several windows leaves little."""
    time = check_scale(time, "time")
    step = window / RINGING_POINTS
    grid = np.arange(time[0], time[-1], step)
    if len(grid) < 3 * RINGING_POINTS:
        raise MeasureError(f"the run of {1e6 * (time[-1] - time[0]):.4g} us is shorter than three windows "
                           f"of {1e6 * window:.4g} us")
    values = np.interp(grid, time, signal)
    mean = np.convolve(values, np.ones(RINGING_POINTS) / RINGING_POINTS, mode="valid")
    offset = RINGING_POINTS // 2
    residual = values[offset:offset + len(mean)] - mean
    i = int(np.argmax(np.abs(residual)))
    return float(abs(residual[i])), float(grid[offset + i])


# ----------------------------------------------------------------------
# Mode changes
# ----------------------------------------------------------------------

def line_states(supply, lines):
    """Each sample's lines as one integer, line k high in bit k above half the supply."""
    supply = np.asarray(supply, dtype=float)
    if np.any(supply <= 0):
        raise MeasureError(f"the supply falls to {1e3 * supply.min():.4g} mV, so no line level can be read")
    high = np.asarray(lines, dtype=float) > supply / 2
    return (high.T.astype(np.int64) << np.arange(len(high))).sum(axis=1)


def mode_changes(time, states, gap=CHANGE_GAP_S):
    """First sample of each change of the lines.

    A change that raises one line and drops another a clock later moves
    the lines twice, so moves less than gap apart belong to one change."""
    moves = np.flatnonzero(np.diff(states)) + 1
    if not len(moves):
        raise MeasureError("the lines never change")
    starts = [int(moves[0])]
    for before, after in zip(moves, moves[1:]):
        if time[after] - time[before] > gap:
            starts.append(int(after))
    return starts


def change_settling(time, signal, first, last, band, hold=SETTLED_SHARE):
    """Time from sample first until signal stays within band of its value at sample last, and its largest departure.

    A signal that never leaves the band settles at once. The window must
    end with the signal held in the band for at least hold of its length,
    else its last value is not a settled one."""
    if last - first < 2:
        raise MeasureError(f"the window at {1e6 * time[first]:.4g} us holds fewer than three samples")
    departure = signal[first:last + 1] - signal[last]
    outside = np.abs(departure) > band
    largest = float(np.max(np.abs(departure)))
    if not np.any(outside):
        return 0.0, largest

    j = int(np.flatnonzero(outside)[-1])
    edge = np.copysign(band, departure[j])
    cross = time[first + j] + (edge - departure[j]) * (time[first + j + 1] - time[first + j]) / (departure[j + 1] - departure[j])
    settled = float(cross - time[first])
    length = time[last] - time[first]
    if settled > (1 - hold) * length:
        raise MeasureError(f"the change at {1e6 * time[first]:.4g} us settles {1e6 * settled:.4g} us into its window "
                           f"of {1e6 * length:.4g} us, not held for the last {hold:.0%} of it")
    return settled, largest


# ----------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------

def tone_amplitudes(time, signal, frequency, harmonics=HARMONICS):
    """Peak amplitudes of the tone at frequency and of its harmonics 2 to harmonics, by a DFT.

    The samples must be uniform and span whole periods, so the last one
    repeats the phase of the first and is left out."""
    time = check_scale(time, "time")
    step = np.diff(time)
    if np.ptp(step) > UNIFORM_SHARE * step.mean():
        raise MeasureError(f"the time steps range from {1e9 * step.min():.4g} ns to {1e9 * step.max():.4g} ns, "
                           f"not uniform")

    periods = (time[-1] - time[0]) * frequency
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > UNIFORM_SHARE * step.mean() * frequency:
        raise MeasureError(f"the samples span {periods:.6g} periods of {frequency:.6g} Hz, not a whole number")

    samples = np.asarray(signal, dtype=float)[:-1]
    count = len(samples)
    if count <= 2 * harmonics * whole:
        raise MeasureError(f"{count / whole:.4g} samples a period are too few for harmonic {harmonics}")
    bins = whole * np.arange(1, harmonics + 1)
    kernel = np.exp(-2j * np.pi * np.outer(bins, np.arange(count)) / count)
    return 2 / count * np.abs(kernel @ samples)


def total_distortion(time, signal, frequency, harmonics=HARMONICS):
    amplitudes = tone_amplitudes(time, signal, frequency, harmonics)
    if not amplitudes[0] > 0:
        raise MeasureError(f"the signal holds no tone at {frequency:.6g} Hz")
    return float(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def fullscale_amplitude(amplitudes, distortions, limit=FULLSCALE_THD):
    """Amplitude at which the distortion first reaches limit, interpolated on log scales.

    The runs are taken in order of amplitude, and the two on either side
    of the first crossing bracket it."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    distortions = np.asarray(distortions, dtype=float)
    if len(amplitudes) < 2 or len(amplitudes) != len(distortions):
        raise MeasureError(f"{len(amplitudes)} amplitudes and {len(distortions)} distortions, not two or more pairs")
    if not np.all(amplitudes > 0) or not np.all(distortions > 0):
        raise MeasureError("an amplitude or a distortion is zero or negative, so it has no log")

    order = np.argsort(amplitudes)
    amplitudes, distortions = amplitudes[order], distortions[order]
    if not np.all(np.diff(amplitudes) > 0):
        raise MeasureError("two runs have the same amplitude")

    above = np.flatnonzero(distortions >= limit)
    if not len(above):
        raise MeasureError(f"the THD stays under {100 * limit:.3g}% up to {1e3 * amplitudes[-1]:.4g} mV, "
                           f"where it is {100 * distortions[-1]:.3g}%")
    j = int(above[0])
    if j == 0:
        raise MeasureError(f"the THD is already {100 * distortions[0]:.3g}% at the smallest amplitude, "
                           f"{1e3 * amplitudes[0]:.4g} mV")

    x0, x1 = np.log(amplitudes[j - 1:j + 1])
    y0, y1 = np.log(distortions[j - 1:j + 1])
    return float(np.exp(x0 + (np.log(limit) - y0) * (x1 - x0) / (y1 - y0)))
