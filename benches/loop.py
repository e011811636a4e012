#!/usr/bin/env python3
"""Loop bench: fitted settling run, then ten reference cycles on transistors alone."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txclock import measure, ngspice  # noqa: E402
from txclock.ngspice import code_bits, level  # noqa: E402

FREF = 125e6
PERIOD = 1 / FREF
DIVIDE = 31                      # P = 7, S = 3, so both moduli of the prescaler are used
P, S = divmod(DIVIDE, 4)
VCM = 0.58
PUMP_CODE = 4
DUTY_CODE = 32
START_ERROR = 1e-9               # settling run
TRANSISTOR_ERROR = 15e-12        # run on transistors alone
SETTLE_TIME = 2.6e-6
SETTLE_EXTENSIONS = 2
TAIL_LIMIT = 1e-12
FREQUENCY_TOLERANCE = 1e-4       # ring alone
LOOP_FREQUENCY_TOLERANCE = 3e-5  # whole loop, PFD held
PROBE_RUNS = 4
RING_SETTLE = 2e-9
RING_WINDOW = 5e-9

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
# start gives every node an .ic from two reduced decks, the deck without the prescaler and
# the prescaler alone on sources, because at ss the whole deck runs into NaN where each
# part converges.
# The circuit is the same in every try.
OPTION_LINE = ".option method=trap rshunt=1e10\n"
KICK = "ikick 0 o2n pulse(1m 0 0.1n 20p 20p 1 2)\n"
AIDS = [("rshunt=1e10", "rshunt=1e10", "", False), ("rshunt=1e12", "rshunt=1e12", "", False),
        ("rshunt=1e10 klu", "rshunt=1e10 klu", "", False)]
RING_AIDS = (AIDS[:2] + [("rshunt=1e10 with a ring kick", "rshunt=1e10", KICK, False),
                         ("rshunt=1e10 with a ring kick and a held start", "rshunt=1e10", KICK, True)]
             + AIDS[2:])
OPERATING_POINT_FAILURES = ("operating point could not be simulated", "initial timepoint",
                            "DC solution failed")


def simulate(deck, folder, name, aids=AIDS):
    """Run a deck, with the next aid wherever ngspice finds no operating point; returns the aid."""
    for attempt, (label, options, extra, held) in enumerate(aids):
        text = deck.replace(OPTION_LINE, f".option method=trap {options}\n" + extra)
        logs = [Path(folder) / f"{name}.log"]
        try:
            if held:
                logs = [Path(folder) / f"{name}_held{step}.log" for step in (1, 2)]
                text = ngspice.held_start(text, folder, name)
                logs = [Path(folder) / f"{name}.log"]
            ngspice.run(text, folder, name)
            return aids[attempt]
        except ngspice.NgspiceError as error:
            output = "".join(log.read_text(errors="replace") for log in logs if log.exists())
            if not any(failure in output for failure in OPERATING_POINT_FAILURES):
                raise
            if attempt + 1 == len(aids):
                raise ngspice.NgspiceError(f"no operating point for {folder}/{name}.sp with any of "
                                           + ", ".join(aid[0] for aid in aids)) from error
            note(f"{name}: no operating point with {label}, repeated with {aids[attempt + 1][0]}")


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


def ring_with_loads(band):
    """Ring, its prescaler and corrector loads, as in the whole loop."""
    return (code_bits("band", band, 3) + code_bits("code", DUTY_CODE, 6)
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

def ring_deck(band, vi, vp, name):
    return (deck_head(f"loop bench ring run, band {band}, vi {vi:.5f} V, vp {vp:.5f} V")
            + supplies() + bias_block() + bias_sinks(["ibias_p", "ibias_i"])
            + f"vvi vi 0 {vi:.6f}\nvvp vp 0 {vp:.6f}\n"
            "xvtoi vi vp vcm ibias_vtoi ictl_in vdd vcc 0 vtoi\n"
            "vsense ictl_in ictl 0\n"
            + ring_with_loads(band) +
            ".control\nset num_threads=1\nsave v(o1p) v(o1n) i(vsense)\n"
            f"tran 2p {RING_SETTLE + RING_WINDOW:.4e} 0 4p\n"
            f"wrdata {name}.txt v(o1p)-v(o1n) i(vsense)\n"
            ".endc\n.end\n")


def ring_run(band, vi, vp, tag):
    folder = WORK / "ring" / tag
    simulate(ring_deck(band, vi, vp, "ring"), folder, "ring", RING_AIDS)
    data = ngspice.read_wrdata(folder / "ring.txt")
    t, swing, current = data[:, 0], data[:, 1], data[:, 2]
    late = t >= RING_SETTLE
    f = measure.frequency(t, swing, 0.0, start=RING_SETTLE)
    return f, float(np.mean(current[late]))


def ring_runs(settings):
    workers = 2
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda item: ring_run(*item), settings))


def choose_band(target):
    """Band search as the logic makes it, at vi = vp = vcm, on the transistor ring."""
    low, high = 0, 7
    seen = {}
    while low < high:
        middle = (low + high + 1) // 2
        seen[middle] = ring_runs([(middle, VCM, VCM, f"band{middle}")])[0][0]
        if seen[middle] > target:
            high = middle - 1
        else:
            low = middle
    for band in (low, low + 1):
        if 0 <= band <= 7 and band not in seen:
            seen[band] = ring_runs([(band, VCM, VCM, f"band{band}")])[0][0]
    candidates = [band for band in (low, low + 1) if band in seen]
    best = min(candidates, key=lambda band: abs(seen[band] - target))
    for band in sorted(seen):
        note(f"band {band} runs at {seen[band] / 1e9:.4f} GHz at vcm (transistor ring)")
    return best


def fit_oscillator(band):
    """Ring frequency against its tail current, from vi and vp points on transistors."""
    settings = [(band, vi, VCM, f"fit_vi{vi:.2f}") for vi in (0.35, 0.45, 0.58, 0.70, 0.80)]
    settings += [(band, VCM, vp, f"fit_vp{vp:.2f}") for vp in (0.45, 0.71)]
    results = ring_runs(settings)
    frequency = np.array([f for f, _ in results])
    current = np.array([i for _, i in results])
    center = float(np.mean(current))
    f2, f1, f0 = np.polyfit(current - center, frequency, 2)
    residual = np.max(np.abs(np.polyval([f2, f1, f0], current - center) - frequency) / frequency)
    vi_points = np.array([s[1] for s in settings[:5]])
    note(f"fit of band {band}: {len(settings)} ring runs, largest residual {residual * 100:.3f}%")
    for (b, vi, vp, _), (f, i) in zip(settings, results):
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


def settle_deck(fit, vi0, stop, name):
    # the first feedback edge comes START_ERROR after the first reference edge
    first_ref = 10e-9
    phase = -2 * np.pi * (first_ref + START_ERROR) / PERIOD
    return (deck_head(f"loop bench settling run, fitted ring and dividers, N = {DIVIDE}")
            + supplies() + bias_block() + reference(first_ref - 0.3e-9)
            + held_until(first_ref - 3e-9) + level("filter_hold", 0)
            + bias_sinks(["ibias_psc", "ibias_c2c", "ibias_dcc", "ibias_out"])
            + core_loop()
            + "xoscillator ictl fb vdd 0 fitted_oscillator "
              f"f0={fit['f0']:.9e} f1={fit['f1']:.9e} f2={fit['f2']:.9e} i0={fit['i0']:.9e} "
              f"divide={DIVIDE}\n"
              f".ic v(vi)={vi0:.6f} v(vp)={VCM:.6f} "
              f"v(xoscillator.x)={np.cos(phase):.6f} v(xoscillator.y)={np.sin(phase):.6f}\n"
              ".control\nset num_threads=1\nsave v(ref) v(fb) v(vi) v(vp)\n"
              f"tran 5p {stop:.4e} 0 50p\n"
              f"wrdata {name}.txt v(ref) v(fb) v(vi) v(vp)\n"
              ".endc\n.end\n")


def edges(t, v):
    return measure.crossings(t, v, VDD / 2, "rise")


def settle(fit, vi0):
    stop = SETTLE_TIME
    for attempt in range(SETTLE_EXTENSIONS + 1):
        folder = WORK / "settle" / f"run{attempt}"
        started = time.time()
        simulate(settle_deck(fit, vi0, stop, "settle"), folder, "settle")
        minutes = (time.time() - started) / 60
        data = ngspice.read_wrdata(folder / "settle.txt")
        t = data[:, 0]
        ref, fb = edges(t, data[:, 1]), edges(t, data[:, 2])
        errors = measure.phase_errors(ref[1:], fb)
        decay = measure.settling_tail(errors, PERIOD)
        final, tail, tau = decay.final, decay.tail, decay.tau
        note(f"settling run of {stop * 1e6:.2f} us took {minutes:.1f} min; error "
             f"{errors[0] * 1e12:.0f} ps at the first edge, {final * 1e12:.2f} ps fitted final, "
             f"{tail * 1e12:.3f} ps of tail left (main decay {tau * 1e9:.0f} ns, slow term "
             f"{decay.slow_tail * 1e12:+.3f} ps with {decay.slow_tau * 1e9:.0f} ns)")
        if tail < TAIL_LIMIT:
            window = t >= ref[-11]
            return dict(errors=errors, ref=ref, fb=fb, minutes=minutes, stop=stop, tail=tail,
                        vi=float(np.mean(data[window, 3])), vp=float(np.mean(data[window, 4])),
                        t=t, vi_wave=data[:, 3])
        stop += 1.5e-6
    raise SystemExit(f"loop bench: the settling run still had {tail * 1e12:.2f} ps of tail after "
                     f"{stop * 1e6 - 1.5:.2f} us, more than {TAIL_LIMIT * 1e12:g} ps")


# Run on transistors alone

def tune_vi(band, vi, vp, target):
    """Preset vi on the transistor ring, within FREQUENCY_TOLERANCE of the target."""
    points = []
    for step in range(6):
        f, _ = ring_runs([(band, vi, vp, f"tune{step}")])[0]
        points.append((vi, f))
        note(f"preset search {step}: vi {vi:.6f} V gives {f / 1e9:.6f} GHz "
             f"({(f / target - 1) * 1e6:+.0f} ppm)")
        if abs(f / target - 1) < FREQUENCY_TOLERANCE:
            return vi
        if len(points) == 1:
            slope = 0.2 * target
        else:
            (v_a, f_a), (v_b, f_b) = points[-2], points[-1]
            slope = (f_b - f_a) / (v_b - v_a)
        vi = float(np.clip(vi + (target - f) / slope, 0.3, 0.85))
    raise SystemExit("loop bench: the preset vi search did not reach 0.01% in six ring runs")


def transistor_deck(band, vi, vp, ref_delay, release, stop, name):
    return (deck_head(f"loop bench on transistors, band {band}, N = {DIVIDE}")
            + supplies() + bias_block() + reference(ref_delay)
            + code_bits("p", P - 6, 2) + code_bits("s", S, 2)
            + held_until(release) + level("filter_hold", 0)
            + core_loop().replace("xvtoi vi vp vcm ibias_vtoi ictl vdd vcc 0 vtoi\n", "")
            + "xvtoi vi vp vcm ibias_vtoi ictl vdd vcc 0 vtoi\n"
              "xring ictl band0 band1 band2 o1p o1n o2p o2n vdd vcc 0 ring\n"
              "xprescaler o2p o2n mc ibias_psc prescaler_p prescaler_n vdd vcc 0 prescaler\n"
              "xconvert prescaler_p prescaler_n ibias_c2c clk vdd vcc 0 cml2cmos\n"
              "xcounters clk p0 p1 s0 s1 fb mc vdd 0 counters\n"
              "xfbdiv4 fb fb4 vdd 0 fbdiv4\ncw_fb4 fb4 0 20f\n"
            + code_bits("band", band, 3) + code_bits("code", DUTY_CODE, 6) +
            "xdcc o1p o1n code0 code1 code2 code3 code4 code5 ibias_dcc ref dcc_p dcc_n senp senn cmp\n"
            "+ vdd vcc 0 dcc\ncw_cmp cmp 0 10f\n"
            "xoutbuf dcc_p dcc_n ibias_out outp outn vcc 0 outbuf\n"
            "cw_outp outp 0 30f\ncw_outn outn 0 30f\ncserializer_p outp 0 50f\ncserializer_n outn 0 50f\n"
            + f".ic v(vi)={vi:.6f} v(vp)={vp:.6f}\n"
            ".control\nset num_threads=1\nsave v(ref) v(fb) v(o2p) v(o2n) i(vvdd) i(vvcc) v(vi)\n"
            f"tran 2p {stop:.4e} 0 4p\n"
            f"wrdata {name}.txt v(ref) v(fb) v(o2p)-v(o2n) i(vvdd) i(vvcc) v(vi)\n"
            ".endc\n.end\n")


def transistor_runs(band, vi, vp, settled, slope):
    # probe runs: PFD held, reference running, vi trimmed on the whole loop
    probe_stop = 18.5e-9
    probe_ref = 2e-9
    probe_minutes = 0.0
    for attempt in range(PROBE_RUNS):
        folder = WORK / "transistor" / f"probe{attempt}"
        started = time.time()
        aid = simulate(transistor_deck(band, vi, vp, probe_ref, probe_stop, probe_stop, "probe"),
                       folder, "probe", RING_AIDS)
        probe_minutes += (time.time() - started) / 60
        data = ngspice.read_wrdata(folder / "probe.txt")
        fb = edges(data[:, 0], data[:, 2])
        fb = fb[fb > 8e-9]
        ref = edges(data[:, 0], data[:, 1])
        if fb.size < 2:
            raise SystemExit("loop bench: the transistor divider gave under two feedback edges "
                             f"in 8 to {probe_stop * 1e9:.1f} ns")
        if ref.size < 1:
            raise SystemExit("loop bench: the probe run gave no reference edge at the PFD")
        frequency = DIVIDE / (fb[1] - fb[0])
        offset = frequency / (DIVIDE * FREF) - 1
        note(f"probe run {attempt} on transistors took {(time.time() - started) / 60:.1f} min: "
             f"vi {vi:.6f} V, feedback edges at {fb[0] * 1e9:.4f} and {fb[1] * 1e9:.4f} ns, "
             f"ring {frequency / 1e9:.6f} GHz ({offset * 1e6:+.0f} ppm)")
        if abs(offset) < LOOP_FREQUENCY_TOLERANCE:
            break
        vi += (DIVIDE * FREF - frequency) / slope
    else:
        raise SystemExit(f"loop bench: the whole loop's ring stayed over "
                         f"{LOOP_FREQUENCY_TOLERANCE * 1e6:.0f} ppm off after {PROBE_RUNS} probe runs")

    # refbuf delay, from the reference's ramp centre to its edge at the PFD
    ref_in_edges = probe_ref + 62.5e-12 + np.arange(ref.size) * PERIOD
    refbuf_delay = float(np.median(ref - ref_in_edges))

    # second pass: first reference edge placed TRANSISTOR_ERROR off the settled phase
    aligned = fb[0] - settled - TRANSISTOR_ERROR
    ref_delay = aligned - refbuf_delay - 62.5e-12
    release = aligned - 3e-9
    stop = aligned + 10.5 * PERIOD
    folder = WORK / "transistor" / "main"
    started = time.time()
    # the probe's aid again, so that the ring starts exactly as in the probe
    simulate(transistor_deck(band, vi, vp, ref_delay, release, stop, "main"), folder, "main", [aid])
    minutes = (time.time() - started) / 60
    data = ngspice.read_wrdata(folder / "main.txt")
    t = data[:, 0]
    ref, fb = edges(t, data[:, 1]), edges(t, data[:, 2])
    ring = measure.crossings(t, data[:, 3], 0.0, "rise")
    ref = ref[ref > release]
    errors = measure.phase_errors(ref, fb)
    note(f"run on transistors alone of {stop * 1e9:.1f} ns took {minutes:.1f} min "
         f"(vi {vi:.6f} V, refbuf delay {refbuf_delay * 1e12:.1f} ps)")
    note("phase errors on transistors, ps: " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    fb_window = fb[fb > ref[0] - PERIOD / 2]
    return dict(errors=errors, count=measure.count_error(ring, fb_window, DIVIDE),
                power=(measure.mean_power(t, -data[:, 4], VDD, ref[1], ref[-1])
                       + measure.mean_power(t, -data[:, 5], VCC, ref[1], ref[-1])),
                minutes=minutes + probe_minutes)


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    target = DIVIDE * FREF
    note(f"N = {DIVIDE} (P = {P}, S = {S}), target {target / 1e9:.4f} GHz")

    band = choose_band(target)
    fit = fit_oscillator(band)
    vi0 = vi_for(target, fit["vi_curve"])
    note(f"band {band} kept, preset vi {vi0:.4f} V")

    settled = settle(fit, vi0)
    static = measure.static_phase(settled["errors"])
    mean_error = float(np.mean(settled["errors"][-10:]))
    note(f"settled vi {settled['vi']:.5f} V, vp {settled['vp']:.5f} V, mean phase error "
         f"{mean_error * 1e12:.2f} ps (static_phase_ps from the settling run: PFD, pumps, filter, "
         "converter and bias on transistors, ring and dividers fitted at this corner)")
    figure("static_phase_ps", static * 1e12)
    figure("settle_time_us", settled["stop"] * 1e6)
    figure("settle_tail_ps", settled["tail"] * 1e12)

    vi = tune_vi(band, settled["vi"], settled["vp"], target)
    vi_points, frequency = fit["vi_curve"]
    slope = float(np.interp(vi, vi_points, np.gradient(frequency, vi_points)))
    run = transistor_runs(band, vi, settled["vp"], mean_error, slope)
    errors = run["errors"]
    note("lock_error_ps, count_error, correction_pct and power_mw from the run on transistors "
         "alone (every block a schematic of the kit's devices)")
    figure("lock_error_ps", measure.lock_error(errors) * 1e12)
    figure("count_error", run["count"])
    figure("correction_pct", measure.correction_one_run(errors[0], errors[-1], mean_error))
    figure("power_mw", run["power"] * 1e3)
    figure("transistor_minutes", run["minutes"])
    figure("settle_minutes", settled["minutes"])
    figure("band", band)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.NgspiceError, FileNotFoundError, ValueError) as error:
        print(f"loop bench failed at {CORNER}: {error}", file=sys.stderr)
        sys.exit(1)
