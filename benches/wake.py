"""Figures of the wake bench from the waveforms that it writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from stimulus import PERIOD, wake_schedule  # noqa: E402
from tools.edges import EdgeError, intervals, read_wrdata  # noqa: E402

NOMINAL_GAIN = 2.5
LIMIT_PCT = 3


def figures(waves, vdd):
    pairs, (pd_start, pd_end), _ = wake_schedule()
    time = waves["time"]
    if time[-1] < pd_end:
        raise EdgeError(f"the waveform ends at {time[-1] * 1e6:.3f} us, inside power-down")
    windows = [(cycle * PERIOD + 10e-9, cycle * PERIOD + 60e-9) for cycle, _ in pairs]
    inputs = intervals(waves, "v(ina)", "v(inb)", windows, vdd / 2)
    outputs = intervals(waves, "v(outa)", "v(outb)", windows, vdd / 2)

    # gain of each pair of neighbouring input pairs; settled from the first that stays within the limit
    gains = (outputs[1:] - outputs[:-1]) / (inputs[1:] - inputs[:-1])
    errors = 100 * np.abs(gains / NOMINAL_GAIN - 1)
    settled = None
    for index in range(len(errors)):
        if np.all(errors[index:] <= LIMIT_PCT):
            settled = index
            break
    if settled is None:
        wake_us = float("inf")
    else:
        wake_us = (windows[settled + 1][1] - pd_end) * 1e6

    # supply current over the second half of power-down
    inside = (time >= pd_start + (pd_end - pd_start) / 2) & (time <= pd_end - PERIOD)
    current = -np.trapezoid(waves["i(vsupply)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])

    control = waves["v(xdut.vctrl)"]
    at = lambda moment: float(np.interp(moment, time, control))  # noqa: E731
    return {
        "wake_us": wake_us,
        "wake_gain_error_pct": float(errors[-1]),
        "pd_current_ua": current * 1e6,
        "vctrl_entry_step_mv": (at(pd_start + 2 * PERIOD) - at(pd_start)) * 1e3,
        "vctrl_droop_mv": (at(pd_end) - at(pd_start + 2 * PERIOD)) * 1e3,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        result = figures(read_wrdata(folder / "wake.txt"), vdd)
    except EdgeError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
