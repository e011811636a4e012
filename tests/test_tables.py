import math
from pathlib import Path

import numpy as np
import pytest

from txclock import ngspice, tables
from txclock.ngspice import KitError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    root = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (root / "models").mkdir(parents=True)
    (root / ".spiceinit").write_text("osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path


# read_wrdata

def test_wrdata_pairs_become_one_scale(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.0  1.0e-6  0.0  3.0\n 0.5  2.0e-6  0.5  4.0\n 1.0  4.0e-6  1.0  5.5\n")
    data = ngspice.read_wrdata(path)
    assert data.shape == (3, 3)
    assert data[:, 0] == pytest.approx([0.0, 0.5, 1.0])
    assert data[:, 1] == pytest.approx([1e-6, 2e-6, 4e-6])
    assert data[:, 2] == pytest.approx([3.0, 4.0, 5.5])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "0.0 1.0\n0.5 abc\n",
    "0.0 1.0 2.0\n0.5 1.5 2.5\n",
    "0.0 1.0 0.0 2.0\n0.5 1.5\n",
    "0.0 1.0 0.1 2.0\n0.5 1.5 0.6 2.5\n",
    "0.0 nan\n0.5 1.0\n",
])
def test_wrdata_refuses_empty_or_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        ngspice.read_wrdata(path)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        ngspice.read_wrdata(tmp_path / "absent.txt")


# read_figures and log errors

LOG = """
Circuit: * probe
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 532
tdelay              =  1.100000e-09 targ=  2.150000e-09 trig=  1.050000e-09
v(y) = 9.0069485522e-01
osc.fmax_ghz = 4.25
swing_mv = 312
Total analysis time (seconds) = 0.00410406
Stack = 0 bytes.
"""


def test_figures_of_a_log():
    assert ngspice.read_figures(LOG) == {
        "tdelay": pytest.approx(1.1e-9), "osc.fmax_ghz": pytest.approx(4.25), "swing_mv": 312.0}


@pytest.mark.parametrize("line", ["delay = failed", "gain = 1.2.3", "width = 1.5 ns", "ratio = nan"])
def test_figure_that_does_not_parse(line):
    with pytest.raises(ValueError):
        ngspice.read_figures(LOG + line + "\n")


def test_log_errors_are_exact():
    bad = [
        "Error: measure  bad  trig(TRIG) : out of interval",
        " meas tran bad2 when v(g)=7 failed!",
        "Warning from checkvalid: vector nonexist is not available or has zero length.",
        "Error: unknown subckt: x1 d g 0 0 nosuchsub w=1u",
        "Warning: 'r1 a 0' is not a valid resistor instance line, ignored!",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node x",
    ]
    good = [
        "Note: Starting dynamic gmin stepping",
        "Warning: Dynamic gmin stepping failed",
        "Note: Dynamic gmin stepping completed",
        "error_ps = 3.5",
        "Using SPARSE 1.3 as Direct Linear Solver",
        "tdelay              =  1.100000e-09 targ=  2.150000e-09 trig=  1.050000e-09",
    ]
    assert ngspice.log_errors("\n".join(bad + good)) == bad


# Kit and corners

def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        ngspice.kit_root("nokit")


def test_missing_kit_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(KitError, match="nowhere"):
        ngspice.kit_root()


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        ngspice.kit_root()


def test_header_of_the_slow_corner(fake_kit):
    header = ngspice.model_header("ss", 125, 1.14, 2.375, "wcs", "wcs", "wcs")
    lines = header.splitlines()
    assert lines[0].endswith("cornerMOSlv.lib mos_ss")
    assert any(line.endswith("cornerRES.lib res_wcs") for line in lines)
    assert any(line.endswith("cornerHBT.lib hbt_wcs") for line in lines)
    assert any(line.endswith("cornerDIO.lib dio_ss") for line in lines)
    assert lines[-3:] == [".temp 125", ".param vdd=1.14", ".param vcc=2.375"]


@pytest.mark.parametrize("corner", [dict(process="sx"), dict(res="typical"), dict(cap="wc"), dict(hbt="fast")])
def test_unknown_corner(fake_kit, corner):
    with pytest.raises(ValueError):
        ngspice.model_header(**corner)


def test_spiceinit_expands_the_kit(fake_kit):
    text = ngspice.spiceinit_text()
    assert f"'{fake_kit}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'" in text
    assert text.splitlines()[-1] == "set num_threads=1"


# lookup on a synthetic table

def synthetic(**key):
    return tables.lookup("nmos_lv", 0.26, corner="synthetic", folder=CASES, **key)


def test_lookup_by_gm_id_keeps_strong_inversion():
    row = synthetic(gm_id=24)
    assert row["vgs"] == pytest.approx(0.24, rel=1e-6)
    assert row["ft"] == pytest.approx(9.6, rel=1e-6)
    assert row["id_per_um"] == pytest.approx(1e-8 * 10 ** (0.24 / 0.25), rel=1e-6)


def test_lookup_by_current_density():
    row = synthetic(id_per_um=2e-6)
    vgs = 0.25 * math.log10(200)
    assert row["vgs"] == pytest.approx(vgs, rel=1e-6)
    assert row["gm_id"] == pytest.approx(30 - 25 * vgs, rel=1e-6)
    assert row["ft"] == pytest.approx(40 * vgs, rel=1e-6)


@pytest.mark.parametrize("key", [dict(gm_id=40), dict(gm_id=2), dict(id_per_um=1e-3), dict(id_per_um=-1.0),
                                 dict(), dict(gm_id=10, id_per_um=1e-6), dict(ic=1e-3)])
def test_lookup_refuses(key):
    with pytest.raises(ValueError):
        synthetic(**key)


def test_lookup_needs_a_known_device_and_length():
    with pytest.raises(ValueError, match="unknown device"):
        tables.lookup("nmos_xx", 0.26, gm_id=12, corner="synthetic", folder=CASES)
    with pytest.raises(ValueError, match="0.3"):
        tables.lookup("nmos_lv", 0.3, gm_id=12, corner="synthetic", folder=CASES)


def test_lookup_missing_table():
    with pytest.raises(FileNotFoundError):
        tables.lookup("nmos_lv", 0.13, gm_id=12, corner="synthetic", folder=CASES)


def test_garbled_table(tmp_path):
    (tmp_path / "nmos_lv_L0.26_bad.csv").write_text("vgs [V],gm_id [1/V]\n0,20\n0.1,x\n0.2\n")
    with pytest.raises(ValueError):
        tables.lookup("nmos_lv", 0.26, gm_id=12, corner="bad", folder=tmp_path)


def test_lookup_command(capsys):
    tables.main(["lookup", "nmos_lv", "0.26", "--gm-id", "24", "--corner", "synthetic", "--tables", str(CASES)])
    printed = dict(line.split()[:2] for line in capsys.readouterr().out.splitlines())
    assert float(printed["vgs"]) == pytest.approx(0.24, rel=1e-3)


def test_write_and_read_table(tmp_path):
    path = tmp_path / "table.csv"
    tables.write_table(path, [("vgs", "V"), ("ft", "GHz")], np.array([[0.0, 1.0], [0.5, 2.5]]))
    names, data = tables.read_table(path)
    assert names == ["vgs", "ft"]
    assert data[1] == pytest.approx([0.5, 2.5])


def test_run_without_ngspice(tmp_path, fake_kit, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="not on PATH"):
        ngspice.run("* empty\n.end\n", tmp_path, "empty")


# One real run through the kit's models

def test_divider_through_ngspice(tmp_path):
    deck = ("* divider\n" + ngspice.model_header() +
            "v1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 3k\n.control\nset num_threads=1\nop\n"
            "let vb = v(b)\nprint vb\n.endc\n.end\n")
    log = ngspice.run(deck, tmp_path, "divider", guard_seconds=60)
    assert ngspice.read_figures(log.read_text())["vb"] == pytest.approx(0.9, rel=1e-6)

