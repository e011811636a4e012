import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic")
codes = load("codes")


# logic bench records

def records(*passed):
    return [{"case": f"case{index}", "passed": value, "detail": ""} for index, value in enumerate(passed)]


def test_summary_counts_failures():
    assert logic.summary(records(True, True, True)) == (0, 3)
    assert logic.summary(records(True, False, True)) == (1, 3)
    assert logic.summary(records(False, False)) == (2, 2)


def test_summary_of_no_case_fails():
    with pytest.raises(logic.BenchError):
        logic.summary([])


def test_group_records_in_order():
    text = json.dumps(records(True, False))
    assert [record["case"] for record in logic.group_records(["case0", "case1"], text, "here")] == ["case0", "case1"]


@pytest.mark.parametrize("text", [
    json.dumps(records(True)),                       # stopped after the first case
    json.dumps(records(True, True, True)),           # a case too many
    json.dumps(list(reversed(records(True, True)))),  # wrong order
    json.dumps([{"case": "case0", "passed": "yes"}, {"case": "case1", "passed": True}]),
    "[{\"case\": \"case0\",",                        # cut short
    "{}",
])
def test_group_records_refuse_a_garbled_or_short_run(text):
    with pytest.raises(logic.BenchError):
        logic.group_records(["case0", "case1"], text, "here")


# divider count error

def exact():
    return {n: n - 0.003 for n in range(26, 33)}


def test_exact_counts_give_no_error():
    worst, error = codes.count_error(exact())
    assert worst == pytest.approx(0.003) and error == 0


def test_a_count_one_short_is_an_error_at_either_end():
    for n in (26, 32):
        counts = exact()
        counts[n] = n - 1.0
        assert codes.count_error(counts) == (pytest.approx(1.0, abs=0.01), 1)


def test_a_doubled_period_is_a_large_error():
    counts = exact()
    counts[30] = 60.0
    assert codes.count_error(counts)[1] == 30


def test_a_fraction_over_a_quarter_period_is_an_error():
    counts = exact()
    counts[28] = 28.4
    assert codes.count_error(counts)[1] == 1


@pytest.mark.parametrize("broken", [None, float("nan")])
def test_missing_count_fails(broken):
    counts = exact()
    counts[27] = broken
    with pytest.raises(codes.BenchError):
        codes.count_error(counts)
