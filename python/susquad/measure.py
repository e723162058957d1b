import argparse
import re
import sys

from susquad.clocks import duty_cycles, phase_errors
from susquad.settle import settle_time_ns, worse_settle_ns
from susquad.waveform import frequency, load

CLOCK_COLUMNS = ("v(clk0)", "v(clk90)", "v(clk180)", "v(clk270)")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?[sv]?")


def spice_number(text):
    """A number with an optional SPICE scale suffix (50n, 1.2, 2.5e-9)."""
    match = _VALUE.fullmatch(text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def run_phases(arguments):
    time, clocks = load(arguments.file, arguments.columns)
    result = phase_errors(time, clocks, arguments.vdd, arguments.start, arguments.stop)
    duties = duty_cycles(time, clocks, arguments.vdd, arguments.start, arguments.stop)
    return [("phase_error_deg", result.largest_deg)] + [("duty_pct", duty) for duty in duties]


def run_frequency(arguments):
    time, columns = load(arguments.file, [arguments.column])
    hertz = frequency(time, columns[arguments.column], arguments.level, arguments.start, arguments.stop)
    return [("freq_ghz", hertz / 1e9)]


def run_settle(arguments):
    figures = []
    for path in (arguments.file, arguments.file2):
        time, columns = load(path, arguments.columns)
        figures.append(settle_time_ns(time, columns, arguments.t0, arguments.vdd))
    return [("settle_ns", worse_settle_ns(*figures))]


def parser():
    top = argparse.ArgumentParser(prog="python3 -m susquad.measure", description="Measure Susquad waveforms.")
    commands = top.add_subparsers(dest="command", required=True)

    phases = commands.add_parser("phases", help="largest adjacent-phase error and duty cycles")
    phases.add_argument("file")
    phases.add_argument("--vdd", type=spice_number, required=True)
    phases.add_argument("--start", type=spice_number, required=True)
    phases.add_argument("--stop", type=spice_number)
    phases.add_argument("--columns", nargs=4, default=list(CLOCK_COLUMNS), metavar="NAME")
    phases.set_defaults(action=run_phases)

    rate = commands.add_parser("frequency", help="mean frequency of one column")
    rate.add_argument("file")
    rate.add_argument("--column", required=True)
    rate.add_argument("--level", type=spice_number, required=True)
    rate.add_argument("--start", type=spice_number, required=True)
    rate.add_argument("--stop", type=spice_number, required=True)
    rate.set_defaults(action=run_frequency)

    settle = commands.add_parser("settle", help="worse settling time of two start-up runs")
    settle.add_argument("file")
    settle.add_argument("file2")
    settle.add_argument("--t0", type=spice_number, required=True)
    settle.add_argument("--vdd", type=spice_number, required=True)
    settle.add_argument("--columns", nargs=4, default=list(CLOCK_COLUMNS), metavar="NAME")
    settle.set_defaults(action=run_settle)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)

    # compute every figure before printing to avoid partial output on a failure
    try:
        figures = arguments.action(arguments)
    except (ValueError, OSError) as error:
        print(f"measure: {arguments.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
