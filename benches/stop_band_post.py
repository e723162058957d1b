import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from susquad import stop, waveform
from susquad.errors import StopError

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

# timing of benches/stop_band.sp; the window before en falls holds three periods of band 15 at slow
T_FALL = float(os.environ.get("SIGNOFF_TFALL", 26.5e-9))
WINDOW = 4e-9
LOW_LEVEL = 0.1
DIVIDE = 4
BAND = 15

outputs = ["v(clk0)", "v(clk90)", "v(clk180)", "v(clk270)", "v(fdiv)"]
bits = ["v(b3)", "v(b2)", "v(b1)", "v(b0)"]
time, waves = waveform.load(folder / "stop_band.txt", outputs + bits + ["v(xip.sleep)"])

# the band on the bank as en falls, read from the output cells of the logic
at_fall = time.searchsorted(T_FALL)
code = sum(1 << (3 - k) for k, name in enumerate(bits) if waves[name][at_fall] > vdd / 2)
if code != BAND:
    raise StopError(f"band {code:04b} on the bank as en falls, the case needs {BAND:04b}")

# the stop, as in the powerdown bench
periods = {name: stop.running_period(time, waves[name], T_FALL - WINDOW, T_FALL, vdd, name) for name in outputs[:4]}
periods[outputs[4]] = DIVIDE * periods[outputs[0]]
narrowest = stop.narrowest_pulse_pct(time, {name: waves[name] for name in outputs}, T_FALL, vdd, periods)
low = max(stop.low_after_ns(time, waves[name], T_FALL, LOW_LEVEL, name) for name in outputs)

# the first change of any band bit after en falls
changes = []
for name in bits:
    for edge in ("rise", "fall"):
        found = waveform.crossings(time, waves[name], vdd / 2, edge)
        changes.extend(found[found > T_FALL])
if not changes:
    raise StopError(f"the band never changes in the {(time[-1] - T_FALL) * 1e9:.1f} ns after en falls")
hold = (min(changes) - T_FALL) * 1e9

print(f"period_ps = {periods[outputs[0]] * 1e12:.1f}")
print(f"narrowest_pct = {narrowest:.2f}")
print(f"stop_ns = {low:.4f}")
print(f"band_hold_ns = {hold:.4f}")
print(f"hold_margin_ns = {hold - low:.4f}")
