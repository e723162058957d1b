from collections.abc import Mapping
from typing import NamedTuple

import numpy as np

from susquad.errors import MeasurementError, PhaseOrderError
from susquad.waveform import crossings, window

CLOCK_NAMES = ("clk0", "clk90", "clk180", "clk270")
MIN_PHASE_PERIODS = 8
MIN_DUTY_PERIODS = 2
LAG_LOW_DEG = 45.0
LAG_HIGH_DEG = 135.0


class PhaseErrors(NamedTuple):
    pairs: tuple
    lags_deg: tuple
    errors_deg: tuple
    largest_deg: float


def named(signals, default_names=CLOCK_NAMES):
    """(name, values) pairs from a mapping, or from a sequence given in clock order."""
    if isinstance(signals, Mapping):
        return list(signals.items())
    signals = list(signals)
    if len(signals) == len(default_names):
        return list(zip(default_names, signals))
    return [(f"output{index}", values) for index, values in enumerate(signals)]


def phase_errors(time, clocks, vdd, start=None, stop=None):
    """Adjacent-phase errors of four clocks given as clk0, clk90, clk180, clk270.

    Each later phase must lag the one before it by about 90 degrees of the
    local period, measured at rising vdd/2 crossings over whole periods.
    """
    clocks = named(clocks)
    if len(clocks) != 4:
        raise ValueError(f"phase error needs four clocks, got {len(clocks)}")
    level = vdd / 2

    edges = []
    for name, values in clocks:
        rising = crossings(time, values, level, "rise")
        inside = window(rising, start, stop)
        if len(inside) - 1 < MIN_PHASE_PERIODS:
            raise MeasurementError(
                f"{name} has too few whole periods in the window "
                f"({max(len(inside) - 1, 0)}, at least {MIN_PHASE_PERIODS} are needed)"
            )
        edges.append((name, rising, inside))

    # lag of the next phase behind each rising edge, per period
    pairs = []
    lags = []
    for index, (name, _, inside) in enumerate(edges):
        next_name, next_rising, _ = edges[(index + 1) % 4]
        begin = inside[:-1]
        period = np.diff(inside)
        follow = np.searchsorted(next_rising, begin, side="right")
        if np.any(follow >= len(next_rising)):
            late = begin[follow >= len(next_rising)][0]
            raise PhaseOrderError(f"{next_name} has no rising edge after the {name} edge at {late:.6g} s")
        pairs.append(f"{name}->{next_name}")
        lags.append((next_rising[follow] - begin) / period * 360.0)

    means = [float(np.mean(lag)) for lag in lags]
    shown = ", ".join(f"{mean:.1f}" for mean in means)

    # a reversed ring shows lags near 270 degrees and must never pass as a small error
    if all(360.0 - LAG_HIGH_DEG <= mean <= 360.0 - LAG_LOW_DEG for mean in means):
        first, second = edges[0][0], edges[1][0]
        raise PhaseOrderError(
            f"phase order is reversed, {second} leads {first} (lags {shown} deg, expected 90)"
        )
    for pair, lag, (_, _, inside) in zip(pairs, lags, edges):
        outside = (lag < LAG_LOW_DEG) | (lag > LAG_HIGH_DEG)
        if np.any(outside):
            position = int(np.argmax(outside))
            raise PhaseOrderError(
                f"not a quadrature sequence, {pair} lags {lag[position]:.1f} deg "
                f"at {inside[position]:.6g} s (lags {shown} deg, expected 90)"
            )

    errors = [abs(mean - 90.0) for mean in means]
    return PhaseErrors(tuple(pairs), tuple(means), tuple(errors), max(errors))


def duty_cycle(time, values, level, start=None, stop=None, name="clock"):
    """High time over period at level in percent, averaged over whole periods in the window."""
    rising = window(crossings(time, values, level, "rise"), start, stop)
    if len(rising) - 1 < MIN_DUTY_PERIODS:
        raise MeasurementError(
            f"{name} has too few whole periods in the window "
            f"({max(len(rising) - 1, 0)}, at least {MIN_DUTY_PERIODS} are needed)"
        )
    falling = crossings(time, values, level, "fall")

    begin = rising[:-1]
    end = rising[1:]
    follow = np.searchsorted(falling, begin, side="right")
    fall = falling[np.minimum(follow, len(falling) - 1)] if len(falling) else end
    missing = (follow >= len(falling)) | (fall >= end)
    if np.any(missing):
        raise MeasurementError(
            f"{name} has no falling edge in the period from {begin[np.argmax(missing)]:.6g} s"
        )
    return float(np.mean((fall - begin) / (end - begin)) * 100.0)


def duty_cycles(time, clocks, vdd, start=None, stop=None):
    """Duty cycle in percent of each clock at vdd/2, in the order given."""
    return [duty_cycle(time, values, vdd / 2, start, stop, name) for name, values in named(clocks)]


def worst_duty(values):
    """The duty cycle furthest from 50%."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no duty cycles given")
    return max(values, key=lambda value: abs(value - 50.0))
