import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from susquad import latches, settle, start, stop, waveform
from susquad.errors import StopError

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

# timing of benches/powerdown.sp, where make stop-slowest moves the stop later
T_RISE = 1e-9
T_FALL = float(os.environ.get("SIGNOFF_TFALL", 8e-9))
T_STEP = float(os.environ.get("SIGNOFF_TSTEP", 0.61e-9))
T_REARM = float(os.environ.get("SIGNOFF_TREARM", 4e-9))
WINDOW = max(2.5e-9, 3 * T_STEP)
LOW_LEVEL = 0.1
DIVIDE = 4

COPIES = 4
OUTPUTS = ("0", "90", "180", "270", "fdiv")
PHASES = OUTPUTS[:4]


def columns(copy):
    return [f"v(c{copy}_{output})" for output in OUTPUTS]


def hold_timings(copy, after, setting):
    """Latch margins of every buffer of a copy, for a stop (setting) or a release after a time."""
    inner = ["mid"] + list(latches.STAGES)
    names = [f"v(xip{copy}.xbuf{phase}.{node})" for phase in PHASES for node in inner]
    time, waves = waveform.load(folder / f"powerdown_latches_{copy}.txt", names)
    timings = []
    for phase in PHASES:
        nodes = {node: waves[f"v(xip{copy}.xbuf{phase}.{node})"] for node in inner}
        timings.append(latches.hold_timing(time, nodes, vdd, after, setting))
    return timings


def print_timing(prefix, timing):
    print(f"{prefix}_resolve_ps = {timing['resolve']:.1f}")
    for name in ("held", "master2", "hold"):
        print(f"{prefix}_{name}_margin_ps = {timing[name]:.1f}")


def print_worst(prefix, cases):
    """Worst margins over the cases. A record that ends before a last latch's
    window closes leaves that copy unread, which is said in a comment, since no
    row takes these figures."""
    timings = []
    for copy, after, setting in cases:
        try:
            timings.extend(hold_timings(copy, after, setting))
        except StopError as error:
            print(f"# {prefix} margins of copy {copy} not read: {error}")
    if timings:
        print_timing(prefix, latches.worst(timings))


# every copy restarts from the converged operating point with en low
stop.check_operating_point((folder / "run.log").read_text(errors="replace"))

narrowest = None
low_ns = 0.0
low_periods = 0.0
margins = []
for index, copy in enumerate(range(1, COPIES + 1)):
    names = columns(copy)
    sleep = f"v(xip{copy}.sleep)"
    time, waves = waveform.load(folder / f"powerdown_{copy}.txt", names + [sleep])
    outputs = {name: waves[name] for name in names[:5]}

    # restart, identical in every copy up to its stop, so read on the first
    t_stop = T_FALL + index * T_STEP
    if index == 0:
        before = time <= t_stop
        restart = settle.settle_time_ns(time[before], [outputs[name][before] for name in names[:4]], T_RISE, vdd)

    # the stop
    periods = {name: stop.running_period(time, outputs[name], t_stop - WINDOW, t_stop, vdd, name) for name in names[:4]}
    periods[names[4]] = DIVIDE * periods[names[0]]
    share = stop.narrowest_pulse_pct(time, outputs, t_stop, vdd, periods)
    narrowest = share if narrowest is None else min(narrowest, share)
    low = max(stop.low_after_ns(time, values, t_stop, LOW_LEVEL, name) for name, values in outputs.items())
    low_ns = max(low_ns, low)
    low_periods = max(low_periods, low * 1e-9 / periods[names[0]])
    print(f"copy_{copy}_narrowest_pct = {share:.2f}")

    # margin from the last held output to sleep
    rises = waveform.crossings(time, waves[sleep], vdd / 2, "rise")
    rises = rises[rises > t_stop]
    if len(rises):
        sleep_ns = (rises[0] - t_stop) * 1e9
        margins.append(sleep_ns - low)
        if copy == 1:
            print(f"sleep_ns = {sleep_ns:.4f}")
    else:
        print(f"# copy {copy}: sleep still low at the end of the record, {(time[-1] - t_stop) * 1e9:.2f} ns after en fell")

# the restart's pulses, against the period before the stop, with fdiv at four of clk0's
names = columns(1)
time, waves = waveform.load(folder / "powerdown_1.txt", names)
window = (T_FALL - WINDOW, T_FALL)
periods = {name: stop.running_period(time, waves[name], *window, vdd, name) for name in names[:4]}
periods[names[4]] = DIVIDE * periods[names[0]]
restart_shape = (
    start.narrowest_pulse_pct(time, waves, T_RISE, vdd, periods, T_FALL),
    start.runt_count(time, waves, T_RISE, vdd, T_FALL),
    start.in_phase_order(time, {name: waves[name] for name in names[:4]}, T_RISE, vdd, periods[names[0]], T_FALL),
)

# the fifth copy stops with the first and comes up again before sleep
names = columns(5)
sleep = "v(xip5.sleep)"
time, waves = waveform.load(folder / "powerdown_5.txt", names + [sleep])
t_rearm = T_FALL + T_REARM
rises = waveform.crossings(time, waves[sleep], vdd / 2, "rise")
early = rises[(rises > T_FALL) & (rises < t_rearm)]
if len(early):
    raise StopError(f"copy 5: sleep rose {(early[0] - T_FALL) * 1e9:.2f} ns after en fell, before en rose again, so the case is a restart from sleep")
outputs = {name: waves[name] for name in names}
periods = {name: start.settled_period(time, outputs[name], vdd, name) for name in names[:4]}
periods[names[4]] = DIVIDE * periods[names[0]]
rearm_shape = (
    start.narrowest_pulse_pct(time, outputs, t_rearm, vdd, periods),
    start.runt_count(time, outputs, t_rearm, vdd),
    start.in_phase_order(time, {name: outputs[name] for name in names[:4]}, t_rearm, vdd, periods[names[0]]),
)
rearm_ns = settle.settle_time_ns(time, [outputs[name] for name in names[:4]], t_rearm, vdd)

# the hold flip-flops: the stop in copies 1 to 4, the release from sleep in copy 1
# and the release before sleep in copy 5
print_worst("stop", [(copy, T_FALL + (copy - 1) * T_STEP, True) for copy in range(1, COPIES + 1)])
print_worst("restart", [(1, T_RISE, False)])
latch_time, holds = waveform.load(folder / "powerdown_latches_5.txt", [f"v(xip5.xbuf{phase}.hold)" for phase in PHASES])
set_before = all(numpy.interp(t_rearm, latch_time, values) > latches.SETTLED * vdd for values in holds.values())
if set_before:
    print_worst("rearm", [(5, t_rearm, False)])
else:
    print(f"# copy 5: en rose again {T_REARM * 1e9:.1f} ns after it fell, before every hold had set, so no release margins")

print(f"restart_ns = {restart:.4f}")
print(f"rearm_ns = {rearm_ns:.4f}")
print(f"restart_from_sleep_narrowest_pct = {restart_shape[0]:.2f}")
print(f"rearm_narrowest_pct = {rearm_shape[0]:.2f}")
print(f"restart_narrowest_pct = {min(restart_shape[0], rearm_shape[0]):.2f}")
print(f"restart_runts = {restart_shape[1] + rearm_shape[1]}")
print(f"restart_order = {int(restart_shape[2] and rearm_shape[2])}")
print(f"narrowest_pct = {narrowest:.2f}")
print(f"stop_ns = {low_ns:.4f}")
print(f"stop_periods = {low_periods:.2f}")
if len(margins) == COPIES:
    print(f"sleep_margin_ns = {min(margins):.4f}")
else:
    print(f"# no sleep margin: sleep rose within the record in {len(margins)} of {COPIES} copies")
