import importlib.util
from pathlib import Path

import numpy as np
import pytest

from txclock import measure

spec = importlib.util.spec_from_file_location("dcc_bench", Path(__file__).parents[1] / "benches" / "dcc.py")
dcc_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dcc_bench)

PERIOD = 250e-12


def side(rise_at, fall_at, rise=60e-12, fall=45e-12, low=1.40, high=1.57):
    cycles = np.arange(8) * PERIOD + 1e-9
    return dict(high=high, low=low, rise=rise, fall=fall, rises=cycles + rise_at, falls=cycles + fall_at)


def waveform(points, cycles=6, step=0.5e-12):
    numbers = [float(field) for field in points.split()]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    t = np.arange(0, cycles * PERIOD, step)
    return t, np.interp(t % PERIOD, times, values)


def test_replica_keeps_the_duty():
    p = side(0.0, 0.45 * PERIOD)
    t, v = waveform(dcc_bench.periodic_pwl(p, p["rises"][0], PERIOD))
    assert measure.duty_cycle(t, v, 1.485) == pytest.approx(0.45, abs=1e-3)


def test_replica_keeps_the_phase_of_the_other_side():
    p = side(0.0, 0.5 * PERIOD)
    n = side(0.52 * PERIOD, 0.02 * PERIOD)
    t, v = waveform(dcc_bench.periodic_pwl(n, p["rises"][0], PERIOD))
    falls = measure.crossings(t, v, 1.485, "fall")
    assert falls[0] == pytest.approx(0.02 * PERIOD, abs=0.5e-12)
    assert measure.duty_cycle(t, v, 1.485) == pytest.approx(0.5, abs=1e-3)


def test_replica_of_a_side_whose_edges_sit_at_half_a_period():
    # the n side rises about half a period after the p side, its crossings scattered by a
    # picosecond either way of that point
    p = side(0.0, 0.48 * PERIOD)
    n = side(0.5 * PERIOD, -0.02 * PERIOD, rise=62e-12, fall=47e-12)
    n["rises"] = n["rises"] + np.tile([-1e-12, 1e-12], 4)
    t, v = waveform(dcc_bench.periodic_pwl(n, p["rises"][0], PERIOD))
    high, low = measure.levels(t, v)
    assert measure.edge_time(t, v, low, high, "rise") == pytest.approx(62e-12, abs=1e-12)
    assert measure.edge_time(t, v, low, high, "fall") == pytest.approx(47e-12, abs=1e-12)
    rises = measure.crossings(t, v, 1.485, "rise")
    assert rises[0] % PERIOD == pytest.approx(0.5 * PERIOD, abs=1.5e-12)


def test_replica_keeps_levels_and_edges():
    p = side(0.0, 0.5 * PERIOD, rise=60e-12, fall=30e-12)
    t, v = waveform(dcc_bench.periodic_pwl(p, p["rises"][0], PERIOD))
    high, low = measure.levels(t, v)
    assert (high, low) == pytest.approx((1.57, 1.40), abs=1e-6)
    assert measure.edge_time(t, v, low, high, "rise") == pytest.approx(60e-12, abs=1e-12)
    assert measure.edge_time(t, v, low, high, "fall") == pytest.approx(30e-12, abs=1e-12)


def test_replica_rejects_edges_longer_than_the_period():
    p = side(0.0, 0.5 * PERIOD, rise=120e-12, fall=120e-12)
    with pytest.raises(measure.MeasureError):
        dcc_bench.periodic_pwl(p, p["rises"][0], PERIOD)


def test_replica_trim_moves_only_the_falling_ramp():
    p = side(0.0, 0.5 * PERIOD)
    points = dcc_bench.periodic_pwl(p, p["rises"][0], PERIOD, "fall_shift").split()
    shifted = [field for field in points if "fall_shift" in field]
    assert len(shifted) == 2
    times = [float(field.strip("{}").split("+")[0]) for field in shifted]
    assert min(times) > 0.3 * PERIOD and max(times) < 0.7 * PERIOD
