import numpy as np
import pytest

import synth
from susquad.errors import StopError
from susquad.stop import check_operating_point, high_times, low_after_ns, narrowest_pulse_pct, running_period

PERIOD = synth.PERIOD
VDD = synth.VDD
FIRST = 100e-12


@pytest.fixture(scope="module")
def time():
    return synth.sample_times(12e-9, seed=3)


def gated(time, delay, cut, period=PERIOD):
    """Clock that stays low from cut on; a cut inside a high phase leaves a shortened pulse."""
    values = synth.clock(time, delay, period)
    return np.where(time >= cut, np.minimum(values, np.clip((cut + synth.EDGE / 2 - time) / synth.EDGE, 0, 1) * VDD), values)


def test_running_period_known(time):
    values = synth.clock(time, FIRST, 2 * PERIOD)
    assert running_period(time, values, 1e-9, 9e-9, VDD) == pytest.approx(2 * PERIOD, abs=1e-13)


def test_running_period_too_few_edges(time):
    values = synth.clock(time, FIRST, PERIOD)
    with pytest.raises(StopError):
        running_period(time, values, 1e-9, 1.6e-9, VDD)


def test_whole_pulses_after_stop(time):
    # held at a falling edge: every pulse after the stop is a whole half period
    cut = FIRST + 12 * PERIOD + PERIOD / 2 + 10e-12
    values = gated(time, FIRST, cut)
    widths = high_times(time, values, FIRST + 10.2 * PERIOD, VDD)
    assert len(widths) == 3
    assert widths == pytest.approx([PERIOD / 2] * 3, abs=2e-12)


def test_runt_found(time):
    # cut 100 ps into a high phase leaves a 100 ps pulse, 20% of the period
    cut = FIRST + PERIOD / 4 + 12 * PERIOD + 100e-12
    outputs = {"clk0": synth.clock(time, FIRST), "clk90": gated(time, FIRST + PERIOD / 4, cut)}
    share = narrowest_pulse_pct(time, outputs, FIRST + 11 * PERIOD, VDD, {"clk0": PERIOD, "clk90": PERIOD})
    assert share == pytest.approx(20.0, abs=1.0)


def test_narrowest_in_both_orders(time):
    cut = FIRST + 12 * PERIOD + 100e-12
    whole = gated(time, FIRST, FIRST + 12 * PERIOD + PERIOD / 2 + 10e-12)
    runt = gated(time, FIRST, cut)
    for outputs in ({"a": whole, "b": runt}, {"a": runt, "b": whole}):
        share = narrowest_pulse_pct(time, outputs, FIRST + 11.8 * PERIOD, VDD, {"a": PERIOD, "b": PERIOD})
        assert share == pytest.approx(20.0, abs=1.0)


def test_stop_not_exercised(time):
    values = gated(time, FIRST, 6e-9)
    with pytest.raises(StopError):
        narrowest_pulse_pct(time, {"clk0": values}, 8e-9, VDD, {"clk0": PERIOD})


def test_low_after_known(time):
    cut = FIRST + 12 * PERIOD + PERIOD / 2 + 10e-12
    values = gated(time, FIRST, cut)
    # last fall through 0.1 V, one edge fraction after the vdd/2 crossing
    expected = (FIRST + 12 * PERIOD + PERIOD / 2 + synth.EDGE * (0.5 - 0.1 / VDD) - 5e-9) * 1e9
    assert low_after_ns(time, values, 5e-9, 0.1) == pytest.approx(expected, abs=2e-3)


def test_low_after_fails_when_still_high(time):
    values = synth.clock(time, FIRST)
    values[-1] = VDD
    with pytest.raises(StopError):
        low_after_ns(time, values, 5e-9, 0.1)


def test_low_after_glitch_counts(time):
    cut = FIRST + 12 * PERIOD + PERIOD / 2 + 10e-12
    values = gated(time, FIRST, cut)
    glitch = (time > 10e-9) & (time < 10.05e-9)
    values[glitch] = 0.3
    assert low_after_ns(time, values, 5e-9, 0.1) == pytest.approx(5.05, abs=0.01)


def test_share_of_own_period(time):
    # a whole half period of a clock four times slower reads 50%, not 200%
    slow = gated(time, FIRST, FIRST + 2 * 4 * PERIOD + 2 * PERIOD + 10e-12, period=4 * PERIOD)
    share = narrowest_pulse_pct(time, {"fdiv": slow}, FIRST + 2 * 4 * PERIOD - 100e-12, VDD, {"fdiv": 4 * PERIOD})
    assert share == pytest.approx(50.0, abs=1.0)


def test_invalid_period(time):
    with pytest.raises(StopError):
        narrowest_pulse_pct(time, {"clk0": synth.clock(time, FIRST)}, 5e-9, VDD, {"clk0": float("nan")})


def test_operating_point_converged():
    check_operating_point("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_operating_point_failed():
    log = "Warning: source stepping failed\nNote: Transient op started\n"
    with pytest.raises(StopError):
        check_operating_point(log)
