#!/usr/bin/env python3
"""Power-up of the analog top from zero supplies to the end of the logic's bias wait."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txclock import ngspice  # noqa: E402
from txclock.ngspice import SUPPLY_RAMP, code_bits, level, ramped  # noqa: E402

FREF = 125e6
PERIOD = 1 / FREF
BIAS_CYCLES = 128

# logic outputs at reset (register and sequencer reset values)
DIVIDE = 32
P_CODE, S_CODE = DIVIDE // 4 - 6, DIVIDE % 4
BAND = 4
PUMP_CODE = 4
DUTY_CODE = 32

# The reference runs from just after the ramp, and the IP stays disabled with every logic output
# at reset for 21 of its edges, so that a block clocked while its bias is off shows its overstress.
REF_DELAY = 4e-9
ENABLE_EDGE = 21
ENABLE_DELAY = 0.15e-9           # clock to output of the logic's flop
ENABLE_EDGE_TIME = 50e-12

SETTLE_BAND = 2e-3
SMOOTHING = 1e-9
DRIFT_WINDOW = 100e-9
ESTIMATE_WINDOW = 200e-9
HELD_TO_VCM = ("vi", "vp")      # hold ties them to vcm, so vcm's final value is theirs
FINAL_WINDOW = PERIOD            # final value: mean over the last reference cycle
# The first prescaler and fb4 edges are those from which the output keeps toggling, so a
# single step of an output as its bias comes on is not taken for a divided edge.
PRESCALER_GAP = 2e-9
FB4_GAP = 40e-9
LV_LIMIT = 1.32
WORST_SHOWN = 8

CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "powerup" / CORNER))
TOP = ROOT / "spice" / "txclock.spice"

# run length and step, overridable for the short runs that choose the step
STOP = float(os.environ.get("POWERUP_STOP", "0")) or None
MAX_STEP = float(os.environ.get("POWERUP_MAX_STEP", "4e-12"))
# an earlier run's folder, whose raw file is reduced again with its own cell netlist
AGAIN = os.environ.get("POWERUP_AGAIN")


def note(text):
    print(f"powerup {CORNER}: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def enable_time():
    return REF_DELAY + 62.5e-12 + ENABLE_EDGE * PERIOD + ENABLE_DELAY


def bias_wait_end():
    return enable_time() + BIAS_CYCLES * PERIOD


# Netlist reading

def logical_lines(text):
    """Lines of a SPICE text with comments dropped and '+' continuations joined, lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + stripped[1:].strip()
            continue
        lines.append(stripped.lower())
    return lines


def instance_parts(tokens):
    """Name, nodes and cell of an X line (parameters dropped)."""
    words = []
    for token in tokens[1:]:
        if "=" in token:
            break
        words.append(token)
    if len(words) < 2:
        raise ValueError(f"instance {tokens[0]} has no cell")
    return tokens[0], words[:-1], words[-1]


def subcircuits(text):
    """Every .subckt of a text as name -> (ports, instance lines); a later copy replaces an earlier."""
    cells = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token]
            current = (tokens[1], ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and tokens[0].startswith("x"):
            current[2].append(tokens)
    if current is not None:
        raise ValueError(f".subckt {current[0]} has no .ends")
    return cells


def top_instances(text):
    """X lines of a deck outside every .subckt."""
    inside = False
    lines = []
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            inside = True
        elif tokens[0] == ".ends":
            inside = False
        elif not inside and tokens[0].startswith("x"):
            lines.append(tokens)
    return lines


LV_CELLS = ("sg13_lv_nmos", "sg13_lv_pmos")


def lv_devices(cells, instances):
    """Every sg13_lv instance under instances, as (path, cell, (d, g, s, b)) in flat node names."""
    devices = []

    def expand(tokens, prefix, nets):
        name, nodes, cell = instance_parts(tokens)
        path = prefix + name
        mapped = [nets(node) for node in nodes]
        if cell in LV_CELLS:
            if len(mapped) != 4:
                raise ValueError(f"{path}: {cell} with {len(mapped)} terminals")
            devices.append((path, cell, tuple(mapped)))
            return
        if cell not in cells:
            return
        ports, body = cells[cell]
        if len(ports) != len(mapped):
            raise ValueError(f"{path}: {len(mapped)} nodes for the {len(ports)} ports of {cell}")
        binding = dict(zip(ports, mapped))

        def inner(node, binding=binding, path=path):
            if node == "0":
                return "0"
            return binding.get(node, f"{path}.{node}")

        for child in body:
            expand(child, path + ".", inner)

    for tokens in instances:
        expand(tokens, "", lambda node: node)
    return devices


# Deck

def drive(name, value, ramp=SUPPLY_RAMP):
    """A logic level through two kit inverters on the bench's own supply."""
    return level(name, value, ramp).replace(" vdd 0 sg13g2_inv_1", " drv 0 sg13g2_inv_1")


def drive_bits(prefix, value, width):
    return code_bits(prefix, value, width, SUPPLY_RAMP).replace(" vdd 0 sg13g2_inv_1",
                                                                " drv 0 sg13g2_inv_1")


def enable_drive():
    rise = enable_time()
    return (f"vlevel_enable level_enable 0 pwl(0 0 {rise:.6e} 0 {rise + ENABLE_EDGE_TIME:.6e} {{vdd}})\n"
            "xlevel_enable_a level_enable_b level_enable drv 0 sg13g2_inv_1\n"
            "xlevel_enable_b enable level_enable_b drv 0 sg13g2_inv_1\n")


def kit_cells(names):
    library = ngspice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    text = library.read_text()
    blocks = []
    for name in names:
        start = text.find(f".subckt {name} ")
        stop = text.find(".ends", start)
        if start < 0 or stop < 0:
            raise FileNotFoundError(f"{library} has no cell {name}")
        blocks.append(text[start:stop] + ".ends\n")
    return "".join(blocks)


# nodes read by the figures, beside every sg13_lv terminal
BIAS_NODES = {
    "bias_gate": "xtop.xbias.g",
    "pump_p_gate": "xtop.xbias.gp",
    "pump_i_gate": "xtop.xbias.gi",
    "vdd_bias_line": "xtop.xbias.nb",
    "vref": "xtop.xbias.vref",
    "vcm_ref": "xtop.xbias.vcm_ref",
    "vcm": "xtop.vcm",
    "vwin_lo": "xtop.vwin_lo",
    "vwin_hi": "xtop.vwin_hi",
    "ibias_p": "xtop.ibias_p",
    "ibias_i": "xtop.ibias_i",
    "ibias_vtoi": "xtop.ibias_vtoi",
    "ibias_psc": "xtop.ibias_psc",
    "ibias_c2c": "xtop.ibias_c2c",
    "ibias_dcc": "xtop.ibias_dcc",
    "ibias_out": "xtop.ibias_out",
    "vi": "xtop.vi",
    "vp": "xtop.vp",
    "ictl": "xtop.ictl",
}
WAVE_NODES = ["xtop.o2p", "xtop.o2n", "xtop.prescaler_p", "xtop.prescaler_n", "xtop.clk",
              "xtop.fb", "fb4", "enable", "ref"]


def deck_body(stop, max_step, saved):
    saves = "".join(f".save {' '.join(f'v({node})' for node in saved[start:start + 40])}\n"
                    for start in range(0, len(saved), 40))
    return (ngspice.supplies() + f"vvdrv drv 0 {ramped('{vdd}')}\n"
            + f"vref_src ref_src 0 pulse(0 {{vdd}} {REF_DELAY:.6e} 125p 125p "
              f"{PERIOD / 2 - 125e-12:.6e} {PERIOD:.6e})\n"
              "rref_src ref_src ref_in 50\n"
            + enable_drive() + drive("hold", 1) + drive("pfd_hold", 1)
            + drive_bits("band", BAND, 3) + drive_bits("p", P_CODE, 2) + drive_bits("s", S_CODE, 2)
            + drive_bits("pump_code", PUMP_CODE, 3) + drive_bits("code", DUTY_CODE, 6)
            + "xtop ref_in enable hold pfd_hold band0 band1 band2 p0 p1 s0 s1\n"
              "+ pump_code0 pump_code1 pump_code2 code0 code1 code2 code3 code4 code5\n"
              "+ outp outn ref fb4 cmp vi_low vi_high vdd vcc 0 txclock\n"
            # serializer and its route on each output side
              "cserializer_p outp 0 50f\ncserializer_n outn 0 50f\ncw_outp outp 0 30f\ncw_outn outn 0 30f\n"
            # the logic's capture flops on its inputs
              "xcapture_fb4 q_fb4 qb_fb4 ref fb4 drv drv 0 sg13g2_dfrbp_1\n"
              "xcapture_cmp q_cmp qb_cmp ref cmp drv drv 0 sg13g2_dfrbp_1\n"
              "xcapture_low q_low qb_low ref vi_low drv drv 0 sg13g2_dfrbp_1\n"
              "xcapture_high q_high qb_high ref vi_high drv drv 0 sg13g2_dfrbp_1\n"
              "cw_ref ref 0 40f\ncw_fb4 fb4 0 20f\ncw_cmp cmp 0 10f\ncw_vi_low vi_low 0 10f\n"
              "cw_vi_high vi_high 0 10f\n"
            + ".save i(vvdd) i(vvcc)\n" + saves
            + f".tran 2p {stop:.6e} 0 {max_step:.4e} uic\n.end\n")


def deck(stop, max_step):
    """The deck text, and the sg13_lv devices of the whole deck."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    cells_text = kit_cells(["sg13g2_or2_1", "sg13g2_and2_1", "sg13g2_dfrbp_1"])
    head = (f"* power-up of the analog top from zero supplies, {CORNER}\n" + header + "\n"
            f".include {netlist}\n.include {TOP}\n" + cells_text + ".option method=trap\n")
    cells = subcircuits(netlist.read_text() + "\n" + TOP.read_text() + "\n" + cells_text)
    probe = deck_body(stop, max_step, [])
    devices = lv_devices(cells, top_instances(probe))
    nodes = sorted({node for _, _, terminals in devices for node in terminals if node != "0"}
                   | set(BIAS_NODES.values()) | set(WAVE_NODES))
    return head + deck_body(stop, max_step, nodes), devices, nodes


# Run and raw file

def run_to_raw(text, folder, name):
    """Run a deck in batch mode with its raw file written as the run goes.

    The batch raw file keeps the vectors out of ngspice's memory, which a microsecond of
    every sg13_lv terminal would otherwise fill.
    """
    executable = shutil.which("ngspice")
    if executable is None:
        raise ngspice.NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(ngspice.spiceinit_text())
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(ngspice.kit_root().parent))
    with ngspice.run_slot():
        result = subprocess.run([executable, "-b", "-r", raw.name, f"{name}.sp"], cwd=folder,
                                env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace")
    (folder / f"{name}.log").write_text(result.stdout)
    errors = ngspice.log_errors(result.stdout)
    if result.returncode != 0:
        raise ngspice.NgspiceError(f"ngspice exited with status {result.returncode} on {name}.sp\n"
                                   + "\n".join(errors[:10]))
    if errors:
        raise ngspice.NgspiceError(f"{folder / name}.log reports errors:\n" + "\n".join(errors[:10]))
    return raw


def raw_header(path):
    """Names and point count of a binary raw file, and the offset of its data."""
    with open(path, "rb") as handle:
        data = handle.read(1 << 22)
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ngspice.NgspiceError(f"{path} is not a binary raw file")
    text = data[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in text if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in text if line.startswith("Flags:"))
        start = text.index("Variables:")
        names = [text[start + 1 + index].split()[1].lower() for index in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise ngspice.NgspiceError(f"{path}: raw header does not parse") from None
    if "complex" in flags:
        raise ngspice.NgspiceError(f"{path} holds complex data")
    return names, points, marker + len(b"Binary:\n")


def raw_data(path):
    """The raw file's values as a read-only (points, variables) array on disk."""
    names, points, offset = raw_header(path)
    size = Path(path).stat().st_size - offset
    stored = size // (8 * len(names))
    # ngspice writes the point count last; a stopped run leaves it short of the data
    points = min(points, stored) if points else stored
    if points == 0:
        raise ngspice.NgspiceError(f"{path} holds no points")
    data = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, len(names)))
    return names, data


def vector_name(node):
    return f"v({node})"


def column_index(names):
    index = {}
    for position, name in enumerate(names):
        index[name] = position
        if name.startswith("v(") and name.endswith(")"):
            index[name[2:-1]] = position
    return index


# Reduction

# Each terminal pair belongs to one kind. The drain-source pair is split by whether the device
# is off at that point, because an on device across 1.32 V is a hot-carrier case, not a
# blocking one.
PAIRS = (("gate", "g", "d"), ("gate", "g", "s"), ("gate", "g", "b"),
         ("drain_source_off", "d", "s"), ("drain_source_on", "d", "s"),
         ("junction", "d", "b"), ("junction", "s", "b"))
KINDS = ("gate", "drain_source_off", "drain_source_on", "junction")
KIND_TITLES = {"gate": "gate pairs", "drain_source_off": "drain-source pairs of off devices",
               "drain_source_on": "drain-source pairs of on devices", "junction": "junction pairs"}
OFF_DRIVE = 0.3
LASTING = 1e-9
REPEATING = 10


def pair_stress(data, columns, devices, rows=None, chunk=2000, limit=LV_LIMIT):
    """Stress on each terminal pair of each device, as (devices, pairs) arrays under the keys
    peak (V), row (of the peak), longest (s, one excursion over limit) and excursions."""
    first_row, last_row = rows if rows is not None else (0, data.shape[0])
    if last_row <= first_row:
        raise ValueError("no points to reduce")
    zero = data.shape[1]

    def column(node):
        return zero if node == "0" else columns[node]

    d, g, s, b = (np.array([column(nodes[index]) for _, _, nodes in devices]) for index in range(4))
    nmos = np.array([cell.endswith("nmos") for _, cell, _ in devices])
    count = len(devices) * len(PAIRS)
    peak = np.full(count, -1.0)
    where = np.zeros(count, dtype=np.int64)
    longest = np.zeros(count)
    excursions = np.zeros(count, dtype=np.int64)
    running = np.zeros(count)
    was_over = np.zeros(count, dtype=bool)
    time_column = columns["time"]
    previous = None
    for start in range(first_row, last_row, chunk):
        block = np.asarray(data[start:min(start + chunk, last_row)])
        if not np.isfinite(block).all():
            raise ValueError(f"non-finite values in the raw file from point {start}")
        padded = np.concatenate([block, np.zeros((block.shape[0], 1))], axis=1)
        vd, vg, vs, vb = padded[:, d], padded[:, g], padded[:, s], padded[:, b]
        drive = np.where(nmos, vg - np.minimum(vd, vs), np.maximum(vd, vs) - vg)
        off = drive < OFF_DRIVE
        vds = np.abs(vd - vs)
        across = np.stack([np.abs(vg - vd), np.abs(vg - vs), np.abs(vg - vb),
                           np.where(off, vds, 0.0), np.where(off, 0.0, vds),
                           np.abs(vd - vb), np.abs(vs - vb)], axis=2).reshape(block.shape[0], count)

        local = np.argmax(across, axis=0)
        values = across[local, np.arange(count)]
        better = values > peak
        peak[better] = values[better]
        where[better] = local[better] + start

        times = block[:, time_column]
        steps = np.diff(times, prepend=times[0] if previous is None else previous)
        previous = times[-1]
        over = across > limit
        total = running + np.cumsum(steps[:, None] * over, axis=0)
        base = np.maximum.accumulate(np.where(over, 0.0, total), axis=0)
        run = total - base
        longest = np.maximum(longest, run.max(axis=0))
        running = run[-1]
        starts = over & ~np.vstack([was_over[None, :], over[:-1]])
        excursions += starts.sum(axis=0)
        was_over = over[-1]
    shape = (len(devices), len(PAIRS))
    return {"peak": peak.reshape(shape), "row": where.reshape(shape),
            "longest": longest.reshape(shape), "excursions": excursions.reshape(shape)}


def block_of(path):
    return ".".join(path.split(".")[:2])


def kind_summary(stress, devices, kind, limit=LV_LIMIT):
    """Devices with a pair of kind over limit, worst first, as dicts with the worst such pair."""
    pairs = [index for index, pair in enumerate(PAIRS) if pair[0] == kind]
    found = []
    for device, (path, cell, _) in enumerate(devices):
        pick = max(pairs, key=lambda index: stress["peak"][device, index])
        if stress["peak"][device, pick] <= limit:
            continue
        found.append({"path": path, "cell": cell, "block": block_of(path),
                      "pair": "-".join(PAIRS[pick][1:]), "peak": float(stress["peak"][device, pick]),
                      "row": int(stress["row"][device, pick]),
                      "longest": float(max(stress["longest"][device, index] for index in pairs)),
                      "excursions": int(max(stress["excursions"][device, index] for index in pairs))})
    return sorted(found, key=lambda item: (-item["peak"], item["path"]))


def describe(item, t):
    return (f"{item['path']} ({item['cell']}) {item['pair']}: {item['peak']:.4f} V at "
            f"{t[item['row']] * 1e9:.2f} ns, longest excursion {item['longest'] * 1e9:.3f} ns, "
            f"{item['excursions']} excursions")


def recurring(stress, devices, kind="gate", count=REPEATING):
    """Paths of the devices whose pairs of kind go over the limit at least count times."""
    return {item["path"] for item in kind_summary(stress, devices, kind) if item["excursions"] >= count}


def stress_report(stress, devices, t, repeats=frozenset(), prefix="powerup"):
    """Print each kind's count, worst voltage and longest excursion, its worst devices and blocks."""
    for kind in KINDS:
        found = kind_summary(stress, devices, kind)
        pairs = [index for index, pair in enumerate(PAIRS) if pair[0] == kind]
        worst = float(stress["peak"][:, pairs].max()) if devices else 0.0
        longest = max((item["longest"] for item in found), default=0.0)
        note(f"{KIND_TITLES[kind]}: {len(found)} of {len(devices)} devices over {LV_LIMIT} V, "
             f"worst {worst:.4f} V, longest excursion {longest * 1e9:.3f} ns")
        figure(f"{prefix}_{kind}_over_count", len(found))
        figure(f"{prefix}_{kind}_max_v", worst)
        figure(f"{prefix}_{kind}_longest_ns", longest * 1e9)
        for item in found[:WORST_SHOWN]:
            note("  " + describe(item, t))
        blocks = {}
        for item in found:
            count, peak, span = blocks.get(item["block"], (0, 0.0, 0.0))
            blocks[item["block"]] = (count + 1, max(peak, item["peak"]), max(span, item["longest"]))
        for block, (count, peak, span) in sorted(blocks.items()):
            note(f"  {block}: {count} devices, worst {peak:.4f} V, longest excursion {span * 1e9:.3f} ns")
        if kind == "gate":
            held = [item for item in found if item["longest"] > LASTING or item["path"] in repeats]
            note(f"gate pairs over {LV_LIMIT} V for more than {LASTING * 1e9:g} ns at once, or in "
                 f"{REPEATING} or more excursions over {REPEATING} reference cycles while disabled "
                 f"or at the end of the run: {len(held)}")
            for item in held:
                note("  " + describe(item, t))
            figure(f"{prefix}_gate_lasting_count", len(held))


def smoothed(t, v, width=SMOOTHING, step=10e-12):
    """v on a uniform grid, averaged over width, so ripple at the ring's and the prescaler's
    frequencies does not count as unsettled."""
    grid = np.arange(t[0], t[-1], step)
    values = np.interp(grid, t, v)
    count = max(1, int(round(width / step)))
    kernel = np.ones(count) / count
    return grid[count - 1:], np.convolve(values, kernel, mode="valid")


def settle_time(t, v, final, band=SETTLE_BAND):
    """Last time that v lies more than band from final (the first point if it never does)."""
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if outside.size == 0:
        return float(t[0])
    if outside[-1] + 1 >= t.size:
        return None
    return float(t[outside[-1] + 1])


def final_value(t, v, window=FINAL_WINDOW):
    return float(np.mean(v[t >= t[-1] - window]))


def drift(t, v, window=DRIFT_WINDOW):
    """Change of v's mean over a reference cycle from window before the end to the end."""
    earlier = (t >= t[-1] - window - FINAL_WINDOW) & (t < t[-1] - window)
    return final_value(t, v) - float(np.mean(v[earlier]))


def asymptote(t, v, window=ESTIMATE_WINDOW):
    """Final value and time constant of an exponential through three equally spaced points of
    the last window of v (after smoothing); None where the three do not lie on one."""
    grid, mean = smoothed(t, v)
    times = grid[-1] - window * np.array([1.0, 0.5, 0.0])
    first, second, third = np.interp(times, grid, mean)
    curvature = first + third - 2 * second
    ratio = (third - second) / (second - first) if second != first else 0.0
    if curvature == 0 or not 0 < ratio < 1:
        return None
    return (first * third - second ** 2) / curvature, -0.5 * window / np.log(ratio)


def settle_estimate(t, v, target, band=SETTLE_BAND, window=ESTIMATE_WINDOW):
    """When an exponential fitted to the last window of v comes within band of target.

    None where the gap does not shrink over the window.
    """
    grid, mean = smoothed(t, v)
    pick = grid >= grid[-1] - window
    gap = np.abs(target - mean[pick])
    if np.any(gap <= 0):
        return None
    slope, intercept = np.polyfit(grid[pick], np.log(gap), 1)
    if slope >= 0:
        return None
    return float((np.log(band) - intercept) / slope)


def hysteresis_edges(t, v, low, high):
    """Times where v goes from below low to above high or back, at the crossing of their middle."""
    middle = 0.5 * (low + high)
    marks = np.where(v <= low, -1, np.where(v >= high, 1, 0))
    known = np.nonzero(marks)[0]
    if known.size < 2:
        return np.array([])
    states = marks[known]
    changes = known[1:][states[1:] != states[:-1]]
    above = v >= middle
    crossings = np.nonzero(above[1:] != above[:-1])[0]
    edges = []
    for index in changes:
        last = crossings[np.searchsorted(crossings, index, side="left") - 1]
        before, after = v[last], v[last + 1]
        edges.append(t[last] + (middle - before) / (after - before) * (t[last + 1] - t[last]))
    return np.array(edges)


def ring_start(t, swing, final_amplitude, share=0.9):
    """Start of the first cycle of the ring whose peak-to-peak swing reaches share of the final."""
    rising = np.nonzero((swing[:-1] < 0) & (swing[1:] >= 0))[0]
    for first, second in zip(rising, rising[1:]):
        cycle = swing[first:second + 1]
        if cycle.max() - cycle.min() >= share * final_amplitude:
            return float(t[first])
    return None


def final_amplitude(t, swing, window=10e-9):
    late = swing[t >= t[-1] - window]
    return float(np.percentile(late, 99) - np.percentile(late, 1))


def steady_edges(edges, longest_gap):
    """First edge from which edges keep coming, each within longest_gap of the one before."""
    if edges.size == 0:
        return None
    gaps = np.nonzero(np.diff(edges) > longest_gap)[0]
    return float(edges[gaps[-1] + 1]) if gaps.size else float(edges[0])


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    stop = STOP or bias_wait_end() + 2e-9
    note(f"enable at {enable_time() * 1e9:.3f} ns, bias wait ends at {bias_wait_end() * 1e9:.3f} ns, "
         f"run to {stop * 1e9:.1f} ns with a {MAX_STEP * 1e12:g} ps max step")
    if AGAIN:
        folder = Path(AGAIN)
        os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.spice")
        _, devices, _ = deck(stop, MAX_STEP)
        note(f"no run: the raw file of {folder} reduced again, {len(devices)} sg13_lv devices")
        report(folder / "powerup.raw", devices, stop)
        return
    text, devices, nodes = deck(stop, MAX_STEP)
    note(f"{len(devices)} sg13_lv devices, {len(nodes)} nodes saved")
    started = time.time()
    raw = run_to_raw(text, WORK, "powerup")
    note(f"run took {(time.time() - started) / 60:.1f} min")
    report(raw, devices, stop)


def report(raw, devices, stop):
    names, data = raw_data(raw)
    columns = column_index(names)
    t = np.asarray(data[:, columns["time"]])
    note(f"{t.size} points, last at {t[-1] * 1e9:.3f} ns")
    if t[-1] < stop * (1 - 1e-6):
        raise ngspice.NgspiceError(f"the run ended at {t[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")

    def wave(node):
        return np.asarray(data[:, columns[node]])

    enable = enable_time()

    # settling against each node's value over the last reference cycle
    vcm_final = final_value(t, wave("xtop.vcm"))
    for label, node in BIAS_NODES.items():
        v = wave(node)
        final = vcm_final if label in HELD_TO_VCM else final_value(t, v)
        settled = settle_time(*smoothed(t, v), final)
        moved = drift(t, v)
        peak = int(np.argmax(v))
        note(f"{label} ({node}): peak {v[peak]:.4f} V at {t[peak] * 1e9:.2f} ns, ends at "
             f"{final_value(t, v):.4f} V, moved {moved * 1e3:+.2f} mV over the last "
             f"{DRIFT_WINDOW * 1e9:.0f} ns")
        figure(f"powerup_{label}_peak_v", v[peak])
        if label in HELD_TO_VCM:
            figure(f"powerup_{label}_end_gap_mv", (final_value(t, v) - vcm_final) * 1e3)
        if settled is None or abs(moved) > SETTLE_BAND:
            note(f"  {label} has not settled by the end of the run (final taken as {final:.4f} V)")
            # only where the final value is known: vcm for the nodes that hold ties to it
            estimate = settle_estimate(t, v, final) if label in HELD_TO_VCM else None
            if estimate is not None:
                note(f"  an exponential through its last {ESTIMATE_WINDOW * 1e9:.0f} ns comes within "
                     f"2 mV at {estimate * 1e9:.0f} ns ({(estimate - enable) * 1e9:.0f} ns after enable)")
                figure(f"powerup_{label}_settle_estimate_ns", (estimate - enable) * 1e9)
            heading = asymptote(t, v) if label in HELD_TO_VCM else None
            if heading is not None:
                note(f"  with its final value free, the same stretch heads for {heading[0]:.4f} V "
                     f"({(heading[0] - final) * 1e3:+.1f} mV from vcm) with {heading[1] * 1e9:.0f} ns")
            continue
        note(f"  within 2 mV of {final:.4f} V from {settled * 1e9:.1f} ns "
             f"({(settled - enable) * 1e9:.1f} ns after enable)")
        figure(f"powerup_{label}_settle_ns", (settled - enable) * 1e9)

    # vi against vcm over the last reference cycle of the bias wait
    wait_end = bias_wait_end()
    if t[-1] >= wait_end:
        last_cycle = (t >= wait_end - PERIOD) & (t <= wait_end)
        gap = float(np.mean(wave("xtop.vi")[last_cycle] - wave("xtop.vcm")[last_cycle]))
        note(f"vi - vcm over the last reference cycle of the bias wait: {gap * 1e3:+.2f} mV")
        figure("powerup_vi_gap_at_wait_end_mv", gap * 1e3)
    else:
        note("the run ends before the bias wait, so vi is not compared with vcm")

    # ring, prescaler and fb4
    swing = wave("xtop.o2p") - wave("xtop.o2n")
    amplitude = final_amplitude(t, swing)
    start = ring_start(t, swing, amplitude)
    note(f"o2 ends with {amplitude * 1e3:.0f} mV peak to peak (differential)")
    if start is not None:
        figure("powerup_ring_start_ns", (start - enable) * 1e9)
    else:
        note("the ring never reached 90% of its final swing")
    prescaler = wave("xtop.prescaler_p") - wave("xtop.prescaler_n")
    late = prescaler[t >= t[-1] - 10e-9]
    half = 0.25 * (np.percentile(late, 99) - np.percentile(late, 1))
    first_edges = (
        ("powerup_prescaler_edge_ns", "no prescaler edge",
         hysteresis_edges(t, prescaler, -half, half), PRESCALER_GAP),
        ("powerup_converter_edge_ns", "no edge of the level converter's clock",
         hysteresis_edges(t, wave("xtop.clk"), 0.2 * VDD, 0.8 * VDD), PRESCALER_GAP),
        ("powerup_fb4_edge_ns", "no fb4 edge",
         hysteresis_edges(t, wave("fb4"), 0.2 * VDD, 0.8 * VDD), FB4_GAP))
    for name, missing, edges, gap in first_edges:
        first = steady_edges(edges[edges > SUPPLY_RAMP], gap)
        if first is not None:
            figure(name, (first - enable) * 1e9)
        else:
            note(missing)

    # supply currents
    for supply, source in (("vdd", "i(vvdd)"), ("vcc", "i(vvcc)")):
        current = -np.asarray(data[:, columns[source]])
        peak = int(np.argmax(current))
        late_mean = float(np.mean(current[t >= t[-1] - PERIOD]))
        note(f"{supply} current peaks at {current[peak] * 1e3:.2f} mA at {t[peak] * 1e9:.2f} ns, "
             f"{late_mean * 1e3:.2f} mA over the last reference cycle")
        figure(f"powerup_{supply}_peak_ma", current[peak] * 1e3)
        figure(f"powerup_{supply}_peak_ns", t[peak] * 1e9)

    # sg13_lv terminal pairs of the IP
    inside = [device for device in devices if device[0].startswith("xtop.")]
    disabled = int(np.searchsorted(t, enable))
    if disabled == 0 or t[-1] < enable + REPEATING * PERIOD:
        raise ValueError("the run does not reach past the disabled part")
    quiet = pair_stress(data, columns, inside, rows=(0, disabled))
    late = pair_stress(data, columns, inside,
                       rows=(int(np.searchsorted(t, t[-1] - REPEATING * PERIOD)), t.size))
    stress = pair_stress(data, columns, inside)
    worst = stress["peak"].max(axis=1)
    over = int(np.sum(worst > LV_LIMIT))
    note(f"{over} of {len(inside)} sg13_lv devices of the IP see more than {LV_LIMIT} V on some pair")
    figure("powerup_sg13_lv_max_v", float(worst.max()))
    figure("powerup_sg13_lv_over_count", over)
    stress_report(stress, inside, t, recurring(quiet, inside) | recurring(late, inside))

    # IP while disabled, with the corrector apart
    note(f"while disabled (to {t[disabled - 1] * 1e9:.2f} ns):")
    stress_report(quiet, inside, t, recurring(quiet, inside), prefix="powerup_disabled")
    corrector = [index for index, device in enumerate(inside) if device[0].startswith("xtop.xdcc.")]
    if not corrector:
        raise ValueError("the deck has no sg13_lv device under xtop.xdcc")
    part = {key: value[corrector] for key, value in quiet.items()}
    members = [inside[index] for index in corrector]
    found = [item for kind in KINDS for item in kind_summary(part, members, kind)]
    note(f"corrector while disabled: {len(found)} pairs of {len({item['path'] for item in found})} "
         f"devices over {LV_LIMIT} V")
    for item in sorted(found, key=lambda item: -item["peak"]):
        note("  " + describe(item, t))
    figure("powerup_disabled_corrector_over_count", len({item["path"] for item in found}))
    figure("powerup_disabled_corrector_max_v", float(part["peak"].max()))

    # end of the run
    note(f"last {REPEATING} reference cycles (from {t[-1] * 1e9 - REPEATING * PERIOD * 1e9:.2f} ns):")
    stress_report(late, inside, t, recurring(late, inside), prefix="powerup_late")

if __name__ == "__main__":
    try:
        main()
    except (ngspice.NgspiceError, FileNotFoundError, ValueError, KeyError) as error:
        print(f"powerup bench failed at {CORNER}: {error}", file=sys.stderr)
        sys.exit(1)
