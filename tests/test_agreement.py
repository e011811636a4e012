import dataclasses
from pathlib import Path

import numpy as np
import pytest

from txclock import measure, model
from txclock.measure import MeasureError
from txclock.model import LoopParameters

DIVIDE = 31
PHASE_STEP = 1e-9
FREQUENCY_STEP = 1e-3
CYCLES = 325
LIMIT = 20.0


@pytest.fixture(scope="module")
def fitted():
    return LoopParameters.from_json(Path(__file__).parent / "cases" / "loop_ss.json")


def scaled(parameters, gain=1.0, integral=1.0):
    """A copy with both pumps scaled by gain and the integral pump once more by integral.

    Scaling both pump paths scales the loop gain as a ring gain would, because the two paths
    reach the ring through their own pump only.
    """
    tables = {}
    for name in ("charge_up_p", "charge_dn_p"):
        tables[name] = [gain * q for q in getattr(parameters, name)]
    for name in ("charge_up_i", "charge_dn_i"):
        tables[name] = [gain * integral * q for q in getattr(parameters, name)]
    return dataclasses.replace(parameters, **tables)


def responses(parameters, kind):
    band = model.calibrated_band(parameters, DIVIDE)
    if kind == "phase":
        return model.phase_step_response(parameters, DIVIDE, band, PHASE_STEP, CYCLES)
    return model.frequency_step_response(parameters, DIVIDE, band, FREQUENCY_STEP, CYCLES)


def judge(reference, other, kind):
    return measure.response_agreement(reference, other, kind, PHASE_STEP if kind == "phase" else None)


# The frequency step of the fitted ss model returns without crossing its settled value, so its
# time feature is the half return (measure.response_agreement).
def kinds():
    return ["phase", "frequency"]


# the fitted model against wrong loops

@pytest.mark.parametrize("kind", kinds())
def test_model_agrees_with_itself(fitted, kind):
    reference = responses(fitted, kind)
    result = judge(reference, reference.copy(), kind)
    assert result.worst == 0.0


@pytest.mark.parametrize("kind", kinds())
@pytest.mark.parametrize("gain, integral", [(0.7, 1.0), (1.4, 1.0), (1.0, 2.0)])
def test_wrong_loop_fails(fitted, kind, gain, integral):
    reference = responses(fitted, kind)
    wrong = responses(scaled(fitted, gain, integral), kind)
    assert judge(reference, wrong, kind).worst > LIMIT


@pytest.mark.parametrize("kind", [
    pytest.param("phase", marks=pytest.mark.xfail(
        strict=True, reason="23 ps is 2.3% of the 1 ns step, the share the settled value is taken of")),
    "frequency",
])
def test_settled_offset_of_23_ps_fails(fitted, kind):
    reference = responses(fitted, kind)
    assert judge(reference, reference + 23e-12, kind).worst > LIMIT


def test_model_responses_are_fast(fitted):
    import time
    started = time.perf_counter()
    responses(fitted, "phase")
    responses(fitted, "frequency")
    assert time.perf_counter() - started < 2.0


# frequency step of the model

def test_frequency_step_starts_settled_and_returns(fitted):
    errors = responses(fitted, "frequency")
    settled = errors[-10:].mean()
    assert errors[0] == pytest.approx(settled, abs=0.05e-12)
    # the first short period moves the reference edge earlier by the step's share of a period
    assert errors[1] - errors[0] == pytest.approx(FREQUENCY_STEP / (1 + FREQUENCY_STEP) / fitted.fref,
                                                 rel=0.05)
    assert errors.max() - settled > 20e-12


def test_frequency_step_down_lags_the_other_way(fitted):
    band = model.calibrated_band(fitted, DIVIDE)
    errors = model.frequency_step_response(fitted, DIVIDE, band, -FREQUENCY_STEP, 60)
    assert errors[1] < errors[0] and errors.min() < errors[0] - 20e-12


def test_bad_frequency_step_fails(fitted):
    with pytest.raises(ValueError):
        model.frequency_step_response(fitted, DIVIDE, 7, 0.0, 100)
    with pytest.raises(ValueError):
        model.frequency_step_response(fitted, DIVIDE, 7, 1e-3, 1)


# features of a damped response with known answers

def damped(cycles=400, amplitude=1e-9, tau=12.0, omega=np.pi / 41, settled=-10e-12):
    k = np.arange(cycles, dtype=float)
    return settled + amplitude * np.exp(-k / tau) * np.cos(omega * k)


def test_features_of_a_damped_response():
    errors = damped()
    features = measure.step_features(errors, 1e-9)
    k = np.arange(400.0)
    exact = 1e-9 * np.exp(-k / 12.0) * np.cos(np.pi / 41 * k)
    assert features.settled == pytest.approx(-10e-12, abs=1e-18)
    assert features.peak == pytest.approx(1e-9)
    assert features.crossing == pytest.approx(20.5, abs=0.05)
    assert features.undershoot == pytest.approx(np.max(-exact[21:]), rel=1e-9)
    assert 0.05e-9 < features.undershoot < 0.2e-9


def test_features_keep_the_sign_of_the_step():
    features = measure.step_features(-damped(settled=0.0), 1e-9)
    assert features.peak == pytest.approx(-1e-9)
    assert features.crossing == pytest.approx(20.5, abs=0.05)
    assert features.undershoot > 0.05e-9


def test_lobe_after_a_quiet_start():
    # a frequency step starts at its settled value and rises to a lobe
    k = np.arange(300, dtype=float)
    errors = 80e-12 * np.sin(np.pi * k / 60) * np.exp(-k / 25)
    features = measure.step_features(errors, 80e-12)
    assert features.peak > 0
    assert features.crossing == pytest.approx(60.0, abs=0.05)


def test_each_feature_is_judged():
    reference = damped()
    slower = damped(omega=np.pi / 41 / 1.3)
    result = measure.response_agreement(reference, slower, "phase", 1e-9)
    assert result.crossing == pytest.approx(30.0, rel=0.02)
    shifted = measure.response_agreement(reference, reference + 50e-12, "phase", 1e-9)
    assert shifted.settled == pytest.approx(5.0, rel=1e-6)
    assert shifted.difference == pytest.approx(5.0, rel=1e-6)
    assert shifted.crossing == pytest.approx(0.0, abs=1e-6)


def test_frequency_scale_is_the_model_peak():
    k = np.arange(300, dtype=float)
    reference = 80e-12 * np.sin(np.pi * k / 60) * np.exp(-k / 25)
    result = measure.response_agreement(reference, reference + 8e-12, "frequency")
    peak = measure.step_features(reference, 80e-12).peak
    assert result.settled == pytest.approx(100 * 8e-12 / peak, rel=1e-6)


def test_worst_in_both_orders():
    reference = damped()
    slow = damped(omega=np.pi / 41 / 1.3)
    offset = reference + 0.1e-9
    for first, second in ((slow, offset), (offset, slow)):
        results = [measure.response_agreement(reference, other, "phase", 1e-9) for other in (first, second)]
        worst = max(result.worst for result in results)
        assert worst == pytest.approx(results[0].worst if first is slow else results[1].worst)
    one = measure.response_agreement(reference, slow, "phase", 1e-9)
    two = measure.response_agreement(slow, reference, "phase", 1e-9)
    assert one.worst > LIMIT and two.worst > LIMIT
    assert one.worst == max(one.difference, one.crossing, one.undershoot, one.settled)
    assert two.worst == max(two.difference, two.crossing, two.undershoot, two.settled)


# missing or garbled inputs

def test_missing_crossing_fails():
    k = np.arange(200, dtype=float)
    overdamped = 1e-9 * np.exp(-k / 10)
    with pytest.raises(MeasureError, match="does not cross"):
        measure.response_agreement(damped(200), overdamped, "phase", 1e-9)
    with pytest.raises(MeasureError, match="does not cross"):
        measure.response_agreement(overdamped, damped(200), "phase", 1e-9)


@pytest.mark.parametrize("measured, kind, step", [
    (damped()[:-1], "phase", 1e-9),
    (np.concatenate([damped()[:-1], [np.nan]]), "phase", 1e-9),
    (damped()[:10], "phase", 1e-9),
    (damped().reshape(20, 20), "phase", 1e-9),
    (damped(), "phase", 0.0),
    (damped(), "phase", None),
    (damped(), "ramp", 1e-9),
    (np.full(400, -10e-12), "phase", 1e-9),
])
def test_garbled_inputs_fail(measured, kind, step):
    reference = damped()
    if measured.ndim == 1 and measured.size < reference.size and measured.size >= 20 \
            and np.all(np.isfinite(measured)):
        reference = reference[:measured.size + 1]
    with pytest.raises(MeasureError):
        measure.response_agreement(reference, measured, kind, step)


def test_text_in_a_response_fails():
    with pytest.raises((MeasureError, ValueError)):
        measure.response_agreement(damped(), ["1e-12"] * 399 + ["x"], "phase", 1e-9)


# a frequency step that returns without crossing

def returning(cycles=300, amplitude=80e-12, tau=30.0):
    k = np.arange(cycles, dtype=float)
    return amplitude * (np.exp(-k / tau) - np.exp(-k / 3.0))


def test_half_return_of_a_response_without_crossing():
    errors = returning()
    features = measure.step_features(errors, 80e-12, need_crossing=False)
    k = np.linspace(0, 299, 299001)
    exact = 80e-12 * (np.exp(-k / 30.0) - np.exp(-k / 3.0))
    peak = exact.max()
    after = k[(k > k[np.argmax(exact)]) & (exact <= 0.5 * peak)][0]
    assert features.crossing is None
    assert features.undershoot < measure.CROSSING_MARGIN * 80e-12
    assert features.half_return == pytest.approx(after, abs=0.3)
    with pytest.raises(MeasureError, match="does not cross"):
        measure.step_features(errors, 80e-12)


def test_frequency_step_without_crossing_judges_the_half_return():
    reference = returning()
    slower = returning(tau=39.0)
    result = measure.response_agreement(reference, slower, "frequency")
    expected = (measure.step_features(slower, 1, need_crossing=False).half_return
                / measure.step_features(reference, 1, need_crossing=False).half_return - 1) * 100
    assert result.crossing == pytest.approx(expected, rel=1e-9)
    assert result.crossing > LIMIT
    # a record that crosses where the model does not is timed by its half return, and its
    # undershoot is judged against the floor
    crossing = reference - 0.2 * 80e-12 * np.sin(np.pi * np.arange(300) / 300) ** 8
    crossed = measure.response_agreement(reference, crossing, "frequency")
    assert crossed.undershoot > LIMIT
