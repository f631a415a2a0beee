"""Fits of the real-number model's stage laws, and readings of its tone runs."""

import math
from pathlib import Path

import numpy as np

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


def _sign(response, index):
    return -1.0 if response[index].real < 0 else 1.0


def fit_bandpass(frequency, response):
    """Gain at resonance (signed), centre frequency and Q of a band-pass biquad.

    1/|H|^2 of the biquad is p0 + p1 w^2 + p2 / w^2, so the magnitude is fitted
    by linear least squares, each point weighted to its relative error.
    """
    frequency, response = _check(frequency, response, 4)
    # frequency in units of the sweep's geometric mean keeps the columns comparable
    scale = math.exp(np.mean(np.log(frequency)))
    w = frequency / scale
    target = 1 / np.abs(response) ** 2
    basis = np.column_stack([np.ones_like(w), w**2, 1 / w**2]) / target[:, None]
    (p0, p1, p2), *_ = np.linalg.lstsq(basis, np.ones_like(w), rcond=None)
    if p1 <= 0 or p2 <= 0:
        raise MeasureError("the response has no band-pass shape")
    w0_squared = math.sqrt(p2 / p1)
    inverse_gain_squared = p0 + 2 * w0_squared * p1
    if inverse_gain_squared <= 0:
        raise MeasureError("the response has no band-pass shape")
    gain = 1 / math.sqrt(inverse_gain_squared)
    bandwidth = 1 / (gain * math.sqrt(p1))
    w0 = math.sqrt(w0_squared)
    index = int(np.argmin(np.abs(w - w0)))
    return _sign(response, index) * gain, w0 * scale, w0 / bandwidth


def pole(frequency, gain, pole_hz):
    return gain / (1 + 1j * np.asarray(frequency, dtype=float) / pole_hz)


def fit_pole(frequency, response):
    """Gain and pole frequency of a first-order low-pass: 1/|H|^2 = p0 + p1 w^2."""
    frequency, response = _check(frequency, response, 3)
    scale = math.exp(np.mean(np.log(frequency)))
    w = frequency / scale
    target = 1 / np.abs(response) ** 2
    basis = np.column_stack([np.ones_like(w), w**2]) / target[:, None]
    (p0, p1), *_ = np.linalg.lstsq(basis, np.ones_like(w), rcond=None)
    if p0 <= 0 or p1 <= 0:
        raise MeasureError("the response has no single-pole shape")
    return _sign(response, 0) / math.sqrt(p0), scale * math.sqrt(p0 / p1)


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
