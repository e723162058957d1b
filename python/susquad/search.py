import math
import re
from pathlib import Path

from susquad.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "band_search.sv"
REFERENCE_NS = 10.0
PRESCALE = 4


class SearchRuleError(MeasurementError):
    pass


def read_rule(path=RTL):
    """(THRESHOLD, WINDOW_PERIODS) as the band_search source sets them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SearchRuleError(f"{path}: cannot be read ({error.strerror or error})") from None
    values = []
    for name in ("THRESHOLD", "WINDOW_PERIODS"):
        found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
        if len(found) != 1:
            raise SearchRuleError(f"{path}: {len(found)} settings of parameter {name}, expected one")
        values.append(int(found[0]))
    if values[0] < 1 or values[1] < 1:
        raise SearchRuleError(f"{path}: THRESHOLD {values[0]} and WINDOW_PERIODS {values[1]} must be positive")
    return tuple(values)


def window_edges(ghz, window_periods):
    """fdiv edges, rise and fall, that a window holds for a ring at ghz."""
    if not math.isfinite(ghz) or ghz < 0:
        raise SearchRuleError(f"ring frequency {ghz} GHz is not a frequency")
    return 2 * ghz / PRESCALE * window_periods * REFERENCE_NS


def search_ends(measure, threshold, window_periods):
    """Every band that band_search can end on, and the trial frequencies.

    A window counts the whole number of edges just below or just above what it
    holds, depending on the phase of fdiv, so a trial with a fractional number
    of edges between threshold - 1 and threshold can go either way, and both
    branches are followed. measure(band) gives GHz at 0.7 V; 0 is the fastest band.
    """
    trials = {}
    ends = set()

    def walk(band, bit):
        if bit < 0:
            ends.add(band)
            return
        trial = band | (1 << bit)
        if trial not in trials:
            trials[trial] = measure(trial)
        edges = window_edges(trials[trial], window_periods)
        if math.ceil(edges) >= threshold:
            walk(trial, bit - 1)
        if math.floor(edges) < threshold:
            walk(band, bit - 1)

    walk(0, 3)
    return sorted(ends), trials
