"""Restart helpers of the pump and dcc benches."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from txclock import measure, ngspice

BENCHES = Path(__file__).parents[1] / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pump = load("pump")
dcc = load("dcc")


def restart_deck(lines):
    return "* title\n" + "".join(lines) + ".control\ntran 5p 10n 0 5p\n.endc\n.end\n"


# power-up of the benches' PWL sources

def test_pump_pwl_starts_at_zero_and_keeps_later_points():
    text = pump.pwl([(0.0, 0.58), (20.05e-9, 0.60), (23e-9, 0.60)])
    assert text.split()[:2] == ["0", "0.580000"]
    assert text.split()[2:4] == ["2.005000e-08", "0.600000"]


def test_pump_sources_ramp_to_their_first_values():
    deck = restart_deck([pump.fb_source([-50e-12, 20e-12]), pump.stepped("vi", 0.5712, 1, 20e-9)])
    lines = ngspice.powerup_deck(deck, []).splitlines()
    assert "vfb_src fb_src 0 pwl(0 0 3e-09 0.000000)" in lines
    assert "vvi vi 0 pwl(0 0 3e-09 0.571200)" in lines


def test_dcc_repeated_source_holds_its_first_value():
    replica = "vsrc_p src_p 0 pwl(0.00000e+00 1.47312 1.2e-10 1.55 {2.1e-10+fall_shift} 1.41) r=0\n"
    other = "vvi vi 0 0.5800\n"
    text = dcc.powerup_text(restart_deck([replica, other]))
    assert "vsrc_p src_p 0 1.47312\n" in text
    assert other in text
    lines = ngspice.powerup_deck(text, []).splitlines()
    assert "vsrc_p src_p 0 pwl(0 0 3e-09 1.47312)" in lines


def test_dcc_repeated_source_is_refused_by_the_power_up_unless_rewritten():
    replica = "vsrc_p src_p 0 pwl(0.00000e+00 1.47312 1.2e-10 1.55) r=0\n"
    with pytest.raises(ngspice.NgspiceError):
        ngspice.powerup_deck(restart_deck([replica]), [])


# ring settling before the gain steps

def edges_at(frequencies, window, start):
    """Rising edges of a ring whose frequency steps at each window's start, phase kept."""
    edges = [start + 37e-12]
    stop = start + len(frequencies) * window
    while edges[-1] < stop:
        index = min(int((edges[-1] - start) // window), len(frequencies) - 1)
        edges.append(edges[-1] + 1 / frequencies[index])
    return np.array(edges)


def test_settling_known_answer_and_sign():
    window = pump.SETTLE_WINDOW
    settle = 20e-9
    slowing = edges_at([4.0e9, 3.998e9], window, settle - 2 * window)
    assert pump.settling_ppm(slowing, settle) == pytest.approx(-500.0, abs=20.0)
    rising = edges_at([3.998e9, 4.0e9], window, settle - 2 * window)
    assert pump.settling_ppm(rising, settle) == pytest.approx(500.25, abs=20.0)


def test_settling_needs_edges_in_both_windows():
    edges = edges_at([4.0e9], pump.SETTLE_WINDOW, 15e-9)
    with pytest.raises(measure.MeasureError):
        pump.settling_ppm(edges, 20e-9)


# bias nodes against the held state

def test_bias_check_takes_window_means():
    t = np.linspace(0.0, 10e-9, 10001)
    ripple = 4e-3 * np.sin(2 * np.pi * 1e9 * t)
    state = {"vcm": 0.58, "ibias_vtoi": 0.71}
    columns = {"vcm": 0.58 + ripple, "ibias_vtoi": 0.7103 + ripple}
    assert pump.check_bias(state, t, columns, 2e-9, 9e-9, "case") == pytest.approx(0.3e-3, abs=0.01e-3)


def test_bias_check_fails_on_a_moved_node_in_either_place():
    t = np.linspace(0.0, 10e-9, 1001)
    state = {"vcm": 0.58, "ibias_vtoi": 0.71}
    for moved in ("vcm", "ibias_vtoi"):
        columns = {node: np.full_like(t, value) for node, value in state.items()}
        columns[moved] = columns[moved] + 1.5e-3
        with pytest.raises(ngspice.NgspiceError, match=moved):
            pump.check_bias(state, t, columns, 2e-9, 9e-9, "case")


def test_bias_check_needs_points_in_its_window():
    # the window means come from the ngspice runner, whose error the bench reports
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(ngspice.NgspiceError, match="no points"):
        pump.check_bias({"vcm": 0.58}, t, {"vcm": np.full_like(t, 0.58)}, 20e-9, 30e-9, "case")


def bias_log(runs):
    lines = ["some ngspice line", "mean_p = 2.35"]
    for index, shift in enumerate(runs):
        lines += [f"bias_mean {index} {node} {0.5 + shift * (node == 'vcm'):.6f}" for node in dcc.BIAS_NODES]
    return "\n".join(lines)


def test_trim_bias_means_by_run():
    runs = dcc.bias_means(bias_log([0.0, 2e-3]))
    assert len(runs) == 2
    assert runs[0]["vcm"] == pytest.approx(0.5) and runs[1]["vcm"] == pytest.approx(0.502)


def test_trim_bias_check_takes_the_worst_run_in_both_orders():
    state = {node: 0.5 for node in dcc.BIAS_NODES}
    assert dcc.check_bias(state, dcc.bias_means(bias_log([0.2e-3, 0.6e-3])), "case") == pytest.approx(0.6e-3)
    assert dcc.check_bias(state, dcc.bias_means(bias_log([0.6e-3, 0.2e-3])), "case") == pytest.approx(0.6e-3)
    with pytest.raises(ngspice.NgspiceError, match="vcm"):
        dcc.check_bias(state, dcc.bias_means(bias_log([0.2e-3, 1.2e-3])), "case")


def test_trim_bias_means_reject_missing_and_garbled_lines():
    with pytest.raises(ValueError):
        dcc.bias_means("no bias here")
    text = bias_log([0.0])
    with pytest.raises(ValueError):
        dcc.bias_means(text.replace("bias_mean 0 vcm", "bias_mean 0 vcm extra"))
    with pytest.raises(ValueError):
        dcc.bias_means("\n".join(line for line in text.splitlines() if " ibias_out " not in line))
    with pytest.raises(ValueError):
        dcc.bias_means(text.replace("bias_mean 0 vcm 0.500000", "bias_mean 0 vcm nan0"))


def test_sense_path_is_released_and_the_rest_kept():
    state = {"xdcc.pre_p": 2.2, "xdcc.pre_n": 1.3, "xdcc.epre": 1.33, "xdcc.lsp": 1.1,
             "xdcc.lsn": 0.44, "xdcc.xckp.1": 1.1, "xdcc.xckn.1": 0.44, "vcm": 0.58}
    kept = dcc.released(state, dcc.SENSE_PATH)
    assert kept == {"vcm": 0.58}
    deck = ngspice.restart_deck(restart_deck(["vvdd vdd 0 1.2\n"]), kept)
    assert ".ic v(vcm)=0.58" in deck and "pre_p" not in deck


def test_sense_path_missing_from_the_state_fails():
    with pytest.raises(ngspice.NgspiceError, match="xdcc.lsn"):
        dcc.released({"xdcc.pre_p": 2.2, "xdcc.pre_n": 1.3, "xdcc.epre": 1.33, "xdcc.lsp": 1.1},
                     dcc.SENSE_PATH)
