import math
from collections.abc import Mapping
from pathlib import Path

from susquad.errors import BandTableError, MeasurementError
from susquad.waveform import crossings, load, window

VCTRL_LEVELS = (0.5, 0.7, 0.9)
VCTRL_SPAN = VCTRL_LEVELS[2] - VCTRL_LEVELS[0]
BENCH_BANDS = 16
MIN_PERIODS = 3

# schedule of the bands bench, one transient a vctrl level with bands 0 to 15 inside it
# band k is measured from first + k*settle + unit*(k + growth*k*(k-1)/2) for
# unit*(1 + growth*k), as the period grows by about 7% a band with the bank
BENCH_FIRST = 6e-9
BENCH_SETTLE = 1.5e-9
BENCH_GROWTH = 0.072
BENCH_RAMP = 100e-12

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


# the .func lines repeat bench_windows in ngspice's arithmetic, and tests/test_bands.py
# checks that the bits settle inside every window
BENCH_DECK = """susquad bands at vctrl {vctrl} V, one transient with the bands stepped inside
.include {header}
.include {netlist}
{assembly}

* schedule, the same as bench_windows in python/susquad/bands.py
* band k is switched in at switch(k) and measured from start(k) for unit*(1 + growth*k),
* as the period grows with the bank capacitance
.param vlevel={vctrl} unit={unit}
.param first={first} settle={settle} growth={growth} ramp={ramp}
.func start(k) {{first + k*settle + unit*(k + growth*k*(k-1)/2)}}
.func switch(k) {{start(k) - settle}}

* supplies and bias
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}
ib vdd ibias 20u

* en high from the start, ring seeded by .ic
* an en edge or a vctrl step drags vcas in sq_vtoi, which takes about 60 ns to recover
* and meanwhile shifts the frequency by up to 2.5% at the slow corner. each level
* therefore runs its own transient from the operating point
ven en_src 0 {{vdd}}
ren en_src en 50
.ic v(xip.p0)=0.8 v(xip.p90)=0 v(xip.p180)=0 v(xip.p270)=0.8

* vctrl at the level of the transient
vctrl vctrl_src 0 {{vlevel}}
rctrl vctrl_src vctrl 50

* band bits through the kit buffers, bands 0 to 15
{bits}
xdrv0 b0 b0_src vdig 0 sg13g2_buf_1
xdrv1 b1 b1_src vdig 0 sg13g2_buf_1
xdrv2 b2 b2_src vdig 0 sg13g2_buf_1
xdrv3 b3 b3_src vdig 0 sg13g2_buf_1

xip clk0 clk90 clk180 clk270 fdiv vctrl ibias en b0 b1 b2 b3 vdd 0 susquad
cl0 clk0 0 25f
cl90 clk90 0 25f
cl180 clk180 0 25f
cl270 clk270 0 25f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(clk0)
tran 5p {stop}
wrdata {data} v(clk0)
.endc
.end
"""


def bench_deck(vctrl, header, netlist, assembly):
    """The bands deck of one vctrl level, which writes bench_file(vctrl)."""
    levels = [level for level in BENCH_UNIT if math.isclose(level, vctrl, abs_tol=1e-6)]
    if len(levels) != 1:
        raise BandTableError(f"the bands bench has no schedule for vctrl {vctrl!r} V, only for {sorted(BENCH_UNIT)}")
    level = levels[0]

    # each bit from 0 to vdd, toggled at the switching time of a band
    sources = []
    for bit in range(4):
        points = ["0 0"]
        for band in range(1, BENCH_BANDS):
            before, after = ("{vdd}" if (code >> bit) & 1 else "0" for code in (band - 1, band))
            if before != after:
                points.append(f"{{switch({band})}} {before} {{switch({band})+ramp}} {after}")
        sources.append(f"vb{bit} b{bit}_src 0 pwl(" + "\n+ ".join(points) + ")")

    # the last window's end, rounded up to 0.1 ns
    stop_ns = math.ceil(round(BENCH_WINDOWS[BENCH_BANDS - 1, level][1] * 1e10, 6)) / 10
    return BENCH_DECK.format(
        vctrl=f"{level:g}", header=header, netlist=netlist, assembly=assembly,
        unit=_scaled(BENCH_UNIT[level], "n"), first=_scaled(BENCH_FIRST, "n"),
        settle=_scaled(BENCH_SETTLE, "n"), growth=f"{BENCH_GROWTH:g}", ramp=_scaled(BENCH_RAMP, "p"),
        bits="\n".join(sources), stop=f"{stop_ns:.1f}n", data=bench_file(level),
    )


def _scaled(seconds, prefix):
    # written with a prefix, because ngspice reads 2.45n as 2.45*1e-9, a bit away from 2.45e-9
    scale = {"n": 1e-9, "p": 1e-12}[prefix]
    return f"{seconds / scale:g}{prefix}"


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
