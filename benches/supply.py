import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from susquad import waveform
from susquad.chain import Chain, trim_vctrl
from susquad.search import read_rule, search_ends

TOLERANCE = 0.001
TRIAL_NS = 6.0
START_NS = 2.0
IBIAS_MA = 0.020

# fdiv into the clock pins of band_search's two counters and its wire, on the logic's supply
FDIV_LOAD = [
    "xrise rise_q rise_qn fdiv vdig vdig vdig 0 sg13g2_dfrbp_1",
    "xfall fall_q fall_qn fdiv vdig vdig vdig 0 sg13g2_dfrbp_1",
    "cfdiv fdiv 0 5f",
]

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])

# from the operating point with en high, where the ring holds its frequency from 2 ns on
chain = Chain(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, running=True,
              extra=FDIV_LOAD)
PROBES = ["v(clk0)", "i(vdd)"]
runs = {}


def measure(band, vctrl):
    """GHz and mA from vdd over whole clk0 periods from START_NS to TRIAL_NS."""
    key = (band, round(vctrl, 6))
    if key not in runs:
        time, columns = chain.simulate(f"band{band:02d}_{len(runs):02d}", band, vctrl, TRIAL_NS, PROBES)
        start, stop = START_NS * 1e-9, TRIAL_NS * 1e-9
        ghz = waveform.frequency(time, columns["v(clk0)"], vdd / 2, start, stop) / 1e9
        supply = -waveform.period_mean(time, columns["i(vdd)"], columns["v(clk0)"], vdd / 2, start, stop)
        runs[key] = (ghz, supply * 1e3)
    return runs[key]


try:
    threshold, window_periods = read_rule()
    ends, trials = search_ends(lambda band: measure(band, 0.7)[0], threshold, window_periods)
    for band, ghz in trials.items():
        print(f"# band {band:2d} at 0.7 V: {ghz:.4f} GHz")
    print(f"# a bit is kept at {threshold} edges in {window_periods} reference periods, "
          f"so the search can end on band {', '.join(str(band) for band in ends)}")

    currents = []
    for band in ends:
        vctrl, ghz = trim_vctrl(lambda step, level: measure(band, level)[0], TOLERANCE)
        supply_ma = measure(band, vctrl)[1] + IBIAS_MA
        print(f"# band {band:2d} at vctrl {vctrl:.4f} V: {ghz:.4f} GHz, {supply_ma:.4f} mA with ibias")
        currents.append(supply_ma)
except (RuntimeError, waveform.MeasurementError) as error:
    sys.exit(f"supply: {error}")

print(f"ends = {len(ends)}")
print(f"supply_ma = {max(currents):.4f}")
