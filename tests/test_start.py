from pathlib import Path

import numpy as np
import pytest

import synth
from susquad import waveform
from susquad.errors import StartError, WaveformError
from susquad.start import (
    in_phase_order,
    narrowest_pulse_pct,
    pulses,
    runt_count,
    settled_period,
    swings,
)

PERIOD = synth.PERIOD
VDD = synth.VDD
EDGE = synth.EDGE
CASES = Path(__file__).parent / "cases"
START = 1e-9


@pytest.fixture(scope="module")
def time():
    return synth.sample_times(12e-9, seed=5)


def held_then_running(time, release, period=PERIOD, duty=0.5):
    """Low until release, then a clock whose first rise is half a period after it."""
    values = synth.clock(time, release + period / 2, period, duty)
    return np.where(time < release + period / 4, 0.0, values)


def bump(time, at, width, height):
    """A trapezoid pulse of the given height above vss, crossing half height at at and at + width."""
    rise = np.clip((time - at) / EDGE + 0.5, 0, 1)
    fall = np.clip((at + width - time) / EDGE + 0.5, 0, 1)
    return height * np.minimum(rise, fall)


def test_clean_clock(time):
    values = held_then_running(time, 2e-9)
    assert settled_period(time, values, VDD) == pytest.approx(PERIOD, abs=1e-13)
    assert runt_count(time, {"a": values}, START, VDD) == 0
    share = narrowest_pulse_pct(time, {"a": values}, START, VDD, {"a": PERIOD})
    assert share == pytest.approx(50.0, abs=0.5)


def test_runt_counted(time):
    # a swing to half of vdd crosses 0.3 vdd and turns back before 0.7 vdd
    values = held_then_running(time, 4e-9) + bump(time, 2e-9, 100e-12, 0.5 * VDD)
    assert runt_count(time, {"a": values}, START, VDD) == 1
    edges, runts = swings(time, values, VDD)
    # it leaves the low zone where the bump reaches 0.3 of vdd, 0.6 of its own height
    assert runts == pytest.approx([2e-9 + 0.1 * EDGE], abs=5e-12)


def test_runt_from_high(time):
    # a dip from vdd to half of vdd is a runt too
    values = VDD - bump(time, 2e-9, 100e-12, 0.5 * VDD)
    assert runt_count(time, {"a": values}, START, VDD) == 1


def test_runt_before_start_not_counted(time):
    values = held_then_running(time, 4e-9) + bump(time, 0.5e-9, 100e-12, 0.5 * VDD)
    assert runt_count(time, {"a": values}, START, VDD) == 0


def test_short_pulse(time):
    # a whole 100 ps pulse before the clock runs is 20% of the period
    values = held_then_running(time, 4e-9) + bump(time, 2e-9, 100e-12, VDD)
    share = narrowest_pulse_pct(time, {"a": values}, START, VDD, {"a": PERIOD})
    assert share == pytest.approx(20.0, abs=1.0)
    assert runt_count(time, {"a": values}, START, VDD) == 0


def test_unequal_pulses_both_orders(time):
    # 30% high then 70% low, and 70% high then 30% low: both give 30
    for duty in (0.3, 0.7):
        values = held_then_running(time, 2e-9, duty=duty)
        widths = pulses(time, values, VDD, START)
        assert len(widths) > 10
        share = narrowest_pulse_pct(time, {"a": values}, START, VDD, {"a": PERIOD})
        assert share == pytest.approx(30.0, abs=0.5)


def test_narrowest_over_outputs_in_both_orders(time):
    good = held_then_running(time, 2e-9)
    short = held_then_running(time, 2e-9) + bump(time, 1.5e-9, 150e-12, VDD)
    for outputs in ({"a": good, "b": short}, {"a": short, "b": good}):
        share = narrowest_pulse_pct(time, outputs, START, VDD, {"a": PERIOD, "b": PERIOD})
        assert share == pytest.approx(30.0, abs=1.0)


def test_no_pulse_after_start_fails(time):
    with pytest.raises(StartError):
        narrowest_pulse_pct(time, {"a": np.zeros_like(time)}, START, VDD, {"a": PERIOD})


def test_too_few_periods_fails(time):
    values = held_then_running(time, 10e-9)
    with pytest.raises(StartError):
        settled_period(time, values, VDD)


def test_phase_order(time):
    base = 2e-9
    clocks = {f"clk{k}": held_then_running(time, base + k * PERIOD / 4) for k in range(4)}
    assert in_phase_order(time, clocks, START, VDD, PERIOD)

    # released from clk180 on, still in order
    turned = {f"clk{k}": held_then_running(time, base + ((k + 2) % 4) * PERIOD / 4) for k in range(4)}
    assert in_phase_order(time, turned, START, VDD, PERIOD)

    # the reversed ring is out of order
    reverse = {f"clk{k}": held_then_running(time, base + (3 - k) * PERIOD / 4) for k in range(4)}
    assert not in_phase_order(time, reverse, START, VDD, PERIOD)

    # clk90 a whole period late
    late = dict(clocks, clk90=held_then_running(time, base + 1.25 * PERIOD))
    assert not in_phase_order(time, late, START, VDD, PERIOD)


def test_truncated_file():
    with pytest.raises(WaveformError):
        waveform.load(CASES / "truncated.txt")


def test_record_cut_before_the_start(time):
    # a record that ends while every output is still held has no whole pulse
    values = held_then_running(time, 2e-9)
    cut = time < 2.2e-9
    with pytest.raises(StartError):
        narrowest_pulse_pct(time[cut], {"a": values[cut]}, START, VDD, {"a": PERIOD})


def test_ramping_supply(time):
    # an output that follows a supply ramping from 0.6 to 1.2 V swings fully against the
    # supply of the moment, and in part against its final value
    supply = np.clip(0.6 + 0.6 * time / 6e-9, 0.6, VDD)
    values = synth.clock(time, 0.1e-9, PERIOD) / VDD * supply
    assert runt_count(time, {"a": values}, START, supply) == 0
    assert runt_count(time, {"a": values}, START, VDD) > 0
    edges, _ = swings(time, values, supply)
    assert [at for at, rising in edges if rising][:2] == pytest.approx([0.1e-9, 0.6e-9], abs=5e-12)


def test_supply_shape_checked(time):
    with pytest.raises(ValueError):
        swings(time, np.zeros_like(time), np.ones(3))
