import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from susquad import bands
from susquad.chain import assembly, run
from susquad.errors import MeasurementError

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]


def simulate(name):
    try:
        run(folder, name)
    except RuntimeError as error:
        return str(error)
    if not (folder / f"{name}.txt").is_file():
        return f"{name}: ngspice wrote no {name}.txt, see {name}.log"
    return None


# one deck and one ngspice run for each vctrl level, all three at once
circuit = assembly()
names = []
for vctrl in bands.VCTRL_LEVELS:
    name = Path(bands.bench_file(vctrl)).stem
    (folder / f"{name}.sp").write_text(bands.bench_deck(vctrl, header, netlist, circuit))
    names.append(name)

with ThreadPoolExecutor(len(names)) as pool:
    failures = [failure for failure in pool.map(simulate, names) if failure]
if failures:
    sys.exit("bands: " + "; ".join(failures))

# band table
try:
    table = bands.read_band_table(folder, vdd)
    figures = [
        f"lowest_ghz = {bands.lowest_ghz(table):.4f}",
        f"highest_ghz = {bands.highest_ghz(table):.4f}",
        f"overlap_pct = {bands.overlap_pct(table):.2f}",
        f"kvco_mhz_v = {bands.kvco_mhz_v(table):.1f}",
    ]
except MeasurementError as error:
    sys.exit(f"bands: {error}")

for band, row in enumerate(table):
    print(f"# band {band:2d}: " + "  ".join(f"{row[vctrl]:.4f}" for vctrl in bands.VCTRL_LEVELS))
print("\n".join(figures))
