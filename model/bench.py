"""Model bench: parameters from block simulations at the corner, the model against the
transistors at setting 2.5, the +-250 ps sweep and the start-up and wake records.

Run by signoff as a command bench, from the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER set. Prints the bench's figures as
"name = number"; exits non-zero when a simulation fails or a result is missing.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/tda_ctrl.sv", ROOT / "model/tda_model.sv", ROOT / "model/tda_model_tb.sv"]


def stop(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    with open(log, "w") as handle:
        return subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)


def finish(process, log, what):
    if process.wait() != 0:
        tail = Path(log).read_text().strip().splitlines()[-3:]
        stop(f"{what} failed (exit {process.returncode}, {log}): {' | '.join(tail)}")


def read_number(path, name):
    text = Path(path).read_text() if Path(path).exists() else ""
    found = re.findall(rf"^{name} +(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        stop(f"{path} has no single line '{name} VALUE'")
    try:
        return float(found[0])
    except ValueError:
        stop(f"{path}: '{found[0]}' is not a number")


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            stop(f"{name} is not set: run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    params = folder / "model.params"
    transistor = folder / "transistor_gain.txt"

    # block simulations and the transistor run side by side
    extraction = run([sys.executable, "model/extract.py", "--out", str(params)], folder / "extract.log")
    gain_run = run([sys.executable, "model/transistor_gain.py", "--out", str(transistor)],
                   folder / "transistor_gain.log")
    compiled = folder / "model_tb.vvp"
    compile_run = run(["iverilog", "-g2012", "-o", str(compiled)] + [str(s) for s in SOURCES],
                      folder / "compile.log")
    finish(compile_run, folder / "compile.log", "iverilog")
    finish(extraction, folder / "extract.log", "parameter extraction")

    # model
    model_log = folder / "model.log"
    finish(run(["vvp", "-n", str(compiled), f"+model_params={params}"], model_log), model_log, "model run")
    model_gain = read_number(model_log, "model_gain")
    linearity = read_number(model_log, "linearity_pct")
    failures = read_number(model_log, "record_failures")
    listed = len(set(re.findall(r"^FAIL record (\d+):", model_log.read_text(), re.MULTILINE)))
    if listed < failures:
        stop(f"{model_log} counts {failures:.0f} failed records and lists {listed}")

    finish(gain_run, folder / "transistor_gain.log", "transistor gain run")
    transistor_gain = read_number(transistor, "gain")

    for line in model_log.read_text().splitlines():
        if line.startswith("FAIL") or line.startswith("linearity code"):
            print(line)
    print(f"model_gain = {model_gain:.5f}")
    print(f"transistor_gain = {transistor_gain:.5f}")
    print(f"gain_agreement_pct = {100 * abs(model_gain / transistor_gain - 1):.4f}")
    print(f"linearity_250_pct = {linearity:.4f}")
    print(f"record_failures = {failures:.0f}")


if __name__ == "__main__":
    main()
