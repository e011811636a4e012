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

def late_and_early(share, cycles=11, start=15e-12, settled=3e-12, drift=0.0):
    """Two runs started late and early, each removing share of its start error over the run."""
    k = np.arange(cycles)
    decay = 1.0 - share * k / (cycles - 1)
    common = settled + drift * k
    return common + start * decay, common - start * decay


def test_correction_of_a_known_share():
    assert measure.correction(*late_and_early(0.6)) == pytest.approx(60.0)
    assert measure.correction(*late_and_early(1.5, drift=-4e-12)) == pytest.approx(150.0)


def test_correction_of_pure_drift_is_under_25_percent():
    # dead pumps, ring 47 ppm fast: 0.38 ps a cycle in both runs
    late, early = late_and_early(0.0, drift=-0.376e-12)
    assert measure.correction(late, early) < 25.0
    assert measure.correction(late, early) == pytest.approx(0.0, abs=1e-9)


def test_correction_of_a_wrong_sign_is_negative():
    late, early = late_and_early(-0.5, drift=2e-12)
    assert measure.correction(late, early) == pytest.approx(-50.0)


def test_correction_needs_the_late_run_first():
    late, early = late_and_early(0.6)
    with pytest.raises(MeasureError):
        measure.correction(early, late)


# common part of a late and an early run

def decaying_pair(offset, share, start=15e-12, cycles=11, rate=0.88):
    """Late and early runs whose common part decays as their half difference does."""
    half = start * rate ** np.arange(cycles)
    common = offset + share * half
    return common + half, common - half


def test_common_part_of_a_known_offset():
    late, early = decaying_pair(-9e-12, 1.6)
    part = measure.common_part(late, early)
    assert part.offset == pytest.approx(-9e-12, abs=1e-16)
    assert part.share == pytest.approx(1.6)
    assert part.residual < 1e-18


def test_common_part_is_not_the_mean_of_the_last_cycles():
    # the common part still carries 4 ps of start transient at the last cycle
    late, early = decaying_pair(-30e-12, 1.2)
    assert abs(np.mean(0.5 * (late + early)[-5:]) + 30e-12) > 3e-12
    assert measure.common_part(late, early).offset == pytest.approx(-30e-12, abs=1e-16)


def test_common_part_of_dead_pumps_fails():
    late, early = decaying_pair(-9e-12, 1.0, rate=1.0)
    with pytest.raises(MeasureError, match="cannot be told"):
        measure.common_part(late, early)


@pytest.mark.parametrize("late, early", [
    (np.zeros(11), np.zeros(10)),
    (np.full(3, 1e-12), np.full(3, -1e-12)),
    (np.array([1e-12, 0.5e-12, np.nan, 0.1e-12]), np.array([-1e-12, -0.5e-12, 0.0, 0.0])),
    decaying_pair(0.0, 1.0)[::-1],
])
def test_common_part_of_garbled_runs_fails(late, early):
    with pytest.raises(MeasureError):
        measure.common_part(late, early)


@pytest.mark.parametrize("late, early", [
    (np.zeros(11), np.zeros(10)),
    (np.array([1e-12]), np.array([-1e-12])),
    (np.array([1e-12, np.nan]), np.array([-1e-12, 0.0])),
])
def test_correction_of_garbled_runs_fails(late, early):
    with pytest.raises(MeasureError):
        measure.correction(late, early)


def test_settling_tail_of_a_known_exponential():
    period = 8e-9
    k = np.arange(300)
    errors = 14e-12 - 0.5e-9 * np.exp(-k * period / 340e-9)
    final, tail, tau, _, _ = measure.settling_tail(errors, period, fit_cycles=150)
    assert final == pytest.approx(14e-12, abs=0.05e-12)
    assert tau == pytest.approx(340e-9, rel=0.02)
    assert tail == pytest.approx(0.5e-9 * np.exp(-299 * period / 340e-9), rel=0.05)


def test_settling_tail_of_a_flat_error():
    final, tail, tau, _, _ = measure.settling_tail(np.full(200, -7e-12), 8e-9)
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
    tail = measure.settling_tail(errors, period).tail
    assert tail > 1e-12


def test_settling_tail_of_a_measured_shape():
    period = 8e-9
    k = np.arange(320)
    errors = -3e-12 - 160e-12 * np.exp(-k * period / 700e-9) + 1.5e-12 * np.exp(-k * period / 60e-9)
    final, tail, tau, _, _ = measure.settling_tail(errors, period)
    assert final == pytest.approx(-3e-12, abs=0.3e-12)
    assert tau == pytest.approx(700e-9, rel=0.05)
    assert tail == pytest.approx(160e-12 * np.exp(-319 * period / 700e-9), rel=0.1)


def loop_response(cycles=325, step=1e-9, final=1e-12):
    """Phase step response of a loop that crosses zero near cycle 16 with 21% undershoot."""
    k = np.arange(cycles)
    return final + step * np.exp(-k / 20) * (np.cos(0.05 * k) - np.sin(0.05 * k))


def test_settling_tail_of_a_loop_response():
    period = 8e-9
    result = measure.settling_tail(loop_response(), period)
    assert result.final == pytest.approx(1e-12, abs=0.05e-12)
    assert result.tail < 0.1e-12
    assert result.tau == pytest.approx(20 * period, rel=0.2)


def test_settling_tail_sees_a_small_slow_term_behind_a_large_fast_one():
    period = 8e-9
    k = np.arange(325)
    errors = loop_response() + 2e-12 * np.exp(-k / 1000)
    assert measure.settling_tail(errors, period).tail > 1e-12
    errors = 2e-12 + 1e-9 * np.exp(-k / 20) + 3e-12 * np.exp(-k / 2000)
    assert measure.settling_tail(errors, period).tail > 1e-12


def test_settling_tail_of_garbled_input_fails():
    with pytest.raises(MeasureError):
        measure.settling_tail(np.zeros(100), 8e-9)
    with pytest.raises(MeasureError):
        measure.settling_tail(np.concatenate([np.zeros(199), [np.nan]]), 8e-9)


def test_step_shape_of_a_loop_response():
    crossing, undershoot = measure.step_shape(loop_response())
    assert crossing == pytest.approx(15.7, abs=0.3)
    assert undershoot == pytest.approx(20.8, abs=0.5)
    crossing, undershoot = measure.step_shape(-loop_response(final=-1e-12))
    assert crossing == pytest.approx(15.7, abs=0.3)
    assert undershoot == pytest.approx(20.8, abs=0.5)


def test_step_shape_without_a_crossing():
    k = np.arange(100)
    crossing, undershoot = measure.step_shape(1e-9 * np.exp(-k / 10))
    assert crossing is None and undershoot == 0.0


def test_step_shape_of_a_short_record_fails():
    with pytest.raises(MeasureError):
        measure.step_shape(np.ones(10))


# model against transistors

def type_two_loop(gain, cycles=200, step=1e-9):
    """Phase error of a sampled type-2 loop after a phase step; gain 1 is the loop as planned."""
    proportional, integral = 0.12 * gain, 0.006 * gain
    error, frequency = step, 0.0
    errors = []
    for _ in range(cycles):
        errors.append(error)
        frequency += integral * error
        error -= proportional * error + frequency
    return np.array(errors)


def test_model_error_of_identical_responses_is_zero():
    response = type_two_loop(1.0)
    assert measure.model_error(response, response.copy(), 1e-9) == pytest.approx(0.0)


def test_model_error_of_a_gain_off_by_two_fails_the_row():
    planned = type_two_loop(1.0)
    assert measure.model_error(type_two_loop(2.0), planned, 1e-9) > 20.0
    assert measure.model_error(planned, type_two_loop(0.5), 1e-9) > 20.0


def test_model_error_of_a_small_gain_error_passes_the_row():
    assert measure.model_error(type_two_loop(1.1), type_two_loop(1.0), 1e-9) < 20.0


@pytest.mark.parametrize("model, measured, step", [
    (np.zeros(10), np.zeros(9), 1e-9),
    (np.zeros(10), np.zeros(10), 0.0),
    (np.full(10, np.nan), np.zeros(10), 1e-9),
    (np.zeros(1), np.zeros(1), 1e-9),
])
def test_model_error_of_garbled_input_fails(model, measured, step):
    with pytest.raises(MeasureError):
        measure.model_error(model, measured, step)


# settling and halves of a ring's frequency

def settling_ring(settle=25e-9, stop=64e-9, f=3.875e9, start_offset=-300e-6, wobble=250e-6):
    """Edges of a ring whose frequency settles exponentially, with a phase wobble every 31 cycles."""
    cycles = np.arange(int(stop * f))
    time = cycles / f
    tau = settle / np.log(abs(start_offset) / 20e-6) * 0.8
    drift = start_offset * tau * (1 - np.exp(-time / tau))
    wobble_phase = wobble / (2 * np.pi) * 31 / f * np.sin(2 * np.pi * cycles / 31)
    return time - drift + wobble_phase


def test_frequency_settling_of_a_settling_ring():
    edges = settling_ring()
    settled, final, _ = measure.frequency_settling(edges, 31, 2e-5)
    assert 15e-9 < settled < 25e-9
    assert final == pytest.approx(3.875e9, rel=5e-6)


def test_frequency_settling_of_a_steady_ring_is_its_first_edge():
    edges = np.arange(300) / 3.875e9 + 1e-9
    settled, _, offsets = measure.frequency_settling(edges, 31, 2e-5)
    assert settled == pytest.approx(1e-9) and np.max(np.abs(offsets)) < 1e-9


def test_frequency_settling_of_a_drifting_ring_is_the_last_edge():
    cycles = np.arange(400)
    edges = cycles / 3.875e9 * (1 + 1e-4 * cycles / 400)
    settled, _, _ = measure.frequency_settling(edges, 31, 2e-5)
    assert settled == pytest.approx(edges[-1])


def test_frequency_settling_of_a_short_or_garbled_record_fails():
    with pytest.raises(MeasureError):
        measure.frequency_settling(np.arange(100) * 1e-10, 31, 2e-5)
    with pytest.raises(MeasureError):
        measure.frequency_settling(np.arange(300)[::-1] * 1e-10, 31, 2e-5)


def test_frequency_halves_of_a_steady_and_a_slowing_ring():
    steady = np.arange(400) / 3.875e9
    result = measure.frequency_halves(steady, 10e-9, 31, 4)
    assert result["frequency"] == pytest.approx(3.875e9, rel=1e-9)
    assert abs(result["halves"]) < 1e-9 and result["periods"] % 2 == 0
    cycles = np.arange(400)
    slowing = cycles / 3.875e9 * (1 + 2e-4 * cycles / 400)
    assert measure.frequency_halves(slowing, 10e-9, 31, 4)["halves"] > 3e-5


def test_frequency_halves_needs_enough_periods():
    assert measure.frequency_halves(np.arange(400) / 3.875e9, 80e-9, 31, 4) is None


# correction from one run, for the first loop bench

def test_correction_one_run_share():
    assert measure.correction_one_run(25e-12, 10e-12, 10e-12) == pytest.approx(100.0)
    assert measure.correction_one_run(25e-12, 17.5e-12, 10e-12) == pytest.approx(50.0)
    assert measure.correction_one_run(-5e-12, 2.5e-12, 10e-12) == pytest.approx(50.0)
    assert measure.correction_one_run(25e-12, 40e-12, 10e-12) == pytest.approx(-100.0)


def test_correction_one_run_without_start_error_fails():
    with pytest.raises(MeasureError):
        measure.correction_one_run(10e-12, 12e-12, 10e-12)
