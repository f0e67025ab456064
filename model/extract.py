"""Parameters of the real-number model at one corner, from short block simulations.

Run from the project's root inside a signoff command bench (SIGNOFF_* set):

    python3 model/extract.py --out FILE

The decks go to $SIGNOFF_DIR/extract/, at most three ngspice runs at once. Every
parameter comes from its own block simulation at the bench's corner, except the
comparator's time offset, which is taken at typical as the product specification's
Model and logic section asks.
"""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from simulation import (EDGE, MOSFET, PERIOD, ROOT, Failure, Job, code_levels, current_expression, deck,  # noqa: E402
                        edge, environment, fixture, halves_probes, lock_estimate_deck, lock_estimate_read, need,
                        read_results, read_wrdata, run_jobs)

LOOP_FIXTURE = ROOT / "benches" / "loop_fixture.inc"
LOOP_START_V = 0.86          # the loop bench's start
LOOP_CYCLES = 20             # the loop bench's length, at most
LOCK_CYCLES = 6
SWEEP_POINTS = 7             # over the preset's range, and the lock point
CLOCK_DELAY = 2e-9           # CLK rises 2 ns into each forced-Vctrl run
PAIR_TIME = 18e-9            # zero-input pair of the lock-point run, 20 ns after CLK rises
COMPARATOR_COPIES = 8
COMPARATOR_SEED = 7
BISECTIONS = 13
LEAD_RANGE = 150e-12
MISMATCH_SPAN = 30e-12
MISMATCH_BISECTIONS = 10


def typical_header(header):
    """The corner's header with transistors, resistors and capacitors at typical, 27 C and 1.8 V."""
    text = Path(header).read_text()
    swaps = [
        (r"parameters_fet_\w+\.spice", "parameters_fet_tt.spice"),
        (r"parameters_res_\w+\.spice", "parameters_res_nom.spice"),
        (r"parameters_cap_\w+\.spice", "parameters_cap_nom.spice"),
        (r"corners/\w+\.spice", "corners/tt.spice"),
        (r"corners/\w+/specialized_cells\.spice", "corners/tt/specialized_cells.spice"),
        (r"rescap/res_\w+?__cap_[a-z]+", "rescap/res_typical__cap_typical"),
        (r"^\.temp\s+\S+", ".temp 27"),
        (r"^\.param\s+vdd\s*=\s*\S+", ".param vdd=1.8"),
    ]
    for pattern, typical in swaps:
        text, count = re.subn(pattern, typical, text, flags=re.M)
        if not count:
            raise Failure(f"{header}: no line matches {pattern}, so no typical header can be made from it")
    return text


# Currents of the starve groups (DC) and the lock estimate

def currents_deck(env, probes, done):
    groups, _, _ = probes
    body = fixture(env["vdd"], code=3, clock="low", controls={"track": "low", "clear": "high"},
                   vctrl=done["lock_estimate"])
    lines = []
    for code in (1, 2, 3, 4, 5):
        for bit, level in code_levels(code, env["vdd"]).items():
            lines.append(f"alter vgain{bit} dc={level}")
        lines += ["op"]
        for key in ("ic_a", "ic_c", "in_a", "in_d"):
            lines += [f"let result_{key}_code{code} = {current_expression(groups[key])}",
                      f"print result_{key}_code{code}"]
    return deck("currents: starve group currents at each gain code, DC, Vctrl held at the lock estimate",
                env["header"], env["netlist"], body, "\n".join(lines))


def currents_read(folder, log, done):
    values = read_results(log)
    result = {}
    for code in (1, 2, 3, 4, 5):
        for key in ("ic_a", "ic_c", "in_a", "in_d"):
            result[f"{key}_code{code}"] = need(values, f"{key}_code{code}", log) * 1e6
    return result


# Preset: settled Vctrl at each code, and the charge from 0 V at code 8

def preset_levels_deck(env):
    """Bias, preset and pump alone: Vctrl's other loads are gates and junctions, which carry
    no DC current, so the settled level is the same without them."""
    lines = ["vsupply vdd 0 {vdd}", "vbias_supply bias_supply 0 {vdd}", "ibias bias_supply ibias 10u",
             "xhigh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2", "xlow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2"]
    for bit in (3, 2, 1, 0):
        lines += [f"vpreset{bit} preset{bit}_source 0 0", f"rpreset{bit} preset{bit}_source preset{bit}_input 200",
                  f"xbuffer_preset{bit} preset{bit}_input 0 0 vdd vdd p{bit} sky130_fd_sc_hd__buf_2"]
    lines += ["xbias ibias low vbp vbn vleg vdd 0 tda_bias",
              "xpreset p3 p2 p1 p0 high low vbp vctrl vdd 0 tda_preset",
              "* replica edges idle, detector cleared, hold switch open",
              "xloop low low high low low low vbn vctrl vdd 0 tda_loop",
              "cwire_vctrl vctrl 0 20f"]
    control = []
    for code in range(16):
        for bit in (3, 2, 1, 0):
            control.append(f"alter vpreset{bit} dc={env['vdd'] * (code >> bit & 1)}")
        control += ["op", f"let result_preset_{code} = v(vctrl)", f"print result_preset_{code}"]
    return deck("preset levels: Vctrl that the preset drives at each code, pump held off, DC", env["header"],
                env["netlist"], "\n".join(lines), "\n".join(control))


def preset_levels_read(folder, log, done):
    values = read_results(log)
    return [need(values, f"preset_{code}", log) for code in range(16)]


PRESET_START = 20e-9
# at ss the first trial has a slow tail (20 mV from 100 to 300 ns), so run to 700 ns
PRESET_STOP = 700e-9


def preset_charge_deck(env):
    vdd = env["vdd"]
    release = [(0, vdd), (PRESET_START, vdd), (PRESET_START + EDGE, 0)]
    connect = [(0, 0), (PRESET_START, 0), (PRESET_START + EDGE, vdd)]
    body = fixture(vdd, clock="low", preset_code=8,
                   controls={"track": "low", "clear": "high", "discharge": release, "connect": connect})
    control = f"""save v(vctrl) v(connect)
tran 2n {PRESET_STOP:.4e}
wrdata preset_charge.txt v(vctrl) v(connect)"""
    return deck("preset charge: Vctrl from 0 V at code 8, the first trial", env["header"], env["netlist"],
                body, control)


def preset_charge_read(folder, log, done):
    waves = read_wrdata(folder / "preset_charge.txt")
    time, vctrl, vdd = waves["time"], waves["v(vctrl)"], float(np.max(waves["v(connect)"]))
    final = float(np.interp(PRESET_STOP, time, vctrl))
    earlier = float(np.interp(PRESET_STOP - 100e-9, time, vctrl))
    if abs(final - earlier) > 0.5e-3:
        raise Failure(f"preset charge: Vctrl still moves {abs(final - earlier) * 1e3:.2f} mV in the last 100 ns")
    start = edge(time, waves["v(connect)"], vdd / 2, 0, PRESET_STOP, name="CONNECT")
    reached = edge(time, vctrl, (1 - np.exp(-1)) * final, start, PRESET_STOP, name="Vctrl")
    return {"tau_ns": (reached - start) * 1e9, "final": final}


# Replica loop: alpha as the loop bench measures it, and the lock point

def loop_control(cycles, stop_below_ps, output, vdd):
    """Runs the loop fixture; with stop_below_ps, pauses after each cycle's replica edges
    and ends once the C-to-D error is under it, as the loop bench counts no later cycle."""
    lines = ["save v(ref) v(fb) v(vctrl)"]
    if not stop_below_ps:
        return "\n".join(lines + [f"tran 4n {cycles * PERIOD:.4e}", f"wrdata {output} v(ref) v(fb) v(vctrl)"])
    lines += [f"let half = {vdd / 2}",
              "let k = 1",
              "let start = 0",
              "let stop = 0",
              "let next = 0",
              f"stop when time > {PERIOD + 20e-9:.4e}",
              f"tran 4n {cycles * PERIOD:.4e}",
              f"while k < {cycles}",
              "  let start = k*200n + 0.5n",
              "  let stop = k*200n + 20n",
              "  meas tran tref when v(ref)=half rise=1 from=$&start to=$&stop",
              "  meas tran tfb when v(fb)=half rise=1 from=$&start to=$&stop",
              f"  if abs(tfb - tref) < {stop_below_ps * 1e-12:.3e}",
              "    break",
              "  end",
              "  delete all",
              f"  if k < {cycles - 1}",
              "    let next = (k + 1)*200n + 20n",
              "    stop when time > $&next",
              "  end",
              "  resume",
              "  let k = k + 1",
              "end",
              f"wrdata {output} v(ref) v(fb) v(vctrl)"]
    return "\n".join(lines)


def loop_body(vctrl):
    return f"""vina ina 0 0
vinb inb 0 0
.include {LOOP_FIXTURE}
.ic v(vctrl)={vctrl:.6f}
"""


def loop_deck(env):
    return deck(f"loop: replica loop from Vctrl = {LOOP_START_V} V, delay error of each cycle (the loop bench)",
                env["header"], env["netlist"], loop_body(LOOP_START_V),
                loop_control(LOOP_CYCLES, 2.0, "alpha.txt", env["vdd"]))


def cycle_errors(waves, vdd, cycles):
    """C edge minus D edge in each whole cycle of a loop run."""
    time = waves["time"]
    errors = []
    for k in range(cycles):
        start, stop = k * PERIOD + 0.5e-9, k * PERIOD + 20e-9
        if time[-1] < stop:
            break
        tref = edge(time, waves["v(ref)"], vdd / 2, start, stop, name="REF")
        tfb = edge(time, waves["v(fb)"], vdd / 2, start, stop, name="FB")
        errors.append(tfb - tref)
    return np.array(errors)


def loop_read(folder, log, done):
    waves = read_wrdata(folder / "alpha.txt")
    vdd = float(np.max(waves["v(ref)"]))
    errors = cycle_errors(waves, vdd, LOOP_CYCLES) * 1e12
    ratios = [errors[k] / errors[k - 1] for k in range(1, len(errors)) if abs(errors[k - 1]) > 2]
    if len(ratios) < 2:
        raise Failure(f"loop: {len(ratios)} cycles with an error above 2 ps, errors {np.round(errors, 2)} ps")
    if abs(errors[-1]) >= 2:
        raise Failure(f"loop: the error is still {errors[-1]:.2f} ps after {len(errors)} cycles")
    return {"error_ratio": float(np.mean(ratios)), "errors": errors}


def lock_deck(env, done):
    start = done["lock_estimate"]
    return deck(f"lock: replica loop from the DC lock estimate, {LOCK_CYCLES} cycles", env["header"],
                env["netlist"], loop_body(start), loop_control(LOCK_CYCLES, None, "lock.txt", env["vdd"]))


def lock_read(folder, log, done):
    waves = read_wrdata(folder / "lock.txt")
    vdd = float(np.max(waves["v(ref)"]))
    errors = cycle_errors(waves, vdd, LOCK_CYCLES)
    if len(errors) < LOCK_CYCLES:
        raise Failure(f"lock: {len(errors)} whole cycles, not {LOCK_CYCLES}")
    # Vctrl just before each CLK rise, where C's ramp takes it
    levels = np.array([np.interp(k * PERIOD - 2e-9, waves["time"], waves["v(vctrl)"]) for k in range(1, LOCK_CYCLES)])
    last = levels[-3:]
    if np.ptp(last) > 0.5e-3:
        raise Failure(f"lock: Vctrl moves {np.ptp(last) * 1e3:.2f} mV over the last cycles, not settled")
    return {"offset_ps": float(np.mean(errors[-3:]) * 1e12), "vctrl": float(levels[-1]),
            "errors_ps": errors * 1e12, "levels": levels}


# Replica C at held Vctrl: tc, Ic, VM; the both-high edge

def sweep_deck(env, probes, points, name, with_pair):
    """One cycle for each Vctrl point. Vctrl comes from a stiff source and steps while CLK
    is low; C's own firing kick comes after its ramp, so holding Vctrl stiff leaves tc as
    the loop capacitor would. The lock-point run adds a zero-input pair 20 ns into its cycle."""
    groups, nodes, _ = probes
    vdd = env["vdd"]
    # a first cycle at the first point, so that each measured cycle follows a whole one
    points = [points[0]] + list(points)
    held = [(0, points[0])]
    for k in range(1, len(points)):
        held += [(k * PERIOD - 80e-9, points[k - 1]), (k * PERIOD - 60e-9, points[k])]
    inputs = None
    stop = (len(points) - 1) * PERIOD + CLOCK_DELAY + 16e-9
    if with_pair:
        pair = [(0, 0), (PERIOD + CLOCK_DELAY + PAIR_TIME, 0), (PERIOD + CLOCK_DELAY + PAIR_TIME + EDGE, vdd)]
        inputs = (pair, pair)
        stop = (len(points) - 1) * PERIOD + CLOCK_DELAY + PAIR_TIME + 4e-9
    body = fixture(vdd, code=3, controls={"track": "low"}, vctrl=held, inputs=inputs)
    waves = f"v(clk) v(xcore.xcore.lck) v(fb) v(ref) v({nodes['x_c']}) v({nodes['y1_c']}) v(vctrl)"
    if with_pair:
        waves += " v(ina) v(inb) v(xcore.tab)"
    currents = " ".join(f"@m.{path}.{MOSFET}[id]" for key in ("ic_a", "ic_c") for path in groups[key])
    control = [f"save {waves} {currents}", f"tran 4n {stop:.4e}"]
    for key in ("ic_a", "ic_c"):
        control.append(f"let {key} = {current_expression(groups[key])}")
    control.append(f"wrdata {name}.txt {waves} ic_a ic_c")
    return deck(f"{name}: replica C at held Vctrl, one cycle a point, CLK rising {CLOCK_DELAY * 1e9:g} ns into each",
                env["header"], env["netlist"], body, "\n".join(control))


def sweep_read(folder, log, name, points, nodes, with_pair):
    waves = read_wrdata(folder / f"{name}.txt")
    time = waves["time"]
    vdd = float(np.max(waves["v(clk)"]))
    found = []
    for k, vctrl in enumerate(points, 1):
        start = k * PERIOD
        idle = start + CLOCK_DELAY / 2
        held = float(np.interp(idle, time, waves["v(vctrl)"]))
        if abs(held - vctrl) > 1e-4:
            raise Failure(f"{name}: Vctrl is {held:.5f} V in cycle {k}, not {vctrl:.5f} V")
        launch = edge(time, waves["v(xcore.xcore.lck)"], vdd / 2, start, start + 6e-9, name="LCK")
        fired = edge(time, waves["v(fb)"], vdd / 2, launch, launch + 15e-9, name="FB")
        point = {"vctrl": vctrl, "tc_ns": (fired - launch) * 1e9,
                 "ic_ua": float(np.interp(idle, time, waves["ic_a"])) * 1e6,
                 "ic_c_ua": float(np.interp(idle, time, waves["ic_c"])) * 1e6}
        threshold = edge(time, waves[f"v({nodes['y1_c']})"], vdd / 2, launch, fired, name="Y1 of replica C")
        point["vm"] = float(np.interp(threshold, time, waves[f"v({nodes['x_c']})"]))
        if with_pair:
            pair = start + CLOCK_DELAY + PAIR_TIME
            later = max(edge(time, waves[f"v({pin})"], vdd / 2, pair - 1e-9, pair + 2e-9, name=pin)
                        for pin in ("ina", "inb"))
            both = edge(time, waves["v(xcore.tab)"], vdd / 2, later, later + 3e-9, name="TAB")
            point["t_both_ns"] = (both - later) * 1e9
        found.append(point)
    return found


# Power-down droop

DROOP_ENTRY = 100e-9
DROOP_SLEEPS = {"droop_short": 5e-6, "droop_long": 25e-6}
DROOP_SETTLE = 1.5e-6


def droop_deck(env, done, name):
    """Power-down of a given length with the hold switch open, then wake with it still open.

    With the footers off, the starve drains and footer nodes settle slowly and pull Vctrl
    through the starve gates, and they give it back at wake; so the droop is the change
    of Vctrl across a whole power-down, from two lengths, which also cancels the steps at
    entry and exit."""
    vdd = env["vdd"]
    wake = DROOP_ENTRY + DROOP_SLEEPS[name]
    asleep = [(0, 0), (DROOP_ENTRY, 0), (DROOP_ENTRY + EDGE, vdd), (wake, vdd), (wake + EDGE, 0)]
    awake = [(0, vdd), (DROOP_ENTRY, vdd), (DROOP_ENTRY + EDGE, 0), (wake, 0), (wake + EDGE, vdd)]
    # CLK held low: the launch gate is shut in power-down, and idle edges would only cost time
    body = fixture(vdd, clock="low", controls={"track": "low", "clear": "high", "launch": "low",
                                                "sleep": asleep, "on": awake})
    body += f".ic v(vctrl)={done['lock_estimate']:.6f}\n"
    control = f"""save v(vctrl)
tran 50n {wake + DROOP_SETTLE:.4e}
wrdata {name}.txt v(vctrl)"""
    # junction leakage is a few pA: a 1 pS shunt on each junction would swamp it. 10 fS, not
    # 1 fS: at ss and -40 C the initial operating point fails at 1 fS
    return deck(f"{name}: Vctrl across {DROOP_SLEEPS[name] * 1e6:g} us of power-down, hold switch open",
                env["header"], env["netlist"], body, control, options=".options gmin=1e-14 reltol=1e-5")


def droop_read(folder, log, done, name):
    waves = read_wrdata(folder / f"{name}.txt")
    time, vctrl = waves["time"], waves["v(vctrl)"]
    end = DROOP_ENTRY + DROOP_SLEEPS[name] + DROOP_SETTLE
    if time[-1] < end * 0.9999:
        raise Failure(f"{name}: the run ends at {time[-1] * 1e6:.3f} us, before {end * 1e6:.3f} us")
    final = float(np.interp(end, time, vctrl))
    earlier = float(np.interp(end - 0.5e-6, time, vctrl))
    if abs(final - earlier) > 0.05e-3:
        raise Failure(f"{name}: Vctrl still moves {abs(final - earlier) * 1e3:.3f} mV in the last 0.5 us after wake")
    asleep = float(np.interp(DROOP_ENTRY + DROOP_SLEEPS[name], time, vctrl))
    return {"change_mv": (final - vctrl[0]) * 1e3, "asleep_mv": (asleep - vctrl[0]) * 1e3}


# Comparator at typical: time offset and its sigma over mismatch

T_FIRST, T_SECOND, WIDTH, T_READ = 0.3e-9, 3.3e-9, 2e-9, 5.2e-9


def replica_drivers(netlist):
    """tda_core's drivers from the replica outputs OC and OD to the PFD and the comparator,
    as a subcircuit of their own: the inverters reached from OC and OD, and the capacitors
    on the nets that they drive."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+tda_core\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise Failure(f"{netlist}: no subcircuit tda_core")
    lines = [line.split() for line in match.group(0).splitlines()[1:-1] if line and line[0] in "XxCc"]
    reached, chosen = {"OC", "OD"}, []
    growing = True
    while growing:
        growing = False
        for words in lines:
            if words in chosen:
                continue
            if words[0][0] in "Xx" and "tda_inv" in words and words[1] in reached:
                chosen.append(words)
                reached.add(words[2])
                growing = True
    chosen += [words for words in lines if words[0][0] in "Cc" and words[1] in reached]
    missing = {"FB", "REF", "SFB", "SREF", "SREFB"} - reached
    if missing:
        raise Failure(f"{netlist}: tda_core drives no {', '.join(sorted(missing))} from OC and OD")
    return "\n".join([".subckt replica_drivers OC OD FB REF SFB SREF SREFB VDD VSS"]
                     + [" ".join(words) for words in chosen] + [".ends replica_drivers"])


def comparator_deck(env, leads_first, mismatch, centre=0.0, span=LEAD_RANGE, steps=BISECTIONS):
    """Copies of the comparator path, each with its own D edge; C's edge is shared.

    Each copy is tda_core's replica drivers into tda_saff, with the PFD on REF and FB,
    its replica outputs OC and OD driven from 200 ohm with 60 ps edges."""
    header = typical_header(env["header"])
    if mismatch:
        header = header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
        header, count = re.subn(r"seed=\d+", f"seed={COMPARATOR_SEED}", header)
        if ".param MC_MM_SWITCH=1" not in header or not count:
            raise Failure("the header has no MC_MM_SWITCH or seed setting to turn mismatch on with")
    name = "comparator_mismatch" if mismatch else "comparator"
    folder_header = f"{name}_header.spice"
    copies = len(leads_first)
    lines = [
        replica_drivers(env["netlist"]),
        ".subckt comparator_path oc_source od_source vdd",
        "roc oc_source oc 200",
        "rod od_source od 200",
        "xdrivers oc od fb ref sfb sref srefb vdd 0 replica_drivers",
        "xpfd ref fb 0 up upb dn dnb vdd 0 tda_pfd" if not mismatch else "* REF and FB unloaded: unread here",
        "xsaff sfb sref srefb cmp cmpb vdd 0 tda_saff",
        ".ends comparator_path",
        "vdd vdd 0 {vdd}",
        f"voc oc_source 0 PWL(0 {{vdd}} {T_FIRST} {{vdd}} {T_FIRST + EDGE} 0 {T_FIRST + WIDTH} 0 "
        f"{T_FIRST + WIDTH + EDGE} {{vdd}} {T_SECOND} {{vdd}} {T_SECOND + EDGE} 0 {T_SECOND + WIDTH} 0 "
        f"{T_SECOND + WIDTH + EDGE} {{vdd}})",
    ]
    params = []
    for copy, first in enumerate(leads_first):
        params.append(f"lead{copy}=0")
        d1, d2 = f"{T_FIRST - first:.6e}", f"{{{T_SECOND}-lead{copy}}}"
        lines += [f"vod{copy} od_source{copy} 0 PWL(0 {{vdd}} {d1} {{vdd}} {{{d1}+{EDGE}}} 0 {{{d1}+{WIDTH}}} 0 "
                  f"{{{d1}+{WIDTH + EDGE}}} {{vdd}} {d2} {{vdd}} {{{d2[1:-1]}+{EDGE}}} 0 {{{d2[1:-1]}+{WIDTH}}} 0 "
                  f"{{{d2[1:-1]}+{WIDTH + EDGE}}} {{vdd}})",
                  f"xpath{copy} oc_source od_source{copy} vdd comparator_path"]
    body = f".param {' '.join(params)}\n" + "\n".join(lines) + "\n"

    saves = " ".join(f"v(xpath{c}.cmp) v(xpath{c}.cmpb)" for c in range(copies))
    edges = " ".join(f"v(xpath{c}.fb) v(xpath{c}.ref)" for c in range(copies))
    control = [f"save {saves}"]

    def run(leads, waves=saves):
        steps = [f"alterparam lead{c}={lead:.6e}" for c, lead in enumerate(leads)]
        return steps + ["reset", f"save {waves}", f"tran 20p {T_READ + 0.05e-9:.4e}"]

    # Both ends first, then a bisection of each copy's bracket. The vectors are made before
    # the first run, so that every run's plot sees them; a vector of one is a scalar.
    size = max(copies, 2)
    control += [f"let low = vector({size})", f"let high = vector({size})", "let step = 0", "let middle = 0"]
    for c in range(copies):
        control += [f"let low[{c}] = {centre - span:.4e}", f"let high[{c}] = {centre + span:.4e}"]
    for tag, value in (("low", centre - span), ("high", centre + span)):
        control += run([value] * copies)
        for c in range(copies):
            control += [f"meas tran q{c} find v(xpath{c}.cmp) at={T_READ}",
                        f"meas tran qb{c} find v(xpath{c}.cmpb) at={T_READ}",
                        f"let result_end_{tag}_{c} = q{c} - qb{c}", f"print result_end_{tag}_{c}"]
    control += [f"while step < {steps}"]
    for c in range(copies):
        control += [f"  let middle = (low[{c}] + high[{c}])/2", f"  alterparam lead{c} = $&middle"]
    control += ["  reset", f"  save {saves}", f"  tran 20p {T_READ + 0.05e-9:.4e}"]
    for c in range(copies):
        control += [f"  meas tran q{c} find v(xpath{c}.cmp) at={T_READ}",
                    f"  meas tran qb{c} find v(xpath{c}.cmpb) at={T_READ}",
                    f"  let middle = (low[{c}] + high[{c}])/2",
                    f"  if q{c} > qb{c}", f"    let high[{c}] = middle",
                    "  else", f"    let low[{c}] = middle", "  end"]
    control += ["  let step = step + 1", "end"]
    for c in range(copies):
        control += [f"let middle = (low[{c}] + high[{c}])/2", f"alterparam lead{c} = $&middle",
                    f"let result_balance_{c} = middle", f"print result_balance_{c}"]
    if not mismatch:
        # edges of REF and FB at the balance point
        control += ["reset", f"save {edges}", f"tran 20p {T_READ + 0.05e-9:.4e}", f"wrdata {name}.txt {edges}"]
    return deck(f"{name}: comparator path at typical, decision against the C-to-D lead",
                f"{folder_header}", env["netlist"], body, "\n".join(control), top=False), header


def comparator_read(folder, log, name, leads_first, edges=True):
    """The C-to-D lead at each copy's flip: at REF and FB where the run wrote them, else at OC and OD."""
    values = read_results(log)
    copies = len(leads_first)
    for c in range(copies):
        low, high = need(values, f"end_low_{c}", log), need(values, f"end_high_{c}", log)
        if not (low < 0 < high):
            raise Failure(f"{name}: copy {c} does not flip inside its lead range "
                          f"(CMP minus CMPB {low:.2f} and {high:.2f} V at its ends)")
    balances = np.array([need(values, f"balance_{c}", log) for c in range(copies)]) * 1e12
    if not edges:
        return {"flips_ps": balances, "balance": float(np.mean(balances)) * 1e-12}
    waves = read_wrdata(folder / f"{name}.txt")
    time = waves["time"]
    flips = []
    for c in range(copies):
        vdd = float(np.max(waves[f"v(xpath{c}.fb)"]))
        tfb = edge(time, waves[f"v(xpath{c}.fb)"], vdd / 2, T_SECOND - 0.5e-9, T_SECOND + 1e-9, name="FB")
        tref = edge(time, waves[f"v(xpath{c}.ref)"], vdd / 2, T_SECOND - 0.5e-9, T_SECOND + 1e-9, name="REF")
        flips.append((tfb - tref) * 1e12)
    return {"flips_ps": np.array(flips), "balance": float(np.mean(balances)) * 1e-12}


# Parameter file

def fit_delay(points, vdd, vm):
    """tc = t_fixed + cx (vdd - vm) / Ic by least squares over the points."""
    tc = np.array([p["tc_ns"] for p in points]) * 1e-9
    inverse = 1 / (np.array([p["ic_ua"] for p in points]) * 1e-6)
    slope, intercept = np.polyfit(inverse, tc, 1)
    residual = tc - (slope * inverse + intercept)
    return intercept * 1e9, slope / (vdd - vm) * 1e15, float(np.max(np.abs(residual)) * 1e12)


def number(value):
    if not np.isfinite(value):
        raise Failure(f"a parameter is not finite ({value})")
    return f"{value:.9g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--parallel", type=int, default=3, help="ngspice runs at once (at most 3)")
    arguments = parser.parse_args()
    started = time.time()

    env = environment()
    folder = Path(env["dir"]) / "extract"
    probes = halves_probes(env["netlist"])
    groups, nodes, netlist_kind = probes
    state = {}

    def range_points(done):
        levels = done["preset_levels"]
        low, high = min(levels), max(levels)
        points = list(np.linspace(low, high, SWEEP_POINTS))
        state["range_points"] = points
        return points

    nominal_leads = [-30e-12]
    mismatch_leads = [-30e-12] * COMPARATOR_COPIES

    def comparator_job(name, leads, mismatch):
        def make(done):
            if mismatch:
                # around the flip without mismatch
                text, header = comparator_deck(env, leads, True, done["comparator"]["balance"],
                                               MISMATCH_SPAN, MISMATCH_BISECTIONS)
            else:
                text, header = comparator_deck(env, leads, False)
            (folder / f"{name}_header.spice").write_text(header)
            return text
        return Job(name, make, lambda f, log, done: comparator_read(f, log, name, leads, not mismatch),
                   needs=["comparator"] if mismatch else [])

    jobs = [
        Job("alpha", lambda done: loop_deck(env), loop_read),
        Job("lock_estimate", lambda done: lock_estimate_deck(env, probes), lock_estimate_read),
        Job("preset_levels", lambda done: preset_levels_deck(env), preset_levels_read),
        Job("lock", lambda done: lock_deck(env, done), lock_read, needs=["lock_estimate"]),
        Job("sweep_lock", lambda done: sweep_deck(env, probes, [done["lock"]["vctrl"]], "sweep_lock", True),
            lambda f, log, done: sweep_read(f, log, "sweep_lock", [done["lock"]["vctrl"]], nodes, True),
            needs=["lock"]),
        Job("sweep", lambda done: sweep_deck(env, probes, range_points(done), "sweep", False),
            lambda f, log, done: sweep_read(f, log, "sweep", state["range_points"], nodes, False),
            needs=["preset_levels"]),
        Job("currents", lambda done: currents_deck(env, probes, done), currents_read, needs=["lock_estimate"]),
        comparator_job("comparator", nominal_leads, False),
        comparator_job("comparator_mismatch", mismatch_leads, True),
        Job("preset_charge", lambda done: preset_charge_deck(env), preset_charge_read),
        Job("droop_short", lambda done: droop_deck(env, done, "droop_short"),
            lambda f, log, done: droop_read(f, log, done, "droop_short"), needs=["lock_estimate"]),
        Job("droop_long", lambda done: droop_deck(env, done, "droop_long"),
            lambda f, log, done: droop_read(f, log, done, "droop_long"), needs=["lock_estimate"]),
    ]
    done = run_jobs(jobs, folder, min(arguments.parallel, 3))

    vdd = env["vdd"]
    currents = done["currents"]
    lock = done["lock"]
    at_lock = done["sweep_lock"][0]
    points = sorted(done["sweep"] + [at_lock], key=lambda p: p["vctrl"])
    vm = at_lock["vm"]
    t_fixed, cx, fit_residual = fit_delay(points, vdd, vm)
    comparator = done["comparator"]["flips_ps"]
    spread = done["comparator_mismatch"]["flips_ps"]
    iref_codes = [currents[f"in_d_code{code}"] for code in (1, 2, 3, 4, 5)]
    short, long = done["droop_short"], done["droop_long"]
    droop = (long["change_mv"] - short["change_mv"]) / ((DROOP_SLEEPS["droop_long"] - DROOP_SLEEPS["droop_short"]) * 1e6)

    rows = [("vdd_v", vdd), ("vm_v", vm), ("t_fixed_ns", t_fixed), ("cx_ff", cx), ("t_both_ns", at_lock["t_both_ns"])]
    rows += [(f"vctrl_v_{k}", p["vctrl"]) for k, p in enumerate(points)]
    rows += [(f"ic_ua_{k}", p["ic_ua"]) for k, p in enumerate(points)]
    rows += [(f"tc_ns_{k}", p["tc_ns"]) for k, p in enumerate(points)]
    rows += [(f"in_ua_{code}", currents[f"in_a_code{code}"]) for code in (1, 2, 3, 4, 5)]
    rows += [("iref_ua", currents["in_d_code2"]), ("lock_offset_ps", lock["offset_ps"]),
             ("alpha", 1 - done["alpha"]["error_ratio"]), ("droop_mv_per_us", droop)]
    rows += [(f"preset_v_{code}", level) for code, level in enumerate(done["preset_levels"])]
    rows += [("preset_tau_ns", done["preset_charge"]["tau_ns"]), ("cmp_offset_ps", float(comparator[0])),
             ("cmp_sigma_ps", float(np.std(spread, ddof=1)))]

    errors = done["alpha"]["errors"]
    comments = [
        f"# generated by model/extract.py at corner {env['corner']} from block simulations",
        f"# decks and logs in {folder}; halves simulated as their {netlist_kind}; {time.time() - started:.0f} s",
        "# Ic, In and iref: DC drain currents of the starve groups of half A (Ic, In) and replica D (iref),",
        "#   read from the halves' own devices in the blocks of tda_top (bias, gain DAC, cascode bias), Vctrl held",
        f"# iref over gain codes 1 to 5: {min(iref_codes):.4f} to {max(iref_codes):.4f} uA; Ic of C against A at"
        f" lock: {at_lock['ic_c_ua'] / at_lock['ic_ua'] * 100 - 100:+.4f}%",
        "# tc: LCK (launch gate output) to FB (replica C driver) at vdd/2, one cycle a point after a whole cycle,",
        "#   Vctrl from a stiff source stepped while CLK is low; Ic read just before CLK rises",
        f"# t_fixed and cx: least-squares fit of tc against 1/Ic over the eight points, largest residual"
        f" {fit_residual:.2f} ps; vm and t_both at the lock point",
        f"# lock point: {LOCK_CYCLES} cycles of the loop fixture from the DC lock estimate"
        f" {done['lock_estimate']:.5f} V; C minus D over the cycles {np.round(lock['errors_ps'], 2).tolist()} ps",
        f"# alpha: 1 - mean ratio of successive C-to-D errors above 2 ps, loop fixture from {LOOP_START_V} V"
        f" (the loop bench); errors {np.round(errors, 1).tolist()} ps",
        f"# droop: change of Vctrl across a power-down, {DROOP_SETTLE * 1e6:g} us after wake with the hold switch open,"
        f" {short['change_mv']:.4f} mV after {DROOP_SLEEPS['droop_short'] * 1e6:g} us and {long['change_mv']:.4f} mV"
        f" after {DROOP_SLEEPS['droop_long'] * 1e6:g} us;",
        f"#   in power-down itself Vctrl sits {long['asleep_mv']:.1f} mV off (footers off), and gives that back at wake",
        "# preset_tau: CONNECT rise to Vctrl at 63.2% of its settled level, code 8 from 0 V",
        "# comparator: simulated at typical (transistors, resistors and capacitors typical, 27 C, 1.8 V) at every",
        "#   corner; path: tda_core's replica drivers into tda_saff, OC and OD driven from 200 ohm with 60 ps edges;",
        "#   offset: C minus D at FB and REF where CMP flips, the latch left low by a first decision at C 30 ps ahead;",
        f"#   sigma: sample sigma of the flip (C minus D at OC and OD) over {COMPARATOR_COPIES} independent draws"
        f" of the kit's mismatch models (MC_MM_SWITCH=1, seed {COMPARATOR_SEED}): {np.round(spread, 2).tolist()} ps",
    ]
    lines = comments + [f"{name} {number(value)}" for name, value in rows]
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    times = ", ".join(f"{job.name} {job.seconds:.0f} s" for job in jobs)
    print(f"extract: {arguments.out} written in {time.time() - started:.0f} s ({times})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (Failure, OSError) as error:
        print(f"extract: {error}", file=sys.stderr)
        sys.exit(1)
    except Exception as error:  # noqa: BLE001
        print(f"extract: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
