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
            errors.append(100 * abs(gain / NOMINAL_GAIN - 1))
    errors = np.array(errors)
    settled = next((index for index in range(len(errors)) if np.all(errors[index:] <= LIMIT_PCT)), None)
    if settled is None:
        # no wake time exists; the figure is left out, so its row reads as not measured
        print(f"wake: the gain is not within {LIMIT_PCT}% at the end of the run, "
              f"errors {errors.round(2)} %, so wake_us is not printed", file=sys.stderr)
        wake_us = None
    else:
        wake_us = (windows[settled + 1][1] - pd_end) * 1e6

    # supply current over the second half of power-down
    inside = (time >= pd_start + (pd_end - pd_start) / 2) & (time <= pd_end - PERIOD)
    current = -np.trapezoid(waves["i(vsupply)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])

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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        result = figures(read_wrdata(folder / "wake.txt"), vdd)
    except EdgeError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if value is not None:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
