"""The model stops with a clear error on a missing or bad parameter file, and never runs
on defaults. Each bad file is model/nominal.params with one change."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "model/nominal.params"
SOURCES = ["rtl/tda_ctrl.sv", "model/tda_model.sv", "tests/logic/tda_ctrl_tb.sv"]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    compiled = tmp_path_factory.mktemp("model") / "tda_ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled)] + SOURCES, cwd=ROOT, check=True)
    return compiled


def run(bench, *arguments):
    result = subprocess.run(["vvp", "-n", str(bench)] + list(arguments), cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def changed(tmp_path, edit):
    path = tmp_path / "bad.params"
    path.write_text(edit(NOMINAL.read_text()))
    return path


def test_no_file_given(bench):
    status, output = run(bench)
    assert status != 0 and "no parameter file" in output
    assert "failures =" not in output


def test_missing_file(bench, tmp_path):
    status, output = run(bench, f"+model_params={tmp_path / 'absent.params'}")
    assert status != 0 and "cannot open parameter file" in output


CASES = {
    "value with a unit": (lambda text: re.sub(r"^cx_ff (\S+)", r"cx_ff \1fF", text, flags=re.M),
                          "is not 'name value'"),
    "value missing": (lambda text: re.sub(r"^alpha .*$", "alpha", text, flags=re.M), "is not 'name value'"),
    "key missing": (lambda text: re.sub(r"^iref_ua .*\n", "", text, flags=re.M), "has no parameter iref_ua"),
    "key twice": (lambda text: text + "vm_v 0.9\n", "given twice"),
    "unknown key": (lambda text: text + "vm_volts 0.9\n", "unknown parameter vm_volts"),
    "truncated": (lambda text: text[: len(text) // 2].rsplit("\n", 1)[0] + "\n", "has no parameter"),
    "Ic table falling": (lambda text: re.sub(r"^ic_ua_7 .*$", "ic_ua_7 0.001", text, flags=re.M),
                         "must rise with Vctrl"),
}


@pytest.mark.parametrize("case", sorted(CASES))
def test_bad_file_stops(bench, tmp_path, case):
    edit, message = CASES[case]
    status, output = run(bench, f"+model_params={changed(tmp_path, edit)}")
    assert status != 0, output
    assert message in output, output
    assert "failures =" not in output
