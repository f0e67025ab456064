import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import figures  # noqa: E402
from stimulus import PERIOD, amplify_schedule, offset_schedule  # noqa: E402
from tools.edges import EdgeError  # noqa: E402

VDD = 1.8
PS = 1e-12


def pulses(rises, width=30e-9, edge=50e-12):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, VDD), (rise + width, VDD), (rise + width + edge, 0.0)]
    return points


def waves_of(signals, stop):
    """Piecewise-linear waveforms on one time axis, as read_wrdata returns them."""
    time = np.unique(np.concatenate([[0.0, stop]] + [[t for t, _ in points] for points in signals.values()]))
    waves = {"time": time}
    for name, points in signals.items():
        times, values = zip(*points)
        waves[name] = np.interp(time, times, values)
    return waves


def offset_waves(gain, offset_ps, drop_last=False):
    pairs, cycles = offset_schedule()
    ina, inb, outa, outb = [], [], [], []
    for cycle, interval in pairs:
        start = cycle * PERIOD + 20e-9
        ina.append(start + max(0.0, -interval))
        inb.append(start + max(0.0, interval))
        output = gain * (interval + offset_ps * PS)
        outa.append(start + 1e-9 + max(0.0, -output))
        outb.append(start + 1e-9 + max(0.0, output))
    if drop_last:
        outb.pop()
    return waves_of({"v(ina)": pulses(ina), "v(inb)": pulses(inb), "v(outa)": pulses(outa), "v(outb)": pulses(outb)},
                    cycles * PERIOD)


@pytest.mark.parametrize("offset_ps", [4.0, -7.5])
def test_offset_and_gain_known(offset_ps, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE", "3")
    result = figures.offset(offset_waves(2.5 * 1.02, offset_ps), VDD)
    assert result["offset_ps"] == pytest.approx(offset_ps * 1.02, abs=0.05)
    assert result["gain_error_pct"] == pytest.approx(2.0, abs=0.01)


def test_offset_gain_at_another_code(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE", "5")
    result = figures.offset(offset_waves(3.5 * 0.97, 0.0), VDD)
    assert result["gain_error_pct"] == pytest.approx(-3.0, abs=0.01)


def test_offset_missing_edge_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE", "3")
    with pytest.raises(EdgeError):
        figures.offset(offset_waves(2.5, 0.0, drop_last=True), VDD)


def test_first_pair_errors():
    intercepts = {1: 2 * PS, 3: -5 * PS}
    pairs = [(3, 100 * PS, -5 * PS + 2.5 * 1.10 * 100 * PS, True),    # 10% high, READY high: a failure
             (1, 100 * PS, 2 * PS + 1.5 * 0.99 * 100 * PS, True),     # 1% low: counted, passes
             (3, -100 * PS, -5 * PS - 2.5 * 0.80 * 100 * PS, False)]  # 20% low, READY low: not counted
    errors, counted, failures = figures.first_pair_errors(pairs, intercepts)
    assert errors == pytest.approx([10.0, -1.0, -20.0], abs=1e-6)
    assert counted == pytest.approx([10.0, -1.0], abs=1e-6)
    assert failures == 1
    _, _, failures = figures.first_pair_errors(pairs[::-1], intercepts)
    assert failures == 1


def supply_waves(currents, bias_pin=0.77, drop=None):
    """Supply currents that step where n changes, at the second CLK fall after the GAIN
    pins, and IBIAS at 10 uA."""
    pairs, changes, cycles = amplify_schedule()
    time = np.arange(cycles * 20 + 1) * PERIOD / 20
    supply = np.zeros_like(time)
    for moment, code in changes:
        supply[time >= moment + 1.75 * PERIOD] = -currents[code]
    waves = {"time": time, "i(vsupply)": supply, "v(ibias)": np.full_like(time, bias_pin),
             "i(vbias_supply)": np.full_like(time, -10e-6)}
    if drop:
        del waves[drop]
    return waves, pairs


@pytest.mark.parametrize("worst", [1, 5])
def test_code_powers_known(worst):
    currents = {code: 700e-6 + 10e-6 * code for code in range(8)}
    currents[worst] = 900e-6
    waves, pairs = supply_waves(currents)
    powers = figures.code_powers(waves, VDD, pairs)
    assert set(powers) == set(range(8))
    for code, current in currents.items():
        assert powers[code] == pytest.approx((current * VDD + 10e-6 * 0.77) * 1e3, rel=1e-6)
    assert max(powers, key=powers.get) == worst


@pytest.mark.parametrize("missing", ["i(vsupply)", "v(ibias)", "i(vbias_supply)"])
def test_macro_power_missing_column_fails(missing):
    waves, pairs = supply_waves({code: 800e-6 for code in range(8)}, drop=missing)
    with pytest.raises(EdgeError):
        figures.code_powers(waves, VDD, pairs)


def test_macro_power_outside_waveform_fails():
    waves, _ = supply_waves({code: 800e-6 for code in range(8)})
    with pytest.raises(EdgeError):
        figures.macro_power(waves, VDD, waves["time"][-1] - PERIOD, waves["time"][-1] + PERIOD)
