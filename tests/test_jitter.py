"""Known-answer tests of the jitter estimate's arithmetic."""

import math

import numpy as np
import pytest

from txclock import jitter, ngspice

F0 = 3.875e9
LOW, HIGH = 1e5, 62.5e6


def grid(points=41):
    return np.logspace(4, 9, points)


# Integration against closed forms

def test_flat_phase_noise():
    level = 1e-13
    f = grid()
    expected = math.sqrt(level * (HIGH - LOW)) / (2 * math.pi * F0)
    assert jitter.rms_jitter(f, np.full(f.size, level), F0) == pytest.approx(expected, rel=1e-9)


def test_inverse_square_phase_noise():
    a = 1e-2
    f = grid(13)
    expected = math.sqrt(a * (1 / LOW - 1 / HIGH)) / (2 * math.pi * F0)
    assert jitter.rms_jitter(f, a / f ** 2, F0) == pytest.approx(expected, rel=1e-9)


def test_inverse_frequency_segment():
    f = grid(7)
    assert jitter.integrate_psd(f, 3.0 / f, 1e5, 1e7) == pytest.approx(3.0 * math.log(100), rel=1e-9)


def test_band_limits_cut_the_sum():
    f = grid()
    flat = np.ones(f.size)
    assert jitter.integrate_psd(f, flat, 2e5, 3e5) == pytest.approx(1e5, rel=1e-9)


@pytest.mark.parametrize("f, psd, message", [
    (np.logspace(6, 9, 5), np.ones(5), "covers"),
    (np.logspace(4, 9, 5)[::-1], np.ones(5), "rising"),
    (np.logspace(4, 9, 5), np.array([1, 1, -1, 1, 1.0]), "positive"),
    (np.logspace(4, 9, 5), np.array([1, np.nan, 1, 1, 1.0]), "not a number"),
    (np.logspace(4, 9, 5), np.ones(4), "equal"),
])
def test_garbled_spectrum_fails(f, psd, message):
    with pytest.raises(jitter.JitterError, match=message):
        jitter.integrate_psd(f, psd)


# Impulse sensitivity from a synthetic ring

def synthetic_runs(sensitivity, charge=1e-15, kicks=12, spacing=4.0):
    period = 1 / F0
    t = np.arange(0, (kicks * (spacing + 1 / kicks) + 8) * period, period / 400)
    kick_times = 2 * period + np.arange(kicks) * (spacing + 1 / kicks) * period + 0.013 * period
    delay = np.zeros_like(t)
    for time in kick_times:
        phase = (time / period) % 1.0
        step = sensitivity(phase) * charge
        delay += step * np.clip((t - time) / (0.3 * period), 0, 1)
    reference = np.sin(2 * np.pi * F0 * t)
    kicked = np.sin(2 * np.pi * F0 * (t - delay))
    return t, reference, kicked, kick_times, charge


def test_isf_of_a_synthetic_waveform():
    def shape(x):
        return 2e3 * np.sin(2 * np.pi * x) + 5e2
    t, reference, kicked, kick_times, charge = synthetic_runs(shape)
    phases, sensitivity = jitter.kick_shifts(t, reference, t, kicked, kick_times, charge)
    assert phases == pytest.approx((kick_times * F0) % 1.0, abs=1e-4)
    assert sensitivity == pytest.approx(shape(phases), abs=20)


def test_isf_sign_follows_the_delay():
    t, reference, kicked, kick_times, charge = synthetic_runs(lambda x: -1e3 + 0 * x)
    _, sensitivity = jitter.kick_shifts(t, reference, t, kicked, kick_times, charge)
    assert np.all(sensitivity == pytest.approx(-1e3, abs=10))


def test_isf_lost_crossing_fails():
    t, reference, kicked, kick_times, charge = synthetic_runs(lambda x: 1e8 + 0 * x)
    with pytest.raises(jitter.JitterError, match="crossing"):
        jitter.kick_shifts(t, reference, t, kicked, kick_times, charge)


# Ring phase noise from the ISF

def test_white_ring_noise_closed_form():
    phases = np.arange(12) / 12
    f = grid()
    psd = jitter.ring_phase_psd(f, F0, phases, np.full(12, 2e3), phases[:8] * 1.5,
                                np.full(8, 4e-24), np.zeros(8))
    assert psd == pytest.approx(3 * (2e3) ** 2 * 4e-24 * (F0 / f) ** 2, rel=1e-9)


def test_flicker_takes_the_worst_sign():
    phases = np.arange(24) / 24
    h = 1e3 * np.sin(2 * np.pi * phases)
    f = grid()
    psd = jitter.ring_phase_psd(f, F0, phases, h, phases, np.zeros(24), np.full(24, 1e-18))
    expected = 3 * (1e3 * 2 / np.pi) ** 2 * 1e-18 / f * (F0 / f) ** 2
    assert psd == pytest.approx(expected, rel=0.02)
    flipped = jitter.ring_phase_psd(f, F0, phases, -h, phases, np.zeros(24), np.full(24, 1e-18))
    assert flipped == pytest.approx(psd)


def test_too_few_kicks_fail():
    with pytest.raises(jitter.JitterError, match="eight"):
        jitter.ring_phase_psd(grid(), F0, np.arange(4) / 4, np.ones(4), np.arange(8) / 8,
                              np.ones(8), np.ones(8))


# Loop

def test_loop_shapes_split_the_band():
    def loop(f):
        return 1e6 / (1j * f)
    high, low = jitter.loop_shapes(loop, np.array([1e4, 1e6, 1e8]))
    assert high[0] < 1e-3 and low[0] == pytest.approx(1, rel=1e-3)
    assert high[2] == pytest.approx(1, rel=1e-3) and low[2] < 1e-3
    assert high[1] == pytest.approx(0.5) and low[1] == pytest.approx(0.5)


def test_loop_of_wrong_shape_fails():
    with pytest.raises(jitter.JitterError, match="shape"):
        jitter.loop_shapes(lambda f: np.ones(3), np.ones(5))


# PFD and reference buffer

def test_both_on_time_of_overlapping_pulses():
    t = np.arange(0, 24e-9, 1e-12)
    phase = t % 8e-9
    up = np.where((phase > 1e-9) & (phase < 1.6e-9), 1.2, 0.0)
    dn = np.where((phase > 1.2e-9) & (phase < 1.6e-9), 1.2, 0.0)
    ref = np.clip((phase - 1e-9) / 100e-12, 0, 1) * 1.2
    width, slope = jitter.both_on_time(t, up, dn, ref, 1.2)
    assert width == pytest.approx(0.4e-9, abs=3e-12)
    assert slope == pytest.approx(1.2 / 100e-12, rel=0.02)
    width_swapped, _ = jitter.both_on_time(t, dn, up, ref, 1.2)
    assert width_swapped == pytest.approx(width)


def test_refbuf_white_input_noise():
    f_noise = np.logspace(3, 11, 81)
    input_psd = np.full(f_noise.size, 1e-16)
    output_psd = np.full(f_noise.size, 1e-30)
    f = grid()
    psd = jitter.refbuf_phase_psd(f, f_noise, output_psd, input_psd, 1e10, 1e10, F0)
    assert psd == pytest.approx((2 * np.pi * F0) ** 2 * 1e-16 / 1e20, rel=1e-6)


# ngspice files

def test_raw_reader_and_device_totals(tmp_path):
    raw = tmp_path / "noise.raw"
    raw.write_text(
        "Title: t\nDate: d\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
        "No. Variables: 6\nNo. Points: 2\nVariables:\n"
        "\t0\tfrequency\tfrequency grid=3\n\t1\tonoise_spectrum\tvoltage-density\n"
        "\t2\tonoise_r1\tvoltage-density\n\t3\tonoise_r1_thermal\tvoltage-density\n"
        "\t4\tonoise_q.xring.xq1.q\tvoltage-density\n\t5\tonoise_q.xring.xq1.q_ic noise\tvoltage-density\n"
        "Values:\n 0\t1e3\n\t5\n\t3\n\t3\n\t4\n\t4\n 1\t1e4\n\t5\n\t3\n\t3\n\t4\n\t4\n")
    vectors = ngspice.read_raw(raw)
    devices = jitter.device_noise(vectors)
    assert sorted(devices) == ["q.xring.xq1.q", "r1"]
    powers = jitter.group_power(devices, {"ring": jitter.RING_GROUP, "other": r"."})
    assert powers["ring"] == pytest.approx([16, 16]) and powers["other"] == pytest.approx([9, 9])


def test_raw_totals_that_do_not_add_up_fail(tmp_path):
    raw = tmp_path / "noise.raw"
    raw.write_text(
        "Plotname: Noise\nFlags: real\nNo. Variables: 3\nNo. Points: 1\nVariables:\n"
        "\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tv\n\t2\tonoise_r1\tv\n"
        "Values:\n 0\t1e3\n\t5\n\t3\n")
    with pytest.raises(jitter.JitterError, match="add up"):
        jitter.device_noise(ngspice.read_raw(raw))


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "noise.raw"
    raw.write_text("Plotname: Noise\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                   "\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tv\nValues:\n 0\t1e3\n\t5\n")
    with pytest.raises(ngspice.NgspiceError, match="values"):
        ngspice.read_raw(raw)
    with pytest.raises(FileNotFoundError):
        ngspice.read_raw(tmp_path / "missing.raw")


def write_powerup(path, times):
    lines = ["Plotname: Transient Analysis", "Flags: real", "No. Variables: 4",
             f"No. Points: {len(times)}", "Variables:", "\t0\ttime\ttime",
             "\t1\tv(xbias.xq1.t)\tvoltage", "\t2\tv(q.xbias.xq1.qnpn13g2#collci)\tvoltage",
             "\t3\ti(vvdd)\tcurrent", "Values:"]
    for index, time in enumerate(times):
        lines += [f" {index}\t{time:.9e}", f"\t{0.1 * (index + 1)}", "\t2.0", "\t-1e-3"]
    path.write_text("\n".join(lines) + "\n")


def test_powerup_states_at_each_hold(tmp_path):
    raw = tmp_path / "powerup.raw"
    write_powerup(raw, [160e-9, 180e-9, 200e-9])
    states = ngspice.states_at(raw, [200e-9, 160e-9])
    assert states == [{"xbias.xq1.t": pytest.approx(0.3)}, {"xbias.xq1.t": pytest.approx(0.1)}]


def test_powerup_state_at_a_missing_time_fails(tmp_path):
    raw = tmp_path / "powerup.raw"
    write_powerup(raw, [160e-9, 180e-9])
    with pytest.raises(ngspice.NgspiceError, match="no point at 1.7e-07"):
        ngspice.states_at(raw, [170e-9])


def ring_netlist(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text(".subckt ring ictl b0 b1 b2 o1p o1n o2p o2n vdd vcc vss\n"
                       "xq1 o1p o3n e vss npn13G2 Nx=1\nxq2 o1n o3p e vss npn13G2 Nx=1\n.ends\n")
    return jitter.Decks(header, netlist, 1.2, 2.5)


def test_ring_noise_deck_sets_its_point_at_dc_and_prints_the_bias(tmp_path):
    deck = ring_netlist(tmp_path).ring_noise(3, 0.58, (1.41, 1.63))
    assert "vin1p in1p 0 1.410000" in deck and "vin1n in1n 0 1.630000" in deck
    assert "vvi vi 0 0.580000" in deck and "pwl" not in deck and "uic" not in deck
    for node in jitter.BIAS_NODES:
        assert f'echo "op_{node} = $&op_{node}"' in deck


def test_ring_noise_power_up_ramps_the_point_with_the_supplies(tmp_path):
    deck = ngspice.powerup_deck(ring_netlist(tmp_path).ring_noise(3, 0.58, (1.41, 1.63)), [])
    assert "vin1p in1p 0 pwl(0 0 3e-09 1.410000)" in deck
    assert "vvdd vdd 0 pwl(0 0 3e-09 1.2)" in deck
    assert "noise" not in deck.split(".control")[1]


def test_ring_transient_has_no_start_kick(tmp_path):
    deck = ring_netlist(tmp_path).ring_transient(3, 0.58, 100e-9, 5e-12, [80e-9, 81e-9])
    assert "ikick" not in deck and "iisf o1n o1p pwl(0 0 " in deck
    for option in ("rshunt", "gmin", "uic"):
        assert option not in deck


def test_operating_point_bias_gives_the_largest_move(tmp_path):
    state = {node: 0.5 for node in jitter.BIAS_NODES}
    log = tmp_path / "noise.log"
    lines = [f"op_{node} = 0.5002" for node in jitter.BIAS_NODES]
    lines[3] = f"op_{jitter.BIAS_NODES[3]} = 0.4993"
    log.write_text("\n".join(lines) + "\n")
    assert jitter.operating_point_bias(log, state) == pytest.approx(0.7e-3)
    lines[3] = f"op_{jitter.BIAS_NODES[3]} = 0.4985"
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(ngspice.NgspiceError, match="moved 1.500 mV"):
        jitter.operating_point_bias(log, state)


def test_operating_point_bias_without_a_node_fails(tmp_path):
    log = tmp_path / "noise.log"
    log.write_text("op_vcm = 0.58\n")
    with pytest.raises(jitter.JitterError, match="no operating point of ibiasp"):
        jitter.operating_point_bias(log, {node: 0.5 for node in jitter.BIAS_NODES})


def test_both_on_widths_in_order():
    t = np.linspace(0, 20e-9, 20001)
    up = np.where(((t > 2e-9) & (t < 2.3e-9)) | ((t > 10e-9) & (t < 10.5e-9)), 1.2, 0.0)
    dn = np.where(((t > 2.1e-9) & (t < 2.3e-9)) | ((t > 10e-9) & (t < 10.5e-9)), 1.2, 0.0)
    assert jitter.both_on_widths(t, up, dn, 1.2) == pytest.approx([0.2e-9, 0.5e-9], abs=2e-12)
    with pytest.raises(jitter.JitterError, match="never on together"):
        jitter.both_on_widths(t, up, np.zeros_like(t), 1.2)


def test_transfer_file_without_imaginary_part_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("1e4 1.0\n1e5 0.5\n")
    with pytest.raises(jitter.JitterError, match="imaginary"):
        jitter.read_complex_wrdata(path)


def test_estimate_rejects_bad_arguments(tmp_path):
    with pytest.raises(jitter.JitterError, match="N = 40"):
        jitter.estimate(tmp_path / "h", tmp_path / "n", tmp_path, None, 40, 3, 0.58, 1.2, 2.5)
    with pytest.raises(FileNotFoundError):
        jitter.estimate(tmp_path / "h", tmp_path / "n", tmp_path, None, 31, 3, 0.58, 1.2, 2.5)


# Plot

def test_plot_from_a_record(tmp_path):
    import json
    f = grid(11)
    record = {"frequency_hz": f.tolist(), "corner": "ss", "rms_s": 3e-12,
              "phase_psd": {source: (1e-2 / f ** 2).tolist() for source in jitter.SOURCES}}
    path = tmp_path / "jitter.json"
    path.write_text(json.dumps(record))
    jitter.plot_phase_noise(path, tmp_path / "out.png")
    assert (tmp_path / "out.png").stat().st_size > 1000


def test_plot_of_an_incomplete_record_fails(tmp_path):
    path = tmp_path / "jitter.json"
    path.write_text('{"frequency_hz": [1, 2], "corner": "ss", "rms_s": 1e-12, "phase_psd": {}}')
    with pytest.raises(jitter.JitterError, match="lacks"):
        jitter.plot_phase_noise(path, tmp_path / "out.png")
    with pytest.raises(FileNotFoundError):
        jitter.plot_phase_noise(tmp_path / "missing.json", tmp_path / "out.png")


def test_isf_ignores_a_glitch_at_a_kick():
    t, reference, kicked, kick_times, charge = synthetic_runs(lambda x: 1e3 + 0 * x)
    glitch = (t > kick_times[3] + 1e-12) & (t < kick_times[3] + 5e-12)
    kicked = kicked.copy()
    kicked[glitch] = -0.05 * np.sign(kicked[glitch])
    _, sensitivity = jitter.kick_shifts(t, reference, t, kicked, kick_times, charge)
    assert np.all(sensitivity == pytest.approx(1e3, abs=20))
