"""The held-deck runner: header placement, figures, bias lines, an aborting run and bounded loops."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import held_deck  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECKS = [ROOT / "benches" / "osc.sp", *sorted((ROOT / "benches" / "blocks").glob("*.sp"))]


# header and cells

def test_header_goes_after_the_title_line():
    deck = held_deck.with_header("ring deck\nvvdd vdd 0 {vdd}\n.end\n", ".param vdd=1.2\n",
                                 "/run/cells.spice")
    assert deck.splitlines()[:4] == ["ring deck", ".param vdd=1.2", ".include /run/cells.spice",
                                     "vvdd vdd 0 {vdd}"]


@pytest.mark.parametrize("text", ["", ".param vdd=1.2\n.end\n", "\nvvdd vdd 0 1.2\n"])
def test_a_deck_without_a_title_line_is_refused(text):
    with pytest.raises(held_deck.DeckError, match="title"):
        held_deck.with_header(text, "", "cells.spice")


# figures

LOG = """Circuit: osc
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tn                  =  1.558e-09 targ=  4.356e-08 trig=  4.200e-08
vcm_mean_v          =  5.800310e-01 from=  4.000000e-08 to=  4.500000e-08
overlap_pct = 80.5
overlap_pct = 73.4
fmin_ghz = 2.566
Stack = 0 bytes.
"""


def test_figures_keep_their_order_and_repeats():
    figures = held_deck.log_figures(LOG)
    assert figures == [("tn", 1.558e-09), ("vcm_mean_v", 0.580031), ("overlap_pct", 80.5),
                       ("overlap_pct", 73.4), ("fmin_ghz", 2.566)]


@pytest.mark.parametrize("line", ["fmin_ghz = nan", "fmin_ghz = 2.5GHz", "fmin_ghz = inf",
                                  "tn = 1e-9 targ=", "fmin_ghz = failed"])
def test_a_garbled_figure_fails(line):
    with pytest.raises(held_deck.DeckError, match="does not parse"):
        held_deck.log_figures(LOG + line + "\n")


# bias lines

def test_bias_lines_of_the_oscillator_deck():
    nodes = held_deck.bias_nodes((ROOT / "benches" / "osc.sp").read_text())
    assert nodes == ["ibias_c2c", "ibias_dcc", "ibias_i", "ibias_out", "ibias_p", "ibias_psc",
                     "ibias_vtoi", "vcm"]


def test_bias_lines_of_the_ring_deck():
    assert held_deck.bias_nodes((ROOT / "benches" / "blocks" / "ring.sp").read_text()) == [
        "ibias", "vcm"]


def test_every_bias_line_needs_its_mean():
    figures = [("vcm_mean_v", 0.58), ("ibias_p_mean_v", 0.61)]
    assert held_deck.bias_means(figures, ["ibias_p", "vcm"]) == {"ibias_p": 0.61, "vcm": 0.58}
    with pytest.raises(held_deck.DeckError, match="ibias_i"):
        held_deck.bias_means(figures, ["ibias_i", "vcm"])
    with pytest.raises(held_deck.DeckError, match="no bias line"):
        held_deck.bias_means(figures, [])


# aborting run

def test_an_aborting_transient_fails_the_bench_within_a_minute(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="tt")
    start = time.monotonic()
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "held_deck.py"),
                           str(CASES / "aborting_deck.sp")], env=environment, cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    elapsed = time.monotonic() - start
    assert done.returncode != 0
    assert "Timestep too small" in done.stderr
    assert elapsed < 60
    assert not re.search(r"(?m)^\w+ = ", done.stdout)


# bounded loops

BLOCK_START = re.compile(r"^(while|if|foreach|repeat|dowhile)\b")


def control_lines(text):
    if ".control" not in text:
        return []
    body = text[text.index(".control"):text.index(".endc")] if ".endc" in text else ""
    return [line.strip() for line in body.splitlines()
            if line.strip() and not line.strip().startswith("*")]


def loop_body(lines, start):
    """The lines of the block opened at lines[start], and whether each sits at its top level."""
    depth, body = 0, []
    for line in lines[start + 1:]:
        if line == "end":
            if depth == 0:
                return body
            depth -= 1
        body.append((line, depth == 0))
        if BLOCK_START.match(line):
            depth += 1
    raise ValueError(f"no end for {lines[start]!r}")


def unbounded_loops(text):
    """Loops of a deck's control block that no count bounds.

    A loop is bounded when its condition is COUNTER < BOUND, the body adds a positive number to
    COUNTER at its top level and sets COUNTER nowhere else, and the body never sets BOUND. A step
    inside a branch is allowed only right before that branch's continue.
    """
    lines = control_lines(text)
    found = []
    for index, line in enumerate(lines):
        if line.startswith("dowhile") or line == "repeat":
            found.append(line)
            continue
        if not line.startswith("while"):
            continue
        condition = re.fullmatch(r"while\s+(\w+)\s*<\s*(\w+|length\(\w+\))", line)
        if condition is None:
            found.append(line)
            continue
        counter, bound = condition.groups()
        body = loop_body(lines, index)
        step = re.compile(rf"let\s+{counter}\s*=\s*{counter}\s*\+\s*[1-9]\d*$")
        sets = re.compile(rf"(let|meas\s+\w+)\s+{counter}\b")
        bound_sets = re.compile(rf"(let|meas\s+\w+)\s+{re.escape(bound)}(?!\w)")
        steps = [entry for entry, top in body if step.match(entry) and top]
        others = [entry for entry, _ in body if sets.match(entry) and not step.match(entry)]
        nested_steps = [entry for number, (entry, top) in enumerate(body)
                        if step.match(entry) and not top
                        and body[number + 1:number + 2] != [("continue", False)]]
        if len(steps) != 1 or others or nested_steps or any(bound_sets.match(entry)
                                                            for entry, _ in body):
            found.append(line)
    return found


BOUNDED = """.control
let k = 0
while k < 26
  if k = 3
    let x = 1
  end
  let k = k + 1
end
.endc
"""

# the start loop the oscillator deck had, which ran to a time-out when its measure failed
OLD_START_LOOP = """.control
let tw8 = 0
let r = 1
while tw8 < tstart
  let r8 = r + 8
  meas tran tw8 when v(o1p)=v(o1n) rise=$&r8
  let r = r + 4
end
.endc
"""

STEP_IN_BRANCH = """.control
let k = 0
while k < 10
  if x > 1
    let k = k + 1
  end
end
.endc
"""

STEP_BEFORE_CONTINUE = """.control
let k = 0
while k < 10
  if x > 1
    let k = k + 1
    continue
  end
  let k = k + 1
end
.endc
"""

MOVING_BOUND = """.control
let k = 0
let n = 4
while k < n
  let n = n + 1
  let k = k + 1
end
.endc
"""


@pytest.mark.parametrize("text", [BOUNDED, STEP_BEFORE_CONTINUE])
def test_the_checker_passes_a_counted_loop(text):
    assert unbounded_loops(text) == []


@pytest.mark.parametrize("text", [OLD_START_LOOP, STEP_IN_BRANCH, MOVING_BOUND,
                                  ".control\nrepeat\nlet x = 1\nend\n.endc\n"])
def test_the_checker_flags_a_loop_without_a_count(text):
    assert len(unbounded_loops(text)) == 1


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_every_loop_of_a_bench_deck_is_bounded_by_a_count(deck):
    assert unbounded_loops(deck.read_text()) == []


@pytest.mark.parametrize("deck", [ROOT / "benches" / "osc.sp", ROOT / "benches" / "blocks" / "ring.sp"],
                         ids=lambda path: path.name)
def test_held_decks_start_plainly(deck):
    text = deck.read_text()
    netlist = text[:text.index(".control")]
    assert not re.search(r"(?im)^\s*tran\b.*\buic\b", text)
    assert not re.search(r"(?im)^i\w*kick", netlist)
    assert not re.search(r"(?i)\bpwl\s*\(", netlist)
    assert "time[length(time)-1]" in text
