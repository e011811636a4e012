#!/usr/bin/env python3
"""Noise bench: random jitter estimate at one corner, with the standard loop of this run."""

import json
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from txclock import jitter  # noqa: E402

DIVIDE = 31
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "noise" / CORNER))


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("noise bench: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set "
                         "(run it through signoff sim)")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vcc = float(os.environ.get("SIGNOFF_VCC", "2.5"))

    start = time.time()
    band, vi = jitter.lock_point(header, netlist, WORK / "search", DIVIDE, vdd, vcc)
    searched = time.time()
    print(f"noise {CORNER}: band {band}, vi {vi:.4f} V for N = {DIVIDE}", flush=True)

    result = jitter.estimate(header, netlist, WORK / "estimate", None, DIVIDE, band, vi, vdd, vcc)
    done = time.time()

    # Every figure here is an estimate from kicks and .noise on the schematic
    figure("jitter_estimate_ps", result["rms_s"] * 1e12)
    for source, value in result["contributions_s"].items():
        figure(f"jitter_{source}_ps", value * 1e12)
    figure("ring_frequency_ghz", result["carrier_hz"] / 1e9)
    figure("ring_gain_ghz_per_ma", result["ring_gain_hz_per_a"] / 1e12)
    figure("isf_rms_ps_per_fc", float(np.sqrt(np.mean(result["isf_s_per_c"] ** 2))) * 1e-3)
    figure("both_on_ps", result["both_on_s"] * 1e12)
    figure("pump_i_ua", result["pump_current_a"]["pump_i"] * 1e6)
    figure("pump_p_ua", result["pump_current_a"]["pump_p"] * 1e6)
    figure("crossover_mhz", result["crossover_hz"] / 1e6)
    figure("search_minutes", (searched - start) / 60)
    figure("estimate_minutes", (done - searched) / 60)
    figure("estimate_cpu_minutes", result["cpu_s"] / 60)

    record = {key: (value.tolist() if isinstance(value, np.ndarray) else value)
              for key, value in result.items() if key != "phase_psd"}
    record["phase_psd"] = {source: psd.tolist() for source, psd in result["phase_psd"].items()}
    record["corner"] = CORNER
    text = json.dumps(record, indent=1)
    (WORK / "jitter.json").write_text(text)

    # signoff sim empties its run folder on the next run, so the plot reads this copy
    keep = ROOT / "build" / "noise" / CORNER
    keep.mkdir(parents=True, exist_ok=True)
    (keep / "jitter.json").write_text(text)


if __name__ == "__main__":
    main()
