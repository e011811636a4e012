import numpy as np
import pytest

from txclock import measure
from txclock.measure import MeasureError

FREF = 125e6
PERIOD = 1 / FREF


def cycle(start=3e-9, points=2000, uneven=False):
    t = start + PERIOD * np.linspace(0.0, 1.0, points)
    if uneven:
        t = start + PERIOD * np.sort(np.concatenate([[0.0, 1.0], np.random.default_rng(7).random(points - 2)]))
    return t


# narrowband FM sidebands

def test_fundamental_sideband_of_a_sine_deviation():
    t = cycle()
    deviation = 1e6 * np.cos(2 * np.pi * FREF * (t - 1.3e-9))
    levels = measure.fm_spurs(t, deviation, t[0], t[-1], harmonics=4)
    # beta = 1 MHz / 125 MHz, sideband beta / 2
    assert levels[0] == pytest.approx(20 * np.log10(0.004), abs=0.05)
    assert levels[0] == pytest.approx(-47.96, abs=0.05)
    assert np.all(levels[1:] < -120)


def test_second_harmonic_is_divided_by_its_own_rate():
    t = cycle(uneven=True)
    deviation = 2e6 * np.sin(2 * np.pi * 2 * FREF * t)
    levels = measure.fm_spurs(t, deviation, t[0], t[-1], harmonics=3)
    assert levels[1] == pytest.approx(20 * np.log10(2e6 / (2 * 2 * FREF)), abs=0.05)
    assert levels[0] < -120


def test_largest_spur_in_both_orders():
    t = cycle()
    first = 1e6 * np.cos(2 * np.pi * FREF * t) + 0.5e6 * np.cos(2 * np.pi * 3 * FREF * t)
    third = 0.1e6 * np.cos(2 * np.pi * FREF * t) + 4e6 * np.cos(2 * np.pi * 3 * FREF * t)
    level, harmonic = measure.ref_spur(t, first, t[0], t[-1])
    assert harmonic == 1 and level == pytest.approx(-47.96, abs=0.05)
    level, harmonic = measure.ref_spur(t, third, t[0], t[-1])
    assert harmonic == 3 and level == pytest.approx(20 * np.log10(4e6 / (2 * 3 * FREF)), abs=0.05)


def test_drift_across_the_window_is_no_spur():
    t = cycle()
    deviation = 1e6 * np.cos(2 * np.pi * FREF * t) + 5e6 * (t - t[0]) / PERIOD
    level, harmonic = measure.ref_spur(t, deviation, t[0], t[-1])
    assert harmonic == 1 and level == pytest.approx(-47.96, abs=0.05)


def test_spur_window_outside_the_waveform_fails():
    t = cycle()
    with pytest.raises(MeasureError):
        measure.fm_spurs(t, np.zeros_like(t), t[0], t[-1] + 1e-9)


def test_spur_of_a_garbled_waveform_fails():
    t = cycle()
    deviation = np.cos(2 * np.pi * FREF * t)
    deviation[10] = np.nan
    with pytest.raises(MeasureError):
        measure.fm_spurs(t, deviation, t[0], t[-1])
    with pytest.raises(MeasureError):
        measure.fm_spurs(t, deviation[:-5], t[0], t[-1])


# charge and ripple over a cycle

def test_charge_of_a_pulse():
    t = np.array([0.0, 1e-9, 1e-9, 1.5e-9, 1.5e-9, 8e-9])
    current = np.array([0.0, 0.0, 20e-6, 20e-6, 0.0, 0.0])
    assert measure.window_charge(t, current, 0.0, 8e-9) == pytest.approx(10e-15, rel=1e-6)
    assert measure.window_charge(t, -current, 0.0, 8e-9) == pytest.approx(-10e-15, rel=1e-6)


def test_charge_of_part_of_a_window():
    t = np.linspace(0.0, 16e-9, 1601)
    current = np.full_like(t, 20e-6)
    assert measure.window_charge(t, current, 2e-9, 10e-9) == pytest.approx(160e-15, rel=1e-9)


def test_charge_outside_the_waveform_fails():
    t = np.linspace(0.0, 8e-9, 100)
    with pytest.raises(MeasureError):
        measure.window_charge(t, np.zeros_like(t), -1e-9, 8e-9)


def test_ripple_without_drift():
    t = cycle()
    v = 0.58 + 3e-3 * np.sin(2 * np.pi * FREF * t) + 1e-3 * (t - t[0]) / PERIOD
    assert measure.periodic_ripple(t, v, t[0], t[-1]) == pytest.approx(6e-3, rel=1e-3)


# ring gain from stepped segments

def ring_edges(segments, f0, offsets, drift, stop, step=1e-12):
    """Rising edges of a ring whose frequency drifts and steps by segment."""
    t = np.arange(0.0, stop, step)
    f = f0 * (1 + drift * t / stop + 0.5 * drift * (t / stop) ** 2)
    for start, end, state in segments:
        if state:
            f = np.where((t >= start) & (t < end), f + offsets[state - 1], f)
    phase = np.cumsum(f) * step
    index = np.nonzero(np.diff(np.floor(phase)) > 0)[0]
    return t[index + 1] - (phase[index + 1] - np.floor(phase[index + 1])) / f[index + 1]


def gain_segments():
    states = [0, 1, 0, 2, 0, 1, 0, 2, 0]
    return [(20e-9 + 1.5e-9 * k, 21.5e-9 + 1.5e-9 * k, state) for k, state in enumerate(states)]


def test_stepped_offsets_under_drift():
    segments = gain_segments()
    edges = ring_edges(segments, 3.5e9, (10e6, 40e6), 3e-3, 34e-9)
    base, offsets = measure.stepped_offsets(edges, segments, lead=0.3e-9)
    assert offsets[0] == pytest.approx(10e6, rel=0.03)
    assert offsets[1] == pytest.approx(40e6, rel=0.03)
    middle = 27e-9 / 34e-9
    assert base == pytest.approx(3.5e9 * (1 + 3e-3 * middle + 1.5e-3 * middle ** 2), rel=2e-4)


def test_stepped_offsets_keep_their_sign_and_order():
    segments = gain_segments()
    edges = ring_edges(segments, 4e9, (-30e6, 5e6), -2e-3, 34e-9)
    _, offsets = measure.stepped_offsets(edges, segments, lead=0.3e-9)
    assert offsets[0] == pytest.approx(-30e6, rel=0.03)
    assert offsets[1] == pytest.approx(5e6, rel=0.1)


def test_stepped_offsets_need_edges_in_every_segment():
    segments = gain_segments()
    edges = ring_edges(segments, 4e9, (10e6, 10e6), 0.0, 26e-9)
    with pytest.raises(MeasureError):
        measure.stepped_offsets(edges, segments)


def test_stepped_offsets_need_a_base_state():
    segments = [(s, e, state + 1) for s, e, state in gain_segments()]
    edges = ring_edges(gain_segments(), 4e9, (0.0, 0.0), 0.0, 34e-9)
    with pytest.raises(MeasureError):
        measure.stepped_offsets(edges, segments)


def edges_of(t, f, step):
    phase = np.cumsum(f) * step
    index = np.nonzero(np.diff(np.floor(phase)) > 0)[0]
    return t[index + 1] - (phase[index + 1] - np.floor(phase[index + 1])) / f[index + 1]


def test_current_gain_under_drift_and_slow_steps():
    step = 1e-12
    t = np.arange(0.0, 35e-9, step)
    current = np.full_like(t, 50e-6)
    for start, end, height in ((23e-9, 26e-9, 0.4e-6), (29e-9, 32e-9, -0.3e-6)):
        # first-order response with a 2 ns time constant, on and off
        on = (t >= start) * (1 - np.exp(-np.clip(t - start, 0, None) / 2e-9))
        off = (t >= end) * (1 - np.exp(-np.clip(t - end, 0, None) / 2e-9))
        current += height * (on - off)
    gain = 2.0e13                       # 20 MHz per uA
    f = 4e9 * (1 + 2e-3 * t / 35e-9) + gain * (current - 50e-6)
    edges = edges_of(t, f, step)
    base, fitted = measure.current_gain(edges, t, current, 20e-9, 35e-9)
    assert fitted == pytest.approx(gain, rel=0.03)
    assert base == pytest.approx(4e9 * (1 + 2e-3 * 27.5 / 35) + gain * (np.mean(current[t >= 20e-9]) - 50e-6),
                                 rel=2e-4)


def test_current_gain_keeps_its_sign():
    step = 1e-12
    t = np.arange(0.0, 30e-9, step)
    current = 40e-6 + 0.5e-6 * ((t > 22e-9) & (t < 26e-9))
    f = 3.5e9 - 1e13 * (current - 40e-6)
    edges = edges_of(t, f, step)
    _, fitted = measure.current_gain(edges, t, current, 20e-9, 30e-9)
    assert fitted == pytest.approx(-1e13, rel=0.05)


def test_current_gain_needs_a_moving_current():
    t = np.arange(0.0, 30e-9, 1e-12)
    edges = np.arange(20e-9, 30e-9, 0.25e-9)
    with pytest.raises(MeasureError):
        measure.current_gain(edges, t, np.full_like(t, 50e-6), 20e-9, 30e-9)
    with pytest.raises(MeasureError):
        measure.current_gain(edges[:3], t, np.full_like(t, 50e-6), 20e-9, 30e-9)
