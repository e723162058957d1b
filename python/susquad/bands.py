import math
from collections.abc import Mapping
from pathlib import Path

from susquad.errors import BandTableError, MeasurementError
from susquad.waveform import frequency, load

VCTRL_LEVELS = (0.5, 0.7, 0.9)
VCTRL_SPAN = VCTRL_LEVELS[2] - VCTRL_LEVELS[0]

# measurement windows of each vctrl level, as benches/bands.sp steps vctrl
BENCH_WINDOWS = {0.5: (6e-9, 12e-9), 0.7: (14e-9, 17e-9), 0.9: (19e-9, 22e-9)}
BENCH_BANDS = 16


def read_band_table(folder, vdd, windows=BENCH_WINDOWS, count=BENCH_BANDS):
    """{vctrl: GHz} for each band, from the bands_N.txt files of one bands run."""
    table = []
    for band in range(count):
        time, columns = load(Path(folder) / f"bands_{band}.txt", ["v(clk0)"])
        table.append({vctrl: frequency(time, columns["v(clk0)"], vdd / 2, *window) / 1e9 for vctrl, window in windows.items()})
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
