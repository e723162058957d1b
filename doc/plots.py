# writes doc/img/bands.png and doc/img/startup.png from the waveforms of a finished sign-off run
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from susquad import bands, waveform

CORNERS = {"typ": 1.2, "slow": 1.08, "fast": 1.32}


def plot_bands(runs, output):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.6), sharey=True)
    for axis, (corner, vdd) in zip(axes, CORNERS.items()):
        table = bands.read_band_table(runs / "bands" / corner, vdd)
        for band, row in enumerate(table):
            axis.plot(bands.VCTRL_LEVELS, [row[vctrl] for vctrl in bands.VCTRL_LEVELS], color=plt.cm.viridis(band / 15), marker=".")
        axis.axhline(2.0, color="black", linewidth=0.8, linestyle="--")
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    figure.suptitle("bands 0 (top) to 15 (bottom), extracted core")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_startup(runs, output):
    figure, axes = plt.subplots(2, 1, figsize=(8, 4.5), sharex=True)
    folder = runs / "startup" / "typ"
    for axis, (case, prefix) in zip(axes, (("latched", "l"), ("cold", "c"))):
        names = [f"v({prefix}{phase})" for phase in (0, 90, 180, 270)]
        time, columns = waveform.load(folder / f"startup_{case}.txt", names)
        for name, phase in zip(names, ("clk0", "clk90", "clk180", "clk270")):
            axis.plot(time * 1e9, columns[name], label=phase, linewidth=0.9)
        axis.set_ylabel(f"{case} (V)")
        axis.grid(alpha=0.3)
    axes[0].legend(loc="lower right", ncol=4, fontsize=8)
    axes[1].set_xlabel("time after en (ns)")
    axes[1].set_xlim(0, 6)
    figure.suptitle("start-up at typical, band 1000, vctrl 0.7 V, extracted core")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


parser = argparse.ArgumentParser()
parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "susquad" / "spec")
arguments = parser.parse_args()
plot_bands(arguments.runs, ROOT / "doc" / "img" / "bands.png")
plot_startup(arguments.runs, ROOT / "doc" / "img" / "startup.png")
