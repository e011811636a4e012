#!/usr/bin/env python3
"""Model bench: loop model fitted at the corner, then its figures for each N."""

import importlib.util
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txclock import fit, jitter, model, ngspice  # noqa: E402

CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / CORNER))

# Set to a path to keep a copy of the fitted parameters (make loop-parameters).
PARAMETERS_OUT = os.environ.get("TXCLOCK_PARAMETERS_OUT")

STEP_ERROR = 1e-9
STEP_CYCLES = 400
JITTER_DIVIDE = 31


def note(text):
    print(f"model {CORNER}: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def fitted_figures(parameters, report):
    p = parameters
    note(f"filter from the netlist at this corner: C1 {p.c1 * 1e12:.2f} pF, R {p.r / 1e3:.3f} kOhm, "
         f"C2 {p.c2 * 1e12:.3f} pF (with the pumps, vwin and converter attached)")
    figure("c1_pf", p.c1 * 1e12)
    figure("r_kohm", p.r / 1e3)
    figure("c2_pf", p.c2 * 1e12)

    for path in ("p", "i"):
        up, down = p.pump_current(f"charge_up_{path}"), p.pump_current(f"charge_dn_{path}")
        figure(f"pump_{path}_up_ua", up * 1e6)
        figure(f"pump_{path}_dn_ua", down * 1e6)
        figure(f"pump_{path}_mismatch_pct", (up - down) / (0.5 * (up + down)) * 100)
        offset = p.charge(f"charge_up_{path}", p.t_on) - p.charge(f"charge_dn_{path}", p.t_on)
        figure(f"pump_{path}_zero_charge_fc", offset * 1e15)
    figure("t_on_ns", p.t_on * 1e9)
    figure("divider_delay_ns", p.divider_delay * 1e9)
    note(f"divider counts between fb edges at the top band: {report['divider']['counts']} "
         f"(N = {fit.FIT_DIVIDE})")
    figure("divider_count_error", max(abs(count - fit.FIT_DIVIDE) for count in report["divider"]["counts"]))

    figure("vcm_v", p.vcm)
    figure("alpha_p_per_v", float(np.mean(p.alpha_p)))
    note(f"ring fit windows drift by at most {report['drift'] * 100:.3f}% between their halves")
    note(f"ring restarts: band 0 measured {report['ring_wait'] * 1e9:g} ns after release, "
         f"where the last two {fit.SETTLE_WINDOW * 1e9:g} ns windows differ by at most "
         f"{abs(report['settling_ppm']):.1f} ppm; the divider's fb delays repeat within "
         f"{report['divider']['spread'] * 1e12:.2f} ps; the pump's warm-up event repeats within "
         f"{report['pump']['repeat'] * 100:.3f}% of the largest charge")
    figure("fit_ring_settling_ppm", report["settling_ppm"])
    figure("fit_bias_moved_mv", report["bias_moved"] * 1e3)
    for band in range(model.BANDS):
        low = p.band_frequency_at(band, 0.35)
        high = p.band_frequency_at(band, 0.80)
        note(f"band {band}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz over vi 0.35 to 0.80 V, "
             f"{p.band_frequency_at(band, p.vcm) / 1e9:.4f} GHz at vcm, "
             f"Kvco {p.kvco(band, p.vcm) / 1e9:.3f} GHz/V, alpha_p {p.alpha_p[band]:.3f} per V")
        figure(f"kvco_band{band}_ghz_per_v", p.kvco(band, p.vcm) / 1e9)


def loop_figures(parameters):
    """Bandwidth and phase margin for each N in the band that the search keeps."""
    p = parameters
    for n in model.DIVIDE_RANGE:
        band = model.calibrated_band(p, n)
        figures = model.linear_figures(p, n, band)
        zero = model.zero_frequency(p, n, band)
        vi = p.lock_vi(n, band)
        note(f"N = {n}: band {band}, lock at vi {vi:.3f} V, crossover "
             f"{figures['crossover'] / 1e6:.3f} MHz, zero {zero / 1e6:.3f} MHz, "
             f"peaking {figures['peaking_db']:.2f} dB")
        figure("crossover_mhz", figures["crossover"] / 1e6)
        figure("zero_mhz", zero / 1e6)
        figure("bandwidth_mhz", figures["bandwidth"] / 1e6)
        figure("phase_margin_deg", figures["phase_margin"])


def step_response(parameters):
    n = 31
    band = model.calibrated_band(parameters, n)
    errors = model.phase_step_response(parameters, n, band, STEP_ERROR, STEP_CYCLES)
    settled = float(np.mean(errors[-10:]))
    note(f"model response to a {STEP_ERROR * 1e9:g} ns phase step at N = {n}, band {band}, ps: "
         + " ".join(f"{errors[k] * 1e12:.1f}" for k in (0, 5, 10, 20, 40, 80, 160, STEP_CYCLES - 1)))
    figure("step_undershoot_ps", (settled - float(np.min(errors))) * 1e12)
    figure("model_static_phase_ps", settled * 1e12)


def jitter_figures(parameters, header, netlist):
    """Random jitter estimate at one N, through the loop fitted here."""
    p = parameters
    n = JITTER_DIVIDE
    band = model.calibrated_band(p, n)
    vi = p.lock_vi(n, band)
    header_text = Path(header).read_text()
    vdd, vcc = fit.header_value(header_text, "vdd"), fit.header_value(header_text, "vcc")
    started = time.time()
    result = jitter.estimate(header, netlist, WORK / "jitter",
                             lambda f: model.open_loop_gain(p, n, band, f), n, band, vi, vdd, vcc)

    note(f"jitter at N = {n} alone (band {band}, vi {vi:.3f} V): an estimate from the ring's "
         "simulated impulse sensitivity and the blocks' .noise on the schematic, through the "
         "loop model fitted here")
    figure("jitter_rms_ps", result["rms_s"] * 1e12)
    for source, value in result["contributions_s"].items():
        figure(f"jitter_{source}_ps", value * 1e12)
    figure("ring_gain_ghz_per_ma", result["ring_gain_hz_per_a"] / 1e12)
    figure("jitter_ring_settling_ppm", result["ring_settling_ppm"])
    figure("jitter_bias_moved_mv", result["bias_moved_v"] * 1e3)
    figure("jitter_minutes", (time.time() - started) / 60)

    # signoff empties its run folder on the next run, so the phase-noise plot reads a copy
    record = {key: (value.tolist() if isinstance(value, np.ndarray) else value)
              for key, value in result.items() if key != "phase_psd"}
    record["phase_psd"] = {source: psd.tolist() for source, psd in result["phase_psd"].items()}
    record["corner"] = CORNER
    text = json.dumps(record, indent=1)
    (WORK / "jitter.json").write_text(text)
    keep = ROOT / "build" / "jitter" / CORNER
    keep.mkdir(parents=True, exist_ok=True)
    (keep / "jitter.json").write_text(text)


def lock_times(parameters_path):
    if importlib.util.find_spec("txclock.cosim") is None:
        note("lock_time_us not printed: the logic's co-simulation (txclock.cosim) is not in this tree")
        return
    from txclock import cosim
    for n in model.DIVIDE_RANGE:
        seconds = cosim.lock_time(parameters_path, n, WORK / "cosim" / f"n{n}")
        figure("lock_time_us", seconds * 1e6)


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("model bench: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set "
                         "(run it through signoff sim or signoff run)")
    WORK.mkdir(parents=True, exist_ok=True)
    # The fit and the jitter estimate run one after the other, so the model bench's runs take
    # shared run slots after the loop bench's and before the other benches'
    # (txclock.ngspice.run_slot).
    ngspice.SLOT_PRIORITY = 1

    started = time.time()
    report = {}
    parameters = fit.fit_corner(header, netlist, WORK / "fit", report)
    figure("fit_minutes", (time.time() - started) / 60)
    parameters_path = WORK / "loop_parameters.json"
    parameters.to_json(parameters_path, note=f"fitted by benches/model.py at corner {CORNER}")
    if PARAMETERS_OUT:
        parameters.to_json(PARAMETERS_OUT, note=f"generated by benches/model.py at corner {CORNER} "
                                                "(make loop-parameters), do not edit")
        note(f"parameters written to {PARAMETERS_OUT}")

    note("every figure below comes from the loop model, fitted to schematic simulations at this corner")
    fitted_figures(parameters, report)
    loop_figures(parameters)
    step_response(parameters)

    lock_times(parameters_path)
    jitter_figures(parameters, header, netlist)
    figure("bench_minutes", (time.time() - started) / 60)


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, model.ParameterError, ngspice.NgspiceError, FileNotFoundError,
            ValueError, RuntimeError, OSError) as error:
        print(f"model bench failed at {CORNER}: {error}", file=sys.stderr)
        sys.exit(1)
