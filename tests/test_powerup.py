"""The power-up bench's netlist flattening, raw reader and reductions."""

import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

os.environ.setdefault("SIGNOFF_CORNER", "tt")
spec = importlib.util.spec_from_file_location("powerup_bench", Path(__file__).parents[1] / "benches" / "powerup.py")
powerup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(powerup)

NETLIST = """* two levels and a kit cell
.subckt inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
.subckt leaf in out vdd vcc vss
xinv mid in vdd vss inv
xhv out mid vcc vcc sg13_hv_pmos w=1u l=0.5u   $ thick oxide, not counted
xsw out in
+ mid vss sg13_lv_nmos w=1u l=0.13u ; continued line
xc mid vss cap_cmim w=5u l=5u
.ends leaf
.subckt top a b vdd vcc vss
xleaf a inner vdd vcc vss leaf
xlast b inner vss vss sg13_lv_nmos w=1u l=0.13u
.ends top
"""


def test_logical_lines_join_continuations_and_drop_comments():
    lines = powerup.logical_lines(NETLIST)
    assert "xsw out in mid vss sg13_lv_nmos w=1u l=0.13u" in lines
    assert not any(line.startswith("*") for line in lines)
    assert "xhv out mid vcc vcc sg13_hv_pmos w=1u l=0.5u" in lines


def test_instance_parts_stop_at_parameters():
    name, nodes, cell = powerup.instance_parts("xq1 qa qa vss vss npn13g2 nx=1 selft=0".split())
    assert (name, nodes, cell) == ("xq1", ["qa", "qa", "vss", "vss"], "npn13g2")


def test_flattened_devices_carry_the_deck_node_names():
    cells = powerup.subcircuits(NETLIST)
    deck = "xtop in1 in2 vdd vcc 0 top\nxdrv in1 src vdd 0 inv\n"
    devices = powerup.lv_devices(cells, powerup.top_instances(deck))
    found = {path: (cell, nodes) for path, cell, nodes in devices}
    assert found == {
        "xtop.xleaf.xinv.xn0": ("sg13_lv_nmos", ("xtop.xleaf.mid", "in1", "0", "0")),
        "xtop.xleaf.xinv.xp0": ("sg13_lv_pmos", ("xtop.xleaf.mid", "in1", "vdd", "vdd")),
        "xtop.xleaf.xsw": ("sg13_lv_nmos", ("xtop.inner", "in1", "xtop.xleaf.mid", "0")),
        "xtop.xlast": ("sg13_lv_nmos", ("in2", "xtop.inner", "0", "0")),
        "xdrv.xn0": ("sg13_lv_nmos", ("in1", "src", "0", "0")),
        "xdrv.xp0": ("sg13_lv_pmos", ("in1", "src", "vdd", "vdd")),
    }


def test_port_count_mismatch_is_an_error():
    cells = powerup.subcircuits(NETLIST)
    with pytest.raises(ValueError):
        powerup.lv_devices(cells, [["xbad", "a", "b", "inv"]])


def write_raw(path, names, values):
    header = ("Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {values.shape[0]}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}\n"
                        for index, name in enumerate(names))
              + "Binary:\n")
    path.write_bytes(header.encode() + values.astype("<f8").tobytes())


def test_binary_raw_round_trip(tmp_path):
    values = np.column_stack([np.linspace(0, 1e-9, 11), np.arange(11.0), -np.arange(11.0)])
    write_raw(tmp_path / "run.raw", ["time", "v(a)", "i(vvdd)"], values)
    names, data = powerup.raw_data(tmp_path / "run.raw")
    columns = powerup.column_index(names)
    assert np.array_equal(data[:, columns["a"]], np.arange(11.0))
    assert np.array_equal(data[:, columns["i(vvdd)"]], -np.arange(11.0))


def test_largest_pair_voltage_known_answer_across_chunks():
    t = np.arange(1000) * 1e-12
    gate = np.where(np.arange(1000) == 777, 1.5, 0.6)
    drain = np.full(1000, 1.0)
    data = np.column_stack([t, gate, drain])
    columns = {"time": 0, "g1": 1, "d1": 2}
    devices = [("x1", "sg13_lv_nmos", ("d1", "g1", "0", "0"))]
    best, where, over = powerup.largest_pair_voltages(data, columns, devices, chunk=100)
    pairs = dict(zip(powerup.PAIRS, best[0]))
    assert pairs[("g", "s")] == pytest.approx(1.5)
    assert pairs[("d", "g")] == pytest.approx(0.5)
    assert pairs[("s", "b")] == 0.0
    assert where[0, powerup.PAIRS.index(("g", "s"))] == 777


def test_settle_time_is_the_last_exit_from_the_band():
    t = np.linspace(0, 100e-9, 1001)
    v = 0.58 * (1 - np.exp(-t / 10e-9))
    settled = powerup.settle_time(t, v, 0.58)
    # 0.58 exp(-t/10n) = 2 mV at t = 10 ns ln(290)
    assert settled == pytest.approx(10e-9 * np.log(290), abs=0.2e-9)
    assert powerup.settle_time(t, v, 0.7) is None


def test_hysteresis_edges_ignore_small_wiggles():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.01 * np.sin(2 * np.pi * 5e9 * t)
    v[t > 5e-9] = np.sign(np.sin(2 * np.pi * 1e9 * t[t > 5e-9]))
    edges = powerup.hysteresis_edges(t, v, -0.5, 0.5)
    assert edges.size > 0
    assert edges[0] > 5e-9
    assert np.allclose(np.diff(edges), 0.5e-9, atol=2e-12)


def test_ring_start_waits_for_the_swing():
    t = np.linspace(0, 20e-9, 200001)
    envelope = np.clip((t - 5e-9) / 5e-9, 0, 1)
    swing = 0.3 * envelope * np.sin(2 * np.pi * 4e9 * t)
    amplitude = powerup.final_amplitude(t, swing)
    start = powerup.ring_start(t, swing, amplitude)
    assert amplitude == pytest.approx(0.6, rel=0.01)
    assert 9.3e-9 < start < 9.7e-9


def test_time_over_the_limit_adds_the_steps_above_it():
    t = np.arange(1000) * 1e-12
    gate = np.where((np.arange(1000) >= 300) & (np.arange(1000) < 350), 1.5, 0.6)
    data = np.column_stack([t, gate])
    devices = [("x1", "sg13_lv_nmos", ("0", "g1", "0", "0"))]
    _, _, over = powerup.largest_pair_voltages(data, {"time": 0, "g1": 1}, devices, chunk=128)
    assert over[0, powerup.PAIRS.index(("g", "s"))] == pytest.approx(50e-12)
    assert over[0, powerup.PAIRS.index(("d", "s"))] == 0.0


def test_smoothing_removes_ring_ripple_but_keeps_the_step():
    t = np.linspace(0, 40e-9, 40001)
    v = 0.58 * (t > 10e-9) + 0.004 * np.sin(2 * np.pi * 4e9 * t)
    grid, mean = powerup.smoothed(t, v)
    assert powerup.settle_time(t, v, 0.58) > 39e-9
    assert powerup.settle_time(grid, mean, 0.58) == pytest.approx(11e-9, abs=0.1e-9)


def test_settle_estimate_extrapolates_an_exponential():
    t = np.linspace(0, 1e-6, 100001)
    v = 0.58 * (1 - np.exp(-t / 180e-9))
    estimate = powerup.settle_estimate(t, v, 0.58)
    assert estimate == pytest.approx(180e-9 * np.log(290), rel=0.01)
    assert powerup.drift(t, v) == pytest.approx(0.58 * (np.exp(-0.9e-6 / 180e-9) - np.exp(-1e-6 / 180e-9)), rel=0.05)


def test_asymptote_finds_a_final_value_short_of_the_target():
    t = np.linspace(0, 1e-6, 100001)
    v = 0.575 - 0.3 * np.exp(-t / 250e-9)
    final, tau = powerup.asymptote(t, v)
    assert final == pytest.approx(0.575, abs=1e-4)
    assert tau == pytest.approx(250e-9, rel=0.02)
