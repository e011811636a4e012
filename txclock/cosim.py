"""The logic's RTL in Icarus under cocotb, closed around the loop model."""

import json
import math
import os
import random
import shutil
import subprocess
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

REFERENCE_PERIOD = 8e-9
PERIOD_PS = 8000
VI_LOW = 0.35
VI_HIGH = 0.80
LOCK_TIME_LIMIT = 20e-6

ROOT = Path(__file__).resolve().parents[1]
RTL = ["txclock_regs.sv", "txclock_sequencer.sv", "txclock_duty_trim.sv", "txclock_logic.sv"]
TOPLEVEL = "txclock_logic"


class CosimError(RuntimeError):
    pass


def divide_ratio(p, s):
    """N from the divider codes, N = 4 (p + 6) + s."""
    return 4 * (p + 6) + s


def divider_codes(n):
    if not 26 <= n <= 32:
        raise ValueError(f"N = {n} is outside 26 to 32")
    return n // 4 - 6, n % 4


class Corrector:
    """Duty corrector as the logic sees it: duty against code, an averager and a comparator.

    The duty of outp rises by one LSB a code step, code 32 adds no offset, and cmp
    is 1 while the averaged duty is above half.
    """

    def __init__(self, offset_pct, lsb_pct=0.19, tau=12e-9):
        self.offset_pct = offset_pct
        self.lsb_pct = lsb_pct
        self.decay = math.exp(-REFERENCE_PERIOD / tau)
        self.average = 50.0 + offset_pct

    def duty(self, code):
        return 50.0 + self.offset_pct + (code - 32) * self.lsb_pct

    def best_code(self):
        return min(range(64), key=lambda code: abs(self.duty(code) - 50.0))

    def step(self, code):
        self.average = self.duty(code) + (self.average - self.duty(code)) * self.decay
        return int(self.average > 50.0)


class ClosedLoop:
    """Drives the RTL's inputs from the loop model, one reference cycle at a time.

    The reference clock is a cocotb clock with rising edges at k times 8 ns. Each
    cycle starts 1 ps after its rising edge, when the RTL's outputs for that cycle
    have settled, and advances the model to the next rising edge with them. A case
    starts a fresh model on a rising edge, and the model's time runs from there.
    """

    def __init__(self, dut, parameters):
        self.dut = dut
        self.parameters = parameters
        self.cycle = 0
        self.fb4 = 0
        self.pending = []
        self.begin(parameters)

    def begin(self, parameters=None, corrector=None, jitter=0.0, seed=1, fb4_phase=0, fb4_delay=0.0):
        """Starts a case: a new model from rest at the current rising edge.

        fb4 toggles on the even fb edges of the case, or on the odd ones with
        fb4_phase = 1, and fb4_delay after them. The model gives an edge only once
        its cycle has begun, so jitter can move an edge ahead of a rising edge only
        when fb4_delay is about a reference period.
        """
        if parameters is not None:
            self.parameters = parameters
        self.loop = None
        self.origin = self.cycle
        self.corrector = corrector or Corrector(0.0)
        self.jitter = jitter
        self.random = random.Random(seed)
        self.fb_count = fb4_phase
        self.fb4_delay = fb4_delay
        self.pending = []
        self.forced_vi = None
        self.reset_release = None
        self.lock_rises = []
        self.lock_falls = []
        self.phase_at_lock = []
        self.last_lock = int(self.dut.lock.value) if self.cycle else 0

    # RTL outputs

    def outputs(self):
        dut = self.dut
        return {
            "p": int(dut.p.value),
            "s": int(dut.s.value),
            "band": int(dut.band.value),
            "pump_code": int(dut.pump_code.value),
            "duty_code": int(dut.duty_code.value),
            "hold": int(dut.hold.value),
            "pfd_hold": int(dut.pfd_hold.value),
            "enable": int(dut.enable.value),
            "lock": int(dut.lock.value),
            "cal_fail": int(dut.cal_fail.value),
        }

    @property
    def time(self):
        """Time of the current cycle's rising edge since the case began, in s."""
        return (self.cycle - self.origin) * REFERENCE_PERIOD

    def n(self):
        return divide_ratio(int(self.dut.p.value), int(self.dut.s.value))

    def state(self):
        return self.dut.sequencer.state.value.to_unsigned()

    # Start and cycle

    async def start(self):
        """Puts every input at rest and moves to 1 ps after the first rising edge."""
        from cocotb.clock import Clock

        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.fb4.value = 0
        dut.cmp.value = 0
        dut.vi_low.value = 0
        dut.vi_high.value = 0
        cocotb.start_soon(Clock(dut.clk_ref, PERIOD_PS, unit="ps").start(start_high=True))
        await Timer(1, unit="ps")
        self.cycle = 0

    async def step(self):
        from txclock.model import Loop

        dut = self.dut
        out = self.outputs()
        n = divide_ratio(out["p"], out["s"])
        if self.loop is None:
            self.loop = Loop(self.parameters, n, out["band"])

        # window comparators sample vi at the rising edge
        vi = self.loop.vi if self.forced_vi is None else self.forced_vi
        dut.vi_low.value = int(vi < VI_LOW)
        dut.vi_high.value = int(vi > VI_HIGH)
        dut.cmp.value = self.corrector.step(out["duty_code"])

        if out["lock"] and not self.last_lock:
            self.lock_rises.append(self.time)
            self.phase_at_lock.append(self.loop.phase_error)
        if self.last_lock and not out["lock"]:
            self.lock_falls.append(self.time)
        self.last_lock = out["lock"]

        # model to the next rising edge; fb4 toggles on every second fb edge
        edges = self.loop.advance(self.time + REFERENCE_PERIOD, bool(out["hold"]),
                                  bool(out["pfd_hold"]), n, out["band"], out["pump_code"])
        origin_ps = self.origin * PERIOD_PS
        for edge in edges:
            self.fb_count += 1
            if self.fb_count % 2 == 0:
                shift = 0.0
                if self.jitter:
                    shift = self.random.gauss(0.0, self.jitter)
                    shift = max(-3 * self.jitter, min(3 * self.jitter, shift))
                self.pending.append(origin_ps + math.ceil((edge + self.fb4_delay + shift) * 1e12 - 1e-6))
        self.pending.sort()

        # fb4 toggles up to the next rising edge, to the ps
        now = get_sim_time(unit="ps")
        end = (self.cycle + 1) * PERIOD_PS
        while self.pending and self.pending[0] <= end:
            toggle = self.pending.pop(0)
            if toggle > now:
                await Timer(toggle - now, unit="ps")
                now = toggle
            self.fb4 ^= 1
            dut.fb4.value = self.fb4
        await Timer(end + 1 - now, unit="ps")
        self.cycle += 1

    async def run(self, cycles, until=None):
        """Runs up to `cycles` reference cycles, or until `until(self)` holds; returns whether it did."""
        for _ in range(cycles):
            if until is not None and until(self):
                return True
            await self.step()
        return until is not None and until(self)

    async def reset(self, cycles=4):
        """Asserts rst_n for some cycles and runs until the synchronised release has passed."""
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1
        self.reset_release = self.time
        await self.run(3)

    # register port

    async def write(self, address, data):
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await self.step()
        dut.reg_we.value = 0

    async def read(self, address):
        """Combinational read, 1 ps after the address is set."""
        dut = self.dut
        dut.reg_addr.value = address
        await Timer(1, unit="ps")
        return int(dut.reg_rdata.value)


# Band frequencies from the model

def band_ratio(parameters, n, band):
    """A band's own frequency at vcm over N times the reference, as the search sees it."""
    return parameters.band_frequency_at(band, parameters.vcm) / (n * parameters.fref)


def nearest_bands(parameters, n):
    """Bands ordered from the nearest to the target, with their relative errors."""
    errors = {band: band_ratio(parameters, n, band) - 1.0 for band in range(8)}
    return sorted(errors.items(), key=lambda item: abs(item[1])), errors


# Lock time

def build(work):
    """Compiles the RTL for cocotb in `work` and returns the runner."""
    from cocotb_tools.runner import get_runner

    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not on PATH")
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / name for name in RTL],
        hdl_toplevel=TOPLEVEL,
        build_dir=Path(work) / "sim_build",
        timescale=("1ps", "1ps"),
        always=True,
        log_file=Path(work) / "build.log",
    )
    return runner


def run_cocotb(work, test_module, test_dir, extra_env, log_name):
    runner = build(work)
    log_file = Path(work) / log_name
    runner.test(
        test_module=test_module,
        hdl_toplevel=TOPLEVEL,
        build_dir=Path(work) / "sim_build",
        test_dir=test_dir,
        extra_env=extra_env,
        results_xml=str(Path(work) / "results.xml"),
        seed=1,
        log_file=log_file,
    )
    return log_file


def lock_time(parameters_path, n, work):
    """Time from reset to the rise of lock, in s, for the RTL closed around the model."""
    parameters_path = Path(parameters_path).resolve()
    if not parameters_path.is_file():
        raise CosimError(f"no parameter file {parameters_path}")
    divider_codes(n)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    result = work / "lock_time.json"
    result.unlink(missing_ok=True)
    run_cocotb(work, "txclock.cosim", work, {
        "TXCLOCK_PARAMETERS": str(parameters_path),
        "TXCLOCK_N": str(n),
        "TXCLOCK_RESULT": str(result),
    }, f"lock_time_n{n}.log")
    if not result.is_file():
        raise CosimError(f"the lock-time run at N = {n} wrote no result; see {work}")
    record = json.loads(result.read_text())
    if record.get("lock_time") is None:
        raise CosimError(f"lock did not rise within {LOCK_TIME_LIMIT * 1e6:g} us at N = {n}")
    return float(record["lock_time"])


@cocotb.test()
async def lock_time_run(dut):
    from txclock.model import LoopParameters

    parameters = LoopParameters.from_json(os.environ["TXCLOCK_PARAMETERS"])
    n = int(os.environ["TXCLOCK_N"])
    result = Path(os.environ["TXCLOCK_RESULT"])

    bench = ClosedLoop(dut, parameters)
    await bench.start()
    await bench.reset()
    if n != 32:
        await bench.write(0, n)
    cycles = round(LOCK_TIME_LIMIT / REFERENCE_PERIOD)
    locked = await bench.run(cycles, until=lambda b: b.lock_rises)
    record = {
        "n": n,
        "lock_time": bench.lock_rises[0] - bench.reset_release if locked else None,
        "band": int(dut.band.value),
        "cal_fail": int(dut.cal_fail.value),
        "phase_error": bench.phase_at_lock[0] if locked else None,
    }
    result.write_text(json.dumps(record))
