from pathlib import Path

import numpy as np
import pytest

import synth
from susquad.errors import MeasurementError, WaveformError
from susquad.waveform import crossings, frequency, load

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def clock_file(tmp_path_factory):
    time = synth.sample_times(12e-9)
    columns = synth.quadrature(time)
    path = synth.write_table(tmp_path_factory.mktemp("wave") / "clocks.txt", time, columns)
    return path, time, columns


# loading

def test_load_round_trip(clock_file):
    path, time, columns = clock_file
    loaded_time, loaded = load(path)
    assert list(loaded) == list(synth.CLOCK_COLUMNS)
    assert np.allclose(loaded_time, time, rtol=1e-8, atol=0)
    for name in synth.CLOCK_COLUMNS:
        assert np.allclose(loaded[name], columns[name], rtol=0, atol=1e-8)


def test_load_selects_columns_in_requested_order(clock_file):
    path, _, _ = clock_file
    _, loaded = load(path, ["v(clk180)", "V(CLK0)"])
    assert list(loaded) == ["v(clk180)", "V(CLK0)"]
    assert loaded["V(CLK0)"][0] == pytest.approx(0.0, abs=1e-9)
    assert loaded["v(clk180)"][0] == pytest.approx(synth.VDD)


def test_load_small_case_file():
    time, columns = load(CASES / "good.txt", ["v(clk0)"])
    assert len(time) == 12
    assert time[0] == pytest.approx(80e-12)
    assert columns["v(clk0)"][5] == pytest.approx(0.6)


def test_missing_column_names_file_and_column(clock_file):
    path, _, _ = clock_file
    with pytest.raises(WaveformError, match=r"clocks\.txt.*v\(clk45\)"):
        load(path, ["v(clk0)", "v(clk45)"])


def test_time_is_not_a_value_column(clock_file):
    path, _, _ = clock_file
    with pytest.raises(WaveformError, match="no column 'time'"):
        load(path, ["time"])


@pytest.mark.parametrize(
    "case, reason",
    [
        ("empty.txt", "empty file"),
        ("truncated.txt", "truncated"),
        ("garbled.txt", r"line 7, column v\(clk90\): 'timestep' is not a number"),
        ("wrong_fields.txt", "line 5 has 4 fields, the header has 5"),
        ("nan.txt", r"line 9, column v\(clk0\): value is nan"),
        ("no_header.txt", "missing header"),
        ("absent.txt", "file not found"),
    ],
)
def test_bad_case_files_raise(case, reason):
    with pytest.raises(WaveformError, match=reason) as caught:
        load(CASES / case)
    assert case in str(caught.value)
    assert isinstance(caught.value, ValueError)


def test_every_cut_inside_the_last_row_fails(clock_file, tmp_path):
    path, _, _ = clock_file
    text = Path(path).read_text()
    cut_path = tmp_path / "cut.txt"
    tried = 0
    for length in range(len(text) - 200, len(text) - 1):
        if text[length - 1] == "\n":
            continue
        cut_path.write_text(text[:length])
        with pytest.raises(WaveformError, match="truncated"):
            load(cut_path)
        tried += 1
    assert tried > 150


def test_whitespace_only_file_is_empty(tmp_path):
    path = tmp_path / "blank.txt"
    path.write_text("  \n\n")
    with pytest.raises(WaveformError, match="empty file"):
        load(path)


def test_header_only_has_too_few_rows(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(clk0)\n")
    with pytest.raises(WaveformError, match=r"too few data rows \(0,"):
        load(path)


def test_few_rows_fail(tmp_path):
    time = np.arange(5) * 1e-12
    path = synth.write_table(tmp_path / "short.txt", time, {"v(clk0)": np.zeros(5)})
    with pytest.raises(WaveformError, match=r"too few data rows \(5,"):
        load(path)


def test_first_column_must_be_time(tmp_path):
    time = np.arange(10) * 1e-12
    path = synth.write_table(tmp_path / "sweep.txt", time, {"v(clk0)": np.zeros(10)})
    path.write_text(path.read_text().replace("time", "vctrl", 1))
    with pytest.raises(WaveformError, match="first column is 'vctrl'"):
        load(path)


def test_duplicate_column_fails(tmp_path):
    path = tmp_path / "twice.txt"
    rows = "".join(f" {index}e-12 0.0 0.0\n" for index in range(10))
    path.write_text(" time v(clk0) v(clk0)\n" + rows)
    with pytest.raises(WaveformError, match="appears twice"):
        load(path)


@pytest.mark.parametrize("repeat", [0, 1])
def test_time_must_increase(tmp_path, repeat):
    time = np.arange(10) * 1e-12
    time[6] = time[5 - repeat]
    path = synth.write_table(tmp_path / "steps.txt", time, {"v(clk0)": np.zeros(10)})
    with pytest.raises(WaveformError, match="not strictly increasing at line 8"):
        load(path)


@pytest.mark.parametrize("token", ["-nan", "inf", "1e999", "1_0", "1.2.3", "--1"])
def test_odd_number_tokens_fail(tmp_path, token):
    time = np.arange(10) * 1e-12
    path = synth.write_table(tmp_path / "odd.txt", time, {"v(clk0)": np.zeros(10)})
    lines = path.read_text().splitlines(keepends=True)
    lines[4] = lines[4].split()[0] + " " + token + "\n"
    path.write_text("".join(lines))
    with pytest.raises(WaveformError, match="line 5, column v\\(clk0\\)"):
        load(path)


def test_directory_is_not_a_file(tmp_path):
    with pytest.raises(WaveformError, match="directory"):
        load(tmp_path)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "raw.bin"
    path.write_bytes(b"Title: x\n\x00\xff\xfe" * 20)
    with pytest.raises(WaveformError, match="not a text file"):
        load(path)


# crossings

def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.0, 0.5])
    assert crossings(time, values, 0.25, "rise") == pytest.approx([0.25, 4.5])
    assert crossings(time, values, 0.25, "fall") == pytest.approx([2.75])


def test_crossings_reject_unknown_edge():
    with pytest.raises(ValueError, match="edge"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_sample_on_the_level_counts_once():
    time = np.arange(5.0)
    values = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert crossings(time, values, 0.5, "rise") == pytest.approx([1.0])
    assert crossings(time, values, 0.5, "fall") == pytest.approx([3.0])


def test_clock_crossings_land_on_the_edges(clock_file):
    _, time, columns = clock_file
    rising = crossings(time, columns["v(clk90)"], synth.VDD / 2, "rise")
    falling = crossings(time, columns["v(clk90)"], synth.VDD / 2, "fall")
    assert rising[0] == pytest.approx(100e-12 + 125e-12, abs=1e-15)
    assert falling[0] == pytest.approx(100e-12 + 125e-12 - 250e-12 + 500e-12, abs=1e-15)
    assert np.diff(rising) == pytest.approx(np.full(len(rising) - 1, synth.PERIOD), abs=1e-15)


# frequency

def test_frequency_of_loaded_clock(clock_file):
    path, _, _ = clock_file
    time, columns = load(path, ["v(clk0)"])
    hertz = frequency(time, columns["v(clk0)"], synth.VDD / 2, 2e-9, 12e-9)
    assert hertz == pytest.approx(2.0e9, rel=1e-6)


def test_frequency_of_slower_clock():
    time = synth.sample_times(10e-9, seed=4)
    values = synth.clock(time, 0.3e-9, period=1e-9, duty=0.3)
    assert frequency(time, values, synth.VDD / 2) == pytest.approx(1.0e9, rel=1e-6)


def test_frequency_needs_two_periods(clock_file):
    _, time, columns = clock_file
    with pytest.raises(MeasurementError, match=r"too few whole periods .*\(1,"):
        frequency(time, columns["v(clk0)"], synth.VDD / 2, 1.0e-9, 1.7e-9)


def test_frequency_of_flat_signal_fails():
    time = np.arange(100) * 1e-12
    with pytest.raises(MeasurementError, match=r"too few whole periods .*\(0,"):
        frequency(time, np.zeros(100), 0.6)
