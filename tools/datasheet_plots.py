"""Datasheet plots from signoff runs of the amplify and wake benches.

    python3 tools/datasheet_plots.py --commit 84432dd --amplify tt=DIR ss=DIR ff=DIR --wake tt=DIR ss=DIR ff=DIR

Each DIR is the folder of `signoff sim signoff/tda.toml BENCH --corner C --out DIR`. The
figures come from the benches' own post script (benches/figures.py) on the runs' waveforms,
and must equal what the post script printed in the run (post.log), or the script fails.
"""

import argparse
import io
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402
from stimulus import PERIOD, amplify_schedule, wake_schedule  # noqa: E402
from tools.edges import EdgeError, fit, intervals, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}
CODE_COLOURS = {1: "tab:purple", 2: "tab:blue", 3: "tab:green", 4: "tab:orange", 5: "tab:red"}
LIMIT_PCT = 3
SIZE_INCHES = (6, 4)
DPI = 100
LARGEST_BYTES = 60_000


class RunError(Exception):
    """A run folder that can't be plotted."""


class Run:
    """One bench run at one corner: its waveforms, supply, temperature and printed figures."""

    def __init__(self, bench, corner, folder):
        self.bench, self.corner = bench, corner
        folders = sorted(path.parent for path in Path(folder).glob(f"spec/{bench}/*/{bench}.txt"))
        if len(folders) != 1:
            raise RunError(f"{folder}: expected one spec/{bench}/*/{bench}.txt, found {len(folders)}")
        self.folder = folders[0]
        if self.folder.name.split("_")[0] != corner:
            raise RunError(f"{self.folder}: a run at {self.folder.name}, given as {corner}")

        deck = (self.folder / "run.sp").read_text()
        supply = re.search(r"^\.param vdd=(\S+)", deck, re.M)
        temperature = re.search(r"^\.temp (\S+)", deck, re.M)
        if not supply or not temperature:
            raise RunError(f"{self.folder}/run.sp: no .param vdd or .temp line")
        self.vdd, self.temp = float(supply.group(1)), float(temperature.group(1))

        self.printed = printed_figures(self.folder / "post.log")
        self.waves = read_wrdata(self.folder / f"{bench}.txt")

    def label(self):
        return f"{self.corner} {self.vdd:g} V {self.temp:g} C"


def printed_figures(path):
    if not path.exists():
        raise RunError(f"{path} is missing: the bench's post script did not run")
    found = dict(re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.M))
    if not found:
        raise RunError(f"{path} holds no figure")
    return found


def check_printed(run, result):
    """Each figure printed by the bench equals the one computed here, at the bench's precision."""
    for name, value in result.items():
        if value is None:
            if name in run.printed:
                raise RunError(f"{run.folder}: {name} is printed as {run.printed[name]}, but none is found here")
            continue
        if name not in run.printed:
            raise RunError(f"{run.folder}: {name} = {value:.4g} here, but the bench printed none")
        if f"{value:.4g}" != run.printed[name]:
            raise RunError(f"{run.folder}: {name} = {value:.4g} here, {run.printed[name]} printed by the bench")


def wake_pairs(run):
    """Gain error of each pair of neighbouring input pairs after wake, as the wake bench reads it,
    with the end of the later pair's window after PD falls (us). A pair without output edges gives inf."""
    pairs, (_, pd_end), _ = wake_schedule()
    windows = figures.pair_windows(cycle for cycle, _ in pairs)
    half = run.vdd / 2
    measured = []
    for window in windows:
        try:
            measured.append((intervals(run.waves, "v(ina)", "v(inb)", [window], half)[0],
                             intervals(run.waves, "v(outa)", "v(outb)", [window], half)[0]))
        except EdgeError:
            measured.append(None)

    errors = []
    for before, after in zip(measured[:-1], measured[1:]):
        if before is None or after is None or after[0] == before[0]:
            errors.append(np.inf)
        else:
            gain = (after[1] - before[1]) / (after[0] - before[0])
            errors.append(100 * (gain / figures.WAKE_GAIN - 1))
    times = np.array([(end - pd_end) * 1e6 for _, end in windows[1:]])
    return times, np.array(errors)


def check_wake_pairs(run, times, errors, result):
    """The pairs give the bench's wake time and last error."""
    magnitude = np.abs(errors)
    settled = next((index for index in range(len(errors)) if np.all(magnitude[index:] <= figures.WAKE_LIMIT_PCT)), None)
    wake_us = None if settled is None else times[settled]
    if (wake_us is None) != (result["wake_us"] is None) or \
            wake_us is not None and f"{wake_us:.4g}" != f"{result['wake_us']:.4g}":
        raise RunError(f"{run.folder}: the pairs settle at {wake_us} us, the bench reads {result['wake_us']}")
    if f"{magnitude[-1]:.4g}" != f"{result['wake_gain_error_pct']:.4g}":
        raise RunError(f"{run.folder}: the last pair is off by {magnitude[-1]:.4g}%, "
                       f"the bench reads {result['wake_gain_error_pct']:.4g}%")


def caption(runs, bench, commit):
    corners = ", ".join(run.label() for run in runs)
    return f"{bench} bench, commit {commit}, {corners}; extracted halves, transistors"


def new_figure(plt, title, note, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, squeeze=False,
                                gridspec_kw={"height_ratios": [3, 1]} if rows == 2 else None)
    figure.text(0.5, 0.975, title, ha="center", va="top", fontsize=10)
    figure.text(0.5, 0.915, note, ha="center", va="top", fontsize=7, color="0.3")
    return figure, [row[0] for row in axes]


def save(figure, path, command):
    """PNG with an adaptive palette, which keeps a line plot near a third of its full-colour size."""
    from PIL import Image
    from PIL.PngImagePlugin import PngInfo

    figure.tight_layout(rect=(0, 0, 1, 0.89))
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    info = PngInfo()
    info.add_text("Source", command)
    image.save(path, optimize=True, pnginfo=info)
    size = path.stat().st_size
    if size > LARGEST_BYTES:
        raise RunError(f"{path} is {size} bytes, over {LARGEST_BYTES}")
    return size


def transfer_plot(plt, run, commit):
    inputs, outputs, codes, _, _, _ = figures.measure(run.waves, run.vdd, amplify_schedule())
    figure, (axis,) = new_figure(plt, "Transfer at every code", caption([run], "amplify", commit))
    span = np.array([-100, 100])
    for code in sorted(set(codes.tolist()), key=lambda code: (code not in CODE_COLOURS, code)):
        chosen = codes == code
        n = code if code in CODE_COLOURS else 3
        colour = CODE_COLOURS[n]
        if code in CODE_COLOURS:
            slope, intercept = fit(inputs[chosen], outputs[chosen])
            axis.plot(span, slope * span + intercept * 1e12, color=colour, linewidth=0.8)
            axis.plot(inputs[chosen] * 1e12, outputs[chosen] * 1e12, "o", color=colour, markersize=4,
                      label=f"code {code} (G {figures.NOMINAL[code]:g}), fitted {slope:.3f}")
        else:
            axis.plot(inputs[chosen] * 1e12, outputs[chosen] * 1e12, "x", color=colour, markersize=5,
                      label=f"code {code} (G {figures.NOMINAL[code]:g})")
    axis.set_xlabel("input interval dTin (ps)")
    axis.set_ylabel("output interval dTout (ps)")
    axis.set_xlim(-110, 110)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=6.5, loc="upper left", ncol=1)
    return figure


def gain_error_plot(plt, runs, results, commit):
    figure, (axis,) = new_figure(plt, "Gain error by code after calibration", caption(runs, "amplify", commit))
    codes = np.arange(8)
    width = 0.8 / len(runs)
    for index, run in enumerate(runs):
        errors = [results[run.corner][f"code{code}_error_pct"] for code in codes]
        axis.bar(codes + (index - (len(runs) - 1) / 2) * width, errors, width, color=COLOURS[run.corner],
                 label=run.label())
    for limit in (-LIMIT_PCT, LIMIT_PCT):
        axis.axhline(limit, color="0.3", linestyle="--", linewidth=0.8)
    axis.axhline(0, color="0.3", linewidth=0.5)
    axis.set_xticks(codes, [f"{code}\nG {figures.NOMINAL[code]:g}" for code in codes], fontsize=7)
    axis.set_xlabel("GAIN code", fontsize=8)
    axis.set_ylabel("gain error (%)")
    axis.text(7.45, LIMIT_PCT, f"limit +-{LIMIT_PCT}%", ha="right", va="bottom", fontsize=7)
    axis.set_ylim(-1.2 * LIMIT_PCT, 1.6 * LIMIT_PCT)
    axis.grid(axis="y", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left", ncol=len(runs))
    return figure


def startup_plot(plt, runs, results, commit):
    figure, (control, ready) = new_figure(plt, "Start-up from enable, loop capacitor discharged",
                                          caption(runs, "amplify", commit), rows=2)
    first_pair = amplify_schedule()[0][0][0] * PERIOD
    for run in runs:
        time = run.waves["time"]
        shown = time <= first_pair
        colour = COLOURS[run.corner]
        ready_us = results[run.corner]["ready_us"]
        control.plot(time[shown] * 1e6, run.waves["v(xdut.vctrl)"][shown], color=colour, linewidth=0.8,
                     label=f"{run.label()}, READY {ready_us:.2f} us after EN")
        ready.plot(time[shown] * 1e6, run.waves["v(ready)"][shown] / run.vdd, color=colour, linewidth=0.8)
    enable = figures.crossings(runs[0].waves["time"], runs[0].waves["v(en)"], runs[0].vdd / 2)[0]
    for axis in (control, ready):
        axis.axvline(enable * 1e6, color="0.3", linestyle=":", linewidth=0.8)
        axis.grid(linewidth=0.3)
    control.text(enable * 1e6, 0.9, " EN", transform=control.get_xaxis_transform(), fontsize=7)

    # zoom on the search and lock; the charge from 0 V runs off the bottom
    locked = [float(np.interp(first_pair, run.waves["time"], run.waves["v(xdut.vctrl)"])) for run in runs]
    control.set_ylim(min(locked) - 0.15, max(locked) + 0.05)
    control.text(0.12, 0.04, "Vctrl rises from 0 V after EN", transform=control.transAxes, fontsize=7)
    control.set_ylabel("Vctrl (V)")
    control.legend(fontsize=7, loc="lower right")
    ready.set_ylabel("READY / VDD", fontsize=8)
    ready.set_ylim(-0.1, 1.1)
    ready.set_xlabel("time (us)")
    ready.set_xlim(0, first_pair * 1e6)
    return figure


def wake_plot(plt, runs, wakes, results, commit):
    figure, (axis,) = new_figure(plt, "Gain after 100 us of power-down, pair by pair",
                                 caption(runs, "wake", commit))
    top = 2.5 * LIMIT_PCT
    for run in runs:
        times, errors = wakes[run.corner]
        colour = COLOURS[run.corner]
        settled = results[run.corner]["wake_us"]
        note = f"within {LIMIT_PCT}% from {settled:.2f} us" if settled is not None else f"not within {LIMIT_PCT}%"
        finite = np.isfinite(errors)
        axis.plot(times[finite], np.clip(errors[finite], -top, top), "o-", color=colour, markersize=3,
                  linewidth=0.8, label=f"{run.label()}, {note}")
        for time, error in zip(times[finite], errors[finite]):
            if abs(error) > top:
                axis.annotate(f"{error:.0f}%", (time, np.sign(error) * top), xytext=(4, 0), textcoords="offset points",
                              va="center", fontsize=7, color=colour)
        if not np.all(finite):
            axis.plot(times[~finite], np.full(np.count_nonzero(~finite), top), "x", color=colour, markersize=5)
    for limit in (-LIMIT_PCT, LIMIT_PCT):
        axis.axhline(limit, color="0.3", linestyle="--", linewidth=0.8)
    axis.set_ylim(-top * 1.05, top * 1.05)
    axis.set_xlabel("end of the later pair's window after PD falls (us)")
    axis.set_ylabel("gain error of neighbouring pairs (%)")
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right",
                title=f"setting 2.5; x: no output edge; clipped at +-{top:g}%", title_fontsize=7)
    return figure


def runs_argument(text):
    corner, _, folder = text.partition("=")
    if corner not in CORNERS or not folder:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=FOLDER with CORNER one of {', '.join(CORNERS)}")
    return corner, folder


def load(bench, pairs):
    corners = [corner for corner, _ in pairs]
    if len(set(corners)) != len(corners):
        raise RunError(f"--{bench} names a corner twice")
    runs = {corner: Run(bench, corner, folder) for corner, folder in pairs}
    return [runs[corner] for corner in CORNERS if corner in runs]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--commit", required=True, help="commit that the runs simulated")
    parser.add_argument("--amplify", nargs="+", type=runs_argument, required=True, metavar="CORNER=FOLDER")
    parser.add_argument("--wake", nargs="+", type=runs_argument, required=True, metavar="CORNER=FOLDER")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    arguments = parser.parse_args()

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("datasheet_plots: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1

    command = (f"made by make datasheet-plots (tools/datasheet_plots.py) from the signoff sim runs "
               f"of amplify and wake of commit {arguments.commit}")
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        amplify = load("amplify", arguments.amplify)
        wake = load("wake", arguments.wake)
        if amplify[0].corner != "tt":
            raise RunError("--amplify needs a run at tt for the transfer")

        results, wakes = {}, {}
        for run in amplify:
            results[run.corner] = figures.amplify(run.waves, run.vdd)
            check_printed(run, results[run.corner])
        wake_results = {}
        for run in wake:
            wake_results[run.corner] = figures.wake(run.waves, run.vdd)
            check_printed(run, wake_results[run.corner])
            wakes[run.corner] = wake_pairs(run)
            check_wake_pairs(run, *wakes[run.corner], wake_results[run.corner])

        plots = {
            "transfer": transfer_plot(plt, amplify[0], arguments.commit),
            "gain_error": gain_error_plot(plt, amplify, results, arguments.commit),
            "startup": startup_plot(plt, amplify, results, arguments.commit),
            "wake": wake_plot(plt, wake, wakes, wake_results, arguments.commit),
        }
        for name, figure in plots.items():
            path = out / f"{name}.png"
            size = save(figure, path, command)
            print(f"{path}: {size} bytes")
    except (RunError, EdgeError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    for runs, found in ((amplify, results), (wake, wake_results)):
        for run in runs:
            print(f"== {run.bench} {run.label()}: {run.folder}")
            for name, value in found[run.corner].items():
                if value is not None:
                    print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
