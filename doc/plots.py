# writes the datasheet's plots in doc/img from the waveforms and logs of a finished sign-off run
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from susquad import bands, waveform
from susquad.ringmodel import Fit

CORNERS = {"typ": 1.2, "slow": 1.08, "fast": 1.32}
PARAMETERS = ("I07_UA", "SLOPE_UA_V", "CURVE_UA_V2", "K_V", "SWING_EXP", "C0_FF", "CU_FF")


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
    figure, axes = plt.subplots(3, 1, figsize=(8, 6.2), sharex=True)
    folder = runs / "startup" / "typ"
    cases = (("latched", "l", "latched"), ("cold", "c", "cold"), ("ramp", "r", "vdd ramp"))
    for axis, (case, prefix, label) in zip(axes, cases):
        names = [f"v({prefix}{phase})" for phase in (0, 90, 180, 270)] + [f"v({prefix}fdiv)"]
        time, columns = waveform.load(folder / f"startup_{case}.txt", names)
        for name, phase in zip(names, ("clk0", "clk90", "clk180", "clk270", "fdiv")):
            axis.plot(time * 1e9, columns[name], label=phase, linewidth=0.9, linestyle="--" if phase == "fdiv" else "-")
        axis.set_ylabel(f"{label} (V)")
        axis.grid(alpha=0.3)
    axes[0].legend(loc="lower right", ncol=5, fontsize=7)
    axes[2].set_xlabel("time after en rises, or after vdd starts its 2 ns ramp with en tied high (ns)")
    axes[2].set_xlim(0, 7)
    figure.suptitle("start-up at typical, band 1000, vctrl 0.7 V, extracted core")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_mismatch(runs, output):
    with open(runs / "values.csv", newline="") as handle:
        samples = [(int(row["where"].split()[-1]), float(row["value"])) for row in csv.DictReader(handle)
                   if row["row"] == "phase_error_mismatch"]
    if len(samples) != 30:
        raise SystemExit(f"expected 30 mismatch samples in values.csv, found {len(samples)}")
    samples.sort()
    numbers = [number for number, _ in samples]
    frequencies = []
    for number in numbers:
        text = (runs / "tuned" / f"typ_sample_{number}" / "command.log").read_text()
        found = re.search(r"^freq_ghz = ([0-9.]+)$", text, re.MULTILINE)
        if not found:
            raise SystemExit(f"sample {number} printed no frequency")
        frequencies.append(float(found.group(1)))

    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    axes[0].bar(numbers, [value for _, value in samples], color="tab:blue")
    axes[0].axhline(6.0, color="black", linewidth=0.8, linestyle="--")
    axes[0].set_ylabel("phase error (deg)")
    axes[0].set_ylim(0, 6.5)
    axes[1].plot(numbers, frequencies, "o", color="tab:blue", markersize=4)
    axes[1].axhline(2.0, color="black", linewidth=0.8, linestyle="--")
    axes[1].set_ylabel("frequency (GHz)")
    axes[1].set_xlabel("mismatch sample")
    for axis in axes:
        axis.grid(alpha=0.3, axis="y")
    figure.suptitle("30 fixed-seed mismatch samples at typical, typical trim, extracted core")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_modes(runs, output):
    # copy 2 of the powerdown bench: restart at 1 ns, en falls at 8.61 ns; and the stop_band bench
    folder = runs / "powerdown" / "typ"
    labels = ("clk0", "clk90", "clk180", "clk270", "fdiv")
    names = [f"v(c2_{output})" for output in ("0", "90", "180", "270", "fdiv")]
    time, columns = waveform.load(folder / "powerdown_2.txt", names)
    figure, axes = plt.subplots(3, 1, figsize=(8, 6.6))
    for axis, (start, stop, title) in zip(axes, ((0.5, 5.5, "restart from power-down, en rises at 1 ns"), (8, 12, "stop on band 1000, en falls at 8.61 ns"))):
        shown = (time >= start * 1e-9) & (time <= stop * 1e-9)
        for name, label in zip(names, labels):
            axis.plot(time[shown] * 1e9, columns[name][shown], label=label, linewidth=0.9, linestyle="--" if label == "fdiv" else "-")
        axis.set_title(title, fontsize=9)
    names = ["v(clk0)", "v(clk90)", "v(clk180)", "v(clk270)", "v(fdiv)"]
    bits = ["v(b3)", "v(b2)", "v(b1)", "v(b0)"]
    time, columns = waveform.load(runs / "stop_band" / "typ" / "stop_band.txt", names + bits)
    shown = (time >= 24e-9) & (time <= time[-1])
    axis = axes[2]
    for name, label in zip(names, labels):
        axis.plot(time[shown] * 1e9, columns[name][shown], label=label, linewidth=0.9, linestyle="--" if label == "fdiv" else "-")
    code = sum((columns[bit] > CORNERS["typ"] / 2).astype(int) << (3 - k) for k, bit in enumerate(bits))
    band_axis = axis.twinx()
    band_axis.step(time[shown] * 1e9, code[shown], where="post", color="black", linewidth=1.2)
    band_axis.set_ylim(-1, 17)
    band_axis.set_ylabel("band")
    axis.set_title("stop with band_search driving band 1111, en falls at 26.5 ns", fontsize=9)
    for axis in axes:
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
    axes[0].legend(loc="upper right", ncol=5, fontsize=7)
    axes[2].set_xlabel("time (ns)")
    figure.suptitle("power-down and stop_band benches at typical, vctrl 0.9 and 0.7 V, extracted core")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def read_model(folder):
    text = (folder / "command.log").read_text()
    values = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.MULTILINE))
    fit = Fit.from_parameters({name: float(values[name.lower()]) for name in PARAMETERS})
    measured = {int(band): float(ghz) for band, ghz in
                re.findall(r"^# band +(\d+) at 0.7 V: transistors ([0-9.]+) GHz", text, re.MULTILINE)}
    measured.update({int(band): float(ghz) for band, ghz in
                     re.findall(r"^# fit band +(\d+) at 0.7 V: ([0-9.]+) GHz", text, re.MULTILINE)})
    return fit, measured, int(values["band"])


def plot_model(runs, output):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), sharey=True)
    for axis, (corner, vdd) in zip(axes, CORNERS.items()):
        fit, measured, chosen = read_model(runs / "model" / corner)
        table = bands.read_band_table(runs / "bands" / corner, vdd)
        axis.plot(range(16), [fit.ghz(band, 0.7) for band in range(16)], color="black", linewidth=1, label="model")
        axis.plot(range(16), [row[0.7] for row in table], "o", markersize=3, color="tab:gray",
                  label="bands bench")
        axis.plot(list(measured), list(measured.values()), "o", color="tab:red", markersize=5,
                  fillstyle="none", label="model bench")
        axis.axvline(chosen, color="tab:red", linewidth=0.6, linestyle=":")
        axis.axhline(2.0, color="black", linewidth=0.8, linestyle="--")
        axis.set_title(f"{corner}, band {chosen} chosen")
        axis.set_xlabel("band")
        axis.set_xticks(range(0, 16, 3))
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency at vctrl 0.7 V (GHz)")
    axes[0].legend(fontsize=7)
    figure.suptitle("model fitted at bands 0 and 15 against the extracted core")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


parser = argparse.ArgumentParser()
parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "susquad" / "spec")
arguments = parser.parse_args()
plot_bands(arguments.runs, ROOT / "doc" / "img" / "bands.png")
plot_startup(arguments.runs, ROOT / "doc" / "img" / "startup.png")
plot_mismatch(arguments.runs, ROOT / "doc" / "img" / "mismatch.png")
plot_model(arguments.runs, ROOT / "doc" / "img" / "model.png")
plot_modes(arguments.runs, ROOT / "doc" / "img" / "modes.png")
