"""Noise figure from ngspice's .noise output.

NF is the total output noise over the part that the 50 ohm source resistor
alone gives, with that resistor held at 290 K by the bench.
"""

import argparse

import numpy as np

from meas.wrdata import MeasureError, band, column, emit, read


def noise_figure_db(total, source):
    if np.any(source <= 0) or np.any(total < source):
        raise MeasureError("source noise is zero or exceeds the total")
    return 10 * np.log10((total / source) ** 2)


def parse_group(text):
    """'m1=onoise_a+onoise_b' gives ('m1', ['onoise_a', 'onoise_b'])."""
    label, _, vectors = text.partition("=")
    names = [name for name in vectors.split("+") if name]
    if not label or not names:
        raise MeasureError(f"group '{text}' is not LABEL=VECTOR[+VECTOR...]")
    return label, names


def figures(table, source="onoise_rsig", groups=()):
    f = column(table, "frequency")
    total = column(table, "onoise_spectrum")
    nf = noise_figure_db(total, column(table, source))
    result = {"nf_max_db": band(f, nf, 10e9, 18e9).max()}
    for ghz in (10, 14, 18):
        result[f"nf_{ghz}ghz_db"] = float(np.interp(ghz * 1e9, f, nf))
        total_at = float(np.interp(ghz * 1e9, f, total)) ** 2
        for label, names in groups:
            power = sum(float(np.interp(ghz * 1e9, f, column(table, name))) ** 2 for name in names)
            result[f"share_{label}_{ghz}ghz_pct"] = 100 * power / total_at
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("data", help="wrdata file of the noise spectra")
    parser.add_argument("--source", default="onoise_rsig", help="vector of the source resistor")
    parser.add_argument("--group", action="append", default=[],
                        help="LABEL=VECTOR[+VECTOR...], printed as a share of the output noise")
    args = parser.parse_args(argv)
    groups = [parse_group(text) for text in args.group]
    for name, value in figures(read(args.data), args.source, groups).items():
        emit(name, value)


if __name__ == "__main__":
    main()
