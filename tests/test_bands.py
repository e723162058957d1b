import numpy as np
import pytest

import synth

from susquad.bands import (
    BENCH_FIRST,
    BENCH_SETTLE,
    BENCH_WINDOWS,
    band_rows,
    bench_deck,
    bench_file,
    capture_mhz,
    highest_ghz,
    kvco_mhz_v,
    lowest_ghz,
    nearest_band,
    overlap_pct,
    read_band_table,
)
from susquad.errors import BandTableError, MeasurementError, WaveformError

STEP = 0.05
HALF_RANGE = 0.06


def linear_table(bands=16):
    """Bands 50 MHz apart at 0.7 V, each tuning 60 MHz either side, so every overlap is 140%."""
    table = {}
    for band in range(bands):
        middle = 2.6 - STEP * band
        table[band] = {0.5: middle - HALF_RANGE, 0.7: middle, 0.9: middle + HALF_RANGE}
    return table


# capture

def test_capture_takes_the_smaller_margin():
    assert capture_mhz(1.9, 2.0, 2.15) == pytest.approx(100.0)
    assert capture_mhz(1.85, 2.0, 2.08) == pytest.approx(80.0)


def test_capture_missed_is_negative():
    assert capture_mhz(2.05, 2.2, 2.3) == pytest.approx(-50.0)
    assert capture_mhz(1.7, 1.8, 1.96) == pytest.approx(-40.0)


def test_capture_other_target():
    assert capture_mhz(2.3, 2.5, 2.6, target_ghz=2.5) == pytest.approx(100.0)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), 0.0, -1.9, "fast", None])
@pytest.mark.parametrize("position", [0, 1, 2])
def test_capture_rejects_bad_inputs(bad, position):
    values = [1.9, 2.0, 2.1]
    values[position] = bad
    with pytest.raises(MeasurementError, match="f\\(0"):
        capture_mhz(*values)


# band table

def test_linear_table_figures():
    table = linear_table()
    assert overlap_pct(table) == pytest.approx(140.0)
    assert lowest_ghz(table) == pytest.approx(2.6 - 15 * STEP - HALF_RANGE)
    assert highest_ghz(table) == pytest.approx(2.6 + HALF_RANGE)
    assert nearest_band(table) == 12
    assert kvco_mhz_v(table) == pytest.approx(2 * HALF_RANGE * 1000 / 0.4)


@pytest.mark.parametrize("narrow", [1, 13])
def test_overlap_takes_the_narrowest_pair(narrow):
    table = linear_table()
    table[narrow + 1][0.9] = table[narrow][0.5] + 0.01
    assert overlap_pct(table) == pytest.approx(20.0)


def test_overlap_can_be_negative():
    table = linear_table(4)
    table[2][0.9] = table[1][0.5] - 0.005
    assert overlap_pct(table) == pytest.approx(-10.0)


def test_kvco_uses_band_nearest_two_gigahertz():
    table = linear_table()
    table[12].update({0.5: 1.9, 0.9: 2.1})
    assert kvco_mhz_v(table) == pytest.approx(500.0)
    assert kvco_mhz_v(table, target_ghz=2.6) == pytest.approx(300.0)


def test_list_rows_and_near_keys_are_accepted():
    rows = [(2.04, 2.1, 2.16), (1.94, 2.0, 2.06), (1.84, 1.9, 1.96)]
    nested = [{0.5000000001: low, 0.7: middle, 0.9: high} for low, middle, high in rows]
    assert band_rows(nested) == rows
    assert overlap_pct(rows) == pytest.approx(20.0)
    assert lowest_ghz(rows) == pytest.approx(1.84)
    assert highest_ghz(rows) == pytest.approx(2.16)
    assert kvco_mhz_v(rows) == pytest.approx(300.0)


@pytest.mark.parametrize("band", [0, 7, 14])
def test_non_monotonic_bands_name_the_band(band):
    table = linear_table()
    table[band + 1][0.7] = table[band][0.7] + 0.001
    with pytest.raises(BandTableError, match=f"band {band + 1} .* not below band {band} "):
        overlap_pct(table)
    with pytest.raises(BandTableError, match="not monotonic"):
        kvco_mhz_v(table)


def test_equal_bands_are_not_monotonic():
    table = linear_table()
    table[4][0.7] = table[3][0.7]
    with pytest.raises(BandTableError, match="band 4"):
        lowest_ghz(table)


def test_missing_band_and_level_fail():
    table = linear_table()
    del table[5]
    with pytest.raises(BandTableError, match="without gaps"):
        overlap_pct(table)
    table = linear_table()
    del table[3][0.9]
    with pytest.raises(BandTableError, match="band 3 has no single entry for vctrl 0.9 V"):
        highest_ghz(table)


@pytest.mark.parametrize("bad", [float("nan"), -2.0, 0.0])
def test_bad_frequency_in_table_fails(bad):
    table = linear_table()
    table[9][0.5] = bad
    with pytest.raises(BandTableError, match="band 9 at 0.5 V"):
        lowest_ghz(table)


def test_single_band_fails():
    with pytest.raises(BandTableError, match="two bands"):
        overlap_pct([(1.9, 2.0, 2.1)])


SCALE = {"n": 1e-9, "p": 1e-12, "u": 1e-6}


def write_band_files(folder, table, windows=BENCH_WINDOWS):
    """bands_MV.txt whose clock runs at each window's frequency from 1 ns before the window to its end."""
    for vctrl in {level for _, level in windows}:
        own = {band: span for (band, level), span in windows.items() if level == vctrl}
        time = synth.sample_times(max(stop for _, stop in own.values()), seed=7)
        values = np.zeros_like(time)
        for band, (start, stop) in own.items():
            inside = (time >= start - 1e-9) & (time <= stop)
            values[inside] = synth.clock(time[inside], start - 1e-9, 1e-9 / table[band][vctrl])
        synth.write_table(folder / bench_file(vctrl), time, {"v(clk0)": values})


def test_band_table_reads_every_window(tmp_path):
    table = linear_table()
    write_band_files(tmp_path, table)
    measured = read_band_table(tmp_path, synth.VDD)
    assert len(measured) == 16
    for band, row in enumerate(measured):
        for vctrl in (0.5, 0.7, 0.9):
            assert row[vctrl] == pytest.approx(table[band][vctrl], rel=1e-3)


def test_band_table_with_own_windows(tmp_path):
    windows = {(0, 0.5): (2e-9, 5e-9), (1, 0.5): (7e-9, 10e-9), (0, 0.7): (2e-9, 4e-9)}
    table = {0: {0.5: 2.0, 0.7: 2.5}, 1: {0.5: 1.5}}
    write_band_files(tmp_path, table, windows)
    measured = read_band_table(tmp_path, synth.VDD, windows)
    assert measured[0] == pytest.approx({0.5: 2.0, 0.7: 2.5}, rel=1e-3)
    assert measured[1] == pytest.approx({0.5: 1.5}, rel=1e-3)


def test_band_table_too_few_periods_fails(tmp_path):
    table = linear_table()
    start, stop = BENCH_WINDOWS[15, 0.5]
    table[15][0.5] = 1e-9 / (0.45 * (stop - start))
    write_band_files(tmp_path, table)
    with pytest.raises(MeasurementError, match="band 15 at vctrl 0.5 V has [12] whole periods .* at least 3"):
        read_band_table(tmp_path, synth.VDD)


def test_band_table_missing_level_fails(tmp_path):
    write_band_files(tmp_path, linear_table())
    (tmp_path / bench_file(0.7)).unlink()
    with pytest.raises(WaveformError, match="bands_700.txt: file not found"):
        read_band_table(tmp_path, synth.VDD)


# schedule of the bench

def test_windows_leave_settling_between_bands():
    assert len(BENCH_WINDOWS) == 48
    for vctrl in (0.5, 0.7, 0.9):
        assert BENCH_WINDOWS[0, vctrl][0] == pytest.approx(BENCH_FIRST)
        for band in range(15):
            stop = BENCH_WINDOWS[band, vctrl][1]
            start = BENCH_WINDOWS[band + 1, vctrl][0]
            assert start - stop == pytest.approx(BENCH_SETTLE)


def number(word):
    return float(word[:-1]) * SCALE[word[-1]] if word[-1] in SCALE else float(word)


def read_deck(deck):
    """Parameters, functions, pwl sources and transients of the deck, in seconds and with {vdd} as 1."""
    statements = []
    for line in deck.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            statements.append(line.strip())

    params, bodies, sources, runs = {}, {}, {}, []
    for statement in statements:
        words = statement.split()
        if words[0] == ".param":
            params.update((name, number(value)) for name, value in (word.split("=") for word in words[1:]) if "{" not in value)
        elif words[0] == ".func":
            bodies[statement.split()[1].split("(")[0]] = statement[statement.index("{") + 1 : statement.rindex("}")]
        elif "pwl(" in statement:
            sources[words[0]] = statement[statement.index("pwl(") + 4 : statement.rindex(")")].split()
        elif words[0] == "tran":
            runs.append({"params": dict(params), "stop": number(words[2])})
        elif words[0] == "wrdata":
            runs[-1]["file"] = words[1]
    return bodies, sources, runs


def evaluate(text, bodies, params):
    names = dict(params, vdd=1.0)
    for name, body in bodies.items():
        names[name] = lambda k, body=body: eval(body, {"__builtins__": {}}, dict(names, k=k))
    return eval(text.strip("{}"), {"__builtins__": {}}, names)


@pytest.mark.parametrize("vctrl, end", [(0.5, "117.3n"), (0.7, "88.9n"), (0.9, "80.3n")])
def test_deck_steps_the_bands_in_the_windows(vctrl, end):
    deck = bench_deck(vctrl, "header.spice", "cells.spice", "")
    assert deck.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
    assert "vctrl vctrl_src 0 {vlevel}" in deck
    assert "set num_threads=1" in deck
    assert f"tran 5p {end}" in deck
    bodies, sources, runs = read_deck(deck)
    assert len(runs) == 1
    for run in runs:
        params = run["params"]
        assert params["vlevel"] == vctrl
        assert run["file"] == bench_file(vctrl)
        assert BENCH_WINDOWS[15, vctrl][1] <= run["stop"] < BENCH_WINDOWS[15, vctrl][1] + 0.1e-9
        pwl = {}
        for bit in range(4):
            words = [evaluate(word, bodies, params) for word in sources[f"vb{bit}"]]
            pwl[bit] = (words[0::2], words[1::2])
        for band in range(16):
            start, stop = BENCH_WINDOWS[band, vctrl]
            assert evaluate(f"start({band})", bodies, params) == pytest.approx(start)
            for time in (start, stop):
                bits = [np.interp(time, *pwl[bit]) for bit in range(4)]
                assert bits == pytest.approx([(band >> bit) & 1 for bit in range(4)]), f"band {band} at {vctrl} V"


@pytest.mark.parametrize("vctrl", [0.6, 0.95, -0.5])
def test_deck_without_a_schedule_fails(vctrl):
    with pytest.raises(BandTableError, match=f"no schedule for vctrl {vctrl}"):
        bench_deck(vctrl, "header.spice", "cells.spice", "")
