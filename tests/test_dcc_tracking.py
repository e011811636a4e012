"""The dcc bench's check of the trim's search and tracking walk against the logic's rule."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("dcc_bench", Path(__file__).parents[1] / "benches" / "dcc.py")
dcc_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dcc_bench)

# A search from 32 with cmp 0, 1, 0, 0, 1, 0 visits these codes and ends at 45.
SEARCH_CODES = [32, 48, 40, 44, 46, 45]
SEARCH_CMP = [0, 1, 0, 0, 1, 0]


def test_walk_of_one_step_up_and_back():
    codes = SEARCH_CODES + [45, 46]
    assert dcc_bench.tracking_walk(codes, SEARCH_CMP + [0, 1]) == [45, 46]


def test_walk_of_one_step_down_and_back():
    codes = SEARCH_CODES + [45, 44]
    assert dcc_bench.tracking_walk(codes, SEARCH_CMP + [1, 0]) == [45, 44]


def test_walk_that_climbs_before_it_turns():
    codes = SEARCH_CODES + [45, 46, 47]
    assert dcc_bench.tracking_walk(codes, SEARCH_CMP + [0, 0, 1]) == [45, 46, 47]


def test_walk_parks_at_the_top_code():
    codes = [32, 48, 56, 60, 62, 63, 63]
    assert dcc_bench.tracking_walk(codes, [0] * 7) == [63]


def test_walk_parks_at_the_bottom_code():
    codes = [32, 16, 8, 4, 2, 1, 0]
    assert dcc_bench.tracking_walk(codes, [1] * 7) == [0]


def test_search_off_the_rule_is_refused():
    codes = [32, 48, 40, 44, 46, 47, 47, 48]
    with pytest.raises(ValueError, match="search step 5"):
        dcc_bench.tracking_walk(codes, SEARCH_CMP + [0, 1])


def test_walk_off_the_rule_is_refused():
    with pytest.raises(ValueError, match="tracking step 7"):
        dcc_bench.tracking_walk(SEARCH_CODES + [45, 44], SEARCH_CMP + [0, 1])


def test_walk_that_goes_on_after_it_returned_is_refused():
    with pytest.raises(ValueError, match="went on"):
        dcc_bench.tracking_walk(SEARCH_CODES + [45, 46, 45], SEARCH_CMP + [0, 1, 0])


def test_walk_that_never_returns_is_refused():
    with pytest.raises(ValueError, match="did not return"):
        dcc_bench.tracking_walk(SEARCH_CODES + [45, 46], SEARCH_CMP + [0, 0])


def test_missing_decisions_are_refused():
    with pytest.raises(ValueError, match="do not make"):
        dcc_bench.tracking_walk(SEARCH_CODES + [45], SEARCH_CMP)


TOP_CASE = """* case
.subckt top a b vss
xdcc o1p o1n c0 ibias cmp_clk dcc_p dcc_n outp outn
+ cmp vdd vcc vss dcc
* xoutbuf in a comment is not an instance
xoutbuf dcc_p dcc_n ibias_out outp outn vcc vss outbuf
cw_sense_p outp vss 10f                               $ route
.ends top
"""


def test_top_lines_join_continuations_and_rename_nodes():
    text = dcc_bench.top_lines(TOP_CASE, ("xdcc", "cw_sense_p"), {"o1p": "inp", "o1n": "inn", "vss": "0"})
    assert text == ("xdcc inp inn c0 ibias cmp_clk dcc_p dcc_n outp outn cmp vdd vcc 0 dcc\n"
                    "cw_sense_p outp 0 10f\n")


def test_top_lines_refuse_a_missing_instance():
    with pytest.raises(ValueError, match="cw_sense_n"):
        dcc_bench.top_lines(TOP_CASE, ("xdcc", "cw_sense_n"), {})


def test_bench_corrector_senses_the_output_buffer_as_the_top_does():
    lines = dcc_bench.corrector("inp", "inn").splitlines()
    xdcc = next(line.split() for line in lines if line.startswith("xdcc "))
    xoutbuf = next(line.split() for line in lines if line.startswith("xoutbuf "))
    # the corrector's sense ports (after outp and outn) are the output buffer's outputs
    assert xdcc[1:3] == ["inp", "inn"]
    assert xdcc[13:15] == xoutbuf[4:6] == ["outp", "outn"]
