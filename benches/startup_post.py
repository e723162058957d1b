import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from susquad import settle, start, waveform
from susquad.errors import SettleError, StartError

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

# en rises at 0 in the cold and latched copies; the ramp copy's supply starts at 0
T_START = 0.0
DIVIDE = 4
PHASES = ("0", "90", "180", "270")

times = {}
records = {}
for case, prefix in (("latched", "l"), ("cold", "c"), ("ramp", "r")):
    names = [f"v({prefix}{phase})" for phase in PHASES]
    divided = f"v({prefix}fdiv)"
    supply = ["v(vdd_r)"] if case == "ramp" else []
    time, columns = waveform.load(folder / f"startup_{case}.txt", names + [divided] + supply)
    records[case] = (time, columns, names, divided)
    try:
        times[case] = settle.settle_time_ns(time, [columns[name] for name in names], T_START, vdd)
    except SettleError as error:
        # an output that never settles is reported at the record length, a lower bound
        times[case] = time[-1] * 1e9
        print(f"# {case}: {error}; settle time is at least the {times[case]:.1f} ns record")
    print(f"settle_{case}_ns = {times[case]:.4f}")

print(f"settle_ns = {settle.worse_settle_ns(times['cold'], times['latched']):.4f}")

# every pulse after the start against the settled period, fdiv against four of clk0's;
# a copy whose outputs do not run prints no start figures, and its rows fail unmeasured
shapes = {}
for case, (time, columns, names, divided) in records.items():
    # levels against the supply of the moment, which ramps in the ramp copy
    level = columns["v(vdd_r)"] if case == "ramp" else vdd
    try:
        clocks = {name: columns[name] for name in names}
        periods = {name: start.settled_period(time, values, level, name) for name, values in clocks.items()}
        outputs = dict(clocks, **{divided: columns[divided]})
        periods[divided] = DIVIDE * periods[names[0]]
        narrowest = start.narrowest_pulse_pct(time, outputs, T_START, level, periods)
        runts = start.runt_count(time, outputs, T_START, level)
        order = start.in_phase_order(time, clocks, T_START, level, periods[names[0]])
    except StartError as error:
        print(f"# {case}: {error}; no start figures")
        continue
    shapes[case] = (narrowest, runts, order)
    print(f"{case}_narrowest_pct = {narrowest:.2f}")
    print(f"{case}_runts = {runts}")
    print(f"{case}_order = {int(order)}")

# the start rows read cold and latched together; the ramp rows read the ramp copy's own figures above
if "cold" in shapes and "latched" in shapes:
    print(f"start_narrowest_pct = {min(shapes['cold'][0], shapes['latched'][0]):.2f}")
    print(f"start_runts = {shapes['cold'][1] + shapes['latched'][1]}")
    print(f"start_order = {int(shapes['cold'][2] and shapes['latched'][2])}")
