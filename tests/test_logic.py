import re
import shutil
import subprocess
from pathlib import Path

import pytest

from txclock import cosim
from txclock.cosim import CosimError, Corrector
from txclock.model import LoopParameters

ROOT = Path(__file__).resolve().parents[1]


def synthetic_parameters(step=1.085):
    """A made-up loop with round numbers, not fitted: bands `step` apart, 0.33 of tuning per volt."""
    vi = [0.35, 0.58, 0.80]
    bands = [[2.70e9 * step ** band * (1 + 0.33 * (v - 0.58)) for v in vi] for band in range(8)]
    width = [0.0, 0.5e-9, 1e-9, 2e-9, 4e-9, 8e-9]
    return LoopParameters(
        corner="synthetic", fref=125e6, vdd=1.2, vcm=0.58, c1=27e-12, r=8e3, c2=2.8e-12,
        t_on=0.5e-9, divider_delay=0.35e-9, pump_code=4, pulse_width=width,
        charge_up_p=[37e-6 * w for w in width], charge_dn_p=[37e-6 * w for w in width],
        charge_up_i=[20e-6 * w for w in width], charge_dn_i=[20e-6 * w for w in width],
        vi_points=vi, band_frequency=bands, alpha_p=[0.3] * 8)


# divider codes

def test_divider_codes_of_every_n():
    expected = {26: (0, 2), 27: (0, 3), 28: (1, 0), 29: (1, 1), 30: (1, 2), 31: (1, 3), 32: (2, 0)}
    for n, codes in expected.items():
        assert cosim.divider_codes(n) == codes
        assert cosim.divide_ratio(*codes) == n


@pytest.mark.parametrize("n", [25, 33, 0])
def test_divider_codes_refuse_n_out_of_range(n):
    with pytest.raises(ValueError):
        cosim.divider_codes(n)


# modelled corrector

def test_corrector_duty_rises_one_lsb_a_code():
    corrector = Corrector(0.0)
    assert corrector.duty(32) == pytest.approx(50.0)
    assert corrector.duty(33) - corrector.duty(32) == pytest.approx(0.19)
    assert corrector.duty(0) == pytest.approx(50.0 - 32 * 0.19)


def test_corrector_best_code_for_either_sign_of_offset():
    assert Corrector(+2.35).best_code() == 20
    assert Corrector(-3.10).best_code() == 48


def test_corrector_comparator_sign():
    high, low = Corrector(+1.0), Corrector(-1.0)
    assert [high.step(32) for _ in range(20)][-1] == 1
    assert [low.step(32) for _ in range(20)][-1] == 0


def test_corrector_averager_lags_a_code_step():
    corrector = Corrector(0.0)
    corrector.step(40)
    assert 50.0 < corrector.average < corrector.duty(40)


# nearest bands

def test_nearest_band_at_both_ends_of_n():
    parameters = synthetic_parameters()
    # band 5 runs at 2.70 GHz x 1.085^5 = 4.06 GHz, the nearest to 4.0 GHz
    order, errors = cosim.nearest_bands(parameters, 32)
    assert order[0][0] == 5 and errors[5] == pytest.approx(4.0599e9 / 4.0e9 - 1, abs=1e-3)
    order, _ = cosim.nearest_bands(parameters, 26)
    assert order[0][0] == 2


def test_band_ratio_is_frequency_over_n_fref():
    parameters = synthetic_parameters()
    assert cosim.band_ratio(parameters, 26, 0) == pytest.approx(2.70e9 / 3.25e9)
    assert cosim.band_ratio(parameters, 32, 0) == pytest.approx(2.70e9 / 4.0e9)


# lock_time

def test_lock_time_refuses_a_missing_file(tmp_path):
    with pytest.raises(CosimError):
        cosim.lock_time(tmp_path / "missing.json", 30, tmp_path)


def test_lock_time_refuses_n_out_of_range(tmp_path):
    path = tmp_path / "loop.json"
    synthetic_parameters().to_json(path)
    with pytest.raises(ValueError):
        cosim.lock_time(path, 33, tmp_path)


def test_lock_time_of_the_sequence(tmp_path):
    # 128 cycles of bias, four counts of 136, 313 of acquisition and two windows
    # of 32, with two cycles of synchroniser, on a loop that settles well inside
    # the acquisition time.
    path = tmp_path / "loop.json"
    synthetic_parameters().to_json(path)
    expected = (128 + 4 * 136 + 313 + 2 * 32) * 8e-9
    assert cosim.lock_time(path, 30, tmp_path / "work") == pytest.approx(expected, abs=0.05e-6)


# reset test

def run_reset_test(rtl_dir, work):
    sources = [ROOT / "benches" / "logic" / "reset_tb.sv"] + [rtl_dir / name for name in cosim.RTL]
    image = work / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    return int(re.search(r"^unknown_outputs = (\d+)$", output, re.MULTILINE).group(1))


def test_reset_test_passes_the_rtl(tmp_path):
    assert run_reset_test(ROOT / "rtl", tmp_path) == 0


def test_reset_test_catches_a_register_without_reset(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    registers = rtl / "txclock_regs.sv"
    text = registers.read_text()
    assert "pump_code     <= 3'd4;" in text
    registers.write_text(text.replace("pump_code     <= 3'd4;", "", 1))
    assert run_reset_test(rtl, tmp_path) == 2
