"""The loop bench's start check, reference source, settling records and worst cases."""

import importlib.util
import json
import os
import re
from pathlib import Path

import numpy as np
import pytest

from txclock import measure, ngspice

os.environ.setdefault("SIGNOFF_CORNER", "tt")
spec = importlib.util.spec_from_file_location("loop_bench_start", Path(__file__).parents[1] / "benches" / "loop.py")
loop_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_bench)

CASES = Path(__file__).parent / "cases"
PERIOD = loop_bench.PERIOD


def recorded_start():
    record = json.loads((CASES / "loop_start_tt.json").read_text())
    edges = {"late": record["late_edge"], "early": record["early_edge"]}
    return record, edges


# start of the late and early runs

def test_the_recorded_pair_starts_where_the_probe_left_the_loop():
    record, edges = recorded_start()
    assert loop_bench.start_problems(record["probe_edge"], edges, record["late"], record["early"],
                                     record["settled"]) == []


def test_a_recorded_run_one_input_phase_off_fails():
    # the late run's divider one prescaler input period later: its last edge before the
    # release and every feedback edge after it move by that period
    record, edges = recorded_start()
    shift = record["input_period"]
    edges["late"] += shift
    late = np.asarray(record["late"]) + shift
    problems = loop_bench.start_problems(record["probe_edge"], edges, late, record["early"],
                                         record["settled"])
    assert len(problems) == 2
    assert "late run's last feedback edge" in problems[0]
    assert "first common error" in problems[1]


@pytest.mark.parametrize("offset, failures", [(1.9e-12, 0), (2.1e-12, 1), (-2.1e-12, 1)])
def test_the_edge_tolerance_is_two_ps_either_way(offset, failures):
    edges = {"late": 60e-9 + offset, "early": 60e-9}
    problems = loop_bench.start_problems(60e-9, edges, [25e-12], [-5e-12], 10e-12)
    assert len(problems) == failures


@pytest.mark.parametrize("common, failures", [(14.9e-12, 0), (15.1e-12, 1), (5.1e-12, 0), (4.9e-12, 1)])
def test_the_common_error_lies_within_five_ps_of_the_settled_phase(common, failures):
    late, early = [common + 15e-12], [common - 15e-12]
    problems = loop_bench.start_problems(60e-9, {"late": 60e-9, "early": 60e-9}, late, early, 10e-12)
    assert len(problems) == failures


@pytest.mark.parametrize("probe, edges, late, settled", [
    (np.nan, {"late": 60e-9}, [1e-12], 0.0),
    (60e-9, {}, [1e-12], 0.0),
    (60e-9, {"late": None}, [1e-12], 0.0),
    (60e-9, {"late": 60e-9}, [], 0.0),
    (60e-9, {"late": 60e-9}, [1e-12], None),
])
def test_a_missing_start_figure_fails(probe, edges, late, settled):
    with pytest.raises(measure.MeasureError):
        loop_bench.start_problems(probe, edges, late, [1e-12], settled)


# one power-up for the probe and the runs

def top_decks(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vcc=2.5\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(loop_bench, "kit_cells", lambda names: "")
    probe = loop_bench.top_deck(4, 0.60, 2e-9, 100e-9, 100e-9, "probe")
    late = loop_bench.top_deck(4, 0.61, 5.3e-9, 61e-9, 150e-9, "late", vp=0.59)
    return probe, late


def test_the_runs_power_up_as_the_probe_does(monkeypatch, tmp_path):
    probe, late = top_decks(monkeypatch, tmp_path)
    assert probe != late
    loop_bench.require_same_powerup(late, probe)


def test_a_run_with_another_source_at_t0_fails(monkeypatch, tmp_path):
    probe, late = top_decks(monkeypatch, tmp_path)
    high = late.replace("vref_src ref_src 0 pulse(0 {vdd}", "vref_src ref_src 0 pulse({vdd} 0")
    with pytest.raises(loop_bench.StartError, match="otherwise than the probe"):
        loop_bench.require_same_powerup(high, probe)


# reference source with a frequency step

def test_reference_starts_shorten_after_the_step_edge():
    starts, step = loop_bench.reference_starts(5.2e-6, 2.6e-6, 1e-3)
    periods = np.diff(starts)
    assert starts[0] == pytest.approx(loop_bench.FIRST_REFERENCE - loop_bench.REFERENCE_LEAD)
    assert starts[step] >= 2.6e-6 > starts[step - 1]
    assert np.allclose(periods[:step], PERIOD, rtol=1e-9)
    assert np.allclose(periods[step:], PERIOD / 1.001, rtol=1e-9)
    assert starts[-1] <= 5.2e-6


def test_reference_starts_without_a_step():
    starts, step = loop_bench.reference_starts(100e-9)
    assert step is None and starts.size == 12 and np.allclose(np.diff(starts), PERIOD)


def test_a_step_outside_the_run_fails():
    with pytest.raises(ValueError, match="outside the run"):
        loop_bench.reference_starts(1e-6, 2e-6, 1e-3)


def test_reference_pwl_has_100_ps_edges_and_half_period_pulses():
    starts = np.array([1e-9, 9e-9, 16.992e-9])
    text = loop_bench.reference_pwl(starts)
    body = ngspice._logical(text)[0]
    assert ngspice._first_value(body.split(None, 3)[3]) == "0"
    values = re.search(r"pwl\((.*)\)", body).group(1).replace("{vdd}", "1.2").split()
    points = np.array(values, dtype=float).reshape(-1, 2)
    rises = points[1:][points[1:, 1] == 0][::2, 0]
    assert np.allclose(rises, starts)
    # second pulse: its period is 7.992 ns, high for half of it less one ramp
    second = points[5:9]
    assert second[1, 0] - second[0, 0] == pytest.approx(125e-12)
    assert second[2, 0] - second[1, 0] == pytest.approx(7.992e-9 / 2 - 125e-12)
    assert np.all(np.diff(points[:, 0]) > 0)


# settling records

def test_the_record_splits_at_the_last_edge_of_the_old_spacing():
    errors = np.arange(10.0)
    phase, stepped = loop_bench.settling_record(errors, 4)
    assert list(phase) == [0, 1, 2, 3]
    assert list(stepped) == [3, 4, 5, 6, 7, 8, 9]
    assert loop_bench.settling_record(errors, None)[1] is None


@pytest.mark.parametrize("edge", [0, 10, 11])
def test_a_step_outside_the_record_fails(edge):
    with pytest.raises(measure.MeasureError, match="outside"):
        loop_bench.settling_record(np.arange(10.0), edge)


# worst over N and over the comparisons

@pytest.mark.parametrize("statics, worst", [
    ({26: 4e-12, 31: -12e-12}, 31),
    ({26: -12e-12, 31: 4e-12}, 26),
    ({29: 20e-12, 30: -21e-12, 31: 3e-12}, 30),
])
def test_static_phase_reads_the_worst_n_of_either_sign(statics, worst):
    n, value = loop_bench.worst_static_phase(statics)
    assert n == worst
    assert value == pytest.approx(abs(statics[worst]), rel=1e-12)


@pytest.mark.parametrize("statics", [{}, {26: np.nan, 31: 1e-12}])
def test_a_missing_static_phase_fails(statics):
    with pytest.raises(measure.MeasureError):
        loop_bench.worst_static_phase(statics)


@pytest.mark.parametrize("errors, worst", [((3.0, 12.0, 7.0), 12.0), ((12.0, 3.0, 7.0), 12.0),
                                           ((3.0, 7.0, 12.0), 12.0)])
def test_model_agreement_is_the_worst_of_three(errors, worst):
    assert loop_bench.model_agreement(*errors) == worst


@pytest.mark.parametrize("errors", [(), (3.0, None, 1.0), (3.0, np.inf, 1.0)])
def test_a_missing_model_comparison_fails(errors):
    with pytest.raises(measure.MeasureError):
        loop_bench.model_agreement(*errors)


# band search

def test_band_search_keeps_the_nearer_bracketing_band():
    frequency = {0: 2.94e9, 1: 3.13e9, 2: 3.36e9, 3: 3.63e9, 4: 3.99e9, 5: 4.30e9, 6: 4.71e9,
                 7: 5.19e9}
    assert loop_bench.search_band(frequency, 3.875e9) == 4
    assert loop_bench.search_band(frequency, 3.75e9) == 3
    assert loop_bench.search_band(frequency, 3.2e9) == 1
    assert loop_bench.search_band(frequency, 2.5e9) == 0
    assert loop_bench.search_band(frequency, 6e9) == 7


# runs that go on from another run's end state

def test_a_part_ends_three_quarters_into_a_reference_period():
    starts, _ = loop_bench.reference_starts(3e-6)
    end = loop_bench.quiet_end(starts, 1.6e-6)
    index = np.searchsorted(starts, end) - 1
    assert end - starts[index] == pytest.approx(0.75 * PERIOD)
    assert 1.6e-6 - PERIOD <= end <= 1.6e-6


def test_expected_edges_go_on_at_the_probe_feedback_period():
    preset = dict(fb=np.array([50e-9, 58.001e-9, 66.002e-9]), period=8.001e-9)
    fb = loop_bench.expected_edges(preset, count=3)
    assert np.allclose(fb[3:], 66.002e-9 + 8.001e-9 * np.arange(1, 4))


def test_the_pair_is_released_after_its_own_first_feedback_edge():
    fb = 2.5e-9 + 8e-9 * np.arange(20)       # edges at 2.5, 10.5, ... ns
    start, settled = 105e-9, -6e-12
    first, plans = loop_bench.release_plan(fb, start + 2e-9, start, 8e-9, 150e-12, settled,
                                           (15e-12, -15e-12))
    assert fb[first - 1] >= start + 2e-9 > fb[first - 2]
    for (aligned, ref_delay), offset in zip(plans, (15e-12, -15e-12)):
        assert aligned == pytest.approx(fb[first] - settled - offset)
        assert 1e-9 <= ref_delay < 9e-9
        # the source's edges, from the run's start, put one at the PFD at aligned
        cycles = (aligned - start - ref_delay - 150e-12 - 62.5e-12) / 8e-9
        assert cycles == pytest.approx(round(cycles), abs=1e-6)


def test_a_release_with_no_edge_left_fails():
    with pytest.raises(loop_bench.StartError, match="no feedback edge"):
        loop_bench.release_plan(np.array([1e-9, 9e-9]), 20e-9, 20e-9, 8e-9, 0.0, 0.0, (0.0,))


def test_a_run_that_goes_on_has_no_preset_and_every_run_writes_its_end(monkeypatch, tmp_path):
    probe, _ = top_decks(monkeypatch, tmp_path)
    going_on = loop_bench.top_deck(4, 0.60, 1e-9, 3e-9, 90e-9, "late", period=8.004e-9,
                                   preset=False)
    assert ".ic v(xtop.vi)" in probe and "\n.ic " not in going_on
    assert "wrnodev end.ic" in probe and "wrnodev end.ic" in going_on
    assert "8.004000e-09)" in going_on


def test_a_settling_part_that_goes_on_runs_the_pfd_without_presets(monkeypatch, tmp_path):
    top_decks(monkeypatch, tmp_path)
    oscillator = dict(f0=3.6e9, f1=6e13, f2=8e17, i0=5e-5)
    starts = np.array([6e-9, 14e-9])
    first = loop_bench.settle_deck(30, oscillator, 0.64, starts, 20e-9, "settle")
    going_on = loop_bench.settle_deck(30, oscillator, 0.64, starts, 20e-9, "settle", first=False)
    assert ".ic v(vi)" in first and ".ic v(xoscillator.x)" in first
    assert "\n.ic " not in going_on
    assert "vhold_src hold_src 0 pwl(" in first and "vhold_src hold_src 0 0\n" in going_on
    assert "wrnodev end.ic" in going_on
