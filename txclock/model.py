"""Edge-by-edge time-domain model of the charge-pump loop, and its linear twin."""

import dataclasses
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

BANDS = 8
DIVIDE_RANGE = range(26, 33)

# The pump current is a ladder tap over rppd: code c takes tap 4 + c of 25 mV units.
PUMP_TAP_OFFSET = 4


class ParameterError(ValueError):
    pass


@dataclass
class LoopParameters:
    corner: str
    fref: float
    vdd: float
    vcm: float

    # filter: C1 on vi, R to vcm with C2 on vp
    c1: float
    r: float
    c2: float

    # PFD reset width, divider delay from ring edge to fb at the PFD
    t_on: float
    divider_delay: float

    # pump charge per event against pulse width, magnitudes, at pump_code
    pump_code: int
    pulse_width: list
    charge_up_p: list
    charge_dn_p: list
    charge_up_i: list
    charge_dn_i: list

    # ring frequency of each band against vi at vp = vcm, and proportional share per volt of vp
    vi_points: list
    band_frequency: list
    alpha_p: list

    def __post_init__(self):
        self.check()

    def check(self):
        for name in ("fref", "vdd", "vcm", "c1", "r", "c2", "t_on"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) \
                    or not math.isfinite(value) or value <= 0:
                raise ParameterError(f"{name} must be a positive number, not {value!r}")
        if not isinstance(self.divider_delay, (int, float)) or not math.isfinite(self.divider_delay) \
                or not 0 <= self.divider_delay < 1 / self.fref:
            raise ParameterError(f"divider_delay must lie in 0 to one reference period, "
                                 f"not {self.divider_delay!r}")
        if not isinstance(self.pump_code, int) or not 0 <= self.pump_code <= 7:
            raise ParameterError(f"pump_code must be an integer from 0 to 7, not {self.pump_code!r}")

        width = _vector("pulse_width", self.pulse_width)
        if width.size < 2 or np.any(np.diff(width) <= 0) or width[0] < 0:
            raise ParameterError("pulse_width must rise from 0 or more, with two points or more")
        for name in ("charge_up_p", "charge_dn_p", "charge_up_i", "charge_dn_i"):
            charge = _vector(name, getattr(self, name))
            if charge.size != width.size:
                raise ParameterError(f"{name} has {charge.size} points, pulse_width {width.size}")
            if charge[-1] <= charge[-2]:
                raise ParameterError(f"{name} must grow with the pulse width at its end")

        vi = _vector("vi_points", self.vi_points)
        if vi.size < 2 or np.any(np.diff(vi) <= 0):
            raise ParameterError("vi_points must rise, with two points or more")
        if len(self.band_frequency) != BANDS or len(self.alpha_p) != BANDS:
            raise ParameterError(f"band_frequency and alpha_p need {BANDS} bands")
        for band, row in enumerate(self.band_frequency):
            frequency = _vector(f"band_frequency[{band}]", row)
            if frequency.size != vi.size or np.any(frequency <= 0):
                raise ParameterError(f"band {band} needs {vi.size} positive frequencies")
        _vector("alpha_p", self.alpha_p)

    def to_json(self, path, note=None):
        record = dataclasses.asdict(self)
        if note:
            record = {"note": note, **record}
        Path(path).write_text(json.dumps(record, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"no loop parameter file {path}")
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path} is not JSON: {error}") from None
        if not isinstance(record, dict):
            raise ParameterError(f"{path} holds no parameter record")
        record.pop("note", None)
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in record]
        unknown = [name for name in record if name not in names]
        if missing or unknown:
            raise ParameterError(f"{path}: missing {missing or 'nothing'}, unknown {unknown or 'nothing'}")
        try:
            return cls(**record)
        except (TypeError, ParameterError) as error:
            raise ParameterError(f"{path}: {error}") from None

    # derived figures

    def pump_scale(self, pump_code):
        if not 0 <= pump_code <= 7:
            raise ParameterError(f"pump code {pump_code} outside 0 to 7")
        return (PUMP_TAP_OFFSET + pump_code) / (PUMP_TAP_OFFSET + self.pump_code)

    def pump_current(self, name):
        """Full-on current of one pump direction, from the end slope of its charge table."""
        width = np.asarray(self.pulse_width)
        charge = np.asarray(getattr(self, name))
        return float((charge[-1] - charge[-2]) / (width[-1] - width[-2]))

    def charge(self, name, width):
        """Charge of one event of the given pulse width, extrapolated along the end slopes."""
        widths = np.asarray(self.pulse_width)
        charges = np.asarray(getattr(self, name))
        if width <= widths[0]:
            slope = (charges[1] - charges[0]) / (widths[1] - widths[0])
            return float(max(charges[0] + slope * (width - widths[0]), 0.0))
        if width >= widths[-1]:
            return float(charges[-1] + self.pump_current(name) * (width - widths[-1]))
        return float(np.interp(width, widths, charges))

    def band_frequency_at(self, band, vi):
        """Ring frequency of a band at vi with vp at vcm, linear beyond the fitted window."""
        points = np.asarray(self.vi_points)
        frequency = np.asarray(self.band_frequency[band])
        if vi < points[0]:
            slope = (frequency[1] - frequency[0]) / (points[1] - points[0])
            value = frequency[0] + slope * (vi - points[0])
        elif vi > points[-1]:
            slope = (frequency[-1] - frequency[-2]) / (points[-1] - points[-2])
            value = frequency[-1] + slope * (vi - points[-1])
        else:
            value = np.interp(vi, points, frequency)
        return float(max(value, 0.05 * frequency.min()))

    def kvco(self, band, vi):
        """Integral gain of a band in Hz/V, as the slope of its curve around vi."""
        step = 5e-3
        return (self.band_frequency_at(band, vi + step) - self.band_frequency_at(band, vi - step)) / (2 * step)

    def lock_vi(self, n, band):
        """vi at which the band runs at n times the reference with vp at vcm."""
        target = n * self.fref
        low, high = -0.5, self.vdd + 0.5
        if not self.band_frequency_at(band, low) < target < self.band_frequency_at(band, high):
            raise ParameterError(f"band {band} cannot reach {target / 1e9:.4f} GHz")
        return brentq(lambda vi: self.band_frequency_at(band, vi) - target, low, high, xtol=1e-9)


def _vector(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} must be a list of numbers") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} must be a flat list of finite numbers")
    return array


# Time-domain loop

class Loop:
    """The loop stepped from one PFD, pump or divider event to the next."""

    QUADRATURE_STEP = 0.25e-9
    GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(3)

    def __init__(self, parameters, n, band, vi=None, vp=None, phase_error=0.0):
        _check_setting(n, band)
        self.parameters = parameters
        self.n = n
        self.band = band
        self.vi = parameters.vcm if vi is None else float(vi)
        self.vp = parameters.vcm if vp is None else float(vp)
        self.time = 0.0
        self.phase_error = float(phase_error)
        self.errors = []
        self.pump_code = parameters.pump_code
        self.n_next = n

        period = 1 / parameters.fref
        if abs(phase_error) >= period / 2:
            raise ValueError(f"start phase error {phase_error:g} s is over half a reference period")

        # PFD and divider state
        self.up = self.dn = False
        self.up_start = self.dn_start = 0.0
        self.ref_time = self.fb_time = 0.0
        self.reset_time = None
        self.next_ref = 1
        self.fb_pending = []

        # Place the divider so that the first fb edge reaches the PFD phase_error after the
        # first reference edge, with the loop open until then.
        first_fb = period + phase_error
        crossing = first_fb - parameters.divider_delay
        self.count = n - self._phase(crossing, 0.0, 0.0) if crossing > 0 else 0.0
        if crossing <= 0:
            self.fb_pending.append(first_fb)

    # filter and ring between events

    def _filter(self, dt, i_vi, i_vp):
        p = self.parameters
        tau = p.r * p.c2
        vi = self.vi + i_vi * dt / p.c1
        target = p.vcm + p.r * i_vp
        vp = target + (self.vp - target) * math.exp(-dt / tau)
        return min(max(vi, 0.0), p.vdd), min(max(vp, 0.0), p.vdd)

    def _frequency(self, dt, i_vi, i_vp):
        vi, vp = self._filter(dt, i_vi, i_vp)
        p = self.parameters
        return p.band_frequency_at(self.band, vi) * (1 + p.alpha_p[self.band] * (vp - p.vcm))

    def _phase(self, dt, i_vi, i_vp):
        """Ring cycles in the next dt with constant pump currents."""
        p = self.parameters
        if dt <= 0:
            return 0.0
        if i_vi == 0.0:
            # vi stays, vp relaxes exponentially, so the integral is closed-form
            tau = p.r * p.c2
            target = p.vcm + p.r * i_vp
            excess = (target - p.vcm) * dt + (self.vp - target) * tau * (1 - math.exp(-dt / tau))
            return p.band_frequency_at(self.band, self.vi) * (dt + p.alpha_p[self.band] * excess)
        pieces = max(1, math.ceil(dt / self.QUADRATURE_STEP))
        step = dt / pieces
        total = 0.0
        for piece in range(pieces):
            middle = (piece + 0.5) * step
            for node, weight in zip(self.GAUSS_NODES, self.GAUSS_WEIGHTS):
                total += weight * self._frequency(middle + node * step / 2, i_vi, i_vp)
        return total * step / 2

    def _currents(self):
        p = self.parameters
        scale = p.pump_scale(self.pump_code)
        i_vi = scale * (self.up * p.pump_current("charge_up_i") - self.dn * p.pump_current("charge_dn_i"))
        i_vp = scale * (self.up * p.pump_current("charge_up_p") - self.dn * p.pump_current("charge_dn_p"))
        return i_vi, i_vp

    def _evolve(self, t_event, held):
        """Run the filter and ring towards t_event, stopping at a divider crossing.

        Returns the crossing time, or None when t_event was reached first.
        """
        dt = t_event - self.time
        if dt <= 0:
            return None
        i_vi, i_vp = (0.0, 0.0) if held else self._currents()
        needed = self.n - self.count
        cycles = self._phase(dt, i_vi, i_vp)
        crossed = cycles >= needed
        if crossed:
            dt = brentq(lambda x: self._phase(x, i_vi, i_vp) - needed, 0.0, dt,
                        xtol=1e-16, rtol=1e-14)
            cycles = needed
        if not held:
            self.vi, self.vp = self._filter(dt, i_vi, i_vp)
        self.time += dt
        self.count += cycles
        if not crossed:
            return None
        self.count = 0.0
        self.n = self.n_next
        return self.time

    # PFD

    def _reference_time(self, index):
        return index * (1 / self.parameters.fref)

    def _release(self, t):
        """Reset both flip-flops, adding what the pulses give beyond their full-on current."""
        p = self.parameters
        scale = p.pump_scale(self.pump_code)
        if self.up or self.dn:
            width_up = t - self.up_start if self.up else 0.0
            width_dn = t - self.dn_start if self.dn else 0.0
            extra = {}
            for name, width in (("charge_up_i", width_up), ("charge_dn_i", width_dn),
                                ("charge_up_p", width_up), ("charge_dn_p", width_dn)):
                if width > 0:
                    extra[name] = scale * (p.charge(name, width) - p.pump_current(name) * width)
                else:
                    extra[name] = 0.0
            self.vi += (extra["charge_up_i"] - extra["charge_dn_i"]) / p.c1
            self.vp += (extra["charge_up_p"] - extra["charge_dn_p"]) / p.c2
            self.vi = min(max(self.vi, 0.0), p.vdd)
            self.vp = min(max(self.vp, 0.0), p.vdd)
            if self.up and self.dn:
                self.phase_error = self.fb_time - self.ref_time
                self.errors.append((self.ref_time, self.phase_error))
        self.up = self.dn = False
        self.reset_time = None

    def _reference_edge(self, t, held):
        if held:
            return
        if not self.up:
            self.up, self.up_start, self.ref_time = True, t, t
            if self.dn:
                self.reset_time = t + self.parameters.t_on

    def _feedback_edge(self, t, held):
        if held:
            return
        if not self.dn:
            self.dn, self.dn_start, self.fb_time = True, t, t
            if self.up:
                self.reset_time = t + self.parameters.t_on

    def advance(self, t_stop, hold, pfd_hold, n, band, pump_code):
        """Run to t_stop; returns the fb rising-edge times in (time, t_stop]."""
        _check_setting(n, band)
        if not 0 <= pump_code <= 7:
            raise ValueError(f"pump code {pump_code} outside 0 to 7")
        p = self.parameters
        held = bool(hold or pfd_hold)
        self.n_next = n
        self.band = band
        self.pump_code = pump_code
        if held and (self.up or self.dn):
            self._release(self.time)
        if hold:
            self.vi = self.vp = p.vcm

        fb_edges = []
        while True:
            candidates = [self._reference_time(self.next_ref), t_stop]
            if self.fb_pending:
                candidates.append(self.fb_pending[0])
            if self.reset_time is not None:
                candidates.append(self.reset_time)
            t_event = min(candidates)
            if t_event > t_stop:
                break

            crossing = self._evolve(t_event, hold)
            if crossing is not None:
                self.fb_pending.append(crossing + p.divider_delay)
                continue
            if hold:
                self.vi = self.vp = p.vcm

            if self.reset_time is not None and self.reset_time <= t_event:
                self._release(self.reset_time)
            elif self.fb_pending and self.fb_pending[0] <= t_event:
                edge = self.fb_pending.pop(0)
                fb_edges.append(edge)
                self._feedback_edge(edge, held)
            elif self._reference_time(self.next_ref) <= t_event:
                self._reference_edge(t_event, held)
                self.next_ref += 1
            elif t_event >= t_stop:
                break
        return fb_edges


def calibrated_band(parameters, n):
    """The band that the search keeps for N: the one nearest the target with vi and vp at vcm."""
    _check_setting(n, 0)
    target = n * parameters.fref
    return min(range(BANDS), key=lambda band: abs(parameters.band_frequency_at(band, parameters.vcm)
                                                  - target))


def _check_setting(n, band):
    if n not in DIVIDE_RANGE:
        raise ValueError(f"N = {n} outside 26 to 32")
    if band not in range(BANDS):
        raise ValueError(f"band {band} outside 0 to 7")


# Linear loop

def open_loop_gain(parameters, n, band, f, pump_code=None):
    """Loop gain at the PFD (complex) at the frequencies f in Hz, in lock at vp = vcm."""
    p = parameters
    s = 2j * np.pi * np.asarray(f, dtype=float)
    scale = p.pump_scale(p.pump_code if pump_code is None else pump_code)
    current_i = scale * 0.5 * (p.pump_current("charge_up_i") + p.pump_current("charge_dn_i"))
    current_p = scale * 0.5 * (p.pump_current("charge_up_p") + p.pump_current("charge_dn_p"))
    vco = n * p.fref
    kvi = p.kvco(band, p.lock_vi(n, band))
    kvp = p.alpha_p[band] * vco

    integral = current_i * kvi / (s * p.c1)
    proportional = current_p * kvp * p.r / (1 + s * p.r * p.c2)
    delay = np.exp(-s * (0.5 / p.fref + p.divider_delay))
    return (integral + proportional) / (s * n) * delay


def closed_loop(parameters, n, band, f):
    """Output phase over reference phase, divided by N so that it is 1 at DC."""
    gain = open_loop_gain(parameters, n, band, f)
    return gain / (1 + gain)


def loop_figures(gain_function, f_low=1e3, f_high=None):
    """Crossover, phase margin and closed-loop -3 dB bandwidth of a loop gain L(f)."""
    if f_high is None:
        f_high = 1e9
    f = np.logspace(math.log10(f_low), math.log10(f_high), 4000)
    gain = gain_function(f)
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))

    above = np.nonzero(magnitude >= 1)[0]
    if above.size == 0 or above[-1] == f.size - 1 or magnitude[0] < 1:
        raise ValueError("the loop gain does not cross unity in the searched range")
    first = above[-1]
    crossover = brentq(lambda x: np.log(np.abs(gain_function(np.array([x]))[0])),
                       f[first], f[first + 1], xtol=1e-6)
    margin = 180 + math.degrees(np.interp(math.log(crossover), np.log(f), phase))

    closed = np.abs(gain / (1 + gain))
    inside = np.nonzero(closed >= 1 / math.sqrt(2))[0]
    if inside.size == 0 or inside[-1] == f.size - 1:
        raise ValueError("the closed loop has no -3 dB point in the searched range")
    last = inside[-1]

    def drop(x):
        value = gain_function(np.array([x]))[0]
        return abs(value / (1 + value)) - 1 / math.sqrt(2)

    bandwidth = brentq(drop, f[last], f[last + 1], xtol=1e-6)
    return dict(crossover=crossover, phase_margin=margin, bandwidth=bandwidth,
                peaking_db=20 * math.log10(closed.max()))


def linear_figures(parameters, n, band):
    return loop_figures(lambda f: open_loop_gain(parameters, n, band, f), f_high=parameters.fref / 2)


def zero_frequency(parameters, n, band):
    """Frequency at which the integral and proportional paths carry equal gain."""
    p = parameters
    current_i = 0.5 * (p.pump_current("charge_up_i") + p.pump_current("charge_dn_i"))
    current_p = 0.5 * (p.pump_current("charge_up_p") + p.pump_current("charge_dn_p"))
    kvi = p.kvco(band, p.lock_vi(n, band))
    kvp = p.alpha_p[band] * n * p.fref
    return current_i * kvi / (2 * np.pi * p.c1 * current_p * kvp * p.r)


# Response to a phase step

def phase_step_response(parameters, n, band, start_error, cycles):
    """Phase error at each reference edge after the loop starts in lock with start_error."""
    vi = parameters.lock_vi(n, band)
    loop = Loop(parameters, n, band, vi=vi, vp=parameters.vcm, phase_error=start_error)
    period = 1 / parameters.fref
    loop.advance((cycles + 0.75) * period, False, False, n, band, parameters.pump_code)
    errors = [error for _, error in loop.errors][:cycles]
    if len(errors) < cycles:
        raise RuntimeError(f"the model gave {len(errors)} phase comparisons in {cycles} cycles")
    return np.array(errors)


# Response to a frequency step

SETTLE_BLOCK = 50
SETTLE_BLOCKS = 60
SETTLE_TOLERANCE = 0.01e-12


class _SteppedReference(Loop):
    """The loop with a reference whose period shortens after one of its edges."""

    step_edge = None
    relative_step = 0.0

    def _reference_time(self, index):
        period = 1 / self.parameters.fref
        if self.step_edge is None or index <= self.step_edge:
            return index * period
        return self.step_edge * period + (index - self.step_edge) * period / (1 + self.relative_step)


def _settle(loop, n, band):
    """Run a loop in lock until the mean of its last ten phase errors stops moving."""
    period = 1 / loop.parameters.fref
    previous = None
    for block in range(1, SETTLE_BLOCKS + 1):
        loop.advance((block * SETTLE_BLOCK + 0.75) * period, False, False, n, band,
                     loop.parameters.pump_code)
        mean = float(np.mean([error for _, error in loop.errors[-10:]]))
        if previous is not None and abs(mean - previous) < SETTLE_TOLERANCE:
            return block * SETTLE_BLOCK
        previous = mean
    raise RuntimeError(f"the model did not settle in {SETTLE_BLOCKS * SETTLE_BLOCK} cycles")


def frequency_step_response(parameters, n, band, relative_step, cycles):
    """Phase error at each reference edge from a step of the reference frequency, in s.

    The loop is settled first. The step is taken at reference edge 0: every period after it
    is 1 / (fref (1 + relative_step)). Element 0 is therefore the settled error at the last
    edge of the old spacing, element 1 the error at the end of the first short period, and
    there are cycles elements in all. The error is the feedback edge less the reference edge.
    """
    if not math.isfinite(relative_step) or relative_step == 0 or abs(relative_step) >= 0.05:
        raise ValueError(f"relative step {relative_step!r} must be non-zero and under 5%")
    if cycles < 2:
        raise ValueError(f"{cycles} cycles, at least two needed")
    vi = parameters.lock_vi(n, band)
    loop = _SteppedReference(parameters, n, band, vi=vi, vp=parameters.vcm)
    step_edge = _settle(loop, n, band)
    loop.step_edge = step_edge
    loop.relative_step = float(relative_step)

    start = loop._reference_time(step_edge)
    period = 1 / (parameters.fref * (1 + relative_step))
    loop.advance(start + (cycles - 0.25) * period, False, False, n, band, parameters.pump_code)

    # index the comparisons by their reference edge
    errors = np.full(cycles, np.nan)
    for time, error in loop.errors:
        index = round((time - start) / period)
        if 0 <= index < cycles and abs(time - loop._reference_time(step_edge + index)) < 1e-15:
            errors[index] = error
    if np.any(np.isnan(errors)):
        missing = int(np.count_nonzero(np.isnan(errors)))
        raise RuntimeError(f"the model gave no phase comparison at {missing} of {cycles} edges")
    return errors
