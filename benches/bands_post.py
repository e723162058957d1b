import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from susquad import bands

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

table = bands.read_band_table(folder, vdd)
for band, row in enumerate(table):
    print(f"# band {band:2d}: " + "  ".join(f"{row[vctrl]:.4f}" for vctrl in bands.VCTRL_LEVELS))

print(f"lowest_ghz = {bands.lowest_ghz(table):.4f}")
print(f"highest_ghz = {bands.highest_ghz(table):.4f}")
print(f"overlap_pct = {bands.overlap_pct(table):.2f}")
print(f"kvco_mhz_v = {bands.kvco_mhz_v(table):.1f}")
