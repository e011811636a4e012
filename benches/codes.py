#!/usr/bin/env python3
"""Divider on transistors driven with the p and s codes that the RTL puts out for every N."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txclock import ngspice  # noqa: E402
from txclock.cosim import RTL  # noqa: E402

WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "codes"))
FREF = 125e6
GUARD_SECONDS = 3000
TOGGLE_AFTER_RAMP = 0.5e-9


class BenchError(RuntimeError):
    pass


def rtl_codes(work):
    """Runs codes_tb in Icarus and returns {N: (p, s)} as the register block drives them."""
    image = work / "codes_tb.vvp"
    sources = [ROOT / "benches" / "logic" / "codes_tb.sv"] + [ROOT / "rtl" / name for name in RTL]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"codes_tb does not compile:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (work / "codes_tb.log").write_text(run.stdout + run.stderr)
    codes = {}
    for match in re.finditer(r"^codes n=(\d+) readback=(\d+) p=(\d+) s=(\d+)$", run.stdout, re.MULTILINE):
        n, readback, p, s = map(int, match.groups())
        if readback != n:
            raise BenchError(f"N = {n} reads back as {readback}")
        codes[n] = (p, s)
    if run.returncode != 0 or sorted(codes) != list(range(26, 33)):
        raise BenchError(f"codes_tb gave codes for N = {sorted(codes)}; see {work / 'codes_tb.log'}")
    return codes


def deck(codes):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header is None or netlist is None:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run it through signoff sim)")
    ns = sorted(codes)

    ramped = ngspice.ramped
    ramp_ns = ngspice.SUPPLY_RAMP*1e9
    toggle = ngspice.SUPPLY_RAMP + TOGGLE_AFTER_RAMP

    def vector(values):
        return " ".join(f"{value:g}" for value in values)

    return f"""* divider chain on transistors with the RTL's p and s codes
{Path(header).read_text()}
.include {netlist}
.param per=300p bp0=0 bp1=0 bs0=0 bs1=0

* supplies, every source ramped from zero over {ramp_ns:g} ns
vcc_psc vcc_psc 0 {ramped("{vcc}")}
vcc_c2c vcc_c2c 0 {ramped("{vcc}")}
vdd_psc vdd_psc 0 {ramped("{vdd}")}
vdd_c2c vdd_c2c 0 {ramped("{vdd}")}
vdd_cnt vdd_cnt 0 {ramped("{vdd}")}
vdd_div vdd_div 0 {ramped("{vdd}")}
vdd_drv vdd_drv 0 {ramped("{vdd}")}
vhalf half 0 {ramped("{vdd/2}")}

* bias references
ipsc vcc_psc ibias_psc {ramped("100u")}
ic2c vcc_c2c ibias_c2c {ramped("100u")}

* ring stand-in at N times the reference: o2 levels, 30 ps edges, 50 ohm a side
* Both sides rise with the supplies and toggle once the ramp is over.
vbp srcp_base 0 {ramped("{vcc-1.1}")}
vsp srcp srcp_base pulse(0 0.3 {toggle:g} 30p 30p {{per/2-30p}} {{per}})
vbn srcn_base 0 {ramped("{vcc-0.8}")}
vsn srcn srcn_base pulse(0 -0.3 {toggle:g} 30p 30p {{per/2-30p}} {{per}})
rsp srcp inp 50
rsn srcn inn 50

* codes through kit inverters
vp0 p0_b 0 {ramped("{vdd*(1-bp0)}")}
vp1 p1_b 0 {ramped("{vdd*(1-bp1)}")}
vs0 s0_b 0 {ramped("{vdd*(1-bs0)}")}
vs1 s1_b 0 {ramped("{vdd*(1-bs1)}")}
xip0 p0 p0_b vdd_drv 0 sg13g2_inv_1
xip1 p1 p1_b vdd_drv 0 sg13g2_inv_1
xis0 s0 s0_b vdd_drv 0 sg13g2_inv_1
xis1 s1 s1_b vdd_drv 0 sg13g2_inv_1

* divider, loaded by the PFD's fb input and the logic's fb4 flop with their routes
xpsc inp inn mc ibias_psc outp outn vdd_psc vcc_psc 0 prescaler
xc2c outp outn ibias_c2c clk vdd_c2c vcc_c2c 0 cml2cmos
xcnt clk p0 p1 s0 s1 fb mc vdd_cnt 0 counters
xdiv fb fb4 vdd_div 0 fbdiv4
cpfd fb 0 10f
csync fb4 0 20f

.option method=trap
.save v(fb) v(half) v(inp) v(inn)

.control
set num_threads=1

* codes from the RTL run
compose ncase values {vector(ns)}
compose p0case values {vector(codes[n][0] & 1 for n in ns)}
compose p1case values {vector(codes[n][0] >> 1 for n in ns)}
compose s0case values {vector(codes[n][1] & 1 for n in ns)}
compose s1case values {vector(codes[n][1] >> 1 for n in ns)}
let k = 0
while k < length(ncase)
  let nk = ncase[k]
  let perk = 1/(nk*{FREF:g})
  let b = p0case[k]
  alterparam bp0 = $&b
  let b = p1case[k]
  alterparam bp1 = $&b
  let b = s0case[k]
  alterparam bs0 = $&b
  let b = s1case[k]
  alterparam bs1 = $&b
  alterparam per = $&perk
  reset
  let tstep = perk/25
  let tstop = (5*nk + 8)*perk + {toggle + 0.5e-9:g}
  tran $&tstep $&tstop uic

  * fb periods 3 and 4 in input cycles
  * Power-up can leave a spurious first edge and a stale swallow count, which made
  * the second period read 29 at N = 28 at ff, so the first two edges are skipped.
  let tfb3 = -1
  let tfb4 = -1
  let tfb5 = -1
  meas tran tfb3 when v(fb)=v(half) rise=3
  meas tran tfb4 when v(fb)=v(half) rise=4
  meas tran tfb5 when v(fb)=v(half) rise=5
  let count = (tfb4 - tfb3)/perk
  if abs((tfb5 - tfb4)/perk - nk) > abs(count - nk)
    let count = (tfb5 - tfb4)/perk
  end
  if tfb3 < 0 or tfb4 < 0 or tfb5 < 0
    let count = 0
  end
  let nint = floor(nk + 0.5)
  echo "count_n$&nint = $&count"
  let k = k + 1
end
.endc
.end
"""


def count_error(counts):
    """Largest deviation of the input periods per fb period from N, and the wrong count it means.

    A wrong count is a whole input period, so any deviation over a quarter period
    counts as at least one.
    """
    missing = [n for n in range(26, 33) if counts.get(n) is None or not math.isfinite(counts[n])]
    if missing:
        raise BenchError(f"no count for N = {missing}")
    worst = max(abs(counts[n] - n) for n in range(26, 33))
    return worst, (max(1, round(worst)) if worst > 0.25 else 0)


def main():
    work = WORK.resolve()
    work.mkdir(parents=True, exist_ok=True)
    codes = rtl_codes(work)
    for n, (p, s) in sorted(codes.items()):
        print(f"# RTL codes for N {n}: p {p}, s {s}")
    log = ngspice.run(deck(codes), work, "codes", guard_seconds=GUARD_SECONDS)
    figures = ngspice.read_figures(log.read_text())
    counts = {n: figures.get(f"count_n{n}") for n in codes}
    for n, count in sorted(counts.items()):
        if count is not None:
            print(f"count_n{n} = {count:.4f}")
    worst, error = count_error(counts)
    print(f"count_deviation = {worst:.4f}")
    print(f"count_error = {error}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ngspice.NgspiceError, subprocess.TimeoutExpired) as error:
        print(f"codes bench failed: {error}", file=sys.stderr)
        sys.exit(1)
