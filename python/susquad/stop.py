import re

import numpy as np

from susquad.errors import StopError
from susquad.waveform import crossings

MIN_PERIODS = 3


def running_period(time, values, start, stop, vdd, name="output"):
    """Median period (s) of the rising vdd/2 crossings between start and stop."""
    edges = crossings(time, values, vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < MIN_PERIODS + 1:
        raise StopError(
            f"{name} has {max(len(edges) - 1, 0)} whole periods between {start:.6g} s and {stop:.6g} s, "
            f"at least {MIN_PERIODS} are needed"
        )
    return float(np.median(np.diff(edges)))


def high_times(time, values, t_stop, vdd, name="output"):
    """Widths (s) of the high pulses at vdd/2 that are still high at t_stop or begin after it."""
    rises = crossings(time, values, vdd / 2, "rise")
    falls = crossings(time, values, vdd / 2, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            raise StopError(f"{name} rises at {rise:.6g} s and never falls again")
        if later[0] > t_stop:
            widths.append(float(later[0] - rise))
    return widths


def narrowest_pulse_pct(time, outputs, t_stop, vdd, periods):
    """Narrowest high pulse at or after t_stop, in percent of each output's own running period.

    outputs and periods map the same names to waveforms and running periods (s).
    Outputs with no pulse left at t_stop add nothing.
    """
    if not outputs:
        raise ValueError("no outputs given")
    narrowest = None
    for name, values in outputs.items():
        period = periods[name]
        if not period > 0:
            raise StopError(f"{name} has no valid running period ({period})")
        for width in high_times(time, values, t_stop, vdd, name):
            share = 100.0 * width / period
            narrowest = share if narrowest is None else min(narrowest, share)
    if narrowest is None:
        raise StopError(f"no output was high at or after {t_stop:.6g} s, so the stop was not exercised")
    return narrowest


def low_after_ns(time, values, t_stop, level, name="output"):
    """Time (ns) from t_stop after which the output stays at or below level to the end of the record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if values[-1] > level:
        raise StopError(f"{name} ends at {values[-1]:.4g} V, above {level:g} V")
    above = np.nonzero(values > level)[0]
    if len(above) == 0:
        return 0.0
    last = int(above[-1])
    crossing = time[last] + (values[last] - level) / (values[last] - values[last + 1]) * (time[last + 1] - time[last])
    return max(0.0, (crossing - t_stop) * 1e9)


_OP_FAILED = re.compile(r"source stepping failed|transient op started|no convergence", re.I)


def check_operating_point(log_text):
    """Raise if an ngspice log shows that the operating point did not converge.

    A failed operating point silently turns into a transient start, which leaves
    every latch wherever the solver dropped it.
    """
    failed = [line.strip() for line in log_text.splitlines() if _OP_FAILED.search(line)]
    if failed:
        raise StopError(f"operating point did not converge: {failed[0]}")
