"""Waveform measurements for the loop and oscillator benches."""

from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares


class MeasureError(ValueError):
    pass


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and signal differ in shape: {t.shape} against {v.shape}")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Interpolated times at which v crosses level on the given edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    t, v = _series(t, v)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, start=0.0, min_cycles=4):
    """Mean frequency from rising crossings after start."""
    edges = crossings(t, v, level)
    edges = edges[edges >= start]
    if edges.size < min_cycles + 1:
        raise MeasureError(f"only {edges.size} rising edges after {start:g} s, "
                           f"{min_cycles + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges):
    """Feedback edge time less reference edge time, one value per reference edge.

    Each reference edge is paired with the nearest feedback edge, so a positive
    error means that the feedback lags the reference.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("phase error needs reference and feedback edges")
    if ref_edges.size > 1:
        period = np.median(np.diff(ref_edges))
    else:
        period = np.inf
    right = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    left = right - 1
    if fb_edges.size == 1:
        nearest = np.zeros(ref_edges.size, dtype=int)
    else:
        nearest = np.where(np.abs(fb_edges[left] - ref_edges) <= np.abs(fb_edges[right] - ref_edges),
                           left, right)
    errors = fb_edges[nearest] - ref_edges
    if np.any(np.abs(errors) > period / 2):
        worst = errors[np.argmax(np.abs(errors))]
        raise MeasureError(f"a reference edge has no feedback edge within half a period "
                           f"(nearest {worst * 1e9:.3f} ns away): the loop is not locked")
    return errors


def last_cycles(errors, cycles=10):
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} reference cycles measured, {cycles} needed")
    return errors[-cycles:]


def static_phase(errors, cycles=10):
    """Magnitude of the mean phase error over the last cycles."""
    return abs(float(np.mean(last_cycles(errors, cycles))))


def window_drift(errors, apart, cycles=10):
    """How far the mean error over the last cycles moved from the mean over the same number of
    cycles apart cycles earlier, in magnitude: a settled record has stopped moving."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or apart < cycles or errors.size < apart + cycles:
        raise MeasureError(f"{errors.size} cycles for two windows of {cycles} cycles {apart} apart")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a phase error is not a number")
    return abs(float(np.mean(errors[-cycles:]) - np.mean(errors[-cycles - apart:-apart])))


def lock_error(errors, cycles=10):
    """Largest phase error magnitude over the last cycles."""
    return float(np.max(np.abs(last_cycles(errors, cycles))))


def count_error(ring_edges, fb_edges, divide, cycles=10):
    """Ring cycles between the first and last of cycles + 1 feedback edges, less cycles x divide.

    The window is moved back by half a ring period, so that the ring edge that
    ends each count, which leads its feedback edge by the divider's delay, falls
    well inside it whatever that delay is.
    """
    ring_edges = np.asarray(ring_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < cycles + 1:
        raise MeasureError(f"{fb_edges.size} feedback edges, {cycles + 1} needed")
    if ring_edges.size < 2:
        raise MeasureError("the ring has fewer than two edges")
    first, last = fb_edges[-cycles - 1], fb_edges[-1]
    inside = ring_edges[(ring_edges > first) & (ring_edges <= last)]
    if inside.size < 2:
        raise MeasureError("no ring edges between the feedback edges")
    half = 0.5 * float(np.median(np.diff(inside)))
    if ring_edges[0] > first - half or ring_edges[-1] < last - half:
        raise MeasureError("the ring waveform does not cover the counting window")
    counted = np.count_nonzero((ring_edges > first - half) & (ring_edges <= last - half))
    return abs(int(counted) - cycles * int(divide))


def correction_one_run(start_error, end_error, settled):
    """Share of the start error, taken from the settled phase, that the run removed, in percent."""
    start = start_error - settled
    if start == 0:
        raise MeasureError("the start error equals the settled phase, so no correction can be seen")
    return 100.0 * (1.0 - (end_error - settled) / start)


def _pair(late, early, cycles):
    late = np.asarray(late, dtype=float)
    early = np.asarray(early, dtype=float)
    if late.ndim != 1 or late.shape != early.shape:
        raise MeasureError(f"the two runs differ in length: {late.shape} against {early.shape}")
    if late.size < cycles:
        raise MeasureError(f"{late.size} cycles of each run, at least {cycles} needed")
    if not (np.all(np.isfinite(late)) and np.all(np.isfinite(early))):
        raise MeasureError("a phase error is not a number")
    half = 0.5 * (late - early)
    if half[0] <= 0:
        raise MeasureError(f"the late run starts {2 * half[0] * 1e12:.2f} ps from the early one, "
                           "so it is not the later of the two")
    return half, 0.5 * (late + early)


def half_difference(late, early):
    """Half the difference of a late and an early run, the loop's own response to their step."""
    return _pair(late, early, 2)[0]


def correction(late, early):
    """Share of the start error removed over a run, from a pair started late and early, in percent.

    late and early are the phase errors of two runs that start on either side of the settled
    phase. Half their difference is the loop's own response: drift, a frequency offset and the
    settled phase are common to both and cancel. A dead loop reads 0 and a wrong sign negative.
    """
    half = half_difference(late, early)
    return 100.0 * (1.0 - half[-1] / half[0])


class CommonPart(NamedTuple):
    offset: float       # common part once the start has decayed (s)
    share: float        # common part's start transient per unit of half difference
    residual: float     # largest misfit of the common part (s)


# half differences that move by less than this share of their start hold no decay to fit
DECAY_SHARE = 0.2


def common_part(late, early):
    """Common part of a late and an early run, fitted as offset + share x half difference.

    Both runs carry the same start transient of the common part, and in a linear loop it
    decays as the half difference does, so the offset is the static phase.
    """
    half, common = _pair(late, early, 4)
    moved = (half.max() - half.min()) / half[0]
    if moved < DECAY_SHARE:
        raise MeasureError(f"the half difference moves by {moved * 100:.1f}% of its start, so its "
                           "decay cannot be told from the common part's offset")
    design = np.column_stack([np.ones_like(half), half])
    (offset, share), *_ = np.linalg.lstsq(design, common, rcond=None)
    residual = float(np.max(np.abs(design @ np.array([offset, share]) - common)))
    return CommonPart(float(offset), float(share), residual)


class Tail(NamedTuple):
    final: float        # fitted final error (s)
    tail: float         # fitted error left at the last cycle, magnitude (s)
    tau: float          # time constant of the main decay (s)
    slow_tau: float     # time constant of the slower term (s)
    slow_tail: float    # slower term left at the last cycle, signed (s)


def settling_tail(errors, period, fit_cycles=150):
    """Final value, tail left and time constants of a phase-error record.

    The main decay comes from the whole record, fitted with a damped oscillation (the loop's
    own pair of poles), one real pole and a slower term. The final value and the tail come from
    the later half, fitted with two exponentials: with one exponential on the last cycles the
    fit latched onto whichever decay led there, so a large fast term hid a small slow drift.
    The slower time constant is capped at three records, because a slower drift cannot be told
    from the final value, and there its fitted size stays large.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < fit_cycles:
        raise MeasureError(f"{errors.size} cycles for a tail fit of at least {fit_cycles}")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a phase error is not a number")
    y = errors * 1e12
    k = np.arange(y.size, dtype=float)
    if np.ptp(y) < 0.05:
        return Tail(float(np.mean(y)) * 1e-12, 0.0, np.inf, np.inf, 0.0)
    length = float(y.size)

    def basis(parameters):
        tau, omega, tau_real, ratio = np.exp(parameters[0]), parameters[1], np.exp(parameters[2]), \
            np.exp(parameters[3])
        envelope = np.exp(-k / tau)
        return np.column_stack([np.ones_like(k), envelope * np.cos(omega * k),
                                envelope * np.sin(omega * k), np.exp(-k / tau_real),
                                np.exp(-k / (tau_real * ratio))])

    # relative weights, so the late ps count as much as the early ns
    scale = 1.0 / (np.abs(y - np.mean(y[-10:])) + 0.1)

    def solve(parameters):
        columns = basis(parameters)
        weights, *_ = np.linalg.lstsq(columns * scale[:, None], y * scale, rcond=None)
        return columns, weights

    def residual(parameters):
        columns, weights = solve(parameters)
        return (columns @ weights - y) * scale

    lower = [np.log(1.0), 0.0, np.log(0.5), np.log(2.0)]
    upper = [np.log(length), np.pi / 2, np.log(length), np.log(6.0 * length)]
    starts = [(np.log(tau), omega, np.log(tau_real), np.log(ratio))
              for tau in (10.0, 30.0) for omega in (0.03, 0.1)
              for tau_real in (5.0, 0.3 * length) for ratio in (10.0,)]
    best = None
    for start in starts:
        start = np.clip(start, np.add(lower, 1e-9), np.subtract(upper, 1e-9))
        try:
            result = least_squares(residual, start, bounds=(lower, upper), max_nfev=400)
        except (ValueError, np.linalg.LinAlgError):
            continue
        if best is None or result.cost < best.cost:
            best = result
    if best is None:
        raise MeasureError("the settling tail could not be fitted")

    tau, tau_real = np.exp(best.x[0]), np.exp(best.x[2])
    tau_slow = min(tau_real * np.exp(best.x[3]), 3.0 * length)
    parameters = best.x.copy()
    parameters[3] = np.log(tau_slow / tau_real)
    columns, weights = solve(parameters)
    sizes = {tau: np.hypot(weights[1], weights[2]), tau_real: abs(weights[3]),
             tau_slow: abs(weights[4])}
    main_tau = max(sizes, key=sizes.get)
    terms = weights[1:] * columns[-1, 1:]
    return Tail(float(weights[0]) * 1e-12, abs(float(np.sum(terms))) * 1e-12,
                float(main_tau * period), float(tau_slow * period), float(terms[3]) * 1e-12)


def step_shape(errors):
    """Zero crossing (in cycles, interpolated) and undershoot (% of the step) of a phase step response.

    Both are taken against the mean of the last ten cycles. The crossing is None when the
    record never goes past that by 1% of the step, and then the undershoot is zero.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 20:
        raise MeasureError(f"{errors.size} cycles for a step response, at least 20 needed")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a phase error is not a number")
    final = float(np.mean(errors[-10:]))
    y = errors - final
    if y[0] == 0:
        raise MeasureError("the record starts at its final value, so it holds no step")
    side = np.sign(y[0])
    crossed = np.nonzero(-side * y > 0.01 * abs(y[0]))[0]
    if crossed.size == 0:
        return None, 0.0
    index = int(np.nonzero(side * y[:crossed[0]] > 0)[0][-1]) + 1
    crossing = index - 1 + y[index - 1] / (y[index - 1] - y[index])
    undershoot = float(np.max(-side * y[index:])) / abs(y[0])
    return float(crossing), 100.0 * undershoot


def model_error(model, measured, step):
    """Largest difference of two phase step responses, cycle by cycle, in percent of the step."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.ndim != 1 or model.shape != measured.shape:
        raise MeasureError(f"the responses differ in length: {model.shape} against {measured.shape}")
    if model.size < 2:
        raise MeasureError("a step response needs at least two cycles")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise MeasureError("a phase error is not a number")
    if step == 0 or not np.isfinite(step):
        raise MeasureError(f"the step must be a non-zero number, not {step!r}")
    return 100.0 * float(np.max(np.abs(model - measured))) / abs(step)


def frequency_settling(crossings, cycles, tolerance):
    """Time from which the frequency over every window of cycles stays within tolerance of the final.

    crossings are rising edge times. The final frequency is taken over the last two windows.
    Returns the settling time, the final frequency and each window's offset from it, one for
    each window that starts at an edge. The settling time is the last edge when the record
    settles only inside its last two windows.
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 6 * cycles:
        raise MeasureError(f"{crossings.size} edges, at least {6 * cycles} needed to see settling")
    if not np.all(np.isfinite(crossings)) or np.any(np.diff(crossings) <= 0):
        raise MeasureError("the edge times are not finite and increasing")
    frequency = cycles / (crossings[cycles:] - crossings[:-cycles])
    final = 2 * cycles / (crossings[-1] - crossings[-1 - 2 * cycles])
    offsets = frequency / final - 1
    outside = np.nonzero(np.abs(offsets) > tolerance)[0]
    settled = crossings[outside[-1] + 1] if outside.size else crossings[0]
    if outside.size and outside[-1] + 1 >= frequency.size - 2 * cycles:
        settled = crossings[-1]
    return float(settled), float(final), offsets


def frequency_halves(crossings, start, cycles, blocks):
    """Frequency over whole windows of cycles after start, and how far its two halves differ.

    Returns None when fewer than blocks windows fit. The halves hold equal numbers of windows.
    """
    crossings = np.asarray(crossings, dtype=float)
    after = crossings[crossings >= start]
    count = (after.size - 1) // cycles
    if count < blocks:
        return None
    half = count // 2
    middle, end = after[half * cycles], after[2 * half * cycles]
    first = half * cycles / (middle - after[0])
    second = half * cycles / (end - middle)
    return dict(frequency=2 * half * cycles / (end - after[0]), halves=float(first / second - 1),
                periods=2 * half)


def window_frequency(edges, start, stop, multiple=1):
    """Mean frequency over the most whole groups of multiple cycles inside start to stop.

    A divider that lengthens every multiple-th period biases any other count of cycles.
    """
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    cycles = (inside.size - 1) // multiple * multiple
    if cycles < 2 * multiple:
        raise MeasureError(f"{inside.size} edges in {start:g} to {stop:g} s, "
                           f"{2 * multiple + 1} needed for a window")
    return cycles / (inside[cycles] - inside[0])


def mean_power(t, current, voltage, start, stop):
    """Mean power drawn from a supply between start and stop.

    current is the current out of the supply's positive terminal into the circuit.
    """
    t, current = _series(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (t >= start) & (t <= stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(grid, t, current)
    return voltage * float(np.trapezoid(values, grid)) / (stop - start)


def _cycle(t, v, start, stop):
    t, v = _series(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    return grid, np.interp(grid, t, v)


def window_charge(t, current, start, stop):
    """Charge that a current carries between start and stop."""
    grid, values = _cycle(t, current, start, stop)
    return float(np.trapezoid(values, grid))


def periodic_part(t, v, start, stop, points=4096):
    """One period of v on a uniform grid, with the straight line from its start to its end removed.

    A signal that has not quite settled steps between the ends of the window. Taking the line
    out leaves the part that repeats every period.
    """
    grid, values = _cycle(t, v, start, stop)
    uniform = start + (stop - start) * np.arange(points) / points
    sampled = np.interp(uniform, grid, values)
    trend = values[0] + (values[-1] - values[0]) * (uniform - start) / (stop - start)
    return uniform, sampled - trend


def periodic_ripple(t, v, start, stop):
    """Peak-to-peak of the repeating part of v over one period."""
    _, ripple = periodic_part(t, v, start, stop)
    return float(np.ptp(ripple))


def fm_spurs(t, deviation, start, stop, harmonics=10):
    """Sidebands of a periodic frequency deviation, in dBc, at 1 to harmonics times 1/(stop - start).

    The window must hold exactly one period of the deviation (in Hz). Narrowband FM: the
    harmonic k of peak deviation df_k gives a sideband at k fm of df_k / (2 k fm) against the carrier.
    """
    if harmonics < 1:
        raise MeasureError("at least one harmonic is needed")
    _, part = periodic_part(t, deviation, start, stop)
    fm = 1.0 / (stop - start)
    points = part.size
    if harmonics >= points // 2:
        raise MeasureError(f"{harmonics} harmonics from {points} points")
    spectrum = np.fft.rfft(part) / points
    levels = []
    for k in range(1, harmonics + 1):
        peak = 2.0 * abs(spectrum[k])
        beta = peak / (k * fm)
        levels.append(20.0 * np.log10(max(beta / 2.0, 1e-15)))
    return np.array(levels)


def ref_spur(t, deviation, start, stop, harmonics=10):
    """Largest sideband of fm_spurs, in dBc, and its harmonic number."""
    levels = fm_spurs(t, deviation, start, stop, harmonics)
    index = int(np.argmax(levels))
    return float(levels[index]), index + 1


def stepped_offsets(edges, segments, degree=2, lead=0.0):
    """Frequency offset of each stepped state against a slow drift, by least squares.

    segments is a list of (start, stop, state), with state 0 for the base and 1, 2 ... for
    the stepped states. Every period between two edges that lies inside a segment, after its
    first lead seconds, is one sample of frequency. The samples are fitted with a polynomial
    of degree in time plus one constant for each stepped state. Returns the base frequency at
    the middle of the segments and the offsets of states 1, 2 ... in Hz.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise MeasureError("stepped offsets need at least two finite edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not increase")
    states = sorted({int(state) for _, _, state in segments})
    if not segments or states[0] != 0 or states != list(range(len(states))) or len(states) < 2:
        raise MeasureError("segments need the base state 0 and stepped states numbered from 1")
    middles = 0.5 * (edges[:-1] + edges[1:])
    periods = np.diff(edges)
    rows, values = [], []
    first = min(start for start, _, _ in segments)
    last = max(stop for _, stop, _ in segments)
    centre, scale = 0.5 * (first + last), 0.5 * (last - first)
    for start, stop, state in segments:
        inside = (edges[:-1] >= start + lead) & (edges[1:] <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"under two whole periods in the segment from {start:g} to {stop:g} s")
        for middle, period in zip(middles[inside], periods[inside]):
            x = (middle - centre) / scale
            rows.append([x ** power for power in range(degree + 1)]
                        + [1.0 if state == k else 0.0 for k in states[1:]])
            values.append(1.0 / period)
    solution, _, rank, _ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    if rank < len(rows[0]):
        raise MeasureError("the segments do not separate the steps from the drift")
    return float(solution[0]), solution[degree + 1:]


def current_gain(edges, t, current, start, stop, degree=2):
    """Ring frequency against its tail current, by least squares over one run.

    Every period between start and stop gives one sample of frequency and of the mean
    current over that period. The samples are fitted with a polynomial of degree in time,
    for the ring's slow drift, plus a gain in Hz/A. Returns the frequency at the middle of
    the window at the mean current, and the gain.
    """
    edges = np.asarray(edges, dtype=float)
    t, current = _series(t, current)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < degree + 4:
        raise MeasureError(f"{edges.size} edges between {start:g} and {stop:g} s, too few for a fit")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError("the current waveform does not cover the edges")
    periods = np.diff(edges)
    middles = 0.5 * (edges[:-1] + edges[1:])
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])
    charge = np.interp(edges, t, cumulative)
    mean_current = np.diff(charge) / periods
    if np.ptp(mean_current) <= 0:
        raise MeasureError("the tail current does not move, so no gain can be fitted")
    centre, scale = 0.5 * (start + stop), 0.5 * (stop - start)
    x = (middles - centre) / scale
    offset = mean_current - np.mean(mean_current)
    matrix = np.column_stack([x ** power for power in range(degree + 1)] + [offset])
    solution, _, rank, _ = np.linalg.lstsq(matrix, 1.0 / periods, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("the current steps cannot be told from the drift")
    return float(solution[0]), float(solution[-1])

def levels(t, v):
    """High and low level of a periodic waveform, the medians of its maxima and minima per cycle."""
    t, v = _series(t, v)
    middle = (np.max(v) + np.min(v)) / 2
    rises = crossings(t, v, middle, "rise")
    if rises.size < 3:
        raise MeasureError(f"only {rises.size} rising edges, three needed for the levels")
    highs, lows = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        cycle = v[(t >= start) & (t < stop)]
        highs.append(cycle.max())
        lows.append(cycle.min())
    return float(np.median(highs)), float(np.median(lows))


def edge_time(t, v, low, high, edge="rise"):
    """Median 20 to 80% time of the given edge between the levels low and high."""
    if not high > low:
        raise MeasureError(f"high level {high:g} is not above low level {low:g}")
    first = low + 0.2 * (high - low)
    second = low + 0.8 * (high - low)
    if edge == "fall":
        first, second = second, first
    starts = crossings(t, v, first, edge)
    ends = crossings(t, v, second, edge)
    times = []
    for start in starts:
        after = ends[ends > start]
        if after.size:
            times.append(after[0] - start)
    if len(times) < 2:
        raise MeasureError(f"fewer than two complete {edge} edges")
    return float(np.median(times))


def duty_cycle(t, v, level):
    """Share of the whole periods, from the first to the last rising crossing, spent above level."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 3:
        raise MeasureError(f"only {rises.size} rising crossings of {level:g}, three needed for a duty cycle")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1 or np.any(falls <= rises[:-1]) or np.any(falls >= rises[1:]):
        raise MeasureError("rising and falling crossings do not alternate")
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


class StepFeatures(NamedTuple):
    settled: float      # mean of the last ten cycles (s)
    peak: float         # first lobe's largest excursion from the settled value, signed (s)
    crossing: float     # first zero crossing about the settled value after that lobe (cycles)
    undershoot: float   # largest excursion past the settled value after the crossing (s)
    half_return: float  # first cycle after the lobe's peak within half the peak (cycles)


class Agreement(NamedTuple):
    difference: float   # largest cycle-by-cycle difference (% of the scale)
    crossing: float     # crossings apart (% of the model's crossing), or half returns apart
                        # for a frequency step that a record returns from without crossing
    undershoot: float   # undershoots apart (% of the model's undershoot, or of the floor)
    settled: float      # settled values apart (% of the scale)
    worst: float        # the largest of the four (%)
    model: StepFeatures
    measured: StepFeatures


# a record must go past its settled value by this share of the scale to count as a crossing
CROSSING_MARGIN = 0.01

# undershoots under this share of the scale are compared against it, not against themselves
UNDERSHOOT_FLOOR = 0.05


def _response(name, errors):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 20:
        raise MeasureError(f"the {name} response has {errors.size} cycles, at least 20 needed")
    if not np.all(np.isfinite(errors)):
        raise MeasureError(f"a phase error of the {name} response is not a number")
    return errors


def step_features(errors, scale, name="step", need_crossing=True):
    """Settled value, first peak, first crossing, undershoot and half return of a step response.

    The first lobe begins at the first cycle whose distance from the settled value passes
    half of the largest one. The crossing is interpolated between the last cycle on the lobe's
    side and the next, before the record first goes past the settled value by CROSSING_MARGIN
    of scale. A record without such a crossing raises MeasureError, unless need_crossing is
    false: then its crossing is None and its undershoot the largest excursion past the settled
    value, or zero. The half return is interpolated where the record, after the lobe's peak,
    first comes within half the peak of its settled value.
    """
    errors = _response(name, errors)
    settled = float(np.mean(errors[-10:]))
    y = errors - settled
    size = np.abs(y)
    if size.max() == 0:
        raise MeasureError(f"the {name} response never leaves its settled value")
    start = int(np.nonzero(size >= 0.5 * size.max())[0][0])
    side = np.sign(y[start])
    past = np.nonzero(-side * y[start:] > CROSSING_MARGIN * scale)[0]
    if past.size == 0:
        if need_crossing:
            raise MeasureError(f"the {name} response does not cross its settled value")
        crossing, index = None, y.size
    else:
        beyond = start + int(past[0])
        index = int(np.nonzero(side * y[:beyond] > 0)[0][-1]) + 1
        crossing = float(index - 1 + y[index - 1] / (y[index - 1] - y[index]))
    top = start + int(np.argmax(side * y[start:index]))
    peak = float(y[top])
    undershoot = float(max(np.max(-side * y[index:]), 0.0)) if index < y.size else \
        float(max(np.max(-side * y[top:]), 0.0))
    half = np.nonzero(side * y[top:] <= 0.5 * abs(peak))[0]
    if half.size == 0:
        raise MeasureError(f"the {name} response does not return within half its peak")
    after = top + int(half[0])
    half_return = float(after - 1 + (side * y[after - 1] - 0.5 * abs(peak))
                        / (side * y[after - 1] - side * y[after]))
    return StepFeatures(settled, peak, crossing, undershoot, half_return)


def response_agreement(model, measured, kind, step=None):
    """How far a measured step response lies from the model's, feature by feature, in percent.

    kind is "phase" for a phase step, with step the phase step in s, or "frequency" for a
    reference frequency step, with step unused. The scale of the shares is the phase step's
    size, or the model's first peak for the frequency step, so that no share divides by a
    figure that may be near zero. The largest difference and the settled values (means of the
    last ten cycles) are shares of the scale. The crossings are a share of the model's crossing,
    which lies many cycles from the step. The undershoots are a share of the model's
    undershoot, but never of less than UNDERSHOOT_FLOOR of the scale. The worst of the four is
    the figure judged against the specification's limit.
    """
    model = _response("model", model)
    measured = _response("measured", measured)
    if model.shape != measured.shape:
        raise MeasureError(f"the responses differ in length: {model.size} against {measured.size}")
    if kind == "phase":
        if step is None or not np.isfinite(step) or step == 0:
            raise MeasureError(f"a phase step needs a non-zero step, not {step!r}")
        scale = abs(float(step))
    elif kind == "frequency":
        scale = None
    else:
        raise MeasureError(f"kind must be phase or frequency, not {kind!r}")

    # The frequency step's scale comes from the model's own record, so the model is read first.
    # A type-II loop may return from a frequency step without crossing its settled value (the
    # fitted ss model does), so there the time feature is the half return whenever either
    # record has no crossing, and a missing undershoot counts as zero.
    frequency = kind == "frequency"
    if scale is None:
        first = step_features(model, np.ptp(model), "model", need_crossing=False)
        scale = abs(first.peak)
    ours = step_features(model, scale, "model", need_crossing=not frequency)
    theirs = step_features(measured, scale, "measured", need_crossing=not frequency)
    if ours.crossing is not None and ours.crossing <= 0:
        raise MeasureError("the model crosses its settled value at the step")

    difference = 100.0 * float(np.max(np.abs(model - measured))) / scale
    if ours.crossing is not None and theirs.crossing is not None:
        crossing = 100.0 * abs(theirs.crossing - ours.crossing) / ours.crossing
    else:
        if not ours.half_return > 0:
            raise MeasureError("the model returns within half its peak at the step")
        crossing = 100.0 * abs(theirs.half_return - ours.half_return) / ours.half_return
    undershoot = 100.0 * abs(theirs.undershoot - ours.undershoot) \
        / max(ours.undershoot, UNDERSHOOT_FLOOR * scale)
    settled = 100.0 * abs(theirs.settled - ours.settled) / scale
    worst = max(difference, crossing, undershoot, settled)
    return Agreement(difference, crossing, undershoot, settled, worst, ours, theirs)
