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


def correction(late, early):
    """Share of the start error removed over a run, from a pair started late and early, in percent.

    late and early are the phase errors of two runs that start on either side of the settled
    phase. Half their difference is the loop's own response: drift, a frequency offset and the
    settled phase are common to both and cancel. A dead loop reads 0 and a wrong sign negative.
    """
    late = np.asarray(late, dtype=float)
    early = np.asarray(early, dtype=float)
    if late.ndim != 1 or late.shape != early.shape:
        raise MeasureError(f"the two runs differ in length: {late.shape} against {early.shape}")
    if late.size < 2:
        raise MeasureError("a correction needs at least two cycles of each run")
    if not (np.all(np.isfinite(late)) and np.all(np.isfinite(early))):
        raise MeasureError("a phase error is not a number")
    half = 0.5 * (late - early)
    if half[0] <= 0:
        raise MeasureError(f"the late run starts {2 * half[0] * 1e12:.2f} ps from the early one, "
                           "so it is not the later of the two")
    return 100.0 * (1.0 - half[-1] / half[0])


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
