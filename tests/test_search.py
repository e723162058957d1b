import math

import numpy as np
import pytest

import synth
from susquad.errors import MeasurementError
from susquad.search import RTL, SearchRuleError, read_rule, search_ends, window_edges
from susquad.waveform import period_mean

RULE = """module band_search #(
  parameter int THRESHOLD = {threshold},
  parameter int WINDOW_PERIODS = 4
) ();
endmodule
"""


def steps_table(slowest_kept_ghz, step=1.036, kept=9):
    """Bands a fixed ratio apart, band `kept` at slowest_kept_ghz, 0 fastest."""
    return {band: slowest_kept_ghz * step ** (kept - band) for band in range(16)}


def counted(table):
    calls = []

    def measure(band):
        calls.append(band)
        return table[band]

    return measure, calls


# rule

def test_read_rule_of_the_search_source():
    threshold, periods = read_rule(RTL)
    assert periods == 4
    assert 1 <= threshold <= 80


def test_read_rule_of_a_written_source(tmp_path):
    path = tmp_path / "search.sv"
    path.write_text(RULE.format(threshold=37))
    assert read_rule(path) == (37, 4)


@pytest.mark.parametrize("text", [
    "module band_search; endmodule\n",
    RULE.format(threshold="forty"),
    RULE.format(threshold=40) + RULE.format(threshold=41),
])
def test_read_rule_fails_without_one_setting(tmp_path, text):
    path = tmp_path / "search.sv"
    path.write_text(text)
    with pytest.raises(SearchRuleError):
        read_rule(path)


def test_read_rule_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SearchRuleError):
        read_rule(tmp_path / "absent.sv")


def test_window_edges_of_known_rings():
    assert window_edges(2.0, 4) == pytest.approx(40.0)
    assert window_edges(1.0, 4) == pytest.approx(20.0)
    assert window_edges(2.05, 4) == pytest.approx(41.0)
    assert window_edges(2.0, 2) == pytest.approx(20.0)


@pytest.mark.parametrize("ghz", [math.nan, -1.0, math.inf])
def test_window_edges_fail_on_no_frequency(ghz):
    with pytest.raises(SearchRuleError):
        window_edges(ghz, 4)


# ends of the search

def test_band_within_a_count_below_is_a_second_end():
    # band 9 at 2.03 GHz reads 40 or 41 and band 10 at 1.959 GHz reads 39 or 40
    ends, trials = search_ends(lambda band: steps_table(2.03)[band], 40, 4)
    assert ends == [9, 10]
    assert sorted(trials) == [8, 9, 10, 11, 12]


def test_one_count_higher_threshold_ends_on_the_band_or_the_next_faster():
    ends, _ = search_ends(lambda band: steps_table(2.03)[band], 41, 4)
    assert ends == [8, 9]


def test_ends_follow_the_threshold():
    # band 9 at 2.01 GHz reads 40 or 41, band 10 at 1.94 GHz 38 or 39 and band 8 at 2.082 GHz 41 or 42
    assert search_ends(lambda band: steps_table(2.01)[band], 40, 4)[0] == [9]
    assert search_ends(lambda band: steps_table(2.01)[band], 41, 4)[0] == [8, 9]
    assert search_ends(lambda band: steps_table(2.01)[band], 39, 4)[0] == [9, 10]


def test_exact_count_is_kept_only_at_its_threshold():
    table = {band: 2.0 * 1.2 ** (5 - band) for band in range(16)}
    assert search_ends(lambda band: table[band], 40, 4)[0] == [5]
    assert search_ends(lambda band: table[band], 41, 4)[0] == [4]


def test_rings_outside_the_bands():
    assert search_ends(lambda band: 3.0, 40, 4)[0] == [15]
    assert search_ends(lambda band: 1.0, 40, 4)[0] == [0]


def test_each_trial_band_runs_once():
    measure, calls = counted(steps_table(2.03))
    search_ends(measure, 40, 4)
    assert sorted(calls) == sorted(set(calls))


def test_garbled_trial_fails():
    with pytest.raises(MeasurementError):
        search_ends(lambda band: math.nan, 40, 4)


# mean over whole periods

def test_period_mean_of_a_clocked_current():
    time = synth.sample_times(5e-9)
    clock = synth.clock(time, 100e-12)
    current = np.where(np.mod(time - 100e-12, synth.PERIOD) < synth.PERIOD / 4, 4e-3, 0.0)
    assert period_mean(time, current, clock, synth.VDD / 2, 0.0, 5e-9) == pytest.approx(1e-3, rel=0.01)


def test_period_mean_leaves_out_a_part_period():
    time = synth.sample_times(5e-9)
    clock = synth.clock(time, 100e-12)
    # 1 mA over whole periods from 100 ps, 10 mA until 50 ps before the first rising edge
    current = np.where(time < 50e-12, 10e-3, 1e-3)
    assert period_mean(time, current, clock, synth.VDD / 2, 0.0, 5e-9) == pytest.approx(1e-3, rel=1e-6)


def test_period_mean_fails_without_a_whole_period():
    time = synth.sample_times(5e-9)
    clock = synth.clock(time, 100e-12)
    with pytest.raises(MeasurementError):
        period_mean(time, np.ones_like(time), clock, synth.VDD / 2, 1.0e-9, 1.2e-9)
