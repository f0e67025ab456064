"""Figures of the whole-circuit benches (amplify, linearity, wake and the review decks) from the waveforms that they write."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from stimulus import (CHANGE_CYCLES, CHANGE_PHASE, EDGE, PERIOD, amplify_schedule, linearity_schedule,  # noqa: E402
                      offset_schedule, review_enable_schedule, review_search_schedule, wake_schedule)
from tools.edges import EdgeError, crossings, deviation_pct, fit, intervals, read_wrdata  # noqa: E402

NOMINAL = {code: 1 + (code if 1 <= code <= 5 else 3) / 2 for code in range(8)}


def pair_windows(cycles):
    """Time window around the input pair of each cycle, clear of the replica edges."""
    return [(cycle * PERIOD + 10e-9, cycle * PERIOD + 60e-9) for cycle in cycles]


def level_at(waves, name, moment):
    return float(np.interp(moment, waves["time"], waves[name]))


def measure(waves, vdd, schedule):
    """Intervals of every input pair, after checking READY: high before the first pair and at every fitted pair.

    Returns the fitted pairs' inputs, outputs, codes and windows, the first pairs after the
    code changes as (code, input, output, READY high), and the enable-to-READY time in us."""
    half = vdd / 2
    pairs, _, _ = schedule
    windows = pair_windows(cycle for cycle, _, _, _ in pairs)
    inputs = intervals(waves, "v(ina)", "v(inb)", windows, half)
    outputs = intervals(waves, "v(outa)", "v(outb)", windows, half)

    time = waves["time"]
    enable = crossings(time, waves["v(en)"], half)
    ready = crossings(time, waves["v(ready)"], half)
    if not enable.size or not ready.size:
        raise EdgeError("EN or READY never rises")
    if ready[0] > windows[0][0]:
        raise EdgeError(f"READY rises at {ready[0] * 1e6:.3f} us, after the first input pair")

    # READY is sampled at the input edges, 20 ns into the cycle, away from its own change
    ready_high = np.array([level_at(waves, "v(ready)", start + 10e-9) > half for start, _ in windows])
    first = np.array([is_first for _, _, _, is_first in pairs])
    if not np.all(ready_high[~first]):
        index = np.flatnonzero(~ready_high & ~first)[0]
        raise EdgeError(f"READY is low at the fitted pair of cycle {pairs[index][0]}")
    codes = np.array([code for _, code, _, _ in pairs])
    first_pairs = [(int(codes[k]), inputs[k], outputs[k], bool(ready_high[k])) for k in np.flatnonzero(first)]
    return (inputs[~first], outputs[~first], codes[~first], [w for w, f in zip(windows, first) if not f],
            first_pairs, (ready[0] - enable[0]) * 1e6)


def mean_over(time, values, start, end):
    """Time average of a waveform between two times, the ends interpolated."""
    inside = (time > start) & (time < end)
    times = np.concatenate([[start], time[inside], [end]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]])
    return np.trapezoid(samples, times) / (end - start)


def supply_current(waves, start, end):
    """Mean current drawn from the supply between two times."""
    return -mean_over(waves["time"], waves["i(vsupply)"], start, end)


def macro_power(waves, vdd, start, end):
    """Mean power into the macro between two times: the VDD pin, and IBIAS, whose source
    sits on a supply of its own, so the pin's voltage times its current."""
    for name in ("i(vsupply)", "v(ibias)", "i(vbias_supply)"):
        if name not in waves:
            raise EdgeError(f"the waveform has no {name}")
    time = waves["time"]
    if start < time[0] or end > time[-1]:
        raise EdgeError(f"the power window {start * 1e6:.3f} to {end * 1e6:.3f} us is outside the waveform")
    bias_power = -mean_over(time, waves["v(ibias)"] * waves["i(vbias_supply)"], start, end)
    return supply_current(waves, start, end) * vdd + bias_power


def code_powers(waves, vdd, pairs):
    """Power into the macro at each code in mW, over the whole cycles of that code's
    fitted pairs, which start once the change has settled."""
    cycles = {}
    for cycle, code, _, first in pairs:
        if not first:
            cycles.setdefault(code, []).append(cycle)
    powers = {}
    for code, chosen in cycles.items():
        if np.any(np.diff(chosen) != 1):
            raise EdgeError(f"the fitted pairs of code {code} are not in successive cycles")
        powers[code] = macro_power(waves, vdd, chosen[0] * PERIOD, (chosen[-1] + 1) * PERIOD) * 1e3
    return powers


CODE_CHANGE_LIMIT_PCT = 3


def first_pair_errors(first_pairs, intercepts):
    """Gain error of each first pair after a code change, taken against the new code's fitted
    intercept; those with READY high, and how many of those miss the limit."""
    errors = [100 * ((output - intercepts[code]) / interval / NOMINAL[code] - 1) for code, interval, output, _ in first_pairs]
    counted = [value for value, (_, _, _, high) in zip(errors, first_pairs) if high]
    return errors, counted, sum(abs(value) > CODE_CHANGE_LIMIT_PCT for value in counted)


def amplify(waves, vdd):
    inputs, outputs, codes, _, first_pairs, ready_us = measure(waves, vdd, amplify_schedule())
    errors, lines = {}, {}
    for code in dict.fromkeys(codes):
        chosen = codes == code
        slope, intercept = fit(inputs[chosen], outputs[chosen])
        errors[int(code)] = 100 * (slope / NOMINAL[int(code)] - 1)
        lines[int(code)] = intercept

    first_errors, change_errors, failures = first_pair_errors(first_pairs, lines)

    # power at each code, amplifying every cycle, and over the two whole cycles without
    # input pairs after the first code change (3 to 0, both n = 3)
    pairs, changes, _ = amplify_schedule()
    powers = code_powers(waves, vdd, pairs)
    worst = max(powers, key=powers.get)
    idle_start = changes[1][0] + (1 - CHANGE_PHASE) * PERIOD
    idle_power = macro_power(waves, vdd, idle_start, idle_start + CHANGE_CYCLES * PERIOD)

    result = {
        "ready_us": ready_us,
        "ready_gain_error_pct": abs(errors[int(codes[0])]),
        "gain_error_pct": abs(errors[3]),
        "worst_setting_error_pct": max(abs(value) for value in errors.values()),
        "power_mw": powers[worst],
        "power_code": float(worst),
        "idle_power_mw": idle_power * 1e3,
        "code_change_failures": float(failures),
        "code_change_ready_low": float(sum(not high for _, _, _, high in first_pairs)),
        "code_change_error_pct": max((abs(value) for value in change_errors), default=None),
        "first_pair_error_pct": max(abs(value) for value in first_errors),
    }
    for code, value in errors.items():
        result[f"code{code}_error_pct"] = value
    for code, value in powers.items():
        result[f"code{code}_power_mw"] = value
    return result


def linearity(waves, vdd):
    inputs, outputs, codes, _, _, _ = measure(waves, vdd, linearity_schedule())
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


def offset(waves, vdd):
    """Input-referred offset from the zero-input pairs, and the gain error from the others, at the fixture's code."""
    pairs, _ = offset_schedule()
    # signoff passes a swept parameter as a float ("1.0")
    setting = float(os.environ.get("SIGNOFF_CODE", "3"))
    code = int(setting)
    if code != setting or code not in NOMINAL:
        raise EdgeError(f"code {setting} is not one of the gain codes")
    gain = NOMINAL[code]
    windows = pair_windows(cycle for cycle, _ in pairs)
    inputs = intervals(waves, "v(ina)", "v(inb)", windows, vdd / 2)
    outputs = intervals(waves, "v(outa)", "v(outb)", windows, vdd / 2)
    nominal = np.array([interval for _, interval in pairs]) * 1e12
    zero = nominal == 0
    slope, _ = fit(inputs[~zero], outputs[~zero])
    return {
        "offset_ps": float(np.mean(outputs[zero] - gain * inputs[zero]) / gain * 1e12),
        "gain_error_pct": 100 * (slope / gain - 1),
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


BENCHES = {"amplify": amplify, "linearity": linearity, "offset": offset, "wake": wake,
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
