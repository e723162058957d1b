import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from susquad import clocks, waveform
from susquad.chain import Chain, search_band, trim_vctrl

TOLERANCE = 0.005
TRIAL_NS = 7.0
MEASURE_NS = 14.0

# the typical trim, where each mismatch sample runs one transient in place of a trim
# search. The samples' mean frequency has its own row, which fails once these go stale
SAMPLE_BAND = 7
SAMPLE_VCTRL = 0.6968

folder = Path(os.environ["SIGNOFF_DIR"])
header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]
vdd = float(os.environ["SIGNOFF_VDD"])

chain = Chain(folder, header, netlist, vdd)
PROBES = ["v(clk0)", "v(clk90)", "v(clk180)", "v(clk270)", "i(vdd)"]


def simulate(name, band, vctrl, stop_ns):
    try:
        return chain.simulate(name, band, vctrl, stop_ns, PROBES)
    except RuntimeError as error:
        sys.exit(str(error))


def frequency_ghz(name, band, vctrl):
    # the rail settles within 0.5% about 5 ns after en at typical, so only the last 2.5 ns count
    time, columns = simulate(name, band, vctrl, TRIAL_NS)
    return waveform.frequency(time, columns["v(clk0)"], vdd / 2, TRIAL_NS * 1e-9 - 2.5e-9, TRIAL_NS * 1e-9) / 1e9


def trim():
    # band by successive approximation at 0.7 V, 0 fastest
    band, trials = search_band(lambda trial: frequency_ghz(f"sar{trial:02d}", trial, 0.7))
    for trial, found in trials.items():
        print(f"# band {trial:2d} at 0.7 V: {found:.4f} GHz")
    print(f"band = {band}")

    # vctrl by secant
    try:
        vctrl, trimmed = trim_vctrl(lambda step, level: frequency_ghz(f"secant{step}", band, level), TOLERANCE)
    except RuntimeError as error:
        sys.exit(str(error))
    print(f"vctrl_trim_v = {vctrl:.4f}")
    return band, vctrl


if os.environ.get("SIGNOFF_SEED"):
    if os.environ.get("SIGNOFF_CORNER") != "typ":
        sys.exit(f"a mismatch sample runs at the typical trim, not at corner {os.environ.get('SIGNOFF_CORNER')}")
    band, vctrl = SAMPLE_BAND, SAMPLE_VCTRL
    print(f"# sample {os.environ['SIGNOFF_SEED']} at the typical trim, band {band} and vctrl {vctrl:.4f} V")
else:
    band, vctrl = trim()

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
