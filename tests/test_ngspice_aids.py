"""Aids and the held start's naming, without running ngspice."""

import pytest

from txclock import ngspice

TOP_CELL = """* two-port cell with a prescaler inside
.subckt topcell clk_in clk_out vdd vcc 0
xprescaler a b m bias outp outn vdd vcc 0 prescaler
r1 clk_in a 1k
.ends
"""


def test_hierarchy_names_maps_ports_and_internal_nets(tmp_path):
    cell = tmp_path / "topcell.spice"
    cell.write_text(TOP_CELL)
    deck = f".include {cell}\nxtop ref\n+ fb vdd vcc 0 topcell\n"
    names = ngspice._hierarchy_names(deck, (cell, "xtop"))
    assert names("clk_in") == "ref"          # a port takes the top net joined over '+'
    assert names("clk_out") == "fb"
    assert names("bias") == "xtop.bias"      # an internal net takes the instance's prefix
    assert names("0") == "0"


def test_hierarchy_names_refuses_a_port_count_that_differs(tmp_path):
    cell = tmp_path / "topcell.spice"
    cell.write_text(TOP_CELL)
    with pytest.raises(ngspice.NgspiceError, match="ports"):
        ngspice._hierarchy_names("xtop ref fb vdd 0 topcell\n", (cell, "xtop"))


def test_hierarchy_names_refuses_a_missing_instance(tmp_path):
    cell = tmp_path / "topcell.spice"
    cell.write_text(TOP_CELL)
    with pytest.raises(ngspice.NgspiceError, match="0 instances"):
        ngspice._hierarchy_names("xother ref fb vdd vcc 0 topcell\n", (cell, "xtop"))


def test_held_start_inside_a_top_needs_its_include(tmp_path):
    cell = tmp_path / "topcell.spice"
    cell.write_text(TOP_CELL)
    deck = "xtop ref fb vdd vcc 0 topcell\n.control\n.endc\n.end\n"
    with pytest.raises(ngspice.NgspiceError, match="include"):
        ngspice.held_start(deck, tmp_path, "probe", top=(cell, "xtop"))


def test_run_with_aids_needs_the_option_line(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="no line"):
        ngspice.run_with_aids("* deck\n.end\n", tmp_path, "deck", [ngspice.Aid("plain")])


def test_vi_stepped_from_moves_only_the_vi_source():
    edit = ngspice.vi_stepped_from(0.58)
    deck = "vvi vi 0 0.35\nvvp vp 0 0.58\n"
    assert edit(deck) == "vvi vi 0 pwl(0 0.58 0.1n 0.35)\nvvp vp 0 0.58\n"
    assert edit("vvp vp 0 0.58\n") == "vvp vp 0 0.58\n"


def test_no_operating_point_is_an_ngspice_error():
    assert issubclass(ngspice.NoOperatingPoint, ngspice.NgspiceError)
