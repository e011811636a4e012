"""Held power-up and restart decks, the held state, the bias check and a transient abort."""

import os
import subprocess
import threading
import time

import numpy as np
import pytest
from pathlib import Path

from txclock import ngspice

RESTART = """* restart deck
.param vdd=1.2
.func up(t0) {0.5*(1+tanh((time-t0)/10p))}
vvdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 4n 125p 125p 3.8n 8n)
vcode code 0 pwl(0 1.2 10n 1.2 10.1n 0)
vmeter a b 0
iload out 0 dc 50u
bstep step 0 v = {vdd}*up(20n)
.ic v(vi)=0.58
.control
tran 5p 60n 0 5p
.endc
.end
"""


def netlist(text):
    return text[:text.index(".control")]


def test_powerup_ramps_every_source_to_its_first_value():
    deck = ngspice.powerup_deck(RESTART, [("o2p", "o2n")])
    lines = netlist(deck).splitlines()
    assert "vvdd vdd 0 pwl(0 0 3e-09 {vdd})" in lines
    assert "vref ref 0 pwl(0 0 3e-09 0)" in lines
    assert "vcode code 0 pwl(0 0 3e-09 1.2)" in lines
    assert "vmeter a b pwl(0 0 3e-09 0)" in lines
    assert "iload out 0 pwl(0 0 3e-09 50u)" in lines


def test_powerup_freezes_time_in_behavioural_sources_and_functions():
    deck = ngspice.powerup_deck(RESTART, [])
    step = next(line for line in deck.splitlines() if line.startswith("bstep"))
    assert step.startswith("bstep step 0 v = ({vdd}*up(20n))*min(time/3e-09,1)")
    function = next(line for line in deck.splitlines() if line.startswith(".func"))
    assert "time" not in function


def test_powerup_holds_leaves_ic_to_the_restart_and_runs_under_uic():
    deck = ngspice.powerup_deck(RESTART, [("o2p", "o2n"), ("xtop.lsp", "xtop.lsn")])
    assert "vheld0 o2p o2n 0.3" in deck and "vheld1 xtop.lsp xtop.lsn 0.3" in deck
    assert ".ic v(vi)" not in deck
    assert "tran 1e-10 1e-06 0 1e-10 uic" in deck and "wrnodev held.ic" in deck
    assert ".option method=gear" in deck


def test_the_powerups_second_part_holds_full_sources_and_runs_without_uic():
    deck = ngspice.powerup_deck(RESTART, [("o2p", "o2n")], 0.9e-6, ramp=False,
                                step=ngspice.POWERUP_COARSE_STEP)
    lines = netlist(deck).splitlines()
    assert "vvdd vdd 0 {vdd}" in lines and "iload out 0 50u" in lines
    step = next(line for line in lines if line.startswith("bstep"))
    assert "min(time" not in step and "time" not in step.split("=", 1)[1]
    assert "vheld0 o2p o2n 0.3" in deck and ".ic v(vi)" not in deck
    assert "tran 1e-09 9e-07 0 1e-09\n" in deck and "wrnodev held.ic" in deck


def test_power_up_runs_its_fine_part_then_restarts_the_rest(tmp_path, monkeypatch):
    decks = []

    def run(text, folder, name, guard_seconds=None):
        decks.append((name, text))
        state = "ramped.ic" if name == "powerup" else "held.ic"
        (Path(folder) / state).write_text(".ic v(vdd) = 1.2\n.ic v(o2p) = 1.5\n")

    monkeypatch.setattr(ngspice, "run", run)
    state = ngspice.power_up(RESTART, tmp_path, [("o2p", "o2n")])
    assert [name for name, _ in decks] == ["powerup", "powerup_rest"]
    assert "tran 1e-10 1e-07 0 1e-10 uic" in decks[0][1]
    assert ".ic v(o2p)=1.5" in decks[1][1] and " uic" not in decks[1][1]
    assert state == {"vdd": 1.2, "o2p": 1.5}


def test_powerup_refuses_a_pwl_that_starts_late():
    deck = RESTART.replace("pwl(0 1.2", "pwl(1n 1.2")
    with pytest.raises(ngspice.NgspiceError, match="PWL"):
        ngspice.powerup_deck(deck, [])


def test_restart_keeps_the_decks_own_ic_and_refuses_uic():
    state = {"vi": 0.4, "vcm": 0.58, "xring.n1": 1.7}
    deck = ngspice.restart_deck(RESTART, state)
    assert ".ic v(vcm)=0.58" in deck and ".ic v(xring.n1)=1.7" in deck
    assert ".ic v(vi)=0.4" not in deck and ".ic v(vi)=0.58" in deck
    with pytest.raises(ngspice.NgspiceError, match="uic"):
        ngspice.restart_deck(RESTART.replace("tran 5p 60n 0 5p", "tran 5p 60n 0 5p uic"), state)


def test_read_state(tmp_path):
    path = tmp_path / "held.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(vcm) = 0.580025\n"
                    ".ic v(xtop.o2p) = 1.67051\n")
    assert ngspice.read_state(path) == {"vcm": 0.580025, "xtop.o2p": 1.67051}


@pytest.mark.parametrize("text, match", [
    (".ic v(vcm) = nan\n", "nan"),
    (".ic v(vcm) 0.58\n", "not a node line"),
    ("* nothing\n", "no node"),
])
def test_read_state_refuses_a_bad_file(tmp_path, text, match):
    path = tmp_path / "held.ic"
    path.write_text(text)
    with pytest.raises(ngspice.NgspiceError, match=match):
        ngspice.read_state(path)


def test_read_state_refuses_a_missing_file(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="no held state"):
        ngspice.read_state(tmp_path / "held.ic")


def test_bias_moved_gives_the_largest_move_in_both_orders():
    state = {"vcm": 0.58, "ibias_p": 0.70}
    assert ngspice.bias_moved(state, {"vcm": 0.5803, "ibias_p": 0.7006}) == pytest.approx(0.6e-3)
    assert ngspice.bias_moved(state, {"vcm": 0.5794, "ibias_p": 0.7002}) == pytest.approx(0.6e-3)


def test_bias_moved_fails_at_a_millivolt_or_a_missing_node():
    state = {"vcm": 0.58}
    with pytest.raises(ngspice.NgspiceError, match="vcm moved 1.500 mV"):
        ngspice.bias_moved(state, {"vcm": 0.5815})
    with pytest.raises(ngspice.NgspiceError, match="not in the held state"):
        ngspice.bias_moved(state, {"vwin_lo": 0.40})
    with pytest.raises(ngspice.NgspiceError, match="no bias nodes"):
        ngspice.bias_moved(state, {})


ABORTING = """* a transient that stops, then a loop that would never end
v1 a 0 pwl(0 0 1n 0 1.000000000000001n 1e30)
d1 a b dmod
r1 b 0 1
.model dmod d is=1e-14
.control
tran 1p 5n
let k = 0
while k < 1e12
  let k = k + 1
end
.endc
.end
"""


def test_a_transient_that_aborts_fails_the_run_within_a_minute(tmp_path):
    started = time.monotonic()
    with pytest.raises(ngspice.NgspiceError, match="Timestep too small"):
        ngspice.run(ABORTING, tmp_path, "abort")
    assert time.monotonic() - started < 60


def test_window_means_are_time_weighted():
    # a node at 1 V for 1 ns and 0 V for 3 ns, sampled twice as densely in its first part
    t = np.array([0.0, 0.5e-9, 1.0e-9, 1.0e-9 + 1e-15, 4.0e-9])
    v = np.array([1.0, 1.0, 1.0, 0.0, 0.0])
    means = ngspice.window_means(t, {"vcm": v}, 0.0, 4.0e-9)
    assert means["vcm"] == pytest.approx(0.25, rel=1e-3)


def test_window_bias_moved_fails_on_an_empty_window_and_a_move():
    t = np.linspace(0, 10e-9, 11)
    state = {"ibias_p": 0.5}
    with pytest.raises(ngspice.NgspiceError, match="no points"):
        ngspice.window_bias_moved(state, t, {"ibias_p": np.full(11, 0.5)}, 20e-9, 30e-9)
    with pytest.raises(ngspice.NgspiceError, match="moved 2.000 mV"):
        ngspice.window_bias_moved(state, t, {"ibias_p": np.full(11, 0.502)}, 0, 10e-9)
    assert ngspice.window_bias_moved(state, t, {"ibias_p": np.full(11, 0.5004)}, 0, 10e-9) \
        == pytest.approx(0.4e-3)


# run slots shared by benches side by side

def test_a_priority_waiter_holds_back_the_benches_below_it(tmp_path, monkeypatch):
    monkeypatch.setenv("NGSPICE_SLOTS", str(tmp_path))
    (tmp_path / "count").write_text("1")
    monkeypatch.setattr(ngspice, "SLOT_TRIES", 3)
    monkeypatch.setattr(ngspice.time, "sleep", lambda seconds: None)
    (tmp_path / f"wait_1_{os.getpid()}_1").touch()
    with pytest.raises(ngspice.NgspiceError, match="no free run slot"):
        ngspice.run_slot()
    monkeypatch.setattr(ngspice, "SLOT_PRIORITY", 1)
    with ngspice.run_slot():
        assert not list(tmp_path.glob(f"wait_1_{os.getpid()}_{threading.get_ident()}"))
    (tmp_path / f"wait_2_{os.getpid()}_1").touch()
    with pytest.raises(ngspice.NgspiceError, match="no free run slot"):
        ngspice.run_slot()
    monkeypatch.setattr(ngspice, "SLOT_PRIORITY", 2)
    with ngspice.run_slot():
        pass


def test_a_dead_priority_waiter_is_cleared(tmp_path, monkeypatch):
    monkeypatch.setenv("NGSPICE_SLOTS", str(tmp_path))
    monkeypatch.setattr(ngspice, "SLOT_TRIES", 3)
    monkeypatch.setattr(ngspice.time, "sleep", lambda seconds: None)
    dead = subprocess.Popen(["true"])
    dead.wait()
    (tmp_path / f"wait_2_{dead.pid}_1").touch()
    with ngspice.run_slot():
        pass
    assert not (tmp_path / f"wait_2_{dead.pid}_1").exists()


def test_the_filter_preset_names_the_capacitors_inner_nodes():
    line = ngspice.loopfilter_ic(0.5, 0.58, "xtop.")
    for unit in "abcd":
        assert f"v(xtop.xfilter.xc1{unit}.1)=0.500000" in line
    assert "v(xtop.vi)=0.500000" in line and "v(xtop.xfilter.xc2.1)=0.580000" in line
    # a restart then leaves those nodes to the preset, not to the held state
    deck = "t\n" + line + ".control\ntran 1n 10n\n.endc\n.end\n"
    state = {"xtop.xfilter.xc1a.1": 0.006, "xtop.vi": 0.006, "other": 1.0}
    restarted = ngspice.restart_deck(deck, state)
    assert "v(xtop.xfilter.xc1a.1)=0.006" not in restarted and "v(other)=1" in restarted
    assert "xc2.1" not in ngspice.loopfilter_ic(0.5)
