"""The loop bench's static phase and model comparison from a late and an early run on the top."""

import importlib.util
import json
import os
from pathlib import Path

import numpy as np
import pytest

from txclock import measure, model

os.environ.setdefault("SIGNOFF_CORNER", "tt")
spec = importlib.util.spec_from_file_location("loop_bench_pair", Path(__file__).parents[1] / "benches" / "loop.py")
loop_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_bench)

CASES = Path(__file__).parent / "cases"
STEP = loop_bench.TRANSISTOR_ERROR


@pytest.fixture(scope="module")
def recorded():
    record, late, early = loop_bench.read_pair(CASES / "loop_pair_ss.json")
    parameters = model.LoopParameters.from_json(CASES / "loop_ss.json")
    return record, late, early, parameters


def model_runs(record, parameters, cycles, step=STEP):
    return [model.phase_step_response(parameters, record["divide"], record["band"], sign * step, cycles)
            for sign in (1, -1)]


def with_half(common, half):
    return common + half, common - half


# recorded pair

def test_recorded_pair_starts_at_the_step(recorded):
    record, late, early, _ = recorded
    assert record["corner"] == "ss"
    assert late.size == early.size == 11
    assert measure.half_difference(late, early)[0] == pytest.approx(STEP, abs=1e-12)


def test_recorded_pair_gives_a_static_phase(recorded):
    _, late, early, _ = recorded
    static, common = loop_bench.top_static_phase(late, early)
    assert static == abs(common.offset)
    assert static == pytest.approx(18.44e-12, abs=0.01e-12)
    # the feedback period's four-cycle pattern is left in the misfit
    assert common.residual < 2e-12


# dead pumps

def test_dead_pumps_fail_the_model_comparison(recorded):
    # the recorded common part, with a half difference that stays at the step
    record, late, early, parameters = recorded
    common = 0.5 * (late + early)
    dead_late, dead_early = with_half(common, np.full(late.size, STEP))
    error, _ = loop_bench.top_model_error(parameters, record["band"], dead_late, dead_early)
    assert error > 20.0
    assert loop_bench.model_agreement(0.0, error) == error


def test_dead_pumps_give_no_static_phase(recorded):
    _, late, early, _ = recorded
    common = 0.5 * (late + early)
    with pytest.raises(measure.MeasureError, match="moves by 0.0%"):
        loop_bench.top_static_phase(*with_half(common, np.full(late.size, STEP)))


def test_the_model_run_late_and_early_agrees_with_itself(recorded):
    # the model's own static phase is common to its two runs and must not count
    record, late, early, parameters = recorded
    model_late, model_early = model_runs(record, parameters, late.size)
    assert np.max(np.abs(0.5 * (model_late + model_early))) > 5e-12
    error, _ = loop_bench.top_model_error(parameters, record["band"], model_late, model_early)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_the_model_half_difference_is_the_top_model_reference(recorded):
    record, late, early, parameters = recorded
    half = loop_bench.model_half_difference(parameters, record["band"], STEP, late.size)
    error, response = loop_bench.top_model_error(parameters, record["band"],
                                                 *with_half(0.5 * (late + early), half))
    assert error == pytest.approx(0.0, abs=1e-9)
    assert np.allclose(response, half, rtol=0, atol=1e-18)


# static phase

def test_common_part_settling_at_minus_30_ps_fails_static_phase(recorded):
    # the recorded half difference, with a common part that decays as it does to -30 ps
    _, late, early, _ = recorded
    half = measure.half_difference(late, early)
    static, common = loop_bench.top_static_phase(*with_half(-30e-12 + 0.8 * half, half))
    assert common.offset == pytest.approx(-30e-12, abs=1e-16)
    assert static * 1e12 > 25.0


@pytest.mark.parametrize("offset", [-12e-12, 18e-12])
def test_static_phase_is_the_magnitude_of_either_sign(recorded, offset):
    _, late, early, _ = recorded
    half = measure.half_difference(late, early)
    static, _ = loop_bench.top_static_phase(*with_half(offset - 0.4 * half, half))
    assert static == pytest.approx(abs(offset), abs=1e-16)


def test_static_phase_is_not_the_mean_of_the_last_cycles(recorded):
    # ten cycles leave part of the start transient, which the fit takes out
    _, late, early, _ = recorded
    half = measure.half_difference(late, early)
    common = -20e-12 - 1.0 * half
    static, _ = loop_bench.top_static_phase(*with_half(common, half))
    assert abs(np.mean(common[-10:])) > 25e-12
    assert static == pytest.approx(20e-12, abs=1e-16)


# the worse of the two comparisons

@pytest.mark.parametrize("settling, top, worse", [(12.5, 31.0, 31.0), (31.0, 12.5, 31.0),
                                                  (0.0, 4.2, 4.2), (4.2, 0.0, 4.2)])
def test_model_agreement_is_the_worse_comparison(settling, top, worse):
    assert loop_bench.model_agreement(settling, top) == worse


@pytest.mark.parametrize("settling, top", [(None, 5.0), (5.0, None), (np.nan, 5.0), (5.0, -1.0)])
def test_a_missing_comparison_fails(settling, top):
    with pytest.raises(measure.MeasureError, match="missing or not a share"):
        loop_bench.model_agreement(settling, top)


def test_a_step_far_from_the_planned_one_fails(recorded):
    record, late, early, parameters = recorded
    common = 0.5 * (late + early)
    with pytest.raises(measure.MeasureError, match="not 15 ps"):
        loop_bench.top_model_error(parameters, record["band"],
                                   *with_half(common, np.full(late.size, 3e-12)))


# garbled and missing input

def test_a_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no recorded pair"):
        loop_bench.read_pair(tmp_path / "pair.json")


@pytest.mark.parametrize("text, message", [
    ("{\"corner\": \"ss\", \"late\": [1e-12", "is not JSON"),
    ("[1, 2]", "holds no record"),
    (json.dumps({"corner": "ss", "divide": 31, "band": 4, "late": [1e-11, 5e-12]}), "lacks early"),
    (json.dumps({"corner": "ss", "divide": 31, "band": 4, "late": ["x", 1e-12], "early": [0, 0]}),
     "late is not a list of numbers"),
    (json.dumps({"corner": "ss", "divide": 31, "band": 4, "late": [[1e-11]], "early": [[0]]}),
     "late is not a flat list"),
])
def test_a_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "pair.json"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        loop_bench.read_pair(path)


@pytest.mark.parametrize("change, message", [
    (lambda late, early: (late[:-1], early), "differ in length"),
    (lambda late, early: (np.where(np.arange(late.size) == 5, np.nan, late), early), "not a number"),
    (lambda late, early: (early, late), "not the later of the two"),
])
def test_garbled_runs_fail_both_figures(recorded, change, message):
    record, late, early, parameters = recorded
    late, early = change(late, early)
    with pytest.raises(measure.MeasureError, match=message):
        loop_bench.top_static_phase(late, early)
    with pytest.raises(measure.MeasureError, match=message):
        loop_bench.top_model_error(parameters, record["band"], late, early)


def test_joined_drops_the_repeated_point_at_the_join():
    # wrdata rounded the first run's end 3 fs late, so the second run's first point, the same
    # state, lies before it
    def record(t, start_value):
        t = np.asarray(t)
        columns = {key: start_value + t * 0 for key in
                   ("ref", "fb", "ring", "vdd_current", "vcc_current", "vi", "vp", "vcm")}
        return dict(t=t, bias={"vcm": start_value + t * 0}, minutes=1.0, end={}, **columns)
    first = record([0.0, 1e-9, 2.000000003e-9], 1.0)
    second = record([2e-9, 3e-9, 4e-9], 2.0)
    whole = loop_bench.joined(first, second)
    assert np.all(np.diff(whole["t"]) > 0)
    assert list(whole["ref"]) == [1.0, 1.0, 1.0, 2.0, 2.0]
    assert whole["bias"]["vcm"].size == 5 and whole["minutes"] == 2.0
