import os
import subprocess
import sys
from pathlib import Path

import pytest

import synth
from susquad.measure import main, spice_number

CASES = Path(__file__).parent / "cases"
PACKAGE = Path(__file__).parents[1] / "python"
PS = 1e-12


@pytest.fixture(scope="module")
def time():
    return synth.sample_times(8e-9, seed=6)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("measure")


def figures(text):
    parsed = []
    for line in text.splitlines():
        name, equals, value = line.split()
        assert equals == "="
        parsed.append((name, float(value)))
    return parsed


def run(capsys, *argv):
    status = main([str(argument) for argument in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# figures

def test_phases_prints_error_and_four_duties(time, folder, capsys):
    clocks = synth.quadrature(time, shifts=(0, 0, 0, 5 * PS), duties=(0.5, 0.48, 0.5, 0.51))
    path = synth.write_table(folder / "tuned.txt", time, clocks)
    status, out, err = run(capsys, "phases", path, "--vdd", "1.2", "--start", "1n", "--stop", "7.5e-9")
    assert status == 0 and err == ""
    printed = figures(out)
    assert [name for name, _ in printed] == ["phase_error_deg"] + ["duty_pct"] * 4
    assert printed[0][1] == pytest.approx(3.6, abs=1e-3)
    assert [value for _, value in printed[1:]] == pytest.approx([50.0, 48.0, 50.0, 51.0], abs=0.01)


def test_phases_with_other_columns(time, folder, capsys):
    clocks = dict(zip(("v(p0)", "v(p90)", "v(p180)", "v(p270)"), synth.quadrature(time).values()))
    path = synth.write_table(folder / "core.txt", time, clocks)
    status, out, _ = run(capsys, "phases", path, "--vdd", "1.2", "--start", "1n",
                         "--columns", "v(p0)", "v(p90)", "v(p180)", "v(p270)")
    assert status == 0
    assert figures(out)[0][1] == pytest.approx(0.0, abs=1e-3)


def test_frequency_prints_gigahertz(time, folder, capsys):
    path = synth.write_table(folder / "ring.txt", time, {"v(p0)": synth.clock(time, 80e-12)})
    status, out, err = run(capsys, "frequency", path, "--column", "v(p0)", "--level", "0.6",
                           "--start", "1n", "--stop", "7n")
    assert status == 0 and err == ""
    assert figures(out) == [("freq_ghz", pytest.approx(2.0, abs=1e-6))]


@pytest.mark.parametrize("order", [1, -1])
def test_settle_prints_the_worse_file(time, folder, capsys, order):
    paths = []
    for bad_cycles in (2, 7):
        clocks = {
            name: synth.startup(time, 1.1e-9 + index * synth.PERIOD / 4, [0.5] * bad_cycles + [1.0] * 20)
            for index, name in enumerate(synth.CLOCK_COLUMNS)
        }
        paths.append(synth.write_table(folder / f"start{bad_cycles}.txt", time, clocks))
    status, out, err = run(capsys, "settle", *paths[::order], "--t0", "1n", "--vdd", "1.2")
    assert status == 0 and err == ""
    expected = (1.1e-9 + 0.75 * synth.PERIOD + 7 * synth.PERIOD - 1e-9) * 1e9
    assert figures(out) == [("settle_ns", pytest.approx(expected, abs=1e-3))]


# failures print a reason and no figure

def test_reversed_phases_fail(time, folder, capsys):
    path = synth.write_table(folder / "reversed.txt", time, synth.quadrature(time, order=-1))
    status, out, err = run(capsys, "phases", path, "--vdd", "1.2", "--start", "1n")
    assert status != 0 and out == ""
    assert "reversed" in err


@pytest.mark.parametrize("case", ["truncated.txt", "garbled.txt", "empty.txt", "absent.txt"])
def test_bad_files_fail(capsys, case):
    status, out, err = run(capsys, "phases", CASES / case, "--vdd", "1.2", "--start", "0")
    assert status != 0 and out == ""
    assert case in err


def test_settle_fails_if_either_file_is_bad(time, folder, capsys):
    clocks = {name: synth.startup(time, 1.1e-9, [1.0] * 20) for name in synth.CLOCK_COLUMNS}
    good = synth.write_table(folder / "settled.txt", time, clocks)
    status, out, err = run(capsys, "settle", good, CASES / "truncated.txt", "--t0", "1n", "--vdd", "1.2")
    assert status != 0 and out == ""
    assert "truncated" in err


def test_frequency_of_missing_column_fails(capsys):
    status, out, err = run(capsys, "frequency", CASES / "good.txt", "--column", "v(p0)", "--level", "0.6",
                           "--start", "0", "--stop", "1n")
    assert status != 0 and out == ""
    assert "v(p0)" in err


def test_bad_option_value_fails(capsys):
    with pytest.raises(SystemExit) as caught:
        main(["phases", str(CASES / "good.txt"), "--vdd", "high", "--start", "0"])
    assert caught.value.code != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize(
    "text, value",
    [("1.2", 1.2), ("50n", 50e-9), ("2.5e-9", 2.5e-9), ("10ps", 10e-12), ("1.2V", 1.2), ("3meg", 3e6), ("5m", 5e-3)],
)
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_module_entry_runs(folder, time):
    path = synth.write_table(folder / "entry.txt", time, synth.quadrature(time))
    environment = dict(os.environ, PYTHONPATH=str(PACKAGE))
    result = subprocess.run(
        [sys.executable, "-m", "susquad.measure", "phases", str(path), "--vdd", "1.2", "--start", "1n"],
        capture_output=True, text=True, env=environment, timeout=60,
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].startswith("phase_error_deg = ")
    result = subprocess.run(
        [sys.executable, "-m", "susquad.measure", "phases", str(CASES / "nan.txt"), "--vdd", "1.2", "--start", "0"],
        capture_output=True, text=True, env=environment, timeout=60,
    )
    assert result.returncode != 0 and result.stdout == ""
    assert "nan" in result.stderr
