import dataclasses
import json
import math

import numpy as np
import pytest

from txclock import fit, model
from txclock.model import Loop, LoopParameters, ParameterError

FREF = 125e6
WIDTHS = [0.3e-9, 0.5e-9, 1e-9, 2e-9, 4e-9]
VI = [0.35, 0.46, 0.58, 0.69, 0.80]


def parameters(**changes):
    """A loop near the plan: 37 and 20 uA pumps, 8 kOhm, 30 and 2.8 pF, alpha_p 0.3 per V."""
    bands = [[2.6e9 * 1.12 ** band * (1 + 0.45 * (vi - 0.58)) for vi in VI] for band in range(8)]
    values = dict(corner="tt", fref=FREF, vdd=1.2, vcm=0.58, c1=30e-12, r=8e3, c2=2.8e-12,
                  t_on=0.5e-9, divider_delay=0.4e-9, pump_code=4, pulse_width=list(WIDTHS),
                  charge_up_p=[37e-6 * w for w in WIDTHS], charge_dn_p=[37e-6 * w for w in WIDTHS],
                  charge_up_i=[20e-6 * w for w in WIDTHS], charge_dn_i=[20e-6 * w for w in WIDTHS],
                  vi_points=list(VI), band_frequency=bands, alpha_p=[0.3] * 8)
    values.update(changes)
    return LoopParameters(**values)


# loop figures on loops with known answers

def test_integrator_loop_has_its_crossover_as_bandwidth():
    crossover = 2e6
    figures = model.loop_figures(lambda f: crossover / (1j * f))
    assert figures["crossover"] == pytest.approx(crossover, rel=1e-4)
    assert figures["bandwidth"] == pytest.approx(crossover, rel=1e-3)
    assert figures["phase_margin"] == pytest.approx(90.0, abs=0.05)


def test_delay_lowers_the_margin_by_its_phase():
    crossover, delay = 1.5e6, 20e-9
    figures = model.loop_figures(lambda f: crossover / (1j * f) * np.exp(-2j * np.pi * f * delay))
    assert figures["phase_margin"] == pytest.approx(90.0 - 360 * crossover * delay, abs=0.05)


def test_second_order_loop_margin_and_bandwidth():
    # L = wn^2 / (s (s + 2 zeta wn)); textbook margin and closed-loop bandwidth
    zeta, fn = 0.5, 1e6
    wn = 2 * np.pi * fn
    figures = model.loop_figures(lambda f: wn ** 2 / ((2j * np.pi * f) * (2j * np.pi * f + 2 * zeta * wn)))
    margin = math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
    bandwidth = fn * math.sqrt(1 - 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 - 4 * zeta ** 2 + 2))
    assert figures["phase_margin"] == pytest.approx(margin, abs=0.05)
    assert figures["bandwidth"] == pytest.approx(bandwidth, rel=1e-3)


def test_loop_without_crossover_fails():
    with pytest.raises(ValueError):
        model.loop_figures(lambda f: 1e-3 / (1j * f) + 0 * f)


# linear loop from the parameters

def test_crossover_follows_ip_r_alpha_fref():
    p = parameters()
    band = model.calibrated_band(p, 31)
    figures = model.linear_figures(p, 31, band)
    expected = 37e-6 * 8e3 * 0.3 * FREF / (2 * np.pi)
    assert figures["crossover"] == pytest.approx(expected, rel=0.15)


def test_factor_of_two_in_the_pump_is_caught():
    p = parameters()
    doubled = parameters(charge_up_p=[2 * q for q in p.charge_up_p],
                         charge_dn_p=[2 * q for q in p.charge_dn_p])
    band = model.calibrated_band(p, 29)
    plain = model.linear_figures(p, 29, band)["crossover"]
    double = model.linear_figures(doubled, 29, band)["crossover"]
    assert 1.7 < double / plain < 2.1


def test_factor_of_two_in_kvco_moves_the_zero():
    p = parameters()
    steep = parameters(band_frequency=[[2.6e9 * 1.12 ** band * (1 + 0.9 * (vi - 0.58)) for vi in VI]
                                       for band in range(8)])
    band = model.calibrated_band(p, 29)
    ratio = model.zero_frequency(steep, 29, band) / model.zero_frequency(p, 29, band)
    assert ratio == pytest.approx(2.0, rel=0.1)


def test_ripple_capacitor_ten_times_larger_loses_margin():
    band = model.calibrated_band(parameters(), 31)
    plain = model.linear_figures(parameters(), 31, band)["phase_margin"]
    large = model.linear_figures(parameters(c2=28e-12), 31, band)["phase_margin"]
    assert plain > 50 and large < plain - 20


def test_calibrated_band_is_the_nearest_at_vcm():
    p = parameters()
    for n in model.DIVIDE_RANGE:
        band = model.calibrated_band(p, n)
        errors = [abs(p.band_frequency_at(b, p.vcm) - n * FREF) for b in range(8)]
        assert errors[band] == min(errors)


# exact filter step

def test_filter_step_matches_the_rc_answer():
    p = parameters()
    loop = Loop(p, 31, 3)
    current, dt = 37e-6, 30e-9
    vi, vp = loop._filter(dt, 20e-6, current)
    assert vi == pytest.approx(0.58 + 20e-6 * dt / 30e-12, rel=1e-12)
    assert vp == pytest.approx(0.58 + current * 8e3 * (1 - math.exp(-dt / (8e3 * 2.8e-12))), rel=1e-12)


def test_filter_decays_towards_vcm():
    loop = Loop(parameters(), 31, 3, vp=0.68)
    tau = 8e3 * 2.8e-12
    _, vp = loop._filter(tau, 0.0, 0.0)
    assert vp - 0.58 == pytest.approx(0.1 / math.e, rel=1e-12)


# free-running phase

def test_free_running_ring_gives_fb_every_n_cycles():
    p = parameters()
    loop = Loop(p, 29, 4)
    edges = loop.advance(400e-9, True, False, 29, 4, 4)
    period = 29 / p.band_frequency_at(4, 0.58)
    assert np.diff(edges) == pytest.approx(period, rel=1e-9)
    assert loop.vi == 0.58 and loop.vp == 0.58


def test_free_running_phase_with_vp_relaxing():
    # pfd_hold: no pump events, vp relaxes to vcm and the ring's phase integrates it exactly
    p = parameters()
    loop = Loop(p, 29, 4, vp=0.68)
    start_count = loop.count
    loop.advance(1e-9, False, True, 29, 4, 4)
    tau = p.r * p.c2
    base = p.band_frequency_at(4, 0.58)
    cycles = base * (1e-9 + 0.3 * 0.1 * tau * (1 - math.exp(-1e-9 / tau)))
    assert loop.count - start_count == pytest.approx(cycles, rel=1e-9)


def test_first_fb_edge_lands_at_the_start_error():
    p = parameters()
    for start_error in (0.3e-9, -0.3e-9):
        loop = Loop(p, 31, 3, phase_error=start_error)
        edges = loop.advance(1.2 / FREF, False, True, 31, 3, 4)
        assert edges[0] == pytest.approx(1 / FREF + start_error, abs=1e-15)


# closed loop in the time domain

def test_phase_step_settles_with_the_sign_of_the_correction():
    p = parameters()
    band = model.calibrated_band(p, 31)
    for start_error in (0.5e-9, -0.5e-9):
        errors = model.phase_step_response(p, 31, band, start_error, 400)
        assert errors[0] == pytest.approx(start_error, abs=1e-12)
        assert abs(errors[1]) < abs(errors[0])
        assert abs(errors[-1]) < 1e-12


def test_integral_mismatch_gives_static_phase():
    # a 1% weak down current needs t_on x 1% of lead to balance: fb 5 ps late
    p = parameters(charge_dn_i=[0.99 * 20e-6 * w for w in WIDTHS])
    band = model.calibrated_band(p, 31)
    errors = model.phase_step_response(p, 31, band, 0.2e-9, 600)
    assert errors[-1] == pytest.approx(-0.01 * 0.5e-9 / 0.99, rel=0.05)


def test_loop_locks_from_vcm_and_holds_vi_with_hold():
    p = parameters()
    loop = Loop(p, 31, 3)
    loop.advance(100e-9, True, False, 31, 3, 4)
    assert (loop.vi, loop.vp) == (p.vcm, p.vcm)
    loop.advance(6e-6, False, False, 31, 3, 4)
    assert p.band_frequency_at(3, loop.vi) == pytest.approx(31 * FREF, rel=1e-3)
    assert abs(loop.phase_error) < 5e-12


def test_bad_settings_fail():
    p = parameters()
    with pytest.raises(ValueError):
        Loop(p, 33, 3)
    with pytest.raises(ValueError):
        Loop(p, 31, 8)
    loop = Loop(p, 31, 3)
    with pytest.raises(ValueError):
        loop.advance(1e-8, False, False, 31, 3, 8)


# parameter file

def test_parameter_file_round_trip(tmp_path):
    p = parameters()
    path = tmp_path / "loop.json"
    p.to_json(path, note="test")
    assert LoopParameters.from_json(path) == p


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no loop parameter file"):
        LoopParameters.from_json(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "loop.json"
    path.write_text('{"corner": "tt", "fref": 125e6,')
    with pytest.raises(ParameterError, match="not JSON"):
        LoopParameters.from_json(path)


@pytest.mark.parametrize("change", [
    {"c2": None}, {"r": -8e3}, {"t_on": float("nan")}, {"alpha_p": [0.3] * 7},
    {"charge_up_i": [20e-6 * w for w in WIDTHS[:-1]]}, {"pump_code": 9},
])
def test_bad_parameter_values_fail(tmp_path, change):
    record = dataclasses.asdict(parameters())
    record.update(change)
    path = tmp_path / "loop.json"
    path.write_text(json.dumps(record).replace("NaN", '"nan"'))
    with pytest.raises(ParameterError):
        LoopParameters.from_json(path)


def test_missing_and_unknown_fields_fail(tmp_path):
    record = dataclasses.asdict(parameters())
    del record["c1"]
    record["c3"] = 1e-12
    path = tmp_path / "loop.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ParameterError, match="c1"):
        LoopParameters.from_json(path)


# pump charge tables from net charge per event

def test_charge_tables_from_ideal_pumps():
    up, down, t_on = 38e-6, 36e-6, 0.4e-9
    offsets = [d * 1e-9 for d in fit.OFFSETS[fit.OFFSET_WARMUP:]]
    net = [up * (max(d, 0) + t_on) - down * (max(-d, 0) + t_on) for d in offsets]
    widths, tables = fit.charge_tables(offsets, net, [q / 2 for q in net], t_on)
    assert widths[0] == pytest.approx(t_on)
    for width, q_up, q_dn in zip(widths, tables["charge_up_p"], tables["charge_dn_p"]):
        assert q_up == pytest.approx(up * width, rel=1e-9)
        assert q_dn == pytest.approx(down * width, rel=1e-9)


def test_charge_tables_keep_the_sign_of_the_offset():
    # an early fb must grow the down table, not the up table
    up, down, t_on = 37e-6, 37e-6, 0.4e-9
    offsets = [d * 1e-9 for d in fit.OFFSETS[fit.OFFSET_WARMUP:]]
    net = [up * (max(d, 0) + t_on) - down * (max(-d, 0) + t_on) + (2e-15 if d < 0 else 0)
           for d in offsets]
    _, tables = fit.charge_tables(offsets, net, net, t_on)
    assert tables["charge_dn_p"][-1] < down * (t_on + 2e-9) and tables["charge_up_p"][-1] == \
        pytest.approx(up * (t_on + 2e-9), rel=1e-9)


def test_charge_tables_need_both_signs():
    with pytest.raises(fit.FitError):
        fit.charge_tables([0.1e-9, 0.2e-9, 0.4e-9, 0.8e-9, 1.6e-9], [1e-15] * 5, [1e-15] * 5, 0.4e-9)


def test_header_without_supply_fails():
    with pytest.raises(fit.FitError):
        fit.header_value("* tt\n.temp 27\n", "vdd")
    assert fit.header_value("* tt\n.param vdd=1.14\n", "vdd") == 1.14


def test_fit_corner_without_files_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no file"):
        fit.fit_corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "work")
