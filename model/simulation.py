"""Short ngspice runs for the model's parameter extraction and its transistor gain run.

Both scripts run inside a command bench of signoff: they start in the project's root,
and signoff sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER and
SIGNOFF_VDD. Every deck includes the header and the netlist, then design/tda_top.spice
or a bench fixture by absolute path.
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.edges import EdgeError, crossings, read_wrdata  # noqa: E402,F401

PERIOD = 200e-9
EDGE = 60e-12
MOSFET = "msky130_fd_pr__nfet_01v8"

# ngspice reads this from the folder that it runs in (as signoff's own runs do)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=12\n"


class Failure(Exception):
    """A run or a measurement that gives no parameter."""


def environment():
    """The bench's corner settings, from the variables that signoff sets."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise Failure(f"{', '.join(missing)} not set: run inside a signoff command bench")
    settings = {name[8:].lower(): os.environ[name] for name in names}
    try:
        settings["vdd"] = float(settings["vdd"])
    except ValueError:
        raise Failure(f"SIGNOFF_VDD is not a number: {settings['vdd']}") from None
    for key in ("header", "netlist"):
        if not Path(settings[key]).is_file():
            raise Failure(f"SIGNOFF_{key.upper()} names no file: {settings[key]}")
    return settings


# Starve groups of the halves: (half, gate net, drain net inside tda_half)
GROUPS = {
    "ic_a": ("a", "VCTRL", "is"),
    "in_a": ("a", "VGAIN", "ns"),
    "ic_c": ("c", "VCTRL", "is"),
    "in_d": ("d", "VREF", "ns"),
}


def _halves_lines(netlist):
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+tda_halves\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise Failure(f"{netlist}: no subcircuit tda_halves")
    lines, joined = [], ""
    for line in match.group(0).splitlines():
        if line.startswith("+"):
            joined += " " + line[1:]
            continue
        if joined:
            lines.append(joined)
        joined = line
    lines.append(joined)
    return [line.split() for line in lines if line and not line.startswith("*")]


def halves_probes(netlist, instance="xcore.xhalves"):
    """Device paths of each starve group and the node names of replica C, as the netlist
    has them: the schematic's names, or the extracted layout's renumbered devices, found
    by their gate net and the drain net that joins each group."""
    words = _halves_lines(netlist)
    schematic = any(len(line) > 2 and line[-1].lower() == "tda_half" for line in words)
    groups = {}
    for key, (half, gate, drain) in GROUPS.items():
        if schematic:
            prefix = "xic" if drain == "is" else "xnc"
            groups[key] = [f"{instance}.x{half}.{prefix}{unit}" for unit in range(1, 5)]
            continue
        found = []
        for line in words:
            if len(line) < 6 or not line[0].lower().startswith("x") or line[5].lower() != "sky130_fd_pr__nfet_01v8":
                continue
            drain_net, gate_net, source_net = line[1].lower(), line[2], line[3].lower()
            if gate_net.upper() == gate and f"x{half}_{drain}" in (drain_net, source_net):
                found.append(f"{instance}.{line[0].lower()}")
        if len(found) != 4:
            raise Failure(f"{netlist}: {len(found)} devices of group {key} (gate {gate}, net x{half}_{drain}), not 4")
        groups[key] = found
    nodes = {"x_c": f"{instance}.xc", "y1_c": f"{instance}.xc.y1" if schematic else f"{instance}.xc_y1"}
    return groups, nodes, ("schematic" if schematic else "extracted layout")


def current_expression(paths):
    """Sum of the drain currents of a group, each taken by magnitude (extraction may swap drain and source)."""
    return " + ".join(f"abs(@m.{path}.{MOSFET}[id])" for path in paths)


def save_currents(groups):
    return " ".join(f"@m.{path}.{MOSFET}[id]" for paths in groups.values() for path in paths)


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def code_levels(code, vdd):
    return {bit: vdd * (code >> bit & 1) for bit in (2, 1, 0)}


def fixture(vdd, code=3, clock="running", controls=None, preset_code=0, vctrl=None, inputs=None):
    """Blocks of tda_top without the control logic, joined as tda_top joins them.

    controls: level ("high", "low") or PWL points of TRACK, CLEAR, DISCHARGE, SLEEP, ON,
    LAUNCH and CONNECT; a PWL control comes from its source through 200 ohm and a kit
    buffer, as tda_ctrl drives it. vctrl: None leaves Vctrl to the blocks; a number holds
    it from a source through 10 Mohm, as the loop capacitor holds it while tracking; PWL
    points drive it from a stiff source.
    inputs: PWL points of INA and INB, or None for no pair."""
    settings = {"track": "high", "clear": "low", "discharge": "low", "sleep": "low",
                "on": "high", "launch": "high", "connect": "low"}
    settings.update(controls or {})
    lines = [
        "vsupply vdd 0 {vdd}",
        "* IBIAS from its own supply",
        "vbias_supply bias_supply 0 {vdd}",
        "ibias bias_supply ibias 10u",
        "xhigh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2",
        "xlow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2",
    ]
    if clock == "running":
        lines.append("vclock clk_source 0 PULSE(0 {vdd} 2n 100p 100p 99.9n 200n)")
    else:
        lines.append("vclock clk_source 0 0")
    lines.append("rclock clk_source clk 200")

    nets = {}
    for name, value in settings.items():
        if value in ("high", "low"):
            nets[name] = value
            continue
        lines += [f"v{name} {name}_source 0 {pwl(value)}",
                  f"r{name} {name}_source {name}_input 200",
                  f"xbuffer_{name} {name}_input 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"]
        nets[name] = name

    # gain code through 200 ohm as the loop fixture; preset code through kit buffers
    for bit, level in code_levels(code, vdd).items():
        lines += [f"vgain{bit} gain{bit}_source 0 {level}", f"rgain{bit} gain{bit}_source gain{bit} 200"]
    for bit in (3, 2, 1, 0):
        level = vdd * (preset_code >> bit & 1)
        lines += [f"vpreset{bit} preset{bit}_source 0 {level}",
                  f"rpreset{bit} preset{bit}_source preset{bit}_input 200",
                  f"xbuffer_preset{bit} preset{bit}_input 0 0 vdd vdd p{bit} sky130_fd_sc_hd__buf_2"]

    if inputs is None:
        lines += ["vina ina_source 0 0", "vinb inb_source 0 0"]
    else:
        lines += [f"vina ina_source 0 {pwl(inputs[0])}", f"vinb inb_source 0 {pwl(inputs[1])}"]
    lines += ["rina ina_source ina 200", "rinb inb_source inb 200"]

    if isinstance(vctrl, (list, tuple)):
        lines.append(f"vforce vctrl 0 {pwl(vctrl)}")
    elif vctrl is not None:
        lines += [f"vforce force 0 {vctrl}", "rforce force vctrl 10Meg"]

    n = nets
    lines += [
        f"xbias ibias {n['sleep']} vbp vbn vleg vdd 0 tda_bias",
        f"xgain gain2 gain1 gain0 {n['sleep']} vleg vgain vgain vref vref vcascode vdd 0 tda_gain_dac",
        f"xpreset p3 p2 p1 p0 {n['connect']} {n['sleep']} vbp vctrl vdd 0 tda_preset",
        f"xloop ref fb {n['clear']} {n['track']} {n['discharge']} {n['sleep']} vbn vctrl vdd 0 tda_loop",
        "xcomparator sfb sref srefb cmp cmpb vdd 0 tda_saff",
        f"xcore ina inb clk {n['launch']} {n['on']} vctrl vgain vref vbp vcascode outa outb ref fb sref srefb sfb"
        " vdd 0 tda_amplifier",
        "* wire loads of the long nets, as in tda_top",
        "cwire_vctrl vctrl 0 20f", "cwire_vgain vgain 0 15f", "cwire_vref vref 0 15f", "cwire_vbp vbp 0 20f",
        "cwire_vleg vleg 0 20f", "cwire_vcascode vcascode 0 20f", f"cwire_on {n['on']} 0 30f", "cwire_clk clk 0 10f",
        "* two flip-flop inputs on each output",
        "xfa1 0 outa 0 0 vdd vdd qa1 sky130_fd_sc_hd__dfxtp_1",
        "xfa2 0 outa 0 0 vdd vdd qa2 sky130_fd_sc_hd__dfxtp_1",
        "xfb1 0 outb 0 0 vdd vdd qb1 sky130_fd_sc_hd__dfxtp_1",
        "xfb2 0 outb 0 0 vdd vdd qb2 sky130_fd_sc_hd__dfxtp_1",
    ]
    return "\n".join(lines) + "\n"


def deck(title, header, netlist, body, control, top=True, options=""):
    """A deck that includes the corner's header and cells, then tda_top's levels."""
    parts = [title, f".include {header}", f".include {netlist}"]
    if top:
        parts.append(f".include {ROOT / 'design' / 'tda_top.spice'}")
    if options:
        parts.append(options)
    parts += [body.rstrip(), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              control.strip(), ".endc", ".end", ""]
    return "\n".join(parts)


RESULT = re.compile(r"^(result_\w+)\s*=\s*(\S+)\s*$")


def read_results(log):
    """Scalars that a deck printed as result_NAME = value."""
    values = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = RESULT.match(line.strip())
        if match:
            try:
                values[match.group(1)[7:]] = float(match.group(2))
            except ValueError:
                raise Failure(f"{log}: not a number in '{line.strip()}'") from None
    return values


def need(values, name, log):
    if name not in values:
        raise Failure(f"{log}: no value of {name}")
    return values[name]


def lock_estimate_deck(env, probes):
    """Vctrl at which half A's Ic equals replica D's In(2), by Newton steps on DC operating points."""
    groups, _, _ = probes
    body = fixture(env["vdd"], code=3, clock="low", controls={"track": "low", "clear": "high"}, vctrl=0.8)
    gm = " + ".join(f"abs(@m.{path}.{MOSFET}[gm])" for path in groups["ic_a"])
    control = f"""let trial = 0.8
let step = 0
while step < 5
  alter vforce dc=$&trial
  op
  let ic = {current_expression(groups['ic_a'])}
  let iref = {current_expression(groups['in_d'])}
  let held = v(vctrl)
  let trial = held + (iref - ic)/({gm})
  let step = step + 1
end
let result_lock_estimate = held
let result_lock_mismatch = ic/iref - 1
print result_lock_estimate result_lock_mismatch"""
    return deck("lock estimate: Vctrl where Ic of half A equals In(2) of replica D, DC", env["header"],
                env["netlist"], body, control)


def lock_estimate_read(folder, log, done):
    values = read_results(log)
    mismatch = need(values, "lock_mismatch", log)
    if abs(mismatch) > 1e-3:
        raise Failure(f"lock estimate: Ic and In(2) still differ by {mismatch * 100:.4f}% after five steps")
    return need(values, "lock_estimate", log)


class Job:
    """One ngspice deck: made once the jobs it needs are done, read when it ends."""

    def __init__(self, name, make, read, needs=()):
        self.name, self.make, self.read, self.needs = name, make, read, tuple(needs)
        self.process = self.started = self.result = None
        self.seconds = 0.0


def run_jobs(jobs, folder, parallel=3):
    """Runs the jobs, at most `parallel` at once, and returns each job's result by name."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    waiting, running, done = list(jobs), [], {}
    try:
        while waiting or running:
            for job in list(waiting):
                if len(running) >= parallel:
                    break
                if all(name in done for name in job.needs):
                    text = job.make(done)
                    (folder / f"{job.name}.sp").write_text(text)
                    log = open(folder / f"{job.name}.log", "w")
                    job.process = subprocess.Popen(["nice", "-n", "5", "ngspice", "-b", f"{job.name}.sp"],
                                                   cwd=folder, stdout=log, stderr=subprocess.STDOUT)
                    log.close()
                    job.started = time.time()
                    waiting.remove(job)
                    running.append(job)
            time.sleep(0.5)
            for job in list(running):
                status = job.process.poll()
                if status is None:
                    continue
                running.remove(job)
                job.seconds = time.time() - job.started
                log = folder / f"{job.name}.log"
                errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
                          if re.match(r"\s*(Error|ERROR)\b", line)]
                if status != 0 or errors:
                    reason = errors[0] if errors else f"exit status {status}"
                    raise Failure(f"deck {job.name} failed: {reason} (see {log})")
                done[job.name] = job.read(folder, log, done)
            if waiting and not running and not any(all(n in done for n in j.needs) for j in waiting):
                raise Failure(f"jobs {', '.join(j.name for j in waiting)} wait on jobs that never run")
    finally:
        for job in running:
            if job.process.poll() is None:
                job.process.kill()
                job.process.wait()
    return done


def edge(time, values, level, start, end, rising=True, name="signal"):
    """First crossing of a level inside a window."""
    found = crossings(time, values, level, rising)
    found = found[(found >= start) & (found < end)]
    if not found.size:
        direction = "rise" if rising else "fall"
        raise Failure(f"{name} does not {direction} through {level:.3f} V between {start:.4g} and {end:.4g} s")
    return float(found[0])
