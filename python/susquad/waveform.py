import math
import re

import numpy as np

from susquad.errors import MeasurementError, WaveformError

MIN_ROWS = 8

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_FOREIGN = re.compile(r"[^0-9eE+\-.\s]")


def load(path, names=None):
    """Read a table written by ngspice wrdata with wr_singlescale and wr_vecnames set.

    Returns the time column and a dict of the value columns, keyed by the
    requested names (all columns when names is None).
    """
    text = _read_text(path)
    if not text.strip():
        raise WaveformError(path, "empty file")

    # ngspice ends every row with a line feed, so a missing one marks a cut file
    if not text.endswith("\n"):
        raise WaveformError(path, "last row has no line end, the file is truncated")

    lines = text.splitlines()
    header_index = next(index for index, line in enumerate(lines) if line.strip())
    header = lines[header_index].split()
    _check_header(path, header)

    # data rows
    rows = []
    tokens = []
    for index in range(header_index + 1, len(lines)):
        fields = lines[index].split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise WaveformError(
                path, f"line {index + 1} has {len(fields)} fields, the header has {len(header)}"
            )
        rows.append(index + 1)
        tokens.extend(fields)

    if len(rows) < MIN_ROWS:
        raise WaveformError(path, f"too few data rows ({len(rows)}, at least {MIN_ROWS} are needed)")

    table = _parse_numbers(path, header, rows, tokens)
    time = table[:, 0]

    steps = np.diff(time)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(
            path,
            f"time is not strictly increasing at line {rows[bad]} "
            f"({time[bad - 1]:.10g} s then {time[bad]:.10g} s), which can come from too small a numdgt",
        )

    columns = _select(path, header, names)
    return time.copy(), {name: table[:, column].copy() for name, column in columns}


def crossings(time, values, level, edge="rise"):
    """Times at which values cross level on the given edge, by linear interpolation."""
    time, values = _pair(time, values)
    if edge == "rise":
        hits = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    elif edge == "fall":
        hits = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    before = values[hits]
    after = values[hits + 1]
    fraction = (level - before) / (after - before)
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def window(times, start=None, stop=None):
    times = np.asarray(times, dtype=float)
    keep = np.ones(times.shape, dtype=bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times <= stop
    return times[keep]


def frequency(time, values, level, start=None, stop=None):
    """Mean frequency in Hz over the whole periods between rising crossings in the window."""
    edges = window(crossings(time, values, level, "rise"), start, stop)
    periods = len(edges) - 1
    if periods < 2:
        raise MeasurementError(
            f"too few whole periods at {level:g} V in {_describe(start, stop)} "
            f"({max(periods, 0)}, at least 2 are needed)"
        )
    return periods / (edges[-1] - edges[0])


def period_mean(time, values, clock, level, start=None, stop=None):
    """Mean of values over the whole clock periods between rising crossings in the window."""
    edges = window(crossings(time, clock, level, "rise"), start, stop)
    if len(edges) < 2:
        raise MeasurementError(f"no whole clock period at {level:g} V in {_describe(start, stop)}")
    time, values = _pair(time, values)
    inside = (time > edges[0]) & (time < edges[-1])
    points = np.concatenate(([edges[0]], time[inside], [edges[-1]]))
    samples = np.interp(points, time, values)
    return np.trapezoid(samples, points) / (edges[-1] - edges[0])


def _read_text(path):
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except FileNotFoundError:
        raise WaveformError(path, "file not found") from None
    except IsADirectoryError:
        raise WaveformError(path, "is a directory, not a waveform file") from None
    except OSError as error:
        raise WaveformError(path, f"cannot be read ({error.strerror or error})") from None

    try:
        return raw.decode("ascii")
    except UnicodeDecodeError as error:
        raise WaveformError(path, f"not a text file (byte {error.start} is not ASCII)") from None


def _check_header(path, header):
    if _NUMBER.fullmatch(header[0]) or header[0].lower() in ("nan", "inf", "-nan", "-inf"):
        raise WaveformError(path, "missing header line, the deck must set wr_vecnames")
    if header[0].lower() != "time":
        raise WaveformError(path, f"first column is {header[0]!r}, expected 'time'")

    seen = set()
    for name in header:
        if name.lower() in seen:
            raise WaveformError(path, f"column {name!r} appears twice in the header")
        seen.add(name.lower())
    if len(header) < 2:
        raise WaveformError(path, "header names no column besides time")


def _parse_numbers(path, header, rows, tokens):
    width = len(header)
    table = None
    if not any(_FOREIGN.search(token) for token in tokens):
        try:
            table = np.array(tokens, dtype=float).reshape(len(rows), width)
        except ValueError:
            pass
    if table is not None and np.all(np.isfinite(table)):
        return table

    # locate the first bad field for the message
    for position, token in enumerate(tokens):
        line = rows[position // width]
        name = header[position % width]
        if not _NUMBER.fullmatch(token):
            if token.lower().lstrip("+-") in ("nan", "inf", "infinity"):
                raise WaveformError(path, f"line {line}, column {name}: value is {token}")
            raise WaveformError(path, f"line {line}, column {name}: {token!r} is not a number")
        if not math.isfinite(float(token)):
            raise WaveformError(path, f"line {line}, column {name}: {token} overflows")
    raise WaveformError(path, "unreadable numbers")


def _select(path, header, names):
    if names is None:
        return [(name, column) for column, name in enumerate(header) if column > 0]
    if isinstance(names, str):
        names = [names]

    # ngspice writes vector names in lower case
    lookup = {name.lower(): column for column, name in enumerate(header)}
    selected = []
    for name in names:
        column = lookup.get(name.lower())
        if column is None or column == 0:
            available = " ".join(header[1:])
            raise WaveformError(path, f"no column {name!r} (the file has: {available})")
        selected.append((name, column))
    return selected


def _pair(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError(f"time and values differ in shape ({time.shape} and {values.shape})")
    return time, values


def _describe(start, stop):
    if start is None and stop is None:
        return "the record"
    low = "the start" if start is None else f"{start:.6g} s"
    high = "the end" if stop is None else f"{stop:.6g} s"
    return f"the window from {low} to {high}"
