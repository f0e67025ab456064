import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import figures  # noqa: E402
from stimulus import PERIOD, wake_schedule  # noqa: E402
from test_figures import VDD, pulses, waves_of  # noqa: E402
from tools.datasheet_plots import RunError, check_printed, check_wake_pairs, wake_pairs  # noqa: E402


def wake_run(gains):
    """Wake pairs with a known gain each; a gain of None leaves the pair without output edges."""
    pairs, (_, pd_end), cycles = wake_schedule()
    ina, inb, outa, outb = [], [], [], []
    for (cycle, interval), gain in zip(pairs, gains):
        start = cycle * PERIOD + 20e-9
        ina.append(start + max(0.0, -interval))
        inb.append(start + max(0.0, interval))
        if gain is not None:
            output = gain * interval
            outa.append(start + 1e-9 + max(0.0, -output))
            outb.append(start + 1e-9 + max(0.0, output))
    waves = waves_of({"v(ina)": pulses(ina), "v(inb)": pulses(inb), "v(outa)": pulses(outa), "v(outb)": pulses(outb),
                      "v(xdut.vctrl)": [(0.0, 0.8), (cycles * PERIOD, 0.8)],
                      "i(vsupply)": [(0.0, -1e-6), (cycles * PERIOD, -1e-6)]},
                     cycles * PERIOD)
    return SimpleNamespace(waves=waves, vdd=VDD, folder=Path("case"), printed={})


def test_wake_pairs_give_the_gain_and_the_bench_figures():
    # two pairs asleep, one 10% high, then 1% low to the end
    gains = [None, None, 2.75] + [2.5 * 0.99] * 13
    run = wake_run(gains)
    times, errors = wake_pairs(run)
    assert np.all(np.isinf(errors[:2]))
    # pair 2 at -100 ps and gain 2.75, pair 3 at +100 ps and gain 2.475: (247.5 + 275) / 200 is 4.5% over 2.5
    assert errors[2] == pytest.approx(4.5, abs=0.01)
    assert errors[3:] == pytest.approx(-1.0, abs=0.01)
    assert times[0] == pytest.approx(0.16, abs=1e-6)
    check_wake_pairs(run, times, errors, figures.wake(run.waves, run.vdd))


def test_wake_pairs_that_disagree_with_the_bench_fail():
    run = wake_run([None, None] + [2.5 * 0.99] * 14)
    times, errors = wake_pairs(run)
    result = figures.wake(run.waves, run.vdd)
    with pytest.raises(RunError):
        check_wake_pairs(run, times, errors, dict(result, wake_us=result["wake_us"] + 0.2))
    with pytest.raises(RunError):
        check_wake_pairs(run, times, errors, dict(result, wake_gain_error_pct=2.0))


def test_printed_figures_must_match():
    run = SimpleNamespace(folder=Path("case"), printed={"gain_error_pct": "1.258", "wake_us": "0.96"})
    check_printed(run, {"gain_error_pct": 1.2581, "wake_us": 0.96})
    with pytest.raises(RunError):
        check_printed(run, {"gain_error_pct": 1.259, "wake_us": 0.96})
    with pytest.raises(RunError):
        check_printed(run, {"gain_error_pct": 1.258, "wake_us": 0.96, "pd_current_ua": 6.84})
    with pytest.raises(RunError):
        check_printed(run, {"gain_error_pct": 1.258, "wake_us": None})
