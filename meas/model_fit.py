"""Fits of the real-number model's stage laws, and readings of its tone runs."""

import itertools
import math
from pathlib import Path

import numpy as np
from scipy import optimize

from meas.wrdata import MeasureError

# fundamental gain of the clipped cubic at its 1 dB point
ONE_DB = 10 ** (-1 / 20)
SOURCE_OHMS = 50.0


def _check(frequency, response, points):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.size < points:
        raise MeasureError(f"a fit needs {points} or more points of frequency and response")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError("the response holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.abs(response) == 0):
        raise MeasureError("the response holds a zero frequency or a zero magnitude")
    return frequency, response


def bandpass(frequency, gain, center_hz, q):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w0 = 2 * np.pi * center_hz
    return gain * (s * w0 / q) / (s**2 + s * w0 / q + w0**2)


def lowpass(frequency, gain, center_hz, q):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w0 = 2 * np.pi * center_hz
    return gain * w0**2 / (s**2 + s * w0 / q + w0**2)


LAWS = {"bandpass": bandpass, "lowpass": lowpass}


def cascade(frequency, gain, sections):
    """gain times a product of sections, each (kind, centre Hz, Q) of unity gain."""
    response = np.full(np.shape(frequency), complex(gain))
    for kind, center_hz, q in sections:
        response = response * LAWS[kind](frequency, 1.0, center_hz, q)
    return response


# Ten degrees of phase weigh as much as half a dB of gain in the fit.
PHASE_WEIGHT = (0.5 / (20 / math.log(10))) / math.radians(10)
# range of the fitted centres (over the sweep's geometric mean), Qs and delay
CENTER_RANGE = (1 / 8, 8.0)
Q_RANGE = (0.2, 30.0)
DELAY_RANGE_PS = (-5.0, 100.0)


def fit_cascade(frequency, response, kinds):
    """Gain, sections and delay of the product law that best fits a complex response.

    The law is gain * section * ... * exp(-s * delay), with one unity-gain
    section of each kind in kinds. The magnitude error (in nepers) and the
    phase error left after the delay are fitted together. Each start of a
    small grid of centres, Qs and both signs is refined by least squares, and
    the best one is kept. Returns (gain, [(kind, centre Hz, Q), ...], delay s).
    """
    if not kinds or any(kind not in LAWS for kind in kinds):
        raise MeasureError(f"unknown law in {kinds}")
    count = len(kinds)
    frequency, response = _check(frequency, response, 2 * count + 4)
    scale = math.exp(np.mean(np.log(frequency)))
    lower = [-30.0] + [math.log(CENTER_RANGE[0] * scale), math.log(Q_RANGE[0])] * count + [DELAY_RANGE_PS[0]]
    upper = [30.0] + [math.log(CENTER_RANGE[1] * scale), math.log(Q_RANGE[1])] * count + [DELAY_RANGE_PS[1]]

    def unpack(parameters, sign):
        sections = [(kind, math.exp(parameters[1 + 2 * k]), math.exp(parameters[2 + 2 * k]))
                    for k, kind in enumerate(kinds)]
        return sign * math.exp(parameters[0]), sections, parameters[-1] * 1e-12

    def residual(parameters, sign):
        gain, sections, delay = unpack(parameters, sign)
        law = cascade(frequency, gain, sections) * np.exp(-2j * np.pi * frequency * delay)
        error = np.log(law / response)
        return np.concatenate([error.real, PHASE_WEIGHT * np.angle(np.exp(1j * error.imag))])

    best = None
    starts = scale * np.array([0.5, 0.8, 1.0, 1.3, 2.0])
    for centers in itertools.product(starts, repeat=count):
        for q in [1.0, 4.0]:
            sections = [(kind, center, q) for kind, center in zip(kinds, centers)]
            level = float(np.median(np.abs(response / cascade(frequency, 1.0, sections))))
            start = [math.log(level)] + [value for center in centers for value in (math.log(center), math.log(q))]
            start = np.clip(start + [0.0], lower, upper)
            for sign in [1.0, -1.0]:
                result = optimize.least_squares(residual, start, bounds=(lower, upper), args=(sign,),
                                                max_nfev=300, x_scale="jac")
                if best is None or result.cost < best[0].cost:
                    best = (result, sign)
    result, sign = best
    span = np.array(upper) - np.array(lower)
    edge = (result.x - np.array(lower) < 1e-4 * span) | (np.array(upper) - result.x < 1e-4 * span)
    if np.any(edge[1:]):
        raise MeasureError(f"the {' times '.join(kinds)} law fits the response only at the edge of its range")
    return unpack(result.x, sign)


def swap_sections(gain, sections):
    """The same law with the two resonances exchanged between a band-pass and a low-pass.

    G bp(w1, Q1) lp(w2, Q2) equals G (w2 Q2)/(w1 Q1) bp(w2, Q2) lp(w1, Q1).
    """
    if sorted(kind for kind, _, _ in sections) != ["bandpass", "lowpass"]:
        raise MeasureError("only a band-pass and a low-pass exchange their resonances")
    (_, fb, qb), (_, fl, ql) = sorted(sections)
    return gain * (fl * ql) / (fb * qb), [("bandpass", fl, ql), ("lowpass", fb, qb)]


def split_tank(frequency, gain, sections, node, at_hz):
    """A tank's band-pass and the low-pass behind it, from one fit of both.

    Of the two ways to hand the two resonances to the band-pass and the
    low-pass, the tank keeps the one whose band-pass follows the block's own
    tank node (node, over the same input) closer in dB across the sweep. The
    tank takes the law's sign and the gain that makes the node exact at at_hz.
    Returns ((tank gain, centre, Q), (low-pass gain, centre, Q)).
    """
    frequency, node = _check(frequency, node, 3)
    if not frequency.min() <= at_hz <= frequency.max():
        raise MeasureError(f"the sweep does not reach {at_hz / 1e9:g} GHz")
    best = None
    for candidate_gain, candidate in [(gain, sections), swap_sections(gain, sections)]:
        (_, fb, qb), (_, fl, ql) = sorted(candidate)
        shape = bandpass(frequency, 1.0, fb, qb)
        level = abs(np.interp(at_hz, frequency, np.abs(node))) / abs(bandpass(at_hz, 1.0, fb, qb))
        tank_gain = math.copysign(level, candidate_gain)
        error = np.sqrt(np.mean((20 * np.log10(np.abs(tank_gain * shape) / np.abs(node))) ** 2))
        if best is None or error < best[0]:
            best = (error, (tank_gain, fb, qb), (candidate_gain / tank_gain, fl, ql))
    return best[1], best[2]


def compress(x, clip):
    """The clipped cubic of the model: x - x^3/(3 clip^2), flat at 2/3 clip."""
    x = np.asarray(x, dtype=float)
    inside = x - x**3 / (3 * clip**2)
    return np.where(x >= clip, 2 * clip / 3, np.where(x <= -clip, -2 * clip / 3, inside))


def describing_gain(amplitude, clip):
    """Fundamental out over in of the clipped cubic driven by a sine."""
    phase = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    gains = [2 * np.mean(compress(a * np.sin(phase), clip) * np.sin(phase)) / a for a in amplitude]
    return np.array(gains)


def p1db_amplitude(clip):
    """Input amplitude of the clipped cubic at 1 dB compression, closed form."""
    return 2 * clip * math.sqrt(1 - ONE_DB)


def compression_points(linear_amplitude, compression):
    linear_amplitude = np.asarray(linear_amplitude, dtype=float)
    compression = np.asarray(compression, dtype=float)
    if linear_amplitude.shape != compression.shape or linear_amplitude.size < 3:
        raise MeasureError("a compression law needs three or more drive levels")
    if not (np.all(np.isfinite(linear_amplitude)) and np.all(np.isfinite(compression))):
        raise MeasureError("a compression point is not finite")
    return linear_amplitude, compression


def fit_clip(linear_amplitude, compression):
    """Clip level of the law from a stage's compression against its linear output.

    linear_amplitude is the small-signal gain times the input amplitude,
    compression the fundamental gain over the small-signal gain at that
    drive. Points compressed by more than 3 dB are left out, because the
    law is meant to hold up to the 1 dB point.
    """
    linear_amplitude, compression = compression_points(linear_amplitude, compression)
    used = compression >= 10 ** (-3 / 20)
    if np.count_nonzero(used) < 2:
        raise MeasureError("fewer than two drive levels lie inside 3 dB of compression")
    if np.min(compression[used]) > 10 ** (-0.2 / 20):
        raise MeasureError("the drive levels compress the stage by less than 0.2 dB")
    candidates = np.max(linear_amplitude[used]) * np.logspace(-1.5, 1.5, 601)
    errors = [np.sum((describing_gain(linear_amplitude[used], c) - compression[used]) ** 2) for c in candidates]
    best = int(np.argmin(errors))
    if best in (0, len(candidates) - 1):
        raise MeasureError("the clip level lies outside the searched range")
    return float(candidates[best])


def clip_floor(linear_amplitude, compression, allowance_db=0.2):
    """Lowest clip level that the drive levels allow, for a stage that does
    not compress over them: the law then loses allowance_db at the largest
    drive, which is more than the stage lost there."""
    linear_amplitude, compression = compression_points(linear_amplitude, compression)
    if np.min(compression) < 10 ** (-allowance_db / 20):
        raise MeasureError(f"the stage compresses by more than {allowance_db} dB, so its clip level is fitted")
    largest = float(np.max(linear_amplitude))
    return largest / (2 * math.sqrt(1 - 10 ** (-allowance_db / 20)))


def tone_amplitude(time, values, frequency):
    """Amplitude at frequency over the whole cycles that the samples cover."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    cycles = math.floor((time[-1] - time[0]) * frequency + 1e-6)
    if cycles < 1:
        raise MeasureError("the window holds less than one cycle")
    inside = time < time[0] + cycles / frequency - 1e-15
    basis = np.exp(-2j * np.pi * frequency * time[inside])
    samples = values[inside]
    return 2 * abs(np.mean((samples - samples.mean()) * basis))


def read_model_output(path):
    """Windows of the model testbench: {tone index: (time s, rf_in, rf_out)}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] == 0 or data.shape[1] != 4:
        raise MeasureError(f"{path}: expected rows of tone, time, rf_in and rf_out")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: not a finite number")
    windows = {}
    for index in np.unique(data[:, 0]).astype(int):
        rows = data[data[:, 0] == index]
        windows[index] = (rows[:, 1] * 1e-12, rows[:, 2], rows[:, 3])
    return windows


def available_power_dbm(emf_amplitude, ohms=SOURCE_OHMS):
    return 10 * np.log10(np.asarray(emf_amplitude, dtype=float) ** 2 / (8 * ohms) / 1e-3)


def emf_amplitude(power_dbm, ohms=SOURCE_OHMS):
    return np.sqrt(8 * ohms * 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10))


def input_p1db(power_dbm, gain_db):
    """Input power at which the gain has fallen 1 dB below its first value.

    The sweep must rise in power and start in small signal.
    """
    power_dbm = np.asarray(power_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if power_dbm.size < 2 or power_dbm.shape != gain_db.shape:
        raise MeasureError("a compression sweep needs two or more powers with a gain each")
    if np.any(np.diff(power_dbm) <= 0):
        raise MeasureError("the sweep's powers must rise")
    drop = gain_db[0] - gain_db
    beyond = np.nonzero(drop >= 1.0)[0]
    if beyond.size == 0:
        raise MeasureError("the sweep does not reach 1 dB of compression")
    k = int(beyond[0])
    if k == 0:
        raise MeasureError("the sweep starts compressed")
    share = (1.0 - drop[k - 1]) / (drop[k] - drop[k - 1])
    return float(power_dbm[k - 1] + share * (power_dbm[k] - power_dbm[k - 1]))
