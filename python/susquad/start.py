"""Outputs after en rises: runts, the narrowest pulse and the order of the first pulses.

A swing is read against two levels, 0.3 and 0.7 of vdd. A full edge passes
from below one to above the other, and its time is the vdd/2 crossing on the
way. A runt crosses one level and turns back before reaching the other. vdd
may be a waveform on the same time points, for a supply that ramps.
"""

import numpy as np

from susquad.errors import StartError

LOW = 0.3
HIGH = 0.7
MIN_PERIODS = 4


def _zones(values, vdd):
    """0 below 0.3 vdd, 2 above 0.7 vdd, 1 between."""
    values = np.asarray(values, dtype=float)
    return np.where(values < LOW * vdd, 0, np.where(values > HIGH * vdd, 2, 1))


def _runs(zones):
    """(zone, first index, last index) of each run of equal zones."""
    change = np.nonzero(np.diff(zones))[0] + 1
    starts = np.concatenate(([0], change))
    ends = np.concatenate((change - 1, [len(zones) - 1]))
    return [(int(zones[s]), int(s), int(e)) for s, e in zip(starts, ends)]


def _half_crossing(time, values, first, last, level, rising):
    """Time of the last crossing of level (a value or a waveform) in the given direction between two sample indexes."""
    above = values[first:last + 1] - np.broadcast_to(level, values.shape)[first:last + 1]
    if rising:
        hits = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        hits = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    if len(hits) == 0:
        raise StartError(f"no crossing of half of vdd between {time[first]:.6g} s and {time[last]:.6g} s")
    at = int(hits[-1])
    fraction = -above[at] / (above[at + 1] - above[at])
    at += first
    return float(time[at] + fraction * (time[at + 1] - time[at]))


def swings(time, values, vdd):
    """Full edges and runts of one output.

    Returns (edges, runts): edges is a list of (time, rising) for every passage
    from one outer zone to the other, timed at vdd/2, and runts the times at
    which a swing left an outer zone and came back to it without reaching the
    other.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError(f"time and values differ in shape ({time.shape} and {values.shape})")
    vdd = np.asarray(vdd, dtype=float)
    if vdd.ndim and vdd.shape != values.shape:
        raise ValueError(f"vdd and values differ in shape ({vdd.shape} and {values.shape})")
    runs = _runs(_zones(values, vdd))
    edges = []
    runts = []
    for index, (zone, first, last) in enumerate(runs):
        if zone == 1:
            if index == 0 or index == len(runs) - 1:
                continue
            before, after = runs[index - 1][0], runs[index + 1][0]
            if before == after:
                runts.append(float(time[first]))
            else:
                rising = after == 2
                edges.append((_half_crossing(time, values, first - 1, last + 1, vdd / 2, rising), rising))
        elif index + 1 < len(runs) and runs[index + 1][0] != 1:
            # straight from one outer zone to the other between two samples
            rising = runs[index + 1][0] == 2
            edges.append((_half_crossing(time, values, last, last + 1, vdd / 2, rising), rising))
    return edges, runts


def settled_period(time, values, vdd, name="output", stop=None):
    """Median of the last four rise-to-rise periods (s) up to stop, or the end of the record."""
    rises = np.array([at for at, rising in swings(time, values, vdd)[0] if rising])
    if stop is not None:
        rises = rises[rises <= stop]
    if len(rises) < MIN_PERIODS + 1:
        raise StartError(
            f"{name} has {max(len(rises) - 1, 0)} whole periods in the record, at least {MIN_PERIODS} are needed"
        )
    return float(np.median(np.diff(rises[-(MIN_PERIODS + 1):])))


def pulses(time, values, vdd, start, stop=None):
    """Widths (s) of the whole high and low pulses that begin at or after start and end by stop.

    Returns a list of (width, high).
    """
    edges = [(at, rising) for at, rising in swings(time, values, vdd)[0]
             if at >= start and (stop is None or at <= stop)]
    return [(later - at, rising) for (at, rising), (later, _) in zip(edges, edges[1:])]


def narrowest_pulse_pct(time, outputs, start, vdd, periods, stop=None):
    """Narrowest high or low pulse after start, in percent of each output's running period.

    outputs and periods map the same names to waveforms and periods (s). An
    output with no whole pulse after start is an error, since the start was
    then not seen.
    """
    if not outputs:
        raise ValueError("no outputs given")
    narrowest = None
    for name, values in outputs.items():
        period = periods[name]
        if not period > 0:
            raise StartError(f"{name} has no valid running period ({period})")
        widths = pulses(time, values, vdd, start, stop)
        if not widths:
            raise StartError(f"{name} makes no whole pulse after {start:.6g} s")
        share = 100.0 * min(width for width, _ in widths) / period
        narrowest = share if narrowest is None else min(narrowest, share)
    return narrowest


def runt_count(time, outputs, start, vdd, stop=None):
    """Runts on all outputs that begin at or after start (and by stop)."""
    count = 0
    for values in outputs.values():
        runts = np.array(swings(time, values, vdd)[1])
        keep = runts >= start
        if stop is not None:
            keep &= runts <= stop
        count += int(np.count_nonzero(keep))
    return count


def first_rises(time, outputs, start, vdd, stop=None):
    """Time of each output's first full rise after start."""
    first = {}
    for name, values in outputs.items():
        rises = [at for at, rising in swings(time, values, vdd)[0]
                 if rising and at >= start and (stop is None or at <= stop)]
        if not rises:
            raise StartError(f"{name} never rises after {start:.6g} s")
        first[name] = rises[0]
    return first


def in_phase_order(time, outputs, start, vdd, period, stop=None):
    """True when the first rises come in the outputs' order, turned to any starting phase, within a period.

    outputs is ordered by phase, each lagging the one before by a quarter period.
    """
    first = first_rises(time, outputs, start, vdd, stop)
    names = list(outputs)
    ordered = sorted(names, key=first.get)
    turn = names.index(ordered[0])
    cyclic = names[turn:] + names[:turn]
    spread = first[ordered[-1]] - first[ordered[0]]
    return ordered == cyclic and spread < period
