#!/usr/bin/env python3
"""Loop bench: fitted settling runs at every N, then ten reference cycles on the transistor top."""

import json
import math
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txclock import fit, measure, model, ngspice  # noqa: E402
from txclock.ngspice import code_bits, level  # noqa: E402

FREF = 125e6
PERIOD = 1 / FREF
# N = 31 in CI: P = 7, S = 3, so both moduli of the prescaler are used
DIVIDE = int(os.environ.get("LOOP_N", "31"))
if not 26 <= DIVIDE <= 32:
    raise SystemExit(f"loop bench: N = {DIVIDE} from LOOP_N is outside 26 to 32")
DIVIDES = tuple(range(26, 33))
P, S = divmod(DIVIDE, 4)
LONG = os.environ.get("LOOP_LONG", "0")
if LONG not in ("0", "1"):
    raise SystemExit(f"loop bench: LOOP_LONG must be 0 or 1, not {LONG!r}")
LONG = LONG == "1"
VCM = 0.58
PUMP_CODE = 4
DUTY_CODE = 32
START_ERROR = 1e-9               # settling run at LOOP_N, whose phase step the model follows
OTHER_START_ERROR = 0.1e-9       # settling runs at the other N, for their static phase alone
TRANSISTOR_ERROR = 15e-12        # run on transistors alone
FREQUENCY_STEP = 1e-3            # reference step of the settling run at LOOP_N
# A part of 1.6 us at the other N once read -18.76 ps at ss, N = 30, with 0.84 ps of fitted
# tail left, where a run of 4.1 us read -13.79 ps; and at 2.6 us the same N's tail fit gave
# -129 ps with 116 ps of tail left where the run had settled at -13.62 ps (.ci/run of f6bf085):
# the tail fit misjudges a short record's slow drift both ways. So a run has settled where the
# mean of its last ten cycles has moved by under DRIFT_LIMIT from the ten cycles DRIFT_APART
# cycles before; otherwise it goes on by EXTENSION. The loop's own decays are at most about
# 200 ns, so after 50 cycles (400 ns) less than a sixth of that drift is left to come; a
# drift of a microsecond, as the bias's, shows as more than a quarter of what is left. The
# fitted tail is still printed. That 1.6 us run started about 0.9 ns from lock whatever its
# start error, because its power-up left the converter at other control levels (Design
# failures, Settling runs started off their preset); with the preset held in the power-up a
# run starts near its own start error.
SETTLE_TIME = 1.6e-6
OTHER_SETTLE_TIME = 1.6e-6
STEP_SETTLE_TIME = 1.6e-6
SETTLE_EXTENSIONS = 3
EXTENSION = 0.8e-6
DRIFT_APART = 50
# A settling run's static phase carries about 2.5 ps of numerical scatter (Design failures,
# Settling run's static phase against the time step), and at ff, N = 27 the means of ten
# cycles wandered by 1.2 to 2.4 ps over 4 us, so a drift within that is settled.
DRIFT_LIMIT = 2.5e-12
# Largest step of the settling runs. At tt, N = 30 the static phase read 6.46, 4.00, 6.68 and
# 7.36 ps at 25, 50, 100 and 200 ps, so the other N, whose static phase alone is read, run at
# 100 ps. The run at LOOP_N, whose response the model follows, keeps 50 ps: at 100 ps its 1 ns
# step crossed the settled phase near cycle 30 in place of 20 (Design failures, Settling run's
# static phase against the time step).
STEP_RESPONSE_TMAX = 50e-12
STATIC_TMAX = 100e-12

# The bench runs at most eleven ngspice at once, each on one core: eight of its own, of which
# six at most for the settling runs at other N, and the model fit's three. In CI the shared run
# slots (txclock.ngspice.run_slot) hold every bench to eight together.
PARALLEL_RUNS = 8
RUNS = threading.BoundedSemaphore(PARALLEL_RUNS)
OTHER_SETTLING_RUNS = threading.BoundedSemaphore(6)

# Corner from the sign-off command
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
VCC = float(os.environ.get("SIGNOFF_VCC", "2.5"))
WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop" / CORNER))

RING_HOLD = [("o2p", "o2n")]
TOP_HOLD = [("xtop.o2p", "xtop.o2n")]
BIAS_NODES = ("ibias_p", "ibias_i", "ibias_vtoi", "ibias_psc", "ibias_c2c", "ibias_dcc",
              "ibias_out", "vcm", "vwin_lo", "vwin_hi")


class StartError(RuntimeError):
    pass


class OutOfBand(ValueError):
    """A target frequency that the chosen band does not reach over the control window."""


def note(text):
    print(f"loop {CORNER}: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def complain(text):
    print(f"loop bench at {CORNER}: {text}", file=sys.stderr, flush=True)


def deck_head(title):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text() if "SIGNOFF_HEADER" in os.environ else None
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header is None or netlist is None:
        raise SystemExit("loop bench: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set "
                         "(run it through signoff sim or signoff run)")
    return (f"* {title}\n{header}\n.include {netlist}\n"
            f".include {ROOT / 'benches' / 'fitted_oscillator.spice'}\n")


# Held power-up and restart

def simulate(deck, folder, name, holds, state=None, presets=None):
    """Restart a deck from a held state, made here by its own power-up unless given; returns it.

    presets {node: volts} holds each node at its value by a source in the power-up alone, for
    the nodes that the restart sets by an .ic: without it the converter and the ring's input
    came up at other control levels and were still moving after the restart.
    """
    with RUNS:
        if state is None:
            state = ngspice.power_up(deck, folder, holds, presets=presets)
        ngspice.run(ngspice.restart_deck(deck, state), folder, name)
    return state


def bias_check(state, t, columns, start, stop, prefix=""):
    """Largest move of the bias nodes' time-weighted means over start to stop from the held state."""
    return ngspice.window_bias_moved(state, t, {prefix + node: columns[node] for node in BIAS_NODES},
                                     start, stop)


def bias_columns(data, first):
    return {node: data[:, first + index] for index, node in enumerate(BIAS_NODES)}


def bias_vectors(prefix=""):
    return " ".join(f"v({prefix}{node})" for node in BIAS_NODES)


def supplies():
    return "vvdd vdd 0 {vdd}\nvvcc vcc 0 {vcc}\n"


def held_until(release):
    """PFD hold, released before the first reference edge (None: released from the start).

    The PFD is held in reset alone, so that no feedback edge before the first reference
    edge is taken as a lead, and the preset vi and vp are kept.
    """
    source = ("0" if release is None else
              f"pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 50e-12:.6e} 0)")
    return (f"vhold_src hold_src 0 {source}\n"
            "xhold_a hold_b hold_src vdd 0 sg13g2_inv_1\nxhold_b hold hold_b vdd 0 sg13g2_inv_1\n")


def bias_block():
    return (level("enable", 1) + code_bits("pump_code", PUMP_CODE, 3)
            + "xbias enable pump_code0 pump_code1 pump_code2 ibias_p ibias_i ibias_vtoi ibias_psc\n"
              "+ ibias_c2c ibias_dcc ibias_out vcm vwin_lo vwin_hi vdd vcc 0 bias\n")


def ring_with_loads():
    """Ring with its prescaler and corrector loads (band bits from the deck).

    The level converter after the prescaler and the output buffer after the corrector are
    their input capacitances, as in the model fit's ring deck: the ring does not see past its
    own loads, and with the whole chain a ring run took three times as long.
    """
    return (code_bits("code", DUTY_CODE, 6)
            + level("mc_stub", 0) +
            "xring ictl band0 band1 band2 o1p o1n o2p o2n vdd vcc 0 ring\n"
            "xprescaler o2p o2n mc_stub ibias_psc prescaler_p prescaler_n vdd vcc 0 prescaler\n"
            "cl_prescaler_p prescaler_p 0 20f\ncl_prescaler_n prescaler_n 0 20f\n"
            # the output buffer as its input capacitance, so the averager takes the corrector's outputs
            "xdcc o1p o1n code0 code1 code2 code3 code4 code5 ibias_dcc 0 dcc_p dcc_n dcc_p dcc_n senp senn cmp\n"
            "+ vdd vcc 0 dcc\ncw_cmp cmp 0 10f\n"
            "cl_dcc_p dcc_p 0 80f\ncl_dcc_n dcc_n 0 80f\n")


def bias_sinks(names):
    """Consumers' diodes for bias outputs that no block of the run takes."""
    lines = ""
    for name in names:
        if name in ("ibias_p", "ibias_i", "ibias_vtoi"):
            lines += f"xsink_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u\n"
        else:
            lines += f"xsink_{name} {name} {name} 0 0 npn13G2 Nx=1\n"
    return lines


# Free-running ring

# Each ring run restarts from its own held power-up, and the release of the hold starts the
# ring. The ring and its bias still drift by about 190, 75 and 27 ppm in the three decades
# after 20 ns, so the first setting is read from 50 to 55 ns, after a check that 35 to 45 ns
# and 45 to 55 ns agree. The run then steps the band code (read 1 ns after the switch) or vi
# and vp (18 ns after the step, as in the osc bench) by smooth tanh steps, which set no
# breakpoints.
RING_START = 55e-9
RING_WINDOW = 5e-9
BAND_WAIT = 1e-9
CONTROL_WAIT = 18e-9
START_TOLERANCE = 1e-4
PRESCALE = 4                     # every fourth ring period is longer, so windows hold multiples of 4


def steps(values, times):
    """A smooth step expression through values, switching at times (the first value from 0)."""
    text = f"{values[0]:.6g}"
    for before, after, at in zip(values, values[1:], times):
        if after != before:
            text += f"{after - before:+.6g}*up({at:.6e})"
    return text


def stepped_bits(prefix, codes, times, width):
    """The bits of a code that steps through codes, each through two kit inverters."""
    lines = ""
    for bit in range(width):
        levels = [(code >> bit) & 1 for code in codes]
        lines += (f"blevel_{prefix}{bit} level_{prefix}{bit} 0 v={{vdd}}*({steps(levels, times)})\n"
                  f"xlevel_{prefix}{bit}_a level_{prefix}{bit}_b level_{prefix}{bit} vdd 0 sg13g2_inv_1\n"
                  f"xlevel_{prefix}{bit}_b {prefix}{bit} level_{prefix}{bit}_b vdd 0 sg13g2_inv_1\n")
    return lines


def ring_schedule(settings):
    """Switch times and measuring windows for a run through settings of (band, vi, vp)."""
    switches, windows = [], [(RING_START - RING_WINDOW, RING_START)]
    end = RING_START
    for before, after in zip(settings, settings[1:]):
        wait = BAND_WAIT if before[1:] == after[1:] else CONTROL_WAIT
        switches.append(end)
        windows.append((end + wait, end + wait + RING_WINDOW))
        end += wait + RING_WINDOW
    return switches, windows, end


def ring_deck(settings, name):
    switches, _, stop = ring_schedule(settings)
    bands, vis, vps = zip(*settings)
    return (deck_head(f"loop bench ring run through {len(settings)} settings")
            + ".func up(t0) {0.5*(1+tanh((time-t0)/10p))}\n"
            + supplies() + bias_block() + bias_sinks(["ibias_p", "ibias_i", "ibias_c2c", "ibias_out"])
            + f"bvi vi 0 v={steps(vis, switches)}\nbvp vp 0 v={steps(vps, switches)}\n"
            "xvtoi vi vp vcm ibias_vtoi ictl_in vdd vcc 0 vtoi\n"
            "vsense ictl_in ictl 0\n"
            + stepped_bits("band", bands, switches, 3) + ring_with_loads() +
            ".control\nset num_threads=1\n"
            f"save v(o1p) v(o1n) i(vsense) {bias_vectors()}\n"
            f"tran 2p {stop:.4e} 0 4p\n"
            f"wrdata {name}.txt v(o1p)-v(o1n) i(vsense) {bias_vectors()}\n"
            ".endc\n.end\n")


def ring_run(settings, tag):
    """Frequency and tail current at each setting of one ring run, after its start has settled."""
    folder = WORK / "ring" / tag
    state = simulate(ring_deck(settings, "ring"), folder, "ring", RING_HOLD)
    data = ngspice.read_wrdata(folder / "ring.txt")
    t, swing, current = data[:, 0], data[:, 1], data[:, 2]
    edges = measure.crossings(t, swing, 0.0, "rise")
    early = measure.window_frequency(edges, RING_START - 20e-9, RING_START - 10e-9, PRESCALE)
    late = measure.window_frequency(edges, RING_START - 10e-9, RING_START, PRESCALE)
    drift = late / early - 1
    if abs(drift) > START_TOLERANCE:
        raise StartError(f"the ring run {tag} was still drifting at its first reading "
                         f"({drift * 1e6:+.0f} ppm between 35 to 45 and 45 to 55 ns)")
    moved = bias_check(state, t, bias_columns(data, 3), RING_START - RING_WINDOW, RING_START)
    note(f"ring run {tag}: {drift * 1e6:+.1f} ppm between 35 to 45 and 45 to 55 ns, bias "
         f"{moved * 1e3:.3f} mV from the held state")
    _, windows, _ = ring_schedule(settings)
    return [(measure.window_frequency(edges, start, stop, PRESCALE),
             float(np.mean(current[(t >= start) & (t <= stop)]))) for start, stop in windows]


def ring_runs(runs):
    """Ring runs side by side, each a list of settings under a tag."""
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        return list(pool.map(lambda item: ring_run(*item), runs))


BAND_ORDER = [4, 0, 1, 2, 3, 5, 6, 7]


def search_band(frequency, target):
    """The band that the logic's search keeps for target, from each band's frequency at vcm."""
    low, high = 0, 7
    while low < high:
        middle = (low + high + 1) // 2
        if frequency[middle] > target:
            high = middle - 1
        else:
            low = middle
    candidates = [band for band in (low, low + 1) if 0 <= band <= 7]
    return min(candidates, key=lambda band: abs(frequency[band] - target))


def choose_bands(divides):
    """Band of each N, searched as the logic does on one run through every band at vcm."""
    results = ring_runs([([(band, VCM, VCM) for band in BAND_ORDER], "bands")])[0]
    frequency = {band: f for band, (f, _) in zip(BAND_ORDER, results)}
    for band in sorted(frequency):
        note(f"band {band} runs at {frequency[band] / 1e9:.4f} GHz at vcm (transistor ring)")
    return {n: search_band(frequency, n * FREF) for n in divides}


# vi at the ends of the control window, beside vcm: the parabola through the three gives the
# preset and the fitted oscillator (two settings more, at 0.45 and 0.70 V, made each fit run
# 147 ns long in place of 101 ns)
FIT_VI = (0.35, 0.80)


def fit_settings(band):
    # The run powers up at vi = vp = vcm: the power-up of band 4 at vi 0.70 V stopped at
    # 48 ns at tt with NaN in the output buffer's npn13G2 self-heating. The frequency follows
    # the tail current alone, so vi steps over the control window give the whole curve, and
    # vp, which moves the same current, needs no run of its own.
    return [(band, VCM, VCM)] + [(band, vi, VCM) for vi in FIT_VI]


def oscillator_fit(band, measured):
    """Ring frequency against its tail current from {setting: (frequency, current)}."""
    settings = [(band, vi, VCM) for vi in sorted(FIT_VI + (VCM,))]
    results = [measured[setting] for setting in settings]
    frequency = np.array([f for f, _ in results])
    current = np.array([i for _, i in results])
    center = float(np.mean(current))
    f2, f1, f0 = np.polyfit(current - center, frequency, 2)
    residual = np.max(np.abs(np.polyval([f2, f1, f0], current - center) - frequency) / frequency)
    vi_points = np.array([s[1] for s in settings])
    note(f"fit of band {band}: {len(settings)} settings in one ring run, largest residual "
         f"{residual * 100:.3f}%")
    for (_, vi, vp), (f, i) in zip(settings, results):
        note(f"  vi {vi:.3f} V, vp {vp:.3f} V: ictl {i * 1e6:.1f} uA, {f / 1e9:.4f} GHz")
    return dict(f0=f0, f1=f1, f2=f2, i0=center, vi_curve=(vi_points, frequency))


def fit_oscillators(bands):
    """The oscillator fit of each band, from one ring run each, all side by side."""
    runs = [(fit_settings(band), f"fit{band}") for band in sorted(set(bands))]
    results = ring_runs(runs)
    measured = {}
    for (settings, _), values in zip(runs, results):
        for setting, value in zip(settings, values):
            measured.setdefault(setting, value)
    return {band: oscillator_fit(band, measured) for band in sorted(set(bands))}


def vi_for(target, curve):
    vi_points, frequency = curve
    if not (frequency.min() <= target <= frequency.max()):
        raise OutOfBand(f"{target / 1e9:.4f} GHz lies outside the chosen band over vi "
                        f"{vi_points.min():.2f} to {vi_points.max():.2f} V "
                        f"({frequency.min() / 1e9:.4f} to {frequency.max() / 1e9:.4f} GHz)")
    # a parabola through the three settings nearest the target: the tuning curve bends, and
    # a straight line between settings left the preset 2.4 to 3.2 mV under the settled vi at ff
    # (.ci/run of 7e283e6), which the settling runs then had to pull in
    nearest = np.argsort(np.abs(frequency - target))[:3]
    curve = np.polyfit((frequency[nearest] - target) / 1e9, vi_points[nearest], 2)
    return float(curve[-1])


def vi_slope(vi, curve):
    vi_points, frequency = curve
    return float(np.interp(vi, vi_points, np.gradient(frequency, vi_points)))


# Settling run: PFD, pumps, filter, converter and bias on transistors

FIRST_REFERENCE = 10e-9
# The source's ramp starts REFERENCE_LEAD ahead of the PFD's reference edge (half its ramp and
# the refbuf), and the fitted oscillator's edge reaches fb FEEDBACK_DELAY after its phase crosses
# (two kit inverters): a settling run at tt with a lead of 0.3 ns and no feedback delay started
# 0.30 ns from lock at the PFD where 0.1 ns was asked for, with its reference edge at 9.858 ns
# and its feedback edge at 10.159 ns.
REFERENCE_LEAD = 0.158e-9
FEEDBACK_DELAY = 0.059e-9
RAMP = 125e-12                   # 100 ps from 10 to 90%


def reference_starts(stop, step_time=None, relative_step=0.0):
    """Start times of the reference source's rising ramps up to stop, and the index of the edge
    after which the period is shorter by relative_step (None without a step)."""
    first = FIRST_REFERENCE - REFERENCE_LEAD
    count = int(math.floor((stop - first) / PERIOD)) + 1
    starts = first + PERIOD * np.arange(count)
    if step_time is None:
        return starts, None
    step = int(math.ceil((step_time - first) / PERIOD))
    if not 0 < step < count - 1:
        raise ValueError(f"a reference step at {step_time:g} s lies outside the run to {stop:g} s")
    shorter = PERIOD / (1 + relative_step)
    after = starts[step] + shorter * np.arange(1, int((stop - starts[step]) / shorter) + 1)
    return np.concatenate((starts[:step + 1], after)), step


def reference_pwl(starts):
    """The reference source as a PWL through 50 ohm and refbuf, with 125 ps ramps."""
    points = ["0 0"]
    periods = np.diff(np.append(starts, starts[-1] + PERIOD))
    for start, period in zip(starts, periods):
        high = period / 2 - RAMP
        points += [f"{start:.7e} 0", f"{start + RAMP:.7e} {{vdd}}",
                   f"{start + RAMP + high:.7e} {{vdd}}", f"{start + 2 * RAMP + high:.7e} 0"]
    lines = ["vref_src ref_src 0 pwl(" + " ".join(points[:8])]
    lines += ["+ " + " ".join(points[k:k + 8]) for k in range(8, len(points), 8)]
    return "\n".join(lines) + ")\nrref_src ref_src ref_in 50\nxrefbuf ref_in ref vdd 0 refbuf\n"


def core_loop():
    return ("xpfd ref fb hold up upb dn dnb vdd 0 pfd\n"
            "xpump_p up upb dn dnb ibias_p vp vdd 0 pump\n"
            "xpump_i up upb dn dnb ibias_i vi vdd 0 pump\n"
            "xfilter vi vp vcm filter_hold vdd 0 loopfilter\n"
            "xwindow vi ref vwin_lo vwin_hi vi_low vi_high vdd 0 vwin\n"
            "cw_vi_low vi_low 0 10f\ncw_vi_high vi_high 0 10f\n"
            "xvtoi vi vp vcm ibias_vtoi ictl vdd vcc 0 vtoi\n")


def settle_deck(divide, oscillator, vi0, starts, stop, name, start_error=START_ERROR,
                first=True, step=STEP_RESPONSE_TMAX):
    """A settling run's deck from the held power-up (first), or a part of it that goes on
    from the end state of the part before, with the PFD running and no preset of its own.
    Every part writes its end state."""
    # the first feedback edge comes start_error after the first reference edge
    phase = -2 * np.pi * (FIRST_REFERENCE + start_error - FEEDBACK_DELAY) / PERIOD
    presets = (ngspice.loopfilter_ic(vi0, VCM)
               + f".ic v(xoscillator.x)={np.cos(phase):.6f} v(xoscillator.y)={np.sin(phase):.6f}\n")
    return (deck_head(f"loop bench settling run, fitted ring and dividers, N = {divide}")
            + supplies() + bias_block() + reference_pwl(starts)
            + held_until(FIRST_REFERENCE - 3e-9 if first else None) + level("filter_hold", 0)
            + bias_sinks(["ibias_psc", "ibias_c2c", "ibias_dcc", "ibias_out"])
            + core_loop()
            + "xoscillator ictl fb vdd 0 fitted_oscillator "
              f"f0={oscillator['f0']:.9e} f1={oscillator['f1']:.9e} f2={oscillator['f2']:.9e} "
              f"i0={oscillator['i0']:.9e} divide={divide}\n"
            + (presets if first else "")
            + # Under trap this deck stopped at a reference edge near 1.1 us on a Newton
              # failure in the bandgap's npn13G2, so it integrates with gear. The ring here is
              # the fitted stand-in, whose edges come from a smooth tanh.
              ".option method=gear\n"
              ".control\nset num_threads=1\n"
              f"save v(ref) v(fb) v(vi) v(vp) {bias_vectors()}\n"
              f"tran 5p {stop:.9e} 0 {step:g}\n"
              f"wrdata {name}.txt v(ref) v(fb) v(vi) v(vp) {bias_vectors()}\n"
              "wrnodev end.ic\n"
              ".endc\n.end\n")


def edges(t, v):
    return measure.crossings(t, v, VDD / 2, "rise")


def settling_record(errors, step_edge):
    """A settling run's errors split at a reference step: the phase step's, up to the last edge
    of the old spacing, and the frequency step's, from that edge on (None without a step)."""
    if step_edge is None:
        return errors, None
    # errors start at the PFD's second reference edge
    if not 0 < step_edge < errors.size:
        raise measure.MeasureError(f"the reference step at edge {step_edge} lies outside the "
                                   f"{errors.size} measured errors")
    return errors[:step_edge], errors[step_edge - 1:]


def quiet_end(starts, time):
    """Three quarters of a period after the last reference start that leaves that much room
    before time: the reference is low, the PFD and the pumps idle, and the loop in lock has
    no feedback edge near, so a part ending there hands over a quiet state."""
    index = int(np.searchsorted(starts, time - 0.75 * PERIOD, side="right")) - 1
    if not 0 <= index < starts.size - 1:
        raise ValueError(f"no reference start before {time:g} s")
    return float(starts[index] + 0.75 * (starts[index + 1] - starts[index]))


def settle(divide, band, oscillator, vi0, frequency_step=False):
    """Settling run from a phase step, in parts, each going on from the end state of the one
    before, until it has settled: a drift under DRIFT_LIMIT (at most SETTLE_EXTENSIONS parts
    more).

    At LOOP_N the run starts START_ERROR from lock and runs SETTLE_TIME first; at the other N,
    whose static phase alone is read, OTHER_START_ERROR and OTHER_SETTLE_TIME. With
    frequency_step, once the phase step has settled the run goes on with the reference
    FREQUENCY_STEP faster from the first edge of the next part, until that has settled too.
    """
    own = divide == DIVIDE
    start_error = START_ERROR if own else OTHER_START_ERROR
    root = WORK / "settle" / f"n{divide}"
    horizon = (SETTLE_TIME if own else OTHER_SETTLE_TIME) + (STEP_SETTLE_TIME if frequency_step else 0.0)
    horizon += (SETTLE_EXTENSIONS + 2) * EXTENSION
    step_time, target, begin, end_state, held = None, SETTLE_TIME if own else OTHER_SETTLE_TIME, 0.0, None, None
    parts, extensions, started = [], 0, time.time()
    while True:
        starts, step = reference_starts(horizon, step_time, FREQUENCY_STEP)
        stop = quiet_end(starts, target)
        inside = starts[(starts > begin) & (starts < stop)] - begin
        folder = root / f"part{len(parts)}"
        deck = settle_deck(divide, oscillator, vi0, inside, stop - begin, "settle", start_error,
                           first=not parts, step=STEP_RESPONSE_TMAX if own else STATIC_TMAX)
        if not parts:
            held = simulate(deck, folder, "settle", holds=[], presets={"vi": vi0, "vp": VCM})
        else:
            with RUNS:
                ngspice.run(ngspice.restart_deck(deck, end_state), folder, "settle")
        end_state = ngspice.read_state(folder / "end.ic")
        data = ngspice.read_wrdata(folder / "settle.txt")
        data[:, 0] += begin
        if parts:
            # a part starts where the one before ended; wrdata's rounding of that end time can
            # put it a few fs after the new part's first point, which repeats the same state
            data = data[data[:, 0] > parts[-1][-1, 0]]
        parts.append(data)
        begin = stop
        data = np.concatenate(parts)
        t = data[:, 0]
        ref, fb = edges(t, data[:, 1]), edges(t, data[:, 2])
        errors, stepped = settling_record(measure.phase_errors(ref[1:], fb), step)
        decay = measure.settling_tail(errors, PERIOD)
        minutes = (time.time() - started) / 60
        note(f"N = {divide}: settling run of {stop * 1e6:.2f} us in {len(parts)} part(s) took "
             f"{minutes:.1f} min; error {errors[0] * 1e12:.0f} ps at the first edge, "
             f"{decay.final * 1e12:.2f} ps fitted final, "
             f"{decay.tail * 1e12:.3f} ps of tail left (main decay {decay.tau * 1e9:.0f} ns, slow "
             f"term {decay.slow_tail * 1e12:+.3f} ps with {decay.slow_tau * 1e9:.0f} ns)")
        drift = measure.window_drift(errors, DRIFT_APART)
        note(f"N = {divide}: last ten cycles moved {drift * 1e12:.3f} ps from the ten "
             f"{DRIFT_APART} cycles before")
        settled = drift < DRIFT_LIMIT
        step_settled = False
        if stepped is not None and stepped.size >= 150:
            step_decay = measure.settling_tail(stepped, PERIOD)
            step_drift = measure.window_drift(stepped, DRIFT_APART)
            step_settled = step_drift < DRIFT_LIMIT
            note(f"N = {divide}: frequency step of {FREQUENCY_STEP * 100:g}% at "
                 f"{ref[step + 1] * 1e6:.3f} us, peak "
                 f"{stepped[np.argmax(np.abs(stepped - stepped[-1]))] * 1e12:.1f} ps, "
                 f"{step_decay.tail * 1e12:.3f} ps of tail left, last ten cycles moved "
                 f"{step_drift * 1e12:.3f} ps")
        if settled and frequency_step and step_time is None:
            # the phase step has settled: the reference steps from the next part's first edge
            step_time, target = stop, stop + STEP_SETTLE_TIME
            continue
        if settled and (not frequency_step or step_settled):
            # vi, vp and the bias over the phase step's last ten cycles, at the nominal reference
            last = errors.size
            window = (t >= ref[last - 10]) & (t <= ref[last])
            moved = bias_check(held, t, bias_columns(data, 5), ref[last - 10], ref[last])
            return dict(errors=errors, stepped=stepped, minutes=minutes, stop=stop, decay=decay,
                        static=float(np.mean(errors[-10:])), band=band, vi0=vi0, bias=moved,
                        vi=float(np.mean(data[window, 3])), vp=float(np.mean(data[window, 4])))
        extensions += 1
        if extensions > SETTLE_EXTENSIONS:
            raise StartError(f"the settling run at N = {divide} had not settled to "
                             f"{DRIFT_LIMIT * 1e12:g} ps of drift over {DRIFT_APART} cycles after "
                             f"{SETTLE_EXTENSIONS} extensions")
        target = stop + EXTENSION


def settle_other(*arguments):
    """A settling run at another N, for its static phase, which leaves cores to the runs that
    the top's figures wait for."""
    with OTHER_SETTLING_RUNS:
        return settle(*arguments)


# Run on transistors alone, on the IP's top

TOP = ROOT / "spice" / "txclock.spice"
# The probe ends, and each of its parts, while the reference is low (its edges at 2 ns and
# every period after), so that a run that goes on from its end state starts as quiet as the
# reference allows; the ring runs on, and a part restarted at 64 ns at tt kept the ring's
# crossings within 0.13 ps and the feedback edges within 0.09 ps of one run.
PROBE_LENGTH = 105e-9
PROBE_EXTENSION = 32e-9
PROBE_PARTS = 2
# A run that goes on from an end state dipped by about 25 ppm over its first 10 ns at ss, and
# recovered over about 15 ns (runs on the top at a 5 ps step; Design failures, Restart dip
# before the release), so the late and early runs release the loop after 22 ns.
PAIR_LEAD = 22e-9                # the late and early runs' first feedback edge after their start
# After its end state the probe runs on for PROBE_TAIL, so that the feedback edges around the
# late and early runs' release are the probe's own: extrapolated at its mean feedback period
# they sat 1.0 ps from the runs' at tt, whose feedback periods move by 2 ps from one to the next.
PROBE_TAIL = 40e-9
SETTLE_STEP_CYCLES = 8
SETTLE_TOLERANCE = 2e-5          # ring frequency against its final value
PROBE_PERIODS = 4
HALVES_TOLERANCE = 3e-5
EDGE_TOLERANCE = 2e-12           # last feedback edge before the release, against the probe's
COMMON_TOLERANCE = 5e-12         # first common error after the release, against the settled phase
LONG_CYCLES = 48


def drive(name, value):
    """A bench level through two kit inverters on the bench's own supply."""
    return level(name, value).replace(" vdd 0 sg13g2_inv_1", " drv 0 sg13g2_inv_1")


def drive_bits(prefix, value, width):
    return code_bits(prefix, value, width).replace(" vdd 0 sg13g2_inv_1", " drv 0 sg13g2_inv_1")


def kit_cells(names):
    """The kit's own netlists of standard cells that no listed block brings along."""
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




def top_deck(band, vi, ref_delay, release, stop, name, vp=None, period=PERIOD, preset=True):
    """The analog top with its bench; the reference runs at period from ref_delay.

    With preset, vi (and vp) are set by an .ic; a run that goes on from another's end state
    has none. Every run writes its end state.
    """
    preset = ngspice.loopfilter_ic(vi, vp, "xtop.").rstrip("\n") if preset else ""
    return (f"* loop bench on transistors, analog top, band {band}, N = {DIVIDE}\n"
            + Path(os.environ["SIGNOFF_HEADER"]).read_text() + "\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n.include {TOP}\n"
            + kit_cells(["sg13g2_or2_1", "sg13g2_dfrbp_1"])
            # the IP's supplies apart from the bench's drivers and loads, so power is the IP's own
            + "vvdd vdd 0 {vdd}\nvvcc vcc 0 {vcc}\nvdrv drv 0 {vdd}\n"
            + f"vref_src ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 125p 125p "
              f"{period / 2 - 125e-12:.6e} {period:.6e})\n"
              "rref_src ref_src ref_in 50\n"
            + drive("enable", 1) + drive("hold", 0) + drive_bits("band", band, 3)
            + drive_bits("p", P - 6, 2) + drive_bits("s", S, 2)
            + drive_bits("pump_code", PUMP_CODE, 3) + drive_bits("code", DUTY_CODE, 6)
            + f"vpfd_hold_src pfd_hold_src 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} "
              f"{release + 50e-12:.6e} 0)\n"
              "xpfd_hold_a pfd_hold_b pfd_hold_src drv 0 sg13g2_inv_1\n"
              "xpfd_hold_b pfd_hold pfd_hold_b drv 0 sg13g2_inv_1\n"
            + "xtop ref_in enable hold pfd_hold band0 band1 band2 p0 p1 s0 s1\n"
              "+ pump_code0 pump_code1 pump_code2 code0 code1 code2 code3 code4 code5\n"
              "+ outp outn ref fb4 cmp vi_low vi_high vdd vcc 0 txclock\n"
            # serializer and its route on each output side
              "cserializer_p outp 0 50f\ncserializer_n outn 0 50f\ncw_outp outp 0 30f\ncw_outn outn 0 30f\n"
            # logic inputs: ref clocks the capture flops, the rest are their data pins
              "xcapture_fb4 q_fb4 qb_fb4 ref fb4 drv drv 0 sg13g2_dfrbp_1\n"
              "xcapture_cmp q_cmp qb_cmp ref cmp drv drv 0 sg13g2_dfrbp_1\n"
              "xcapture_low q_low qb_low ref vi_low drv drv 0 sg13g2_dfrbp_1\n"
              "xcapture_high q_high qb_high ref vi_high drv drv 0 sg13g2_dfrbp_1\n"
              "cw_ref ref 0 40f\ncw_fb4 fb4 0 20f\ncw_cmp cmp 0 10f\ncw_vi_low vi_low 0 10f\n"
              "cw_vi_high vi_high 0 10f\n"
            + preset + "\n"
            # The largest step is 4 ps, as in the ring runs: at 5 ps the ring on the top at ff,
            # band 3 wandered by 30 to 60 ppm about its final frequency every 30 to 70 ns, and
            # at 4 and 3 ps it settled smoothly (Design failures, Probe wander at a 5 ps step).
            # The probe measures the ring in the same runs as the late and early runs take it.
            ".control\nset num_threads=1\n"
            "save v(ref) v(xtop.fb) v(xtop.o2p) v(xtop.o2n) i(vvdd) i(vvcc) v(xtop.vi) v(xtop.vp) "
            f"v(xtop.vcm) {bias_vectors('xtop.')}\n"
            f"tran 2p {stop:.9e} 0 4p\n"
            f"wrdata {name}.txt v(ref) v(xtop.fb) v(xtop.o2p)-v(xtop.o2n) i(vvdd) i(vvcc) "
            f"v(xtop.vi) v(xtop.vp) v(xtop.vcm) {bias_vectors('xtop.')}\n"
            "wrnodev end.ic\n"
            ".endc\n.end\n")


def top_powerup(deck):
    """The one held power-up of the top that the probe and every later run restart from,
    with the deck that it was made from."""
    with RUNS:
        return ngspice.power_up(deck, WORK / "transistor" / "powerup", TOP_HOLD), deck


def require_same_powerup(deck, reference):
    """Stop unless deck's power-up is the reference deck's, source for source."""
    if ngspice.powerup_deck(deck, TOP_HOLD) != ngspice.powerup_deck(reference, TOP_HOLD):
        raise StartError("a run on the top would power up otherwise than the probe, so its "
                         "divider could start from another state")


def top_run(deck, folder, name, state, begin=0.0):
    """A run on the top restarted from state (held, or another run's end) at time begin of
    the whole record; its times are the record's, and its end state comes back with it."""
    started = time.time()
    simulate(deck, folder, name, TOP_HOLD, state)
    data = ngspice.read_wrdata(Path(folder) / f"{name}.txt")
    return dict(t=data[:, 0] + begin, ref=data[:, 1], fb=data[:, 2], ring=data[:, 3],
                vdd_current=-data[:, 4], vcc_current=-data[:, 5], vi=data[:, 6], vp=data[:, 7],
                vcm=data[:, 8], bias=bias_columns(data, 9), minutes=(time.time() - started) / 60,
                end=ngspice.read_state(Path(folder) / "end.ic"))


def joined(first, second):
    """Two runs' records, the second going on from the first's end, as one."""
    keys = ("t", "ref", "fb", "ring", "vdd_current", "vcc_current", "vi", "vp", "vcm")
    # the second's first point repeats the first's end, which wrdata's rounding can put after it
    later = second["t"] > first["t"][-1]
    record = {key: np.concatenate((first[key], second[key][later])) for key in keys}
    record["bias"] = {node: np.concatenate((first["bias"][node], second["bias"][node][later]))
                      for node in first["bias"]}
    record.update(minutes=first["minutes"] + second["minutes"], end=second["end"])
    return record


def reference_low_at(run, time_point):
    if np.interp(time_point, run["t"], run["ref"]) > 0.1 * VDD:
        raise StartError(f"the reference is not low at {time_point * 1e9:.1f} ns, where a run "
                         "goes on from the probe's end")


def ring_settling(t, ring):
    """Time from which the ring's frequency stays within SETTLE_TOLERANCE of its final value.

    Each window holds exactly DIVIDE ring cycles, because the divider's modulus switching
    bends the ring's phase in a pattern that repeats every feedback period (about 250 ppm
    between quarter periods at tt), and only whole periods average it out.
    """
    crossings = measure.crossings(t, ring, 0.0, "rise")
    settled, final, offsets = measure.frequency_settling(crossings, DIVIDE, SETTLE_TOLERANCE)
    steps = np.arange(0, offsets.size, SETTLE_STEP_CYCLES)
    return settled, final, offsets[steps], crossings[steps], crossings


def probe(crossings, settle_time):
    """Ring frequency over whole feedback periods after settling, with its halves compared."""
    return measure.frequency_halves(crossings, settle_time, DIVIDE, PROBE_PERIODS)


def require_settled(halves, what):
    """Stop where two halves of a ring record disagree by more than HALVES_TOLERANCE."""
    if abs(halves) > HALVES_TOLERANCE:
        raise StartError(f"{what} differ by {halves * 1e6:+.1f} ppm, more than "
                         f"{HALVES_TOLERANCE * 1e6:.0f} ppm, so the ring is still drifting")


def refbuf_delay(run, first_edge):
    ref = edges(run["t"], run["ref"])
    if ref.size < 1:
        raise StartError("the probe run gave no reference edge at the PFD")
    source = first_edge + 62.5e-12 + np.arange(ref.size) * PERIOD
    return float(np.median(ref - source))


def whole_loop_probe(band, vi, target, powered=None):
    """Probe with the PFD held: settling time, the whole loop's feedback period and edges.

    The probe restarts from the held power-up of the top, made from the probe's deck (or given
    as powered, a state with the deck that made it, whose power-up must be the probe's), and
    goes on in parts of PROBE_EXTENSION from its own end state until the ring has settled with
    PROBE_PERIODS feedback periods after it. The late and early runs go on from the probe's
    end with the probe's vi, their reference at the probe's feedback period, so the loop is
    released in frequency lock at feedback edges that continue the probe's.
    """
    reference = top_deck(band, vi, 2e-9, 1.0, PROBE_LENGTH, "probe")
    state, powered_deck = top_powerup(reference) if powered is None else powered
    require_same_powerup(powered_deck, reference)
    run, length = None, 0.0
    for part in range(PROBE_PARTS):
        if run is None:
            piece = top_run(reference, WORK / "transistor" / "probe", "probe", state)
            length = PROBE_LENGTH
        else:
            delay = (2e-9 - length) % PERIOD
            deck = top_deck(band, vi, delay, 1.0, PROBE_EXTENSION, "probe", preset=False)
            piece = top_run(deck, WORK / "transistor" / f"probe{part}", "probe", run["end"], length)
            length += PROBE_EXTENSION
        run = piece if run is None else joined(run, piece)
        settle_time, final, offsets, times, crossings = ring_settling(run["t"], run["ring"])
        note(f"probe of {length * 1e9:.0f} ns in {part + 1} part(s) took {run['minutes']:.1f} min: "
             f"vi {vi:.6f} V, ring within {SETTLE_TOLERANCE * 1e6:.0f} ppm of its final "
             f"{final / 1e9:.6f} GHz from {settle_time * 1e9:.1f} ns")
        note("  ring offset over one feedback period of cycles, ppm at ns: "
             + " ".join(f"{offset * 1e6:.0f}@{time * 1e9:.0f}" for offset, time in zip(offsets, times)))
        note(f"  vp - vcm {1e3 * (run['vp'][-1] - run['vcm'][-1]):+.3f} mV, vi moved "
             f"{1e3 * (run['vi'][-1] - run['vi'][0]):+.3f} mV over the probe")
        result = probe(crossings, settle_time)
        if result:
            break
        note(f"fewer than {PROBE_PERIODS} feedback periods after {settle_time * 1e9:.1f} ns, "
             "probe goes on")
    else:
        raise StartError(f"the whole loop's ring had not settled with {PROBE_PERIODS} feedback "
                         f"periods left in a {length * 1e9:.0f} ns probe")
    reference_low_at(run, length)
    deck = top_deck(band, vi, (2e-9 - length) % PERIOD, 1.0, PROBE_TAIL, "probe", preset=False)
    tail = top_run(deck, WORK / "transistor" / "probe_tail", "probe", run["end"], length)
    offset = result["frequency"] / target - 1
    moved = bias_check(state, run["t"], run["bias"], settle_time, run["t"][-1], "xtop.")
    note(f"probe: {result['periods']} feedback periods of ring cycles after "
         f"{settle_time * 1e9:.1f} ns, ring {result['frequency'] / 1e9:.6f} GHz "
         f"({offset * 1e6:+.1f} ppm), halves differ by {result['halves'] * 1e6:+.1f} ppm, bias "
         f"{moved * 1e3:.3f} mV from the held state")
    require_settled(result["halves"], "the probe's halves")

    # The late and early runs keep the probe's vi: a vi moved by the ring-alone slope put
    # their edges 9.9 ps (ss) and 2.1 ps (ff) from the probe's scaled ones, because the ring
    # still settles after t = 0 (.ci/run of 7e283e6).
    whole = joined(run, tail)
    fb = edges(whole["t"], whole["fb"])
    return dict(vi=vi, frequency=result["frequency"], period=DIVIDE / result["frequency"],
                fb=fb, settle_time=settle_time, state=state, deck=reference, end=run["end"],
                length=length, ring=crossings, refbuf=refbuf_delay(run, 2e-9),
                minutes=whole["minutes"])


def expected_edges(preset, count=4):
    """The probe's feedback edges with its tail's, and count more after them at its feedback
    period, where a run that goes on from the probe's end state has them."""
    fb = preset["fb"]
    return np.concatenate((fb, fb[-1] + preset["period"] * np.arange(1, count + 1)))


def release_plan(fb, after, origin, period, refbuf, settled, offsets):
    """The index of the first feedback edge after release, the first whose edge before it lies
    after `after`, and for each offset the PFD's reference edge and the source's delay, from
    origin, that put the first error at settled + offset."""
    later = np.nonzero(fb[:-1] >= after)[0]
    if later.size == 0:
        raise StartError(f"no feedback edge after {after * 1e9:.2f} ns to release the loop at")
    first = int(later[0]) + 1
    plans = []
    for offset in offsets:
        aligned = fb[first] - settled - offset
        ref_delay = aligned - refbuf - 62.5e-12 - origin
        ref_delay -= period * np.floor((ref_delay - 1e-9) / period)
        plans.append((aligned, ref_delay))
    return first, plans


def released_run(tag, data, release, cycles, lead=None):
    """Phase errors, count, power and start of one run released at release; lead holds the
    ring's rising crossings of the run that this one goes on from."""
    t = data["t"]
    rising = measure.crossings(t, data["ring"], 0.0, "rise")
    if lead is not None:
        rising = np.concatenate((lead[lead < t[0]], rising))
    held = measure.frequency_halves(rising[rising <= release][-2 * DIVIDE - 1:], 0.0, DIVIDE, 2)
    if held is None:
        raise StartError(f"the {tag} run has fewer than two feedback periods of ring cycles "
                         "before its release")
    require_settled(held["halves"], f"the {tag} run's two feedback periods before its release")
    ref, fb = edges(t, data["ref"]), edges(t, data["fb"])
    before = fb[fb < release]
    if before.size == 0:
        raise StartError(f"the {tag} run has no feedback edge before its release")
    ref = ref[ref > release]
    errors = measure.phase_errors(ref, fb)
    if errors.size != cycles + 1:
        raise StartError(f"the {tag} run gave {errors.size} reference edges after its release, "
                         f"{cycles + 1} expected")
    fb_window = fb[fb > ref[0] - PERIOD / 2]
    power = (measure.mean_power(t, data["vdd_current"], VDD, ref[1], ref[-1])
             + measure.mean_power(t, data["vcc_current"], VCC, ref[1], ref[-1]))
    return dict(errors=errors, edge=float(before[-1]), power=power,
                count=measure.count_error(rising, fb_window, DIVIDE, min(cycles, 10)),
                window=(ref[1], ref[-1]))


def main_pair(band, preset, settled):
    """Runs released TRANSISTOR_ERROR late and early against the settled phase, side by side,
    each going on from the probe's end state."""
    start, period = preset["length"], preset["period"]
    fb = expected_edges(preset)
    first, plans = release_plan(fb, start + PAIR_LEAD, start, period, preset["refbuf"], settled,
                                (TRANSISTOR_ERROR, -TRANSISTOR_ERROR))
    stop = max(aligned for aligned, _ in plans) + 10.5 * period
    items = []
    for tag, (aligned, ref_delay) in zip(("late", "early"), plans):
        release = aligned - 3e-9
        deck = top_deck(band, preset["vi"], ref_delay, release - start, stop - start, tag,
                        period=period, preset=False)
        items.append((tag, deck, release))

    def run(item):
        tag, deck, _ = item
        return top_run(deck, WORK / "transistor" / tag, tag, preset["end"], start)

    with ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(run, items))
    results = {}
    for (tag, _, release), data in zip(items, runs):
        result = released_run(tag, data, release, 10, preset["ring"])
        moved = bias_check(preset["state"], data["t"], data["bias"], *result["window"], "xtop.")
        results[tag] = result
        note(f"{tag} run from {start * 1e9:.1f} to {stop * 1e9:.1f} ns took "
             f"{data['minutes']:.1f} min, PFD released at {release * 1e9:.2f} ns, last feedback "
             f"edge before it at {result['edge'] * 1e9:.4f} ns (expected from the probe "
             f"{fb[first - 1] * 1e9:.4f} ns), power {result['power'] * 1e3:.2f} mW, "
             f"bias {moved * 1e3:.3f} mV from the held state")
        note(f"  phase errors, ps: " + " ".join(f"{e * 1e12:.1f}" for e in result["errors"]))
    return results, float(fb[first - 1])


def start_problems(probe_edge, run_edges, late, early, settled):
    """Reasons why a late and early pair did not start where the probe left the loop.

    run_edges holds each run's last feedback edge before its release by name, and probe_edge
    the probe's at the same place. The list is empty when every edge lies within
    EDGE_TOLERANCE of the probe's and the runs' first common error within COMMON_TOLERANCE of
    the settled phase.
    """
    values = [probe_edge, settled] + list(run_edges.values())
    if not run_edges or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise measure.MeasureError(f"a start edge or the settled phase is missing or not a number: "
                                   f"probe {probe_edge!r}, runs {run_edges!r}, settled {settled!r}")
    late, early = np.asarray(late, dtype=float), np.asarray(early, dtype=float)
    if late.size == 0 or early.size == 0 or not np.isfinite(late[0]) or not np.isfinite(early[0]):
        raise measure.MeasureError("a run has no first phase error")
    problems = []
    for name, edge in run_edges.items():
        if abs(edge - probe_edge) > EDGE_TOLERANCE:
            problems.append(f"the {name} run's last feedback edge before its release lies "
                            f"{(edge - probe_edge) * 1e12:+.1f} ps from the probe's, more than "
                            f"{EDGE_TOLERANCE * 1e12:g} ps")
    common = 0.5 * (late[0] + early[0])
    if abs(common - settled) > COMMON_TOLERANCE:
        problems.append(f"the runs' first common error {common * 1e12:+.1f} ps lies "
                        f"{(common - settled) * 1e12:+.1f} ps from the settled phase, more than "
                        f"{COMMON_TOLERANCE * 1e12:g} ps")
    return problems


def long_run(band, preset, settled, slope):
    """The top restarted with the settling run's vi, vp and phase for LONG_CYCLES cycles."""
    frequency = preset["frequency"] + slope * (settled["vi"] - preset["vi"])
    fb = preset["fb"] * preset["frequency"] / frequency
    first, [(aligned, ref_delay)] = release_plan(
        fb, preset["settle_time"] + 3e-9 + 2 * TRANSISTOR_ERROR - preset["period"], 0.0, PERIOD,
        preset["refbuf"], settled["static"], (0.0,))
    release = aligned - 3e-9
    stop = aligned + (LONG_CYCLES + 0.5) * PERIOD
    deck = top_deck(band, settled["vi"], ref_delay, release, stop, "long", vp=settled["vp"])
    require_same_powerup(deck, preset["deck"])
    data = top_run(deck, WORK / "transistor" / "long", "long", preset["state"])
    result = released_run("long", data, release, LONG_CYCLES)
    moved = bias_check(preset["state"], data["t"], data["bias"], *result["window"], "xtop.")
    errors = result["errors"]
    note(f"long run of {stop * 1e9:.1f} ns took {data['minutes']:.1f} min from vi "
         f"{settled['vi']:.5f} V and vp {settled['vp']:.5f} V, last feedback edge before the "
         f"release {(result['edge'] - fb[first - 1]) * 1e12:+.1f} ps from the one "
         f"expected, bias {moved * 1e3:.3f} mV from the held state")
    note("  phase errors, ps: " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    note(f"static phase over the last ten cycles: top {np.mean(errors[-10:]) * 1e12:+.2f} ps, "
         f"settling run {settled['static'] * 1e12:+.2f} ps")
    figure("long_static_phase_ps", measure.static_phase(errors))
    figure("settle_static_phase_ps", abs(settled["static"]))


def model_parameters():
    """The loop model fitted at this corner, three fit runs at a time."""
    started = time.time()
    fit.WORKERS = 3
    parameters = fit.fit_corner(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                WORK / "model")
    parameters.to_json(WORK / "model" / "parameters.json")
    note(f"model fit took {(time.time() - started) / 60:.1f} min")
    return parameters


def settling_model_errors(parameters, band, settled):
    """The fitted model against the settling run's phase step and frequency step, in percent."""
    errors = settled["errors"]
    phase = model.phase_step_response(parameters, DIVIDE, band, float(errors[0]), errors.size)
    note("model against the settling run's phase step, ps at cycles 0, 10, 20, 40 and the last: "
         + ", ".join(f"{phase[k] * 1e12:.1f}/{errors[k] * 1e12:.1f}"
                     for k in (0, 10, 20, 40, errors.size - 1)))
    stepped = settled["stepped"]
    frequency = model.frequency_step_response(parameters, DIVIDE, band, FREQUENCY_STEP,
                                              stepped.size)
    note("model against the settling run's frequency step, ps at cycles 0, 10, 20, 40 and the "
         "last: " + ", ".join(f"{frequency[k] * 1e12:.1f}/{stepped[k] * 1e12:.1f}"
                              for k in (0, 10, 20, 40, stepped.size - 1)))
    return (response_error(phase, errors, float(errors[0]) - float(np.mean(errors[-10:]))),
            response_error(frequency, stepped, None))


def response_error(response, measured, step=None):
    """The worst feature of a measured step response against the model's, in percent."""
    kind = "frequency" if step is None else "phase"
    agreement = measure.response_agreement(response, measured, kind, step)
    ours, theirs = agreement.model, agreement.measured
    if ours.crossing is not None and theirs.crossing is not None:
        timing = f"crossing {theirs.crossing:.1f} against {ours.crossing:.1f} cycles"
    else:
        timing = (f"crossing {'none' if theirs.crossing is None else f'{theirs.crossing:.1f}'} "
                  f"against {'none' if ours.crossing is None else f'{ours.crossing:.1f}'}, so half "
                  f"return {theirs.half_return:.1f} against {ours.half_return:.1f} cycles")
    note(f"  {kind} step: largest difference {agreement.difference:.1f}%, {timing} "
         f"({agreement.crossing:.1f}%), undershoot {agreement.undershoot:.1f}%, settled value "
         f"{agreement.settled:.1f}%")
    return agreement.worst


def read_pair(path):
    """A recorded late and early run: corner, divide, band and the two runs' phase errors."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no recorded pair {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise measure.MeasureError(f"{path} is not JSON: {error}") from None
    if not isinstance(record, dict):
        raise measure.MeasureError(f"{path} holds no record of a pair")
    missing = [key for key in ("corner", "divide", "band", "late", "early") if key not in record]
    if missing:
        raise measure.MeasureError(f"{path} lacks {', '.join(missing)}")
    runs = []
    for key in ("late", "early"):
        try:
            runs.append(np.asarray(record[key], dtype=float))
        except (TypeError, ValueError):
            raise measure.MeasureError(f"{path}: {key} is not a list of numbers") from None
        if runs[-1].ndim != 1:
            raise measure.MeasureError(f"{path}: {key} is not a flat list of numbers")
    return record, runs[0], runs[1]


def model_half_difference(parameters, band, step, cycles):
    """Half the difference of the model started step late and step early.

    The model's own step response also carries the model's static phase, which it reaches from
    zero as it settles, while the top's half difference has its common part taken out. We
    therefore run the model as the top is run, late and early.
    """
    late = model.phase_step_response(parameters, DIVIDE, band, step, cycles)
    early = model.phase_step_response(parameters, DIVIDE, band, -step, cycles)
    return 0.5 * (late - early)


def top_model_error(parameters, band, late, early):
    """The model's half difference against the top's, cycle by cycle, for the runs' own step.

    The step is the half difference at the first reference edge after the release, which sits
    within a picosecond of TRANSISTOR_ERROR when the preset is right. Returns the largest
    difference in percent of that step and the model's half difference.
    """
    half = measure.half_difference(late, early)
    step = float(half[0])
    if abs(step - TRANSISTOR_ERROR) > 0.5 * TRANSISTOR_ERROR:
        raise measure.MeasureError(f"the runs start {step * 1e12:.2f} ps either side of their common "
                                   f"part, not {TRANSISTOR_ERROR * 1e12:.0f} ps")
    response = model_half_difference(parameters, band, step, half.size)
    return measure.model_error(response, half, step), response



def write_pair(path, band, late, early, start):
    record = dict(corner=CORNER, divide=DIVIDE, band=int(band), step=TRANSISTOR_ERROR,
                  late=[float(e) for e in late], early=[float(e) for e in early], **start)
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def write_settling(path, band, settled):
    record = dict(corner=CORNER, divide=DIVIDE, band=int(band), start_error=START_ERROR,
                  frequency_step=FREQUENCY_STEP, static=settled["static"],
                  errors=[float(e) for e in settled["errors"]],
                  stepped=None if settled["stepped"] is None else [float(e) for e in settled["stepped"]])
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def top_static_phase(late, early):
    """Magnitude of the runs' common part once its start has decayed with their half difference."""
    common = measure.common_part(late, early)
    return abs(common.offset), common


def model_agreement(*errors):
    """The worst of the comparisons with the model."""
    if not errors or any(error is None or not np.isfinite(error) or error < 0 for error in errors):
        raise measure.MeasureError(f"a comparison with the model is missing or not a share: "
                                   f"{errors!r}")
    return max(errors)


def worst_static_phase(statics):
    """The N with the largest static phase magnitude, and that magnitude, from {N: signed}."""
    if not statics or any(not np.isfinite(value) for value in statics.values()):
        raise measure.MeasureError(f"a static phase is missing or not a number: {statics!r}")
    worst = max(statics, key=lambda n: abs(statics[n]))
    return worst, abs(statics[worst])


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    # The loop bench is the longest chain of a sign-off run, so its runs take shared run slots
    # first (txclock.ngspice.run_slot).
    ngspice.SLOT_PRIORITY = 2
    target = DIVIDE * FREF
    divides = (DIVIDE,) if LONG else DIVIDES
    note(f"N = {DIVIDE} (P = {P}, S = {S}), target {target / 1e9:.4f} GHz; settling runs at N = "
         + ", ".join(str(n) for n in divides))

    with ThreadPoolExecutor(len(divides) + 2) as pool:
        fitting = None if LONG else pool.submit(model_parameters)

        # bands, then the top's power-up beside the oscillator fits on the ring alone: the
        # power-up takes the band, and the preset vi is an .ic that only the restarts set
        started = time.time()
        bands = choose_bands(divides)
        band = bands[DIVIDE]
        powering = pool.submit(top_powerup, top_deck(band, VCM, 2e-9, 1.0, PROBE_LENGTH, "probe"))
        oscillators = fit_oscillators(bands.values())
        # An N that its band does not reach over the control window gets no settling run, and
        # static_phase_ps is then not printed; the bench's own N must be reached.
        presets, unreached = {}, {}
        for n in divides:
            try:
                presets[n] = vi_for(n * FREF, oscillators[bands[n]]["vi_curve"])
                note(f"N = {n}: band {bands[n]} kept, preset vi {presets[n]:.4f} V")
            except OutOfBand as error:
                if n == DIVIDE:
                    raise
                unreached[n] = str(error)
                complain(f"N = {n}: band {bands[n]} kept, but {error}; no settling run")
        note(f"stage time: bands and fits {(time.time() - started) / 60:.1f} min")

        # settling runs, the bench's own N first and with the frequency step
        started = time.time()
        curve = oscillators[band]["vi_curve"]
        settling = {n: pool.submit(settle_other if n != DIVIDE else settle, n, bands[n],
                                   oscillators[bands[n]], presets[n], n == DIVIDE and not LONG)
                    for n in divides if n in presets}
        slope = vi_slope(presets[DIVIDE], curve)
        preset = whole_loop_probe(band, presets[DIVIDE], target, powering.result())
        note(f"stage time: probe {(time.time() - started) / 60:.1f} min")
        own = settling[DIVIDE].result()
        write_settling(WORK / "settle" / f"n{DIVIDE}" / "record.json", band, own)
        note(f"stage time: settling run at N = {DIVIDE} {(time.time() - started) / 60:.1f} min")

        if LONG:
            long_run(band, preset, own, slope)
            return

        started = time.time()
        note(f"whole-loop preset vi {preset['vi']:.6f} V, ring settled from "
             f"{preset['settle_time'] * 1e9:.1f} ns, refbuf delay {preset['refbuf'] * 1e12:.1f} ps")
        # A failed pair must not void the settling runs' figures, so its rows are left unprinted.
        try:
            runs, probe_edge = main_pair(band, preset, own["static"])
        except (StartError, measure.MeasureError, ngspice.NgspiceError, ValueError) as error:
            runs = None
            complain(f"late and early runs failed, their rows not printed: {error}")
        note(f"stage time: late and early runs {(time.time() - started) / 60:.1f} min")

        statics = {}
        for n in divides:
            if n in unreached:
                continue
            try:
                result = settling[n].result()
            except (StartError, measure.MeasureError, ngspice.NgspiceError, ValueError) as error:
                complain(f"settling run at N = {n} failed: {error}")
                continue
            statics[n] = result["static"]
            note(f"N = {n}: band {result['band']}, preset vi {result['vi0']:.4f} V, settled vi "
                 f"{result['vi']:.5f} V, vp {result['vp']:.5f} V, static phase "
                 f"{result['static'] * 1e12:+.2f} ps over the last ten cycles, bias "
                 f"{result['bias'] * 1e3:.3f} mV from the held state")

        # A failed model fit must not void the transistor figures, so model_error_pct is
        # left unprinted and its row fails on the missing figure.
        try:
            parameters = fitting.result()
        except Exception as error:  # noqa: BLE001 - any failure of the fit voids only its row
            parameters = None
            complain(f"model fit failed, model_error_pct not printed: {error!r}")

    errors = own["errors"]
    tail = own["decay"]
    crossing, undershoot = measure.step_shape(errors)
    crossing_text = "never" if crossing is None else f"at cycle {crossing:.1f}"
    note(f"1 ns step response at N = {DIVIDE}: crosses the final value {crossing_text}, undershoot "
         f"{undershoot:.1f}%; main decay {tail.tau * 1e9:.0f} ns, slow term "
         f"{tail.slow_tail * 1e12:+.3f} ps left with {tail.slow_tau * 1e9:.0f} ns")
    figure("settle_time_us", own["stop"] * 1e6)
    figure("settle_tail_ps", tail.tail * 1e12)

    if len(statics) == len(divides):
        worst, static = worst_static_phase(statics)
        note(f"static phase: worst at N = {worst} of the settling runs (PFD, pumps, filter, "
             "converter and bias on transistors, ring and dividers fitted)")
        figure("static_phase_ps", static * 1e12)
    else:
        missing = [n for n in divides if n not in statics]
        if statics:
            worst, static = worst_static_phase(statics)
            note(f"static phase of the settling runs that ran: worst {static * 1e12:.2f} ps at "
                 f"N = {worst}")
        complain("static_phase_ps not printed: no static phase at N = "
                 + ", ".join(str(n) for n in missing))

    if runs is None:
        if parameters is not None:
            complain("model_error_pct not printed: the top's comparison is missing")
        return
    late, early = runs["late"]["errors"], runs["early"]["errors"]
    start = dict(settled=own["static"], probe_edge=probe_edge, late_edge=runs["late"]["edge"],
                 early_edge=runs["early"]["edge"], input_period=1 / target)
    write_pair(WORK / "transistor" / "pair.json", band, late, early, start)
    note("response, half the difference of the runs, ps: "
         + " ".join(f"{0.5 * (a - b) * 1e12:.1f}" for a, b in zip(late, early)))
    note("common part of the runs, ps: "
         + " ".join(f"{0.5 * (a + b) * 1e12:.1f}" for a, b in zip(late, early)))
    try:
        static, common = top_static_phase(late, early)
        note(f"top's common part (printed only): {common.offset * 1e12:+.2f} ps once settled "
             f"(start transient {common.share:+.3f} of the half difference, misfit "
             f"{common.residual * 1e12:.2f} ps)")
    except measure.MeasureError as error:
        note(f"top's common part not fitted: {error}")

    problems = start_problems(probe_edge, {"late": runs["late"]["edge"],
                                           "early": runs["early"]["edge"]}, late, early,
                              own["static"])
    for problem in problems:
        complain(f"{problem}; the rows of the late and early runs are not printed")

    settling_errors = top_error = None
    if parameters is not None:
        try:
            settling_errors = settling_model_errors(parameters, band, own)
            note(f"model against the settling run: phase step {settling_errors[0]:.1f}%, "
                 f"frequency step {settling_errors[1]:.1f}%")
        except (measure.MeasureError, RuntimeError, ValueError, AttributeError) as error:
            complain(f"model against the settling run failed: {error}")
        if not problems:
            try:
                top_error, response = top_model_error(parameters, band, late, early)
                half = measure.half_difference(late, early)
                note(f"model against the top's half difference: {top_error:.1f}% of the step; "
                     "model/top, ps: "
                     + " ".join(f"{m * 1e12:.1f}/{h * 1e12:.1f}" for m, h in zip(response, half)))
            except (measure.MeasureError, RuntimeError, ValueError) as error:
                complain(f"model against the top failed: {error}")
        if settling_errors is not None and top_error is not None:
            figure("model_error_pct", model_agreement(*settling_errors, top_error))
        else:
            complain("model_error_pct not printed: a comparison is missing")

    if problems:
        return
    note("lock_error_ps, count_error, correction_pct, power_mw and the top's share of "
         "model_error_pct come from the late and early runs on the analog top (every block a "
         "schematic of the kit's devices)")
    figure("lock_error_ps", max(measure.lock_error(late), measure.lock_error(early)) * 1e12)
    figure("count_error", max(runs["late"]["count"], runs["early"]["count"]))
    figure("correction_pct", measure.correction(late, early))
    figure("power_mw", 0.5 * (runs["late"]["power"] + runs["early"]["power"]) * 1e3)
    figure("band", band)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.NgspiceError, fit.FitError, StartError,
            FileNotFoundError, ValueError, RuntimeError) as error:
        print(f"loop bench failed at {CORNER}: {error}", file=sys.stderr)
        sys.exit(1)
