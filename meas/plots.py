"""Main plots of the typical run: gain and S11, noise figure, the tone.

Reads the run folders that `signoff sim signoff/lna.toml BENCH --corner tt`
leaves, and writes small PNG files whose titles name the run.
"""

import argparse
import subprocess
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from meas import noise, sparam, tone  # noqa: E402
from meas.wrdata import column, read  # noqa: E402


def run_file(runs, bench, name, corner="tt"):
    path = Path(runs) / f"lna.sim.{bench}" / "spec" / bench / corner / name
    if not path.is_file():
        raise SystemExit(f"{path}: missing; run `signoff sim signoff/lna.toml {bench} --corner {corner}` first")
    return path


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit("plots name the commit of their run, and git gave none")
    return result.stdout.strip()


def figure(title, command):
    fig, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.set_title(f"{title} ({command} at {commit()})", fontsize=9)
    axis.grid(True, alpha=0.3)
    return fig, axis


def plot_sparam(runs, out):
    net = sparam.network(run_file(runs, "sp", "sp.dat"))
    ghz = net.f / 1e9
    fig, axis = figure("Gain 2*Vout/Vs into 150 fF and S11, extracted RF core, tt", "signoff sim sp")
    axis.plot(ghz, 20 * np.log10(np.abs(sparam.mixer_gain(net))), label="gain into 150 fF")
    axis.plot(ghz, 20 * np.log10(np.abs(net.s[:, 0, 0])), label="S11")
    axis.axvspan(10, 18, color="0.9")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_xlim(0.5, 40)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "gain_s11_tt.png")


def plot_noise(runs, out):
    table = read(run_file(runs, "nf", "nf.dat"))
    f = column(table, "frequency")
    nf = noise.noise_figure_db(column(table, "onoise_spectrum"), column(table, "onoise_rsig"))
    fig, axis = figure("Noise figure, 50 ohm source at 290 K, extracted RF core, tt", "signoff sim nf")
    axis.plot(f / 1e9, nf)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    fig.tight_layout()
    fig.savefig(out / "nf_tt.png")


def plot_tone(runs, out):
    table = read(run_file(runs, "main", "main.dat"))
    time = column(table, "time")
    tone_off, _ = tone.tone_end(time, column(table, "v(tone)"))
    grid, values = tone.window(time, column(table, "v(rfout)"), tone_off - 3.2e-9, tone_off + 2e-9)
    fig, axis = figure("RFOUT, 14 GHz tone and ring-down, extracted RF core, tt", "signoff sim main")
    axis.plot((grid - tone_off) * 1e9, values * 1e3)
    axis.set_xlabel("time from tone off (ns)")
    axis.set_ylabel("v(rfout) (mV)")
    fig.tight_layout()
    fig.savefig(out / "tone_tt.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="folder holding the lna.sim.BENCH run folders")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_sparam(args.runs, out)
    plot_noise(args.runs, out)
    plot_tone(args.runs, out)


if __name__ == "__main__":
    main()
