import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from susquad import bands, waveform

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

# measurement windows of each vctrl level
windows = {0.5: (6e-9, 12e-9), 0.7: (14e-9, 17e-9), 0.9: (19e-9, 22e-9)}

table = []
for band in range(16):
    time, columns = waveform.load(folder / f"bands_{band}.txt", ["v(clk0)"])
    row = {vctrl: waveform.frequency(time, columns["v(clk0)"], vdd / 2, *window) / 1e9 for vctrl, window in windows.items()}
    print(f"# band {band:2d}: " + "  ".join(f"{row[vctrl]:.4f}" for vctrl in windows))
    table.append(row)

print(f"lowest_ghz = {bands.lowest_ghz(table):.4f}")
print(f"highest_ghz = {bands.highest_ghz(table):.4f}")
print(f"overlap_pct = {bands.overlap_pct(table):.2f}")
print(f"kvco_mhz_v = {bands.kvco_mhz_v(table):.1f}")
