import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from susquad import clocks, waveform

TARGET_GHZ = 2.0
TOLERANCE = 0.005
TRIAL_NS = 7.0
MEASURE_NS = 14.0

folder = Path(os.environ["SIGNOFF_DIR"])
header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]
vdd = float(os.environ["SIGNOFF_VDD"])

# the cells come from the netlist, so only the assembly is taken from its file
assembly = "\n".join(line for line in (ROOT / "spice" / "susquad.spice").read_text().splitlines()
                     if not line.lower().startswith(".include"))

BENCH = """tuned {name}
.include {header}
.include {netlist}
{assembly}

* supplies, bias and controls
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
ib vdig ibias 20u
ven en_src 0 pwl(0 0 100p {vdd})
ren en_src en 50
vctrl vctrl_src 0 {vctrl}
rctrl vctrl_src vctrl 50

* band from dc through the kit buffer
{band_sources}

xip clk0 clk90 clk180 clk270 fdiv vctrl ibias en b0 b1 b2 b3 vdd 0 susquad
cl0 clk0 0 25f
cl90 clk90 0 25f
cl180 clk180 0 25f
cl270 clk270 0 25f

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 2p {stop}n
wrdata {name}.txt v(clk0) v(clk90) v(clk180) v(clk270) i(vdd)
.endc
.end
"""


def simulate(name, band, vctrl, stop_ns):
    sources = []
    for bit in range(4):
        level = vdd if (band >> bit) & 1 else 0
        sources.append(f"vb{bit} b{bit}_src 0 {level}\nxdrv{bit} b{bit} b{bit}_src vdig 0 sg13g2_buf_1")
    deck = folder / f"{name}.sp"
    deck.write_text(BENCH.format(name=name, header=header, netlist=netlist, assembly=assembly, vdd=vdd,
                                 vctrl=f"{vctrl:.6f}", band_sources="\n".join(sources), stop=stop_ns))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines() if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|aborted", line)]
    if status or problems:
        sys.exit(f"{name}: ngspice failed ({status}): {problems[:2]}")
    return waveform.load(folder / f"{name}.txt", ["v(clk0)", "v(clk90)", "v(clk180)", "v(clk270)", "i(vdd)"])


def frequency_ghz(name, band, vctrl):
    # the rail settles within 0.5% about 5 ns after en at typical, so only the last 2.5 ns count
    time, columns = simulate(name, band, vctrl, TRIAL_NS)
    return waveform.frequency(time, columns["v(clk0)"], vdd / 2, TRIAL_NS * 1e-9 - 2.5e-9, TRIAL_NS * 1e-9) / 1e9


# band by successive approximation at 0.7 V, 0 fastest
band = 0
for bit in (3, 2, 1, 0):
    trial = band | (1 << bit)
    found = frequency_ghz(f"sar{bit}", trial, 0.7)
    print(f"# band {trial:2d} at 0.7 V: {found:.4f} GHz")
    if found >= TARGET_GHZ:
        band = trial
print(f"band = {band}")

# vctrl by secant
points = [(0.7, frequency_ghz("secant0", band, 0.7))]
points.append((0.75, frequency_ghz("secant1", band, 0.75)))
for step in range(2, 8):
    (v0, f0), (v1, f1) = points[-2], points[-1]
    if abs(f1 - TARGET_GHZ) < TOLERANCE * TARGET_GHZ:
        break
    if f1 == f0:
        sys.exit(f"vctrl search stalled at {v1:.3f} V ({f1:.4f} GHz)")
    vnext = min(1.1, max(0.3, v1 + (TARGET_GHZ - f1) * (v1 - v0) / (f1 - f0)))
    points.append((vnext, frequency_ghz(f"secant{step}", band, vnext)))
vctrl, trimmed = points[-1]
if abs(trimmed - TARGET_GHZ) >= TOLERANCE * TARGET_GHZ:
    sys.exit(f"band {band} did not trim to {TARGET_GHZ} GHz: {trimmed:.4f} GHz at {vctrl:.3f} V")
print(f"vctrl_trim_v = {vctrl:.4f}")

# measured transient
time, columns = simulate("measured", band, vctrl, MEASURE_NS)
names = ["v(clk0)", "v(clk90)", "v(clk180)", "v(clk270)"]
start, stop = 6e-9, MEASURE_NS * 1e-9
phases = clocks.phase_errors(time, [columns[name] for name in names], vdd, start, stop)
duties = clocks.duty_cycles(time, [columns[name] for name in names], vdd, start, stop)
inside = (time >= start) & (time <= stop)
supply_ma = -numpy.trapezoid(columns["i(vdd)"][inside], time[inside]) / (time[inside][-1] - time[inside][0]) * 1e3
print(f"freq_ghz = {waveform.frequency(time, columns['v(clk0)'], vdd / 2, start, stop) / 1e9:.4f}")
print(f"phase_error_deg = {phases.largest_deg:.4f}")
for duty in duties:
    print(f"duty_pct = {duty:.3f}")
print(f"supply_ma = {supply_ma:.4f}")
