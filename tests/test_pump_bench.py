import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def pump(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    spec = importlib.util.spec_from_file_location("pump_bench", ROOT / "benches" / "pump.py")
    module = importlib.util.module_from_spec(spec)
    monkeypatch.setattr(sys, "argv", ["pump.py"])
    spec.loader.exec_module(module)
    return module


def control(text):
    return text[text.index(".control"):text.index(".endc")]


def netlist(text):
    return text[:text.index(".control")]


def sources(text):
    return [line for line in netlist(text).splitlines() if re.match(r"^[vi]\w* ", line)]


def devices(text):
    """Every line that is not a source, a comment, a title or an .ic, in its order."""
    return [line for line in netlist(text).splitlines()
            if line.strip() and not re.match(r"^([vi]\w* |\*|\.ic )", line)]


def starts_at_zero(line):
    value = line.split(None, 3)[3]
    if value.startswith("pwl("):
        words = value[4:].split()
        return float(words[0]) == 0 and float(words[1]) == 0
    return value == "0"


def tran(text):
    return next(line.split() for line in control(text).splitlines() if line.startswith("tran "))


def powerups(pump):
    return [pump.lock_powerup_deck(), pump.ring_powerup_deck(0.57, 0.58), pump.match_deck("match")]


def restarts(pump):
    return [(pump.lock_powerup_deck(), pump.lock_deck([-50e-12] * 3, 20e-12, "lock")),
            (pump.ring_powerup_deck(0.57, 0.58), pump.ring_deck(0.57, 0.58, "ring"))]


def test_power_ups_ramp_every_source_from_zero_under_uic(pump):
    for deck in powerups(pump):
        assert tran(deck)[-1] == "uic"
        commands = control(deck).splitlines()
        assert not [line for line in commands if line.strip() == "op" or line.startswith("dc ")]
        assert sources(deck)
        assert [line for line in sources(deck) if not starts_at_zero(line)] == []


def test_power_ups_measure_after_the_settling_time(pump):
    assert float(tran(pump.match_deck("match"))[3]) >= pump.SETTLE
    assert min(pump.match_ends()) - pump.MATCH_AVERAGE >= pump.SETTLE
    assert min(pump.vtoi_ends()) - pump.VTOI_AVERAGE >= pump.SETTLE
    assert float(tran(pump.lock_powerup_deck())[2]) == pytest.approx(pump.LOCK_SETTLE)


def test_restarts_keep_the_power_up_netlist(pump):
    # a mismatch sample draws its values in the order of the devices
    for powerup, restart in restarts(pump):
        assert devices(restart) == devices(powerup)
        assert [line.split()[:3] for line in sources(restart)] == \
            [line.split()[:3] for line in sources(powerup)]
        assert "uic" not in tran(restart)


def test_restart_holds_every_node_but_the_sourced_and_internal_ones(pump, tmp_path):
    folder = tmp_path / "lock_powerup"
    folder.mkdir()
    names = ["time", "v(vi)", "v(xpump_i.prep)", "v(xbias.xq1.t)", "v(vdd)", "v(ref_src)",
             "v(xpump_i.xnref.m#d)"]
    rows = [[0.0, 0.0, 0.0, 27.0, 0.0, 0.0, 0.0], [pump.SETTLE, 0.58, 0.68, 27.4, 1.2, 0.0, 0.2]]
    lines = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines += [f" {number}\t{row[0]:.9e}"] + [f"\t{value:.9e}" for value in row[1:]]
    (folder / "powerup.raw").write_text("\n".join(lines) + "\n")
    pump.POWERUP_END[folder.name] = pump.SETTLE
    deck, state = pump.restarted(pump.lock_deck([-50e-12] * 3, 20e-12, "lock"), folder, "lock")
    held = dict(re.findall(r"^\.ic v\((\S+)\)=(\S+)$", deck, re.MULTILINE))
    assert held == {"vi": "0.58", "xpump_i.prep": "0.68", "xbias.xq1.t": "27.4"}
    assert state["vi"] == pytest.approx(0.58)


def test_restart_refuses_a_power_up_that_stopped_early(pump, tmp_path):
    folder = tmp_path / "lock_powerup"
    folder.mkdir()
    lines = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 2", "No. Points: 1", "Variables:", "\t0\ttime\ttime", "\t1\tv(vi)\tvoltage",
             "Values:", f" 0\t{0.9 * pump.SETTLE:.9e}", "\t5.8e-01"]
    (folder / "powerup.raw").write_text("\n".join(lines) + "\n")
    pump.POWERUP_END[folder.name] = pump.SETTLE
    with pytest.raises(pump.ngspice.NgspiceError):
        pump.restarted(pump.lock_deck([-50e-12] * 3, 20e-12, "lock"), folder, "lock")


def write_start(pump, folder, pgate_i):
    t = np.linspace(0, pump.SETTLE, 501)
    ibias = np.clip((t - 80e-9) / 30e-9, 0, 1) * 0.3
    pgate_p = np.where(t < 90e-9, pump.VDD, 0.75)
    columns = [ibias, ibias, pgate_p, pgate_i(t), np.full_like(t, 0.7), np.full_like(t, 0.7)]
    rows = [" ".join(f"{t[k]:.6e} {column[k]:.6e}" for column in columns) for k in range(t.size)]
    (folder / "start.txt").write_text("\n".join(rows) + "\n")


def test_start_times_from_pgate(pump, tmp_path):
    write_start(pump, tmp_path, lambda t: np.where(t < 95e-9, pump.VDD, 0.78))
    times = pump.start_times(tmp_path)
    assert times["p"] == pytest.approx(90e-9, abs=1.5e-9)
    assert times["i"] == pytest.approx(95e-9, abs=1.5e-9)
    assert times["delay_i"] == pytest.approx(95e-9 - 95e-9, abs=1.5e-9)


def test_reference_that_never_starts_fails(pump, tmp_path):
    write_start(pump, tmp_path, lambda t: np.full_like(t, pump.VDD - 0.15))
    with pytest.raises(pump.measure.MeasureError, match="never started"):
        pump.start_times(tmp_path)


def test_pump_cell_has_its_start_up_device():
    text = (ROOT / "spice" / "pump.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith("xnstart "))
    drain, gate, source = line.split()[1:4]
    assert (drain, gate, source) == ("pgate", "ibias", "ncopyd")
    assert " m=" not in line
