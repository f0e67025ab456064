"""Figures of the whole-circuit benches (amplify, linearity, wake and the review decks) from the waveforms that they write."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from stimulus import (EDGE, PERIOD, amplify_schedule, linearity_schedule, review_enable_schedule,  # noqa: E402
                      review_search_schedule, wake_schedule)
from tools.edges import EdgeError, crossings, deviation_pct, fit, intervals, read_wrdata  # noqa: E402

NOMINAL = {code: 1 + (code if 1 <= code <= 5 else 3) / 2 for code in range(8)}


def pair_windows(cycles):
    """Time window around the input pair of each cycle, clear of the replica edges."""
    return [(cycle * PERIOD + 10e-9, cycle * PERIOD + 60e-9) for cycle in cycles]


def measure(waves, vdd, schedule):
    """Input and output intervals and codes of every pair, after checking that READY held."""
    half = vdd / 2
    pairs, _, _ = schedule
    windows = pair_windows(cycle for cycle, _, _ in pairs)
    inputs = intervals(waves, "v(ina)", "v(inb)", windows, half)
    outputs = intervals(waves, "v(outa)", "v(outb)", windows, half)

    time = waves["time"]
    enable = crossings(time, waves["v(en)"], half)
    ready = crossings(time, waves["v(ready)"], half)
    if not enable.size or not ready.size:
        raise EdgeError("EN or READY never rises")
    if ready[0] > windows[0][0]:
        raise EdgeError(f"READY rises at {ready[0] * 1e6:.3f} us, after the first input pair")
    falls = crossings(time, waves["v(ready)"], half, rising=False)
    if np.any(falls > ready[0]):
        raise EdgeError(f"READY falls at {falls[falls > ready[0]][0] * 1e6:.3f} us")
    codes = np.array([code for _, code, _ in pairs])
    return inputs, outputs, codes, windows, (ready[0] - enable[0]) * 1e6


def supply_current(waves, start, end):
    """Mean current drawn from the supply between two times."""
    time = waves["time"]
    inside = (time >= start) & (time <= end)
    return -np.trapezoid(waves["i(vsupply)"][inside], time[inside]) / (end - start)


def amplify(waves, vdd):
    inputs, outputs, codes, windows, ready_us = measure(waves, vdd, amplify_schedule())
    errors = {}
    for code in dict.fromkeys(codes):
        chosen = codes == code
        slope, _ = fit(inputs[chosen], outputs[chosen])
        errors[int(code)] = 100 * (slope / NOMINAL[int(code)] - 1)

    # supply power over the first block, which amplifies every cycle, and over the two
    # whole cycles without input pairs after the first code change (3 to 0, both n = 3)
    time = waves["time"]
    start, end = windows[0][0] - 10e-9, windows[7][0] - 10e-9 + PERIOD
    current = supply_current(waves, start, end)
    _, changes, _ = amplify_schedule()
    idle_start = changes[1][0] + PERIOD / 2
    idle_current = supply_current(waves, idle_start, idle_start + 2 * PERIOD)

    result = {
        "ready_us": ready_us,
        "ready_gain_error_pct": abs(errors[int(codes[0])]),
        "gain_error_pct": abs(errors[3]),
        "worst_setting_error_pct": max(abs(value) for value in errors.values()),
        "power_mw": current * vdd * 1e3,
        "idle_power_mw": idle_current * vdd * 1e3,
    }
    for code, value in errors.items():
        result[f"code{code}_error_pct"] = value
    return result


def linearity(waves, vdd):
    inputs, outputs, codes, _, _ = measure(waves, vdd, linearity_schedule())
    result = {}
    for code in dict.fromkeys(codes):
        chosen = codes == code
        result[f"code{code}_deviation_pct"] = deviation_pct(inputs[chosen], outputs[chosen])
    result["deviation_pct"] = max(result.values())
    return result


WAKE_GAIN = NOMINAL[3]
WAKE_LIMIT_PCT = 3


def wake(waves, vdd):
    pairs, (pd_start, pd_end), _ = wake_schedule()
    time = waves["time"]
    if time[-1] < pd_end:
        raise EdgeError(f"the waveform ends at {time[-1] * 1e6:.3f} us, inside power-down")
    windows = pair_windows(cycle for cycle, _ in pairs)
    if time[-1] < windows[-1][1]:
        raise EdgeError(f"the waveform ends at {time[-1] * 1e6:.3f} us, before the last input pair")

    # a pair before the amplifier is awake gives no output edge, and counts as not settled
    measured = []
    for window in windows:
        try:
            inputs = intervals(waves, "v(ina)", "v(inb)", [window], vdd / 2)[0]
            outputs = intervals(waves, "v(outa)", "v(outb)", [window], vdd / 2)[0]
        except EdgeError:
            measured.append(None)
        else:
            measured.append((inputs, outputs))

    # gain of neighbouring input pairs; settled from the first that stays within the limit
    errors = []
    for before, after in zip(measured[:-1], measured[1:]):
        if before is None or after is None or after[0] == before[0]:
            errors.append(float("inf"))
        else:
            gain = (after[1] - before[1]) / (after[0] - before[0])
            errors.append(100 * abs(gain / WAKE_GAIN - 1))
    errors = np.array(errors)
    settled = next((index for index in range(len(errors)) if np.all(errors[index:] <= WAKE_LIMIT_PCT)), None)
    if settled is None:
        # no wake time exists; the figure is left out, so its row reads as not measured
        print(f"wake: the gain is not within {WAKE_LIMIT_PCT}% at the end of the run, "
              f"errors {errors.round(2)} %, so wake_us is not printed", file=sys.stderr)
        wake_us = None
    else:
        wake_us = (windows[settled + 1][1] - pd_end) * 1e6

    # supply current over the second half of power-down
    current = supply_current(waves, pd_start + (pd_end - pd_start) / 2, pd_end - PERIOD)

    # Vctrl at the same phase of the cycle: before power-down, once the hold switch has
    # opened, and after wake before tracking resumes. Between the last two the footers
    # are off, which lifts Vctrl by about 0.2 V until they are on again.
    control = waves["v(xdut.vctrl)"]
    at = lambda moment: float(np.interp(moment, time, control))  # noqa: E731
    before = at(pd_start - PERIOD)
    return {
        "wake_us": wake_us,
        "wake_gain_error_pct": float(errors[-1]),
        "pd_current_ua": current * 1e6,
        "vctrl_entry_step_mv": (at(pd_start + 2 * PERIOD) - before) * 1e3,
        "vctrl_sleep_change_mv": (at(pd_end + 5 * PERIOD) - before) * 1e3,
    }


def review(waves, vdd, schedule):
    """Power-down before calibration: READY stays low asleep, wake runs the whole search."""
    pairs, (pd_start, pd_end), _ = schedule
    half = vdd / 2
    time = waves["time"]
    windows = pair_windows(cycle for cycle, _ in pairs)
    if time[-1] < windows[-1][1]:
        raise EdgeError(f"the waveform ends at {time[-1] * 1e6:.3f} us, before the last input pair")

    ready = crossings(time, waves["v(ready)"], half)
    wake = pd_end + EDGE / 2
    after = ready[ready > wake]
    if not after.size:
        raise EdgeError("READY never rises after wake")
    if after[0] > windows[0][0]:
        raise EdgeError(f"READY rises at {after[0] * 1e6:.3f} us, after the first input pair")

    # preset connection once the logic has seen PD (two synchroniser cycles and one more)
    connect = waves["v(xdut.connect)"] > half
    asleep = (time > pd_start + 3 * PERIOD) & (time < pd_end)
    step = np.diff(time, append=time[-1])

    inputs = intervals(waves, "v(ina)", "v(inb)", windows, half)
    outputs = intervals(waves, "v(outa)", "v(outb)", windows, half)
    slope, _ = fit(inputs, outputs)
    return {
        "ready_rises_asleep": float(np.count_nonzero(ready < wake)),
        "ready_after_wake_us": (after[0] - pd_end) * 1e6,
        "connect_asleep_ns": float(np.sum(step[connect & asleep])) * 1e9,
        "connect_after_wake": float(np.any(connect[time > wake])),
        "gain_error_pct": 100 * (slope / NOMINAL[3] - 1),
    }


BENCHES = {"amplify": amplify, "linearity": linearity, "wake": wake,
           "review_search": lambda waves, vdd: review(waves, vdd, review_search_schedule()),
           "review_enable": lambda waves, vdd: review(waves, vdd, review_enable_schedule())}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: figures.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = sys.argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        result = BENCHES[bench](read_wrdata(folder / f"{bench}.txt"), vdd)
    except EdgeError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if value is not None:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
