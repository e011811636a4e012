#!/usr/bin/env python3
"""Loop bench: fitted settling run, then ten reference cycles on the transistor top."""

import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txclock import fit, measure, model, ngspice  # noqa: E402
from txclock.fit import FitError  # noqa: E402
from txclock.ngspice import code_bits, level  # noqa: E402

FREF = 125e6
PERIOD = 1 / FREF
# N = 31 in CI: P = 7, S = 3, so both moduli of the prescaler are used
DIVIDE = int(os.environ.get("LOOP_N", "31"))
if not 26 <= DIVIDE <= 32:
    raise SystemExit(f"loop bench: N = {DIVIDE} from LOOP_N is outside 26 to 32")
P, S = divmod(DIVIDE, 4)
VCM = 0.58
PUMP_CODE = 4
DUTY_CODE = 32
START_ERROR = 1e-9               # settling run
TRANSISTOR_ERROR = 15e-12        # run on transistors alone
SETTLE_TIME = 2.6e-6
SETTLE_EXTENSIONS = 2
TAIL_LIMIT = 1e-12

# Corner from the sign-off command
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
VCC = float(os.environ.get("SIGNOFF_VCC", "2.5"))
WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop" / CORNER))


def note(text):
    print(f"loop {CORNER}: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def deck_head(title):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text() if "SIGNOFF_HEADER" in os.environ else None
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header is None or netlist is None:
        raise SystemExit("loop bench: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set "
                         "(run it through signoff sim or signoff run)")
    return (f"* {title}\n{header}\n.include {netlist}\n"
            f".include {ROOT / 'benches' / 'fitted_oscillator.spice'}\n"
            + OPTION_LINE)


# 10 GOhm shunts on every node let ngspice find the whole loop's operating point at most
# corners. They draw 54 pA from vi, which the 20 uA integral pump balances with 0.02 ps of
# phase. Where Newton still diverges (NaN in an npn13G2, or the prescaler's latch loop with
# balanced clocks at ff), the run is repeated with the next aid. The kick holds the ring off
# balance with 1 mA into o2n until 0.1 ns, so every latch sees a full clock at DC. The held
# start gives every node an .ic from reduced decks of the same corner (the deck without the
# prescaler, the prescaler alone, the first again). The circuit is the same in every try.
OPTION_LINE = ngspice.OPTION_LINE
KICK = "ikick 0 o2n pulse(1m 0 0.1n 20p 20p 1 2)\n"
Aid = ngspice.Aid
AIDS = [Aid("rshunt=1e10"), Aid("rshunt=1e12", "rshunt=1e12"), Aid("rshunt=1e10 klu", "rshunt=1e10 klu")]


def kicked(kick):
    """Aids for a deck with the ring: the kick, and the held start with and without it."""
    return AIDS[:2] + [Aid("rshunt=1e10 with a ring kick", lines=kick),
                       Aid("rshunt=1e10 with a ring kick and a held start", lines=kick, held=True),
                       Aid("rshunt=1e10 and a held start", held=True)] + AIDS[2:]


RING_AIDS = kicked(KICK)


def simulate(deck, folder, name, aids=AIDS, top=None):
    """Run a deck, with the next aid wherever ngspice finds no operating point; returns the aid."""
    return ngspice.run_with_aids(deck, folder, name, aids, note=note, top=top)


def supplies():
    return "vvdd vdd 0 {vdd}\nvvcc vcc 0 {vcc}\n"


def held_until(release):
    """PFD hold, released before the first reference edge.

    The PFD is held in reset alone, so that no feedback edge before the first reference
    edge is taken as a lead, and the preset vi and vp are kept.
    """
    return (f"vhold_src hold_src 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 50e-12:.6e} 0)\n"
            "xhold_a hold_b hold_src vdd 0 sg13g2_inv_1\nxhold_b hold hold_b vdd 0 sg13g2_inv_1\n")


def bias_block():
    return (level("enable", 1) + code_bits("pump_code", PUMP_CODE, 3)
            + "xbias enable pump_code0 pump_code1 pump_code2 ibias_p ibias_i ibias_vtoi ibias_psc\n"
              "+ ibias_c2c ibias_dcc ibias_out vcm vwin_lo vwin_hi vdd vcc 0 bias\n")


def reference(delay):
    # 125 ps ramps give 100 ps from 10 to 90%
    high = PERIOD / 2 - 125e-12
    return (f"vref_src ref_src 0 pulse(0 {{vdd}} {delay:.6e} 125p 125p {high:.6e} {PERIOD:.6e})\n"
            "rref_src ref_src ref_in 50\n"
            "xrefbuf ref_in ref vdd 0 refbuf\n")


def ring_with_loads():
    """Ring, its prescaler and corrector loads, as in the whole loop (band bits from the deck)."""
    return (code_bits("code", DUTY_CODE, 6)
            + level("mc_stub", 0) +
            "xring ictl band0 band1 band2 o1p o1n o2p o2n vdd vcc 0 ring\n"
            "xprescaler o2p o2n mc_stub ibias_psc prescaler_p prescaler_n vdd vcc 0 prescaler\n"
            "xconvert prescaler_p prescaler_n ibias_c2c clk vdd vcc 0 cml2cmos\n"
            "cclk clk 0 10f\n"
            "xdcc o1p o1n code0 code1 code2 code3 code4 code5 ibias_dcc 0 dcc_p dcc_n senp senn cmp\n"
            "+ vdd vcc 0 dcc\n"
            "xoutbuf dcc_p dcc_n ibias_out outp outn vcc 0 outbuf\n"
            "cw_outp outp 0 30f\ncw_outn outn 0 30f\ncserializer_p outp 0 50f\ncserializer_n outn 0 50f\n")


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

# Each ring run waits out the start once, as the osc bench does: the ring and its bias drift
# by up to 430 ppm for 30 to 50 ns after the start (the probe on the top), so the first
# setting is read from 40 to 45 ns, after a check that 25 to 35 ns and 35 to 45 ns agree.
# The run then steps the band code (read 1 ns after the switch) or vi and vp (18 ns after
# the step, as in the osc bench) by smooth tanh steps, which set no breakpoints.
RING_START = 45e-9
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
            + supplies() + bias_block() + bias_sinks(["ibias_p", "ibias_i"])
            + f"bvi vi 0 v={steps(vis, switches)}\nbvp vp 0 v={steps(vps, switches)}\n"
            "xvtoi vi vp vcm ibias_vtoi ictl_in vdd vcc 0 vtoi\n"
            "vsense ictl_in ictl 0\n"
            + stepped_bits("band", bands, switches, 3) + ring_with_loads() +
            ".control\nset num_threads=1\nsave v(o1p) v(o1n) i(vsense)\n"
            f"tran 2p {stop:.4e} 0 4p\n"
            f"wrdata {name}.txt v(o1p)-v(o1n) i(vsense)\n"
            ".endc\n.end\n")


def ring_run(settings, tag):
    """Frequency and tail current at each setting of one ring run, after its start has settled."""
    folder = WORK / "ring" / tag
    simulate(ring_deck(settings, "ring"), folder, "ring", RING_AIDS)
    data = ngspice.read_wrdata(folder / "ring.txt")
    t, swing, current = data[:, 0], data[:, 1], data[:, 2]
    edges = measure.crossings(t, swing, 0.0, "rise")
    early = measure.window_frequency(edges, RING_START - 20e-9, RING_START - 10e-9, PRESCALE)
    late = measure.window_frequency(edges, RING_START - 10e-9, RING_START, PRESCALE)
    if abs(late / early - 1) > START_TOLERANCE:
        raise SystemExit(f"loop bench: the ring run {tag} was still drifting at its first reading "
                         f"({(late / early - 1) * 1e6:+.0f} ppm between 25 to 35 and 35 to 45 ns)")
    note(f"ring run {tag}: {(late / early - 1) * 1e6:+.1f} ppm between 25 to 35 and 35 to 45 ns")
    _, windows, _ = ring_schedule(settings)
    return [(measure.window_frequency(edges, start, stop, PRESCALE),
             float(np.mean(current[(t >= start) & (t <= stop)]))) for start, stop in windows]


def ring_runs(runs):
    """Ring runs side by side, each a list of settings under a tag."""
    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(lambda item: ring_run(*item), runs))


def choose_band(target):
    """Band search as the logic makes it, at vi = vp = vcm, on the settled transistor ring.

    One run reads every band; the search then goes through them as the logic does.
    """
    order = [4, 0, 1, 2, 3, 5, 6, 7]
    results = ring_runs([([(band, VCM, VCM) for band in order], "bands")])[0]
    frequency = {band: f for band, (f, _) in zip(order, results)}
    low, high = 0, 7
    while low < high:
        middle = (low + high + 1) // 2
        if frequency[middle] > target:
            high = middle - 1
        else:
            low = middle
    candidates = [band for band in (low, low + 1) if 0 <= band <= 7]
    best = min(candidates, key=lambda band: abs(frequency[band] - target))
    for band in sorted(frequency):
        note(f"band {band} runs at {frequency[band] / 1e9:.4f} GHz at vcm (transistor ring)")
    return best


def fit_oscillator(band):
    """Ring frequency against its tail current, from vi and vp points on transistors."""
    first = [(band, VCM, VCM), (band, 0.45, VCM), (band, 0.35, VCM)]
    second = [(band, 0.70, VCM), (band, 0.80, VCM), (band, VCM, 0.45), (band, VCM, 0.71)]
    runs = ring_runs([(first, "fit_low"), (second, "fit_high")])
    measured = dict(zip(first + second, runs[0] + runs[1]))
    settings = [(band, vi, VCM) for vi in (0.35, 0.45, VCM, 0.70, 0.80)]
    settings += [(band, VCM, vp) for vp in (0.45, 0.71)]
    results = [measured[setting] for setting in settings]
    frequency = np.array([f for f, _ in results])
    current = np.array([i for _, i in results])
    center = float(np.mean(current))
    f2, f1, f0 = np.polyfit(current - center, frequency, 2)
    residual = np.max(np.abs(np.polyval([f2, f1, f0], current - center) - frequency) / frequency)
    vi_points = np.array([s[1] for s in settings[:5]])
    note(f"fit of band {band}: {len(settings)} settings in two ring runs, largest residual "
         f"{residual * 100:.3f}%")
    for (b, vi, vp), (f, i) in zip(settings, results):
        note(f"  vi {vi:.3f} V, vp {vp:.3f} V: ictl {i * 1e6:.1f} uA, {f / 1e9:.4f} GHz")
    return dict(f0=f0, f1=f1, f2=f2, i0=center,
                vi_curve=(vi_points, frequency[:5]))


def vi_for(target, curve):
    vi_points, frequency = curve
    if not (frequency.min() <= target <= frequency.max()):
        raise SystemExit(f"loop bench: {target / 1e9:.4f} GHz lies outside the chosen band "
                         f"({frequency.min() / 1e9:.4f} to {frequency.max() / 1e9:.4f} GHz)")
    order = np.argsort(frequency)
    return float(np.interp(target, frequency[order], vi_points[order]))


# Settling run: PFD, pumps, filter, converter and bias on transistors

def core_loop():
    return ("xpfd ref fb hold up upb dn dnb vdd 0 pfd\n"
            "xpump_p up upb dn dnb ibias_p vp vdd 0 pump\n"
            "xpump_i up upb dn dnb ibias_i vi vdd 0 pump\n"
            "xfilter vi vp vcm filter_hold vdd 0 loopfilter\n"
            "xwindow vi ref vwin_lo vwin_hi vi_low vi_high vdd 0 vwin\n"
            "cw_vi_low vi_low 0 10f\ncw_vi_high vi_high 0 10f\n"
            "xvtoi vi vp vcm ibias_vtoi ictl vdd vcc 0 vtoi\n")


def settle_deck(oscillator, vi0, stop, name):
    # the first feedback edge comes START_ERROR after the first reference edge
    first_ref = 10e-9
    phase = -2 * np.pi * (first_ref + START_ERROR) / PERIOD
    return (deck_head(f"loop bench settling run, fitted ring and dividers, N = {DIVIDE}")
            + supplies() + bias_block() + reference(first_ref - 0.3e-9)
            + held_until(first_ref - 3e-9) + level("filter_hold", 0)
            + bias_sinks(["ibias_psc", "ibias_c2c", "ibias_dcc", "ibias_out"])
            + core_loop()
            + "xoscillator ictl fb vdd 0 fitted_oscillator "
              f"f0={oscillator['f0']:.9e} f1={oscillator['f1']:.9e} f2={oscillator['f2']:.9e} "
              f"i0={oscillator['i0']:.9e} "
              f"divide={DIVIDE}\n"
              f".ic v(vi)={vi0:.6f} v(vp)={VCM:.6f} "
              f"v(xoscillator.x)={np.cos(phase):.6f} v(xoscillator.y)={np.sin(phase):.6f}\n"
              # Gear, not trap: under trap this deck stopped at a reference edge near 1.1 us on
              # a Newton failure in the bandgap's npn13G2, which runs without self-heating. The
              # ring here is the fitted stand-in, and this line comes after the aids' options.
              ".option method=gear\n"
              ".control\nset num_threads=1\nsave v(ref) v(fb) v(vi) v(vp)\n"
              f"tran 5p {stop:.4e} 0 50p\n"
              f"wrdata {name}.txt v(ref) v(fb) v(vi) v(vp)\n"
              ".endc\n.end\n")


def edges(t, v):
    return measure.crossings(t, v, VDD / 2, "rise")


def settle(oscillator, vi0):
    stop = SETTLE_TIME
    for attempt in range(SETTLE_EXTENSIONS + 1):
        folder = WORK / "settle" / f"run{attempt}"
        started = time.time()
        simulate(settle_deck(oscillator, vi0, stop, "settle"), folder, "settle")
        minutes = (time.time() - started) / 60
        data = ngspice.read_wrdata(folder / "settle.txt")
        t = data[:, 0]
        ref, fb = edges(t, data[:, 1]), edges(t, data[:, 2])
        errors = measure.phase_errors(ref[1:], fb)
        decay = measure.settling_tail(errors, PERIOD)
        tail = decay.tail
        note(f"settling run of {stop * 1e6:.2f} us took {minutes:.1f} min; error "
             f"{errors[0] * 1e12:.0f} ps at the first edge, {decay.final * 1e12:.2f} ps fitted final, "
             f"{tail * 1e12:.3f} ps of tail left (main decay {decay.tau * 1e9:.0f} ns, slow term "
             f"{decay.slow_tail * 1e12:+.3f} ps with {decay.slow_tau * 1e9:.0f} ns)")
        if tail < TAIL_LIMIT:
            window = t >= ref[-11]
            return dict(errors=errors, ref=ref, fb=fb, minutes=minutes, stop=stop, decay=decay,
                        vi=float(np.mean(data[window, 3])), vp=float(np.mean(data[window, 4])),
                        t=t, vi_wave=data[:, 3])
        stop += 1.5e-6
    raise SystemExit(f"loop bench: the settling run still had {tail * 1e12:.2f} ps of tail after "
                     f"{stop * 1e6 - 1.5:.2f} us, more than {TAIL_LIMIT * 1e12:g} ps")


# Run on transistors alone, on the IP's top

TOP = ROOT / "spice" / "txclock.spice"
KICK_TOP = "ikick 0 xtop.o2n pulse(1m 0 0.1n 20p 20p 1 2)\n"
# On the whole top the held start comes first: at tt the plain start and the kick, with or
# without a held start, ran into a time step too small at the ring's npn13G2 at the initial
# timepoint, and the held start alone ran. At ss every one of those found no operating point
# (NaN in the bias block's bandgap npn13G2), and the shunted start ran: every node starts
# from the deck's own operating point with 1 GOhm shunts, and the run keeps its 10 GOhm.
HELD = Aid("rshunt=1e10 and a held start", held=True)
SHUNTED = Aid("rshunt=1e10 and a shunted start (rshunt=1e9)", start_options="rshunt=1e9")
TOP_AIDS = [HELD, SHUNTED] + [aid for aid in kicked(KICK_TOP) if aid != HELD]
PROBE_LENGTHS = (100e-9, 130e-9)  # ss settles at 51 ns from its shunted start, and four feedback periods follow
SETTLE_STEP_CYCLES = 8
SETTLE_TOLERANCE = 2e-5          # ring frequency against its final value
PROBE_PERIODS = 4
HALVES_TOLERANCE = 3e-5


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


def top_deck(band, vi, ref_delay, release, stop, name):
    return (f"* loop bench on transistors, analog top, band {band}, N = {DIVIDE}\n"
            + Path(os.environ["SIGNOFF_HEADER"]).read_text() + "\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n.include {TOP}\n"
            + kit_cells(["sg13g2_or2_1", "sg13g2_dfrbp_1"]) + OPTION_LINE
            # the IP's supplies apart from the bench's drivers and loads, so power is the IP's own
            + "vvdd vdd 0 {vdd}\nvvcc vcc 0 {vcc}\nvdrv drv 0 {vdd}\n"
            + f"vref_src ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 125p 125p "
              f"{PERIOD / 2 - 125e-12:.6e} {PERIOD:.6e})\n"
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
            + f".ic v(xtop.vi)={vi:.6f}\n"
            ".control\nset num_threads=1\n"
            "save v(ref) v(xtop.fb) v(xtop.o2p) v(xtop.o2n) i(vvdd) i(vvcc) v(xtop.vi) v(xtop.vp) "
            "v(xtop.vcm)\n"
            f"tran 2p {stop:.4e} 0 4p\n"
            f"wrdata {name}.txt v(ref) v(xtop.fb) v(xtop.o2p)-v(xtop.o2n) i(vvdd) i(vvcc) "
            "v(xtop.vi) v(xtop.vp) v(xtop.vcm)\n"
            ".endc\n.end\n")


def top_run(band, vi, ref_delay, release, stop, folder, name, aids=TOP_AIDS):
    started = time.time()
    aid = simulate(top_deck(band, vi, ref_delay, release, stop, name), folder, name, aids,
                   top=(TOP, "xtop"))
    data = ngspice.read_wrdata(Path(folder) / f"{name}.txt")
    return dict(t=data[:, 0], ref=data[:, 1], fb=data[:, 2], ring=data[:, 3],
                vdd_current=-data[:, 4], vcc_current=-data[:, 5], vi=data[:, 6], vp=data[:, 7],
                vcm=data[:, 8], aid=aid, minutes=(time.time() - started) / 60)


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
        raise SystemExit(f"loop bench: {what} differ by {halves * 1e6:+.1f} ppm, more than "
                         f"{HALVES_TOLERANCE * 1e6:.0f} ppm, so the ring is still drifting")


def refbuf_delay(run, first_edge):
    ref = edges(run["t"], run["ref"])
    if ref.size < 1:
        raise SystemExit("loop bench: the probe run gave no reference edge at the PFD")
    source = first_edge + 62.5e-12 + np.arange(ref.size) * PERIOD
    return float(np.median(ref - source))


def whole_loop_probe(band, vi, slope, target):
    """Probe with the PFD held: settling time, whole-loop frequency and the preset for the target."""
    for length in PROBE_LENGTHS:
        run = top_run(band, vi, 2e-9, length, length, WORK / "transistor" / "probe", "probe")
        settle_time, final, offsets, times, crossings = ring_settling(run["t"], run["ring"])
        note(f"probe of {length * 1e9:.0f} ns took {run['minutes']:.1f} min with "
             f"{run['aid'].label}: vi {vi:.6f} V, ring within {SETTLE_TOLERANCE * 1e6:.0f} ppm of "
             f"its final {final / 1e9:.6f} GHz from {settle_time * 1e9:.1f} ns")
        note("  ring offset over one feedback period of cycles, ppm at ns: "
             + " ".join(f"{offset * 1e6:.0f}@{time * 1e9:.0f}" for offset, time in zip(offsets, times)))
        note(f"  vp - vcm {1e3 * (run['vp'][-1] - run['vcm'][-1]):+.3f} mV, vi moved "
             f"{1e3 * (run['vi'][-1] - run['vi'][0]):+.3f} mV over the probe")
        result = probe(crossings, settle_time)
        if result:
            break
        note(f"fewer than {PROBE_PERIODS} feedback periods after {settle_time * 1e9:.1f} ns, "
             "probe repeated longer")
    else:
        raise SystemExit(f"loop bench: the whole loop's ring had not settled with "
                         f"{PROBE_PERIODS} feedback periods left in a {length * 1e9:.0f} ns probe")
    offset = result["frequency"] / target - 1
    note(f"probe: {result['periods']} feedback periods of ring cycles after "
         f"{settle_time * 1e9:.1f} ns, ring {result['frequency'] / 1e9:.6f} GHz "
         f"({offset * 1e6:+.1f} ppm), halves differ by {result['halves'] * 1e6:+.1f} ppm")
    require_settled(result["halves"], "the probe's halves")

    # The preset moves by the ring-alone slope, which matched the whole loop's within 1% at
    # tt. Feedback edges then move in proportion to their time from the start.
    fb = edges(run["t"], run["fb"])
    return dict(vi=vi + (target - result["frequency"]) / slope,
                fb=fb * result["frequency"] / target, settle_time=settle_time,
                aid=run["aid"], refbuf=refbuf_delay(run, 2e-9), minutes=run["minutes"])


def main_pair(band, preset, settled):
    """Runs started TRANSISTOR_ERROR late and early against the settled phase, side by side."""
    fb = preset["fb"]
    first = int(np.nonzero(fb >= preset["settle_time"] + 3e-9 + 2 * TRANSISTOR_ERROR)[0][0])
    settings = []
    for sign, tag in ((1, "late"), (-1, "early")):
        aligned = fb[first] - settled - sign * TRANSISTOR_ERROR
        ref_delay = aligned - preset["refbuf"] - 62.5e-12
        ref_delay -= PERIOD * np.floor((ref_delay - 1e-9) / PERIOD)
        settings.append((tag, aligned, ref_delay))
    stop = max(aligned for _, aligned, _ in settings) + 10.5 * PERIOD

    # The probe's aid comes first, so both runs start as the probe did. Where its operating
    # point fails (at ss a 1.4 mV change of the preset vi was enough), the next aid starts the
    # run differently, and the run itself must then show the ring settled before the release.
    aids = [preset["aid"]] + [aid for aid in TOP_AIDS if aid != preset["aid"]]

    def run(item):
        tag, aligned, ref_delay = item
        return top_run(band, preset["vi"], ref_delay, aligned - 3e-9, stop,
                       WORK / "transistor" / tag, tag, aids)

    with ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(run, settings))
    results = {}
    for (tag, aligned, _), data in zip(settings, runs):
        t = data["t"]
        if data["aid"] != preset["aid"]:
            # the last two feedback periods before the release must agree as the probe's halves do
            release = aligned - 3e-9
            rising = measure.crossings(t, data["ring"], 0.0, "rise")
            rising = rising[rising <= release]
            held = measure.frequency_halves(rising[-2 * DIVIDE - 1:], 0.0, DIVIDE, 2)
            if held is None:
                raise SystemExit(f"loop bench: the {tag} run has fewer than two feedback periods of "
                                 "ring cycles before its release")
            note(f"{tag} run started with {data['aid'].label} instead of the probe's {preset['aid'].label}: "
                 f"the two feedback periods before the release at {release * 1e9:.1f} ns differ by "
                 f"{held['halves'] * 1e6:+.1f} ppm")
            require_settled(held["halves"], f"the {tag} run's two feedback periods before its release")
        ref, fb_run = edges(t, data["ref"]), edges(t, data["fb"])
        ref = ref[ref > aligned - 3e-9]
        errors = measure.phase_errors(ref, fb_run)
        if errors.size != 11:
            raise SystemExit(f"loop bench: the {tag} run gave {errors.size} reference edges after "
                             "its release, 11 expected")
        ring = measure.crossings(t, data["ring"], 0.0, "rise")
        fb_window = fb_run[fb_run > ref[0] - PERIOD / 2]
        power = (measure.mean_power(t, data["vdd_current"], VDD, ref[1], ref[-1])
                 + measure.mean_power(t, data["vcc_current"], VCC, ref[1], ref[-1]))
        results[tag] = dict(errors=errors, count=measure.count_error(ring, fb_window, DIVIDE),
                            power=power)
        note(f"{tag} run of {stop * 1e9:.1f} ns took {data['minutes']:.1f} min, PFD released at "
             f"{(aligned - 3e-9) * 1e9:.2f} ns, power {power * 1e3:.2f} mW")
        note(f"  phase errors, ps: " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    return results


def model_parameters():
    """The loop model fitted at this corner, one fit run at a time."""
    started = time.time()
    fit.WORKERS = 1
    parameters = fit.fit_corner(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                WORK / "model")
    parameters.to_json(WORK / "model" / "parameters.json")
    note(f"model fit took {(time.time() - started) / 60:.1f} min")
    return parameters


def model_comparison(parameters, band, settled):
    """The fitted model given the settling run's phase step."""
    errors = settled["errors"]
    response = model.phase_step_response(parameters, DIVIDE, band, float(errors[0]), errors.size)
    note("model against the settling run, ps at cycles 0, 10, 20, 40 and the last: "
         + ", ".join(f"{response[k] * 1e12:.1f}/{errors[k] * 1e12:.1f}"
                     for k in (0, 10, 20, 40, errors.size - 1)))
    return measure.model_error(response, errors, float(errors[0]))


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


def write_pair(path, band, late, early):
    record = dict(corner=CORNER, divide=DIVIDE, band=int(band), step=TRANSISTOR_ERROR,
                  late=[float(e) for e in late], early=[float(e) for e in early])
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def top_static_phase(late, early):
    """Magnitude of the runs' common part once its start has decayed with their half difference."""
    common = measure.common_part(late, early)
    return abs(common.offset), common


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


def model_agreement(settling_error, top_error):
    """The worse of the settling run's and the top's comparison with the model."""
    errors = [settling_error, top_error]
    if any(error is None or not np.isfinite(error) or error < 0 for error in errors):
        raise measure.MeasureError(f"a comparison with the model is missing or not a share: "
                                   f"settling run {settling_error!r}, top {top_error!r}")
    return max(errors)


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    target = DIVIDE * FREF
    note(f"N = {DIVIDE} (P = {P}, S = {S}), target {target / 1e9:.4f} GHz")

    # band and oscillator fit on the ring alone
    started = time.time()
    band = choose_band(target)
    oscillator = fit_oscillator(band)
    vi0 = vi_for(target, oscillator["vi_curve"])
    note(f"band {band} kept, preset vi {vi0:.4f} V")
    note(f"stage time: band and fit {(time.time() - started) / 60:.1f} min")

    # settling run and model fit beside the whole loop's probe
    started = time.time()
    with ThreadPoolExecutor(2) as pool:
        settling = pool.submit(settle, oscillator, vi0)
        fitting = pool.submit(model_parameters)
        vi_points, frequency = oscillator["vi_curve"]
        slope = float(np.interp(vi0, vi_points, np.gradient(frequency, vi_points)))
        preset = whole_loop_probe(band, vi0, slope, target)
        note(f"stage time: probe {(time.time() - started) / 60:.1f} min")
        settled = settling.result()
        note(f"stage time: settling run beside it {(time.time() - started) / 60:.1f} min")

        # A failed model fit must not void the transistor figures, so model_error_pct is
        # left unprinted and its row fails on the missing figure.
        try:
            parameters = fitting.result()
        except (FitError, ngspice.NgspiceError, measure.MeasureError, ValueError) as error:
            parameters = None
            print(f"loop bench at {CORNER}: model fit failed, model_error_pct not printed: {error}",
                  file=sys.stderr, flush=True)
    note(f"stage time: model fit beside them {(time.time() - started) / 60:.1f} min")

    errors = settled["errors"]
    mean_error = float(np.mean(errors[-10:]))
    tail = settled["decay"]
    crossing, undershoot = measure.step_shape(errors)
    note(f"settling run (PFD, pumps, filter, converter and bias on transistors, ring and dividers "
         f"fitted): vi {settled['vi']:.5f} V, vp {settled['vp']:.5f} V, mean phase error "
         f"{mean_error * 1e12:.2f} ps over the last ten cycles")
    crossing_text = "never" if crossing is None else f"at cycle {crossing:.1f}"
    note(f"1 ns step response: crosses the final value {crossing_text}, undershoot "
         f"{undershoot:.1f}% (the loop as planned crosses near cycle 15 to 20 with about 20%); "
         f"main decay {tail.tau * 1e9:.0f} ns, slow term {tail.slow_tail * 1e12:+.3f} ps left "
         f"with {tail.slow_tau * 1e9:.0f} ns")
    figure("settle_time_us", settled["stop"] * 1e6)
    figure("settle_tail_ps", tail.tail * 1e12)

    # late and early runs on the whole top
    started = time.time()
    note(f"whole-loop preset vi {preset['vi']:.6f} V, ring settled from "
         f"{preset['settle_time'] * 1e9:.1f} ns, refbuf delay {preset['refbuf'] * 1e12:.1f} ps")
    runs = main_pair(band, preset, mean_error)
    note(f"stage time: late and early runs {(time.time() - started) / 60:.1f} min")
    late, early = runs["late"]["errors"], runs["early"]["errors"]
    write_pair(WORK / "transistor" / "pair.json", band, late, early)
    note("response, half the difference of the runs, ps: "
         + " ".join(f"{0.5 * (a - b) * 1e12:.1f}" for a, b in zip(late, early)))
    note("common part of the runs, ps: "
         + " ".join(f"{0.5 * (a + b) * 1e12:.1f}" for a, b in zip(late, early)))
    note("every figure below but settle_* and the settling run's share of model_error_pct comes "
         "from the late and early runs on the analog top (every block a schematic of the kit's "
         "devices)")

    # A figure that cannot be measured is left unprinted, so its row fails.
    try:
        static, common = top_static_phase(late, early)
        note(f"static phase: common part {common.offset * 1e12:+.2f} ps once settled (start "
             f"transient {common.share:+.3f} of the half difference, misfit "
             f"{common.residual * 1e12:.2f} ps); the settling run read {mean_error * 1e12:+.2f} ps")
        figure("static_phase_ps", static * 1e12)
    except measure.MeasureError as error:
        print(f"loop bench at {CORNER}: static_phase_ps not printed: {error}", file=sys.stderr,
              flush=True)

    if parameters is not None:
        settling_error = top_error = None
        try:
            settling_error = model_comparison(parameters, band, settled)
            note(f"model against the settling run's 1 ns step: {settling_error:.1f}% of the step")
        except (measure.MeasureError, RuntimeError, ValueError) as error:
            print(f"loop bench at {CORNER}: model against the settling run failed: {error}",
                  file=sys.stderr, flush=True)
        try:
            top_error, response = top_model_error(parameters, band, late, early)
            half = measure.half_difference(late, early)
            note(f"model against the top's half difference: {top_error:.1f}% of the step; "
                 "model/top, ps: "
                 + " ".join(f"{m * 1e12:.1f}/{h * 1e12:.1f}" for m, h in zip(response, half)))
        except (measure.MeasureError, RuntimeError, ValueError) as error:
            print(f"loop bench at {CORNER}: model against the top failed: {error}",
                  file=sys.stderr, flush=True)
        try:
            figure("model_error_pct", model_agreement(settling_error, top_error))
        except measure.MeasureError as error:
            print(f"loop bench at {CORNER}: model_error_pct not printed: {error}",
                  file=sys.stderr, flush=True)

    figure("lock_error_ps", max(measure.lock_error(late), measure.lock_error(early)) * 1e12)
    figure("count_error", max(runs["late"]["count"], runs["early"]["count"]))
    figure("correction_pct", measure.correction(late, early))
    figure("power_mw", 0.5 * (runs["late"]["power"] + runs["early"]["power"]) * 1e3)
    figure("band", band)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.NgspiceError, fit.FitError, FileNotFoundError,
            ValueError, RuntimeError) as error:
        print(f"loop bench failed at {CORNER}: {error}", file=sys.stderr)
        sys.exit(1)
