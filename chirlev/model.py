# ----------------------------------------------------------------------
# model.py    Channel model with both DCOC loops closed
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace

import numpy as np

from chirlev.measure import MeasureError
from chirlev.post import GAIN_STEPS, RANGES

# ----------------------------------------------------------------------
# Radar link
# ----------------------------------------------------------------------
MIXER_GAIN_DB  = 18.0
SOURCE_OHM     = 50.0
BEAT_HZ_PER_M  = 333.3
RANGES_M       = np.arange(1, 16)

# Bands of the fits
INTEGRATOR_FIT_HZ = 200e3
LOWPASS_FIT_HZ    = 2e6
PGA_FIT_HZ        = 5e6
COMPARE_HZ        = (500.0, 1e6)


def laplace(freq):
    return 2j * np.pi * np.asarray(freq, dtype=float)


# ----------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------

@dataclass
class Lowpass:
    """Biquad low-pass of unit DC gain with one further real pole."""
    f0: float
    q:  float
    fp: float

    def __call__(self, s):
        w0, wp = 2 * np.pi * self.f0, 2 * np.pi * self.fp
        return 1 / (1 + s / (w0 * self.q) + (s / w0) ** 2) / (1 + s / wp)


@dataclass
class PolePair:
    """Closed-loop response of the PGA, of unit DC gain."""
    f0: float
    q:  float

    def __call__(self, s):
        w0 = 2 * np.pi * self.f0
        return 1 / (1 + s / (w0 * self.q) + (s / w0) ** 2)


@dataclass
class Integrator:
    """I(s) = A0 / ((1 + s A0 Rx Cx) (1 + s Tl)), clipping at its linear swing.

    Tl is the integrator's own lag. The capacitance spread along the drawn
    Rx segments puts it near 300 kHz in int2, which moves the response of
    the 12.5 kHz range by about 0.3 dB around 80 kHz.
    """
    a0:    float
    tau:   float
    swing: float = math.inf
    lag:   float = 0.0

    def __call__(self, s):
        return self.a0 / ((1 + s * self.a0 * self.tau) * (1 + s * self.lag))


@dataclass
class Stage:
    """H(s) = G P(s) / (1 + k P(s) I(s)), one stage with its DCOC loop."""
    gain:       float
    path:       object
    k:          float
    integrator: Integrator

    def loop(self, s):
        return self.k * self.path(s) * self.integrator(s)

    def __call__(self, s):
        return self.gain * self.path(s) / (1 + self.loop(s))

    def integrator_output(self, s):
        """int output per volt of stage input."""
        return self.integrator(s) * self(s)

    def opened(self):
        """The stage with its loop switch closed across Cx.

        The integrator then follows its own offset, and the loop gain of
        k Ron/Rx stays under 1e-3, so the loop is taken as open.
        """
        return replace(self, k=0.0)


@dataclass
class Channel:
    """H(s) = H1(s) H2(s) on one range at one gain step."""
    biquad: Stage
    pga:    Stage

    def __call__(self, s):
        return self.biquad(s) * self.pga(s)


@dataclass(frozen=True)
class Mode:
    """States of the mode lines dcoc1, dcoc2 and fast."""
    name:  str
    label: str
    loop1: bool = True
    loop2: bool = True
    fast:  bool = False


NORMAL     = Mode("both loops", "normal")
MODES      = (Mode("biquad loop only", "biquad_loop", loop2=False),
              Mode("PGA loop only",    "pga_loop",    loop1=False),
              Mode("low-pass",         "lowpass",     loop1=False, loop2=False),
              Mode("fast",             "fast",        fast=True))
MODE_STEPS = (0, GAIN_STEPS - 1)


@dataclass
class Corner:
    """Every fitted parameter of the channel at one corner."""
    biquad:       dict                        # range to Stage
    pga:          dict                        # (range, step) to Stage
    noise_biquad: float = math.nan            # V/rtHz at the stage input, 10 kHz
    noise_pga:    float = math.nan            # V/rtHz at the stage input, 10 kHz
    offset_int2:  list = field(default_factory=list)   # V, one a mismatch sample
    biquad_fast:  dict = field(default_factory=dict)   # range to Stage, fast high
    pga_fast:     dict = field(default_factory=dict)   # (range, step) to Stage, fast high

    def channel(self, band, step, mode=NORMAL):
        biquads, pgas = (self.biquad_fast, self.pga_fast) if mode.fast else (self.biquad, self.pga)
        if band not in biquads or (band, step) not in pgas:
            raise MeasureError(f"the model holds no fit of the {band} range at g{step} in the {mode.name} mode")
        biquad, pga = biquads[band], pgas[(band, step)]
        return Channel(biquad if mode.loop1 else biquad.opened(), pga if mode.loop2 else pga.opened())


# ----------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------

def open_loop(input_drive, loop_drive):
    """Separate the input path A and the loop path B of a stage.

    Each drive is a pair (stage output, integrator output). The first has
    unit input and no loop drive, the second a loop drive and no input.
    With out = A vin + B vint in both, B comes from the second and A from
    the first. The integrator's own transfer T = vint / out follows from
    the first, because only the stage output feeds the integrator.
    """
    out1, int1 = input_drive
    out2, int2 = loop_drive
    loop_path = out2 / int2
    input_path = out1 - loop_path * int1
    return input_path, loop_path, int1 / out1


def fit_polynomial(freq, response, order):
    """Least squares of response (c0 + c1 s + ... + cn s^n) = 1.

    Solving with the response as weight fits the relative error, which
    suits a transfer function of many decades.
    """
    s = laplace(freq)
    basis = np.stack([response * s ** n for n in range(order + 1)], axis=1)
    rows = np.concatenate([basis.real, basis.imag])
    target = np.concatenate([np.ones(len(s)), np.zeros(len(s))])
    scale = np.abs(rows).max(axis=0)
    coefficients, *_ = np.linalg.lstsq(rows / scale, target, rcond=None)
    return coefficients / scale


def fit_lowpass(freq, response):
    """G and LP(s) of the biquad from its opened-loop response."""
    band = freq <= LOWPASS_FIT_HZ
    c0, c1, c2, c3 = fit_polynomial(freq[band], response[band], 3)
    gain = 1 / c0

    # one real root and a complex pair
    roots = np.roots([c3 / c0, c2 / c0, c1 / c0, 1])
    real = roots[np.argmin(np.abs(roots.imag))]
    pair = roots[np.argmax(np.abs(roots.imag))]
    if abs(pair.imag) == 0 or real.real >= 0 or pair.real >= 0:
        raise MeasureError(f"the biquad response fits no stable pair and pole (roots {np.round(roots, 1)})")
    w0 = abs(pair)
    q = w0 / (-2 * pair.real)
    return float(gain.real), Lowpass(f0=w0 / (2 * np.pi), q=q, fp=-real.real / (2 * np.pi))


def fit_pole_pair(freq, response):
    """G and P(s) of the PGA at one gain step.

    The lead capacitors leave the PGA's loop a damped pole pair, which a
    single pole misses by 0.17 dB at 1 MHz at the 36 dB step.
    """
    band = freq <= PGA_FIT_HZ
    c0, c1, c2 = fit_polynomial(freq[band], response[band], 2).real
    a1, a2 = c1 / c0, c2 / c0
    if a1 <= 0 or a2 <= 0:
        raise MeasureError(f"the PGA response fits no stable pole pair (a1 {a1:.3g} s, a2 {a2:.3g} s2)")
    w0 = 1 / np.sqrt(a2)
    return float(1 / c0), PolePair(f0=float(w0 / (2 * np.pi)), q=float(1 / (w0 * a1)))


def fit_loop_ratio(path, loop_path, freq):
    """k from the loop path against the input path's shape below 10 kHz.

    The sign is kept, so that k I(s) > 0 marks negative feedback.
    """
    band = freq <= 10e3
    return float(-np.median((loop_path[band] / path(laplace(freq[band]))).real))


def fit_integrator(freq, transfer):
    """A0, Rx Cx and the lag from the integrator's measured transfer.

    1/I = 1/A0 + s (Rx Cx + Tl/A0) + s^2 Rx Cx Tl, so Rx Cx is the larger
    root of x^2 - c1 x + c2/A0. A lag that fits below zero is taken as none.
    """
    band = freq <= INTEGRATOR_FIT_HZ
    c0, c1, c2 = (c.real for c in fit_polynomial(freq[band], transfer[band], 2))
    a0 = 1 / c0
    root = c1 ** 2 - 4 * c2 / a0
    if c1 <= 0 or root < 0:
        raise MeasureError(f"the integrator fits no time constant above 0 (c1 {c1:.4g} s, c2 {c2:.4g} s^2)")
    tau = (c1 + math.sqrt(root)) / 2
    return Integrator(a0=float(a0), tau=float(tau), lag=float(max(c2 / tau, 0.0)))


def fit_stage(freq, input_drive, loop_drive, path_fit):
    """One stage from its two drives."""
    input_path, loop_path, transfer = open_loop(input_drive, loop_drive)
    gain, path = path_fit(freq, input_path)

    # With out = A vin + B vint and vint = T out, the stage closes as
    # A / (1 - B T), so k I = -B T / P. k keeps its sign, and k A0 > 0
    # marks negative feedback.
    k = fit_loop_ratio(path, loop_path, freq)
    integrator = fit_integrator(freq, transfer)
    if k * integrator.a0 <= 0:
        raise MeasureError(f"the DCOC loop is positive feedback (k {k:.3f}, A0 {integrator.a0:.3g})")
    integrator.a0 = abs(integrator.a0)
    return Stage(gain=abs(gain), path=path, k=abs(k), integrator=integrator)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def response_db(channel, freq):
    return 20 * np.log10(np.abs(channel(laplace(freq))))


def beat_input_peak(range_m):
    """Peak beat voltage at the channel input for a target at range_m."""
    received_dbm = -37 - 40 * np.log10(range_m)
    received_peak = np.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (received_dbm / 10))
    return received_peak * 10 ** (MIXER_GAIN_DB / 20)


def limiter(amplitude, swing):
    """Describing function of a hard limit at swing."""
    amplitude = np.asarray(amplitude, dtype=float)
    ratio = np.minimum(1.0, swing / np.maximum(amplitude, 1e-30))
    clipped = (2 / np.pi) * (np.arcsin(ratio) + ratio * np.sqrt(1 - ratio ** 2))
    return np.where(amplitude <= swing, 1.0, clipped)


def clipped_stage(stage, s, drive, iterations=60):
    """Stage gain for a tone of peak drive, with its integrator limited.

    The integrator's gain is scaled by the limiter's describing function at
    the integrator's own amplitude, found by fixed-point iteration.
    """
    scale = 1.0
    for _ in range(iterations):
        gain = stage.gain * stage.path(s) / (1 + scale * stage.loop(s))
        amplitude = abs(stage.integrator(s) * gain * drive)
        scale_next = float(limiter(amplitude, stage.integrator.swing))
        if abs(scale_next - scale) < 1e-6:
            break
        scale = 0.5 * (scale + scale_next)
    return gain, amplitude


def beat_table(corner, band, step):
    """Output peak and integrator peaks of the beat from 1 to 15 m."""
    rows = []
    for range_m in RANGES_M:
        s = laplace(range_m * BEAT_HZ_PER_M)
        drive = beat_input_peak(range_m)
        gain1, int1 = clipped_stage(corner.biquad[band], s, drive)
        middle = abs(gain1) * drive
        gain2, int2 = clipped_stage(corner.pga[(band, step)], s, middle)
        rows.append((float(range_m), float(range_m * BEAT_HZ_PER_M), float(drive),
                     float(abs(gain2) * middle), float(int1), float(int2)))
    return rows


def beat_spread_db(rows):
    output = np.array([row[3] for row in rows])
    return float(20 * np.log10(output.max() / output.min()))


def noise_at_input(corner, freq=10e3):
    """Channel noise referred to its input, from the two stages' own."""
    s = laplace(freq)
    first = corner.biquad["low"](s)
    return float(np.hypot(corner.noise_biquad, corner.noise_pga / abs(first)))


def offset_3sigma(samples):
    """Mean plus or minus 3 sigma, whichever lies further from zero.

    At DC int2 holds its own input, the stage output, at its offset, so
    the channel's output offset is int2's input offset.
    """
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 2:
        raise MeasureError(f"the offset needs at least two mismatch samples, not {len(samples)}")
    mean, sigma = samples.mean(), samples.std(ddof=1)
    return float(max(mean + 3 * sigma, mean - 3 * sigma, key=abs))
