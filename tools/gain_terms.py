"""Gain error at codes 1, 3 and 5 as the sum of its terms, from the block benches of one corner.

    make gain-terms CORNER=tt [WHOLE=build/signoff/tda]

Conversion and step come from the core bench (stiff bias fixture), the DAC ratio and the lock
from the terms bench (the loop's own blocks, locked), and the bias kicks from the kicks bench
as a bound: the largest movement of a bias during a ramp times the starve's gm/ID, weighted as
the DAC and lock terms are. With WHOLE, the whole circuit's gain error of each code is read from
the amplify runs under that folder and set beside the sum.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = (1, 3, 5)
BUDGET_PCT = {"conversion": 0.5, "dac": 0.4, "lock": 0.3}


def figures(path):
    if not path.exists():
        raise SystemExit(f"{path} is missing: run its block bench first")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.M)}


def need(found, name, path):
    if name not in found:
        raise SystemExit(f"{path} has no figure {name}")
    return found[name]


def whole_circuit(folder, corner):
    """codeN_error_pct of the amplify run at this corner, from the run logs under folder."""
    logs = [path for path in Path(folder).glob("**/amplify/*/post.log") if path.parent.name.split("_")[0] == corner]
    if len(logs) != 1:
        raise SystemExit(f"expected one amplify run at {corner} under {folder}, found {len(logs)}")
    found = figures(logs[0])
    return {code: need(found, f"code{code}_error_pct", logs[0]) for code in CODES}, logs[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    parser.add_argument("--whole", help="folder of a signoff run with the amplify bench")
    arguments = parser.parse_args()

    blocks = ROOT / "build" / "blocks"
    paths = {bench: blocks / bench / arguments.corner / "run.log" for bench in ("core", "terms", "kicks")}
    found = {bench: figures(path) for bench, path in paths.items()}
    whole, source = whole_circuit(arguments.whole, arguments.corner) if arguments.whole else (None, None)

    kick_mv = max(abs(need(found["kicks"], name, paths["kicks"])) for name in ("kicks_vctrl_mv", "kicks_vgain_mv", "kicks_vref_mv"))
    header = f"{'code':>4} {'conversion':>10} {'step':>7} {'dac':>7} {'lock':>7} {'kicks':>7} {'sum':>7}"
    print(f"gain terms at {arguments.corner}, in % of gain (kicks: bound, not in the sum)")
    print(header + (f" {'whole':>7} {'diff':>7}" if whole else ""))
    worst = 0.0
    for code in CODES:
        terms = {
            "conversion": need(found["core"], f"conversion_term_pct_code{code}", paths["core"]),
            "step": need(found["core"], f"step_term_pct_code{code}", paths["core"]),
            "dac": need(found["terms"], f"dac_term_pct_code{code}", paths["terms"]),
            "lock": need(found["terms"], f"lock_term_pct_code{code}", paths["terms"]),
        }
        gm_over_id = need(found["terms"], f"starve_gm_over_id_code{code}", paths["terms"])
        kicks = 100 * gm_over_id * kick_mv * 1e-3 * code / (code + 2)
        total = sum(terms.values())
        line = f"{code:>4} {terms['conversion']:>10.3f} {terms['step']:>7.3f} {terms['dac']:>7.3f} {terms['lock']:>7.3f} {kicks:>7.3f} {total:>7.3f}"
        if whole:
            difference = total - whole[code]
            worst = max(worst, abs(difference))
            line += f" {whole[code]:>7.3f} {difference:>7.3f}"
        print(line)
        for name, budget in BUDGET_PCT.items():
            if abs(terms[name]) > budget:
                print(f"  code {code}: {name} term {terms[name]:.3f}% is over its budget of {budget}%")
    if whole:
        print(f"whole circuit from {source.relative_to(ROOT) if source.is_relative_to(ROOT) else source}")
        print(f"terms_agreement_pct = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
