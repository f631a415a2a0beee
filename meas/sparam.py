"""Gain into the mixer, S11, stability and flatness from a two-port sweep.

The amplifier drives the 150 fF mixer, so its gain is 2*Vout/Vs with a 50 ohm
source and that load, S21*(1 + GL)/(1 - S22*GL), taken from the same 50 ohm
sweep that gives mu.
"""

import argparse

import numpy as np
import skrf

from meas.wrdata import MeasureError, band, complex_column, column, emit, read

Z0 = 50.0
MIXER_F = 150e-15


def network(path):
    table = read(path)
    frequency = column(table, "frequency", path)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies do not rise")
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    for row in (1, 2):
        for col in (1, 2):
            s[:, row - 1, col - 1] = complex_column(table, f"s_{row}_{col}", path)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0)


def load_reflection(frequency, capacitance=MIXER_F):
    z_load = 1.0 / (2j * np.pi * frequency * capacitance)
    return (z_load - Z0) / (z_load + Z0)


def mixer_gain(net, capacitance=MIXER_F):
    gamma = load_reflection(net.f, capacitance)
    s21 = net.s[:, 1, 0]
    s22 = net.s[:, 1, 1]
    return s21 * (1 + gamma) / (1 - s22 * gamma)


def mu(net):
    s11, s12 = net.s[:, 0, 0], net.s[:, 0, 1]
    s21, s22 = net.s[:, 1, 0], net.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def figures(net):
    f = net.f
    gain_db = 20 * np.log10(np.abs(mixer_gain(net)))
    s11_db = 20 * np.log10(np.abs(net.s[:, 0, 0]))
    in_band = band(f, gain_db, 10e9, 18e9)
    result = {
        "gain_min_db": in_band.min(),
        "gain_flat_db": in_band.max() - in_band.min(),
        "s11_max_db": band(f, s11_db, 11e9, 17e9).max(),
        "mu_min": band(f, mu(net), 1e9, 40e9).min(),
        "mu_band_min": band(f, mu(net), 10e9, 18e9).min(),
    }
    for ghz in (10, 14, 18):
        result[f"gain_{ghz}ghz_db"] = float(np.interp(ghz * 1e9, f, gain_db))
        result[f"s11_{ghz}ghz_db"] = float(np.interp(ghz * 1e9, f, s11_db))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("data", help="wrdata file with frequency and s_1_1 .. s_2_2")
    args = parser.parse_args(argv)
    for name, value in figures(network(args.data)).items():
        emit(name, value)


if __name__ == "__main__":
    main()
