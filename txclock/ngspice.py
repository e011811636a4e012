"""Small ngspice runner on the IHP SG13G2 models."""

import contextlib
import fcntl
import math
import os
import re
import shutil
import subprocess
import threading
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


def loopfilter_ic(vi, vp=None, prefix=""):
    """.ic of the loop filter's vi (and vp) with the inner nodes of its cap_cmim units.

    A restart keeps every node that the deck's own .ic does not name at its held value, so
    with vi alone preset the capacitors' inner nodes would keep the power-up's charge and pull
    vi back (the loop bench's probe at tt lost 498 mV so). prefix names the filter's parent
    instance, as "xtop." on the analog top.
    """
    nodes = {"vi": vi, **{f"xfilter.xc1{unit}.1": vi for unit in "abcd"}}
    if vp is not None:
        nodes.update({"vp": vp, "xfilter.xc2.1": vp})
    return ".ic " + " ".join(f"v({prefix}{node})={value:.6f}" for node, value in nodes.items()) + "\n"


def code_bits(prefix, value, width, ramp=None):
    """The bits of a code, each through two kit inverters, bit 0 first."""
    return "".join(level(f"{prefix}{bit}", (value >> bit) & 1, ramp) for bit in range(width))


# Starting a deck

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

# A bench on the critical path of a whole sign-off run sets this to its level, and then takes
# a free slot before any bench of a lower level: the loop bench 2, the model bench 1, whose
# fit and jitter estimate run one after the other, and every other bench 0.
SLOT_PRIORITY = 0


def _live(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _priority_waiting(folder, level=0):
    """Whether a live process of a priority above level is waiting for a slot in folder.

    A waiter leaves a marker wait_LEVEL_PID_THREAD.
    """
    for marker in Path(folder).glob("wait_*"):
        try:
            _, waiting, pid, _ = marker.name.split("_")
            waiting, pid = int(waiting), int(pid)
        except ValueError:
            continue
        if not _live(pid):
            with contextlib.suppress(FileNotFoundError):
                marker.unlink()
        elif waiting > level:
            return True
    return False


def run_slot():
    """A run slot shared by every process that names the same NGSPICE_SLOTS folder.

    Benches of several corners started side by side then share a fixed number of ngspice runs,
    the number in the folder's file count (3 without it). While a process of a higher
    SLOT_PRIORITY waits, the others take no slot. A run that finds no slot after SLOT_TRIES
    tries fails.
    """
    folder = os.environ.get("NGSPICE_SLOTS")
    if not folder:
        return contextlib.nullcontext()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    level = int(SLOT_PRIORITY)
    marker = None
    if level > 0:
        marker = folder / f"wait_{level}_{os.getpid()}_{threading.get_ident()}"
        marker.touch()
    try:
        for _ in range(SLOT_TRIES):
            if not _priority_waiting(folder, level):
                # the count can be changed while the benches run
                limit = folder / "count"
                count = int(limit.read_text()) if limit.is_file() else 3
                for index in range(count):
                    handle = open(folder / f"slot{index}", "w")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except OSError:
                        handle.close()
                        continue
                    return handle
            time.sleep(0.2 if marker is not None else 1)
    finally:
        if marker is not None:
            with contextlib.suppress(FileNotFoundError):
                marker.unlink()
    raise NgspiceError(f"no free run slot in {folder} after {SLOT_TRIES} tries")


# ngspice goes on with the control block after a transient has stopped, and a loop over a
# failed measure can then run for ever, so these lines stop the run at once.
ABORTS = [
    re.compile(r"Timestep too small"),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"Simulation interrupted"),
    re.compile(r"operating point could not be simulated", re.IGNORECASE),
]


def _stop(process):
    with contextlib.suppress(ProcessLookupError):
        process.kill()
    process.wait()


def run(deck_text, folder, name, guard_seconds=None):
    """Run one deck in batch mode in folder and return the log's path.

    A line of ABORTS stops ngspice at once and fails the run with that line as its reason.
    """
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
    lines, reasons = [], []
    asked = time.time()
    usage = None
    with run_slot():
        began = time.time()
        process = subprocess.Popen([executable, "-b", deck.name], cwd=folder, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace")

        def guard():
            reasons.append(f"still running after {guard_seconds} s, stopped")
            _stop(process)

        timer = threading.Timer(guard_seconds, guard) if guard_seconds is not None else None
        if timer is not None:
            timer.start()
        try:
            for line in process.stdout:
                lines.append(line)
                if any(pattern.search(line) for pattern in ABORTS):
                    reasons.append(line.strip())
                    _stop(process)
                    break
        finally:
            if timer is not None:
                timer.cancel()
            process.stdout.close()
            if process.returncode is None:
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
            returncode = process.returncode
        ended = time.time()
    reason = reasons[0] if reasons else None
    output = "".join(lines)
    log.write_text(output)
    # where a sign-off run's time goes: slot wait, wall time and ngspice's own CPU time
    cpu = "nan" if usage is None else f"{usage.ru_utime + usage.ru_stime:.1f}"
    (folder / f"{name}.time").write_text(
        f"wait_s = {began - asked:.1f}\nwall_s = {ended - began:.1f}\ncpu_s = {cpu}\n"
        f"began = {began:.1f}\n")

    if reason is not None:
        raise NgspiceError(f"{deck} stopped: {reason}\n{_tail(output)}")
    if returncode != 0:
        raise NgspiceError(f"ngspice exited with status {returncode} on {deck}\n"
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


# Held power-up and restart

# A deck with the ring, a CML latch or the bandgap never asks for an operating point from a
# cold guess. Its power-up ramps every source from zero over SUPPLY_RAMP under uic, with
# every tail on and whatever would run by itself held still by a floating source, and writes
# every node with wrnodev. The restart is the deck itself with that file included and no
# uic: ngspice holds every node at its value while it solves the kit's internal nodes, then
# lets go, and the release of the hold starts the ring.
POWERUP_STOP = 1e-6
# At 1 ns and at 0.5 ns the top's power-up stopped near 48 ns (NaN in the output buffer's
# xqb), where its tail current comes up within one step as ibias_out rises. 0.25 ns ran the
# top through, but the dcc bench's ring deck of ff sample 3 stopped the same way at 43.8 ns
# in CI, and the model fit's divider deck at ss at 2.55 ns, inside the ramp; at 0.1 ns both
# ran through (1.1 and 2.0 minutes of CPU).
POWERUP_STEP = 0.1e-9
# After the ramp's first 100 ns every tail is up and only the bias's slow settling is left
# (495, 472 and 734 ns at tt, ss and ff), so the power-up restarts there from its own state,
# with the hold kept and the sources at their full values, at a 1 ns step: the whole 1 us at
# 0.1 ns took most of a power-up's time.
POWERUP_FINE_STOP = 100e-9
POWERUP_COARSE_STEP = 1e-9
HOLD_VOLTAGE = 0.3
BIAS_TOLERANCE = 1e-3

SOURCE = re.compile(r"^([vi]\S*)\s+(\S+)\s+(\S+)\s*(.*)$", re.IGNORECASE)
BEHAVIOURAL = re.compile(r"^(b\S*\s+\S+\s+\S+\s+[vi]\s*=\s*)(.*)$", re.IGNORECASE)
FUNCTION = re.compile(r"^\.func\b", re.IGNORECASE)
TIME = re.compile(r"\btime\b", re.IGNORECASE)
STATE_LINE = re.compile(r"^\.ic\s+v\((\S+?)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def _first_value(spec):
    """A source's value at t = 0, from its DC, PULSE, PWL or SIN form."""
    words = re.sub(r"\bac\s+\S+(\s+\S+)?", "", spec, flags=re.IGNORECASE).strip()
    words = re.sub(r"^dc\s+", "", words, flags=re.IGNORECASE)
    match = re.match(r"^(pulse|pwl|sin)\s*\((.*)\)\s*$", words, re.IGNORECASE | re.DOTALL)
    if match is None:
        if not words:
            return "0"
        if len(words.split()) != 1 and not (words.startswith("{") and words.endswith("}")):
            raise NgspiceError(f"held power-up: no DC value in a source's {spec!r}")
        return words
    kind, arguments = match.group(1).lower(), match.group(2).split()
    if kind == "pwl":
        if len(arguments) < 2 or arguments[0] not in ("0", "0.0", "0s"):
            raise NgspiceError(f"held power-up: a PWL that does not start at t = 0: {spec!r}")
        return arguments[1]
    return arguments[0]


def _logical(text):
    """A deck's lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def powerup_deck(deck_text, holds, stop=POWERUP_STOP, state="held.ic", ramp=True,
                 step=POWERUP_STEP):
    """The power-up of a restart deck: its sources ramped to their t = 0 values, holds added.

    holds is a list of (node, node): a floating HOLD_VOLTAGE across each pair. The deck's own
    .ic lines are left to the restart, which sets them after the power-up. Without ramp the
    sources stand at their t = 0 values and the run has no uic: the power-up's second part,
    restarted from the state of its first.
    """
    if ".control" not in deck_text:
        raise NgspiceError("held power-up: the deck has no .control block")
    netlist = deck_text[:deck_text.index(".control")]
    lines = []
    rise = f"*min(time/{SUPPLY_RAMP:g},1)" if ramp else ""
    for number, line in enumerate(_logical(netlist)):
        source = SOURCE.match(line) if number else None
        behavioural = BEHAVIOURAL.match(line) if number else None
        if line.lower().startswith(".ic"):
            continue
        if source and not line.startswith("."):
            name, plus, minus, spec = source.groups()
            value = _first_value(spec)
            line = f"{name} {plus} {minus} {ramped(value) if ramp else value}"
        elif behavioural:
            line = behavioural.group(1) + f"({TIME.sub('0', behavioural.group(2))}){rise}"
        elif FUNCTION.match(line):
            line = TIME.sub("0", line)
        lines.append(line)
    for index, (plus, minus) in enumerate(holds):
        lines.append(f"vheld{index} {plus} {minus} {HOLD_VOLTAGE:g}")
    # Gear, not trap: at a 1 ns step trap rings from point to point, and at tt that drove the
    # corrector's npn13G2 into NaN near 210 ns.
    lines.append(".option method=gear")
    return ("\n".join(lines) + "\n.control\nset num_threads=1\n"
            f"tran {step:g} {stop:g} 0 {step:g}{' uic' if ramp else ''}\n"
            f"wrnodev {state}\n.endc\n.end\n")


def read_state(path):
    """Node voltages of a wrnodev file, by node name."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"no held state {path}")
    state = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = STATE_LINE.match(line)
        if match is None:
            raise NgspiceError(f"{path}: not a node line: {line.strip()[:60]!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise NgspiceError(f"{path}: node {match.group(1)} is {match.group(2)}")
        state[match.group(1)] = value
    if not state:
        raise NgspiceError(f"{path} holds no node voltages")
    return state


def power_up(deck_text, folder, holds, stop=POWERUP_STOP, guard_seconds=600, presets=None):
    """Run the held power-up of a restart deck in folder; returns its node voltages.

    The ramp and the first POWERUP_FINE_STOP run at POWERUP_STEP; the rest restarts from that
    state, held as before, at POWERUP_COARSE_STEP. presets {node: volts} holds each node by a
    source of the power-up alone, for nodes that the restart sets by an .ic or that charge
    through a resistor too large for the power-up.
    """
    folder = Path(folder)
    if presets:
        if ".control" not in deck_text:
            raise NgspiceError("held power-up: the deck has no .control block")
        deck_text = deck_text.replace(".control", "".join(
            f"vpreset_{node} {node} 0 {value:.9g}\n" for node, value in presets.items())
            + ".control", 1)
    if stop <= POWERUP_FINE_STOP:
        run(powerup_deck(deck_text, holds, stop), folder, "powerup", guard_seconds)
        return read_state(folder / "held.ic")
    run(powerup_deck(deck_text, holds, POWERUP_FINE_STOP, "ramped.ic"), folder, "powerup",
        guard_seconds)
    ramped_state = read_state(folder / "ramped.ic")
    rest = powerup_deck(deck_text, holds, stop - POWERUP_FINE_STOP, ramp=False,
                        step=POWERUP_COARSE_STEP)
    run(restart_deck(rest, ramped_state), folder, "powerup_rest", guard_seconds)
    return read_state(folder / "held.ic")


def restart_deck(deck_text, state):
    """The deck started from a held state, without uic: every node that no source or .ic of
    the deck sets gets an .ic, and only the kit's internal nodes are solved."""
    if ".control" not in deck_text:
        raise NgspiceError("restart: the deck has no .control block")
    netlist = deck_text[:deck_text.index(".control")]
    if re.search(r"^\s*tran\b.*\buic\b", deck_text[deck_text.index(".control"):],
                 re.MULTILINE | re.IGNORECASE):
        raise NgspiceError("restart: a restart runs without uic")
    own = {node.lower() for line in _logical(netlist) if line.lower().startswith(".ic")
           for node in re.findall(r"v\((\S+?)\)", line)}
    lines = [f".ic v({node})={value:.9g}" for node, value in state.items()
             if node.lower() not in own]
    return deck_text.replace(".control", "\n".join(lines) + "\n.control", 1)


def nodeset_deck(deck_text, state):
    """The deck with a .nodeset at every held node, for an .op, .ac, .dc or .noise."""
    if ".control" not in deck_text:
        raise NgspiceError("nodeset: the deck has no .control block")
    lines = [f".nodeset v({node})={value:.9g}" for node, value in state.items()]
    return deck_text.replace(".control", "\n".join(lines) + "\n.control", 1)


def window_means(t, columns, start, stop):
    """Time-weighted mean of each column {node: volts} over start to stop of the time vector t."""
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise NgspiceError(f"bias check: no points from {start:g} to {stop:g} s")
    span = t[inside][-1] - t[inside][0]
    if not span > 0:
        raise NgspiceError(f"bias check: the window from {start:g} to {stop:g} s has no length")
    return {node: float(np.trapezoid(np.asarray(v, dtype=float)[inside], t[inside]) / span)
            for node, v in columns.items()}


def window_bias_moved(state, t, columns, start, stop, tolerance=BIAS_TOLERANCE):
    """Largest move of the bias nodes' window means from the held state (see bias_moved)."""
    return bias_moved(state, window_means(t, columns, start, stop), tolerance)


def bias_moved(state, values, tolerance=BIAS_TOLERANCE):
    """Largest move of the bias nodes of values {node: volts} from the held state.

    Each value is the node's mean over the restart's measuring window, because a bias line
    that feeds a switching block ripples with it by a few mV. Raises NgspiceError when a node is missing from the state or moved by tolerance or more.
    """
    if not values:
        raise NgspiceError("bias check: no bias nodes given")
    moves = {}
    for node, value in values.items():
        if node not in state:
            raise NgspiceError(f"bias check: node {node} is not in the held state")
        moves[node] = abs(float(value) - state[node])
    worst = max(moves, key=moves.get)
    if not moves[worst] < tolerance:
        raise NgspiceError(f"bias check: {worst} moved {moves[worst] * 1e3:.3f} mV from the held "
                           f"state, {tolerance * 1e3:g} mV allowed")
    return moves[worst]
