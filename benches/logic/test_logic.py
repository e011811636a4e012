"""Self-checking bench of the logic, closed around the loop model in Icarus."""

import dataclasses
import json
import os
import traceback
from pathlib import Path

import cocotb

from txclock.cosim import (REFERENCE_PERIOD, VI_HIGH, VI_LOW, ClosedLoop, Corrector, divider_codes,
                           nearest_bands)
from txclock.model import LoopParameters

US = round(1e-6 / REFERENCE_PERIOD)
LOCK_LIMIT = 10e-6
PHASE_LIMIT = 50e-12
COUNT_STEP = 1 / 64

BIAS, SETTLE, COUNT, ACQUIRE, DETECT, LOCKED = range(6)
STATE_NAMES = ["BIAS", "SETTLE", "COUNT", "ACQUIRE", "DETECT", "LOCKED"]

ADDR_N, ADDR_BAND, ADDR_PUMP, ADDR_DUTY, ADDR_CONTROL, ADDR_STATUS = range(6)
STATUS_LOCK, STATUS_CAL_FAIL, STATUS_ERROR, STATUS_BUSY = 1, 2, 4, 8
BIAS_CYCLES = 128
SETTLE_CYCLES = 8


class CaseFailure(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


def scaled(parameters, factor):
    """Every band's frequency times factor.

    The model's reference is fixed at 125 MHz, so a reference that moves by a
    factor k is modelled as every band moving by 1/k.
    """
    bands = [[frequency * factor for frequency in row] for row in parameters.band_frequency]
    return dataclasses.replace(parameters, band_frequency=bands)


# Shared steps

async def start_case(bench, parameters, n=32, corrector=None, fb4_phase=0, fb4_delay=0.0):
    """Fresh model, reset, and N written when it differs from the reset value."""
    bench.begin(parameters, corrector=corrector, fb4_phase=fb4_phase, fb4_delay=fb4_delay)
    await bench.reset()
    if n != 32:
        await bench.write(ADDR_N, n)


async def wait_lock(bench, start, limit=LOCK_LIMIT):
    """Runs until lock rises and returns its time after `start`."""
    count = len(bench.lock_rises)
    cycles = round((start + limit - bench.time) / REFERENCE_PERIOD) + 2
    await bench.run(max(cycles, 0), until=lambda b: len(b.lock_rises) > count)
    check(len(bench.lock_rises) > count, f"lock did not rise within {limit * 1e6:g} us")
    return bench.lock_rises[-1] - start


def check_band(bench, parameters, n):
    order, errors = nearest_bands(parameters, n)
    kept = int(bench.dut.band.value)
    best_band, best_error = order[0]
    check(abs(errors[kept]) <= abs(best_error) + 2 * COUNT_STEP,
          f"kept band {kept} ({errors[kept]:+.2%}) but band {best_band} is nearest ({best_error:+.2%})")
    return kept


def check_lock(bench, parameters, n, start):
    """Lock in time, nearest band, small phase error, right divider codes, no cal_fail."""
    lock_time = bench.lock_rises[-1] - start
    check(lock_time < LOCK_LIMIT, f"lock after {lock_time * 1e6:.2f} us")
    kept = check_band(bench, parameters, n)
    phase = bench.phase_at_lock[-1]
    check(abs(phase) < PHASE_LIMIT, f"phase error {phase * 1e12:.1f} ps when lock rose")
    check((int(bench.dut.p.value), int(bench.dut.s.value)) == divider_codes(n),
          f"p, s = {int(bench.dut.p.value)}, {int(bench.dut.s.value)} for N = {n}")
    check(int(bench.dut.cal_fail.value) == 0, "cal_fail is high in lock")
    return f"lock {lock_time * 1e6:.2f} us, band {kept}, phase {phase * 1e12:+.1f} ps"


async def stays_locked(bench, cycles):
    falls = len(bench.lock_falls)
    await bench.run(cycles)
    check(len(bench.lock_falls) == falls and int(bench.dut.lock.value) == 1,
          f"lock dropped within {cycles} cycles")


async def registers(bench):
    return [await bench.read(address) for address in range(8)]


# Cases

async def case_lock(bench, parameters, n):
    await start_case(bench, parameters, n)
    start = bench.reset_release
    await wait_lock(bench, start)
    detail = check_lock(bench, parameters, n, start)
    await stays_locked(bench, 4 * 32)
    status = await bench.read(ADDR_STATUS)
    check(status & STATUS_LOCK and not status & STATUS_BUSY and (status >> 4) & 7 == int(bench.dut.band.value),
          f"status reads {status:#04x} in lock")
    return detail


async def case_unreachable(bench, parameters, end):
    """A reference 10% beyond the reach of an end band over the control window."""
    if end == "high":
        n = 32
        factor = n * parameters.fref / (1.10 * parameters.band_frequency_at(7, VI_HIGH))
        expected = 7
    else:
        n = 26
        factor = n * parameters.fref / (0.90 * parameters.band_frequency_at(0, VI_LOW))
        expected = 0
    beyond = scaled(parameters, factor)
    await start_case(bench, beyond, n)

    await bench.run(8 * US, until=lambda b: int(b.dut.cal_fail.value))
    check(int(bench.dut.cal_fail.value) == 1, "cal_fail did not rise within 8 us")
    check(int(bench.dut.band.value) == expected, f"kept band {int(bench.dut.band.value)}, not the end band")

    # The sequencer must go on trying: a second search starts and lock never rises.
    searches = 0
    previous = int(bench.dut.hold.value)
    for _ in range(8 * US):
        await bench.step()
        hold = int(bench.dut.hold.value)
        searches += hold and not previous
        previous = hold
        if searches:
            break
    check(searches >= 1, "no new search within 8 us of release")
    check(not bench.lock_rises, "lock rose on an unreachable reference")
    return f"cal_fail with band {expected}, search restarted"


async def case_jitter(bench, parameters, fb4_phase):
    """Both phases of fb4 against the windows, so that an edge straddles a window boundary in one."""
    n = 30
    await start_case(bench, parameters, n, fb4_phase=fb4_phase, fb4_delay=REFERENCE_PERIOD)
    start = bench.reset_release
    await wait_lock(bench, start)
    check_lock(bench, parameters, n, start)

    # 0.5 ns rms, clipped at 1.5 ns, on either side of the reference's rising edge
    bench.jitter = 0.5e-9
    await stays_locked(bench, 25 * 32)
    return "no loss of lock over 25 windows with 0.5 ns rms on fb4"


async def case_write_n(bench, parameters, state):
    old, new = 28, 31
    await start_case(bench, parameters, old)
    reached = await bench.run(12 * US, until=lambda b: b.state() == state)
    check(reached, f"state {STATE_NAMES[state]} not reached")
    if state == COUNT:
        await bench.run(64)
        check(bench.state() == COUNT, "left the count early")

    start = bench.time
    await bench.write(ADDR_N, new)
    check((int(bench.dut.p.value), int(bench.dut.s.value)) == divider_codes(new), "p and s did not follow")
    check(await bench.read(ADDR_N) == new, "N does not read back")
    if state != BIAS:
        await bench.step()
        check(bench.state() == SETTLE and int(bench.dut.hold.value) == 1 and int(bench.dut.lock.value) == 0,
              f"search did not restart, state {STATE_NAMES[bench.state()]}")

    await wait_lock(bench, start)
    return check_lock(bench, parameters, new, start)


async def case_refused_writes(bench, parameters):
    n = 30
    await start_case(bench, parameters, n)
    start = bench.reset_release
    await wait_lock(bench, start)
    check_lock(bench, parameters, n, start)

    before = await registers(bench)
    outputs = bench.outputs()
    del outputs["duty_code"]
    refused = [(ADDR_N, 25), (ADDR_N, 33), (6, 0x1b), (7, 0x00), (ADDR_STATUS, 0x00),
               (ADDR_BAND, 0x1b), (ADDR_PUMP, 0x0c), (ADDR_DUTY, 0x80), (ADDR_CONTROL, 0x02)]
    for address, data in refused:
        await bench.write(address, data)
        after = await registers(bench)
        check(after[ADDR_STATUS] & STATUS_ERROR, f"no error bit after writing {data:#04x} to {address}")
        changed = [index for index in range(8) if index != ADDR_STATUS and after[index] != before[index]]
        check(not changed, f"registers {changed} changed after writing {data:#04x} to {address}")
        now = bench.outputs()
        del now["duty_code"]
        check(now == outputs, f"outputs changed after writing {data:#04x} to {address}")

    await bench.write(ADDR_PUMP, before[ADDR_PUMP])
    status = await bench.read(ADDR_STATUS)
    check(not status & STATUS_ERROR, "an accepted write left the error bit set")
    await stays_locked(bench, 64)
    return f"{len(refused)} writes refused, lock kept"


async def case_reset_in_search(bench, parameters):
    await start_case(bench, parameters, 27)
    reached = await bench.run(6 * US, until=lambda b: b.state() == COUNT and b.dut.sequencer.step.value.to_unsigned() == 1)
    check(reached, "second count not reached")
    await bench.run(50)

    bench.dut.rst_n.value = 0
    await bench.step()
    out = bench.outputs()
    check(out["hold"] == 1 and out["enable"] == 0 and out["lock"] == 0 and out["cal_fail"] == 0,
          f"outputs in reset: {out}")
    await bench.run(3)
    bench.dut.rst_n.value = 1
    start = bench.time
    await bench.run(3)
    check(bench.state() == BIAS, "no bias wait after the second reset")
    check(await bench.read(ADDR_N) == 32, "N did not return to its reset value")

    await wait_lock(bench, start)
    return check_lock(bench, parameters, 32, start)


async def case_reference_step(bench, parameters):
    n = 29
    await start_case(bench, parameters, n)
    start = bench.reset_release
    await wait_lock(bench, start)
    check_lock(bench, parameters, n, start)
    await bench.run(64)

    # The step goes past the kept band's reach, so lock must drop. A smaller step
    # can be tracked without a slip.
    stepped = scaled(parameters, 1 / 1.12)
    bench.parameters = stepped
    bench.loop.parameters = stepped
    start = bench.time
    await bench.run(2 * US, until=lambda b: b.lock_falls)
    check(bench.lock_falls, "lock did not drop after a 12% reference step")
    await wait_lock(bench, start)
    return check_lock(bench, stepped, n, start)


async def case_vi_rail(bench, parameters, rail):
    n = 30
    await start_case(bench, parameters, n)
    bench.forced_vi = 1.2 if rail == "high" else 0.0
    searches = 0
    previous = 1
    for _ in range(16 * US):
        await bench.step()
        hold = int(bench.dut.hold.value)
        searches += hold and not previous
        previous = hold
    check(not bench.lock_rises, f"lock rose with vi at the {rail} rail")
    check(searches >= 1, f"no new search in 16 us with vi at the {rail} rail")
    return f"no lock, {searches} new searches in 16 us"


async def case_duty_trim(bench, parameters, offset_pct):
    corrector = Corrector(offset_pct)
    n = 32
    await start_case(bench, parameters, n, corrector=corrector)
    start = bench.reset_release
    await wait_lock(bench, start)
    check_lock(bench, parameters, n, start)

    # six steps of the approximation, then some tracking
    await bench.run(6 * 16 + 8 * 16)
    best = corrector.best_code()
    codes = []
    for _ in range(8):
        await bench.run(16)
        codes.append(int(bench.dut.duty_code.value))
    check(all(abs(code - best) <= 1 for code in codes),
          f"duty codes {codes}, best {best} for an offset of {offset_pct:+.2f}%")
    return f"codes {min(codes)} to {max(codes)}, best {best}"


async def case_reset_values(bench, parameters):
    bench.begin(parameters)
    bench.dut.rst_n.value = 0
    await bench.step()
    values = await registers(bench)
    bench.dut.rst_n.value = 1
    await bench.run(3)
    expected = [32, 0x00, 4, 0x20, 0x00, None, 0, 0]
    wrong = [(address, value) for address, (value, want) in enumerate(zip(values, expected))
             if want is not None and value != want]
    check(not wrong, f"reset values wrong at {wrong}")
    check(values[ADDR_STATUS] & 0x07 == 0, f"status {values[ADDR_STATUS]:#04x} in reset")
    out = bench.outputs()
    check((out["p"], out["s"], out["pump_code"], out["duty_code"]) == (2, 0, 4, 32), f"outputs {out}")
    return "registers and outputs at their reset values"


async def case_band_override(bench, parameters):
    n = 29
    await start_case(bench, parameters, n)
    order, _ = nearest_bands(parameters, n)
    band = order[0][0]
    start = bench.reset_release
    await bench.write(ADDR_BAND, 0x08 | band)
    check(bench.state() == BIAS, "bias wait already over")

    # no count may run
    counted = False
    for _ in range(BIAS_CYCLES + SETTLE_CYCLES + 4):
        await bench.step()
        counted = counted or bench.state() == COUNT
    check(not counted, "a band search ran with the band forced")
    check(int(bench.dut.band.value) == band, "forced band not driven")
    check(int(bench.dut.hold.value) == 0, "hold still high with the band forced")
    await wait_lock(bench, start)
    return check_lock(bench, parameters, n, start)


async def case_freeze(bench, parameters):
    n = 30
    await start_case(bench, parameters, n)
    start = bench.reset_release
    await wait_lock(bench, start)
    check_lock(bench, parameters, n, start)

    await bench.write(ADDR_CONTROL, 0x01)
    out = bench.outputs()
    check(out["pfd_hold"] == 1 and out["hold"] == 0, f"freeze gave hold {out['hold']}, pfd_hold {out['pfd_hold']}")
    vi = bench.loop.vi
    await bench.run(64)
    check(abs(bench.loop.vi - vi) < 1e-3, f"vi moved by {bench.loop.vi - vi:+.4f} V while frozen")
    await bench.write(ADDR_CONTROL, 0x00)
    check(int(bench.dut.pfd_hold.value) == 0, "pfd_hold still high after the freeze")
    await stays_locked(bench, 64)
    return "PFD held with vi kept, lock kept"


CASES = {}
for n in range(26, 33):
    CASES[f"lock_n{n}"] = lambda b, p, n=n: case_lock(b, p, n)
CASES["unreachable_high"] = lambda b, p: case_unreachable(b, p, "high")
CASES["unreachable_low"] = lambda b, p: case_unreachable(b, p, "low")
CASES["fb4_jitter_even"] = lambda b, p: case_jitter(b, p, 0)
CASES["fb4_jitter_odd"] = lambda b, p: case_jitter(b, p, 1)
for state in range(6):
    CASES[f"write_n_in_{STATE_NAMES[state].lower()}"] = lambda b, p, state=state: case_write_n(b, p, state)
CASES["refused_writes"] = case_refused_writes
CASES["reset_in_search"] = case_reset_in_search
CASES["reference_step"] = case_reference_step
CASES["vi_rail_high"] = lambda b, p: case_vi_rail(b, p, "high")
CASES["vi_rail_low"] = lambda b, p: case_vi_rail(b, p, "low")
CASES["duty_trim_positive"] = lambda b, p: case_duty_trim(b, p, +2.35)
CASES["duty_trim_negative"] = lambda b, p: case_duty_trim(b, p, -3.10)
CASES["reset_values"] = case_reset_values
CASES["band_override"] = case_band_override
CASES["freeze"] = case_freeze


@cocotb.test()
async def logic_bench(dut):
    parameters = LoopParameters.from_json(os.environ["TXCLOCK_PARAMETERS"])
    names = os.environ.get("TXCLOCK_CASES", "").split() or list(CASES)
    unknown = [name for name in names if name not in CASES]
    if unknown:
        raise ValueError(f"unknown cases {unknown}")
    result = Path(os.environ["TXCLOCK_RESULT"])

    bench = ClosedLoop(dut, parameters)
    await bench.start()
    records = []
    for name in names:
        try:
            detail = await CASES[name](bench, parameters)
            passed = True
        except CaseFailure as error:
            detail, passed = str(error), False
        except Exception:
            detail, passed = traceback.format_exc(limit=3), False
        bench.forced_vi = None
        bench.jitter = 0.0
        records.append({"case": name, "passed": passed, "detail": detail})
        dut._log.info(f"{name}: {'pass' if passed else 'FAIL'}: {detail}")
        result.write_text(json.dumps(records, indent=1) + "\n")

    failures = sum(not record["passed"] for record in records)
    print(f"failures = {failures}")
    print(f"cases = {len(records)}")
    assert failures == 0, f"{failures} of {len(records)} cases failed"
