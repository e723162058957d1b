import math
from collections.abc import Mapping
from pathlib import Path

from susquad.errors import BandTableError, MeasurementError
from susquad.waveform import crossings, load, window

VCTRL_LEVELS = (0.5, 0.7, 0.9)
VCTRL_SPAN = VCTRL_LEVELS[2] - VCTRL_LEVELS[0]
BENCH_BANDS = 16
MIN_PERIODS = 3

# schedule of benches/bands.sp, one transient a vctrl level with bands 0 to 15 inside it
# band k is measured from first + k*settle + unit*(k + growth*k*(k-1)/2) for
# unit*(1 + growth*k), as the period grows by about 7% a band with the bank
BENCH_FIRST = 6e-9
BENCH_SETTLE = 1.5e-9
BENCH_GROWTH = 0.072

# five periods of band 0 at the slow corner, which leaves four whole periods in every window
BENCH_UNIT = {0.5: 3.6e-9, 0.7: 2.45e-9, 0.9: 2.1e-9}


def bench_windows():
    """{(band, vctrl): (start, stop)} in seconds from the start of that level's transient."""
    windows = {}
    for vctrl in VCTRL_LEVELS:
        unit = BENCH_UNIT[vctrl]
        for band in range(BENCH_BANDS):
            start = BENCH_FIRST + band * BENCH_SETTLE + unit * (band + BENCH_GROWTH * band * (band - 1) / 2)
            windows[band, vctrl] = (start, start + unit * (1 + BENCH_GROWTH * band))
    return windows


BENCH_WINDOWS = bench_windows()


def bench_file(vctrl):
    return f"bands_{round(vctrl * 1000)}.txt"


def read_band_table(folder, vdd, windows=BENCH_WINDOWS):
    """{vctrl: GHz} for each band, from the bands_MV.txt files of one bands run."""
    count = 1 + max(band for band, _ in windows)
    table = [{} for _ in range(count)]
    for vctrl in sorted({vctrl for _, vctrl in windows}):
        time, columns = load(Path(folder) / bench_file(vctrl), ["v(clk0)"])
        edges = crossings(time, columns["v(clk0)"], vdd / 2, "rise")
        for (band, level), (start, stop) in windows.items():
            if level != vctrl:
                continue
            inside = window(edges, start, stop)
            periods = len(inside) - 1
            if periods < MIN_PERIODS:
                raise MeasurementError(
                    f"band {band} at vctrl {vctrl} V has {max(periods, 0)} whole periods from "
                    f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns, at least {MIN_PERIODS} are needed"
                )
            table[band][vctrl] = periods / (inside[-1] - inside[0]) / 1e9
    return table


def capture_mhz(f05_ghz, f07_ghz, f09_ghz, target_ghz=2.0):
    """Margin in MHz by which the 0.5 V to 0.9 V tuning range spans the target.

    A negative figure is valid and means the target lies outside the range.
    """
    for label, value in (("f(0.5)", f05_ghz), ("f(0.7)", f07_ghz), ("f(0.9)", f09_ghz), ("target", target_ghz)):
        _check_frequency(label, value, MeasurementError)
    target = target_ghz * 1000.0
    return min(target - f05_ghz * 1000.0, f09_ghz * 1000.0 - target)


def band_rows(table):
    """(f(0.5), f(0.7), f(0.9)) in GHz for each band, band 0 first, checked for order."""
    if isinstance(table, Mapping):
        codes = sorted(table)
        if codes != list(range(len(codes))):
            raise BandTableError(f"band codes must run from 0 without gaps, got {codes}")
        entries = [table[code] for code in codes]
    else:
        entries = list(table)
    if len(entries) < 2:
        raise BandTableError(f"need at least two bands, got {len(entries)}")

    rows = [_row(band, entry) for band, entry in enumerate(entries)]
    for band in range(len(rows) - 1):
        if not rows[band + 1][1] < rows[band][1]:
            raise BandTableError(
                f"bands are not monotonic, band {band + 1} gives {rows[band + 1][1]:.4f} GHz at 0.7 V, "
                f"not below band {band} at {rows[band][1]:.4f} GHz"
            )
    return rows


def overlap_pct(table):
    """Smallest overlap of adjacent bands, in percent of the band step at 0.7 V."""
    rows = band_rows(table)
    return min(
        (slower[2] - faster[0]) / (faster[1] - slower[1]) * 100.0
        for faster, slower in zip(rows, rows[1:])
    )


def lowest_ghz(table):
    return min(row[0] for row in band_rows(table))


def highest_ghz(table):
    return max(row[2] for row in band_rows(table))


def nearest_band(table, target_ghz=2.0):
    """Band whose f(0.7) is nearest the target."""
    rows = band_rows(table)
    return min(range(len(rows)), key=lambda band: abs(rows[band][1] - target_ghz))


def kvco_mhz_v(table, target_ghz=2.0):
    """Tuning gain in MHz/V over 0.5 V to 0.9 V on the band nearest the target."""
    row = band_rows(table)[nearest_band(table, target_ghz)]
    return (row[2] - row[0]) * 1000.0 / VCTRL_SPAN


def _row(band, entry):
    if isinstance(entry, Mapping):
        values = []
        for level in VCTRL_LEVELS:
            matches = [key for key in entry if math.isclose(float(key), level, abs_tol=1e-6)]
            if len(matches) != 1:
                raise BandTableError(f"band {band} has no single entry for vctrl {level} V")
            values.append(entry[matches[0]])
    else:
        values = list(entry)
        if len(values) != len(VCTRL_LEVELS):
            raise BandTableError(f"band {band} has {len(values)} frequencies, expected 3")
    for level, value in zip(VCTRL_LEVELS, values):
        _check_frequency(f"band {band} at {level} V", value, BandTableError)
    return tuple(float(value) for value in values)


def _check_frequency(label, value, error):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise error(f"{label} is {value!r}, not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise error(f"{label} is {value!r}, it must be finite and positive")
