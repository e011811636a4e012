"""Corrector bench: the ring's o1 on transistors, then the duty trim on a replica of it."""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txclock import measure, ngspice  # noqa: E402
from txclock.ngspice import code_bits, level  # noqa: E402

CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
VCC = float(os.environ.get("SIGNOFF_VCC", "2.5"))
WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dcc" / CORNER))

TARGET = 4.0e9
VCM = 0.58
VI_HIGH = 0.75
# band and vi that put the ring near 4.0 GHz at each corner
FIRST_SETTING = {"tt": (5, VCM), "ss": (7, VI_HIGH), "ff": (2, VCM)}
RING_TRIES = 2
RING_OFF = 0.07
RING_SETTLE = 10e-9
RING_WAIT_STEP = 10e-9
SETTLE_TRIES = 3
RING_WINDOW = 6e-9
RING_DRIFT = 0.1
HOLDS = [("o2p", "o2n")]
BIAS_NODES = ("ibias_p", "ibias_i", "ibias_vtoi", "ibias_psc", "ibias_c2c", "ibias_dcc",
              "ibias_out", "vcm", "vwin_lo", "vwin_hi")

# The ring's load resistor, the same rppd as xr1p in the ring.
LOAD_RESISTOR = "rppd w=1u l=4u"

REF_PERIOD = 8e-9
REPLICA_DUTY = 0.05
REPLICA_LEVEL = 0.015
REPLICA_EDGE = 0.2
# The replica's own resistors and the corrector's input carry mismatch too, so its
# falling edge is moved until its duty is the ring's within REPLICA_TRIM (in %).
REPLICA_TRIM = 0.02
REPLICA_START = 0.5e-9

GUARD_SECONDS = 1800

# Every step of the search restarts from one power-up at code 32. The code sources move to
# the step's code CODE_SWITCH after the start, because a power-up for each code would cost
# more than the steps themselves. The DAC's switches have settled long before the mean
# window opens at MEAN_START.
HELD_CODE = 32
CODE_SWITCH = 20e-12

# The preamplifier and its followers get no .ic from the held state, so the restart's
# operating point puts them where the preset averager drives them. Held at the power-up's
# values they would slew for tens of ns from the power-up's sense levels, and every decision
# would follow that slew.
SENSE_PATH = ("xdcc.pre_p", "xdcc.pre_n", "xdcc.epre", "xdcc.lsp", "xdcc.lsn", "xdcc.xckp.1",
              "xdcc.xckn.1")


def note(text):
    print(f"dcc {CORNER}: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def deck_head(title):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header is None or netlist is None:
        raise SystemExit("dcc bench: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set "
                         "(run it through signoff sim or signoff run)")
    return f"* {title}\n{Path(header).read_text()}\n.include {netlist}\n"


# Held power-up and restart

REPEATED_PWL = re.compile(r"^(v\S+ \S+ \S+) pwl\(\s*0\.?0*(?:e[+-]?0+)?\s+(\S+)[^)]*\)\s+r=\S+\s*$",
                          re.IGNORECASE | re.MULTILINE)


def powerup_text(deck):
    """The deck with each repeated PWL source at its first value, which the power-up reads."""
    return REPEATED_PWL.sub(r"\1 \2", deck)


def held_state(deck, folder, holds=()):
    return ngspice.power_up(powerup_text(deck), folder, holds=list(holds))


def bias_means(log_text):
    """The restart runs' bias means, one {node: volts} a run, from its 'bias_mean' lines."""
    runs = {}
    for line in log_text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "bias_mean":
            continue
        if len(fields) != 4:
            raise ValueError(f"bias line does not parse: {line.strip()!r}")
        runs.setdefault(int(float(fields[1])), {})[fields[2]] = float(fields[3])
    if not runs:
        raise ValueError("the log holds no bias means")
    for index, means in runs.items():
        if set(means) != set(BIAS_NODES):
            raise ValueError(f"run {index} gives bias means for {', '.join(sorted(means))}")
    return [runs[index] for index in sorted(runs)]


def released(state, nodes):
    """The held state without nodes, which the restart's operating point then solves."""
    missing = [node for node in nodes if node not in state]
    if missing:
        raise ngspice.NgspiceError(f"the held state has no {', '.join(missing)}")
    return {node: value for node, value in state.items() if node not in nodes}


def check_bias(state, runs, label):
    worst = max(ngspice.bias_moved(state, means) for means in runs)
    note(f"{label}: bias nodes within {worst * 1e3:.3f} mV of the held state over {len(runs)} runs")
    return worst


SUPPLIES = "vvdd vdd 0 {vdd}\nvvcc vcc 0 {vcc}\n"

BIAS = (level("enable", 1) + code_bits("pump_code", 4, 3)
        + "xbias enable pump_code0 pump_code1 pump_code2 ibias_p ibias_i ibias_vtoi ibias_psc\n"
          "+ ibias_c2c ibias_dcc ibias_out vcm vwin_lo vwin_hi vdd vcc 0 bias\n"
          "xsink_p ibias_p ibias_p 0 0 sg13_lv_nmos w=2u l=1u\n"
          "xsink_i ibias_i ibias_i 0 0 sg13_lv_nmos w=2u l=1u\n")

# The corrector, the output buffer and the sense route are taken from the analog top, so the
# bench wires them as the top does; the serializer's route and input and the logic's
# synchroniser are the bench's loads.
TOP = ROOT / "spice" / "txclock.spice"
OUTPUT_PATH = ("xdcc", "xoutbuf", "cw_sense_p", "cw_sense_n")
LOADS = ("cw_outp outp 0 30f\ncw_outn outn 0 30f\n"
         "cserializer_p outp 0 50f\ncserializer_n outn 0 50f\n"
         "xsync cmp_sync cmp vdd 0 sg13g2_inv_1\n")


def top_lines(text, names, nodes):
    """The top's instance lines for names, in the order of names, continuations joined, comments
    dropped and each node renamed by nodes ({top node: bench node})."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    found = {}
    for line in joined:
        fields = line.split()
        if fields[0] in names:
            found[fields[0]] = " ".join(nodes.get(field, field) for field in fields)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the analog top has no {', '.join(missing)}")
    return "".join(found[name] + "\n" for name in names)


def corrector(inp, inn):
    """The top's corrector and output buffer driven from inp and inn, with the bench's loads."""
    return top_lines(TOP.read_text(), OUTPUT_PATH, {"o1p": inp, "o1n": inn, "vss": "0"}) + LOADS


# Ring run

def ring_deck(band, vi, settle):
    return (deck_head(f"dcc bench ring run, band {band}, vi {vi:.3f} V")
            + SUPPLIES + BIAS
            + "xsink_c2c ibias_c2c ibias_c2c 0 0 npn13G2 Nx=1\n"
            + f"vvi vi 0 {vi:.4f}\nvvp vp vcm 0\n"
            "xvtoi vi vp vcm ibias_vtoi ictl vdd vcc 0 vtoi\n"
            + code_bits("band", band, 3) + level("mc", 0) + code_bits("code", 32, 6)
            + level("cmp_clk", 0) +
            "xring ictl band0 band1 band2 o1p o1n o2p o2n vdd vcc 0 ring\n"
            "xprescaler o2p o2n mc ibias_psc psc_p psc_n vdd vcc 0 prescaler\n"
            "cl_psc_p psc_p 0 20f\ncl_psc_n psc_n 0 20f\n"
            + corrector("o1p", "o1n")
            + ".control\nset num_threads=1\n"
            "save v(o1p) v(o1n) v(outp) v(outn) " + bias_saves() + "\n"
            f"tran 4p {settle + RING_WINDOW:.4e} {settle - 1e-9:.4e} 4p\n"
            "wrdata ring.txt v(o1p) v(o1n) v(outp) v(outn) " + bias_saves() + "\n"
            ".endc\n.end\n")


def bias_saves():
    return " ".join(f"v({node})" for node in BIAS_NODES)


def ring_run(band, vi):
    """o1 and the output over RING_WINDOW, once the o1 duty has settled after the release.

    The duty of each half of the window must agree within RING_DRIFT. Each retry waits
    RING_WAIT_STEP longer, from the same power-up.
    """
    folder = WORK / f"ring_b{band}_vi{vi:.2f}"
    state = held_state(ring_deck(band, vi, RING_SETTLE), folder / "powerup", HOLDS)
    for attempt in range(SETTLE_TRIES):
        settle = RING_SETTLE + attempt * RING_WAIT_STEP
        run_folder = folder / f"settle{attempt}"
        ngspice.run(ngspice.restart_deck(ring_deck(band, vi, settle), state), run_folder, "ring")
        data = ngspice.read_wrdata(run_folder / "ring.txt")
        if data.shape[1] != 5 + len(BIAS_NODES):
            raise measure.MeasureError(f"{run_folder / 'ring.txt'} holds {data.shape[1] - 1} vectors, "
                                       f"{4 + len(BIAS_NODES)} expected")
        t = data[:, 0]
        keep = t >= settle
        t, o1p, o1n = t[keep], data[keep, 1], data[keep, 2]
        middle = t[0] + RING_WINDOW / 2
        early = duty_pair(t, o1p, o1n, t[0], middle)[2]
        late = duty_pair(t, o1p, o1n, middle, t[-1])[2]
        note(f"ring at band {band}, vi {vi:.2f} V, from {settle * 1e9:.0f} ns after release: o1 duty "
             f"{early:.3f}% then {late:.3f}%")
        if abs(early - late) <= RING_DRIFT:
            break
    else:
        raise measure.MeasureError(f"the ring's o1 duty moved from {early:.3f}% to {late:.3f}% "
                                   f"between the halves of its window {settle * 1e9:.0f} ns after release")
    means = {node: float(np.trapezoid(data[keep, 5 + index], t) / (t[-1] - t[0]))
             for index, node in enumerate(BIAS_NODES)}
    check_bias(state, [means], "ring")
    return t, o1p, o1n, data[keep, 3], data[keep, 4], early


def ring_near_target():
    """The ring's o1 near 4.0 GHz: one run at the corner's setting, one more if it is far off."""
    band, vi = FIRST_SETTING.get(CORNER, (4, VCM))
    for attempt in range(RING_TRIES):
        t, o1p, o1n, outp, outn, early = ring_run(band, vi)
        f = measure.frequency(t, o1p - o1n, 0.0)
        note(f"ring at band {band}, vi {vi:.2f} V: {f / 1e9:.4f} GHz")
        result = band, vi, f, t, o1p, o1n, outp, outn, early
        if f < (1 - RING_OFF) * TARGET and band < 7:
            band += 1
        elif f < (1 - RING_OFF) * TARGET and vi < VI_HIGH:
            vi = VI_HIGH
        elif f > (1 + RING_OFF) * TARGET and band > 0:
            band -= 1
        else:
            break
    return result


# Replica of o1

def edges_of(t, v):
    """Levels, 20 to 80% edge times and 50% crossings of one side of o1."""
    high, low = measure.levels(t, v)
    middle = (high + low) / 2
    return dict(high=high, low=low,
                rise=measure.edge_time(t, v, low, high, "rise"),
                fall=measure.edge_time(t, v, low, high, "fall"),
                rises=measure.crossings(t, v, middle, "rise"),
                falls=measure.crossings(t, v, middle, "fall"))


def periodic_pwl(side, origin, period, fall_shift=None):
    """One period of a side as PWL points from the p side's 50% rise, repeated by the source.

    fall_shift names a parameter that moves the falling ramp, to trim the replica's duty.
    """
    def offset(edges):
        # Each edge's place in the period, wrapped about the first edge's place, so that edges
        # near half a period from the origin are not split between +period/2 and -period/2
        # (the n side of a ring near 50% duty rises there, and a median of split values lay
        # between the two, which made the replica's falling ramp 146 ps wide at tt).
        first = (edges[0] - origin) % period
        return float(np.median(first + (edges - origin - first + period / 2) % period - period / 2))

    rise, fall = side["rise"] / 0.6, side["fall"] / 0.6
    if rise + fall > period:
        raise measure.MeasureError("the replica's ramps overlap within a period")
    ramps = []
    for cycle in range(-1, 3):
        for centre, width, before, after in ((offset(side["rises"]), rise, side["low"], side["high"]),
                                             (offset(side["falls"]), fall, side["high"], side["low"])):
            start = centre + cycle * period - width / 2
            ramps.append((start, start + width, before, after))
    ramps.sort()

    def value(x):
        level = ramps[0][2]
        for start, stop, before, after in ramps:
            if start <= x <= stop:
                return before + (after - before) * (x - start) / (stop - start)
            if stop < x:
                level = after
        return level

    points = sorted({0.0, period} | {x for ramp in ramps for x in ramp[:2] if 0 < x < period})
    falling = set()
    for start, stop, before, after in ramps:
        inside = (0 < start < period, 0 < stop < period)
        if after < before and any(inside):
            if fall_shift and not all(inside):
                raise measure.MeasureError("the falling ramp to be trimmed crosses the period's ends")
            falling |= {start, stop}

    def time_of(x):
        return f"{{{x:.5e}+{fall_shift}}}" if fall_shift and x in falling else f"{x:.5e}"

    return " ".join(f"{time_of(x)} {value(x):.5f}" for x in points)


def replica_sources(period, p_side, n_side):
    origin = float(p_side["rises"][0])
    return (f"vsrc_p src_p 0 pwl({periodic_pwl(p_side, origin, period, 'fall_shift')}) r=0\n"
            f"vsrc_n src_n 0 pwl({periodic_pwl(n_side, origin, period)}) r=0\n"
            f"xload_p src_p inp 0 {LOAD_RESISTOR}\nxload_n src_n inn 0 {LOAD_RESISTOR}\n"
            "cw_inp inp 0 8f\ncw_inn inn 0 8f\n")


# Trim search

# The logic waits 16 reference cycles a step, which settles the averager at the mean of
# the output buffer's outputs, because no DC current flows in it. Each step here starts the
# averager at that mean (.ic) and takes the comparator's decision at the first reference
# edge. The start is moved and the step run again until it is within SETTLE_TOLERANCE of
# the mean that the run measures. The output starts from the held state, which moves the
# averager a little before the edge, but the preamplifier's output pole (near 10 ns)
# passes only a tenth of that, so the decision is the one that 16 cycles give.
# preamp_drift_mv shows how far the preamplifier's output moved before the edge.
SETTLE_TOLERANCE = 0.1e-3
# the first start: the output buffer's mean, half of its 1.6 mA in 250 Ohm under vcc
SENSE_DROP = 0.2
STEP_TRIES = 5
FIRST_STEP_TRIES = 8
CLOCK_EDGE = 1.2e-9
MEAN_START = 0.6e-9
MEAN_STOP_MARGIN = 20e-12
RUN_TIME = CLOCK_EDGE + 4.5e-9

# Both latch outputs sag before one of them recovers, so for a while set and reset are
# both high and the NOR latch reads 0. The run therefore goes on in short pieces until
# exactly one of set and reset is high, and cmp is read after the NOR latch has followed.
# The clock's falling edge bounds the wait, as it does in the logic.
DECISION_STEP = 0.4e-9
LATCH_DELAY = 0.15e-9
MEAN_PERIODS = 6

# After its six steps the logic tracks: every 16 cycles it moves the code one LSB down
# when cmp is high and up when it is low, within 0 to 63. The bench follows it from the
# search's last code until a move leads back to the code before, or nowhere, so every code
# that the output sits at after the search is measured. TRACK_STEPS bounds that walk.
SAR_STEPS = 6
TRACK_STEPS = 4


REACH = """* DAC reach at the end codes, from one run each
foreach extreme 0 63
  let code = $extreme
  {split}
  {setc}
  reset
  delete all
  tran 1p {stop:.4e} 0 4p
  {bias}
  wrdata reach{{$extreme}}.txt v(outp) v(outn)
end
"""


def bias_lines(start, stop):
    """Control lines that print the bias means of the last run and count the runs."""
    lines = [f"meas tran bias_{node} avg v({node}) from={start:.5e} to={stop:.5e}" for node in BIAS_NODES]
    lines += [f'echo "bias_mean $&run_count {node} $&bias_{node}"' for node in BIAS_NODES]
    return "\n  ".join(lines + ["let run_count = run_count + 1"])


def trim_deck(period, p_side, n_side, ring_duty):
    mean_stop = MEAN_START + MEAN_PERIODS * period
    # whole periods from the middle of a high phase, where no crossing can fall on an end
    window_start = REPLICA_START + ring_duty / 200 * period
    # Both windows must end inside the run's first piece. A window cut short inside a
    # period biases the replica's duty and the averager's start, and a ring under 4 GHz
    # needs more than 2.1 ns for its six periods.
    stop_time = max(mean_stop, window_start + MEAN_PERIODS * period) + MEAN_STOP_MARGIN
    high = REF_PERIOD / 2 - 125e-12
    decision_waits = int((CLOCK_EDGE + high - LATCH_DELAY - stop_time) / DECISION_STEP)
    replica_duty = "\n      ".join([
        "let vd = v(inp) - v(inn)",
        "let n = length(vd)",
        "let ta = time[0,n-2]",
        "let tb = time[1,n-1]",
        "let va = vd[0,n-2]",
        "let vb = vd[1,n-1]",
        "let pa = va gt 0",
        "let pb = vb gt 0",
        "let high = pa*pb + (pa*(1-pb)*abs(va) + (1-pa)*pb*abs(vb))/(abs(va) + abs(vb) + 1e-30)",
        f"let lo = (ta + {window_start:.6e} + abs(ta - {window_start:.6e}))/2",
        f"let hi = (tb + {window_start + MEAN_PERIODS * period:.6e} - abs(tb - {window_start + MEAN_PERIODS * period:.6e}))/2",
        "let overlap = (hi - lo + abs(hi - lo))/2",
        "let replica_duty = 100*mean(overlap*high)/mean(overlap)"])
    held = ["{vdd}" if (HELD_CODE >> bit) & 1 else "0" for bit in range(6)]
    bits = "".join(f"vlevel_code{bit} level_code{bit} 0 pwl(0 {held[bit]} {CODE_SWITCH:.4e} {{b{bit}*vdd}})\n"
                   f"xlevel_code{bit}_a level_code{bit}_b level_code{bit} vdd 0 sg13g2_inv_1\n"
                   f"xlevel_code{bit}_b code{bit} level_code{bit}_b vdd 0 sg13g2_inv_1\n"
                   for bit in range(6))
    set_code = "\n  ".join(f"alterparam b{bit} = $&bit{bit}" for bit in range(6))
    split_code = "\n  ".join(f"let bit{bit} = floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)})"
                             for bit in range(6))
    bias = bias_lines(MEAN_START, mean_stop)
    reach = REACH.format(split=split_code, setc=set_code, stop=stop_time, bias=bias)
    control = f"""
.control
set num_threads=1
let run_count = 0
save v(outp) v(outn) v(inp) v(inn) v(dcc_p) v(dcc_n) v(cmp) v(senp) v(senn) v(xdcc.set) v(xdcc.reset) v(xdcc.pre_p) v(xdcc.pre_n)
let vdd_level = {VDD}
let codes = vector({SAR_STEPS + 1 + TRACK_STEPS})
let decisions = vector({SAR_STEPS + 1 + TRACK_STEPS})
let tries = vector({SAR_STEPS + 1 + TRACK_STEPS})
let misses = vector({SAR_STEPS + 1 + TRACK_STEPS})
let senses = vector({SAR_STEPS + 1 + TRACK_STEPS})
let waits = vector({SAR_STEPS + 1 + TRACK_STEPS})
let drifts = vector({SAR_STEPS + 1 + TRACK_STEPS})
let code = 32
let bit = 32
let start_p = {VCC} - {SENSE_DROP}
let start_n = {VCC} - {SENSE_DROP}
let last_code = 32
let last_p = start_p
let last_n = start_n
let slope_p = 0
let slope_n = 0
let gain_p = 1.07
let gain_n = 1.07
let last_s_p = 0
let last_s_n = 0
let last_r_p = 0
let last_r_n = 0
let fall_shift = 0
let replica_duty = 0
let last_fall_shift = 0
let last_duty_error = 0
let shift_gain = {1.4 * period / 100:.6e}
let step = 0
let steps = 0
let walking = 1
while walking
  {split_code}
  {set_code}
  let start_p = last_p + slope_p*(code - last_code)
  let start_n = last_n + slope_n*(code - last_code)
  let try = 0
  let settled = 0
  let limit = {STEP_TRIES} + {FIRST_STEP_TRIES - STEP_TRIES}*(step eq 0)
  while settled = 0
    if try = limit
      echo "Error: the averager start did not settle at step $&step"
      quit 1
    end
    alterparam ic_p = $&start_p
    alterparam ic_n = $&start_n
    reset
    delete all
    stop when time > {stop_time:.4e}
    tran 1p {RUN_TIME:.4e} 0 4p
    meas tran mean_p avg v(outp) from={MEAN_START:.5e} to={mean_stop:.5e}
    meas tran mean_n avg v(outn) from={MEAN_START:.5e} to={mean_stop:.5e}
    meas tran pre_start find v(xdcc.pre_p) at=0
    meas tran pre_start_n find v(xdcc.pre_n) at=0
    meas tran pre_edge find v(xdcc.pre_p) at={CLOCK_EDGE:.5e}
    meas tran pre_edge_n find v(xdcc.pre_n) at={CLOCK_EDGE:.5e}
    {bias}
    let drift = (pre_edge - pre_edge_n) - (pre_start - pre_start_n)
    let miss = (mean_p - mean_n) - (start_p - start_n)
    let r_p = mean_p - start_p
    let r_n = mean_n - start_n
    if try > 0
      if abs(r_p - last_r_p) > 1e-7
        let gain_p = (start_p - last_s_p)/(last_r_p - r_p)
      end
      if abs(r_n - last_r_n) > 1e-7
        let gain_n = (start_n - last_s_n)/(last_r_n - r_n)
      end
    end
    let last_s_p = start_p
    let last_s_n = start_n
    let last_r_p = r_p
    let last_r_n = r_n
    let start_p = start_p + gain_p*r_p
    let start_n = start_n + gain_n*r_n
    let try = try + 1
    if abs(miss) < {SETTLE_TOLERANCE:.3e}
      let settled = 1
    end
    if step = 0
      {replica_duty}
      let duty_error = {ring_duty:.5f} - replica_duty
      if try > 1
        if abs(duty_error - last_duty_error) > 1e-4
          let shift_gain = (fall_shift - last_fall_shift)/(last_duty_error - duty_error)
        end
      end
      let last_fall_shift = fall_shift
      let last_duty_error = duty_error
      let fall_shift = fall_shift + shift_gain*duty_error
      alterparam fall_shift = $&fall_shift
      if abs(duty_error) > {REPLICA_TRIM}
        let settled = 0
      end
    end
  end
  let tries[step] = try
  let misses[step] = miss
  let drifts[step] = drift
  let codes[step] = code
  let senses[step] = mean_p - mean_n
  if code - last_code
    let slope_p = (mean_p - last_p)/(code - last_code)
    let slope_n = (mean_n - last_n)/(code - last_code)
  end
  let last_p = mean_p
  let last_n = mean_n
  let last_code = code
  if step = 0
    wrdata untrimmed.txt v(outp) v(outn) v(inp) v(inn)
  end
  if step ge {SAR_STEPS}
    set trimmed_step = "$&step"
    wrdata trimmed{{$trimmed_step}}.txt v(outp) v(outn) v(inp) v(inn) v(dcc_p) v(dcc_n)
  end
  let wait = 0
  let fired = 0
  while fired = 0
    let last = length(time) - 1
    let set_level = v(xdcc.set)[last]
    let reset_level = v(xdcc.reset)[last]
    if abs(set_level - reset_level) gt 0.8*vdd_level
      let fired = 1
    end
    if wait = {decision_waits}
      let fired = 1
    end
    if fired = 0
      let wait = wait + 1
      let pause = time[last] + {DECISION_STEP:.4e}
      delete all
      stop when time > $&pause
      resume
    end
  end
  let pause = time[length(time) - 1] + {LATCH_DELAY:.4e}
  delete all
  stop when time > $&pause
  resume
  let last = length(time) - 1
  let decision = v(cmp)[last] gt vdd_level/2
  let decisions[step] = decision
  let waits[step] = wait
  if step lt {SAR_STEPS}
    if decision
      let code = code - bit
    end
    let bit = floor(bit/2)
    let code = code + bit
  else
    let next = code - decision*(code gt 0) + (1 - decision)*(code lt 63)
    if next = code
      let walking = 0
    end
    if step gt {SAR_STEPS}
      if next = codes[step-1]
        let walking = 0
      end
    end
    if walking
      if step = {SAR_STEPS + TRACK_STEPS}
        echo "Error: the tracking walk found no pair of codes in {TRACK_STEPS} moves"
        quit 1
      end
    end
    let code = next
  end
  let step = step + 1
end
let steps = step
echo "steps = $&steps"
{reach}let k = 0
while k < steps
  let c = codes[k]
  let n = tries[k]
  let m = misses[k]*1e3
  let v = senses[k]*1e3
  echo "code_step$&k = $&c"
  echo "sense_mv_step$&k = $&v"
  echo "runs_step$&k = $&n"
  let d = drifts[k]*1e3
  echo "miss_mv_step$&k = $&m"
  echo "preamp_drift_mv_step$&k = $&d"
  let k = k + 1
end
let k = 0
while k < steps
  let d = decisions[k]
  let w = waits[k]
  echo "cmp_step$&k = $&d"
  echo "waits_step$&k = $&w"
  let k = k + 1
end
.endc
"""
    return (deck_head("dcc bench trim search on a replica of the ring's o1")
            + f".param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1 ic_p={{vcc-{SENSE_DROP}}} ic_n={{vcc-{SENSE_DROP}}} fall_shift=0\n"
            + SUPPLIES + BIAS
            + "xsink_vtoi ibias_vtoi ibias_vtoi 0 0 sg13_lv_nmos w=2u l=1u\n"
              "xsink_psc ibias_psc ibias_psc 0 0 npn13G2 Nx=1\n"
              "xsink_c2c ibias_c2c ibias_c2c 0 0 npn13G2 Nx=1\n"
            + replica_sources(period, p_side, n_side)
            + f"vref_src ref_src 0 pulse(0 {{vdd}} {CLOCK_EDGE - 62.5e-12:.4e} 125p 125p {high:.4e} {REF_PERIOD:.4e})\n"
              "rref_src ref_src ref_in 50\n"
              "xrefbuf ref_in cmp_clk vdd 0 refbuf\n"
            + bits + corrector("inp", "inn")
            # cap_cmim has an inner node, which would keep the held state's charge
            + ".ic v(xdcc.avp)={ic_p} v(senp)={ic_p} v(xdcc.avn)={ic_n} v(senn)={ic_n}\n"
              ".ic v(xdcc.xcap.1)={ic_p} v(xdcc.xcbp.1)={ic_p} v(xdcc.xcan.1)={ic_n} v(xdcc.xcbn.1)={ic_n}\n"
            + control
            + ".end\n")


def tracking_walk(codes, decisions):
    """The codes that the output sits at after the search, from each step's code and cmp.

    The steps must follow the logic: a six-step search from code 32 that clears each trial
    bit on cmp high, then moves of one LSB, down on cmp high and up on cmp low within 0 to
    63, until a move leads back to the code before or nowhere, which ends the walk there.
    """
    if len(codes) != len(decisions) or len(codes) <= SAR_STEPS:
        raise ValueError(f"{len(codes)} codes and {len(decisions)} decisions do not make a search and a walk")
    code, bit = 32, 32
    for step in range(SAR_STEPS):
        if codes[step] != code:
            raise ValueError(f"search step {step} ran at code {codes[step]}, not {code}")
        if decisions[step]:
            code -= bit
        bit //= 2
        code += bit
    walk = []
    for step in range(SAR_STEPS, len(codes)):
        if codes[step] != code:
            raise ValueError(f"tracking step {step} ran at code {codes[step]}, not {code}")
        walk.append(code)
        following = min(63, max(0, code - 1 if decisions[step] else code + 1))
        if following == code or (len(walk) > 1 and following == walk[-2]):
            if step != len(codes) - 1:
                raise ValueError(f"the walk went on after it returned at step {step}")
            return walk
        code = following
    raise ValueError(f"the walk from code {walk[0]} did not return within {len(walk)} codes")


def duty_pair(t, p, n, start, stop):
    """Single-ended duty of each side at its own 50% level, and the differential duty."""
    window = (t >= start) & (t <= stop)
    t, p, n = t[window], p[window], n[window]
    duties = []
    for v in (p, n):
        high, low = measure.levels(t, v)
        duties.append(100 * measure.duty_cycle(t, v, (high + low) / 2))
    return duties[0], duties[1], 100 * measure.duty_cycle(t, p - n, 0.0)


def main():
    began = time.monotonic()
    WORK.mkdir(parents=True, exist_ok=True)

    # ring and its o1
    band, vi, f, t, o1p, o1n, ring_outp, ring_outn, early = ring_near_target()
    middle = t[0] + RING_WINDOW / 2
    ring_duty = duty_pair(t, o1p, o1n, middle, t[-1])[2]
    figure("ring_o1_duty_early_pct", early)
    late = t >= middle
    t, o1p, o1n, ring_outp, ring_outn = t[late], o1p[late], o1n[late], ring_outp[late], ring_outn[late]
    p_side, n_side = edges_of(t, o1p), edges_of(t, o1n)
    period = 1 / measure.frequency(t, o1p - o1n, 0.0)
    figure("ring_band", band)
    figure("ring_vi_v", vi)
    figure("ring_ghz", f / 1e9)
    figure("ring_o1_duty_pct", ring_duty)
    for name, side in (("p", p_side), ("n", n_side)):
        figure(f"ring_o1{name}_high_v", side["high"])
        figure(f"ring_o1{name}_low_v", side["low"])
        figure(f"ring_o1{name}_rise_ps", side["rise"] * 1e12)
        figure(f"ring_o1{name}_fall_ps", side["fall"] * 1e12)
    figure("ring_driven_duty_untrimmed_pct", duty_pair(t, ring_outp, ring_outn, t[0], t[-1])[2])
    note(f"ring done after {time.monotonic() - began:.0f} s")

    # trim search on the replica
    folder = WORK / "trim"
    deck = trim_deck(period, p_side, n_side, ring_duty)
    state = held_state(deck, folder / "powerup")
    log = ngspice.run(ngspice.restart_deck(deck, released(state, SENSE_PATH)), folder, "trim",
                      GUARD_SECONDS)
    text = log.read_text(errors="replace")
    check_bias(state, bias_means(text), "trim")
    results = ngspice.read_figures(text)
    steps = int(results["steps"])
    codes = [int(results[f"code_step{k}"]) for k in range(steps)]
    decisions = [int(results[f"cmp_step{k}"]) for k in range(steps)]
    runs = [int(results[f"runs_step{k}"]) for k in range(steps)]
    note("codes " + " ".join(map(str, codes)) + ", cmp " + " ".join(map(str, decisions))
         + ", runs " + " ".join(map(str, runs)))
    walk = tracking_walk(codes, decisions)
    figure("duty_code", walk[0])

    before = ngspice.read_wrdata(folder / "untrimmed.txt")
    t = before[:, 0]
    inp, inn = before[:, 3], before[:, 4]
    window = t >= MEAN_START
    replica = edges_of(t[window], inp[window]), edges_of(t[window], inn[window])
    replica_duty = duty_pair(t, inp, inn, MEAN_START, t[-1])[2]
    figure("replica_o1_duty_pct", replica_duty)
    for name, side in zip("pn", replica):
        figure(f"replica_o1{name}_high_v", side["high"])
        figure(f"replica_o1{name}_low_v", side["low"])
        figure(f"replica_o1{name}_rise_ps", side["rise"] * 1e12)
        figure(f"replica_o1{name}_fall_ps", side["fall"] * 1e12)
    if abs(replica_duty - ring_duty) > REPLICA_DUTY:
        raise SystemExit(f"dcc bench: the replica's duty {replica_duty:.3f}% is not the ring's {ring_duty:.3f}%")
    for ring_side, replica_side in zip((p_side, n_side), replica):
        for key in ("high", "low"):
            if abs(ring_side[key] - replica_side[key]) > REPLICA_LEVEL:
                raise SystemExit(f"dcc bench: the replica's {key} level is off the ring's by more than "
                                 f"{REPLICA_LEVEL * 1e3:.0f} mV")
        for key in ("rise", "fall"):
            if abs(replica_side[key] / ring_side[key] - 1) > REPLICA_EDGE:
                raise SystemExit(f"dcc bench: the replica's {key} time is off the ring's by more than "
                                 f"{REPLICA_EDGE:.0%}")

    # The serializer's clock input is differential, so the duty of outp is the share of
    # the period with outp above outn, and that of outn is the rest. Each side's duty at
    # its own 50% level is printed too. The outbuf's slow rising edges raise both by
    # about 1%, which a differential input does not see.
    untrimmed = duty_pair(t, before[:, 1], before[:, 2], MEAN_START, t[-1])
    figure("duty_untrimmed_pct", untrimmed[2])
    figure("duty_untrimmed_pct", 100 - untrimmed[2])
    figure("duty_untrimmed_outp_single_pct", untrimmed[0])
    figure("duty_untrimmed_outn_single_pct", untrimmed[1])

    # after trim: every code that the output sits at once the search has ended
    for step, code in enumerate(walk, SAR_STEPS):
        after = ngspice.read_wrdata(folder / f"trimmed{step}.txt")
        trimmed = duty_pair(after[:, 0], after[:, 1], after[:, 2], MEAN_START, after[-1, 0])
        corrector = duty_pair(after[:, 0], after[:, 5], after[:, 6], MEAN_START, after[-1, 0])
        note(f"after trim at code {code}: outp {trimmed[2]:.3f}%, corrector {corrector[2]:.3f}%")
        figure("duty_track_code", code)
        figure("duty_pct", trimmed[2])
        figure("duty_pct", 100 - trimmed[2])
        figure("duty_outp_single_pct", trimmed[0])
        figure("duty_outn_single_pct", trimmed[1])
        figure("duty_corrector_pct", corrector[2])
        figure("outbuf_share_pct", trimmed[2] - corrector[2])
    for end in (0, 63):
        reach = ngspice.read_wrdata(folder / f"reach{end}.txt")
        figure(f"duty_code{end}_pct", duty_pair(reach[:, 0], reach[:, 1], reach[:, 2], MEAN_START, reach[-1, 0])[2])
    note(f"done after {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.NgspiceError, measure.MeasureError, ValueError, KeyError, OSError) as error:
        print(f"dcc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
