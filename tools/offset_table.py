"""Offset contributions of the matched devices, at setting 2.5 and one corner.

Each device of half A (tda_half) and of its edge buffer (tda_edge) gets a small threshold
shift through a source in series with its gate, in a copy of the netlist under build/, and
the core's output interval at zero input is simulated at +shift and -shift. The slope, referred
to the input, times the device's threshold sigma from the kit's mismatch model is its
contribution. Half B holds the same device with the opposite sign, so each contribution counts
twice in quadrature. CX gets a change of its width in place of a threshold shift.

    python3 tools/offset_table.py [--corner tt] [--jobs 4] [--write doc/offset_table.rst]
"""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "offset_table"

# kit mismatch: threshold sigma = coefficient / sqrt(W L), with the model's small-size factors
THRESHOLD_COEFFICIENT = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3}
MIM_COEFFICIENT = 4.7e-3
SHIFT_V = 5e-3
SHIFT_CAP = 0.01
GAIN = 2.5

GROUPS = [
    ("Edge buffers", r"edge:"),
    ("Starves, footers and cascodes", r"half:X(IC|NC|IF)\d|half:X(IK|NK)$"),
    ("Steering pairs and dumps", r"half:X(IP|NP|IO|NO|ID|ND|IS|NS)"),
    ("CX and the devices on X", r"half:X(CX|PR)"),
    ("Fired stage", r"half:X(IR|NR|IG|NG|PD|O3|O5)"),
    ("Threshold stage", r"half:XO"),
    ("Clamp", r"half:XCL"),
]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subckt_devices(text, name):
    """Kit devices of one subcircuit as (instance, model, nodes, parameters)."""
    devices, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            if model:
                index = words.index(model)
                parameters = dict(word.split("=", 1) for word in words[index + 1:] if "=" in word)
                devices.append((words[0], model.removeprefix("sky130_fd_pr__"), words[1:index], parameters))
    return devices


def sigma(model, parameters):
    """Threshold sigma in V, or relative capacitance sigma for the MIM."""
    width, length = float(parameters.get("W", parameters.get("w"))), float(parameters.get("L", parameters.get("l")))
    multiplier = float(parameters.get("m", 1))
    if model == "cap_mim_m3_1":
        return MIM_COEFFICIENT / math.sqrt(width * length * multiplier)
    base = THRESHOLD_COEFFICIENT[model] / math.sqrt(length * width * multiplier)
    return base * (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


def probe_copy(text, cell, device, model):
    """The subcircuit text with a copy of `cell` named cell_probe in which `device` carries the shift."""
    lines = logical_lines(text)
    start = next(k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line))
    end = next(k for k in range(start, len(lines)) if re.match(r"\.ends", lines[k]))
    body = lines[start:end + 1]
    body[0] = body[0].replace(f".subckt {cell} ", f".subckt {cell}_probe ", 1)
    for k, line in enumerate(body):
        words = line.split()
        if words and words[0] == device:
            if model == "cap_mim_m3_1":
                body[k] = re.sub(r"\bW=([\d.]+)", lambda match: f"W={{{match[1]}*(1+probe)}}", line)
            else:
                gate = words[2]
                words[2] = f"{gate}_probe"
                body[k] = " ".join(words) + f"\nVPROBE {gate}_probe {gate} {{probe}}"
    return text + "\n" + "\n".join(body) + "\n"


FIXTURE = """offset sensitivity of {device}
.include {corner}
.include {core}
.include {halves}
.include {top}
.include {kit}/dfxtp_1.spice
.param probe=0

VDD vdd 0 {{vdd}}
* bias fixture of the core bench: diodes of the core's unit devices at the lock currents, code 3
IVBP vbp 0 5u
XPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2
IVC vdd vctrl 10u
XDC vctrl vctrl dcf 0 sky130_fd_pr__nfet_01v8 W=5 L=4
XDCF dcf vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
CVC vctrl 0 3p
IVG vdd vgain 15u
XDG vgain vgain 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4
CVG vgain 0 0.5p
IVR vdd vref 10u
XDR vref vref 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4
CVR vref 0 0.5p
VINA ina0 0 PULSE(0 {{vdd}} 2n 60p 60p 4n 10n)
VINB inb0 0 PULSE(0 {{vdd}} 2n 60p 60p 4n 10n)
RINA ina0 ina 200
RINB inb0 inb 200
VCLK clk 0 PULSE(0 {{vdd}} 2n 60p 60p 4n 10n)
XDUT ina inb clk vdd vdd vctrl vgain vref vbp vcascode outa outb ref fb sref srefb sfb vdd 0 tda_amplifier
XFA1 0 outa 0 0 vdd vdd qa1 sky130_fd_sc_hd__dfxtp_1
XFA2 0 outa 0 0 vdd vdd qa2 sky130_fd_sc_hd__dfxtp_1
XFB1 0 outb 0 0 vdd vdd qb1 sky130_fd_sc_hd__dfxtp_1
XFB2 0 outb 0 0 vdd vdd qb2 sky130_fd_sc_hd__dfxtp_1
.option reltol=1e-5
.control
set num_threads=1
{runs}.endc
.end
"""


RUN = """alterparam probe = {value}
reset
tran 5p 6n
let half = vdd[0]/2
meas tran toa when v(outa)=half rise=1
meas tran tob when v(outb)=half rise=1
let interval = (tob - toa)*1e12
echo "{name}_ps = $&interval"
"""


def run(job):
    name, folder, deck = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    found = dict(re.findall(r"^(high_ps|low_ps) = (\S+)", result.stdout, re.M))
    if result.returncode or len(found) != 2:
        raise RuntimeError(f"{name}: ngspice failed or printed no interval, see {folder / 'run.log'}")
    return float(found["high_ps"]), float(found["low_ps"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--write", help="reStructuredText file for the table")
    arguments = parser.parse_args()

    corner = ROOT / "build" / "corner" / f"{arguments.corner}.spice"
    kit = ROOT / "build" / "kit"
    if not corner.exists() or not (kit / "dfxtp_1.spice").exists():
        sys.exit(f"run make build/corner/{arguments.corner}.spice build/kit/dfxtp_1.spice first")
    core_text = (ROOT / "design" / "tda_core.spice").read_text()
    halves_text = (ROOT / "design" / "tda_halves.spice").read_text()

    jobs, devices = [], []
    for scope, cell, text in (("half", "tda_half", halves_text), ("edge", "tda_edge", core_text)):
        for device, model, _, parameters in subckt_devices(text, cell):
            key = f"{scope}:{device}"
            group = next((title for title, pattern in GROUPS if re.match(pattern, key)), "Other")
            mim = model == "cap_mim_m3_1"
            shift = SHIFT_CAP if mim else SHIFT_V
            folder = BUILD / arguments.corner / f"{scope}_{device}"
            folder.mkdir(parents=True, exist_ok=True)
            probed = probe_copy(text, cell, device, model)
            if scope == "half":
                probed = re.sub(r"^(XA .*) tda_half$", r"\1 tda_half_probe", probed, count=1, flags=re.M)
                (folder / "halves.spice").write_text(probed)
                (folder / "core.spice").write_text(core_text)
            else:
                probed = re.sub(r"^(XEA .*) tda_edge$", r"\1 tda_edge_probe", probed, count=1, flags=re.M)
                (folder / "core.spice").write_text(probed)
                (folder / "halves.spice").write_text(halves_text)
            runs = "".join(RUN.format(value=value, name=name) for name, value in (("high", shift), ("low", -shift)))
            deck = FIXTURE.format(device=key, corner=corner, core=folder / "core.spice", halves=folder / "halves.spice",
                                  top=ROOT / "design" / "tda_top.spice", kit=kit, runs=runs)
            jobs.append((key, folder, deck))
            devices.append((key, group, model, parameters, shift))

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(run, jobs))

    rows = {}
    for (key, group, model, parameters, shift), (high, low) in zip(devices, results):
        # output interval per unit shift, referred to the input
        slope = (high - low) / (2 * shift) / GAIN
        contribution = slope * sigma(model, parameters)
        rows.setdefault(group, []).append((key, slope, contribution))
        unit = "ps per unit of C" if model == "cap_mim_m3_1" else "ps/mV"
        scale = 1 if model == "cap_mim_m3_1" else 1e-3
        print(f"{key:14s} {group:26s} {slope * scale:10.4f} {unit:16s} {contribution:8.3f} ps")

    table = []
    total = 0.0
    for title, _ in [*GROUPS, ("Other", "")]:
        if title not in rows:
            continue
        # half B holds the same devices with the opposite sign
        group_sigma = math.sqrt(2 * sum(contribution ** 2 for _, _, contribution in rows[title]))
        largest = max(rows[title], key=lambda row: abs(row[2]))
        table.append((title, len(rows[title]), largest[0].split(":")[1], group_sigma))
        total += group_sigma ** 2
    total = math.sqrt(total)
    for title, count, largest, value in table:
        print(f"{title:26s} {count:3d} devices, largest {largest:6s} {value:7.2f} ps")
    print(f"offset_sigma_estimate_ps = {total:.3f}")

    if arguments.write:
        text = [".. generated by tools/offset_table.py; do not edit",
                "",
                ".. list-table::",
                "   :header-rows: 1",
                "",
                "   * - Group",
                "     - Devices in each half",
                "     - Largest term",
                "     - Sigma, input-referred (ps)"]
        for title, count, largest, value in table:
            text += [f"   * - {title}", f"     - {count}", f"     - {largest}", f"     - {value:.2f}"]
        text += ["   * - Sum in quadrature", "     -", "     -", f"     - {total:.2f}", ""]
        Path(arguments.write).write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
