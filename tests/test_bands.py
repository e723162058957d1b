import numpy as np
import pytest

import synth

from susquad.bands import (
    BENCH_WINDOWS,
    band_rows,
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


def write_band_files(folder, periods, count=3):
    """bands_N.txt whose clock runs at each level's period inside that level's window."""
    time = synth.sample_times(22e-9, seed=7)
    for band in range(count):
        values = np.zeros_like(time)
        for vctrl, (start, stop) in BENCH_WINDOWS.items():
            inside = (time >= start - 1e-9) & (time <= stop)
            values[inside] = synth.clock(time[inside], start - 1e-9, periods[band][vctrl])
        synth.write_table(folder / f"bands_{band}.txt", time, {"v(clk0)": values})


def test_band_table_reads_each_level(tmp_path):
    periods = [{0.5: 800e-12, 0.7: 500e-12, 0.9: 400e-12}, {0.5: 1000e-12, 0.7: 625e-12, 0.9: 500e-12}, {0.5: 1250e-12, 0.7: 800e-12, 0.9: 625e-12}]
    write_band_files(tmp_path, periods)
    table = read_band_table(tmp_path, synth.VDD, count=3)
    for row, expected in zip(table, periods):
        for vctrl, period in expected.items():
            assert row[vctrl] == pytest.approx(1e-9 / period, rel=1e-3)


def test_band_table_missing_file_fails(tmp_path):
    periods = [{0.5: 800e-12, 0.7: 500e-12, 0.9: 400e-12}] * 2
    write_band_files(tmp_path, periods, count=2)
    with pytest.raises(WaveformError):
        read_band_table(tmp_path, synth.VDD, count=3)
