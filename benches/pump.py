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
from txclock.ngspice import SUPPLY_RAMP, code_bits, level  # noqa: E402

# Every netlist holds the bias block, so it powers up from a supply ramp under uic and waits
# SETTLE before its first figure. The bias core and vcm take up to 365 ns (ff) to come within
# 0.2 mV after the ramp, the pump taps up to 467 ns. Later runs of the same netlist start from
# the power-up's last point, every node held by an .ic while the operating point solves only
# the models' internal nodes, which an .ic cannot reach.
SETTLE = 500e-9
# The filter's hold switches bring vi to vcm slowly near vcm (vi 85 to 120 mV under vcm at
# 500 ns at ss), so the lock netlist powers up for longer.
LOCK_SETTLE = 2e-6
POWERUP_GRID = 5e-9
POWERUP_STEP = 0.5e-9
RING_STEP = 20e-12               # ring power-up; at 0.5 ns its npn13G2 thermal node ran into NaN at 403 ns (tt)
RESTART_CHECK = 0.9e-9
RESTART_TOLERANCE = 1e-3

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
VI_START = None
HARMONICS = 10

MATCH_POINTS = np.round(np.arange(LOCK_WINDOW[0], LOCK_WINDOW[1] + 0.005, 0.01), 3)
MATCH_FIRST = 10e-9
MATCH_HOLD = 3e-9
MATCH_AVERAGE = 1e-9
VTOI_HOLD = 20e-9
VTOI_AVERAGE = 5e-9

# band nearest 4 GHz at vcm for each process (4.35, 3.74 and 4.46 GHz at tt, ss and ff)
RING_BANDS = {"tt": 5, "ss": 6, "ff": 3}
RING_SETTLE = 10e-9
GAIN_SEGMENT = 3e-9
GAIN_STATES = (0, 1, 0, 2, 0)
GAIN_STEP = 0.02
SPUR_FREQUENCY = 4.0e9           # top of the output range, where the gain in Hz/V is largest

CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
VCC = float(os.environ.get("SIGNOFF_VCC", "2.5"))
WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "pump" / CORNER))
PROCESS = os.environ.get("SIGNOFF_PROCESS", CORNER)
if PROCESS not in RING_BANDS:
    raise SystemExit(f"pump bench: no ring band for process {PROCESS!r}; known: {', '.join(RING_BANDS)}")
RING_BAND = RING_BANDS[PROCESS]

# with --at startonly=1 the bench stops after the pump references' start-up
START_ONLY = os.environ.get("SIGNOFF_STARTONLY", "0") not in ("", "0")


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


# Sources
#
# A power-up deck ramps every source from zero. A restarted deck of the same netlist starts
# its sources at the power-up's final values, so the held operating point agrees with them.

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def supplies(ramp):
    return ngspice.supplies() if ramp else "vvdd vdd 0 {vdd}\nvvcc vcc 0 {vcc}\n"


def driven(name, source):
    """A logic input through two kit inverters from the given source value."""
    return (f"vsrc_{name} src_{name} 0 {source}\n"
            f"x{name}_a {name}_b src_{name} vdd 0 sg13g2_inv_1\n"
            f"x{name}_b {name} {name}_b vdd 0 sg13g2_inv_1\n")


def held_high(ramp):
    return f"pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})" if ramp else "{vdd}"


def released_at(release):
    """High from the start, low from release."""
    return f"pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 50e-12:.6e} 0)"


def held_levels(name, node, levels, ends, edge=50e-12, mark=None):
    """A source that rises with the supplies to levels[0] and holds each level until its end.

    With mark, each hold also gets a time point that far before its end. ngspice restarts its
    integration at such a breakpoint, which ends any trap ringing in the source's current.
    """
    points = [(0.0, 0.0), (SUPPLY_RAMP, levels[0])]
    for index, (value, end) in enumerate(zip(levels, ends)):
        if mark is not None:
            points.append((end - mark, value))
        if index + 1 < len(levels):
            points += [(end, value), (end + edge, levels[index + 1])]
    points.append((ends[-1], levels[-1]))
    return f"v{name} {node} 0 {pwl(points)}\n"


def hold_means(t, values, ends, average):
    """Mean of values over the whole time steps within the last average before each of ends.

    A source current under trap integration can alternate from one time point to the next
    (6 uA about 20 uA for 10 ns after the match run's UP to DN swap). Each whole step's
    trapezoid cancels that, where a window cut inside a step picks up part of one swing.
    """
    means = []
    for end in ends:
        inside = np.flatnonzero((t >= end - average) & (t <= end))
        if inside.size < 3:
            raise measure.MeasureError(f"{inside.size} time points in the hold ending at {end * 1e9:.1f} ns")
        span = t[inside]
        means.append(np.trapezoid(values[inside], span) / (span[-1] - span[0]))
    return np.array(means)


def bias_block(sinks, ramp):
    ramp_length = SUPPLY_RAMP if ramp else None
    lines = (level("enable", 1, ramp_length) + code_bits("pump_code", PUMP_CODE, 3, ramp_length)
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


def powerup_control(stop, start, max_step, saves, data_name):
    """Transient from the ramp under uic, a few waveforms at full resolution, then every node
    on a POWERUP_GRID grid for the restart."""
    return (".control\nset num_threads=1\nset filetype=ascii\n"
            f"tran {POWERUP_GRID:.4e} {stop:.6e} {start:.6e} {max_step:.4e} uic\n"
            f"wrdata {data_name}.txt {' '.join(saves)}\n"
            "linearize\nwrite powerup.raw all\n"
            ".endc\n.end\n")


# end of each power-up run, by folder name
POWERUP_END = {}


def restarted(deck_text, folder, name):
    """The deck with an .ic for every node at the last point of the power-up in folder."""
    state, stop = ngspice.last_state(folder / "powerup.raw")
    if abs(stop - POWERUP_END[folder.name]) > 1e-12:
        raise ngspice.NgspiceError(f"{folder}: the power-up ends at {stop:g} s, "
                                   f"not at {POWERUP_END[folder.name]:g} s")
    return ngspice.with_state(deck_text, state, name), state


# Lock netlist: reference through refbuf, fb through kit inverters, PFD, pumps, filter, window
# comparators and the V-to-I converter on the ring's tail input

def fb_source(delays):
    """fb ramps, one cycle for each entry of delays, each that far after its reference ramp."""
    points = [(0.0, 0.0)]
    for cycle, delay in enumerate(delays):
        rise = FIRST_REF - 62.5e-12 + cycle * PERIOD + delay
        points += [(rise, 0.0), (rise + 125e-12, VDD), (rise + PERIOD / 2, VDD),
                   (rise + PERIOD / 2 + 125e-12, 0.0)]
    return pwl(points)


def lock_netlist(title, ramp, ref, fb, release):
    """The lock netlist with its sources. ref and fb are source values, release the time at
    which the PFD's reset and the filter's hold let go (None holds both)."""
    reset = held_high(ramp) if release is None else released_at(release)
    hold = reset
    if VI_START is not None:
        hold = "0"
    return (deck_head(title)
            + supplies(ramp) + bias_block(["ibias_psc", "ibias_c2c", "ibias_dcc", "ibias_out"], ramp)

            # reference from 50 ohm, 100 ps from 10 to 90%, into the pfd, vwin and the dcc's comparator
            + f"vref_src ref_src 0 {ref}\n"
              "rref_src ref_src ref_in 50\n"
              "xrefbuf ref_in ref vdd 0 refbuf\n"
              "xcmp_clock cmp_clock_b ref vdd 0 sg13g2_inv_1\ncw_ref ref 0 10f\n"

            # fb as the counters drive it, a 4x inverter into the pfd, fbdiv4 and 10 fF of route
            + f"vfb_src fb_src 0 {fb}\n"
              "xfb_a fb_b fb_src vdd 0 sg13g2_inv_1\nxfb_b fb_c fb_b vdd 0 sg13g2_inv_1\n"
              "xfb_c fb_d fb_c vdd 0 sg13g2_inv_1\nxfb_d fb fb_d vdd 0 sg13g2_inv_4\n"
              "cw_fb fb 0 10f\nxfbdiv4 fb fb4 vdd 0 fbdiv4\ncw_fb4 fb4 0 20f\n"

            + driven("pfd_reset", reset)
            + driven("filter_hold", hold)
            + "xpfd ref fb pfd_reset up upb dn dnb vdd 0 pfd\n"
              "xpump_p up upb dn dnb ibias_p out_p vdd 0 pump\n"
              "xpump_i up upb dn dnb ibias_i out_i vdd 0 pump\n"
              "vsense_p out_p vp 0\nvsense_i out_i vi 0\n"
              "xfilter vi vp vcm filter_hold vdd 0 loopfilter\n"
              "xwindow vi ref vwin_lo vwin_hi vi_low vi_high vdd 0 vwin\n"
              "cw_vi_low vi_low 0 10f\ncw_vi_high vi_high 0 10f\n"
              "xvtoi vi vp vcm ibias_vtoi ictl vdd vcc 0 vtoi\n"
            + ring_input())


START_NODES = ["ibias_p", "ibias_i", "xpump_p.pgate", "xpump_i.pgate", "xpump_p.prep", "xpump_i.prep"]
CHECK_NODES = ["vcm", "ibias_i", "ibias_p", "xpump_i.pgate", "xpump_p.pgate"]


def lock_powerup_deck():
    """Power-up of the lock netlist with ref and fb low, the PFD in reset and the filter held.

    A preset vi (--vi) rests on the integral capacitor through the power-up, with the pumps idle.
    """
    deck = lock_netlist("pump bench lock netlist, power-up", True, "0", "0", None)
    if VI_START is not None:
        deck += f".ic v(vi)={VI_START:.4f} v(vp)=0\n"
    return deck + powerup_control(LOCK_SETTLE, 0.0, POWERUP_STEP, [f"v({node})" for node in START_NODES],
                                  "start")


def lock_deck(delays, max_step, name):
    stop = FIRST_REF + (len(delays) - 0.1) * PERIOD
    high = PERIOD / 2 - 125e-12
    ref = f"pulse(0 {{vdd}} {FIRST_REF - 62.5e-12:.6e} 125p 125p {high:.6e} {PERIOD:.6e})"
    saves = ("v(ref) v(fb) v(up) v(dn) v(vi) v(vp) v(vcm) i(vsense_i) i(vsense_p) i(vsense_ictl) "
             + " ".join(f"v({node})" for node in CHECK_NODES))
    return (lock_netlist("pump bench lock run, fb source "
                         + " ".join(f"{d * 1e12:+.2f}" for d in delays) + " ps",
                         False, ref, fb_source(delays), FIRST_REF - 2e-9)
            + ".control\nset num_threads=1\n"
              f"save {saves}\n"
              f"tran 1p {stop:.6e} 0 {max_step:.3e}\n"
              f"wrdata {name}.txt {saves}\n"
              ".endc\n.end\n")


def start_times(folder):
    """When each pump's reference leaves its zero-current state after the ramp.

    With no current pgate follows vdd. The reference is on once pgate has fallen halfway from
    vdd to its settled level.
    """
    data = ngspice.read_wrdata(folder / "start.txt")
    t = data[:, 0]
    wave = {node: data[:, index + 1] for index, node in enumerate(START_NODES)}
    times = {}
    for pump in ("p", "i"):
        pgate, ibias = wave[f"xpump_{pump}.pgate"], wave[f"ibias_{pump}"]
        if VDD - pgate[-1] < 0.2:
            raise measure.MeasureError(f"pump_{pump}'s pgate sits {1e3 * (VDD - pgate[-1]):.0f} mV under vdd "
                                       f"at {t[-1] * 1e9:.0f} ns, so its reference never started")
        on = measure.crossings(t, pgate, 0.5 * (VDD + pgate[-1]), "fall")
        on = on[on > SUPPLY_RAMP]
        # the bias block's current reaches ibias when ibias first passes half its settled level
        arrival = measure.crossings(t, ibias, 0.5 * ibias[-1], "rise")
        if on.size == 0 or arrival.size == 0:
            raise measure.MeasureError(f"pump_{pump}: no start of the reference or of its bias current found")
        times[pump] = float(on[0])
        times[f"delay_{pump}"] = float(on[0] - arrival[0])
        note(f"pump_{pump}: ibias {ibias[-1]:.4f} V, pgate {pgate[-1]:.4f} V, prep "
             f"{wave[f'xpump_{pump}.prep'][-1]:.4f} V at {t[-1] * 1e9:.0f} ns; bias current in at "
             f"{arrival[0] * 1e9:.1f} ns, reference on at {on[0] * 1e9:.1f} ns")
    return times


def restart_step(t, waves, state, run):
    """Largest move of the given nodes from the power-up's last point, RESTART_CHECK into a restart.

    A draw of the mismatch other than the power-up's moves the bias within the first ns.
    """
    step = max(abs(float(np.interp(RESTART_CHECK, t, wave)) - state[node]) for node, wave in waves.items())
    if step > RESTART_TOLERANCE:
        raise measure.MeasureError(f"the restarted {run} run moves a bias node by {step * 1e3:.2f} mV "
                                   f"within {RESTART_CHECK * 1e9:g} ns of its start")
    return step


def lock_powerup():
    folder = WORK / "lock_powerup"
    POWERUP_END[folder.name] = LOCK_SETTLE
    ngspice.run(lock_powerup_deck(), folder, "powerup")
    times = start_times(folder)
    state, _ = ngspice.last_state(folder / "powerup.raw")
    figure("vi_start_mv", 1e3 * (state["vi"] - state["vcm"]))
    figure("start_p_ns", times["p"] * 1e9)
    figure("start_i_ns", times["i"] * 1e9)
    figure("start_after_bias_ns", max(times["delay_p"], times["delay_i"]) * 1e9)
    return folder


def lock_run(delays, max_step, tag, powerup):
    folder = WORK / "lock" / tag
    deck, state = restarted(lock_deck(delays, max_step, "lock"), powerup, "lock")
    ngspice.run(deck, folder, "lock")
    data = ngspice.read_wrdata(folder / "lock.txt")
    names = (["ref", "fb", "up", "dn", "vi", "vp", "vcm", "i_integral", "i_proportional", "ictl"]
             + [f"check {node}" for node in CHECK_NODES])
    wave = {name: data[:, column + 1] for column, name in enumerate(names)}
    wave["t"] = data[:, 0]

    wave["restart_step"] = restart_step(wave["t"], {node: wave[f"check {node}"] for node in CHECK_NODES},
                                        state, "lock")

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
    return wave


def zero_charge_point(powerup):
    """Skew at the PFD's pins at which the integral pump's net charge over a cycle is zero.

    The charge is linear in the skew while UP and DN overlap, so two skews give the slope
    and a first estimate, and each lock run corrects its own small remainder with that slope.
    The fbdiv4 load on fb repeats every four cycles, so charge and skew are averaged over four.
    """
    early, late = SEARCH_DELAYS
    wave = lock_run([early] * 3 + [late] * 3, 20e-12, "search", powerup)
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
    steps = [wave["restart_step"]]

    for attempt in range(LOCK_RUNS):
        wave = lock_run([delay] * LOCK_CYCLES, 10e-12, f"lock{attempt}", powerup)
        steps.append(wave["restart_step"])
        skew = float(wave["skew"][-4:].mean())
        charge = float(wave["charge"][-4:].mean())
        zero = skew - charge / slope
        note(f"lock run {attempt}: fb source {delay * 1e12:+.2f} ps, skew at the PFD by cycle "
             + " ".join(f"{s * 1e12:+.2f}" for s in wave["skew"])
             + f" ps, integral charge {charge * 1e15:+.4f} fC a cycle over the last four")
        if abs(zero - skew) < SKEW_TOLERANCE:
            figure("restart_step_mv", 1e3 * max(steps))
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


# Integral pump match, UP alone and DN alone, in one run from the ramp

def match_ends():
    """End of each output point's hold, the UP points first and then the DN points."""
    points = len(MATCH_POINTS)
    ends = [SETTLE + MATCH_HOLD * (index + 1) for index in range(points)]
    return ends + [ends[-1] + MATCH_FIRST + MATCH_HOLD * index for index in range(points)]


def match_deck(name):
    ends = match_ends()
    swap = ends[len(MATCH_POINTS) - 1]
    up = f"pwl(0 0 {SUPPLY_RAMP:g} {{vdd}} {swap:.6e} {{vdd}} {swap + 50e-12:.6e} 0)"
    dn = f"pwl(0 0 {swap:.6e} 0 {swap + 50e-12:.6e} {{vdd}})"
    return (deck_head("pump bench integral pump static match")
            + supplies(True) + bias_block(["ibias_p", "ibias_vtoi", "ibias_psc", "ibias_c2c",
                                           "ibias_dcc", "ibias_out"], True)
            + driven("up", up) + driven("dn", dn)
            + "xup_comp upb up vdd 0 sg13g2_inv_1\nxdn_comp dnb dn vdd 0 sg13g2_inv_1\n"
              "xpump_i up upb dn dnb ibias_i out_i vdd 0 pump\n"
            + held_levels("out", "out_i", list(MATCH_POINTS) * 2, ends, mark=MATCH_AVERAGE + 0.1e-9)
            + ".control\nset num_threads=1\nsave i(vout)\n"
              f"tran 10p {ends[-1]:.6e} {SETTLE:.6e} 50p uic\n"
              f"wrdata {name}.txt i(vout)\n"
              ".endc\n.end\n")


def integral_match():
    folder = WORK / "match"
    ngspice.run(match_deck("match"), folder, "match")
    data = ngspice.read_wrdata(folder / "match.txt")
    means = hold_means(data[:, 0], data[:, 1], match_ends(), MATCH_AVERAGE)
    up, dn = means[:len(MATCH_POINTS)], -means[len(MATCH_POINTS):]
    if np.any(up <= 0) or np.any(dn <= 0):
        raise measure.MeasureError("the integral pump gives no UP or no DN current in the lock window")
    return float(np.max(200 * np.abs(up - dn) / (up + dn))), float(np.mean(up)), float(np.mean(dn))


# Ring netlist: bias, V-to-I converter and the ring with its loads
#
# The prescaler's clock pairs load o2 by about 35 fF and the corrector's input o1 by 11 fF.
# Their capacitance stands in for the two blocks, which would take the run over the bench's
# budget. The gain is taken relative to the ring's own frequency, which the loads scale alike.
# The power-up holds vi and vp a step either side of the lock point for the converter's
# gains, then at the lock point, and the ring run steps them from there.

def vtoi_ends():
    return [SETTLE + VTOI_HOLD * (index + 1) for index in range(5)]


def gain_segments():
    return [(RING_SETTLE + k * GAIN_SEGMENT, RING_SETTLE + (k + 1) * GAIN_SEGMENT, state)
            for k, state in enumerate(GAIN_STATES)]


def stepped(value, state):
    """A control voltage raised by GAIN_STEP in every segment of the given state."""
    points = [(0.0, value)]
    for start, stop, segment_state in gain_segments():
        level_now = value + GAIN_STEP if segment_state == state else value
        points += [(start + 50e-12, level_now), (stop, level_now)]
    return pwl(points)


def ring_netlist(title, ramp, vi_source, vp_source):
    return (deck_head(title)
            + supplies(ramp) + bias_block(["ibias_p", "ibias_i", "ibias_psc", "ibias_c2c", "ibias_dcc",
                                           "ibias_out"], ramp)
            + vi_source + vp_source
            + code_bits("band", RING_BAND, 3, SUPPLY_RAMP if ramp else None)
            + "xvtoi vi vp vcm ibias_vtoi ictl vdd vcc 0 vtoi\n"
              "vsense ictl ring_tail 0\n"
              "xring ring_tail band0 band1 band2 o1p o1n o2p o2n vdd vcc 0 ring\n"
              "cload_o1p o1p 0 11f\ncload_o1n o1n 0 11f\ncload_o2p o2p 0 35f\ncload_o2n o2n 0 35f\n")


def ring_powerup_deck(vi, vp):
    vis = [vi - GAIN_STEP / 2, vi + GAIN_STEP / 2, vi, vi, vi]
    vps = [vp, vp, vp - GAIN_STEP / 2, vp + GAIN_STEP / 2, vp]
    return (ring_netlist(f"pump bench ring netlist, power-up, V-to-I steps about vi {vi:.4f} V, "
                         f"vp {vp:.4f} V", True,
                         held_levels("vi", "vi", vis, vtoi_ends()), held_levels("vp", "vp", vps, vtoi_ends()))
            + powerup_control(vtoi_ends()[-1], SETTLE, RING_STEP, ["i(vsense)"], "vtoi"))


def ring_deck(vi, vp, name):
    stop = gain_segments()[-1][1]
    return (ring_netlist(f"pump bench ring run, band {RING_BAND}, vi {vi:.4f} V, vp {vp:.4f} V, "
                         f"each stepped by {GAIN_STEP * 1e3:.0f} mV", False,
                         f"vvi vi 0 {stepped(vi, 1)}\n", f"vvp vp 0 {stepped(vp, 2)}\n")
            + ".control\nset num_threads=1\nsave v(o1p) v(o1n) i(vsense) v(vcm) v(ibias_vtoi)\n"
              f"tran 2p {stop:.4e} 0 5p\n"
              f"wrdata {name}.txt v(o1p)-v(o1n) i(vsense) v(vcm) v(ibias_vtoi)\n"
              ".endc\n.end\n")


def vtoi_gains(vi, vp):
    """Tail current against vi and vp, in A/V, from holds either side of the lock point."""
    folder = WORK / "ring_powerup"
    POWERUP_END[folder.name] = vtoi_ends()[-1]
    ngspice.run(ring_powerup_deck(vi, vp), folder, "powerup")
    data = ngspice.read_wrdata(folder / "vtoi.txt")
    current = hold_means(data[:, 0], data[:, 1], vtoi_ends()[:4], VTOI_AVERAGE)
    return (current[1] - current[0]) / GAIN_STEP, (current[3] - current[2]) / GAIN_STEP, folder


def ring_gain(vi, vp, powerup):
    """Ring frequency and its gain against tail current.

    vi and vp are stepped in turn to move the tail current, and each ring period is fitted
    against the mean tail current over that period, with a slow drift in time. The integral
    input moves the tail current over several ns, so a plain difference of steady
    frequencies would not do.
    """
    folder = WORK / "ring"
    deck, state = restarted(ring_deck(vi, vp, "ring"), powerup, "ring")
    ngspice.run(deck, folder, "ring")
    data = ngspice.read_wrdata(folder / "ring.txt")
    t, current = data[:, 0], data[:, 2]
    step = restart_step(t, {"vcm": data[:, 3], "ibias_vtoi": data[:, 4]}, state, "ring")
    figure("ring_restart_step_mv", 1e3 * step)
    edges = measure.crossings(t, data[:, 1], 0.0, "rise")
    base, gain = measure.current_gain(edges, t, current, RING_SETTLE, gain_segments()[-1][1])
    late = t >= RING_SETTLE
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

    powerup = lock_powerup()
    figure("powerup_minutes", (time.time() - started) / 60)
    if START_ONLY:
        return

    match, i_up, i_dn = integral_match()
    note(f"integral pump DC over {LOCK_WINDOW[0]:.2f} to {LOCK_WINDOW[1]:.2f} V: UP {i_up * 1e6:.2f} uA, "
         f"DN {i_dn * 1e6:.2f} uA on average")
    figure("integral_match_pct", match)

    zero, wave = zero_charge_point(powerup)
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

    gain_vi, gain_vp, ring_powerup = vtoi_gains(vi0, vp0)
    f_ring, gain_ring = ring_gain(vi0, vp0, ring_powerup)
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
