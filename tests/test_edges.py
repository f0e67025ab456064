from pathlib import Path

import numpy as np
import pytest

from tools.edges import EdgeError, crossings, deviation_pct, fit, intervals, read_wrdata, worst

CASES = Path(__file__).parent / "cases"
PS = 1e-12
THRESHOLD = 0.9
WINDOWS = [(k * 1e-9, (k + 1) * 1e-9) for k in range(6)]
INPUTS_PS = [-100, -60, -20, 20, 60, 100]


def measure(name, first, second, windows=WINDOWS):
    return intervals(read_wrdata(CASES / name), first, second, windows, THRESHOLD) / PS


def test_crossing_times():
    waves = read_wrdata(CASES / "gain.txt")
    starts = np.arange(6) * 1000
    rising = crossings(waves["time"], waves["v(ina)"], THRESHOLD) / PS
    falling = crossings(waves["time"], waves["v(ina)"], THRESHOLD, rising=False) / PS
    assert rising == pytest.approx(starts + 313.7, abs=0.1)
    assert falling == pytest.approx(starts + 800, abs=0.1)


def test_known_interval():
    assert measure("gain.txt", "v(ina)", "v(inb)") == pytest.approx(INPUTS_PS, abs=0.1)


def test_doubled_interval_and_its_gain():
    inputs = measure("gain.txt", "v(ina)", "v(inb)")
    outputs = measure("gain.txt", "v(outa)", "v(outb)")
    assert outputs == pytest.approx([2 * x + 3 for x in INPUTS_PS], abs=0.1)
    slope, intercept = fit(inputs, outputs)
    assert slope == pytest.approx(2, abs=1e-3)
    assert intercept == pytest.approx(3, abs=0.1)


def test_edge_order_sets_the_sign():
    windows = WINDOWS[:4]
    assert measure("order.txt", "v(a)", "v(b)", windows) == pytest.approx([25, 25, -25, -25], abs=0.1)
    assert measure("order.txt", "v(b)", "v(a)", windows) == pytest.approx([-25, -25, 25, 25], abs=0.1)


@pytest.mark.parametrize("bump", [1, -1])
def test_deviation_from_the_line(bump):
    # center point off the line y = 2x by 1: residual 0.8 of a span of 8, either side
    assert deviation_pct([-2, -1, 0, 1, 2], [-4, -2, bump, 2, 4]) == pytest.approx(10)


@pytest.mark.parametrize("values, expected", [
    ({"a": 1.0, "b": -3.0}, ("b", -3.0)),
    ({"a": -3.0, "b": 1.0}, ("a", -3.0)),
    ({"a": 2.5, "b": -1.5}, ("a", 2.5)),
    ({"a": -1.5, "b": 2.5}, ("b", 2.5)),
])
def test_worst_takes_the_largest_magnitude(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("name, message", [
    ("truncated.txt", "ends at"),
    ("garbled.txt", "not a number"),
    ("missing.txt", "can't read"),
])
def test_bad_waveform_fails(name, message):
    with pytest.raises(EdgeError, match=message):
        measure(name, "v(ina)", "v(inb)")


def test_missing_column_and_crossing_fail():
    waves = read_wrdata(CASES / "gain.txt")
    with pytest.raises(EdgeError, match="no column"):
        intervals(waves, "v(ina)", "v(inc)", WINDOWS, THRESHOLD)
    with pytest.raises(EdgeError, match="does not rise"):
        intervals(waves, "v(ina)", "v(inb)", [(0.5e-9, 0.9e-9)], THRESHOLD)


def test_fit_needs_two_points():
    with pytest.raises(EdgeError):
        fit([1.0], [2.0])


def test_repeated_time_point_is_kept_and_backwards_time_fails(tmp_path):
    good = tmp_path / "repeated.txt"
    good.write_text("time v(a)\n0 0\n1e-9 0.5\n1e-9 0.7\n2e-9 1.8\n")
    assert crossings(*read_wrdata(good).values(), THRESHOLD) / PS == pytest.approx([1000 + 200 / 1.1], abs=0.1)
    bad = tmp_path / "backwards.txt"
    bad.write_text("time v(a)\n0 0\n2e-9 0.5\n1e-9 1.8\n")
    with pytest.raises(EdgeError, match="backwards"):
        read_wrdata(bad)
