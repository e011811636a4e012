import numpy as np
import pytest

from txclock import measure

PERIOD = 250e-12


def trapezoid(duty, rise=40e-12, fall=40e-12, low=2.0, high=2.3, cycles=12, step=1e-12):
    """Clock whose 50% points are duty * PERIOD apart, starting low."""
    t = np.arange(0, cycles * PERIOD, step)
    phase = (t % PERIOD) - 20e-12
    up = np.clip(phase / rise + 0.5, 0, 1)
    down = np.clip((phase - duty * PERIOD) / fall + 0.5, 0, 1)
    return t, low + (high - low) * (up - down)


def test_duty_known_answer():
    t, v = trapezoid(0.3)
    assert measure.duty_cycle(t, v, 2.15) == pytest.approx(0.3, abs=1e-4)


def test_duty_is_not_the_complement():
    t, v = trapezoid(0.3)
    assert measure.duty_cycle(t, -v, -2.15) == pytest.approx(0.7, abs=1e-4)


def test_duty_with_unequal_edges():
    t, v = trapezoid(0.52, rise=30e-12, fall=70e-12)
    assert measure.duty_cycle(t, v, 2.15) == pytest.approx(0.52, abs=1e-4)


def test_duty_on_uneven_time_steps():
    t, v = trapezoid(0.45)
    keep = np.ones(t.size, bool)
    keep[1::3] = False
    assert measure.duty_cycle(t[keep], v[keep], 2.15) == pytest.approx(0.45, abs=2e-4)


def test_levels_known_answer():
    t, v = trapezoid(0.4)
    high, low = measure.levels(t, v)
    assert high == pytest.approx(2.3, abs=1e-9)
    assert low == pytest.approx(2.0, abs=1e-9)


def test_edge_times_are_not_swapped():
    t, v = trapezoid(0.5, rise=30e-12, fall=80e-12)
    assert measure.edge_time(t, v, 2.0, 2.3, "rise") == pytest.approx(18e-12, abs=0.5e-12)
    assert measure.edge_time(t, v, 2.0, 2.3, "fall") == pytest.approx(48e-12, abs=0.5e-12)


def test_duty_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(t, np.full(t.size, 2.0), 2.15)


def test_duty_rejects_garbled_input():
    t, v = trapezoid(0.3)
    v[50] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(t, v, 2.15)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(t, v[:-1], 2.15)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(t[::-1], trapezoid(0.3)[1], 2.15)


def test_levels_and_edges_reject_bad_input():
    t, v = trapezoid(0.3, cycles=2)
    with pytest.raises(measure.MeasureError):
        measure.levels(t, v)
    t, v = trapezoid(0.3)
    with pytest.raises(measure.MeasureError):
        measure.edge_time(t, v, 2.3, 2.0, "rise")
    with pytest.raises(measure.MeasureError):
        measure.edge_time(t, v, 2.0, 2.3, "both")
