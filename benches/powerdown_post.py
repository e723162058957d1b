import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from susquad import settle, stop, waveform

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

# timing of benches/powerdown.sp
T_RISE = 1e-9
T_FALL = 6.5e-9
T_STEP = 0.61e-9
LOW_LEVEL = 0.1
DIVIDE = 4

COPIES = 4
OUTPUTS = ("0", "90", "180", "270", "fdiv")


def columns(copy):
    return [f"v(c{copy}_{output})" for output in OUTPUTS]


# every copy restarts from the converged operating point with en low
stop.check_operating_point((folder / "run.log").read_text(errors="replace"))

narrowest = None
low_ns = 0.0
for index, copy in enumerate(range(1, COPIES + 1)):
    names = columns(copy)
    time, waves = waveform.load(folder / f"powerdown_{copy}.txt", names)
    outputs = {name: waves[name] for name in names[:5]}

    # restart, identical in every copy up to its stop, so read on the first
    t_stop = T_FALL + index * T_STEP
    if index == 0:
        before = time <= t_stop
        restart = settle.settle_time_ns(time[before], [outputs[name][before] for name in names[:4]], T_RISE, vdd)

    # the stop
    periods = {name: stop.running_period(time, outputs[name], t_stop - 2.5e-9, t_stop, vdd, name) for name in names[:4]}
    periods[names[4]] = DIVIDE * periods[names[0]]
    share = stop.narrowest_pulse_pct(time, outputs, t_stop, vdd, periods)
    narrowest = share if narrowest is None else min(narrowest, share)
    low_ns = max(low_ns, max(stop.low_after_ns(time, values, t_stop, LOW_LEVEL, name) for name, values in outputs.items()))
    print(f"copy_{copy}_narrowest_pct = {share:.2f}")

print(f"restart_ns = {restart:.4f}")
print(f"narrowest_pct = {narrowest:.2f}")
print(f"stop_ns = {low_ns:.4f}")
