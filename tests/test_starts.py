import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RAMPED_DECKS = ["benches/blocks/dcc.sp"]


def control(text):
    return text[text.index(".control"):text.index(".endc")]


def is_zero(word):
    try:
        return float(word) == 0
    except ValueError:
        return False


def source_starts_at_zero(line):
    """True when an independent source line's transient value starts from zero."""
    fields = line.split(None, 3)
    value = fields[3] if len(fields) > 3 else ""
    value = re.sub(r"^dc\s+(\{[^}]*\}|\S+)\s*", "", value)
    value = re.sub(r"^ac\s+\S+(\s+[-\d.]+(?=\s))?\s*", "", value).strip()
    if value.startswith(("pwl(", "pulse(")):
        words = value[value.index("(") + 1:].replace(")", " ").split()
        return is_zero(words[1]) and is_zero(words[0]) if value.startswith("pwl(") else is_zero(words[0])
    return is_zero(value)


@pytest.mark.parametrize("path", RAMPED_DECKS)
def test_deck_starts_from_a_ramp_without_an_operating_point(path):
    text = (ROOT / path).read_text()
    commands = control(text).splitlines()
    trans = [line for line in commands if line.strip().startswith("tran ")]
    assert trans and all(line.split()[-1] == "uic" for line in trans)
    assert not [line for line in commands if line.strip() in ("op",) or line.strip().startswith("dc ")]
    assert "ikick" not in text and ".nodeset" not in text


@pytest.mark.parametrize("path", RAMPED_DECKS)
def test_deck_sources_rise_from_zero(path):
    text = (ROOT / path).read_text()
    netlist = text[:text.index(".control")]
    sources = [line for line in netlist.splitlines() if re.match(r"^[vi]\w* ", line)]
    assert sources
    assert [line for line in sources if not source_starts_at_zero(line)] == []
    # behavioural sources scale with the ramp or start from a smooth step at zero
    for line in netlist.splitlines():
        if re.match(r"^b\w* ", line) and "{vdd}" in line or re.match(r"^b\w* .*\{vcc\}", line):
            assert "v(ramp)" in line or "up(e" in line
