import numpy as np
import pytest

from txclock import measure
from txclock.measure import MeasureError


def square(frequency, duty=0.5, stop=20e-9, step=1e-12, delay=0.0, high=1.2):
    t = np.arange(0.0, stop, step)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where(phase < duty, high, 0.0)


def sine(frequency, stop=20e-9, step=1e-12, delay=0.0):
    t = np.arange(0.0, stop, step)
    return t, np.sin(2 * np.pi * frequency * (t - delay))


# frequency

def test_frequency_of_a_sine():
    t, v = sine(3.9e9)
    assert measure.frequency(t, v, 0.0, start=2e-9) == pytest.approx(3.9e9, rel=1e-5)


def test_frequency_catches_a_factor_of_two():
    t, v = sine(2e9)
    f = measure.frequency(t, v, 0.0)
    assert abs(f - 4e9) > 1e9 and f == pytest.approx(2e9, rel=1e-4)


def test_crossings_tell_rise_from_fall():
    t, v = square(1e9, duty=0.25, delay=0.1e-9)
    rise = measure.crossings(t, v, 0.6, "rise")
    fall = measure.crossings(t, v, 0.6, "fall")
    assert rise[0] == pytest.approx(0.1e-9, abs=2e-12)
    assert fall[0] == pytest.approx(0.35e-9, abs=2e-12)


def test_frequency_needs_cycles():
    t, v = sine(1e8, stop=20e-9)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.0)


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0]), np.array([0.0])),
    (np.array([0.0, 1.0, 0.5]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0]), np.array([0.0, np.nan])),
    (np.array([]), np.array([])),
])
def test_garbled_waveform_fails(bad):
    with pytest.raises(MeasureError):
        measure.crossings(*bad, 0.5)


def test_unknown_edge_fails():
    t, v = sine(1e9)
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.0, "both")


# phase error and its figures

def test_phase_error_sign_follows_the_lagging_edge():
    ref = np.arange(10) * 8e-9
    lagging = measure.phase_errors(ref, ref + 30e-12)
    leading = measure.phase_errors(ref, ref - 30e-12)
    assert np.allclose(lagging, 30e-12) and np.allclose(leading, -30e-12)


def test_phase_error_pairs_nearest_edge():
    ref = np.arange(12) * 8e-9
    fb = np.concatenate([[-3e-9], ref[1:] + 5e-12])
    errors = measure.phase_errors(ref[1:], fb)
    assert np.allclose(errors, 5e-12)


def test_phase_error_fails_when_unlocked():
    ref = np.arange(10) * 8e-9
    fb = np.arange(10) * 8.8e-9
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, fb)


def test_static_phase_and_lock_error():
    errors = np.concatenate([np.full(20, 1e-9), [12e-12, -4e-12] * 5])
    assert measure.static_phase(errors) == pytest.approx(4e-12)
    assert measure.lock_error(errors) == pytest.approx(12e-12)
    assert measure.lock_error(errors[::-1][:10][::-1]) == pytest.approx(12e-12)


def test_lock_error_picks_the_worst_in_both_orders():
    assert measure.lock_error([0, 0, 0, 0, 0, 0, 0, 0, 3e-12, -20e-12]) == pytest.approx(20e-12)
    assert measure.lock_error([0, 0, 0, 0, 0, 0, 0, 0, -20e-12, 3e-12]) == pytest.approx(20e-12)


def test_too_few_cycles_fail():
    with pytest.raises(MeasureError):
        measure.static_phase([1e-12] * 9)
    with pytest.raises(MeasureError):
        measure.phase_errors([], [1.0])


# ring cycle count

def ring_and_feedback(divide, period=1 / 3.875e9, delay=37e-12, cycles=12, slip=0):
    ring = np.arange(divide * cycles + 40) * period
    fb = ring[divide::divide][:cycles] + delay
    if slip:
        fb[-1] += slip * period
    return ring, fb


def test_count_is_exact_for_the_right_divide():
    ring, fb = ring_and_feedback(31)
    assert measure.count_error(ring, fb, 31) == 0


@pytest.mark.parametrize("delay", [0.0, 1e-12, 128e-12, 257e-12])
def test_count_does_not_depend_on_divider_delay(delay):
    ring, fb = ring_and_feedback(26, delay=delay)
    assert measure.count_error(ring, fb, 26) == 0


def test_count_shows_a_slipped_cycle_and_a_wrong_divide():
    ring, fb = ring_and_feedback(31, slip=1)
    assert measure.count_error(ring, fb, 31) == 1
    ring, fb = ring_and_feedback(30)
    assert measure.count_error(ring, fb, 31) == 10


def test_count_needs_enough_feedback_edges():
    ring, fb = ring_and_feedback(31, cycles=8)
    with pytest.raises(MeasureError):
        measure.count_error(ring, fb, 31)


# correction and settling

def test_correction_share():
    assert measure.correction(25e-12, 10e-12, 10e-12) == pytest.approx(100.0)
    assert measure.correction(25e-12, 17.5e-12, 10e-12) == pytest.approx(50.0)
    assert measure.correction(-5e-12, 2.5e-12, 10e-12) == pytest.approx(50.0)
    assert measure.correction(25e-12, 40e-12, 10e-12) == pytest.approx(-100.0)


def test_correction_without_start_error_fails():
    with pytest.raises(MeasureError):
        measure.correction(10e-12, 12e-12, 10e-12)


def test_settling_tail_of_a_known_exponential():
    period = 8e-9
    k = np.arange(300)
    errors = 14e-12 - 0.5e-9 * np.exp(-k * period / 340e-9)
    final, tail, tau = measure.settling_tail(errors, period, fit_cycles=150)
    assert final == pytest.approx(14e-12, abs=0.05e-12)
    assert tau == pytest.approx(340e-9, rel=0.02)
    assert tail == pytest.approx(0.5e-9 * np.exp(-299 * period / 340e-9), rel=0.05)


def test_settling_tail_of_a_flat_error():
    final, tail, tau = measure.settling_tail(np.full(200, -7e-12), 8e-9)
    assert final == pytest.approx(-7e-12) and tail < 1e-15


# power

def test_mean_power():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, 2e-3, 4e-3)
    assert measure.mean_power(t, current, 2.5, 1e-9, 9e-9) == pytest.approx(2.5 * 3e-3, rel=1e-3)
    assert measure.mean_power(t, current, 2.5, 6e-9, 9e-9) == pytest.approx(10e-3, rel=1e-6)


def test_power_window_outside_fails():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        measure.mean_power(t, np.ones(11), 1.2, 5e-9, 20e-9)


def test_settling_tail_slower_than_the_window_is_not_settled():
    period = 8e-9
    k = np.arange(400)
    errors = -4e-12 - 150e-12 * np.exp(-k * period / 20e-6)
    _, tail, _ = measure.settling_tail(errors, period)
    assert tail > 1e-12


def test_settling_tail_of_a_measured_shape():
    period = 8e-9
    k = np.arange(320)
    errors = -3e-12 - 160e-12 * np.exp(-k * period / 700e-9) + 1.5e-12 * np.exp(-k * period / 60e-9)
    final, tail, tau = measure.settling_tail(errors, period)
    assert final == pytest.approx(-3e-12, abs=0.3e-12)
    assert tau == pytest.approx(700e-9, rel=0.05)
    assert tail == pytest.approx(160e-12 * np.exp(-319 * period / 700e-9), rel=0.1)
