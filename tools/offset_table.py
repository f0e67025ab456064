"""Offset and gain contributions of the matched devices, at setting 2.5 and one corner.

Each device gets a threshold shift through a source in series with its gate, in a copy of
the netlist under build/ (CX gets a change of its width instead), and the core is simulated
at +shift and -shift. The change, times the device's threshold sigma from the kit's mismatch
model, is its contribution.

Offset table: the devices of half A and of its edge buffer, 5 mV shifts, the output interval
at zero input referred to the input. Half B holds the same devices with the opposite sign, so
each contribution counts twice in quadrature.

Gain table: the devices of half A and of replicas C and D, shifts of one sigma, the real cycle
(the replicas at the CLK rise, the pair 20 ns later). Each run gives the gain of the +-100 and
+-50 ps pairs and the skew of C against D. The loop at lock moves Ic until the skew is back at
its nominal value; two runs with Vctrl's fixture current 1% apart give the gain and the skew
per unit of Ic, which turn each run's skew into the gain at lock. Half B counts as A.

Seeds table: the C-to-D skew of the replicas alone on the gain table's fixture, over fixed
seeds of the kit's own mismatch, switched on in the halves only (through copies of the kit's
device models), turned into the gain at lock by the same calibration. It checks the gain
table's sum for replicas C and D without its linear, threshold-only reading.

    python3 tools/offset_table.py [--table offset|gain|seeds] [--corner tt] [--jobs 4] [--write FILE]
"""

import argparse
import hashlib
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "offset_table"

# kit mismatch: threshold sigma = coefficient / sqrt(W L), times the nfet model's small-size factors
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

# gain table: matched groups of a half, and the halves whose devices are shifted
GAIN_GROUPS = [
    ("Starve groups", r"X(IC|NC)\d"),
    ("Footers", r"XIF\d"),
    ("Cascodes", r"X(IK|NK)$"),
    ("Inner pairs", r"X(IP|NP)\d"),
    ("Tie switches", r"X(IS|NS)$"),
    ("Dump devices", r"X(ID|ND)$"),
    ("Outer devices", r"X(IO|NO)\d"),
    ("CX", r"XCX"),
    ("Threshold stage", r"XO[12]"),
    ("Fired stage", r"X(IR|NR|IG|NG|PD|PR|O3|O5)"),
    ("Replica driver", r"$^"),
]
# A replica's unused path carries no current (its starve gate is at VSS), so it is left out
GAIN_HALVES = [
    ("XC", "C", r"X(NC|NK|NP|NR|ND|NS|NO|NG)"),
    ("XD", "D", r"X(IC|IF|IK|IP|IR|ID|IS|IO|IG)"),
    ("XA", "A and B", None),
]
# parallel units of a starve group or footer sit alike in the circuit: the first one's figure
# stands for the others (C's four read alike to 0.001 ps)
SAME_AS_FIRST = r"X(IC|NC|IF)[234]$"
# the replicas' drivers into the PFD (tda_core): their delays add to the skew at lock
GAIN_DRIVERS = [("XRC1", "C"), ("XRD1", "D")]
GAIN_PAIRS_PS = (100, -100, 50, -50)
GAIN_PAIRS_A = (100, -100)
IC_STEP = 0.01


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
    if model == "pfet_01v8":
        # the pfet model scales its process shift by the small-size factors, not its mismatch
        return base
    return base * (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


def flat_map(schematic_text, flat_text):
    """{(instance, device): extracted line index} for a flat tda_halves, and the devices whose
    model, W, L, nf or mult differ from the schematic's. Nodes inside a half are x<half>_<node>;
    the extractor's unnamed nets (net_...) match any node."""
    halves = {}
    for line in logical_lines(schematic_text):
        words = line.split()
        if words and words[-1] == "tda_half" and words[0] in ("XA", "XB", "XC", "XD"):
            halves[words[0]] = words[1:-1]
    ports = next(line.split()[2:] for line in logical_lines(schematic_text)
                 if line.startswith(".subckt tda_half "))
    inner_nets = {connections[0] for connections in halves.values()}
    flat = logical_lines(flat_text)
    extracted = []
    for k, line in enumerate(flat):
        words = line.split()
        if words and words[0][0] in "Xx":
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            if model:
                index = words.index(model)
                parameters = {name.lower(): value for name, value in
                              (word.split("=", 1) for word in words[index + 1:] if "=" in word)}
                extracted.append((k, model.removeprefix("sky130_fd_pr__"), words[1:index], parameters))
    found, differences, taken = {}, [], set()
    for instance, connections in halves.items():
        port_map = dict(zip(ports, connections))
        half = instance[1].lower()
        # an unnamed net, once matched, holds its match (a footer follows its starve unit)
        resolved = {}
        for device, model, nodes, parameters in subckt_devices(schematic_text, "tda_half"):
            def expected(node):
                net = port_map.get(node)
                if net is None:
                    return resolved.get(node, f"x{half}_{node.lower()}")
                return net.lower() if net in inner_nets else net
            want = [expected(node) for node in nodes]
            size = {name.lower(): value for name, value in parameters.items() if name.lower() in ("w", "l")}

            def fits(terminals):
                """The terminals in the schematic's order (drain and source may swap), or None."""
                if len(terminals) != len(want):
                    return None
                orders = [terminals]
                if len(terminals) == 4:
                    orders.append([terminals[2], terminals[1], terminals[0], terminals[3]])
                return next((order for order in orders if all(have == need or have.startswith("net_") and
                             need not in resolved.values() for have, need in zip(order, want))), None)
            candidates = [row for row in extracted if row[0] not in taken and row[1] == model
                          and all(float(row[3].get(name, 0)) == float(value) for name, value in size.items())
                          and fits(row[2])]
            if not candidates:
                raise RuntimeError(f"{instance}:{device} has no device in the extracted netlist")
            # parallel units match alike: the first free one stands for the unit
            k, _, terminals, found_parameters = candidates[0]
            taken.add(k)
            terminals = fits(terminals)
            resolved.update({node: have for node, have in zip(nodes, terminals) if have.startswith("net_")})
            found[(instance, device)] = k
            for name in ("nf", "mult", "m"):
                if float(found_parameters.get(name, 1)) != float(parameters.get(name, 1)):
                    differences.append(f"{instance}:{device} {name}")
    return found, differences


def probe_flat(flat_text, index, model):
    """The flat netlist with the shift on the device of line `index`."""
    lines = logical_lines(flat_text)
    words = lines[index].split()
    if model == "cap_mim_m3_1":
        lines[index] = re.sub(r"\bw=([\d.]+)", lambda match: f"w={{{match[1]}*(1+probe)}}", lines[index])
    else:
        gate = words[2]
        words[2] = f"{gate}_probe{index}"
        lines[index] = " ".join(words) + f"\nVPROBE {gate}_probe{index} {gate} {{probe}}"
    return "\n".join(lines) + "\n"


def probe_copy(text, cell, device, model, instance):
    """The subcircuit text with a copy of `cell` named cell_probe, in which `device` carries the
    shift, used by `instance` alone."""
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
    probed = text + "\n" + "\n".join(body) + "\n"
    return re.sub(rf"^({instance} .*?) {cell}(\s.*)?$", rf"\1 {cell}_probe\2", probed, count=1, flags=re.M)


# bias fixture of the core bench: diodes of the core's unit devices at the lock currents, code 3
BIAS = """VDD vdd 0 {{vdd}}
IVBP vbp 0 5u
XPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2
IVC vdd vctrl {{10u*ic_scale}}
XDC vctrl vctrl dcf 0 sky130_fd_pr__nfet_01v8 W=5 L=4
XDCF dcf vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
CVC vctrl 0 3p
IVG vdd vgain 15u
XDG vgain vgain 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4
CVG vgain 0 0.5p
IVR vdd vref 10u
XDR vref vref 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4
CVR vref 0 0.5p
"""

FIXTURE = """{title} sensitivity of {device}
* netlists {digest}
.include {corner}
.include {core}
.include {halves}
.include {top}
.include {kit}/dfxtp_1.spice
.param probe=0 ic_scale=1 pair=0

""" + BIAS + """{sources}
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

OFFSET_SOURCES = """VINA ina0 0 PULSE(0 {vdd} 2n 60p 60p 4n 10n)
VINB inb0 0 PULSE(0 {vdd} 2n 60p 60p 4n 10n)
RINA ina0 ina 200
RINB inb0 inb 200
VCLK clk 0 PULSE(0 {vdd} 2n 60p 60p 4n 10n)
"""

OFFSET_RUN = """alterparam probe = {value}
reset
tran 5p 6n
let half = vdd[0]/2
meas tran toa when v(outa)=half rise=1
meas tran tob when v(outb)=half rise=1
let interval = (tob - toa)*1e12
echo "{name}_ps = $&interval"
"""

# real cycle: CLK high 100 ns, the pair 20 ns after the CLK rise, high 40 ns; pair > 0: A leads
GAIN_SOURCES = """VCLK clk0 0 PULSE(0 {vdd} 2n 100p 100p 99.9n 200n)
VINA ina0 0 PULSE(0 {vdd} {22n + max(0, -pair)} 60p 60p {40n - max(0, -pair)} 200n)
VINB inb0 0 PULSE(0 {vdd} {22n + max(0, pair)} 60p 60p {40n - max(0, pair)} 200n)
RCLK clk0 clk 200
RINA ina0 ina 200
RINB inb0 inb 200
"""

def rising_edges(edges, start, stop, what):
    """Control lines that measure the first rise of each (name, node) in a window, or stop the deck."""
    names = [name for name, _ in edges]
    lines = [f"let {name} = -1" for name in names]
    lines += [f"meas tran {name} when v({node})=half rise=1 from={start} to={stop}" for name, node in edges]
    lines += [f"if {' or '.join(f'{name} < 0' for name in names)}",
              f'  echo "error: {what} edge was not found"', "  quit 1", "end"]
    return "\n".join(lines) + "\n"


# 4 ps largest step, as in the core bench
GAIN_RUN = """alterparam probe = {probe}
alterparam ic_scale = {scale}
alterparam pair = {pair}
reset
tran 100p {stop} 0 4p
let half = vdd[0]/2
""" + rising_edges([("tref", "ref"), ("tfb", "fb")], "2n", "20n", "a replica") + """let skew = (tfb - tref)*1e12
"""

PAIR_RUN = rising_edges([("toa", "outa"), ("tob", "outb")], "22n", "30n", "an output") + """let interval = (tob - toa)*1e12
echo "run {name} {pair_ps} interval_ps = $&interval skew_ps = $&skew"
"""

# the replicas alone: their skew, no pair
REPLICA_RUN = """echo "run {name} 0 interval_ps = 0 skew_ps = $&skew"
"""


# the kit's device models whose mismatch the seeds table switches on in the halves
COMBINED = Path("/opt/pdk/sky130A/libs.tech/combined/continuous")
MISMATCH_MODELS = [("models_fet.spice", "sky130_fd_pr__nfet_01v8"), ("models_fet.spice", "sky130_fd_pr__pfet_01v8"),
                   ("models_capacitors.spice", "sky130_fd_pr__cap_mim_m3_1")]


def mismatch_models(folder):
    """Copies of the halves' device models, named NAME_mm, with the mismatch switch on."""
    text = []
    for file, name in MISMATCH_MODELS:
        lines = (COMBINED / file).read_text().splitlines()
        start = next(k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line))
        end = next(k for k in range(start, len(lines)) if re.match(rf"\.ends\s+{name}\b", lines[k]))
        block = "\n".join(lines[start:end + 1]).replace("MC_MM_SWITCH", "1")
        text.append(re.sub(rf"\b{name}\b", f"{name}_mm", block))
    path = folder / "mismatch_models.spice"
    path.write_text("\n".join(text) + "\n")
    return path


def seeds_jobs(corner, core_text, halves_text, count, pairs=False):
    """With pairs, each seed also runs the +-100 ps pairs, so that A and B count too."""
    folder = BUILD / (f"seeds_pairs_{corner.stem}" if pairs else f"seeds_{corner.stem}")
    folder.mkdir(parents=True, exist_ok=True)
    models = mismatch_models(folder)
    with_mismatch = f".include {models}\n" + re.sub(r"\b(sky130_fd_pr__(nfet_01v8|pfet_01v8|cap_mim_m3_1))\b",
                                                    r"\1_mm", halves_text)
    jobs = []
    calibration = BUILD / f"seeds_{corner.stem}" / "calibration"
    seed_pairs = GAIN_PAIRS_A if pairs else ()
    calibration.mkdir(parents=True, exist_ok=True)
    runs = gain_run("up", 0, 1 + IC_STEP, pairs=()) + gain_run("down", 0, 1 - IC_STEP, pairs=()) + \
        gain_run("nominal", 0, pairs=()) + gain_run("pairs", 0)
    jobs.append(("calibration", calibration, deck("seeds", "calibration", calibration, corner, core_text, halves_text,
                                                  GAIN_SOURCES, runs), 3 + len(GAIN_PAIRS_PS)))
    for seed in range(1, count + 1):
        run_folder = folder / f"seed_{seed}"
        run_folder.mkdir(parents=True, exist_ok=True)
        text = deck("seeds", f"seed {seed}", run_folder, corner, core_text, with_mismatch, GAIN_SOURCES,
                    gain_run("seed", 0, pairs=seed_pairs))
        # the seed must be set before the netlist's random draws are made
        text = text.replace("\n.include", f"\n.option seed={seed}\n.include", 1)
        jobs.append((f"seed {seed}", run_folder, text, max(1, len(seed_pairs))))
    return jobs


def seeds_table(jobs, results, label, write):
    calibration, results = results[0], results[1:]
    skew = {name: calibration[(name, 0.0)][1] for name in ("up", "down", "nominal")}
    gain, _ = fitted(calibration, "pairs")
    skew_per_ic = (skew["up"] - skew["down"]) / (2 * IC_STEP)
    # G = 1 + In/Ic at lock: a relative change of Ic moves G by -(G - 1)
    gain_per_skew = -100 * (gain - 1) / gain / skew_per_ic
    reference, _ = fitted(calibration, "pairs", GAIN_PAIRS_A)
    errors = []
    for (name, *_), found in zip(jobs[1:], results):
        seed_gain, seed_skew = fitted(found, "seed")
        # replicas alone: the lock's part; with pairs: the pair's gain, moved by the lock
        direct = 0.0 if seed_gain is None else 100 * (seed_gain - reference) / reference
        errors.append(direct + gain_per_skew * (seed_skew - skew["nominal"]))
        print(f"{name:8s} skew {seed_skew:8.2f} ps  direct {direct:7.3f} %  gain at lock {errors[-1]:7.3f} %")
    mean = sum(errors) / len(errors)
    sigma_value = math.sqrt(sum((error - mean) ** 2 for error in errors) / (len(errors) - 1))
    print(f"calibration: {skew_per_ic:.0f} ps per unit of Ic, {gain_per_skew:.4f} % of gain per ps")
    print(f"seeds = {len(errors)}")
    print(f"replica_gain_mean_pct = {mean:.3f}")
    print(f"replica_gain_sigma_pct = {sigma_value:.3f}")
    if write:
        # one line a run: the schematic's and the extracted halves' runs share the file
        path = Path(write)
        if not path.exists():
            path.write_text(".. generated by tools/offset_table.py --table seeds; do not edit\n"
                            ".. bias fixture of the gain table (schematic tda_core); the kit's threshold mismatch on "
                            "in tda_halves only; fixed seeds 1 to N\n\n")
        with open(path, "a") as file:
            file.write(f"- {label}: {len(errors)} seeds, gain error at lock mean {mean:.3f}%, "
                       f"sigma {sigma_value:.3f}%\n")


def gain_run(name, probe, scale=1, pairs=GAIN_PAIRS_PS):
    """Runs of one shift: a pair each, or the replicas alone when pairs is empty."""
    if not pairs:
        return GAIN_RUN.format(probe=probe, scale=scale, pair=0, stop="20n") + REPLICA_RUN.format(name=name)
    return "".join(GAIN_RUN.format(probe=probe, scale=scale, pair=f"{pair}p", stop="30n")
                   + PAIR_RUN.format(name=name, pair_ps=pair) for pair in pairs)


def figures(text):
    """The echoed figures of a run log as {run name: value} or {(run, pair): (interval, skew)}."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 9 and words[0] == "run" and words[3] == "interval_ps":
            found[(words[1], float(words[2]))] = (float(words[5]), float(words[8]))
        elif len(words) == 3 and words[1] == "=" and words[0].endswith("_ps"):
            found[words[0]] = float(words[2])
    return found


def run(job, reuse=False):
    """Simulate one deck; its echoed figures. With reuse, a log of the same deck is read instead."""
    name, folder, deck, expected = job
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "run.log"
    if reuse and log.exists() and (folder / "deck.sp").exists() and (folder / "deck.sp").read_text() == deck:
        found = figures(log.read_text())
        if len(found) == expected:
            return found
    # no log stands beside a deck until that deck has run
    log.unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    log.write_text(result.stdout + result.stderr)
    found = figures(result.stdout)
    if result.returncode or len(found) != expected:
        raise RuntimeError(f"{name}: ngspice failed or printed too few figures, see {log}")
    return found


def deck(title, key, folder, corner, core, halves, sources, runs):
    (folder / "halves.spice").write_text(halves)
    (folder / "core.spice").write_text(core)
    # the digest of the included netlists lets --reuse tell a changed netlist from an unchanged one
    digest = hashlib.sha1((corner.read_text() + core + halves).encode()).hexdigest()[:16]
    return FIXTURE.format(title=title, device=key, digest=digest, corner=corner, core=folder / "core.spice",
                          halves=folder / "halves.spice", top=ROOT / "design" / "tda_top.spice",
                          kit=ROOT / "build" / "kit", sources=sources, runs=runs)


def offset_jobs(corner, core_text, halves_text):
    jobs, devices = [], []
    for scope, cell, text in (("half", "tda_half", halves_text), ("edge", "tda_edge", core_text)):
        for device, model, _, parameters in subckt_devices(text, cell):
            key = f"{scope}:{device}"
            group = next((title for title, pattern in GROUPS if re.match(pattern, key)), "Other")
            shift = SHIFT_CAP if model == "cap_mim_m3_1" else SHIFT_V
            folder = BUILD / corner.stem / f"{scope}_{device}"
            folder.mkdir(parents=True, exist_ok=True)
            instance = "XA" if scope == "half" else "XEA"
            probed = probe_copy(text, cell, device, model, instance)
            core, halves = (core_text, probed) if scope == "half" else (probed, halves_text)
            runs = "".join(OFFSET_RUN.format(value=value, name=name) for name, value in (("high", shift), ("low", -shift)))
            jobs.append((key, folder, deck("offset", key, folder, corner, core, halves, OFFSET_SOURCES, runs), 2))
            devices.append((key, group, model, parameters, shift))
    return jobs, devices


def offset_table(devices, results, write):
    rows = {}
    for (key, group, model, parameters, shift), found in zip(devices, results):
        high, low = found["high_ps"], found["low_ps"]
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

    if write:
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
        Path(write).write_text("\n".join(text))


def gain_jobs(corner, core_text, halves_text, schematic_text):
    jobs, devices = [], []
    flat = None
    if not re.search(r"^\.subckt\s+tda_half\s", halves_text, flags=re.M):
        # an extracted, flat tda_halves: each schematic device is found by its nets
        flat, differences = flat_map(schematic_text, halves_text)
        print(f"extracted netlist: {len(flat)} devices matched, parameters that differ: {differences or 'none'}")
    folder = BUILD / f"gain_{corner.stem}" / "calibration"
    folder.mkdir(parents=True, exist_ok=True)
    # Ic 1% apart, the loop's own control, and the nominal, at no shift
    runs = gain_run("up", 0, 1 + IC_STEP) + gain_run("down", 0, 1 - IC_STEP) + gain_run("nominal", 0)
    jobs.append(("calibration", folder, deck("gain", "calibration", folder, corner, core_text, halves_text,
                                             GAIN_SOURCES, runs), 3 * len(GAIN_PAIRS_PS)))
    for instance, half, unused in GAIN_HALVES:
        # a replica's devices move the gain through the lock alone; A's through the pair's gain
        pairs = GAIN_PAIRS_A if instance == "XA" else ()
        for device, model, _, parameters in subckt_devices(halves_text if flat is None else schematic_text, "tda_half"):
            if unused and re.match(unused, device):
                continue
            group = next((title for title, pattern in GAIN_GROUPS if re.match(pattern, device)), "Other")
            shift = sigma(model, parameters)
            if re.match(SAME_AS_FIRST, device):
                devices.append((f"{instance}:{device}", half, group, f"{instance}:{device[:-1]}1"))
                continue
            folder = BUILD / f"gain_{corner.stem}" / f"{instance}_{device}"
            folder.mkdir(parents=True, exist_ok=True)
            if flat is None:
                probed = probe_copy(halves_text, "tda_half", device, model, instance)
            else:
                probed = probe_flat(halves_text, flat[(instance, device)], model)
            runs = gain_run("high", shift, pairs=pairs) + gain_run("low", -shift, pairs=pairs)
            jobs.append((f"{instance}:{device}", folder, deck("gain", f"{instance}:{device}", folder, corner, core_text, probed,
                                                         GAIN_SOURCES, runs), 2 * max(1, len(pairs))))
            devices.append((f"{instance}:{device}", half, group, None))
    for instance, half in GAIN_DRIVERS:
        # tda_inv takes its widths from the instance's parameters
        line = next(line for line in logical_lines(core_text) if line.startswith(f"{instance} "))
        values = dict(word.split("=", 1) for word in line.split() if "=" in word)
        for device, model, _, parameters in subckt_devices(core_text, "tda_inv"):
            parameters = {name: values.get(value.strip("{}"), value) for name, value in parameters.items()}
            folder = BUILD / f"gain_{corner.stem}" / f"{instance}_{device}"
            folder.mkdir(parents=True, exist_ok=True)
            probed = probe_copy(core_text, "tda_inv", device, model, instance)
            runs = gain_run("high", sigma(model, parameters), pairs=()) + gain_run("low", -sigma(model, parameters), pairs=())
            jobs.append((f"{instance}:{device}", folder, deck("gain", f"{instance}:{device}", folder, corner, probed,
                                                             halves_text, GAIN_SOURCES, runs), 2))
            devices.append((f"{instance}:{device}", half, "Replica driver", None))
    return jobs, devices


def fitted(found, name, pairs=None):
    """Least-squares gain of the pairs of one run (or of those of `pairs`) and its C-to-D skew."""
    inputs = [pair for run, pair in found if run == name and (pairs is None or pair in pairs)]
    if len(inputs) == 1:
        return None, found[(name, inputs[0])][1]
    outputs = [found[(name, pair)][0] for pair in inputs]
    mean_in, mean_out = sum(inputs) / len(inputs), sum(outputs) / len(outputs)
    slope = sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, outputs)) / \
        sum((x - mean_in) ** 2 for x in inputs)
    skew = sum(found[(name, pair)][1] for pair in inputs) / len(inputs)
    return slope, skew


def gain_table(devices, results, write, label):
    calibration, results = results[0], results[1:]
    gain_up, skew_up = fitted(calibration, "up")
    gain_down, skew_down = fitted(calibration, "down")
    gain_per_ic = (gain_up - gain_down) / (2 * IC_STEP)
    skew_per_ic = (skew_up - skew_down) / (2 * IC_STEP)
    nominal, nominal_skew = fitted(calibration, "nominal")
    print(f"calibration: gain {nominal:.4f} at code 3, {gain_per_ic / nominal:.3f} of gain per unit of Ic, "
          f"C-to-D skew {skew_per_ic:.1f} ps per unit of Ic")

    def locked(found, name):
        # the loop moves Ic until the skew is back at its value without the shift
        gain, skew = fitted(found, name)
        return (nominal if gain is None else gain) - gain_per_ic * (skew - nominal_skew) / skew_per_ic

    # half B holds the same devices as A, independently drawn
    weight = {"A and B": 2, "C": 1, "D": 1}
    rows, means = {}, {}
    for (key, half, group, _), found in zip(devices, results):
        high, low = fitted(found, "high")[0], fitted(found, "low")[0]
        direct = 0.0 if high is None else 100 * (high - low) / 2 / nominal
        contribution = 100 * (locked(found, "high") - locked(found, "low")) / 2 / nominal
        # a term even in the shift moves the mean: E[f] - f(0) = (f(+sigma) + f(-sigma))/2 - f(0)
        reference = nominal if high is None else fitted(calibration, "nominal", GAIN_PAIRS_A)[0]
        mean_shift = 100 * ((locked(found, "high") + locked(found, "low")) / 2 - reference) / nominal
        means[half] = means.get(half, 0.0) + weight[half] * mean_shift
        skew = (fitted(found, "high")[1] - fitted(found, "low")[1]) / 2
        rows.setdefault((half, group), []).append((key, contribution))
        print(f"{key:10s} {group:18s} skew {skew:8.3f} ps  direct {direct:7.3f} %  at lock {contribution:7.3f} %"
              f"  mean {mean_shift:7.4f} % of gain")

    halves = [half for _, half, _ in GAIN_HALVES]
    groups = [title for title, _ in [*GAIN_GROUPS, ("Other", "")]
              if any((half, title) in rows for half in halves)]

    def group_sigma(half, title):
        return math.sqrt(weight[half] * sum(value ** 2 for _, value in rows.get((half, title), [])))

    table, column_total = [], {half: 0.0 for half in halves}
    for title in groups:
        values = [group_sigma(half, title) for half in halves]
        for half, value in zip(halves, values):
            column_total[half] += value ** 2
        table.append((title, values, math.sqrt(sum(value ** 2 for value in values))))
    total = math.sqrt(sum(column_total.values()))
    for title, values, row_total in table:
        print(f"{title:18s} " + " ".join(f"{value:7.3f}" for value in values) + f"  {row_total:7.3f} %")
    for half in halves:
        print(f"gain_sigma_{half.split()[0].lower()}_pct = {math.sqrt(column_total[half]):.3f}")
    print(f"gain_sigma_estimate_pct = {total:.3f}")
    for half in halves:
        print(f"mean_shift_{half.split()[0].lower()}_pct = {means.get(half, 0.0):.3f}")
    print(f"mean_shift_estimate_pct = {sum(means.values()):.3f}")

    if write:
        text = [".. generated by tools/offset_table.py --table gain; do not edit",
                f".. {label}",
                "",
                ".. list-table::",
                "   :header-rows: 1",
                "",
                "   * - Group"] + [f"     - {half}" for half in halves] + ["     - Together"]
        for title, values, row_total in table:
            text += [f"   * - {title}"] + [f"     - {value:.3f}" for value in values] + [f"     - {row_total:.3f}"]
        text += ["   * - Sum in quadrature"] + [f"     - {math.sqrt(column_total[half]):.3f}" for half in halves]
        text += [f"     - {total:.3f}", ""]
        Path(write).write_text("\n".join(text))


def main():
    global BUILD
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--table", choices=("offset", "gain", "seeds"), default="offset")
    parser.add_argument("--seeds", type=int, default=30, help="fixed seeds of the seeds table")
    parser.add_argument("--pairs", action="store_true", help="seeds table: run the pairs too, so that A and B count")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", help="devices whose instance:name matches this pattern (gain table, while working)")
    parser.add_argument("--halves", default=str(ROOT / "design" / "tda_halves.spice"),
                        help="a candidate tda_halves netlist in place of the design's, or the extracted one "
                             "(build/extracted/tda_halves.spice)")
    parser.add_argument("--reuse", action="store_true", help="read the log of a deck that has not changed")
    parser.add_argument("--folder", default=str(ROOT / "build" / "offset_table"), help="folder for the runs")
    parser.add_argument("--write", help="reStructuredText file for the table")
    parser.add_argument("--label", help="what the table's netlist is, for its header (gain table)")
    arguments = parser.parse_args()
    BUILD = Path(arguments.folder).resolve()

    corner = ROOT / "build" / "corner" / f"{arguments.corner}.spice"
    if not corner.exists() or not (ROOT / "build" / "kit" / "dfxtp_1.spice").exists():
        sys.exit(f"run make build/corner/{arguments.corner}.spice build/kit/dfxtp_1.spice first")
    core_text = (ROOT / "design" / "tda_core.spice").read_text()
    halves_text = Path(arguments.halves).read_text()

    if arguments.table == "seeds":
        jobs = seeds_jobs(corner, core_text, halves_text, arguments.seeds, arguments.pairs)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(lambda job: run(job, arguments.reuse), jobs))
        seeds_table(jobs, results, arguments.label or f"{Path(arguments.halves).name}, {arguments.corner}", arguments.write)
        return 0
    if arguments.table == "offset":
        jobs, devices = offset_jobs(corner, core_text, halves_text)
    else:
        schematic_text = (ROOT / "design" / "tda_halves.spice").read_text()
        jobs, devices = gain_jobs(corner, core_text, halves_text, schematic_text)
        if arguments.only:
            devices = [device for device in devices if re.search(arguments.only, device[0])]
            keys = {device[0] for device in devices} | {device[3] for device in devices}
            jobs = [job for job in jobs if job[0] == "calibration" or job[0] in keys]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda job: run(job, arguments.reuse), jobs))
    if arguments.table == "gain":
        # the calibration first, then each device's runs, or those of the unit it copies
        found = {job[0]: result for job, result in zip(jobs, results)}
        results = [found["calibration"]] + [found[first or key] for key, _, _, first in devices]

    if arguments.table == "offset":
        offset_table(devices, results, arguments.write)
    else:
        label = arguments.label or f"{Path(arguments.halves).name}, schematic, {arguments.corner}"
        gain_table(devices, results, arguments.write, label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
