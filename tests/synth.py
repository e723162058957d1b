import numpy as np

VDD = 1.2
PERIOD = 500e-12
EDGE = 40e-12
CLOCK_COLUMNS = ("v(clk0)", "v(clk90)", "v(clk180)", "v(clk270)")


def sample_times(stop, seed=1, start=0.0):
    """Uneven time steps of 1 to 3 ps, as a transient run would return them."""
    generator = np.random.default_rng(seed)
    count = int((stop - start) / 1e-12) + 2
    time = start + np.concatenate(([0.0], np.cumsum(generator.uniform(1e-12, 3e-12, count))))
    return time[time <= stop]


def clock(time, delay, period=PERIOD, duty=0.5, vdd=VDD, edge=EDGE):
    """Trapezoid clock crossing vdd/2 rising at delay + k*period, falling duty*period later."""
    phase = np.mod(time - delay, period)
    high = duty * period
    distance = np.where(
        phase < high,
        np.minimum(phase, high - phase),
        -np.minimum(phase - high, period - phase),
    )
    return vdd * np.clip(0.5 + distance / edge, 0.0, 1.0)


def quadrature(time, shifts=(0, 0, 0, 0), duties=(0.5, 0.5, 0.5, 0.5), period=PERIOD, first=100e-12, order=1):
    """Four clocks, each lagging the one before by a quarter period (order=-1 reverses the ring)."""
    return {
        name: clock(time, first + order * index * period / 4 + shifts[index], period, duties[index])
        for index, name in enumerate(CLOCK_COLUMNS)
    }


def startup(time, delay, amplitudes, period=PERIOD, vdd=VDD):
    """Clock whose swing is amplitudes[k] * vdd in the cycle starting at delay + k*period.

    The swing changes only at rising vdd/2 crossings, so the crossings stay put.
    """
    full = clock(time, delay, period, vdd=vdd)
    cycle = np.clip(np.floor((time - delay) / period).astype(int), 0, len(amplitudes) - 1)
    return vdd / 2 + np.asarray(amplitudes)[cycle] * (full - vdd / 2)


def write_table(path, time, columns, digits=8):
    """Write columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = ["time"] + list(columns)
    table = np.column_stack([time] + [columns[name] for name in columns])
    row = f"% .{digits}e " * len(names) + "\n"
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<{digits + 7}}" for name in names) + "\n")
        handle.writelines(row % tuple(values) for values in table)
    return path
