import math

import numpy as np

from susquad.clocks import named
from susquad.errors import SettleError
from susquad.waveform import crossings

SWING_FRACTION = 0.9
MIN_GOOD_CYCLES = 4
DEAD_TAIL_PERIODS = 2.0
PERIOD_LIMIT = 1.5


def output_settle_time(time, values, t0, vdd, name="output"):
    """Absolute time (s) of the first cycle after which every cycle swings at least 90% of vdd."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    edges = crossings(time, values, vdd / 2, "rise")
    edges = edges[edges >= t0]
    if len(edges) == 0:
        raise SettleError(f"{name} never crosses {vdd / 2:g} V rising after {t0:.6g} s")
    if len(edges) < 2:
        raise SettleError(f"{name} has no whole cycle after {t0:.6g} s")

    # check the tail because an output that stops toggling still ends on good cycles
    last_period = edges[-1] - edges[-2]
    if time[-1] - edges[-1] > DEAD_TAIL_PERIODS * last_period:
        raise SettleError(f"{name} stops toggling after {edges[-1]:.6g} s")

    # swing of each cycle between rising crossings
    first = np.searchsorted(time, edges, side="left")
    good = np.zeros(len(edges) - 1, dtype=bool)
    for cycle in range(len(edges) - 1):
        segment = values[first[cycle]:first[cycle + 1]]
        swing = float(segment.max() - segment.min()) if len(segment) else 0.0
        good[cycle] = swing >= SWING_FRACTION * vdd

    # an output held at a rail while the ring starts makes one long full-swing cycle
    periods = np.diff(edges)
    running = float(np.median(periods[-MIN_GOOD_CYCLES:]))
    good &= periods <= PERIOD_LIMIT * running

    if not good[-1]:
        raise SettleError(f"{name} never settles, its last cycle swings less than {SWING_FRACTION:.0%} of vdd")
    bad = np.nonzero(~good)[0]
    settled = int(bad[-1]) + 1 if len(bad) else 0
    remaining = len(good) - settled
    if remaining < MIN_GOOD_CYCLES:
        raise SettleError(
            f"{name} has too few good cycles at the end of the record "
            f"({remaining}, at least {MIN_GOOD_CYCLES} are needed)"
        )
    return float(edges[settled])


def settle_time_ns(time, outputs, t0, vdd):
    """Time in ns after t0 from which every output swings above 90% of vdd."""
    outputs = named(outputs)
    if not outputs:
        raise ValueError("no outputs given")
    latest = max(output_settle_time(time, values, t0, vdd, name) for name, values in outputs)
    return (latest - t0) * 1e9


def worse_settle_ns(cold_ns, latched_ns):
    """The longer of the cold-start and latched-start settling times."""
    for case, value in (("cold", cold_ns), ("latched", latched_ns)):
        if not math.isfinite(value) or value < 0:
            raise SettleError(f"{case} settling time {value} ns is not a valid figure")
    return max(float(cold_ns), float(latched_ns))
