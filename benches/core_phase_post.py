import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from susquad import clocks, waveform

# the rail has settled about 5 ns after en; 8 ns to the end holds at least 8 periods at every corner
START, STOP = 8e-9, 16e-9

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
names = ["v(p0)", "v(p90)", "v(p180)", "v(p270)"]
time, columns = waveform.load(folder / "core_phase.txt", names + ["v(vring)"])
inside = (time >= START) & (time <= STOP)
vring = float(numpy.trapezoid(columns["v(vring)"][inside], time[inside]) / (time[inside][-1] - time[inside][0]))

# crossings at mid-swing of the rail: phase_errors takes its level as half the voltage given
phases = clocks.phase_errors(time, [columns[name] for name in names], vring, START, STOP)
for pair, lag in zip(phases.pairs, phases.lags_deg):
    print(f"# {pair.replace('clk', 'p')}: {lag:.3f} deg")
print(f"vring_v = {vring:.4f}")
print(f"freq_ghz = {waveform.frequency(time, columns['v(p0)'], vring / 2, START, STOP) / 1e9:.4f}")
print(f"phase_error_deg = {phases.largest_deg:.4f}")
