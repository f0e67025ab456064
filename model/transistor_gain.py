"""Gain at setting 2.5 on transistors, for comparison with the real-number model.

Run from the project's root inside a signoff command bench (SIGNOFF_* set):

    python3 model/transistor_gain.py --out FILE

The loop fixture of the benches (code 3) starts at the corner's DC lock estimate (Vctrl
where half A's Ic equals replica D's In(2)), tracks for a few cycles, then takes eight
input pairs evenly over -100 to +100 ps with 60 ps edges from 200 ohm, one a cycle, 20 ns
after CLK rises, as the offset bench does. The gain is the least-squares slope of dTout
against dTin. FILE gets one line, `gain VALUE`.
"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from simulation import (EDGE, PERIOD, ROOT, EdgeError, Failure, Job, deck, environment, halves_probes,  # noqa: E402
                        lock_estimate_deck, lock_estimate_read, run_jobs)
from tools.edges import fit, intervals, read_wrdata  # noqa: E402

LOOP_FIXTURE = ROOT / "benches" / "loop_fixture.inc"
SETTLE_CYCLES = 3
INPUTS_PS = np.linspace(-100, 100, 8)
INPUT_DELAY = 20e-9
INPUT_WIDTH = 40e-9
NOMINAL_GAIN = 2.5


def input_sources(vdd):
    """INA and INB from 200 ohm: each pair in its own cycle, the later edge by dTin (tB - tA)."""
    first, second = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, interval in enumerate(INPUTS_PS * 1e-12):
        start = (SETTLE_CYCLES + index) * PERIOD + INPUT_DELAY
        for points, delay in ((first, max(0.0, -interval)), (second, max(0.0, interval))):
            points += [(start + delay, 0.0), (start + delay + EDGE, vdd),
                       (start + INPUT_WIDTH, vdd), (start + INPUT_WIDTH + EDGE, 0.0)]
    text = []
    for name, points in (("ina", first), ("inb", second)):
        words = " ".join(f"{t:.9e} {v}" for t, v in points)
        text += [f"v{name} {name}_source 0 PWL({words})", f"r{name} {name}_source {name} 200"]
    return "\n".join(text) + "\n"


def gain_deck(env, done):
    cycles = SETTLE_CYCLES + len(INPUTS_PS)
    body = input_sources(env["vdd"]) + f".include {LOOP_FIXTURE}\n.ic v(vctrl)={done['lock_estimate']:.6f}\n"
    control = f"""save v(ina) v(inb) v(outa) v(outb) v(ref) v(fb) v(vctrl)
tran 1n {cycles * PERIOD:.4e}
wrdata gain.txt v(ina) v(inb) v(outa) v(outb) v(ref) v(fb) v(vctrl)"""
    return deck("transistor gain: loop fixture at code 3 from the lock estimate, eight pairs over +-100 ps",
                env["header"], env["netlist"], body, control)


def gain_read(folder, log, done):
    waves = read_wrdata(folder / "gain.txt")
    vdd = float(np.max(waves["v(ina)"]))
    cycles = range(SETTLE_CYCLES, SETTLE_CYCLES + len(INPUTS_PS))
    windows = [(cycle * PERIOD + 10e-9, cycle * PERIOD + 60e-9) for cycle in cycles]
    inputs = intervals(waves, "v(ina)", "v(inb)", windows, vdd / 2)
    outputs = intervals(waves, "v(outa)", "v(outb)", windows, vdd / 2)
    replicas = intervals(waves, "v(ref)", "v(fb)", [(c * PERIOD + 0.5e-9, c * PERIOD + 20e-9) for c in cycles], vdd / 2)
    slope, intercept = fit(inputs, outputs)
    return {"gain": slope, "intercept_ps": intercept * 1e12, "inputs_ps": inputs * 1e12,
            "outputs_ps": outputs * 1e12, "replica_ps": replicas * 1e12}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="file for the line 'gain VALUE'")
    arguments = parser.parse_args()
    started = time.time()

    env = environment()
    probes = halves_probes(env["netlist"])
    jobs = [Job("lock_estimate", lambda done: lock_estimate_deck(env, probes), lock_estimate_read),
            Job("gain", lambda done: gain_deck(env, done), gain_read, needs=["lock_estimate"])]
    result = run_jobs(jobs, Path(env["dir"]) / "transistor_gain", parallel=1)["gain"]
    gain = result["gain"]
    if not 0.5 * NOMINAL_GAIN < gain < 1.5 * NOMINAL_GAIN:
        raise Failure(f"gain {gain:.4f} is far from {NOMINAL_GAIN}: the run did not amplify")
    Path(arguments.out).write_text(f"gain {gain:.6f}\n")
    print(f"transistor_gain: corner {env['corner']}, gain {gain:.5f} ({100 * (gain / NOMINAL_GAIN - 1):+.3f}% of 2.5), "
          f"dTin {np.round(result['inputs_ps'], 2).tolist()} ps, "
          f"dTout {np.round(result['outputs_ps'], 2).tolist()} ps, "
          f"C minus D {np.round(result['replica_ps'], 2).tolist()} ps, {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (Failure, EdgeError, OSError) as error:
        print(f"transistor_gain: {error}", file=sys.stderr)
        sys.exit(1)
    except Exception as error:  # noqa: BLE001
        print(f"transistor_gain: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
