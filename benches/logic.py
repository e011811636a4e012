#!/usr/bin/env python3
"""Logic bench: the Icarus reset test and the cocotb bench around the loop model."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txclock import cosim  # noqa: E402

BENCH_DIR = ROOT / "benches" / "logic"
PARAMETERS = ROOT / "tests" / "cases" / "loop_tt.json"
GROUPS = 2
GUARD_SECONDS = 900


class BenchError(RuntimeError):
    pass


def iverilog_version():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog and vvp must be on PATH")
    text = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    match = re.match(r"Icarus Verilog version (\d+)\.", text)
    if not match or int(match.group(1)) < 12:
        raise BenchError(f"Icarus Verilog 12 or later is needed, found: {text.splitlines()[:1]}")
    return text.splitlines()[0]


def reset_test(work):
    """Runs reset_tb and returns its count of unknown outputs."""
    image = work / "reset_tb.vvp"
    sources = [BENCH_DIR / "reset_tb.sv"] + [ROOT / "rtl" / name for name in cosim.RTL]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"reset test does not compile:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=GUARD_SECONDS)
    (work / "reset_tb.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(found) != 1:
        raise BenchError(f"reset test gave no result (exit {run.returncode}); see {work / 'reset_tb.log'}")
    return int(found[0])


def run_group(parameters, cases, work):
    """One Icarus run of the cocotb bench over some cases; writes work/cases.json."""
    work.mkdir(parents=True, exist_ok=True)
    result = work / "cases.json"
    result.unlink(missing_ok=True)
    cosim.run_cocotb(work, "test_logic", BENCH_DIR, {
        "TXCLOCK_PARAMETERS": str(parameters),
        "TXCLOCK_CASES": " ".join(cases),
        "TXCLOCK_RESULT": str(result),
    }, "bench.log")


def cocotb_bench(parameters, work):
    """Runs every case, split over a few simulator processes, and returns their records."""
    sys.path.insert(0, str(BENCH_DIR))
    from test_logic import CASES

    names = list(CASES)
    groups = [names[index::GROUPS] for index in range(GROUPS)]
    processes = []
    for index, group in enumerate(groups):
        group_work = work / f"group{index}"
        command = [sys.executable, __file__, "--group", *group, "--parameters", str(parameters),
                   "--work", str(group_work)]
        log = open(work / f"group{index}.log", "w")
        processes.append((group, group_work, subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT), log))

    records = []
    for group, group_work, process, log in processes:
        try:
            process.wait(timeout=GUARD_SECONDS)
        except subprocess.TimeoutExpired:
            process.kill()
            raise BenchError(f"cocotb group {group_work.name} ran over {GUARD_SECONDS} s")
        finally:
            log.close()
        result = group_work / "cases.json"
        if not result.is_file():
            raise BenchError(f"cocotb group {group_work.name} wrote no results; see {group_work}")
        records += group_records(group, result.read_text(), group_work)
    return records


def group_records(group, text, where):
    """The case records of one group, which must hold exactly its cases in order."""
    try:
        records = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"case records in {where} do not parse: {error}") from None
    done = [record.get("case") for record in records] if isinstance(records, list) else None
    if done != group or any(not isinstance(record.get("passed"), bool) for record in records):
        raise BenchError(f"cocotb group in {where} ran {done}, expected {group}")
    return records


def summary(records):
    """Failed and run cases; a bench that ran no case has failed."""
    if not records:
        raise BenchError("the cocotb bench ran no case")
    return sum(not record["passed"] for record in records), len(records)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", type=Path, default=PARAMETERS,
                        help="fitted loop parameters (default: the fitted tt set)")
    parser.add_argument("--work", type=Path, default=None)
    parser.add_argument("--group", nargs="+", default=None, help=argparse.SUPPRESS)
    args = parser.parse_args()

    work = args.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    parameters = args.parameters.resolve()
    if not parameters.is_file():
        raise BenchError(f"no loop parameter file {parameters}")

    if args.group:
        run_group(parameters, args.group, work)
        return 0

    started = time.time()
    print(f"# {iverilog_version()}, parameters {parameters.relative_to(ROOT) if parameters.is_relative_to(ROOT) else parameters}")
    unknown = reset_test(work)
    records = cocotb_bench(parameters, work)
    for record in records:
        state = "pass" if record["passed"] else "FAIL"
        detail = record["detail"].strip().splitlines()[-1].replace("=", ":")
        print(f"# {record['case']}: {state}: {detail}")
    print(f"# wall time {time.time() - started:.0f} s")
    failures, cases = summary(records)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, cosim.CosimError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
