"""Random jitter estimate from the ring's impulse sensitivity and the blocks' .noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so the
jitter here is an estimate built from simulated sensitivities and device noise.

The ring's timing sensitivity h(x), in s/C, comes from 20 small differential charge kicks
into o1 in one transient restarted from a held power-up, once the ring has settled, each at
another phase x of the cycle. The
delay that each kick leaves is read two cycles later against an unkicked run from the same
start. The kicks' corners are breakpoints, so the 5 ps step limit only applies between them.
The phase still creeps by a few percent of the shift after two cycles, while the swing
recovers, so the sensitivity reads a little low.

The ring's own noise comes from .noise at eight bias points along the cycle. We open the
ring at the first stage's input, force that input to the voltages that the unkicked run had
at each phase, and divide the ring devices' share of the differential
output noise at o1 by the node's transimpedance (onoise over inoise, with a current input
between o1p and o1n). This gives the noise current at the kicked node. Stage 1's output then
sits at its quasi-static level for that input, a little ahead of the transient's. White
noise enters as the phase average of h^2 times the noise, three stages alike. .noise gives
flicker noise no sign, so we take the worst case, the square of the phase average of |h|
times its amplitude. Each point's .noise starts Newton from a held power-up of the opened
ring at that point.

The converter, bias and filter resistor are read as noise of the ring's control current
ictl, which the ring's gain K_I (Hz/A) turns into frequency noise. K_I comes from a 20 mV
step of vi at the end of the unkicked run. The pumps' noise is taken with both cells on at
the lock voltages, weighted by the share of the cycle that both are on (white noise by that
share, flicker by its square), and carried to ictl through the filter and converter by
their AC transfers. The reference buffer's noise at its input threshold becomes edge timing
through the slew rate. The ring and the control path reach the output through
1 / (1 + G), the reference through G / (1 + G).
"""

import math
import os
import re
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from txclock import fit, measure, ngspice
from txclock.ngspice import code_bits, level

FREF = 125e6
BAND_LOW = 1e5
BAND_HIGH = 62.5e6
STAGES = 3

KICK_CHARGE = 1e-15
KICK_WIDTH = 10e-12
KICKS = 20
KICK_SPACING = 3                # ring cycles between kicks
KICK_STRIDE = 7                 # coprime with KICKS
RING_STEP = 5e-12
GAIN_STEP_VI = 0.02
GAIN_WAIT = 4e-9
GAIN_WINDOW = 3e-9
BIAS_POINTS = 8
GUARD_SECONDS = 900
NOISE_GUARD_SECONDS = 60
PFD_REPEAT = 2e-12
BIAS_NODES = ("ibiasp", "ibiasi", "ibiasvtoi", "ibiaspsc", "ibiasc2c", "ibiasdcc", "ibiasout",
              "vcm", "vwinlo", "vwinhi")

WHITE_FREQUENCY = 1e8           # ring .noise: white level read here
FLICKER_FREQUENCY = 1e4         # ring .noise: flicker coefficient read here
PUMP_WHITE_FREQUENCY = 1e8

SOURCES = ("ring", "vtoi", "bias", "filter", "pump_i", "pump_p", "refbuf")


class JitterError(RuntimeError):
    pass


# Integration

def integrate_psd(f, psd, low=BAND_LOW, high=BAND_HIGH):
    """Integral of a one-sided PSD over [low, high], power law between the samples."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != psd.shape or f.size < 2:
        raise JitterError("frequency and PSD must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
        raise JitterError("the PSD holds a value that is not a number")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise JitterError("frequencies must be positive and rising")
    if np.any(psd <= 0):
        raise JitterError("a PSD must be positive")
    if not (f[0] <= low * (1 + 1e-9) and f[-1] >= high * (1 - 1e-9) and low < high):
        raise JitterError(f"PSD covers {f[0]:g} to {f[-1]:g} Hz, not {low:g} to {high:g} Hz")

    total = 0.0
    for index in range(f.size - 1):
        f0, f1 = f[index], f[index + 1]
        a, b = max(f0, low), min(f1, high)
        if a >= b:
            continue
        slope = math.log(psd[index + 1] / psd[index]) / math.log(f1 / f0)
        at_a = psd[index] * (a / f0) ** slope
        if abs(slope + 1) < 1e-9:
            total += at_a * a * math.log(b / a)
        else:
            total += at_a * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return total


def rms_jitter(f, phase_psd, carrier, low=BAND_LOW, high=BAND_HIGH):
    """rms jitter in s from a one-sided phase PSD (rad^2/Hz) of a carrier at carrier Hz."""
    if carrier <= 0:
        raise JitterError("carrier frequency must be positive")
    return math.sqrt(integrate_psd(f, phase_psd, low, high)) / (2 * math.pi * carrier)


# Impulse sensitivity

def clean_crossings(t, v, margin):
    """Zero crossings of a differential swing, each the last one before v passes +-margin.

    A kick that lands on a crossing can push the swing back through zero for a moment. The
    extra pair of crossings is dropped, so both runs keep the same count.
    """
    zeros = {1: measure.crossings(t, v, 0.0, "rise"), -1: measure.crossings(t, v, 0.0, "fall")}
    reaches = sorted([(time, 1) for time in measure.crossings(t, v, margin, "rise")]
                     + [(time, -1) for time in measure.crossings(t, v, -margin, "fall")])

    # Schmitt trigger on +-margin, timed at the last zero crossing of the same direction
    edges, state = [], 0
    for time, direction in reaches:
        if direction == state:
            continue
        state = direction
        earlier = zeros[direction][zeros[direction] <= time]
        if earlier.size:
            edges.append(earlier[-1])
    return np.unique(np.array(edges))


def kick_shifts(t_ref, v_ref, t_kick, v_kick, kick_times, charge, settle_cycles=2):
    """Phase of each kick in the cycle and the delay it left, from a kicked and an unkicked run.

    Both runs are the differential ring output from the same start. The phase is the
    kick's time after the last rising crossing of the unkicked run, as a share of the
    period. The delay is the mean lag of the kicked run's crossings against the unkicked
    run's, settle_cycles after the kick, less that lag before it. Returns phases and the
    sensitivity in s/C (positive when a kick delays the ring).
    """
    kick_times = np.sort(np.asarray(kick_times, dtype=float))
    if kick_times.size < 2 or charge == 0:
        raise JitterError("need at least two kicks and a nonzero charge")
    margin = 0.5 * float(np.percentile(np.abs(v_ref), 95))
    edges_ref = clean_crossings(t_ref, v_ref, margin)
    edges_kick = clean_crossings(t_kick, v_kick, margin)
    rising = measure.crossings(t_ref, v_ref, 0.0, "rise")
    if rising.size < 3 or edges_ref.size < 6:
        raise JitterError("the unkicked run has too few crossings")
    period = float(np.median(np.diff(rising)))

    count = min(edges_ref.size, edges_kick.size)
    lag = edges_kick[:count] - edges_ref[:count]
    if np.any(np.abs(lag) > period / 4):
        raise JitterError("the kicked run lost its crossing count against the unkicked run; "
                          "the kicks are too large or a crossing is missing")
    edges = edges_ref[:count]

    boundaries = np.concatenate([kick_times, [kick_times[-1] + (kick_times[-1] - kick_times[-2])]])
    lead = settle_cycles * period
    phases, delays = [], []
    before = (edges > kick_times[0] - (boundaries[1] - boundaries[0]) + lead) & (edges < kick_times[0])
    for index, kick in enumerate(kick_times):
        after = (edges > kick + lead) & (edges < boundaries[index + 1])
        if not before.any() or not after.any():
            raise JitterError(f"no crossings to compare around the kick at {kick:g} s")
        last = rising[rising <= kick]
        if last.size == 0:
            raise JitterError(f"kick at {kick:g} s comes before the first crossing")
        phases.append(((kick - last[-1]) / period) % 1.0)
        delays.append(np.mean(lag[after]) - np.mean(lag[before]))
        before = after
    return np.array(phases), np.array(delays) / charge


def periodic_interpolate(x_points, y_points, x):
    """Linear interpolation of samples of a function of period 1."""
    order = np.argsort(np.mod(x_points, 1.0))
    xs = np.mod(np.asarray(x_points, dtype=float), 1.0)[order]
    ys = np.asarray(y_points, dtype=float)[order]
    xs = np.concatenate([xs[-1:] - 1.0, xs, xs[:1] + 1.0])
    ys = np.concatenate([ys[-1:], ys, ys[:1]])
    return np.interp(np.mod(x, 1.0), xs, ys)


def ring_phase_psd(f, carrier, phases, sensitivity, noise_phases, white, flicker,
                   stages=STAGES):
    """One-sided phase PSD (rad^2/Hz) of the free ring from its ISF and cycle noise.

    white is the noise current PSD (A^2/Hz) at each noise phase, flicker its 1/f
    coefficient (A^2, PSD = flicker / f). Both are read at the kicked node.
    """
    phases = np.asarray(phases, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phases.size < 8 or phases.shape != sensitivity.shape:
        raise JitterError("the ISF needs eight or more kicks")
    if len(noise_phases) < 8:
        raise JitterError("the ring noise needs eight or more bias points")
    if np.any(np.asarray(white) < 0) or np.any(np.asarray(flicker) < 0):
        raise JitterError("noise PSDs must not be negative")

    # Average on a fine even grid, so uneven kick phases weigh by phase and not by count
    grid = (np.arange(720) + 0.5) / 720
    h = periodic_interpolate(phases, sensitivity, grid)
    w = periodic_interpolate(noise_phases, white, grid)
    k = periodic_interpolate(noise_phases, flicker, grid)
    white_term = stages * np.mean(h * h * w)
    flicker_term = stages * np.mean(np.abs(h) * np.sqrt(k)) ** 2
    f = np.asarray(f, dtype=float)
    return (carrier / f) ** 2 * (white_term + flicker_term / f)


# Loop

def loop_shapes(open_loop, f):
    g = np.asarray(open_loop(np.asarray(f, dtype=float)), dtype=complex)
    if g.shape != np.shape(f) or not np.all(np.isfinite(g)):
        raise JitterError("the open-loop gain is not a finite array of the frequencies' shape")
    return np.abs(1 / (1 + g)) ** 2, np.abs(g / (1 + g)) ** 2


def split_flicker(f, psd, white_frequency):
    """White level and 1/f coefficient of a noise PSD, the white level read at white_frequency."""
    white = float(np.interp(math.log(white_frequency), np.log(f), psd))
    return white, np.clip(psd - white, 0.0, None) * f


# ngspice files

def read_complex_wrdata(path):
    """Frequency and complex value of one AC vector written by wrdata (f, real, imaginary)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise JitterError(f"{path}: not rows of numbers") from None
    if data.shape[1] != 3 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise JitterError(f"{path}: expected rows of frequency, real and imaginary part")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def device_noise(vectors):
    """Per-device output noise densities (V/sqrt(Hz)) of a .noise run with a summary.

    ngspice gives each device's total and its parts (name_part or 'name part'). We keep
    the totals, and check that their power adds up to onoise_spectrum.
    """
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    if "onoise_spectrum" not in vectors or not names:
        raise JitterError("the noise run has no per-device summary (pts_per_summary unset?)")
    totals = [name for name in names
              if not any(name != other and (name.startswith(other + "_") or name.startswith(other + " "))
                         for other in names)]
    power = sum(vectors[name] ** 2 for name in totals)
    spectrum = vectors["onoise_spectrum"] ** 2
    if np.any(np.abs(power - spectrum) > 0.02 * spectrum):
        raise JitterError("per-device noise does not add up to onoise_spectrum")
    return {name[len("onoise_"):]: vectors[name] for name in totals}


def group_power(devices, groups):
    """Output noise power by group, a device taken by the first group whose pattern it matches."""
    result = {name: 0.0 for name in groups}
    for device, density in devices.items():
        for name, pattern in groups.items():
            if re.search(pattern, device):
                result[name] = result[name] + density ** 2
                break
    return result


# Decks

class Decks:
    """Deck text for one corner: header and netlist included, ring stage 1 opened on request."""

    def __init__(self, header_path, netlist_path, vdd, vcc):
        self.header = Path(header_path)
        self.netlist = Path(netlist_path)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise FileNotFoundError(f"no file {path}")
        self.vdd = vdd
        self.vcc = vcc

    def head(self, title, extra=""):
        supplies = f"vvdd vdd 0 {self.vdd:g}\nvvcc vcc 0 {self.vcc:g}\n"
        return f"* {title}\n.include {self.header}\n.include {self.netlist}\n{extra}" + supplies

    def bias(self):
        return (level("enable", 1) + code_bits("pumpcode", 4, 3)
                + "xbias enable pumpcode0 pumpcode1 pumpcode2 ibiasp ibiasi ibiasvtoi ibiaspsc\n"
                  "+ ibiasc2c ibiasdcc ibiasout vcm vwinlo vwinhi vdd vcc 0 bias\n")

    @staticmethod
    def sinks(names):
        lines = ""
        for name in names:
            if name in ("ibiasp", "ibiasi", "ibiasvtoi"):
                lines += f"xsink{name} {name} {name} 0 0 sg13_lv_nmos w=10u l=1u ng=2\n"
            else:
                lines += f"xsink{name} {name} {name} 0 0 npn13G2 Nx=1\n"
        return lines

    def open_ring(self):
        """The ring with stage 1's pair bases on new ports in1p and in1n."""
        text = self.netlist.read_text()
        match = re.search(r"^\.subckt ring (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise JitterError(f"{self.netlist} holds no subcircuit ring")
        ports, body = match.group(1).split(), match.group(2)
        lines, pair = [], 0
        for line in body.splitlines():
            fields = line.split()
            if (len(fields) >= 6 and fields[0].lower().startswith("x") and "npn13g2" in line.lower()
                    and fields[1] in ("o1p", "o1n")):
                fields[2] = {"o1n": "in1p", "o1p": "in1n"}[fields[1]]
                line = " ".join(fields)
                pair += 1
            lines.append(line)
        if pair != 2:
            raise JitterError(f"found {pair} HBTs with a collector on o1p or o1n in the ring, expected 2")
        return (f".subckt ringopen {' '.join(ports)} in1p in1n\n" + "\n".join(lines)
                + "\n.ends ringopen\n")

    def ring_loads(self, band, ring="ring", extra_ports=""):
        return (code_bits("band", band, 3) + code_bits("code", 32, 6) + level("mc", 0)
                + level("cmpclk", 0)
                + f"xring ictl band0 band1 band2 o1p o1n o2p o2n vdd vcc 0 {extra_ports}{ring}\n"
                  "xdcc o1p o1n code0 code1 code2 code3 code4 code5 ibiasdcc cmpclk dccp dccn dccp dccn senp senn cmp\n"
                  "+ vdd vcc 0 dcc\n"
                  "cldccp dccp 0 80f\ncldccn dccn 0 80f\nclcmp cmp 0 5f\n")

    def prescaler(self):
        return ("xpsc o2p o2n mc ibiaspsc pscp pscn vdd vcc 0 prescaler\n"
                "clpscp pscp 0 20f\nclpscn pscn 0 20f\n")

    def converter(self, vi, step_at=None):
        if step_at is None:
            source = f"vvi vi 0 {vi:.6f}\n"
        else:
            source = (f"vvi vi 0 pwl(0 {vi:.6f} {step_at:.6e} {vi:.6f} {step_at + 100e-12:.6e} "
                      f"{vi + GAIN_STEP_VI:.6f})\n")
        return (source + "vvp vp vcm 0\n"
                "xvtoi vi vp vcm ibiasvtoi ictlin vdd vcc 0 vtoi\nvsense ictlin ictl 0\n")

    def ring_transient(self, band, vi, stop, step, kicks=(), name="ring", step_at=None):
        """Free ring with its loads, vtoi and bias, differential o1 and o3 and ictl written out."""
        kick_lines = ""
        if len(kicks):
            peak = 2 * KICK_CHARGE / KICK_WIDTH
            points = ["0 0"]
            for time in kicks:
                start = time - KICK_WIDTH / 2
                points += [f"{start:.6e} 0", f"{time:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
            kick_lines += "iisf o1n o1p pwl(" + " ".join(points) + ")\n"
        return (self.head(f"ring transient, band {band}, vi {vi:.4f} V")
                + self.bias() + self.sinks(["ibiasp", "ibiasi", "ibiasc2c", "ibiasout"])
                + self.converter(vi, step_at) + self.ring_loads(band) + self.prescaler() + kick_lines
                + ".control\nset num_threads=1\nsave v(o1p) v(o1n) v(xring.o3p) v(xring.o3n) i(vsense) "
                f"{BIAS_SAVE}\n"
                f"tran {step:.4e} {stop:.6e} 0 {step:.4e}\n"
                f"wrdata {name}.txt v(o1p)-v(o1n) v(xring.o3p) v(xring.o3n) i(vsense) {BIAS_SAVE}\n"
                ".endc\n.end\n")

    def _open_ring(self, band, vi, title, inputs):
        return (self.head(title, self.open_ring())
                + self.bias() + self.sinks(["ibiasp", "ibiasi", "ibiasc2c", "ibiasout", "ibiaspsc"])
                + self.converter(vi) + self.ring_loads(band, "ringopen", "in1p in1n ")
                + inputs
                + "iinject o1n o1p dc 0 ac 1\n")

    def ring_noise(self, band, vi, point):
        """Opened ring, .noise of the differential o1 at one input point."""
        in_p, in_n = point
        return (self._open_ring(band, vi, "ring noise at one of the cycle's bias points",
                                f"vin1p in1p 0 {in_p:.6f}\nvin1n in1n 0 {in_n:.6f}\n")
                + ".control\nset num_threads=1\nset filetype=ascii\n"
                "op\n" + BIAS_ECHO
                + "noise v(o1p,o1n) iinject dec 1 1e3 1e9 1\n"
                "setplot noise1\nwrite ringnoise.raw all\n.endc\n.end\n")

    def control_noise(self, band, vi, inject):
        """ictl noise of vtoi, bias and filter at lock, and the transfer from a pump current."""
        return (self.head(f"control current noise, input at {inject}")
                + self.bias() + self.sinks(["ibiasp", "ibiasi", "ibiasc2c", "ibiasout",
                                            "ibiaspsc", "ibiasdcc"])
                + level("hold", 0)
                + "xfilter vi vp vcm hold vdd 0 loopfilter\n"
                # vi is set through 10 MOhm, whose corner with C1 lies near 500 Hz
                + f"vvi viset 0 {vi:.6f}\nrviset viset vi 10meg\n"
                "xvtoi vi vp vcm ibiasvtoi ictlin vdd vcc 0 vtoi\nvsense ictlin ictl 0\n"
                f"hprobe probe 0 vsense 1\n"
                + code_bits("band", band, 3)
                + "xring ictl band0 band1 band2 o1p o1n o2p o2n vdd vcc 0 ring\n"
                f"iinject 0 {inject} dc 0 ac 1\n"
                ".control\nset num_threads=1\n"
                "op\n" + BIAS_ECHO
                + "ac dec 10 1e4 1e9\nwrdata transfer.txt v(probe)\n"
                "noise v(probe) iinject dec 10 1e4 1e9 1\n"
                "setplot noise1\nset filetype=ascii\nwrite controlnoise.raw all\n.endc\n.end\n")

    def pump_noise(self, vi):
        """Both pumps with UP and DN on at the lock voltages, output current noise and currents."""
        return (self.head("pump noise with UP and DN on")
                + self.bias() + self.sinks(["ibiasvtoi", "ibiasc2c", "ibiasout", "ibiaspsc", "ibiasdcc"])
                + level("up", 1) + level("upb", 0) + level("dn", 1) + level("dnb", 0)
                + "xpumpp up upb dn dnb ibiasp outp vdd 0 pump\n"
                  "xpumpi up upb dn dnb ibiasi outi vdd 0 pump\n"
                f"vsensei outi viset 0\nvvi viset 0 {vi:.6f}\n"
                "vsensep outp vcm 0\n"
                "hprobei probei 0 vsensei 1\nhprobep probep 0 vsensep 1\n"
                "vdummy dummy 0 dc 0 ac 1\nrdummy dummy 0 1k\n"
                ".control\nset num_threads=1\n"
                "op\n" + BIAS_ECHO
                + "noise v(probei) vdummy dec 10 1e4 1e9 1\n"
                "setplot noise1\nset filetype=ascii\nwrite pumpi.raw all\n"
                "noise v(probep) vdummy dec 10 1e4 1e9 1\n"
                "setplot noise3\nwrite pumpp.raw all\n"
                f"alter vlevel_dn dc=0\nalter vlevel_dnb dc={self.vdd:g}\n"
                "op\nlet up_i = -i(vsensei)\nlet up_p = -i(vsensep)\n"
                "echo \"up_i = $&up_i\"\necho \"up_p = $&up_p\"\n"
                f"alter vlevel_dn dc={self.vdd:g}\nalter vlevel_dnb dc=0\n"
                f"alter vlevel_up dc=0\nalter vlevel_upb dc={self.vdd:g}\n"
                "op\nlet dn_i = i(vsensei)\nlet dn_p = i(vsensep)\n"
                "echo \"dn_i = $&dn_i\"\necho \"dn_p = $&dn_p\"\n"
                ".endc\n.end\n")

    def pfd_edges(self, vi):
        """Reference through refbuf and an aligned fb into the PFD, pumps as its loads."""
        period = 1 / FREF
        high = period / 2 - 125e-12
        return (self.head("PFD both-on time")
                + self.bias() + self.sinks(["ibiasvtoi", "ibiasc2c", "ibiasout", "ibiaspsc", "ibiasdcc"])
                + level("hold", 0)
                + f"vrefsrc refsrc 0 pulse(0 {{vdd}} 2n 125p 125p {high:.6e} {period:.6e})\n"
                "rrefsrc refsrc refin 50\nxrefbuf refin ref vdd 0 refbuf\n"
                f"vfbsrc fbsrc 0 pulse(0 {{vdd}} 2n 125p 125p {high:.6e} {period:.6e})\n"
                "xfba fbb fbsrc vdd 0 sg13g2_inv_1\nxfbb fb fbb vdd 0 sg13g2_inv_1\n"
                "xpfd ref fb hold up upb dn dnb vdd 0 pfd\n"
                "xpumpp up upb dn dnb ibiasp vp vdd 0 pump\n"
                "xpumpi up upb dn dnb ibiasi vi vdd 0 pump\n"
                "xfilter vi vp vcm hold vdd 0 loopfilter\n"
                f"vvi viset 0 {vi:.6f}\nrviset viset vi 10meg\n"
                ".ic v(vi)=" + f"{vi:.6f}\n"
                ".control\nset num_threads=1\n"
                f"save v(up) v(dn) v(ref) v(fb) {BIAS_SAVE}\n"
                f"tran 5p {2e-9 + 2.2 * period:.6e} 0 5p\n"
                f"wrdata pfd.txt v(up) v(dn) v(ref) v(fb) {BIAS_SAVE}\n.endc\n.end\n")

    def refbuf_noise(self):
        """refbuf at its input threshold, output noise and its input referral."""
        # The PFD's flip-flops have no single DC state with a mid-rail clock, so the load
        # here is seven kit inverters, the 53 fF that the refbuf is sized to drive.
        loads = "".join(f"xload{index} loadout{index} ref vdd 0 sg13g2_inv_1\n" for index in range(7))
        return (self.head("refbuf noise at the input threshold")
                + "vrefsrc refsrc 0 dc 0.6 ac 1\nrrefsrc refsrc refin 50\n"
                  "xrefbuf refin ref vdd 0 refbuf\n" + loads
                + ".control\nset num_threads=1\n"
                f"dc vrefsrc 0 {self.vdd:g} 0.5m\n"
                f"meas dc threshold when v(ref)={self.vdd / 2:g} cross=1\n"
                "alter vrefsrc dc=$&threshold\n"
                "echo \"threshold_v = $&threshold\"\n"
                "noise v(ref) vrefsrc dec 10 1e3 1e11 1\n"
                "setplot noise1\nset filetype=ascii\nwrite refbufnoise.raw all\n.endc\n.end\n")


RING_GROUP = r"^\w\.x(ring|dcc)\."
CONTROL_GROUPS = {"vtoi": r"^\w\.xvtoi\.", "bias": r"^\w\.x(bias|sink|level)",
                  "filter": r"^\w\.xfilter\.", "ring": r"^\w\.xring\.", "bench": r"."}


# Runs

BIAS_SAVE = " ".join(f"v({node})" for node in BIAS_NODES)
BIAS_ECHO = "".join(f"let op_{node} = v({node})\necho \"op_{node} = $&op_{node}\"\n"
                    for node in BIAS_NODES)


def _run(deck, folder, name, guard=GUARD_SECONDS):
    return ngspice.run(deck, folder, name, guard_seconds=guard)


def operating_point_bias(log, state):
    """Largest move of the bias nodes at a deck's operating point from its held state."""
    figures = ngspice.read_figures(Path(log).read_text())
    missing = [node for node in BIAS_NODES if f"op_{node}" not in figures]
    if missing:
        raise JitterError(f"{log} prints no operating point of {', '.join(missing)}")
    return ngspice.bias_moved(state, {node: figures[f"op_{node}"] for node in BIAS_NODES})


def _ring_frequency(data, start):
    return measure.frequency(data[:, 0], data[:, 1], 0.0, start=start)


def estimate(header_path, netlist_path, work, open_loop, n, band, vi, vdd=None, vcc=None):
    """Random jitter estimate at one corner, with each source's share.

    open_loop is a callable of frequency (Hz) giving the loop's open-loop gain at the PFD.
    Returns rms jitter in s over 100 kHz to 62.5 MHz, total and by source, with the
    spectra behind them.
    """
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.2)) if vdd is None else vdd
    vcc = float(os.environ.get("SIGNOFF_VCC", 2.5)) if vcc is None else vcc
    if not 26 <= n <= 32:
        raise JitterError(f"N = {n} is outside 26 to 32")
    if band not in range(8):
        raise JitterError(f"band {band} is not 0 to 7")
    if not 0.3 <= vi <= 0.85:
        raise JitterError(f"vi = {vi} V is outside the control window")
    decks = Decks(header_path, netlist_path, vdd, vcc)
    work = Path(work)
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # The converter, pump, PFD and reference-buffer runs need nothing from the ring's, so they
    # go side by side with them, and the ring's noise points with each other.
    with ThreadPoolExecutor(SIDE_WORKERS) as others, ThreadPoolExecutor(WORKERS) as pool:
        side = {name: others.submit(part, decks, work, band, vi, vdd)
                for name, part in (("control", _control_part), ("pump", _pump_part),
                                   ("pfd", _pfd_part), ("refbuf", _refbuf_part))}
        ring = _ring_part(pool, decks, work, n, band, vi)
        control, pump, pfd, refbuf = (side[name].result()
                                      for name in ("control", "pump", "pfd", "refbuf"))
    bias_moved = max(ring["bias_moved"], control["bias_moved"], pump["bias_moved"],
                     pfd["bias_moved"])
    carrier, gain, current_ref = ring["carrier"], ring["gain"], ring["current_ref"]
    phases, sensitivity, noise_phases = ring["phases"], ring["sensitivity"], ring["noise_phases"]
    white, flicker, settle, settling = ring["white"], ring["flicker"], ring["settle"], ring["settling"]
    f_control, control_psd = control["frequency"], control["psd"]
    transfer_i, transfer_p = control["transfer_vi"], control["transfer_vp"]
    f_pump, pump_psd, current_i, current_p = (pump["frequency"], pump["psd"], pump["current_i"],
                                              pump["current_p"])
    t_on, slope = pfd["both_on"], pfd["slope"]
    duty = t_on * FREF
    f_refbuf, vectors, input_slope = refbuf["frequency"], refbuf["vectors"], refbuf["input_slope"]

    # Everything on one grid
    f = np.logspace(math.log10(BAND_LOW), math.log10(BAND_HIGH), 121)
    high_pass, low_pass = loop_shapes(open_loop, f)

    def on_grid(f_source, psd):
        return np.exp(np.interp(np.log(f), np.log(f_source), np.log(psd)))

    spectra = {}
    spectra["ring"] = ring_phase_psd(f, carrier, phases, sensitivity, noise_phases, white,
                                     flicker) * high_pass
    control_to_phase = (gain / f) ** 2 * high_pass
    for source in ("vtoi", "bias", "filter"):
        spectra[source] = on_grid(f_control, control_psd[source]) * control_to_phase
    for key, transfer in (("pump_i", transfer_i), ("pump_p", transfer_p)):
        white_level, flicker_part = split_flicker(f_pump, pump_psd[key], PUMP_WHITE_FREQUENCY)
        windowed = duty * white_level + duty ** 2 * flicker_part / f_pump
        spectra[key] = on_grid(f_pump, windowed) * np.abs(transfer(f)) ** 2 * control_to_phase
    spectra["refbuf"] = refbuf_phase_psd(f, f_refbuf, vectors["onoise_spectrum"] ** 2,
                                         vectors["inoise_spectrum"] ** 2, input_slope, slope,
                                         carrier) * low_pass

    contributions = {source: rms_jitter(f, spectra[source], carrier) for source in SOURCES}
    total = math.sqrt(sum(value ** 2 for value in contributions.values()))
    crossing = f[np.argmin(np.abs(np.abs(open_loop(f)) - 1))]
    cpu_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {
        "rms_s": total,
        "contributions_s": contributions,
        "frequency_hz": f,
        "phase_psd": spectra,
        "carrier_hz": carrier,
        "ring_gain_hz_per_a": gain,
        "control_current_a": current_ref,
        "isf_phases": phases,
        "isf_s_per_c": sensitivity,
        "noise_phases": noise_phases,
        "ring_white_a2_hz": np.array(white),
        "ring_flicker_a2": np.array(flicker),
        "pump_current_a": {"pump_i": current_i, "pump_p": current_p},
        "both_on_s": t_on,
        "reference_slope_v_per_s": slope,
        "crossover_hz": float(crossing),
        "bias_moved_v": bias_moved,
        "ring_settle_s": settle,
        "ring_settling_ppm": settling,
        "cpu_s": (cpu_end.ru_utime + cpu_end.ru_stime) - (cpu_start.ru_utime + cpu_start.ru_stime),
        "band": band,
        "vi_v": vi,
        "n": n,
    }


# Parts of the estimate, each from its own held power-up

WORKERS = 4                     # the ring's runs side by side
SIDE_WORKERS = 2                # the other blocks' runs beside them


def _ring_part(pool, decks, work, n, band, vi):
    """Ring: impulse sensitivity from kicked and unkicked runs side by side, gain against the
    control current, and .noise at BIAS_POINTS points along the cycle, side by side."""
    # Kicks are spaced from the target period, and their phases come from the unkicked run.
    # Each kick moves 7/20 of a cycle on, not 1/20, so that a ring off the target by a few
    # tenths of a percent still spreads the kicks over the whole cycle instead of leaving a gap.
    target_period = 1 / (n * FREF)
    state = fit.held_state(decks.ring_transient(band, vi, 1e-9, RING_STEP), work / "ring_powerup",
                           fit.HOLDS)
    folders = {"reference": work / "isf_reference", "kicked": work / "isf_kicked"}
    for attempt in range(fit.SETTLE_TRIES):
        settle = fit.RING_WAIT + attempt * fit.RING_WAIT_STEP
        kick_times = (settle + 2 * target_period
                      + np.arange(KICKS) * (KICK_SPACING + KICK_STRIDE / KICKS) * target_period)
        stop = kick_times[-1] + KICK_SPACING * target_period
        step_at = stop
        gain_stop = step_at + GAIN_WAIT + GAIN_WINDOW
        deck = decks.ring_transient(band, vi, gain_stop, RING_STEP, name="ring", step_at=step_at)
        kicked_deck = decks.ring_transient(band, vi, stop, RING_STEP, kick_times, name="ring")
        runs = [pool.submit(_run, ngspice.restart_deck(deck, state), folders["reference"], "ring"),
                pool.submit(_run, ngspice.restart_deck(kicked_deck, state), folders["kicked"],
                            "ring")]
        for run in runs:
            run.result()
        reference = ngspice.read_wrdata(folders["reference"] / "ring.txt")
        t = reference[:, 0]
        settling = fit.settling_ppm(measure.crossings(t, reference[:, 1], 0.0, "rise"), settle)
        if abs(settling) < fit.SETTLE_PPM:
            break
    else:
        raise JitterError(f"the ring's frequency still moves by {settling:.0f} ppm between the "
                          f"last two settling windows {settle * 1e9:g} ns after release, "
                          f"{fit.SETTLE_PPM:g} ppm allowed")
    early = (t >= settle) & (t <= step_at)
    bias_moved = fit.check_bias(state, t, {node: reference[:, 5 + index]
                                           for index, node in enumerate(BIAS_NODES)}, settle, step_at)
    kicked = ngspice.read_wrdata(folders["kicked"] / "ring.txt")
    late = t >= step_at + GAIN_WAIT
    carrier = _ring_frequency(reference[early], settle)
    phases, sensitivity = kick_shifts(t[t <= stop], reference[t <= stop, 1], kicked[:, 0],
                                      kicked[:, 1], kick_times, KICK_CHARGE)

    # Ring gain against tail control current, from a vi step at the end of the unkicked run
    current_ref = float(np.mean(reference[early, 4]))
    current_step = float(np.mean(reference[late, 4]))
    f_step = _ring_frequency(reference[late], step_at + GAIN_WAIT)
    if abs(current_step - current_ref) < 1e-9:
        raise JitterError("the vi step did not move the ring's control current")
    gain = (f_step - carrier) / (current_step - current_ref)
    if gain <= 0:
        raise JitterError(f"ring gain {gain:g} Hz/A is not positive")

    # Ring noise along the cycle
    rising = measure.crossings(t, reference[:, 1], 0.0, "rise")
    rising = rising[rising >= settle]
    period = 1 / carrier
    noise_phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    points = []
    for phase in noise_phases:
        time = rising[0] + phase * period
        points.append((float(np.interp(time, t, reference[:, 2])),
                       float(np.interp(time, t, reference[:, 3]))))

    # One held power-up and one .noise a point
    def noise_point(index, point):
        single = work / f"ring_noise_{index:02d}"
        deck = decks.ring_noise(band, vi, point)
        point_state = fit.held_state(deck, single)
        log = _run(ngspice.nodeset_deck(deck, point_state), single, "noise", NOISE_GUARD_SECONDS)
        return operating_point_bias(log, point_state), single / "ringnoise.raw"

    results = [pool.submit(noise_point, index, point) for index, point in enumerate(points)]
    raws = []
    for result in results:
        moved, raw = result.result()
        bias_moved = max(bias_moved, moved)
        raws.append(raw)
    white, flicker = [], []
    for index in range(BIAS_POINTS):
        vectors = ngspice.read_raw(raws[index])
        impedance = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
        powers = group_power(device_noise(vectors), {"ring": RING_GROUP, "other": r"."})
        current_psd = powers["ring"] / impedance ** 2
        f_noise = np.real(vectors["frequency"])
        level, _ = split_flicker(f_noise, current_psd, WHITE_FREQUENCY)
        white.append(level)
        flicker.append(max(float(np.interp(math.log(FLICKER_FREQUENCY), np.log(f_noise), current_psd))
                           - level, 0.0) * FLICKER_FREQUENCY)
    return dict(carrier=carrier, gain=gain, current_ref=current_ref, phases=phases,
                sensitivity=sensitivity, noise_phases=noise_phases, white=white, flicker=flicker,
                settle=settle, settling=settling, bias_moved=bias_moved)


# vi is set through 10 MOhm, which would charge C1 over milliseconds, so the power-up
# sets it through 1 kOhm; the DC state is the same.
VISET_SWAP = [("rviset viset vi 10meg", "rviset viset vi 1k")]


def _transfer_callable(path):
    f_ac, value = read_complex_wrdata(path)

    def transfer(f):
        return (np.interp(np.log(f), np.log(f_ac), value.real)
                + 1j * np.interp(np.log(f), np.log(f_ac), value.imag))
    return transfer


def _control_part(decks, work, band, vi, vdd):
    """Control current noise by source, and the pumps' transfers to it."""
    folder = work / "control_powerup"
    state = fit.held_state(decks.control_noise(band, vi, "vi"), folder, fit.HOLDS, swaps=VISET_SWAP)
    transfers, control, bias_moved = {}, None, 0.0
    for inject in ("vi", "vp"):
        folder = work / f"control_{inject}"
        deck = decks.control_noise(band, vi, inject)
        log = _run(ngspice.nodeset_deck(deck, state), folder, "control", NOISE_GUARD_SECONDS)
        bias_moved = max(bias_moved, operating_point_bias(log, state))
        transfers[inject] = folder / "transfer.txt"
        if control is None:
            vectors = ngspice.read_raw(folder / "controlnoise.raw")
            f_control = np.real(vectors["frequency"])
            control = group_power(device_noise(vectors), CONTROL_GROUPS)
    return dict(frequency=f_control, psd=control, bias_moved=bias_moved,
                transfer_vi=_transfer_callable(transfers["vi"]),
                transfer_vp=_transfer_callable(transfers["vp"]))


def _pump_part(decks, work, band, vi, vdd):
    """Both pumps' output noise at lock and their currents."""
    pump_folder = work / "pump_noise"
    deck = decks.pump_noise(vi)
    state = fit.held_state(deck, pump_folder)
    pump_log = _run(ngspice.nodeset_deck(deck, state), pump_folder, "pump", NOISE_GUARD_SECONDS)
    bias_moved = operating_point_bias(pump_log, state)
    figures = ngspice.read_figures(pump_log.read_text())
    for name in ("up_i", "up_p", "dn_i", "dn_p"):
        if name not in figures:
            raise JitterError(f"pump run printed no {name}")
    pump_psd = {}
    for key, raw in (("pump_i", "pumpi.raw"), ("pump_p", "pumpp.raw")):
        vectors = ngspice.read_raw(pump_folder / raw)
        f_pump = np.real(vectors["frequency"])
        pump_psd[key] = vectors["onoise_spectrum"] ** 2
    return dict(frequency=f_pump, psd=pump_psd, bias_moved=bias_moved,
                current_i=(abs(figures["up_i"]) + abs(figures["dn_i"])) / 2,
                current_p=(abs(figures["up_p"]) + abs(figures["dn_p"])) / 2)


def _pfd_part(decks, work, band, vi, vdd):
    """PFD both-on time and the reference's slope at the PFD."""
    pfd_folder = work / "pfd"
    deck = decks.pfd_edges(vi)
    state = fit.held_state(deck, pfd_folder, swaps=VISET_SWAP)
    _run(ngspice.restart_deck(deck, state), pfd_folder, "pfd")
    pfd = ngspice.read_wrdata(pfd_folder / "pfd.txt")
    bias = {node: pfd[:, 5 + index] for index, node in enumerate(BIAS_NODES)}
    bias_moved = fit.check_bias(state, pfd[:, 0], bias, 0.0, pfd[-1, 0])
    # The first event after the restart is the PFD's warm-up from the held state (255.94 ps
    # against 253.52 and 253.52 ps at tt): it is printed and left out, and the rest must repeat.
    widths = both_on_widths(pfd[:, 0], pfd[:, 1], pfd[:, 2], vdd)
    settled = widths[1:]
    if settled.size < 2 or not np.ptp(settled) < PFD_REPEAT:
        raise JitterError(f"PFD both-on times {', '.join(f'{w * 1e12:.2f}' for w in widths)} ps "
                          f"after the restart: the ones after the first differ by "
                          f"{PFD_REPEAT * 1e12:g} ps or more, or fewer than two follow it")
    t_on, slope = both_on_time(pfd[:, 0], pfd[:, 1], pfd[:, 2], pfd[:, 3], vdd, skip=1)
    return dict(both_on=t_on, slope=slope, bias_moved=bias_moved)


def _refbuf_part(decks, work, band, vi, vdd):
    """Reference buffer noise (no ring, latch or bias block, so an operating point)."""
    refbuf_folder = work / "refbuf_noise"
    _run(decks.refbuf_noise(), refbuf_folder, "refbuf", NOISE_GUARD_SECONDS)
    vectors = ngspice.read_raw(refbuf_folder / "refbufnoise.raw")
    return dict(frequency=np.real(vectors["frequency"]), vectors=vectors,
                input_slope=0.8 * vdd / 100e-12)


def both_on_widths(t, up, dn, vdd):
    """Each time that UP and DN are both high, in order."""
    both = np.minimum(up, dn)
    rises = measure.crossings(t, both, vdd / 2, "rise")
    falls = measure.crossings(t, both, vdd / 2, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise JitterError("UP and DN were never on together")
    return np.array(widths)


def both_on_time(t, up, dn, ref, vdd, skip=0):
    """Mean time that UP and DN are both high in a cycle, after the first skip events, and
    the reference's rising slope."""
    half = vdd / 2
    widths = both_on_widths(t, up, dn, vdd)[skip:]
    if widths.size == 0:
        raise JitterError(f"UP and DN were on together no more than {skip} times")
    edges = measure.crossings(t, ref, half, "rise")
    if edges.size == 0:
        raise JitterError("no reference edge at the PFD")
    step = np.diff(t) > 0
    midpoints = (t[1:] + t[:-1])[step] / 2
    slopes = [np.interp(edge, midpoints, (np.diff(ref)[step] / np.diff(t)[step])) for edge in edges]
    return float(np.mean(widths)), float(np.mean(slopes))


def refbuf_phase_psd(f, f_noise, output_psd, input_psd, input_slope, output_slope, carrier):
    """Output phase PSD (rad^2/Hz, at carrier) of the reference buffer's edge timing.

    Below half the reference rate the input-referred noise moves the threshold crossing
    directly. Noise above it is sampled once a cycle at the output and folds down flat.
    That part is taken with the small-signal gain at the threshold, which exceeds the
    gain during a real edge, so it reads high.
    """
    nyquist = FREF / 2
    timing = np.exp(np.interp(np.log(f), np.log(f_noise), np.log(input_psd))) / input_slope ** 2
    above = f_noise >= nyquist
    folded = integrate_psd(f_noise[above], output_psd[above], f_noise[above][0], f_noise[-1])
    timing = timing + 2 * folded / output_slope ** 2 / FREF
    return (2 * math.pi * carrier) ** 2 * timing


# Plot

PLOT_STAMP = "Generated by python -m txclock.jitter from a model bench run; do not edit."
LABELS = {"ring": "ring devices", "vtoi": "V-to-I converter", "bias": "bias",
          "filter": "loop filter", "pump_i": "integral pump", "pump_p": "proportional pump",
          "refbuf": "reference buffer"}


def plot_phase_noise(record_path, png_path):
    """Phase noise by source at the ring output from a model bench run's jitter.json."""
    import json

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record_path = Path(record_path)
    if not record_path.is_file():
        raise FileNotFoundError(f"no jitter record {record_path} (run the model bench first)")
    record = json.loads(record_path.read_text())
    try:
        f = np.asarray(record["frequency_hz"])
        spectra = {source: np.asarray(record["phase_psd"][source]) for source in SOURCES}
        corner, total = record["corner"], record["rms_s"]
    except KeyError as missing:
        raise JitterError(f"{record_path} lacks {missing}") from None

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for source in SOURCES:
        axes.semilogx(f, 10 * np.log10(spectra[source] / 2), label=LABELS[source], linewidth=1)
    axes.semilogx(f, 10 * np.log10(sum(spectra.values()) / 2), color="k", linewidth=1.6,
                  label="sum")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise estimate by source, {corner}, schematic: "
                   f"{total * 1e12:.2f} ps rms", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3, which="both")
    figure.text(0.01, 0.005, PLOT_STAMP, fontsize=5, color="0.5")
    figure.tight_layout()
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path)
    plt.close(figure)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Phase noise plot from a model bench run")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--out", default="doc/img")
    arguments = parser.parse_args(argv)
    record = Path("build/jitter") / arguments.corner / "jitter.json"
    plot_phase_noise(record, Path(arguments.out) / f"phase_noise_{arguments.corner}.png")


if __name__ == "__main__":
    main()
