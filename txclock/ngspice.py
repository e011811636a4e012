"""Small ngspice runner on the IHP SG13G2 models."""

import contextlib
import fcntl
import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Optional

import numpy as np

KITS = {"ihp-sg13g2": "ihp-sg13g2"}

PROCESSES = ("tt", "ss", "ff")
RES_CORNERS = ("typ", "wcs", "bcs")
CAP_CORNERS = ("typ", "wcs", "bcs")
HBT_CORNERS = ("typ", "wcs", "bcs")


class KitError(RuntimeError):
    pass


class NgspiceError(RuntimeError):
    pass


def kit_root(kit="ihp-sg13g2"):
    """The kit's folder under $PDK_ROOT."""
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}; known kits: {', '.join(KITS)}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError(f"PDK_ROOT is not set, so kit {kit!r} cannot be found")
    root = Path(pdk_root) / KITS[kit]
    if not (root / "libs.tech" / "ngspice").is_dir():
        raise KitError(f"kit {kit!r} not found: no folder {root / 'libs.tech' / 'ngspice'}")
    return root


def _choose(kind, value, allowed):
    if value not in allowed:
        raise ValueError(f"unknown {kind} corner {value!r}; expected one of {', '.join(allowed)}")
    return value


def model_header(process="tt", temp=27.0, vdd=1.2, vcc=2.5, res="typ", cap="typ", hbt="typ"):
    """Model, temperature and supply lines for one corner, as the sign-off writes them."""
    _choose("process", process, PROCESSES)
    _choose("resistor", res, RES_CORNERS)
    _choose("capacitor", cap, CAP_CORNERS)
    _choose("HBT", hbt, HBT_CORNERS)
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    lines = [
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerMOShv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{res}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap}",
        f".lib {models / 'cornerHBT.lib'} hbt_{hbt}",
        f".lib {models / 'cornerDIO.lib'} dio_{process}",
        f".include {models / 'sg13g2_bondpad.lib'}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        f".param vcc={vcc:g}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit_text(kit="ihp-sg13g2"):
    root = kit_root(kit)
    text = (root / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    text = text.replace("$PDK_ROOT", str(root.parent)).replace("$PDK", KITS[kit])
    return text.rstrip("\n") + "\nset num_threads=1\n"


def level(name, value, ramp=None):
    """A digital input driven from a DC level through two kit inverters.

    With ramp (s), a high level rises from zero with a supply ramp of that length.
    """
    if not value:
        volts = "0"
    elif ramp is not None:
        volts = f"pwl(0 0 {ramp:g} {{vdd}})"
    else:
        volts = "{vdd}"
    return (f"vlevel_{name} level_{name} 0 {volts}\n"
            f"xlevel_{name}_a level_{name}_b level_{name} vdd 0 sg13g2_inv_1\n"
            f"xlevel_{name}_b {name} level_{name}_b vdd 0 sg13g2_inv_1\n")


def code_bits(prefix, value, width, ramp=None):
    """The bits of a code, each through two kit inverters, bit 0 first."""
    return "".join(level(f"{prefix}{bit}", (value >> bit) & 1, ramp) for bit in range(width))


# Starting a deck

# No deck with the ring, a CML latch or the bias block asks for an operating point: its
# supplies and every source ramp from zero over SUPPLY_RAMP and the run is `tran ... uic`,
# so the bias start-up runs as on silicon. A bench that makes many runs from one state
# powers up once and starts the later runs from that run's last point (with_state).
SUPPLY_RAMP = 3e-9


def ramped(value, length=SUPPLY_RAMP):
    """A source value that rises from zero with the supplies."""
    return f"pwl(0 0 {length:g} {value})"


def supplies(length=SUPPLY_RAMP):
    """vdd and vcc ramped from zero."""
    return (f"vvdd vdd 0 {ramped('{vdd}', length)}\n"
            f"vvcc vcc 0 {ramped('{vcc}', length)}\n")


def read_raw(path):
    """Vectors of the last plot in an ngspice ASCII raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Plotname:")]
    if not starts:
        raise NgspiceError(f"{path} holds no plot")
    lines = lines[starts[-1]:]
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        complex_data = "complex" in next(line for line in lines if line.startswith("Flags:"))
        head = lines.index("Variables:")
        names = [lines[head + 1 + index].split("\t")[2] for index in range(variables)]
        body = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise NgspiceError(f"{path}: not an ngspice ASCII raw file") from None
    values = []
    for line in lines[body + 1:]:
        fields = line.split()
        if not fields:
            continue
        values.append(fields[-1])
    if len(values) != variables * points:
        raise NgspiceError(f"{path}: {len(values)} values, expected {variables * points}")
    try:
        if complex_data:
            numbers = [complex(*map(float, value.split(","))) for value in values]
        else:
            numbers = [float(value) for value in values]
    except ValueError:
        raise NgspiceError(f"{path}: a value does not parse") from None
    data = np.array(numbers).reshape(points, variables)
    if not np.all(np.isfinite(data)):
        raise NgspiceError(f"{path} holds a value that is not a number")
    return {name: data[:, index] for index, name in enumerate(names)}


def _node_voltages(vectors, index):
    # node voltages only; the models' own internal nodes (name#node) are left to the run
    return {name[2:-1]: float(np.real(values[index])) for name, values in vectors.items()
            if name.startswith("v(") and "#" not in name}


def states_at(path, times):
    """Every node voltage of a transient raw file at each of times (exact output points)."""
    vectors = read_raw(path)
    if "time" not in vectors:
        raise NgspiceError(f"{path} is not a transient")
    t = np.real(vectors["time"])
    states = []
    for when in times:
        index = int(np.argmin(np.abs(t - when)))
        if abs(t[index] - when) > 1e-12:
            raise NgspiceError(f"{path} has no point at {when:g} s (nearest {t[index]:g} s)")
        states.append(_node_voltages(vectors, index))
    return states


def last_state(path):
    """Every node voltage of a transient raw file at its last point, and that point's time."""
    vectors = read_raw(path)
    if "time" not in vectors:
        raise NgspiceError(f"{path} is not a transient")
    return _node_voltages(vectors, -1), float(np.real(vectors["time"][-1]))


# Log lines that mean a broken run

# ngspice goes on after most of these and exits with status 0, so the log is the
# only place where a dropped line, a missing vector or a failed measure shows.
LOG_ERRORS = [
    re.compile(r"^\s*(Error|ERROR)\b"),
    re.compile(r"\bfailed!"),
    re.compile(r"=\s*failed\b"),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is not available or has zero length"),
    re.compile(r"is not a valid .* line, ignored"),
    re.compile(r"Timestep too small"),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"Simulation interrupted"),
]


def log_errors(log_text):
    """Lines of an ngspice log that report an error or a failed measure."""
    return [line for line in log_text.splitlines()
            if any(pattern.search(line) for pattern in LOG_ERRORS)]


def _tail(text, count=20):
    return "\n".join(text.splitlines()[-count:])


SLOT_TRIES = 20000


def run_slot():
    """A run slot shared by every process that names the same NGSPICE_SLOTS folder.

    Benches of several corners started side by side then share a fixed number of ngspice runs,
    the number in the folder's file count (3 without it). A run that finds no slot after
    SLOT_TRIES tries fails.
    """
    folder = os.environ.get("NGSPICE_SLOTS")
    if not folder:
        return contextlib.nullcontext()
    Path(folder).mkdir(parents=True, exist_ok=True)
    for _ in range(SLOT_TRIES):
        # the count can be changed while the benches run
        limit = Path(folder) / "count"
        count = int(limit.read_text()) if limit.is_file() else 3
        for index in range(count):
            handle = open(Path(folder) / f"slot{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except OSError:
                handle.close()
                continue
            return handle
        time.sleep(1)
    raise NgspiceError(f"no free run slot in {folder} after {SLOT_TRIES} tries")


def run(deck_text, folder, name, guard_seconds=None):
    """Run one deck in batch mode in folder and return the log's path."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text(spiceinit_text())
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit_root().parent))

    # The guard only stops a hung run. It never turns one into a pass.
    try:
        with run_slot():
            result = subprocess.run([executable, "-b", deck.name], cwd=folder, env=environment,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                    text=True, errors="replace", timeout=guard_seconds)
        output = result.stdout
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        log.write_text(output)
        raise NgspiceError(f"{deck} still running after {guard_seconds} s, stopped\n"
                           f"{_tail(output)}") from None
    log.write_text(output)

    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited with status {result.returncode} on {deck}\n"
                           f"{_tail(output)}")
    errors = log_errors(output)
    if errors:
        raise NgspiceError(f"{log} reports errors:\n" + "\n".join(errors[:10])
                           + f"\n--- last lines ---\n{_tail(output)}")
    return log


def read_wrdata(path):
    """An ngspice wrdata file as columns x, y1, y2 ... (one shared x column)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
    if not rows:
        raise ValueError(f"{path} holds no data")
    width = len(rows[0])
    if width < 2 or width % 2:
        raise ValueError(f"{path}: {width} columns, expected x y pairs")
    if any(len(row) != width for row in rows):
        raise ValueError(f"{path}: rows differ in length")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not a number")
    scales = data[:, 0::2]
    if not np.allclose(scales, scales[:, :1], rtol=1e-7, atol=0.0):
        raise ValueError(f"{path}: the vectors do not share one scale")
    return np.column_stack([data[:, 0], data[:, 1::2]])


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
MEASURE_EXTRA = re.compile(r"^(\w+=\s*\S+\s*)*$")

# ngspice's closing memory report prints "Stack = 0 bytes.", which is no figure.
NGSPICE_REPORT = {"Stack"}


def read_figures(log_text):
    """Every 'name = number' of a log; a .meas line's trailing targ= trig= are left out."""
    figures = {}
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) in NGSPICE_REPORT:
            continue
        name, rest = match.groups()
        value, _, extra = rest.partition(" ")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number) or not MEASURE_EXTRA.match(extra.strip()):
            raise ValueError(f"figure {name} does not parse: {line.strip()!r}")
        figures[name] = number
    return figures


# Start from the state of reduced decks

# Every part of some ss decks finds its operating point alone, but with the bias block, the
# ring and the prescaler together gmin stepping fails after Newton has run into NaN in an
# npn13G2. The held start finds the point of the deck without the prescaler, with the
# prescaler's outputs on sources so that what they drive has defined inputs. The prescaler's
# own point follows, with its clock and mode at that deck's values and its bias an ideal
# 100 uA, and then the first deck again with the outputs at the prescaler's levels. Every
# node starts from these values through an .ic, and the prescaler's bias moves to the bias
# block's current within the first nanosecond.
PRESCALER_LINE = re.compile(r"^xprescaler (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$", re.MULTILINE)
HELD_CURRENT = 100e-6
# near the swing of the prescaler's outputs (0.42 V in ss sample 2), enough for a first guess
HELD_SWING = 0.4
CONTROL_BLOCK = re.compile(r"^\.control$.*^\.endc$", re.MULTILINE | re.DOTALL)
SOURCE_LINE = re.compile(r"^v\S* (\S+) 0 ", re.MULTILINE | re.IGNORECASE)
IC_NODE = re.compile(r"v\((\S+?)\)=(\S+)")


def read_first_point(path):
    """Every variable of an ascii raw file at its first point."""
    names, values = [], []
    section = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("Variables:"):
            section = "variables"
            continue
        if line.startswith("Values:"):
            section = "values"
            continue
        fields = line.split()
        if section == "variables" and len(fields) >= 3:
            names.append(fields[1])
        elif section == "values" and fields:
            values.append(float(fields[-1]))
            if len(values) == len(names):
                break
    if not names or len(values) < len(names):
        raise NgspiceError(f"{path}: {len(values)} values for {len(names)} variables")
    return {(name[2:-1] if name.startswith("v(") else name): value
            for name, value in zip(names, values)}


def _operating_point(deck_text, extra, folder, name, guard_seconds):
    # an operating point ignores .ic, so those nodes are held with sources
    held = [pair for line in deck_text.splitlines() if line.lower().startswith(".ic")
            for pair in IC_NODE.findall(line)]
    lines = extra + "".join(f"vheld_ic{index} {node} 0 {value}\n"
                            for index, (node, value) in enumerate(held))
    text = deck_text.replace(".control", lines + ".control", 1)
    text = CONTROL_BLOCK.sub(".control\nset num_threads=1\nset filetype=ascii\n"
                             f"op\nwrite {name}.raw\n.endc", text, count=1)
    run(text, folder, name, guard_seconds)
    return read_first_point(Path(folder) / f"{name}.raw")


def _logical_lines(text):
    """The lines of a deck with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _hierarchy_names(deck_text, top):
    """Top-level names for the nets of the cell that instance top[1] makes of file top[0]."""
    path, instance = top
    instances = [line.split() for line in _logical_lines(deck_text)
                 if line.split() and line.split()[0].lower() == instance.lower()]
    if len(instances) != 1:
        raise NgspiceError(f"held start: the deck has {len(instances)} instances named {instance}")
    nets, cell = instances[0][1:-1], instances[0][-1]
    headers = [line.split() for line in _logical_lines(Path(path).read_text())
               if line.lower().startswith(f".subckt {cell.lower()} ")]
    if len(headers) != 1 or len(headers[0]) - 2 != len(nets):
        raise NgspiceError(f"held start: {path} has no .subckt {cell} with {len(nets)} ports")
    ports = dict(zip(headers[0][2:], nets))
    return lambda node: "0" if node == "0" else ports.get(node, f"{instance}.{node}")


def held_start(deck_text, folder, name, guard_seconds=None, top=None):
    """The deck with an .ic on every node, from three reduced decks of its own.

    top = (file, instance) finds the prescaler inside the cell that the deck includes from
    file and instantiates as instance, and names its nets as the flattened deck does.
    """
    names = lambda node: node  # noqa: E731
    reduced = deck_text
    if top is not None:
        include = f".include {top[0]}\n"
        if include not in deck_text:
            raise NgspiceError(f"{name}: a held start inside {top[0]} needs the deck to include it")
        names = _hierarchy_names(deck_text, top)
        reduced = deck_text.replace(include, Path(top[0]).read_text().rstrip("\n") + "\n", 1)
    match = PRESCALER_LINE.search(reduced)
    if match is None:
        raise NgspiceError(f"{name}: a held start needs the prescaler, and the deck has none")
    inp, inn, mode, bias, outp, outn, rest = match.groups()
    without = reduced.replace(match.group(0), "* prescaler left out", 1)
    sink = f"xsink_held {names(bias)} {names(bias)} 0 0 npn13G2 Nx=1\n"

    # without the prescaler, its outputs one swing apart
    guess = (sink + f"vheld_outp {names(outp)} 0 {{vcc}}\n"
             f"vheld_outn {names(outn)} 0 {{vcc-{HELD_SWING:g}}}\n")
    first = _operating_point(without, guess, folder, f"{name}_held1", guard_seconds)

    # prescaler alone, its supplies on the deck's own nets
    head = [line for line in deck_text[:deck_text.index(".control")].splitlines()
            if line.startswith((".lib", ".include", ".option", ".temp", ".param", "*"))
            or line.startswith(("vvdd ", "vvcc "))]
    *supplies, cell = rest.split()
    alone = ("\n".join(head) + "\n"
             f"xprescaler held_inp held_inn held_mode held_bias held_outp held_outn "
             + " ".join(names(net) for net in supplies) + f" {cell}\n"
             f"vheld_inp held_inp 0 {first[names(inp)]:.9g}\n"
             f"vheld_inn held_inn 0 {first[names(inn)]:.9g}\n"
             f"vheld_mode held_mode 0 {first[names(mode)]:.9g}\n"
             f"iheld vcc held_bias {HELD_CURRENT:g}\n"
             ".control\n.endc\n.end\n")
    second = _operating_point(alone, "", folder, f"{name}_held2", guard_seconds)

    # without the prescaler again, its outputs at the prescaler's own levels
    outputs = (sink + f"vheld_outp {names(outp)} 0 {second['held_outp']:.9g}\n"
               f"vheld_outn {names(outn)} 0 {second['held_outn']:.9g}\n")
    state = _operating_point(without, outputs, folder, f"{name}_held3", guard_seconds)

    inside = "" if top is None else f"{top[1]}."
    state.update((inside + node, value) for node, value in second.items()
                 if node.startswith("xprescaler."))
    return with_state(deck_text, state, name, "the held start")


def with_state(deck_text, state, name, source="the power-up"):
    """The deck with an .ic for every node of state that no source or .ic of its own sets."""
    fixed = set(SOURCE_LINE.findall(deck_text))
    fixed.update(node for line in deck_text.splitlines() if line.lower().startswith(".ic")
                 for node, _ in IC_NODE.findall(line))
    lines = [f".ic v({node})={value:.9g}" for node, value in state.items()
             if not ("#" in node or "(" in node or node in fixed
                     or node.startswith(("held_", "xsink_held.")))]
    if not lines:
        raise NgspiceError(f"{name}: {source} gave no node voltages")
    return deck_text.replace(".control", "\n".join(lines) + "\n.control", 1)


def shunted_start(deck_text, folder, name, options, guard_seconds=None):
    """The deck with an .ic on every node, from its own operating point with other options.

    Lower shunts on every node let Newton converge where the deck's own do not (at ss the
    analog top's bandgap npn13G2 returned NaN with 10 GOhm); the run itself keeps its own.
    """
    match = re.search(r"^\.option method=trap .*$", deck_text, re.MULTILINE)
    if match is None:
        raise NgspiceError(f"{name}: a shunted start needs the deck's '.option method=trap' line")
    text = deck_text.replace(match.group(0), f".option method=trap {options}", 1)
    state = _operating_point(text, "", folder, f"{name}_shunted", guard_seconds)
    return with_state(deck_text, state, name, "the shunted start")


# Runs with aids

# ngspice at times finds no operating point for a deck that converges when started another
# way: the npn13G2 self-heating network can return NaN on the first Newton iteration, and
# the prescaler's latch loop has no defined state with balanced clocks. Each aid starts the
# same circuit another way (other shunts on every node, KLU, a start kick, a held start, a
# shunted start, or a source that starts at another value and steps to its own), and a run
# that ngspice starts with any of them is the circuit's.
OPTION_LINE = ".option method=trap rshunt=1e10\n"
OPERATING_POINT_FAILURES = ("operating point could not be simulated", "initial timepoint",
                            "DC solution failed", "operating point failed")


class NoOperatingPoint(NgspiceError):
    """No aid found the deck's operating point."""


def vi_stepped_from(start):
    """An aid's edit: the vi source starts at start and steps to its own value by 0.1 ns."""
    def edit(text):
        return re.sub(r"^vvi vi 0 (\S+)$", rf"vvi vi 0 pwl(0 {start} 0.1n \1)", text,
                      flags=re.MULTILINE)
    return edit


@dataclass(frozen=True)
class Aid:
    label: str
    options: str = "rshunt=1e10"   # the .option line after method=trap
    lines: str = ""                # deck lines placed after it, such as a start kick
    held: bool = False             # every node from the held start
    edit: Optional[Callable[[str], str]] = None   # a source's start, as a change of the deck
    start_options: str = ""        # every node from the deck's operating point with these options


def run_with_aids(deck_text, folder, name, aids, guard_seconds=None, note=None, top=None):
    """Run a deck, with the next aid wherever ngspice finds no operating point; returns the aid."""
    if OPTION_LINE not in deck_text:
        raise NgspiceError(f"{name}: the deck has no line {OPTION_LINE.strip()!r} for the aids")
    folder = Path(folder)
    for attempt, aid in enumerate(aids):
        text = deck_text.replace(OPTION_LINE, f".option method=trap {aid.options}\n" + aid.lines, 1)
        if aid.edit is not None:
            text = aid.edit(text)
        # logs of an earlier aid's reduced decks must not decide this one
        for step in ("held1", "held2", "held3", "shunted"):
            (folder / f"{name}_{step}.log").unlink(missing_ok=True)
        logs = [folder / f"{name}.log"]
        try:
            if aid.held:
                logs = [folder / f"{name}_held{step}.log" for step in (1, 2, 3)]
                text = held_start(text, folder, name, guard_seconds, top)
                logs = [folder / f"{name}.log"]
            if aid.start_options:
                logs = [folder / f"{name}_shunted.log"]
                text = shunted_start(text, folder, name, aid.start_options, guard_seconds)
                logs = [folder / f"{name}.log"]
            run(text, folder, name, guard_seconds)
            return aid
        except NgspiceError as error:
            output = "".join(log.read_text(errors="replace") for log in logs if log.exists())
            if not any(failure in output for failure in OPERATING_POINT_FAILURES):
                raise
            if attempt + 1 == len(aids):
                raise NoOperatingPoint(f"no operating point for {folder / name}.sp with any of "
                                   + ", ".join(aid.label for aid in aids)) from error
            if note is not None:
                note(f"{name}: no operating point with {aid.label}, "
                     f"repeated with {aids[attempt + 1].label}")
