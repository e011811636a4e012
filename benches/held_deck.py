"""Runs a plain restart deck from a held power-up and prints its figures for the sign-off."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txclock import ngspice  # noqa: E402

# A deck reports the mean of each bias line over its first measuring window as NODE_mean_v.
BIAS_NODE = re.compile(r"^(vcm|ibias(?:_\w+)?)$", re.IGNORECASE)
MEAN_SUFFIX = "_mean_v"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
MEASURE_EXTRA = re.compile(r"^(\s*\w+=\s*\S+)*\s*$")

GUARD_SECONDS = 3600


class DeckError(RuntimeError):
    pass


def with_header(deck_text, header_text, netlist_path):
    """The deck with the corner's header and the cells' netlist placed after its title line."""
    title, newline, body = deck_text.partition("\n")
    if not newline or not title.strip() or title.lstrip().startswith("."):
        raise DeckError("the deck has no title line")
    return f"{title}\n{header_text.rstrip()}\n.include {netlist_path}\n{body}"


def bias_nodes(deck_text):
    """Every vcm and ibias line that an instance or source of the deck connects."""
    netlist = deck_text[:deck_text.find(".control")] if ".control" in deck_text else deck_text
    nodes = set()
    for line in netlist.splitlines()[1:]:
        if not line.strip() or line.lstrip()[0] in "*.+":
            continue
        for word in line.split()[1:]:
            if BIAS_NODE.match(word):
                nodes.add(word.lower())
    return sorted(nodes)


def log_figures(log_text):
    """Every 'name = number' of an ngspice log in order, repeated names kept."""
    figures = []
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) in ngspice.NGSPICE_REPORT:
            continue
        name, value, extra = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise DeckError(f"figure {name} does not parse: {line.strip()!r}") from None
        if number != number or abs(number) == float("inf") or not MEASURE_EXTRA.match(extra):
            raise DeckError(f"figure {name} does not parse: {line.strip()!r}")
        figures.append((name, number))
    return figures


def bias_means(figures, nodes):
    """{node: mean} from the deck's NODE_mean_v figures; every node must have one."""
    if not nodes:
        raise DeckError("the deck connects no bias line to check")
    found = {name.lower(): value for name, value in figures}
    missing = [node for node in nodes if node + MEAN_SUFFIX not in found]
    if missing:
        raise DeckError("the deck prints no mean for " + ", ".join(missing))
    return {node: found[node + MEAN_SUFFIX] for node in nodes}


def run_held(deck_text, folder, holds, guard_seconds=GUARD_SECONDS):
    """Held power-up, restart and bias check of a deck; returns its figures and the bias move."""
    state = ngspice.power_up(deck_text, folder, holds)
    log = ngspice.run(ngspice.restart_deck(deck_text, state), folder, "restart", guard_seconds)
    figures = log_figures(Path(log).read_text())
    move = ngspice.bias_moved(state, bias_means(figures, bias_nodes(deck_text)))
    return figures, move


def hold_pair(text):
    plus, comma, minus = text.partition(",")
    if not comma or not plus or not minus:
        raise argparse.ArgumentTypeError(f"a hold is two nodes as PLUS,MINUS, not {text!r}")
    return plus, minus


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--hold", type=hold_pair, action="append", default=[],
                        help="two nodes held 0.3 V apart during the power-up")
    arguments = parser.parse_args(argv)

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not header or not netlist or not folder:
        print("error: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "")

    try:
        deck = with_header(arguments.deck.read_text(), Path(header).read_text(), netlist)
        figures, move = run_held(deck, Path(folder), arguments.hold)
    except (DeckError, ngspice.NgspiceError, OSError) as error:
        print(f"error: {arguments.deck} at {corner}: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.deck.stem} {corner}: restarted from the held power-up in {folder}", flush=True)
    print(f"bias_move_mv = {move * 1e3:.6g}")
    for name, value in figures:
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
