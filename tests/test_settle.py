import numpy as np
import pytest

import synth
from susquad.errors import SettleError
from susquad.settle import output_settle_time, settle_time_ns, worse_settle_ns
from susquad.waveform import load

T0 = 1e-9
FIRST = 1.1e-9
CYCLES = 20
PERIOD = synth.PERIOD

# the swing steps at a rising crossing, which moves the interpolated edge by under 1 ps
TOLERANCE = 1e-12


@pytest.fixture(scope="module")
def time():
    return synth.sample_times(FIRST + CYCLES * PERIOD + 0.2e-9, seed=5)


def ramp(bad_cycles, count=CYCLES):
    """Amplitudes with bad_cycles small cycles ahead of full-swing ones."""
    return [0.5] * bad_cycles + [1.0] * (count - bad_cycles)


def outputs(time, bad_cycles):
    return {
        name: synth.startup(time, FIRST + index * PERIOD / 4, ramp(bad_cycles[index]))
        for index, name in enumerate(synth.CLOCK_COLUMNS)
    }


def expected_ns(bad_cycles):
    return max(FIRST + index * PERIOD / 4 + bad * PERIOD for index, bad in enumerate(bad_cycles)) * 1e9 - T0 * 1e9


def test_single_output_settles_at_first_good_cycle(time):
    values = synth.startup(time, FIRST, ramp(6))
    assert output_settle_time(time, values, T0, synth.VDD) == pytest.approx(FIRST + 6 * PERIOD, abs=TOLERANCE)


@pytest.mark.parametrize("bad_cycles", [(3, 3, 3, 3), (9, 2, 2, 2), (2, 2, 2, 9), (0, 0, 0, 0)])
def test_latest_output_sets_the_figure(time, bad_cycles):
    figure = settle_time_ns(time, outputs(time, bad_cycles), T0, synth.VDD)
    assert figure == pytest.approx(expected_ns(bad_cycles), abs=TOLERANCE * 1e9)


def test_a_late_dip_restarts_the_count(time):
    amplitudes = ramp(3)
    amplitudes[10] = 0.85
    values = synth.startup(time, FIRST, amplitudes)
    assert output_settle_time(time, values, T0, synth.VDD) == pytest.approx(FIRST + 11 * PERIOD, abs=TOLERANCE)


def test_held_output_is_not_settled(time):
    # full swing from FIRST, but held high until the edge at FIRST + 3 periods, so
    # the next rising crossing, and the first running cycle, is at FIRST + 4 periods
    values = synth.startup(time, FIRST, ramp(0))
    held = (time > FIRST + 0.6 * PERIOD) & (time < FIRST + 3 * PERIOD)
    values = np.where(held, synth.VDD, values)
    assert output_settle_time(time, values, T0, synth.VDD) == pytest.approx(FIRST + 4 * PERIOD, abs=TOLERANCE)


def test_threshold_is_ninety_percent(time):
    amplitudes = [0.88] * 5 + [0.92] * (CYCLES - 5)
    values = synth.startup(time, FIRST, amplitudes)
    assert output_settle_time(time, values, T0, synth.VDD) == pytest.approx(FIRST + 5 * PERIOD, abs=TOLERANCE)


def test_edges_before_t0_are_ignored(time):
    values = synth.startup(time, FIRST, ramp(0))
    assert output_settle_time(time, values, FIRST + 2.5 * PERIOD, synth.VDD) == pytest.approx(
        FIRST + 3 * PERIOD, abs=TOLERANCE)


def test_never_settling_output_raises(time):
    amplitudes = ramp(3)
    amplitudes[-3:] = [0.6] * 3
    clocks = outputs(time, (3, 3, 3, 3))
    clocks["v(clk180)"] = synth.startup(time, FIRST + PERIOD / 2, amplitudes)
    with pytest.raises(SettleError, match=r"v\(clk180\) never settles"):
        settle_time_ns(time, clocks, T0, synth.VDD)


def test_too_few_good_cycles_raise(time):
    values = synth.startup(time, FIRST, ramp(CYCLES - 3))
    with pytest.raises(SettleError, match=r"too few good cycles .*\(3,"):
        output_settle_time(time, values, T0, synth.VDD, "v(clk0)")


def test_flat_output_raises(time):
    clocks = outputs(time, (3, 3, 3, 3))
    clocks["v(clk90)"] = np.zeros_like(time)
    with pytest.raises(SettleError, match=r"v\(clk90\) never crosses"):
        settle_time_ns(time, clocks, T0, synth.VDD)


def test_output_that_stops_raises(time):
    values = synth.startup(time, FIRST, ramp(2))
    values = np.where(time > FIRST + 12.5 * PERIOD, synth.VDD, values)
    with pytest.raises(SettleError, match="stops toggling"):
        output_settle_time(time, values, T0, synth.VDD)


def test_t0_after_the_record_raises(time):
    values = synth.startup(time, FIRST, ramp(2))
    with pytest.raises(SettleError, match="never crosses"):
        output_settle_time(time, values, time[-1] + 1e-9, synth.VDD)


@pytest.mark.parametrize("cold, latched", [(12.5, 4.25), (4.25, 12.5)])
def test_worse_of_two_in_either_order(cold, latched):
    assert worse_settle_ns(cold, latched) == 12.5


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -1.0])
def test_worse_of_two_rejects_bad_figures(value):
    with pytest.raises(SettleError):
        worse_settle_ns(3.0, value)
    with pytest.raises(SettleError):
        worse_settle_ns(value, 3.0)


def test_settle_from_file(time, tmp_path):
    bad_cycles = (4, 5, 4, 4)
    path = synth.write_table(tmp_path / "cold.txt", time, outputs(time, bad_cycles))
    loaded_time, loaded = load(path, synth.CLOCK_COLUMNS)
    figure = settle_time_ns(loaded_time, loaded, T0, synth.VDD)
    assert figure == pytest.approx(expected_ns(bad_cycles), abs=TOLERANCE * 1e9)
