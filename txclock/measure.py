"""Waveform measurements for the loop and oscillator benches."""

import numpy as np
from scipy.optimize import curve_fit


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


def correction(start_error, end_error, settled):
    """Share of the start error, taken from the settled phase, that the run removed, in percent."""
    start = start_error - settled
    if start == 0:
        raise MeasureError("the start error equals the settled phase, so no correction can be seen")
    return 100.0 * (1.0 - (end_error - settled) / start)


def settling_tail(errors, period, fit_cycles=150):
    """Exponential fitted to the last fit_cycles phase errors.

    Returns (final value, remaining tail at the last cycle, time constant in s). A tail
    slower than the window is poorly bounded, and then the fit's own final value lies far
    from the data, so the tail it reports is large and the run must go on.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < fit_cycles:
        raise MeasureError(f"{errors.size} cycles for a tail fit of {fit_cycles}")
    y = errors[-fit_cycles:] * 1e12
    k = np.arange(fit_cycles, dtype=float)
    if np.ptp(y) < 0.05:
        return float(np.mean(y)) * 1e-12, 0.0, np.inf

    def decay(k, final, amplitude, tau):
        return final + amplitude * np.exp(-k / tau)

    final = float(np.mean(y[-10:]))
    guess = (final, float(y[0]) - final, fit_cycles / 3)
    try:
        (final, amplitude, tau), _ = curve_fit(decay, k, y, p0=guess,
                                               bounds=([-np.inf, -np.inf, 1.0], [np.inf, np.inf, 1e6]))
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"the settling tail could not be fitted: {error}") from None
    tail = amplitude * np.exp(-k[-1] / tau)
    return float(final) * 1e-12, abs(float(tail)) * 1e-12, float(tau * period)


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
