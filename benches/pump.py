#!/usr/bin/env python3
"""Pump bench: both pumps and the filter in lock at the zero-charge phase, and the reference spur."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txclock import measure, ngspice  # noqa: E402
from txclock.ngspice import code_bits, level  # noqa: E402

FREF = 125e6
PERIOD = 1 / FREF
PUMP_CODE = 4
INTEGRAL_CURRENT = 20e-6
LOCK_WINDOW = (0.40, 0.75)
FIRST_REF = 3e-9
SEARCH_DELAYS = (-80e-12, -20e-12)
LOCK_CYCLES = 5
LOCK_RUNS = 3
SKEW_TOLERANCE = 2e-12
VCM_NOMINAL = 0.58
VI_START = None
HARMONICS = 10

# band nearest 4 GHz at vcm for each process (4.35, 3.74 and 4.46 GHz at tt, ss and ff)
RING_BANDS = {"tt": 5, "ss": 6, "ff": 3}
RING_SETTLE = 20e-9
RING_WAIT_STEP = 15e-9
SETTLE_WINDOW = 5e-9
SETTLE_PPM = 500.0
SETTLE_TRIES = 2
GAIN_SEGMENT = 3e-9
GAIN_LEAD = 1.5e-9
GAIN_STATES = (0, 1, 0, 2, 0)
GAIN_STEP = 0.02
SPUR_FREQUENCY = 4.0e9           # top of the output range, where the gain in Hz/V is largest

BIAS_NODES = ("ibias_p", "ibias_i", "ibias_vtoi", "ibias_psc", "ibias_c2c", "ibias_dcc",
              "ibias_out", "vcm", "vwin_lo", "vwin_hi")
HOLDS = [("o2p", "o2n")]

CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
VCC = float(os.environ.get("SIGNOFF_VCC", "2.5"))
WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "pump" / CORNER))
PROCESS = os.environ.get("SIGNOFF_PROCESS", CORNER)
if PROCESS not in RING_BANDS:
    raise SystemExit(f"pump bench: no ring band for process {PROCESS!r}; known: {', '.join(RING_BANDS)}")
RING_BAND = RING_BANDS[PROCESS]


def note(text):
    print(f"pump {CORNER}: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def deck_head(title):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header is None or netlist is None:
        raise SystemExit("pump bench: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set "
                         "(run it through signoff sim or signoff run)")
    return f"* {title}\n{Path(header).read_text()}\n.include {netlist}\n"


def pwl(points):
    """PWL points, the first written as 0 so that the power-up reads its value at t = 0."""
    return " ".join(("0" if index == 0 else f"{t:.6e}") + f" {v:.6f}"
                    for index, (t, v) in enumerate(points))


# Held power-up and restart

def held_state(deck, folder, holds=()):
    return ngspice.power_up(deck, folder, holds=list(holds))


def check_bias(state, t, columns, start, stop, label):
    """Window means of the bias nodes against the held state; columns {node: volts}."""
    moved = ngspice.window_bias_moved(state, t, columns, start, stop)
    note(f"{label}: bias nodes within {moved * 1e3:.3f} mV of the held state")
    return moved


def bias_saves():
    return " ".join(f"v({node})" for node in BIAS_NODES)


def released_at(name, release):
    """A control held high until release, through two kit inverters."""
    return (f"vsrc_{name} src_{name} 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 50e-12:.6e} 0)\n"
            f"x{name}_a {name}_b src_{name} vdd 0 sg13g2_inv_1\n"
            f"x{name}_b {name} {name}_b vdd 0 sg13g2_inv_1\n")


def supplies():
    return "vvdd vdd 0 {vdd}\nvvcc vcc 0 {vcc}\n"


def bias_block(sinks):
    lines = (level("enable", 1) + code_bits("pump_code", PUMP_CODE, 3)
             + "xbias enable pump_code0 pump_code1 pump_code2 ibias_p ibias_i ibias_vtoi ibias_psc\n"
               "+ ibias_c2c ibias_dcc ibias_out vcm vwin_lo vwin_hi vdd vcc 0 bias\n")
    for name in sinks:
        if name in ("ibias_p", "ibias_i"):
            lines += f"xsink_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u\n"
        else:
            lines += f"xsink_{name} {name} {name} 0 0 npn13G2 Nx=1\n"
    return lines


def ring_input():
    """The ring's tail reference and its three tail bases, as the V-to-I converter sees them.

    The tail collectors go to vcc here, because only their bases load ictl.
    """
    return ("vsense_ictl ictl ring_in 0\n"
            "xqref ring_in ring_in eref 0 npn13G2 Nx=1\n"
            "xreref eref 0 0 rppd w=1u l=6u\n"
            "xtail1 vcc ring_in etail1 0 npn13G2 Nx=8\nxretail1 etail1 0 0 rppd w=4u l=3u\n"
            "xtail2 vcc ring_in etail2 0 npn13G2 Nx=8\nxretail2 etail2 0 0 rppd w=4u l=3u\n"
            "xtail3 vcc ring_in etail3 0 npn13G2 Nx=8\nxretail3 etail3 0 0 rppd w=4u l=3u\n")


# Static gain of the V-to-I converter

def vtoi_deck(vi, vp, name):
    return (deck_head(f"pump bench V-to-I gain at vi {vi:.4f} V, vp {vp:.4f} V")
            + supplies() + bias_block(["ibias_p", "ibias_i", "ibias_psc", "ibias_c2c", "ibias_dcc",
                                       "ibias_out"])
            + f"vvi vi 0 {vi:.6f}\nvvp vp 0 {vp:.6f}\n"
              "xvtoi vi vp vcm ibias_vtoi ictl vdd vcc 0 vtoi\n"
            + ring_input()
            + ".control\nset num_threads=1\n"
              f"alter vvi = {vi - GAIN_STEP / 2:.6f}\nop\n"
              f"alter vvi = {vi + GAIN_STEP / 2:.6f}\nop\n"
              f"alter vvi = {vi:.6f}\n"
              f"alter vvp = {vp - GAIN_STEP / 2:.6f}\nop\n"
              f"alter vvp = {vp + GAIN_STEP / 2:.6f}\nop\n"
              f"let gvi = (op2.vsense_ictl#branch - op1.vsense_ictl#branch) / {GAIN_STEP}\n"
              f"let gvp = (op4.vsense_ictl#branch - op3.vsense_ictl#branch) / {GAIN_STEP}\n"
              "echo \"vtoi_gains $&gvi $&gvp\"\n"
              ".endc\n.end\n")


def vtoi_gains(vi, vp):
    """Tail current against vi and vp, in A/V, from DC points either side of the lock point."""
    folder = WORK / "vtoi"
    deck = vtoi_deck(vi, vp, "vtoi")
    state = held_state(deck, folder)
    log = ngspice.run(ngspice.nodeset_deck(deck, state), folder, "vtoi")
    for line in log.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "vtoi_gains":
            try:
                return float(fields[1]), float(fields[2])
            except ValueError:
                break
    raise measure.MeasureError(f"{log} gives no V-to-I gains")


# Lock: reference through refbuf, fb through kit inverters, PFD, pumps, filter

def fb_source(delays):
    """fb ramps, one cycle for each entry of delays, each that far after its reference ramp."""
    points = [(0.0, 0.0)]
    for cycle, delay in enumerate(delays):
        rise = FIRST_REF - 62.5e-12 + cycle * PERIOD + delay
        points += [(rise, 0.0), (rise + 125e-12, VDD), (rise + PERIOD / 2, VDD),
                   (rise + PERIOD / 2 + 125e-12, 0.0)]
    return f"vfb_src fb_src 0 pwl({pwl(points)})\n"


def filter_start():
    """Filter held at vcm until 1 ns, or started from a preset vi."""
    if VI_START is None:
        return released_at("filter_hold", 1e-9)
    return level("filter_hold", 0) + ngspice.loopfilter_ic(VI_START, VCM_NOMINAL)


def lock_deck(delays, max_step, name):
    ref_delay = FIRST_REF - 62.5e-12
    stop = FIRST_REF + (len(delays) - 0.1) * PERIOD
    high = PERIOD / 2 - 125e-12
    return (deck_head("pump bench lock run, fb source "
                      + " ".join(f"{d * 1e12:+.2f}" for d in delays) + " ps")
            + supplies() + bias_block(["ibias_psc", "ibias_c2c", "ibias_dcc", "ibias_out"])

            # reference from 50 ohm, 100 ps from 10 to 90%, into the pfd, vwin and the dcc's comparator
            + f"vref_src ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 125p 125p {high:.6e} {PERIOD:.6e})\n"
              "rref_src ref_src ref_in 50\n"
              "xrefbuf ref_in ref vdd 0 refbuf\n"
              "xcmp_clock cmp_clock_b ref vdd 0 sg13g2_inv_1\ncw_ref ref 0 10f\n"

            # fb as the counters drive it, a 4x inverter into the pfd, fbdiv4 and 10 fF of route
            + fb_source(delays)
            + "xfb_a fb_b fb_src vdd 0 sg13g2_inv_1\nxfb_b fb_c fb_b vdd 0 sg13g2_inv_1\n"
              "xfb_c fb_d fb_c vdd 0 sg13g2_inv_1\nxfb_d fb fb_d vdd 0 sg13g2_inv_4\n"
              "cw_fb fb 0 10f\nxfbdiv4 fb fb4 vdd 0 fbdiv4\ncw_fb4 fb4 0 20f\n"

            + released_at("pfd_reset", FIRST_REF - 2e-9)
            + filter_start()
            + "xpfd ref fb pfd_reset up upb dn dnb vdd 0 pfd\n"
              "xpump_p up upb dn dnb ibias_p out_p vdd 0 pump\n"
              "xpump_i up upb dn dnb ibias_i out_i vdd 0 pump\n"
              "vsense_p out_p vp 0\nvsense_i out_i vi 0\n"
              "xfilter vi vp vcm filter_hold vdd 0 loopfilter\n"
              "xwindow vi ref vwin_lo vwin_hi vi_low vi_high vdd 0 vwin\n"
              "cw_vi_low vi_low 0 10f\ncw_vi_high vi_high 0 10f\n"
              "xvtoi vi vp vcm ibias_vtoi ictl vdd vcc 0 vtoi\n"
            + ring_input()
            + ".control\nset num_threads=1\n"
              "save v(ref) v(fb) v(up) v(dn) v(vi) v(vp) i(vsense_i) i(vsense_p) i(vsense_ictl) "
            + bias_saves() + "\n"
              f"tran 1p {stop:.6e} 0 {max_step:.3e}\n"
              f"wrdata {name}.txt v(ref) v(fb) v(up) v(dn) v(vi) v(vp) i(vsense_i) i(vsense_p) "
              "i(vsense_ictl) " + bias_saves() + "\n"
              ".endc\n.end\n")


def lock_run(delays, max_step, tag, state):
    folder = WORK / "lock" / tag
    ngspice.run(ngspice.restart_deck(lock_deck(delays, max_step, "lock"), state), folder, "lock")
    data = ngspice.read_wrdata(folder / "lock.txt")
    names = ["ref", "fb", "up", "dn", "vi", "vp", "i_integral", "i_proportional", "ictl", *BIAS_NODES]
    if data.shape[1] != len(names) + 1:
        raise measure.MeasureError(f"{folder / 'lock.txt'} holds {data.shape[1] - 1} vectors, "
                                   f"{len(names)} expected")
    wave = {name: data[:, column + 1] for column, name in enumerate(names)}
    wave["t"] = data[:, 0]

    # one window a reference cycle, from a quarter period before its edge at the PFD
    ref = measure.crossings(wave["t"], wave["ref"], VDD / 2, "rise")
    fb = measure.crossings(wave["t"], wave["fb"], VDD / 2, "rise")
    ref = ref[ref + 0.75 * PERIOD <= wave["t"][-1]]
    if ref.size != len(delays):
        raise measure.MeasureError(f"the lock run shows {ref.size} whole reference cycles at the PFD, "
                                   f"{len(delays)} expected")
    wave["skew"] = measure.phase_errors(ref, fb)
    wave["windows"] = [(edge - 0.25 * PERIOD, edge + 0.75 * PERIOD) for edge in ref]
    wave["charge"] = np.array([measure.window_charge(wave["t"], wave["i_integral"], a, b)
                               for a, b in wave["windows"]])
    start, stop = wave["windows"][-1]
    check_bias(state, wave["t"], {node: wave[node] for node in BIAS_NODES}, start, stop, f"lock {tag}")
    return wave


def zero_charge_point():
    """Skew at the PFD's pins at which the integral pump's net charge over a cycle is zero.

    The charge is linear in the skew while UP and DN overlap, so two skews give the slope
    and a first estimate, and each lock run corrects its own small remainder with that slope.
    The fbdiv4 load on fb repeats every four cycles, so charge and skew are averaged over four.
    """
    early, late = SEARCH_DELAYS

    # Every lock run differs only in fb's later edges, so one power-up serves them all.
    state = held_state(lock_deck([early] * 3 + [late] * 3, 20e-12, "lock"), WORK / "lock" / "powerup")
    wave = lock_run([early] * 3 + [late] * 3, 20e-12, "search", state)
    skew_early, skew_late = wave["skew"][1:3].mean(), wave["skew"][4:6].mean()
    charge_early, charge_late = wave["charge"][1:3].mean(), wave["charge"][4:6].mean()
    slope = (charge_late - charge_early) / (skew_late - skew_early)
    note(f"search: skew {skew_early * 1e12:+.2f} ps gives {charge_early * 1e15:+.4f} fC, "
         f"{skew_late * 1e12:+.2f} ps gives {charge_late * 1e15:+.4f} fC a cycle, "
         f"slope {slope * 1e6:.2f} uA")
    if not 0.5 * INTEGRAL_CURRENT < slope < 2 * INTEGRAL_CURRENT:
        raise measure.MeasureError(f"the integral charge rises by {slope * 1e6:.2f} uA with skew, "
                                   f"not near the pump's {INTEGRAL_CURRENT * 1e6:.0f} uA")
    target = skew_early - charge_early / slope
    delay = early + (target - skew_early) * (late - early) / (skew_late - skew_early)

    for attempt in range(LOCK_RUNS):
        wave = lock_run([delay] * LOCK_CYCLES, 10e-12, f"lock{attempt}", state)
        skew = float(wave["skew"][-4:].mean())
        charge = float(wave["charge"][-4:].mean())
        zero = skew - charge / slope
        note(f"lock run {attempt}: fb source {delay * 1e12:+.2f} ps, skew at the PFD by cycle "
             + " ".join(f"{s * 1e12:+.2f}" for s in wave["skew"])
             + f" ps, integral charge {charge * 1e15:+.4f} fC a cycle over the last four")
        if abs(zero - skew) < SKEW_TOLERANCE:
            return zero, wave
        delay += zero - skew
    raise measure.MeasureError(f"the lock run stayed over {SKEW_TOLERANCE * 1e12:g} ps from the "
                               f"zero-charge point after {LOCK_RUNS} runs")


def pulse_width(t, v, start, stop):
    rise = measure.crossings(t, v, VDD / 2, "rise")
    fall = measure.crossings(t, v, VDD / 2, "fall")
    rise = rise[(rise >= start) & (rise < stop)]
    if rise.size != 1:
        raise measure.MeasureError(f"{rise.size} pump pulses in the last reference cycle, 1 expected")
    fall = fall[fall > rise[0]]
    if fall.size == 0 or fall[0] > stop:
        raise measure.MeasureError("a pump pulse does not end within its reference cycle")
    return float(fall[0] - rise[0])


# Integral pump match, DC, up alone and dn alone

def match_deck(direction):
    # the output starts at the sweep's first point, where the held state is taken
    return (deck_head(f"pump bench integral pump DC match, {direction} alone")
            + supplies() + bias_block(["ibias_p", "ibias_vtoi", "ibias_psc", "ibias_c2c",
                                       "ibias_dcc", "ibias_out"])
            + level("up", direction == "up") + level("dn", direction == "dn")
            + "xup_comp upb up vdd 0 sg13g2_inv_1\nxdn_comp dnb dn vdd 0 sg13g2_inv_1\n"
              "xpump_i up upb dn dnb ibias_i out_i vdd 0 pump\n"
              f"vout out_i 0 {LOCK_WINDOW[0]:.3f}\n"
              ".control\nset num_threads=1\n"
              f"dc vout {LOCK_WINDOW[0]:.3f} {LOCK_WINDOW[1]:.3f} 0.01\n"
              f"wrdata {direction}.txt i(vout)\n"
              ".endc\n.end\n")


def integral_match():
    currents = {}
    for direction in ("up", "dn"):
        folder = WORK / "match" / direction
        deck = match_deck(direction)
        state = held_state(deck, folder)
        ngspice.run(ngspice.nodeset_deck(deck, state), folder, direction)
        data = ngspice.read_wrdata(folder / f"{direction}.txt")
        currents[direction] = data[:, 1]
    up, dn = currents["up"], -currents["dn"]
    if up.shape != dn.shape:
        raise measure.MeasureError("the UP and DN sweeps differ in length")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise measure.MeasureError("the integral pump gives no UP or no DN current in the lock window")
    return float(np.max(200 * np.abs(up - dn) / (up + dn))), float(np.mean(up)), float(np.mean(dn))


# Ring gain through the V-to-I converter

def gain_segments(settle):
    return [(settle + k * GAIN_SEGMENT, settle + (k + 1) * GAIN_SEGMENT, state)
            for k, state in enumerate(GAIN_STATES)]


def stepped(name, value, state, settle):
    """A control voltage raised by GAIN_STEP in every segment of the given state."""
    points = [(0.0, value)]
    for start, stop, segment_state in gain_segments(settle):
        level_now = value + GAIN_STEP if segment_state == state else value
        points += [(start + 50e-12, level_now), (stop, level_now)]
    return f"v{name} {name} 0 pwl({pwl(points)})\n"


def ring_deck(vi, vp, settle, name):
    # The prescaler's clock pairs load o2 by about 35 fF and the corrector's input o1 by 11 fF.
    # Their capacitance stands in for the two blocks, which would take the run over the bench's
    # budget. The gain is taken relative to the ring's own frequency, which the loads scale alike.
    stop = gain_segments(settle)[-1][1]
    return (deck_head(f"pump bench ring run, band {RING_BAND}, vi {vi:.4f} V, vp {vp:.4f} V, "
                      f"each stepped by {GAIN_STEP * 1e3:.0f} mV")
            + supplies() + bias_block(["ibias_p", "ibias_i", "ibias_psc", "ibias_c2c", "ibias_dcc",
                                       "ibias_out"])
            + stepped("vi", vi, 1, settle) + stepped("vp", vp, 2, settle)
            + code_bits("band", RING_BAND, 3)
            + "xvtoi vi vp vcm ibias_vtoi ictl vdd vcc 0 vtoi\n"
              "vsense ictl ring_tail 0\n"
              "xring ring_tail band0 band1 band2 o1p o1n o2p o2n vdd vcc 0 ring\n"
              "cload_o1p o1p 0 11f\ncload_o1n o1n 0 11f\ncload_o2p o2p 0 35f\ncload_o2n o2n 0 35f\n"
              ".control\nset num_threads=1\n"
              "save v(o1p) v(o1n) i(vsense) " + bias_saves() + "\n"
              f"tran 2p {stop:.4e} 0 5p\n"
              f"wrdata {name}.txt v(o1p)-v(o1n) i(vsense) " + bias_saves() + "\n"
              ".endc\n.end\n")


def settling_ppm(edges, settle):
    """Change of the ring's frequency between the two windows that end at settle, in ppm."""
    frequencies = []
    for index in (2, 1):
        inside = edges[(edges >= settle - index * SETTLE_WINDOW) & (edges <= settle - (index - 1) * SETTLE_WINDOW)]
        if inside.size < 4:
            raise measure.MeasureError(f"{inside.size} ring edges in a settling window before {settle:g} s")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return float((frequencies[1] / frequencies[0] - 1) * 1e6)


def ring_gain(vi, vp):
    """Ring frequency and its gain against tail current, after the ring has settled.

    vi and vp are stepped in turn to move the tail current, and each ring period is fitted
    against the mean tail current over that period, with a slow drift in time. The integral
    input moves the tail current over several ns, and the ring is still warming after its
    release from the hold, so a plain difference of steady frequencies would not do.
    """
    folder = WORK / "ring"

    # The steps come later on a retry, but the sources start where they did, so the first
    # power-up still holds.
    state = None
    for attempt in range(SETTLE_TRIES):
        settle = RING_SETTLE + attempt * RING_WAIT_STEP
        deck = ring_deck(vi, vp, settle, "ring")
        if state is None:
            state = held_state(deck, folder / "powerup", HOLDS)
        tag = f"settle{attempt}"
        ngspice.run(ngspice.restart_deck(deck, state), folder / tag, "ring")
        data = ngspice.read_wrdata(folder / tag / "ring.txt")
        t, current = data[:, 0], data[:, 2]
        edges = measure.crossings(t, data[:, 1], 0.0, "rise")
        drift = settling_ppm(edges, settle)
        note(f"ring release to {settle * 1e9:.0f} ns: {drift:+.0f} ppm between its last two "
             f"{SETTLE_WINDOW * 1e9:.0f} ns windows")
        if abs(drift) < SETTLE_PPM:
            break
    else:
        raise measure.MeasureError(f"the ring's frequency still moved {drift:+.0f} ppm "
                                   f"{settle * 1e9:.0f} ns after release")
    stop = gain_segments(settle)[-1][1]
    if data.shape[1] != 3 + len(BIAS_NODES):
        raise measure.MeasureError(f"{folder / tag / 'ring.txt'} holds {data.shape[1] - 1} vectors, "
                                   f"{2 + len(BIAS_NODES)} expected")
    columns = {node: data[:, 3 + index] for index, node in enumerate(BIAS_NODES)}
    check_bias(state, t, columns, settle, stop, "ring")
    base, gain = measure.current_gain(edges, t, current, settle, stop)
    late = t >= settle
    note(f"ring band {RING_BAND}: {base / 1e9:.5f} GHz at {1e6 * np.mean(current[late]):.2f} uA of tail "
         f"current, {gain * 1e-12:.3f} MHz/uA, with ictl moved over {1e6 * np.ptp(current[late]):.3f} uA")
    return base, gain


def main():
    global VI_START
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vi", type=float, help="start the filter from this vi (V) rather than from "
                        "vcm, and stop after the lock figures")
    VI_START = parser.parse_args().vi
    if VI_START is not None and not 0.3 <= VI_START <= 0.85:
        raise SystemExit(f"pump bench: vi {VI_START:g} V lies outside the control window")
    WORK.mkdir(parents=True, exist_ok=True)
    started = time.time()

    match, i_up, i_dn = integral_match()
    note(f"integral pump DC over {LOCK_WINDOW[0]:.2f} to {LOCK_WINDOW[1]:.2f} V: UP {i_up * 1e6:.2f} uA, "
         f"DN {i_dn * 1e6:.2f} uA on average")
    figure("integral_match_pct", match)

    zero, wave = zero_charge_point()
    t = wave["t"]
    start, stop = wave["windows"][-1]
    inside = (t >= start) & (t <= stop)
    t_on = 0.5 * (pulse_width(t, wave["up"], start, stop) + pulse_width(t, wave["dn"], start, stop))
    vi0 = float(np.mean(wave["vi"][inside]))
    vp0 = float(np.mean(wave["vp"][inside]))
    note(f"last cycle: vi {vi0:.4f} V, vp {vp0:.4f} V, vcm {np.mean(wave['vcm'][inside]):.4f} V; "
         "zero_charge_skew_ps is fb less ref at the PFD's pins, so negative means fb leads")
    figure("zero_charge_skew_ps", zero * 1e12)
    figure("t_on_ps", t_on * 1e12)

    vi_ripple = wave["vi"] - wave["vcm"]
    vp_ripple = wave["vp"] - wave["vcm"]
    figure("ripple_vi_mv", 1e3 * measure.periodic_ripple(t, vi_ripple, start, stop))
    figure("ripple_vp_mv", 1e3 * measure.periodic_ripple(t, vp_ripple, start, stop))
    lock_minutes = (time.time() - started) / 60
    if VI_START is not None:
        figure("lock_minutes", lock_minutes)
        return

    gain_vi, gain_vp = vtoi_gains(vi0, vp0)
    f_ring, gain_ring = ring_gain(vi0, vp0)
    gain_ring *= SPUR_FREQUENCY / f_ring
    kvi = gain_ring * gain_vi
    kvp = gain_ring * gain_vp
    note(f"V-to-I gains {gain_vi * 1e6:.3f} uA/V from vi and {gain_vp * 1e6:.3f} uA/V from vp; ring "
         f"gain scaled from {f_ring / 1e9:.4f} GHz to {SPUR_FREQUENCY / 1e9:.2f} GHz, the top of the "
         "output range")
    figure("ring_ghz", f_ring / 1e9)
    figure("ring_mhz_per_ua", gain_ring * 1e-12)
    figure("kvi_mhz_per_v", kvi / 1e6)
    figure("kvp_mhz_per_v", kvp / 1e6)

    # The static gains take the ripple on vi and vp through the converter as if at DC. The
    # tail current of the lock run carries it through the converter's own response.
    static = kvi * vi_ripple + kvp * vp_ripple
    through = gain_ring * wave["ictl"]
    for label, deviation in (("static gains", static), ("tail current", through)):
        spurs = measure.fm_spurs(t, deviation, start, stop, HARMONICS)
        note(f"spurs from the {label}, by harmonic of fref, dBc: "
             + " ".join(f"{level:.1f}" for level in spurs))
    level_static, harmonic_static = measure.ref_spur(t, static, start, stop, HARMONICS)
    level_through, harmonic_through = measure.ref_spur(t, through, start, stop, HARMONICS)
    figure("spur_static_dbc", level_static)
    figure("spur_tail_dbc", level_through)
    level, harmonic = max((level_static, harmonic_static), (level_through, harmonic_through))
    figure("ref_spur_dbc", level)
    figure("ref_spur_harmonic", harmonic)
    figure("lock_minutes", lock_minutes)
    figure("bench_minutes", (time.time() - started) / 60)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.NgspiceError, FileNotFoundError, ValueError) as error:
        print(f"pump bench failed at {CORNER}: {error}", file=sys.stderr)
        sys.exit(1)
