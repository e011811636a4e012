"""The power-up bench's netlist flattening, raw reader and reductions."""

import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

os.environ.setdefault("SIGNOFF_CORNER", "tt")
spec = importlib.util.spec_from_file_location("powerup_bench", Path(__file__).parents[1] / "benches" / "powerup.py")
powerup = importlib.util.module_from_spec(spec)
CASES = Path(__file__).parent / "cases"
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


def pair_of(kind, first, second):
    return powerup.PAIRS.index((kind, first, second))


def test_largest_pair_voltage_known_answer_across_chunks():
    t = np.arange(1000) * 1e-12
    gate = np.where(np.arange(1000) == 777, 1.5, 0.6)
    drain = np.full(1000, 1.0)
    data = np.column_stack([t, gate, drain])
    columns = {"time": 0, "g1": 1, "d1": 2}
    devices = [("x1", "sg13_lv_nmos", ("d1", "g1", "0", "0"))]
    stress = powerup.pair_stress(data, columns, devices, chunk=100)
    assert stress["peak"][0, pair_of("gate", "g", "s")] == pytest.approx(1.5)
    assert stress["peak"][0, pair_of("gate", "g", "d")] == pytest.approx(0.5)
    assert stress["peak"][0, pair_of("junction", "s", "b")] == 0.0
    assert stress["row"][0, pair_of("gate", "g", "s")] == 777


def one_point(devices, values):
    """Two equal points of the given node voltages, so that every pair has a value."""
    names = sorted(values)
    columns = {"time": 0, **{name: index + 1 for index, name in enumerate(names)}}
    row = [0.0] + [values[name] for name in names]
    data = np.array([row, [1e-12] + row[1:]])
    return powerup.pair_stress(data, columns, devices)


def kinds_over(stress, devices):
    return {kind for kind in powerup.KINDS if powerup.kind_summary(stress, devices, kind)}


def test_gate_pair_is_a_gate_kind():
    devices = [("xtop.xa.xm1", "sg13_lv_nmos", ("d", "g", "s", "b"))]
    stress = one_point(devices, {"d": 0.1, "g": 1.5, "s": 0.1, "b": 0.1})
    assert kinds_over(stress, devices) == {"gate"}
    assert powerup.kind_summary(stress, devices, "gate")[0]["block"] == "xtop.xa"


def test_off_device_drain_source_pair():
    devices = [("xtop.xa.xm1", "sg13_lv_nmos", ("d", "g", "s", "b"))]
    stress = one_point(devices, {"d": 1.5, "g": 0.2, "s": 0.0, "b": 0.75})
    assert kinds_over(stress, devices) == {"drain_source_off"}
    assert powerup.kind_summary(stress, devices, "drain_source_off")[0]["peak"] == pytest.approx(1.5)


def test_on_device_drain_source_pair_is_kept_apart():
    devices = [("xtop.xa.xm1", "sg13_lv_nmos", ("d", "g", "s", "b"))]
    stress = one_point(devices, {"d": 1.5, "g": 1.2, "s": 0.0, "b": 0.75})
    assert kinds_over(stress, devices) == {"drain_source_on"}


def test_off_pmos_uses_its_own_polarity():
    devices = [("xtop.xa.xm1", "sg13_lv_pmos", ("d", "g", "s", "b"))]
    off = one_point(devices, {"d": 0.0, "g": 1.3, "s": 1.45, "b": 0.75})
    on = one_point(devices, {"d": 0.0, "g": 0.3, "s": 1.45, "b": 0.75})
    assert kinds_over(off, devices) == {"drain_source_off"}
    assert kinds_over(on, devices) == {"drain_source_on"}


def test_junction_pair():
    devices = [("xtop.xa.xm1", "sg13_lv_nmos", ("d", "g", "s", "b"))]
    stress = one_point(devices, {"d": 1.4, "g": 0.9, "s": 1.4, "b": 0.0})
    assert kinds_over(stress, devices) == {"junction"}
    assert powerup.kind_summary(stress, devices, "junction")[0]["pair"] in ("d-b", "s-b")


def test_longest_single_excursion_is_not_the_sum():
    t = np.arange(1000) * 1e-12
    index = np.arange(1000)
    gate = np.where(((index >= 90) & (index < 120)) | ((index >= 500) & (index < 550)), 1.5, 0.6)
    data = np.column_stack([t, gate])
    devices = [("xtop.xa.xm1", "sg13_lv_nmos", ("0", "g1", "0", "0"))]
    stress = powerup.pair_stress(data, {"time": 0, "g1": 1}, devices, chunk=64)
    pair = pair_of("gate", "g", "s")
    assert stress["longest"][0, pair] == pytest.approx(50e-12)
    assert stress["excursions"][0, pair] == 2
    assert stress["longest"][0, pair_of("drain_source_off", "d", "s")] == 0.0


def test_excursion_across_a_chunk_boundary_is_one():
    t = np.arange(200) * 1e-12
    gate = np.where((np.arange(200) >= 50) & (np.arange(200) < 130), 1.5, 0.6)
    devices = [("xtop.xa.xm1", "sg13_lv_nmos", ("0", "g1", "0", "0"))]
    stress = powerup.pair_stress(np.column_stack([t, gate]), {"time": 0, "g1": 1}, devices, chunk=64)
    assert stress["longest"][0, pair_of("gate", "g", "s")] == pytest.approx(80e-12)
    assert stress["excursions"][0, pair_of("gate", "g", "s")] == 1


def test_rows_limit_the_window():
    t = np.arange(1000) * 1e-12
    gate = np.where(np.arange(1000) >= 600, 1.5, 0.6)
    devices = [("xtop.xdcc.xm1", "sg13_lv_nmos", ("0", "g1", "0", "0"))]
    data = np.column_stack([t, gate])
    early = powerup.pair_stress(data, {"time": 0, "g1": 1}, devices, rows=(0, 600))
    assert early["peak"].max() == pytest.approx(0.6)
    with pytest.raises(ValueError):
        powerup.pair_stress(data, {"time": 0, "g1": 1}, devices, rows=(600, 600))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_device_first_in_either_order(order):
    paths = [("xtop.xa.xm1", 1.5), ("xtop.xb.xm2", 1.4)]
    picked = [paths[index] for index in order]
    devices = [(path, "sg13_lv_nmos", ("0", f"g{number}", "0", "0"))
               for number, (path, _) in enumerate(picked)]
    values = {f"g{number}": level for number, (_, level) in enumerate(picked)}
    stress = one_point(devices, values)
    found = powerup.kind_summary(stress, devices, "gate")
    assert [item["path"] for item in found] == ["xtop.xa.xm1", "xtop.xb.xm2"]
    assert found[0]["peak"] == pytest.approx(1.5)


def test_non_finite_values_fail():
    t = np.arange(10) * 1e-12
    gate = np.full(10, 0.6)
    gate[4] = np.nan
    devices = [("xtop.xa.xm1", "sg13_lv_nmos", ("0", "g1", "0", "0"))]
    with pytest.raises(ValueError):
        powerup.pair_stress(np.column_stack([t, gate]), {"time": 0, "g1": 1}, devices)


def test_missing_node_fails():
    data = np.column_stack([np.arange(10) * 1e-12, np.full(10, 0.6)])
    devices = [("xtop.xa.xm1", "sg13_lv_nmos", ("0", "g2", "0", "0"))]
    with pytest.raises(KeyError):
        powerup.pair_stress(data, {"time": 0, "g1": 1}, devices)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        powerup.raw_data(tmp_path / "absent.raw")


def test_garbled_raw_file_fails():
    with pytest.raises(powerup.ngspice.NgspiceError):
        powerup.raw_data(CASES / "powerup_garbled_raw.bin")


def test_raw_file_without_points_fails(tmp_path):
    write_raw(tmp_path / "empty.raw", ["time", "v(a)"], np.zeros((0, 2)))
    with pytest.raises(powerup.ngspice.NgspiceError):
        powerup.raw_data(tmp_path / "empty.raw")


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


def test_time_over_the_limit_counts_the_steps_above_it():
    t = np.arange(1000) * 1e-12
    gate = np.where((np.arange(1000) >= 300) & (np.arange(1000) < 350), 1.5, 0.6)
    data = np.column_stack([t, gate])
    devices = [("x1", "sg13_lv_nmos", ("0", "g1", "0", "0"))]
    stress = powerup.pair_stress(data, {"time": 0, "g1": 1}, devices, chunk=128)
    assert stress["longest"][0, pair_of("gate", "g", "s")] == pytest.approx(50e-12)
    assert stress["longest"][0, pair_of("drain_source_off", "d", "s")] == 0.0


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


def test_recurring_needs_the_count_of_excursions():
    t = np.arange(2000) * 1e-12
    index = np.arange(2000)
    often = np.where(index % 100 < 10, 1.5, 0.6)
    seldom = np.where((index % 500 < 10) & (index < 1500), 1.45, 0.6)
    data = np.column_stack([t, often, seldom])
    devices = [("xtop.xa.xm1", "sg13_lv_nmos", ("0", "g1", "0", "0")),
               ("xtop.xb.xm2", "sg13_lv_nmos", ("0", "g2", "0", "0"))]
    stress = powerup.pair_stress(data, {"time": 0, "g1": 1, "g2": 2}, devices, chunk=300)
    assert stress["excursions"][0, pair_of("gate", "g", "s")] == 20
    assert stress["excursions"][1, pair_of("gate", "g", "s")] == 3
    assert powerup.recurring(stress, devices) == {"xtop.xa.xm1"}
