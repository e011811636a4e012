"""The loop bench's ring runs: windowed frequency and the schedule of settings."""

import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

from txclock import measure

os.environ.setdefault("SIGNOFF_CORNER", "tt")
spec = importlib.util.spec_from_file_location("loop_bench", Path(__file__).parents[1] / "benches" / "loop.py")
loop_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_bench)

PERIOD = 250e-12


def divided_edges(count, longer=7e-4, start=0.0):
    """Ring edges with every fourth period longer, as the prescaler's load makes them."""
    periods = np.full(count, PERIOD)
    periods[3::4] *= 1 + longer
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def test_window_frequency_known_answer_over_whole_groups():
    edges = divided_edges(200)
    mean_period = PERIOD * (1 + 7e-4 / 4)
    # a window that starts and ends at arbitrary times still holds whole groups of four
    f = measure.window_frequency(edges, 1.3e-9, 31.7e-9, 4)
    assert f == pytest.approx(1 / mean_period, rel=1e-6)


def test_window_frequency_groups_remove_the_bias_of_a_partial_group():
    edges = divided_edges(200)
    mean = 1 / (PERIOD * (1 + 7e-4 / 4))
    # nine periods from a longer one hold three longer ones and read about 58 ppm slow;
    # two groups of four hold two and read exactly
    single = measure.window_frequency(edges, edges[3] - 1e-15, edges[12] + 1e-15, 1)
    grouped = measure.window_frequency(edges, edges[3] - 1e-15, edges[12] + 1e-15, 4)
    assert abs(single / mean - 1) > 5e-5
    assert grouped == pytest.approx(mean, rel=1e-6)


def test_window_frequency_reads_half_the_rate_of_half_the_edges():
    edges = divided_edges(400, longer=0.0)
    assert measure.window_frequency(edges[::2], 0.0, 50e-9, 4) == pytest.approx(2e9, rel=1e-9)
    assert measure.window_frequency(edges, 0.0, 50e-9, 4) == pytest.approx(4e9, rel=1e-9)


def test_window_frequency_ignores_edges_outside_the_window():
    early = divided_edges(100, longer=0.0)                       # 4 GHz up to 25 ns
    late = 30e-9 + np.arange(1, 101) * 2 * PERIOD                # 2 GHz from 30 ns
    edges = np.concatenate((early, late))
    assert measure.window_frequency(edges, 31e-9, 60e-9, 4) == pytest.approx(2e9, rel=1e-9)


def test_window_frequency_fails_on_too_few_edges():
    with pytest.raises(measure.MeasureError, match="needed for a window"):
        measure.window_frequency(divided_edges(6), 0.0, 10e-9, 4)
    with pytest.raises(measure.MeasureError):
        measure.window_frequency(np.array([]), 0.0, 1e-9, 4)


def test_ring_schedule_waits_for_each_kind_of_step():
    vcm = loop_bench.VCM
    settings = [(4, vcm, vcm), (0, vcm, vcm), (0, 0.45, vcm), (0, 0.45, 0.71)]
    switches, windows, stop = loop_bench.ring_schedule(settings)
    start = loop_bench.RING_START
    window = loop_bench.RING_WINDOW
    assert windows[0] == pytest.approx((start - window, start))
    # a band switch is read after BAND_WAIT, a step of vi or vp after CONTROL_WAIT
    assert windows[1][0] - switches[0] == pytest.approx(loop_bench.BAND_WAIT)
    assert windows[2][0] - switches[1] == pytest.approx(loop_bench.CONTROL_WAIT)
    assert windows[3][0] - switches[2] == pytest.approx(loop_bench.CONTROL_WAIT)
    # each setting switches at the end of the last window, and the run stops at the last one
    assert switches == pytest.approx([w[1] for w in windows[:-1]])
    assert stop == pytest.approx(windows[-1][1])


def test_steps_expression_moves_only_where_the_value_changes():
    text = loop_bench.steps([0.58, 0.58, 0.45], [45e-9, 51e-9])
    assert text == "0.58-0.13*up(5.100000e-08)"


def test_a_target_the_band_does_not_reach_is_named():
    # band 0 at ff on the top's ring: 3.324 to 3.978 GHz over vi 0.35 to 0.80 V
    curve = (np.array([0.35, 0.45, 0.58, 0.70, 0.80]),
             np.array([3.3241e9, 3.47e9, 3.63e9, 3.83e9, 3.9775e9]))
    with pytest.raises(loop_bench.OutOfBand, match="3.2500 GHz lies outside"):
        loop_bench.vi_for(3.25e9, curve)
    assert 0.35 < loop_bench.vi_for(3.5e9, curve) < 0.58


def test_window_drift_known_answer_in_both_orders():
    falling = np.concatenate((np.full(60, 3e-12), np.full(10, 1e-12)))
    assert measure.window_drift(falling, 50) == pytest.approx(2e-12)
    rising = np.concatenate((np.full(60, 1e-12), np.full(10, 3e-12)))
    assert measure.window_drift(rising, 50) == pytest.approx(2e-12)
    assert measure.window_drift(np.full(70, 3e-12), 50) == 0.0


def test_window_drift_of_a_decaying_record_shrinks_with_its_length():
    k = np.arange(400)
    errors = 5e-12 + 100e-12 * np.exp(-k / 30.0)
    assert measure.window_drift(errors[:200], 50) > measure.window_drift(errors, 50)
    assert measure.window_drift(errors, 50) < 1e-15


def test_window_drift_fails_on_a_short_or_garbled_record():
    with pytest.raises(measure.MeasureError, match="two windows"):
        measure.window_drift(np.zeros(59), 50)
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.window_drift(np.concatenate((np.zeros(60), [np.nan])), 50)


def test_oscillator_fit_through_three_settings_is_exact():
    vcm = loop_bench.VCM
    current = {0.35: 44.4e-6, vcm: 49.4e-6, 0.80: 54.2e-6}
    def frequency(i):
        return 3.9e9 + 70e12 * (i - 49.4e-6) + 8e17 * (i - 49.4e-6) ** 2
    measured = {(4, vi, vcm): (frequency(i), i) for vi, i in current.items()}
    fitted = loop_bench.oscillator_fit(4, measured)
    center = fitted["i0"]
    for vi, i in current.items():
        value = fitted["f0"] + fitted["f1"] * (i - center) + fitted["f2"] * (i - center) ** 2
        assert value == pytest.approx(frequency(i), rel=1e-9)
    vi, f = fitted["vi_curve"]
    assert list(vi) == [0.35, vcm, 0.80]
