"""Tone gain and ring-down from a transient.

The amplitude of the tone is fitted at its own frequency over whole cycles
of a window, after resampling the simulator's uneven steps onto a fine grid.
The open-circuit source voltage gives the end of the tone and its amplitude,
so the deck alone sets them.
"""

import argparse

import numpy as np

from meas.wrdata import MeasureError, column, emit, read


def window(time, values, start, stop):
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the transient does not cover {start:g} to {stop:g} s")
    grid = np.linspace(start, stop, 2048, endpoint=False)
    return grid, np.interp(grid, time, values)


def amplitude(time, values, frequency, start, cycles):
    """Amplitude of the component at frequency over a whole number of cycles."""
    stop = start + cycles / frequency
    grid, samples = window(time, values, start, stop)
    basis = np.exp(-2j * np.pi * frequency * grid)
    return 2 * abs(np.mean((samples - samples.mean()) * basis))


def residual(time, values, start, length):
    """Largest swing about its mean over a window."""
    _, samples = window(time, values, start, start + length)
    return np.max(np.abs(samples - samples.mean()))


def tone_end(time, source):
    """Last time the source is off zero, and its peak, from the source waveform."""
    peak = np.max(np.abs(source))
    if peak <= 0:
        raise MeasureError("the source carries no tone")
    on = np.nonzero(np.abs(source) > 1e-6 * peak)[0]
    last = on[-1]
    if last == len(time) - 1:
        raise MeasureError("the tone is still on at the end of the run")
    return time[last + 1], peak


def figures(table, frequency, output="v(rfout)", source="v(tone)", cycles=14):
    time = column(table, "time")
    out = column(table, output)
    tone_off, _ = tone_end(time, column(table, source))
    start = tone_off - (cycles + 2) / frequency
    source_amplitude = amplitude(time, column(table, source), frequency, start, cycles)
    level = amplitude(time, out, frequency, start, cycles)
    if level <= 0:
        raise MeasureError("no tone at the output")
    after = residual(time, out, tone_off + 1e-9, 0.5e-9)
    return {
        "gain_db": 20 * np.log10(2 * level / source_amplitude),
        "ringdown_db": 20 * np.log10(max(after, 1e-12) / level),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("data", help="wrdata file with time, the output and the open-circuit source")
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--output", default="v(rfout)")
    parser.add_argument("--source", default="v(tone)")
    args = parser.parse_args(argv)
    for name, value in figures(read(args.data), args.frequency, args.output, args.source).items():
        emit(name, value)


if __name__ == "__main__":
    main()
