import pytest

from txclock import plots


def osc_log(bands=8, skip=None):
    lines = ["fmin_ghz = 2.43", "fmax_ghz = 4.78"]
    for band in range(bands):
        for end, value in (("lo", 2.4), ("mid", 2.6), ("hi", 2.8)):
            if (band, end) != skip:
                lines.append(f"f{end}_b{band}_ghz = {value + 0.3 * band:.3f}")
    return "\n".join(lines) + "\n"


def test_band_points_in_order():
    points = plots.band_points(osc_log())
    assert sorted(points) == list(range(8))
    assert points[3] == pytest.approx((3.3, 3.5, 3.7))
    assert points[0][0] < points[0][1] < points[0][2]


def test_band_points_missing_end_fails():
    with pytest.raises(ValueError):
        plots.band_points(osc_log(skip=(5, "hi")))


def test_band_points_empty_log_fails():
    with pytest.raises(ValueError):
        plots.band_points("fmin_ghz = 2.4\n")
