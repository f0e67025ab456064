"""Figures of the amplify and linearity benches from the waveforms that they write."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from stimulus import PERIOD, amplify_schedule, linearity_schedule  # noqa: E402
from tools.edges import EdgeError, crossings, deviation_pct, fit, intervals, read_wrdata  # noqa: E402

NOMINAL = {code: 1 + (code if 1 <= code <= 5 else 3) / 2 for code in range(8)}


def measure(waves, vdd, schedule):
    """Input and output intervals and codes of every pair, after checking that READY held."""
    half = vdd / 2
    pairs, _, _ = schedule
    windows = [(cycle * PERIOD + 10e-9, cycle * PERIOD + 60e-9) for cycle, _, _ in pairs]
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


def amplify(waves, vdd):
    inputs, outputs, codes, windows, ready_us = measure(waves, vdd, amplify_schedule())
    errors = {}
    for code in dict.fromkeys(codes):
        chosen = codes == code
        slope, _ = fit(inputs[chosen], outputs[chosen])
        errors[int(code)] = 100 * (slope / NOMINAL[int(code)] - 1)

    # supply power over the first block, which amplifies every cycle
    time = waves["time"]
    start, end = windows[0][0] - 10e-9, windows[7][0] - 10e-9 + PERIOD
    inside = (time >= start) & (time <= end)
    current = -np.trapezoid(waves["i(vsupply)"][inside], time[inside]) / (end - start)

    result = {
        "ready_us": ready_us,
        "ready_gain_error_pct": abs(errors[int(codes[0])]),
        "gain_error_pct": abs(errors[3]),
        "worst_setting_error_pct": max(abs(value) for value in errors.values()),
        "power_mw": current * vdd * 1e3,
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


BENCHES = {"amplify": amplify, "linearity": linearity}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: sweep.py {'|'.join(BENCHES)}", file=sys.stderr)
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
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
