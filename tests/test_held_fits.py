"""Settling, bias and repeat checks of the model fits' restarts, and their decks."""

import numpy as np
import pytest

from txclock import fit, ngspice

HEADER = "* tt\n.param vdd=1.2\n"


def ring_edges(frequencies, window=10e-9):
    """Rising edges of a ring whose frequency steps at every window, phase continuous."""
    boundaries = np.arange(len(frequencies) + 1) * window
    cycles = np.concatenate([[0.0], np.cumsum(np.asarray(frequencies) * window)])
    whole = np.arange(np.ceil(cycles[0] + 0.3), cycles[-1]) + 0.3
    return np.interp(whole, cycles, boundaries)


# Settling of the ring after release

def test_settling_reads_the_change_between_the_last_two_windows():
    edges = ring_edges([3.9e9, 3.9e9 * (1 + 400e-6), 3.9e9 * (1 + 480e-6)])
    assert fit.settling_ppm(edges, 30e-9) == pytest.approx(80, abs=1)


def test_settling_keeps_the_sign_of_the_drift():
    edges = ring_edges([3.9e9, 3.9e9 * (1 - 100e-6), 3.9e9 * (1 - 300e-6)])
    assert fit.settling_ppm(edges, 30e-9) == pytest.approx(-200, abs=1)


def test_settling_without_edges_in_a_window_fails():
    edges = ring_edges([3.9e9])
    with pytest.raises(fit.FitError, match="ring edges"):
        fit.settling_ppm(edges, 30e-9)


def test_ring_windows_follow_the_wait():
    windows, steps = fit._windows(70e-9)
    assert windows[0] == (0, 0, 70e-9 - fit.MEASURE, 70e-9)
    assert windows[1][2] == pytest.approx(70e-9 + fit.BAND_SETTLE)
    assert [band for _, band, _, _ in windows] == list(range(8)) * len(fit.RING_VI)
    assert [index for index, _, _, _ in windows] == [k for k in range(len(fit.RING_VI)) for _ in range(8)]


def test_ring_windows_wait_after_each_vi_step():
    windows, steps = fit._windows(60e-9)
    assert len(steps) == len(fit.RING_VI) - 1
    for step in steps:
        # the next vi's band 0 is read VI_WAIT after the step, which follows the last window
        after = [w for w in windows if w[2] > step][0]
        before = [w for w in windows if w[3] <= step][-1]
        assert after[1] == 0 and before[1] == 7
        assert after[2] - step == pytest.approx(fit.VI_WAIT)
        assert step == pytest.approx(before[3])


def test_ring_deck_steps_vi_and_the_band_code_at_the_same_time():
    deck = fit.ring_deck(HEADER, "cells.spice")
    _, steps = fit._windows()
    assert f"bvi vi 0 v=0.4600+0.1200*up({steps[0]:.6e})+0.1200*up({steps[1]:.6e})" in deck
    # every band bit goes from 1 (band 7) back to 0 at each vi step
    lines = {bit: next(line for line in deck.splitlines() if line.startswith(f"vcode_band{bit} "))
             for bit in range(3)}
    for step in steps:
        for bit in range(3):
            assert f"{step - fit.RAMP:.6e} {{1*vdd}} {step:.6e} {{0*vdd}}" in lines[bit]


# Bias nodes against the held state

def test_bias_check_takes_the_mean_over_the_window():
    t = np.linspace(0, 10e-9, 1001)
    ripple = 0.58 + 5e-3 * np.sin(2 * np.pi * 1e9 * t)
    state = {"vcm": 0.58, "ibias_psc": 0.90}
    columns = {"vcm": ripple, "ibias_psc": np.full(t.size, 0.9004)}
    assert fit.check_bias(state, t, columns, 0.0, 10e-9) == pytest.approx(0.4e-3, abs=0.05e-3)
    columns = {"vcm": ripple + 0.6e-3, "ibias_psc": np.full(t.size, 0.9004)}
    assert fit.check_bias(state, t, columns, 0.0, 10e-9) == pytest.approx(0.6e-3, abs=0.05e-3)


def test_bias_check_fails_at_a_millivolt_and_outside_the_run():
    t = np.linspace(0, 10e-9, 101)
    state = {"vcm": 0.58}
    with pytest.raises(fit.FitError, match="vcm moved"):
        fit.check_bias(state, t, {"vcm": np.full(t.size, 0.582)}, 0.0, 10e-9)
    with pytest.raises(fit.FitError, match="no points"):
        fit.check_bias(state, t, {"vcm": np.full(t.size, 0.58)}, 20e-9, 30e-9)


# Pump run: warm-up event against its repeat

def test_pump_repeat_is_a_share_of_the_largest_charge():
    net_p = [1e-15, 1.02e-15, 5e-15, -5e-15, 20e-15, -20e-15, 100e-15, -100e-15]
    net_i = [0.5e-15, 0.5e-15, 2e-15, -2e-15, 10e-15, -10e-15, 50e-15, -50e-15]
    assert fit.pump_settling(net_p, net_i) == pytest.approx(0.02e-15 / 100e-15)
    assert fit.pump_settling(net_i, net_p) == pytest.approx(0.02e-15 / 100e-15)


def test_pump_repeat_that_differs_fails():
    net_p = [3e-15, 1e-15, 5e-15, -5e-15, 20e-15, -20e-15, 100e-15, -100e-15]
    with pytest.raises(fit.FitError, match="proportional pump"):
        fit.pump_settling(net_p, net_p)
    with pytest.raises(fit.FitError, match="integral pump"):
        fit.pump_settling([q / 3 if k else q / 2 for k, q in enumerate(net_p)][:1] + net_p[1:],
                          net_p)


# Divider delays

def divider_signals(delay, divide=31, frequency=4e9, stop=60e-9):
    t = np.arange(0, stop, 1e-12)
    ring = np.sin(2 * np.pi * frequency * t)
    period = 1 / frequency
    clock_edges = np.arange(1, int(stop / period)) * period + 20e-12
    fb_edges = np.arange(divide, int(stop / period), divide) * period + delay
    clk = np.zeros_like(t)
    fb = np.zeros_like(t)
    for edge in clock_edges:
        clk[(t >= edge) & (t < edge + period / 2)] = 1.2
    for edge in fb_edges:
        fb[(t >= edge) & (t < edge + 2e-9)] = 1.2
    return t, ring, clk, fb


def test_divider_delay_and_count_of_a_known_chain():
    t, ring, clk, fb = divider_signals(180e-12)
    delays, counts = fit.divider_delays(t, ring, clk, fb, 1.2, 5e-9)
    assert delays == pytest.approx(np.full(delays.size, 180e-12), abs=2e-12)
    assert counts == [31] * len(counts) and len(counts) >= 2


def test_divider_with_too_few_fb_edges_fails():
    t, ring, clk, fb = divider_signals(180e-12)
    with pytest.raises(fit.FitError, match="feedback edges"):
        fit.divider_delays(t, ring, clk, fb, 1.2, 40e-9)


# Decks and the power-up

def test_fit_decks_carry_no_start_aid():
    decks = [fit.ring_deck(HEADER, "cells.spice"), fit.pump_deck(HEADER, "cells.spice"),
             fit.divider_deck(HEADER, "cells.spice"), fit.tail_deck(HEADER, "cells.spice"),
             fit.filter_deck(HEADER, "cells.spice", "vi")]
    for deck in decks:
        for aid in ("rshunt", "gmin", "klu", "ikick", "uic"):
            assert aid not in deck
        ngspice.powerup_deck(deck, fit.HOLDS)


def test_power_up_of_the_ring_starts_every_band_bit_at_band_zero():
    deck = ngspice.powerup_deck(fit.ring_deck(HEADER, "cells.spice"), fit.HOLDS)
    for bit in range(3):
        assert f"vcode_band{bit} code_band{bit} 0 pwl(0 0 3e-09 {{0*vdd}})" in deck
    assert "bvi vi 0 v=(0.4600+0.1200*up(" in deck and "vheld0 o2p o2n 0.3" in deck


def test_held_state_presets_and_swaps_reach_the_power_up_alone(tmp_path, monkeypatch):
    seen = {}

    def power_up(deck, folder, holds, presets=None):
        seen["deck"], seen["holds"], seen["presets"] = deck, holds, presets
        return {"vi": 0.58}
    monkeypatch.setattr(ngspice, "power_up", power_up)
    deck = fit.filter_deck(HEADER, "cells.spice", "vi")
    state = fit.held_state(deck, tmp_path, fit.HOLDS, presets={"vp": 0.58},
                           swaps=[("rdc_vi vi vcm 1e9", "rdc_vi vi vcm 1e3")])
    assert state == {"vi": 0.58} and seen["holds"] == [("o2p", "o2n")]
    assert seen["presets"] == {"vp": 0.58} and "rdc_vi vi vcm 1e3" in seen["deck"]
    assert "vpreset" not in deck and "rdc_vi vi vcm 1e9" in deck
    with pytest.raises(fit.FitError, match="no line"):
        fit.held_state(deck, tmp_path, swaps=[("rdc_vx vx vcm 1e9", "")])



def test_power_up_holds_presets_in_its_own_decks_alone(tmp_path, monkeypatch):
    decks = []

    def run(deck, folder, name, guard_seconds=None):
        decks.append(deck)
    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setattr(ngspice, "read_state", lambda path: {"vi": 0.5})
    deck = fit.filter_deck(HEADER, "cells.spice", "vi")
    ngspice.power_up(deck, tmp_path, fit.HOLDS, presets={"vi": 0.5076, "vp": 0.58})
    # the ramped first part and the restarted rest both hold the presets
    assert len(decks) == 2
    assert "vpreset_vi vi 0 pwl(0 0 3e-09 0.5076)" in decks[0]
    assert "vpreset_vi vi 0 0.5076" in decks[1] and "vpreset_vp vp 0 0.58" in decks[1]
    assert "vpreset" not in deck
    with pytest.raises(ngspice.NgspiceError, match="no .control"):
        ngspice.power_up("* no control\n.end\n", tmp_path, [], presets={"vi": 0.5})
