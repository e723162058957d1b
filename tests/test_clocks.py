import numpy as np
import pytest

import synth
from susquad.clocks import duty_cycle, duty_cycles, phase_errors, worst_duty
from susquad.errors import MeasurementError, PhaseOrderError
from susquad.waveform import load

START = 1e-9
PS = 1e-12


@pytest.fixture(scope="module")
def time():
    return synth.sample_times(8e-9, seed=2)


def measure(time, **options):
    return phase_errors(time, synth.quadrature(time, **options), synth.VDD, START)


# phase error

def test_ideal_quadrature_has_no_error(time):
    result = measure(time)
    assert result.pairs == ("v(clk0)->v(clk90)", "v(clk90)->v(clk180)", "v(clk180)->v(clk270)", "v(clk270)->v(clk0)")
    assert result.lags_deg == pytest.approx([90.0] * 4, abs=1e-3)
    assert result.largest_deg == pytest.approx(0.0, abs=1e-3)


def test_late_clk90_gives_known_error_and_sign(time):
    result = measure(time, shifts=(0, 5 * PS, 0, 0))
    assert result.lags_deg == pytest.approx([93.6, 86.4, 90.0, 90.0], abs=1e-3)
    assert result.errors_deg == pytest.approx([3.6, 3.6, 0.0, 0.0], abs=1e-3)
    assert result.largest_deg == pytest.approx(3.6, abs=1e-3)


def test_early_clk90_gives_opposite_lags(time):
    result = measure(time, shifts=(0, -5 * PS, 0, 0))
    assert result.lags_deg == pytest.approx([86.4, 93.6, 90.0, 90.0], abs=1e-3)
    assert result.largest_deg == pytest.approx(3.6, abs=1e-3)


@pytest.mark.parametrize(
    "shifts, errors",
    [
        ((0, 5 * PS, 0, -2 * PS), [3.6, 3.6, 1.44, 1.44]),
        ((0, 2 * PS, 0, -5 * PS), [1.44, 1.44, 3.6, 3.6]),
    ],
)
def test_largest_error_in_either_position(time, shifts, errors):
    result = measure(time, shifts=shifts)
    assert result.errors_deg == pytest.approx(errors, abs=1e-3)
    assert result.largest_deg == pytest.approx(3.6, abs=1e-3)


def test_sequence_input_uses_clock_names(time):
    clocks = list(synth.quadrature(time).values())
    result = phase_errors(time, clocks, synth.VDD, START)
    assert result.pairs[0] == "clk0->clk90"


def test_reversed_order_raises(time):
    with pytest.raises(PhaseOrderError, match=r"reversed, v\(clk90\) leads v\(clk0\)"):
        measure(time, order=-1)


def test_reversed_order_with_small_skew_still_raises(time):
    with pytest.raises(PhaseOrderError, match="reversed"):
        measure(time, shifts=(0, 3 * PS, -3 * PS, 0), order=-1)


def test_swapped_middle_phases_raise(time):
    clocks = synth.quadrature(time)
    swapped = {name: clocks[source] for name, source in zip(
        synth.CLOCK_COLUMNS, ("v(clk0)", "v(clk180)", "v(clk90)", "v(clk270)"))}
    with pytest.raises(PhaseOrderError, match="not a quadrature sequence"):
        phase_errors(time, swapped, synth.VDD, START)


def test_one_bad_period_raises(time):
    clocks = synth.quadrature(time)
    late = time > 5e-9
    clocks["v(clk180)"] = np.where(late, synth.clock(time, 100e-12 + 250e-12 + 100 * PS), clocks["v(clk180)"])
    with pytest.raises(PhaseOrderError, match="quadrature"):
        phase_errors(time, clocks, synth.VDD, START)


def test_phase_needs_eight_periods(time):
    with pytest.raises(MeasurementError, match=r"too few whole periods .*\(7,") as caught:
        phase_errors(time, synth.quadrature(time), synth.VDD, START, START + 3.9e-9)
    assert not isinstance(caught.value, PhaseOrderError)


def test_phase_needs_four_clocks(time):
    clocks = synth.quadrature(time)
    del clocks["v(clk270)"]
    with pytest.raises(ValueError, match="four clocks"):
        phase_errors(time, clocks, synth.VDD, START)


# duty cycle

@pytest.mark.parametrize("duty", [0.40, 0.50, 0.62])
def test_duty_matches_the_clock(time, duty):
    values = synth.clock(time, 130e-12, duty=duty)
    assert duty_cycle(time, values, synth.VDD / 2, START) == pytest.approx(duty * 100, abs=0.01)


def test_duty_cycles_keep_clock_order(time):
    clocks = synth.quadrature(time, duties=(0.47, 0.5, 0.53, 0.51))
    duties = duty_cycles(time, clocks, synth.VDD, START, 7e-9)
    assert duties == pytest.approx([47.0, 50.0, 53.0, 51.0], abs=0.01)


def test_duty_needs_whole_periods(time):
    values = synth.clock(time, 130e-12)
    with pytest.raises(MeasurementError, match=r"v\(clk0\) has too few whole periods .*\(1,"):
        duty_cycle(time, values, synth.VDD / 2, START, START + 0.9e-9, "v(clk0)")


@pytest.mark.parametrize(
    "values, worst",
    [
        ([48.0, 53.0, 50.0, 49.0], 53.0),
        ([53.0, 48.0, 50.0, 49.0], 53.0),
        ([47.0, 52.0, 50.0, 50.5], 47.0),
        ([52.0, 50.5, 50.0, 47.0], 47.0),
    ],
)
def test_worst_duty_in_either_order(values, worst):
    assert worst_duty(values) == worst


def test_worst_duty_needs_values():
    with pytest.raises(ValueError):
        worst_duty([])


# loaded through the text format

def test_phase_and_duty_from_file(time, tmp_path):
    clocks = synth.quadrature(time, shifts=(0, 0, 4 * PS, 0), duties=(0.5, 0.49, 0.5, 0.5))
    path = synth.write_table(tmp_path / "tuned.txt", time, clocks)
    loaded_time, loaded = load(path, synth.CLOCK_COLUMNS)
    result = phase_errors(loaded_time, loaded, synth.VDD, START)
    assert result.largest_deg == pytest.approx(4 * PS / synth.PERIOD * 360, abs=1e-3)
    assert worst_duty(duty_cycles(loaded_time, loaded, synth.VDD, START)) == pytest.approx(49.0, abs=0.01)
