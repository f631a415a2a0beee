"""Plots of the LNA runs: the typical run, the corners, the drawn cells.

Reads the run folders that `signoff sim signoff/lna.toml BENCH --corner ...`
leaves, and writes small PNG files whose titles name the run.
"""

import argparse
import os
import re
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


CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def corner_file(sim, bench, name, corner):
    path = Path(sim) / "spec" / bench / corner / name
    if not path.is_file():
        raise SystemExit(f"{path}: missing; run `make datasheet` first")
    return path


def corner_plot(sim, bench, name, title, ylabel, curve, out_name, out, xlabel="frequency (GHz)"):
    fig, axis = figure(title, "make datasheet")
    for corner in CORNERS:
        x, y = curve(corner_file(sim, bench, name, corner))
        axis.plot(x, y, label=corner)
    if xlabel.startswith("frequency"):
        axis.axvspan(10, 18, color="0.9")
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / out_name)
    plt.close(fig)


def gain_curve(path):
    net = sparam.network(path)
    return net.f / 1e9, 20 * np.log10(np.abs(sparam.mixer_gain(net)))


def s11_curve(path):
    net = sparam.network(path)
    return net.f / 1e9, 20 * np.log10(np.abs(net.s[:, 0, 0]))


def nf_curve(path):
    table = read(path)
    f = column(table, "frequency")
    return f / 1e9, noise.noise_figure_db(column(table, "onoise_spectrum"), column(table, "onoise_rsig"))


def idd_curve(path):
    found = dict(re.findall(r"^idd_ma_code(\d+) = (\S+)", path.read_text(), re.M))
    if sorted(int(code) for code in found) != list(range(32)):
        raise SystemExit(f"{path}: expected idd_ma_code0 to idd_ma_code31")
    codes = np.arange(32)
    return codes, np.array([float(found[str(code)]) for code in codes])


def compression_curve(path):
    lines = path.read_text().split("\n")
    if not lines or lines[0].split() != ["input_dbm", "gain_db"]:
        raise SystemExit(f"{path}: expected the columns input_dbm gain_db")
    table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    return table[:, 0], table[:, 1]


def plot_corners(runs, out):
    corner_plot(runs, "sp", "sp.dat", "Gain 2*Vout/Vs into 150 fF, extracted RF core", "gain (dB)",
                gain_curve, "gain_corners.png", out)
    corner_plot(runs, "sp", "sp.dat", "S11, extracted RF core", "S11 (dB)",
                s11_curve, "s11_corners.png", out)
    corner_plot(runs, "nf", "nf.dat", "Noise figure, 50 ohm source at 290 K, extracted RF core", "NF (dB)",
                nf_curve, "nf_corners.png", out)
    corner_plot(runs, "idd_code", "run.log", "Supply current against trim code, clock held", "IDD (mA)",
                idd_curve, "idd_code.png", out, xlabel="trim code")
    corner_plot(runs, "model", "compression.dat", "Model gain at 15 GHz against input power", "gain (dB)",
                compression_curve, "p1db_model.png", out, xlabel="available input power (dBm)")


def plot_layout(cell, gds, out):
    """Render a drawn cell with the PDK's layer colours."""
    import klayout.lay as lay

    lyp = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    image = out / f"{cell}_layout.raw.png"
    view.save_image(str(image), 900, 600)
    fig, axis = plt.subplots(figsize=(6, 4.2), dpi=100)
    axis.imshow(plt.imread(image))
    axis.set_axis_off()
    axis.set_title(f"{cell}, drawn ({gds} from make layout at {commit()})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / f"{cell}_layout.png")
    plt.close(fig)
    image.unlink()

    # a palette of 64 colours keeps the file small
    from PIL import Image

    with Image.open(out / f"{cell}_layout.png") as picture:
        small = picture.convert("RGB").convert("P", palette=Image.ADAPTIVE, colors=64)
    small.save(out / f"{cell}_layout.png", optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="folder holding the lna.sim.BENCH run folders, or with --corners the one run folder")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--corners", action="store_true", help="curves at the four corners and the layouts")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if args.corners:
        plot_corners(args.runs, out)
        for cell in ("lna_in", "lna_gain", "lna_sf"):
            plot_layout(cell, Path("build/layout") / f"{cell}.gds", out)
        return
    plot_sparam(args.runs, out)
    plot_noise(args.runs, out)
    plot_tone(args.runs, out)


if __name__ == "__main__":
    main()
