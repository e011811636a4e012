"""Loop model parameters fitted from block simulations at one corner."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from txclock import measure, ngspice
from txclock.ngspice import code_bits, level
from txclock.model import BANDS, LoopParameters

FREF = 125e6
PERIOD = 1 / FREF
PUMP_CODE = 4
DUTY_CODE = 32
FIT_DIVIDE = 31                  # P = 7, S = 3, so both moduli of the prescaler run
WORKERS = 4

# ring: one run through every band at each vi level in turn; converter swept at DC
VI_SETTLE = 0.58
RING_VI = (0.46, 0.58, 0.70)
MEASURE = 2e-9
BAND_SETTLE = 1.5e-9
VI_WAIT = 18e-9                  # as the osc bench waits after a step of vi
RAMP = 100e-12
TAIL_VI = tuple(round(0.30 + 0.05 * k, 2) for k in range(12))
TAIL_VP = 0.05

# Settling after the release of the held ring. At tt the ring's frequency still moves by
# about 50 ppm between the 10 ns windows that end 50 and 60 ns after release, so band 0 waits
# RING_WAIT and each retry adds RING_WAIT_STEP.
RING_WAIT = 60e-9
RING_WAIT_STEP = 40e-9
SETTLE_WINDOW = 10e-9
SETTLE_PPM = 50.0
SETTLE_TRIES = 2
HOLDS = [("o2p", "o2n")]

# Divider: the delay is read once it repeats within DELAY_SETTLE. At tt it fell from 285.2 ps
# at the first fb edge to 283.0 ps 30 ns after release and 282.8 ps at 60 ns, so a ps
# moves the loop's phase by far less than a degree.
DIVIDER_WAIT = 20e-9
DIVIDER_CYCLES = 3
DELAY_SETTLE = 1e-12
TOP_BAND_SLOWEST = 4.2e9         # for the run's length only

# phase offsets of the pump-charge run, fb less ref at the PFD
OFFSETS = (0.0, 0.0, 0.1, -0.1, 0.5, -0.5, 2.0, -2.0)
OFFSET_WARMUP = 1
PUMP_REPEAT = 0.01
PUMP_VI = 0.58
PUMP_START = 4e-9
FB_HIGH = 1.5e-9                 # short enough for fb edges 2 ns apart

FILTER_FREQUENCY = 1e6


class FitError(RuntimeError):
    pass


# Deck pieces


def _bias(sinks):
    lines = (level("enable", 1) + code_bits("pump_code", PUMP_CODE, 3)
             + "xbias enable pump_code0 pump_code1 pump_code2 ibias_p ibias_i ibias_vtoi ibias_psc\n"
               "+ ibias_c2c ibias_dcc ibias_out vcm vwin_lo vwin_hi vdd vcc 0 bias\n")

    # unused bias outputs each into its consumer's input device
    for name in sinks:
        if name in ("ibias_p", "ibias_i", "ibias_vtoi"):
            lines += f"xsink_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u\n"
        else:
            lines += f"xsink_{name} {name} {name} 0 0 npn13G2 Nx=1\n"
    return lines


def _head(title, header, netlist):
    return (f"* {title}\n{header}\n.include {netlist}\n"
            "vvdd vdd 0 {vdd}\nvvcc vcc 0 {vcc}\n")


def _time(t):
    # the held power-up reads a PWL's first value only where its first time is written 0
    return "0" if t == 0 else f"{t:.6e}"


def _pwl(points):
    return " ".join(f"{t:.6e} {v:.6f}" for t, v in points)


BIAS_NODES = ("ibias_p", "ibias_i", "ibias_vtoi", "ibias_psc", "ibias_c2c", "ibias_dcc",
              "ibias_out", "vcm", "vwin_lo", "vwin_hi")


def _run(deck, folder, name):
    try:
        return ngspice.run(deck, folder, name, guard_seconds=1800)
    except ngspice.NgspiceError as error:
        raise FitError(str(error)) from error


def held_state(deck, folder, holds=(), presets=None, swaps=()):
    """Node voltages of the deck's held power-up, run in folder.

    presets {node: volts} adds a source at each node for the power-up alone, where the deck
    sets that node by an .ic or through a resistor too large to charge it within the power-up.
    swaps is a list of (old line, new line) made in the power-up alone.
    """
    for old, new in swaps:
        if old not in deck:
            raise FitError(f"held power-up: the deck has no line {old!r} to swap")
        deck = deck.replace(old, new, 1)
    try:
        return ngspice.power_up(deck, folder, holds=list(holds), presets=presets)
    except ngspice.NgspiceError as error:
        raise FitError(f"held power-up in {folder}: {error}") from error


def restart(deck, state, folder, name):
    """The deck's transient from a held state, without uic."""
    return _run(ngspice.restart_deck(deck, state), folder, name)


def from_state(deck, state, folder, name):
    """An .ac, .dc or .noise deck with its operating point started at a held state."""
    return _run(ngspice.nodeset_deck(deck, state), folder, name)


def check_bias(state, t, columns, start, stop):
    """Means of the bias nodes over [start, stop] against the held state; columns {node: v}."""
    try:
        return ngspice.window_bias_moved(state, t, columns, start, stop)
    except ngspice.NgspiceError as error:
        raise FitError(str(error)) from error


def save_bias(nodes):
    return " ".join(f"v({node})" for node in nodes)


def window_frequencies(edges, start, stop, window):
    """Frequency over each window of the given length from start to stop, from rising edges."""
    frequencies = []
    count = int(round((stop - start) / window))
    if count < 2:
        raise FitError(f"{start:g} to {stop:g} s holds fewer than two windows of {window:g} s")
    for index in range(count):
        low, high = start + index * window, start + (index + 1) * window
        inside = edges[(edges >= low) & (edges <= high)]
        if inside.size < 4:
            raise FitError(f"{inside.size} ring edges from {low:g} to {high:g} s")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


def settling_ppm(edges, wait, window=SETTLE_WINDOW):
    """Change of the ring's frequency between the last two windows before wait, in ppm."""
    frequencies = window_frequencies(edges, wait - 2 * window, wait, window)
    return float((frequencies[-1] / frequencies[-2] - 1) * 1e6)


# Filter, from the netlist's loopfilter with its pumps, vwin and converter attached

def filter_deck(header, netlist, node):
    other = "vp" if node == "vi" else "vi"
    return (_head(f"model fit: loop filter admittance at {node}", header, netlist)
            + _bias(["ibias_psc", "ibias_c2c", "ibias_dcc", "ibias_out"])
            + level("up", 0) + level("upb", 1) + level("dn", 0) + level("dnb", 1)
            + level("filter_hold", 0) + level("ref", 0)
            + "xpump_p up upb dn dnb ibias_p vp vdd 0 pump\n"
              "xpump_i up upb dn dnb ibias_i vi vdd 0 pump\n"
              "xfilter vi vp vcm filter_hold vdd 0 loopfilter\n"
              "xwindow vi ref vwin_lo vwin_hi vi_low vi_high vdd 0 vwin\n"
              "xvtoi vi vp vcm ibias_vtoi ictl vdd vcc 0 vtoi\n"
              # the ring's tail input, a diode-connected npn13G2 over its emitter resistor
              "xtail ictl ictl tail_emitter 0 npn13G2 Nx=1\n"
              "xtail_r tail_emitter 0 0 rppd w=1u l=6u\n"
              # DC paths for the pump outputs, far above the filter impedance at 1 MHz
              f"rdc_{node} {node} vcm 1e9\nrdc_{other} {other} vcm 1e9\n"
              f"iac 0 {node} dc 0 ac 1\n"
              ".control\nset num_threads=1\n"
              f"ac lin 1 {FILTER_FREQUENCY:g} {FILTER_FREQUENCY:g}\n"
              f"let yre = real(1/v({node}))\nlet yim = imag(1/v({node}))\n"
              "print yre yim\n"
              ".endc\n.end\n")


def fit_filter(header, netlist, work):
    results = {}

    # one power-up serves both decks, whose only difference is a source at 0 A
    # The pumps' DC paths of 1 GOhm would charge the filter over milliseconds, so the power-up
    # uses 1 kOhm, which leaves the DC state as it is.
    deck = filter_deck(header, netlist, "vi")
    swaps = [(f"rdc_{node} {node} vcm 1e9", f"rdc_{node} {node} vcm 1e3") for node in ("vi", "vp")]
    state = held_state(deck, Path(work) / "filter" / "powerup", swaps=swaps)
    for node in ("vi", "vp"):
        folder = Path(work) / "filter" / node
        log = from_state(filter_deck(header, netlist, node), state, folder, "filter").read_text()
        figures = {}
        for name in ("yre", "yim"):
            match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
            if not match:
                raise FitError(f"{folder}/filter.log gives no {name}")
            figures[name] = float(match.group(1))
        results[node] = figures

    omega = 2 * math.pi * FILTER_FREQUENCY
    c1 = results["vi"]["yim"] / omega
    c2 = results["vp"]["yim"] / omega
    r = 1 / results["vp"]["yre"]
    if not (c1 > 0 and c2 > 0 and r > 0):
        raise FitError(f"filter fit gives C1 {c1:g} F, R {r:g} Ohm, C2 {c2:g} F")
    return c1, r, c2


# Pump charge against pulse width: refbuf, PFD, both pumps and the filter

def _offset_edges():
    """Reference and feedback source edges, one reference period per offset."""
    ref = [PUMP_START + k * PERIOD for k in range(len(OFFSETS))]
    fb = [t + offset * 1e-9 for t, offset in zip(ref, OFFSETS)]
    return ref, fb


def pump_deck(header, netlist):
    ref, fb = _offset_edges()
    stop = ref[-1] + PERIOD / 2
    edge = 125e-12

    # fb from its source through two kit inverters, at the counters' CMOS levels
    fb_points = [(0.0, 0.0)]
    for t in fb:
        fb_points += [(t - edge / 2, 0.0), (t + edge / 2, 1.0), (t + FB_HIGH - edge / 2, 1.0),
                      (t + FB_HIGH + edge / 2, 0.0)]
    fb_source = " ".join(f"{_time(t)} {{{v:g}*vdd}}" for t, v in fb_points)
    ref_points = [(0.0, 0.0)]
    for t in ref:
        ref_points += [(t - edge / 2, 0.0), (t + edge / 2, 1.0), (t + PERIOD / 2 - edge / 2, 1.0),
                       (t + PERIOD / 2 + edge / 2, 0.0)]
    ref_source = " ".join(f"{_time(t)} {{{v:g}*vdd}}" for t, v in ref_points)

    return (_head("model fit: pump charge against pulse width", header, netlist)
            + _bias(["ibias_vtoi", "ibias_psc", "ibias_c2c", "ibias_dcc", "ibias_out"])
            + f"vref_src ref_src 0 pwl({ref_source})\n"
              "rref_src ref_src ref_in 50\n"
              "xrefbuf ref_in ref vdd 0 refbuf\n"
              f"vfb_src fb_src 0 pwl({fb_source})\n"
              "xfb_a fb_b fb_src vdd 0 sg13g2_inv_1\nxfb_b fb fb_b vdd 0 sg13g2_inv_1\n"
            + level("pfd_hold", 0) + level("filter_hold", 0)
            + "xpfd ref fb pfd_hold up upb dn dnb vdd 0 pfd\n"
              "xpump_p up upb dn dnb ibias_p out_p vdd 0 pump\n"
              "xpump_i up upb dn dnb ibias_i out_i vdd 0 pump\n"
              "vmeter_p out_p vp 0\nvmeter_i out_i vi 0\n"
              "xfilter vi vp vcm filter_hold vdd 0 loopfilter\n"
              "xwindow vi ref vwin_lo vwin_hi vi_low vi_high vdd 0 vwin\n"
              "cw_vi_low vi_low 0 10f\ncw_vi_high vi_high 0 10f\n"
              f".ic v(vi)={PUMP_VI:g} v(vp)={PUMP_VI:g}\n"
              ".control\nset num_threads=1\n"
              "save v(ref) v(fb) v(up) v(dn) i(vmeter_p) i(vmeter_i) v(vi) "
              f"{save_bias(BIAS_NODES)}\n"
              f"tran 2p {stop:.4e} 0 5p\n"
              "wrdata pump.txt v(ref) v(fb) v(up) v(dn) i(vmeter_p) i(vmeter_i) v(vi) "
              f"{save_bias(BIAS_NODES)}\n"
              ".endc\n.end\n")


def _window_charge(t, current, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise FitError(f"too few points to integrate the pump current from {start:g} to {stop:g} s")
    return float(np.trapezoid(current[inside], t[inside]))


def charge_tables(offsets, net_p, net_i, t_on):
    """Up and down charge tables against pulse width, from net charge per event.

    Only the net charge of an event can be seen at the pump's output. We split it by taking
    the short pulse of width t_on at its full-on charge, which moves no charge in the loop,
    because every event has exactly one pulse of width t_on.
    """
    offsets = np.asarray(offsets, dtype=float)
    order = np.argsort(offsets)
    offsets = offsets[order]
    if offsets[0] >= -1e-10 or offsets[-1] <= 1e-10 or offsets.size < 5:
        raise FitError("the pump charge needs offsets of both signs around zero")
    magnitudes = np.array(sorted({abs(offset) * 1e-9 for offset in OFFSETS}))
    magnitudes = magnitudes[magnitudes <= min(offsets[-1], -offsets[0]) + 0.1e-9]
    width = t_on + magnitudes
    tables = {}
    for pump, net in (("p", np.asarray(net_p)[order]), ("i", np.asarray(net_i)[order])):
        up_net = _interpolate(magnitudes, offsets, net)
        dn_net = _interpolate(-magnitudes, offsets, net)
        current_up = (up_net[-1] - up_net[-2]) / (width[-1] - width[-2])
        current_dn = -(dn_net[-1] - dn_net[-2]) / (width[-1] - width[-2])
        if current_up <= 0 or current_dn <= 0:
            raise FitError(f"pump {pump}: the charge does not grow with the pulse width "
                           f"(up {current_up:g} A, down {current_dn:g} A)")
        dn_short = current_dn * t_on
        up_short = up_net[0] + dn_short
        tables[f"charge_up_{pump}"] = [float(q) for q in up_net + dn_short]
        tables[f"charge_dn_{pump}"] = [float(q) for q in up_short - dn_net]
    return [float(w) for w in width], tables


def _interpolate(x, points, values):
    """Piecewise-linear, continued along the end segments."""
    result = np.interp(x, points, values)
    low, high = x < points[0], x > points[-1]
    result[low] = values[0] + (x[low] - points[0]) * (values[1] - values[0]) / (points[1] - points[0])
    result[high] = values[-1] + (x[high] - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2])
    return result


def fit_pump(header, netlist, work):
    folder = Path(work) / "pump"
    deck = pump_deck(header, netlist)
    state = held_state(deck, folder, presets={"vi": PUMP_VI, "vp": PUMP_VI})
    restart(deck, state, folder, "pump")
    data = ngspice.read_wrdata(folder / "pump.txt")
    t = data[:, 0]
    vdd = float(np.max(data[:, 1]))
    ref = measure.crossings(t, data[:, 1], vdd / 2, "rise")
    fb = measure.crossings(t, data[:, 2], vdd / 2, "rise")
    up_rise = measure.crossings(t, data[:, 3], vdd / 2, "rise")
    up_fall = measure.crossings(t, data[:, 3], vdd / 2, "fall")
    dn_rise = measure.crossings(t, data[:, 4], vdd / 2, "rise")
    dn_fall = measure.crossings(t, data[:, 4], vdd / 2, "fall")
    if ref.size != len(OFFSETS) or fb.size != len(OFFSETS):
        raise FitError(f"pump run: {ref.size} reference and {fb.size} feedback edges at the PFD, "
                       f"{len(OFFSETS)} expected")

    bias = {node: data[:, 8 + index] for index, node in enumerate(BIAS_NODES)}
    moved = check_bias(state, t, bias, ref[OFFSET_WARMUP] - PERIOD / 2, ref[OFFSET_WARMUP] + PERIOD / 2)

    net_p, net_i, offsets = [], [], []
    for k in range(len(OFFSETS)):
        start, stop = ref[k] - PERIOD / 2, ref[k] + PERIOD / 2
        net_p.append(_window_charge(t, data[:, 5], start, stop))
        net_i.append(_window_charge(t, data[:, 6], start, stop))
        offsets.append(fb[k] - ref[k])

    # The warm-up event repeats the first measured one, so the two must agree once the restart
    # has settled.
    repeat = pump_settling(net_p, net_i)
    net_p, net_i, offsets = net_p[OFFSET_WARMUP:], net_i[OFFSET_WARMUP:], offsets[OFFSET_WARMUP:]


    # the PFD's input edges set the pulse width, so t_on is counted from the later input edge
    later_input = [max(r, f) for r, f in zip(ref[OFFSET_WARMUP:], fb[OFFSET_WARMUP:])]
    resets = []
    falls = np.sort(np.concatenate([up_fall, dn_fall]))
    for edge in later_input:
        fall = _first(falls, edge)
        if fall is None or fall - edge > PERIOD / 2:
            raise FitError(f"pump run: the PFD does not reset after its input edge at {edge:g} s")
        resets.append(fall - edge)
    t_on = float(np.median(resets))

    width, tables = charge_tables(offsets, net_p, net_i, t_on)
    return dict(t_on=t_on, pulse_width=width, offsets=offsets, net_p=net_p, net_i=net_i,
                bias_moved=moved, repeat=repeat, **tables)


def pump_settling(net_p, net_i, tolerance=PUMP_REPEAT):
    """Difference of the warm-up and the first measured event, as a share of the largest charge.

    Both events have the same offset, so a difference means the restart had not settled.
    """
    worst = 0.0
    for name, net in (("proportional", net_p), ("integral", net_i)):
        net = np.asarray(net, dtype=float)
        scale = float(np.max(np.abs(net)))
        if net.size <= OFFSET_WARMUP or scale == 0:
            raise FitError(f"pump run: too few events or no charge in the {name} pump")
        share = abs(net[0] - net[OFFSET_WARMUP]) / scale
        if not share < tolerance:
            raise FitError(f"pump run: the {name} pump's warm-up event and its repeat differ by "
                           f"{share * 100:.2f}% of the largest charge, {tolerance * 100:g}% allowed")
        worst = max(worst, share)
    return worst


def _first(edges, after):
    later = edges[edges > after]
    return float(later[0]) if later.size else None


# Ring: one transient, settled once, then stepped through the bands at each vi in turn

def _windows(wait=RING_WAIT):
    """Measuring windows (vi index, band, start, stop) and the times of the vi steps.

    Band 0 at the first vi waits out the ring's start. A band change settles within
    BAND_SETTLE; a step of vi, which moves the tail current and so the ring's temperature,
    within VI_WAIT, after which band 0 is read again at the new vi.
    """
    windows, steps = [(0, 0, wait - MEASURE, wait)], []
    start = wait
    for index in range(len(RING_VI)):
        if index:
            steps.append(start)
            windows.append((index, 0, start + VI_WAIT, start + VI_WAIT + MEASURE))
            start += VI_WAIT + MEASURE
        for band in range(1, BANDS):
            windows.append((index, band, start + BAND_SETTLE, start + BAND_SETTLE + MEASURE))
            start += BAND_SETTLE + MEASURE
    return windows, steps


def _code_source(name, values, times):
    """A band bit from a PWL source through two kit inverters."""
    points = [(0.0, values[0])]
    for t, value in zip(times[1:], values[1:]):
        points += [(t - RAMP, points[-1][1]), (t, value)]
    text = " ".join(f"{_time(t)} {{{value:g}*vdd}}" for t, value in points)
    return (f"vcode_{name} code_{name} 0 pwl({text})\n"
            f"xcode_{name}_a code_{name}_b code_{name} vdd 0 sg13g2_inv_1\n"
            f"xcode_{name}_b {name} code_{name}_b vdd 0 sg13g2_inv_1\n")


def ring_deck(header, netlist, wait=RING_WAIT):
    """The ring through every band at each vi of RING_VI in turn, with its prescaler and
    corrector."""
    windows, steps = _windows(wait)
    band_times = [0.0] + [start - (VI_WAIT if band == 0 else BAND_SETTLE)
                          for _, band, start, _ in windows[1:]]
    band_values = [band for _, band, _, _ in windows]
    stop = windows[-1][3]
    bits = "".join(_code_source(f"band{bit}", [(band >> bit) & 1 for band in band_values], band_times)
                   for bit in range(3))
    # vi steps by smooth tanh steps, which set no breakpoints
    vi = f"{RING_VI[0]:.4f}" + "".join(f"{after - before:+.4f}*up({at:.6e})" for before, after, at
                                      in zip(RING_VI, RING_VI[1:], steps))
    return (_head("model fit: ring bands 0 to 7 at vi " + ", ".join(f"{v:.2f}" for v in RING_VI)
                  + " V in turn", header, netlist)
            + ".func up(t0) {0.5*(1+tanh((time-t0)/10p))}\n"
            + _bias(["ibias_p", "ibias_i", "ibias_c2c", "ibias_out"])
            + f"bvi vi 0 v={vi}\nvvp vp vcm 0\n"
              "xvtoi vi vp vcm ibias_vtoi ictl_in vdd vcc 0 vtoi\n"
              "vsense ictl_in ictl 0\n"
            + bits + code_bits("code", DUTY_CODE, 6) + level("mc", 0)
            + "xring ictl band0 band1 band2 o1p o1n o2p o2n vdd vcc 0 ring\n"
              "xprescaler o2p o2n mc ibias_psc prescaler_p prescaler_n vdd vcc 0 prescaler\n"
              "cl_prescaler_p prescaler_p 0 20f\ncl_prescaler_n prescaler_n 0 20f\n"
              "xdcc o1p o1n code0 code1 code2 code3 code4 code5 ibias_dcc 0 dcc_p dcc_n dcc_p dcc_n senp senn cmp\n"
              "+ vdd vcc 0 dcc\ncw_cmp cmp 0 10f\n"
              # cml2cmos and outbuf inputs as capacitors: the ring does not see past its own
              # loads, and the whole chain triples the run time
              "cl_dcc_p dcc_p 0 80f\ncl_dcc_n dcc_n 0 80f\n"
              ".control\nset num_threads=1\n"
              f"save v(o1p) v(o1n) i(vsense) {save_bias(BIAS_NODES)}\n"
              f"tran 2p {stop:.4e} 0 4p\n"
              f"wrdata ring.txt v(o1p)-v(o1n) i(vsense) {save_bias(BIAS_NODES)}\n"
              ".endc\n.end\n")


def fit_rings(header, netlist, work):
    """Tail current and frequency of every band at each vi of RING_VI, from one ring run, as
    a list over RING_VI of dicts whose points are [(ictl, f), ...] by band.

    Band 0 at the first vi holds until the frequency over the last two settling windows
    agrees within SETTLE_PPM. A run that has not settled is repeated with a longer wait,
    SETTLE_TRIES runs at most.
    """
    folder = Path(work) / "ring"
    state = held_state(ring_deck(header, netlist), folder, HOLDS)
    for attempt in range(SETTLE_TRIES):
        wait = RING_WAIT + attempt * RING_WAIT_STEP
        restart(ring_deck(header, netlist, wait), state, folder, "ring")
        data = ngspice.read_wrdata(folder / "ring.txt")
        t, o1, current = data[:, 0], data[:, 1], data[:, 2]
        edges = measure.crossings(t, o1, 0.0, "rise")
        settling = settling_ppm(edges, wait)
        if abs(settling) < SETTLE_PPM:
            break
    else:
        raise FitError(f"ring: the frequency still moves by {settling:.0f} ppm between the last "
                       f"two {SETTLE_WINDOW * 1e9:g} ns windows {wait * 1e9:g} ns after release, "
                       f"{SETTLE_PPM:g} ppm allowed")

    windows, _ = _windows(wait)
    bias = {node: data[:, 3 + index] for index, node in enumerate(BIAS_NODES)}
    moved = check_bias(state, t, bias, windows[0][2], windows[0][3])

    rings = [dict(points=[], drifts=[]) for _ in RING_VI]
    for index, band, start, stop in windows:
        vi = RING_VI[index]
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 4:
            raise FitError(f"band {band} at vi {vi:.2f} V: {inside.size} ring edges "
                           f"from {start:g} to {stop:g} s")
        frequency = (inside.size - 1) / (inside[-1] - inside[0])
        window = (t >= inside[0]) & (t <= inside[-1])
        tail = float(np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0]))
        rings[index]["points"].append((tail, frequency))
        half = inside.size // 2
        first = half / (inside[half] - inside[0])
        second = (inside.size - 1 - half) / (inside[-1] - inside[half])
        rings[index]["drifts"].append(abs(second / first - 1))
    return [dict(points=ring["points"], drift=max(ring["drifts"]), settling_ppm=settling,
                 wait=wait, bias_moved=moved) for ring in rings]


# Tail current against vi and vp, converter and ring at DC

def tail_deck(header, netlist):
    return (_head("model fit: converter output against vi and vp", header, netlist)
            + _bias(["ibias_p", "ibias_i", "ibias_psc", "ibias_c2c", "ibias_dcc", "ibias_out"])
            + f"vvi vi 0 {VI_SETTLE}\nvvp vp vcm 0\n"
              "xvtoi vi vp vcm ibias_vtoi ictl_in vdd vcc 0 vtoi\n"
              "vsense ictl_in ictl 0\n"
            + code_bits("band", 3, 3)
            + "xring ictl band0 band1 band2 o1p o1n o2p o2n vdd vcc 0 ring\n"
              ".control\nset num_threads=1\n"
              f"dc vvi {TAIL_VI[0]} {TAIL_VI[-1] + 1e-6} {TAIL_VI[1] - TAIL_VI[0]}\n"
              "wrdata tail_vi.txt i(vsense)\n"
              f"dc vvp {-TAIL_VP} {TAIL_VP + 1e-6} {TAIL_VP}\n"
              "wrdata tail_vp.txt i(vsense) v(vcm)\n"
              ".endc\n.end\n")


def fit_tail(header, netlist, work):
    folder = Path(work) / "tail"
    deck = tail_deck(header, netlist)
    from_state(deck, held_state(deck, folder, HOLDS), folder, "tail")
    by_vi = ngspice.read_wrdata(folder / "tail_vi.txt")
    by_vp = ngspice.read_wrdata(folder / "tail_vp.txt")
    if by_vi.shape[0] != len(TAIL_VI) or by_vp.shape[0] != 3:
        raise FitError(f"tail run: {by_vi.shape[0]} vi points and {by_vp.shape[0]} vp points")
    slope_vp = (by_vp[2, 1] - by_vp[0, 1]) / (2 * TAIL_VP)
    return dict(vi=by_vi[:, 0], current=by_vi[:, 1], slope_vp=float(slope_vp),
                vcm=float(by_vp[1, 2]))


# Divider delay at the top band, full chain

def divider_deck(header, netlist, wait=DIVIDER_WAIT):
    p, s = divmod(FIT_DIVIDE, 4)
    stop = wait + (DIVIDER_CYCLES + 0.5) * FIT_DIVIDE / TOP_BAND_SLOWEST
    return (_head("model fit: divider delay at the top band", header, netlist)
            + _bias(["ibias_p", "ibias_i", "ibias_out"])
            + f"vvi vi 0 {VI_SETTLE}\nvvp vp vcm 0\n"
              "xvtoi vi vp vcm ibias_vtoi ictl vdd vcc 0 vtoi\n"
            + code_bits("band", BANDS - 1, 3) + code_bits("code", DUTY_CODE, 6)
            + code_bits("p", p - 6, 2) + code_bits("s", s, 2)
            + level("ref_idle", 0) + level("pfd_hold", 1)
            + "xring ictl band0 band1 band2 o1p o1n o2p o2n vdd vcc 0 ring\n"
              "xprescaler o2p o2n mc ibias_psc prescaler_p prescaler_n vdd vcc 0 prescaler\n"
              "xconvert prescaler_p prescaler_n ibias_c2c clk vdd vcc 0 cml2cmos\n"
              "xcounters clk p0 p1 s0 s1 fb mc vdd 0 counters\n"
              "xpfd ref_idle fb pfd_hold up upb dn dnb vdd 0 pfd\n"
              # fbdiv4's input as an estimate of its load
              "cw_fb fb 0 6f\n"
              "xdcc o1p o1n code0 code1 code2 code3 code4 code5 ibias_dcc 0 dcc_p dcc_n dcc_p dcc_n senp senn cmp\n"
              "+ vdd vcc 0 dcc\ncw_cmp cmp 0 10f\n"
              # The output buffer is its input capacitance, as in the ring deck. In place, its
              # input pair stopped the power-up at ff at 34.6 ns (NaN in xoutbuf.xqb): the
              # corrector's outputs sat 49 mV under vcc while the bias came up, and the pair's
              # collectors fell under its bases (Design failures, Output buffer's input pair at power-up).
              "cl_dcc_p dcc_p 0 80f\ncl_dcc_n dcc_n 0 80f\n"
            + ".control\nset num_threads=1\n"
            f"save v(o2p) v(o2n) v(clk) v(fb) {save_bias(BIAS_NODES)}\n"
            f"tran 2p {stop:.4e} 0 4p\n"
            f"wrdata divider.txt v(o2p)-v(o2n) v(clk) v(fb) {save_bias(BIAS_NODES)}\n"
            ".endc\n.end\n")


def divider_delays(t, o2, clk, fb, vdd, start):
    """Delay from the ring edge that clocks the last divider stage to each fb edge after
    start, and the ring edges counted between those fb edges."""
    ring_edges = measure.crossings(t, o2, 0.0, "rise")
    clk_edges = measure.crossings(t, clk, vdd / 2, "rise")
    fb_edges = measure.crossings(t, fb, vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > start]
    if fb_edges.size < 3:
        raise FitError(f"divider run: {fb_edges.size} feedback edges after {start:g} s, 3 needed")
    counts = [int(np.count_nonzero((ring_edges > a) & (ring_edges <= b)))
              for a, b in zip(fb_edges[:-1], fb_edges[1:])]
    delays = []
    for edge in fb_edges:
        clock = clk_edges[clk_edges < edge]
        ring = ring_edges[ring_edges < clock[-1]] if clock.size else ring_edges[:0]
        if ring.size == 0:
            raise FitError(f"divider run: no clock or ring edge before fb at {edge:g} s")
        delays.append(edge - ring[-1])
    return np.array(delays), counts


def fit_divider(header, netlist, work):
    """Delay from the ring edge that clocks the last divider stage to fb, and the count.

    The delays of successive fb edges must agree within DELAY_SETTLE; a run where they do
    not is repeated with a longer wait, SETTLE_TRIES runs at most.
    """
    folder = Path(work) / "divider"
    state = held_state(divider_deck(header, netlist), folder, HOLDS)
    for attempt in range(SETTLE_TRIES):
        wait = DIVIDER_WAIT + attempt * RING_WAIT_STEP
        restart(divider_deck(header, netlist, wait), state, folder, "divider")
        data = ngspice.read_wrdata(folder / "divider.txt")
        t, o2, clk, fb = (data[:, column] for column in range(4))
        delays, counts = divider_delays(t, o2, clk, fb, float(np.max(clk)), wait)
        spread = float(np.ptp(delays))
        if spread < DELAY_SETTLE:
            break
    else:
        raise FitError(f"divider run: the delays of successive fb edges spread by "
                       f"{spread * 1e12:.2f} ps {wait * 1e9:g} ns after release, "
                       f"{DELAY_SETTLE * 1e12:g} ps allowed")
    bias = {node: data[:, 4 + index] for index, node in enumerate(BIAS_NODES)}
    fb_edges = measure.crossings(t, fb, float(np.max(clk)) / 2, "rise")
    first = fb_edges[fb_edges > wait]
    moved = check_bias(state, t, bias, first[0], first[1])
    return dict(delay=float(np.median(delays)), counts=counts, spread=spread, wait=wait,
                bias_moved=moved)


# The corner

def header_value(header, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", header, re.MULTILINE)
    if not match:
        raise FitError(f"the corner's header sets no .param {name}")
    return float(match.group(1))


def ring_curves(rings, tail):
    """The tail current at vcm, and each band's frequency against the tail current about it,
    as a parabola [f2, f1, f0] through the ring runs' points.

    Every band's frequency follows the tail current alone, so the converter's DC curve
    carries it over the whole control window and gives the proportional share.
    """
    center = float(np.interp(tail["vcm"], tail["vi"], tail["current"]))
    curves = []
    for band in range(BANDS):
        current = np.array([ring["points"][band][0] for ring in rings])
        frequency = np.array([ring["points"][band][1] for ring in rings])
        curves.append(np.polyfit(current - center, frequency, 2))
    return center, curves


def fit_corner(header_path, netlist_path, work, report=None):
    """Every parameter of the loop model from simulations of this corner's netlist."""
    header_path, netlist_path, work = Path(header_path), Path(netlist_path), Path(work)
    for path in (header_path, netlist_path):
        if not path.is_file():
            raise FitError(f"no file {path}")
    header = header_path.read_text()
    vdd = header_value(header, "vdd")
    corner = os.environ.get("SIGNOFF_CORNER") or header.splitlines()[0].lstrip("* ").strip()
    work.mkdir(parents=True, exist_ok=True)

    # WORKERS ngspice at a time, the long ring and divider runs first
    with ThreadPoolExecutor(WORKERS) as pool:
        ring_job = pool.submit(fit_rings, header, netlist_path, work)
        divider_job = pool.submit(fit_divider, header, netlist_path, work)
        pump_job = pool.submit(fit_pump, header, netlist_path, work)
        tail_job = pool.submit(fit_tail, header, netlist_path, work)
        filter_job = pool.submit(fit_filter, header, netlist_path, work)
        rings, tail = ring_job.result(), tail_job.result()
        pump, divider = pump_job.result(), divider_job.result()
        c1, r, c2 = filter_job.result()

    points = {band: [ring["points"][band] for ring in rings] for band in range(BANDS)}
    vi_points = [float(vi) for vi in tail["vi"]]
    center, curves = ring_curves(rings, tail)
    band_frequency, alpha_p = [], []
    for curve in curves:
        band_frequency.append([float(np.polyval(curve, i - center)) for i in tail["current"]])
        slope = float(np.polyval(np.polyder(curve), 0.0))
        alpha_p.append(slope * tail["slope_vp"] / float(np.polyval(curve, 0.0)))

    parameters = LoopParameters(
        corner=corner, fref=FREF, vdd=vdd, vcm=tail["vcm"], c1=c1, r=r, c2=c2,
        t_on=pump["t_on"], divider_delay=divider["delay"], pump_code=PUMP_CODE,
        pulse_width=[float(w) for w in pump["pulse_width"]],
        charge_up_p=pump["charge_up_p"], charge_dn_p=pump["charge_dn_p"],
        charge_up_i=pump["charge_up_i"], charge_dn_i=pump["charge_dn_i"],
        vi_points=vi_points, band_frequency=band_frequency, alpha_p=alpha_p)
    if report is not None:
        report.update(pump=pump, divider=divider, tail=tail, points=points,
                      drift=max(ring["drift"] for ring in rings),
                      settling_ppm=max((ring["settling_ppm"] for ring in rings), key=abs),
                      ring_wait=max(ring["wait"] for ring in rings),
                      bias_moved=max([ring["bias_moved"] for ring in rings]
                                     + [pump["bias_moved"], divider["bias_moved"]]))
    return parameters
