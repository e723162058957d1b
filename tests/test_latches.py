import numpy as np
import pytest

from susquad import latches
from susquad.errors import StopError

VDD = 1.2
PERIOD = 400e-12
TIME = np.arange(0, 4e-9, 1e-12)


def square(first_rise, period=PERIOD):
    """mid: high from first_rise for half a period, every period, with 10 ps edges."""
    phase = np.mod(TIME - first_rise, period)
    values = np.where(phase < period / 2, VDD, 0.0)
    return np.convolve(values, np.ones(10) / 10, mode="same")


def step(at, rising=True):
    edge = np.clip((TIME - at) / 20e-12, 0, 1)
    return VDD * (edge if rising else 1 - edge)


def nodes(master, held, master2, hold, rising=True):
    mid = square(1e-9)
    return {
        "mid": mid,
        "out": VDD - mid,
        "master": step(master, rising),
        "held": step(held, rising),
        "master2": step(master2, rising),
        "hold": step(hold, rising),
    }


def test_known_margins():
    # mid rises at 1.0, 1.4 and 1.8 ns and falls at 1.2, 1.6 and 2.0 ns; each step
    # reaches 90% 18 ps after it starts
    timing = latches.hold_timing(TIME, nodes(0.95e-9, 1.1e-9, 1.3e-9, 1.45e-9), VDD, 0.5e-9)
    assert timing["resolve"] == pytest.approx(-50 + 18, abs=2)
    assert timing["held"] == pytest.approx(1400 - 1118, abs=2)
    assert timing["master2"] == pytest.approx(1400 - 1318, abs=2)
    assert timing["hold"] == pytest.approx(1600 - 1468, abs=2)


def test_late_master_resolves_after_its_window():
    timing = latches.hold_timing(TIME, nodes(1.05e-9, 1.15e-9, 1.3e-9, 1.45e-9), VDD, 0.5e-9)
    assert timing["resolve"] == pytest.approx(68, abs=2)


def test_release_reads_falling_edges():
    timing = latches.hold_timing(TIME, nodes(0.95e-9, 1.1e-9, 1.3e-9, 1.45e-9, rising=False), VDD, 0.5e-9, setting=False)
    assert timing["hold"] == pytest.approx(1600 - 1468, abs=2)
    with pytest.raises(StopError):
        latches.hold_timing(TIME, nodes(0.95e-9, 1.1e-9, 1.3e-9, 1.45e-9), VDD, 0.5e-9, setting=False)


def test_hold_before_its_master_fails():
    with pytest.raises(StopError):
        latches.hold_timing(TIME, nodes(0.95e-9, 1.1e-9, 1.5e-9, 1.45e-9), VDD, 0.5e-9)


def test_glitch_on_held_is_timed_by_its_last_edge():
    # held rises, falls back and rises again before the second master takes it
    glitching = nodes(0.95e-9, 1.1e-9, 1.7e-9, 1.85e-9)
    glitching["held"] = step(1.1e-9) - step(1.15e-9) + step(1.35e-9)
    timing = latches.hold_timing(TIME, glitching, VDD, 0.5e-9)
    assert timing["held"] == pytest.approx(1800 - 1368, abs=2)
    assert timing["master2"] == pytest.approx(1800 - 1718, abs=2)
    assert timing["hold"] == pytest.approx(2000 - 1868, abs=2)


def test_missing_node_fails():
    partial = nodes(0.95e-9, 1.1e-9, 1.3e-9, 1.45e-9)
    del partial["master2"]
    with pytest.raises(StopError):
        latches.hold_timing(TIME, partial, VDD, 0.5e-9)


def test_worst_in_both_orders():
    early = latches.LatchTiming(resolve=-30.0, held=200.0, master2=80.0, hold=120.0)
    late = latches.LatchTiming(resolve=40.0, held=150.0, master2=90.0, hold=60.0)
    for order in ([early, late], [late, early]):
        result = latches.worst(order)
        assert result == {"resolve": 40.0, "held": 150.0, "master2": 80.0, "hold": 60.0}
    with pytest.raises(StopError):
        latches.worst([])
