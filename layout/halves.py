"""Draw tda_halves: the four half cells in common centroid, from Magic's device generators.

python3 layout/halves.py [OUT.gds]   (default build/layout/tda_halves.gds)

The devices and their nets come from design/tda_halves.spice. PLAN places them in rows,
TIERS in columns, TRUNKS gives each net its metal3 trunk in a column and TRACKS its
metal2 track in the channel between the two tiers. Every device terminal reaches its
net's trunk by a metal2 stub; nothing else is routed.

When tda_half gains a device, name it in PLAN; a new net takes a place in TRUNKS, and a
new net that joins columns a track in TRACKS or TOP_TRACKS. The script
stops and names whatever is missing.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "design", "tda_halves.spice")
OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "tda_halves.gds")
WORK = os.path.join(os.path.dirname(os.path.abspath(OUT)), "mag")
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")

# Rows from the top, one device of each half in each column. "LEFT | RIGHT" names the
# devices of tda_half for the top and the bottom tier; a device named on both sides is
# split into two parallel devices of half the width. tap and ntap are substrate and
# well tap rows. Only the starve groups and their footers are split between the
# tiers: every other node stays in one column, where its wiring is short (the steering
# edges, dump nodes and middle nodes set the gain; see the layout notes). The cascodes
# sit between the inner pairs and the starve groups, so that IQ and NQ stay short. The
# output stage lies on both sides of the well edge, so that Y1 and OUT stay short: with
# the outer gates' rows between O1P and O2N, and Y1 and OUT at the column's far side,
# tc read 2.24 ns against 2.04 ns (halves bench, extracted, tt).
# Keep an ntap or tap within 15 um of every diffusion (LU.2, LU.3): a row of W=4 is
# 5.3 um high, and the cascode rows get a tap each.
PLAN = """
ntap
IGP1 |
IGP2 |
ntap
NGP1 |
NGP2 |
ntap
O5P |
O3P |
PR  |
ntap
O2P |
O1P1 |
ntap
O1P2 |
tap
O1N |
O2N |
O3N |
O5N |
PD  |
tap
IGN1 |
IGN2 |
NGN1 |
NGN2 |
tap
IO1 |
NO1 |
IO2 |
NO2 |
tap
IS  |
NS  |
ID  |
ND  |
tap
IP1 |
NP1 |
IP2 |
NP2 |
IR  |
NR  |
tap
IK  |
tap
NK  |
tap
IC1 | NC3
NC1 | IC3
tap
IC2 | NC4
NC2 | IC4
tap
IF1 | IF3
IF2 | IF4
tap
"""

# Two tiers of columns, half and side of PLAN: each half has one part in each tier,
# and the four starve groups share one centroid (A C D B over B D C A). The replicas sit in
# the middle, which keeps their launch wiring short, with X_C and X_D side by side on
# the two inner edges. A star marks a mirrored column, so that the cell is its own
# mirror image with A and B, and C and D, exchanged.
TIERS = [("top", ["dummy", "A.L", "C.L*", "D.L", "B.L*", "dummy*"]),
         ("bottom", ["dummy", "B.R", "D.R*", "C.R", "A.R*", "dummy*"])]

# X nets: each CX sits above its own column, so the four X wires are copies.
CAPS = ["XA", "XB", "XC", "XD"]

# Metal3 trunks of a column from its left edge, by tda_half's net names, for the top
# and the bottom tier. Both tiers' trunks meet in the channel, so a place is taken by
# at most one net that goes down (top) or up (bottom) into it; a net of one tier
# only (X, Y1, ID, ND, the footers IF) shares its place with the other tier's.
# X, the nodes of the two paths and the bias gates (ICG, NCG, VCASCODE) sit over the
# devices. VCASCODE leaves downwards, through the starve rows to the channel, and the
# fired stage's nets (FIRED, the outer gates, PULL) lie at the far side of the column:
# neither crosses the rows where the other runs. "A/B" puts two nets in one place, one
# above the other: the output stage's nets take places over the devices, in line with
# bias trunks that run only below them. The script stops if the two come near.
TRUNKS = """
X            ICG
ICG          -
IT           NCG
NCG/OUT      -
NT           -
VCASCODE/Y1  -
IQ           -
IS           IF3
ID           IF4
NQ           -
VSS          VSS
NS           -
ND           -
IF1          IS
IF2          -
ON           -
-            ON
PULL         NS
SC           -
ST           -
BT           -
IGATE        -
IGM          -
FIRED        -
NGM          -
NGATE        -
PRE          -
VDD          -
"""
# the current-starved path and the digital path: trunks drawn to the same length
EQUAL_TRUNKS = [("IS", "NS"), ("IQ", "NQ"), ("IT", "NT"), ("ID", "ND")]

# Metal2 channel tracks between the tiers, from the top. Each pair that must match
# (A with B, C's current-starved path with D's digital path) lies side by side
# between quiet nets; the bias tracks lie below the quiet starve drains.
SHIELD = "|"      # a VSS shield track
TRACKS = ["|", "A.IS", "B.IS", "|", "C.IS", "D.NS", "|", "A.NS", "B.NS", "|", "C.NS", "D.IS", "|",
          "ON", "VCTRL", "VGAIN", "VREF", "VCASCODE", "VSS"]
# Metal2 channel tracks above the top tier, from the tier up: the edges shared by two
# halves, then the rails; the capacitors' plates join the VSS track at the top.
TOP_TRACKS = ["|", "TAB", "|", "TL", "CL", "PREL", "|", "VDD", "VSS"]
# D is drawn with its two paths exchanged, so that its digital path is the mirror
# image of C's current-starved path
SWAPPED = ["D"]
PATHS = {"I": "N", "N": "I"}


def swap(name):
    """IC1 <-> NC1, IS <-> NS, ICG <-> NCG; the footers IF stay."""
    return PATHS[name[0]] + name[1:] if name[0] in PATHS and name[1] != "F" else name


# pairs of equal length: the shorter track is drawn as long as the longer
EQUAL = [("C.IS", "D.NS")]

# Geometry in um
TRUNK_PITCH = 0.7        # metal3 trunks: 0.4 wide, 0.3 apart
TRUNK_WIDTH = 0.4
TRACK_PITCH = 0.7        # metal2 channel tracks: 0.4 wide
TRACK_WIDTH = 0.4
STUB = 0.36              # metal2 stub height
ROW_GAP = 0.6
NWELL_GAP = 1.4          # NMOS rows to the nwell band
COLUMN_GAP = 0.6
TAP_HEIGHT = 0.53
GRID = 0.005
# Devices narrower than NARROW take their source stub below the diffusion, clear of
# the drain stub; their rows grow by the drop.
NARROW = 1.0
NARROW_DROP = 0.35
FOOT = 0.15


def foot(kind_):
    """Room below a device's gate in its row."""
    return FOOT + (NARROW_DROP + 0.2 if kind_[1] < NARROW and "cap_mim" not in kind_[0] else 0)


# -- device list -------------------------------------------------------------

def parse_schematic(path):
    """Return tda_half's devices, the halves' port maps and tda_halves' ports."""
    subckts, name, lines = {}, None, []
    for line in open(path):
        line = line.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            subckts[name] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            subckts[name]["lines"].append(words)
    devices = {}
    for words in subckts["tda_half"]["lines"]:
        if not words[0].upper().startswith("X"):
            continue    # estimated wire loads
        params = dict(w.split("=") for w in words if "=" in w)
        nets = [w for w in words[1:] if "=" not in w]
        model = nets.pop()
        devices[words[0][1:]] = {"model": model, "nets": nets,
                                 "w": float(params.get("W", params.get("w"))),
                                 "l": float(params.get("L", params.get("l")))}
    ports = subckts["tda_half"]["ports"]
    halves = {}
    for words in subckts["tda_halves"]["lines"]:
        if words[0].upper().startswith("X") and words[-1] == "tda_half":
            halves[words[0][1:]] = dict(zip(ports, words[1:-1]))
    return devices, halves, subckts["tda_halves"]["ports"]


def net_of(half, local, port_map):
    return port_map[local] if local in port_map else f"{half}.{local}"


# -- Magic --------------------------------------------------------------------

def run_magic(script, name):
    path = os.path.join(WORK, name)
    with open(path, "w") as handle:
        handle.write(script)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, path],
                            cwd=WORK, capture_output=True, text=True, timeout=600)
    with open(path + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    return result.stdout


def generate(kinds):
    """Make one cell per (model, w, l) and return its terminals in um."""
    lines = ["load generated -force"]
    for index, (model, w, l) in enumerate(kinds):
        lines.append(f"box {index * 20}um 0 {index * 20}um 0")
        if "cap_mim" in model:
            lines.append(f"magic::gencell sky130::{model} g{index} w {w} l {l}")
        else:
            lines.append(f"magic::gencell sky130::{model} g{index} w {w} l {l} nf 1 guard 0 botc 0")
    lines += ["save generated", "writeall force", "quit -noprompt"]
    run_magic("\n".join(lines) + "\n", "generate.tcl")
    uses = re.findall(r"use (\S+)\s+g(\d+)", open(os.path.join(WORK, "generated.mag")).read())
    cells = {}
    for cell, index in uses:
        cells[kinds[int(index)]] = read_cell(cell)
    return cells


def read_cell(cell):
    layers, layer, stamp = {}, None, "0"
    for line in open(os.path.join(WORK, cell + ".mag")):
        if line.startswith("<<"):
            layer = line.strip("<> \n")
        elif line.startswith("rect") and layer:
            layers.setdefault(layer, []).append([int(v) * GRID for v in line.split()[1:5]])
        elif line.startswith("timestamp"):
            stamp = line.split()[1]
    every = [r for name, rects in layers.items() if name != "checkpaint" for r in rects]
    box = [min(r[0] for r in every), min(r[1] for r in every), max(r[2] for r in every), max(r[3] for r in every)]
    info = {"cell": cell, "stamp": stamp, "layers": layers, "box": box}
    if "mimcap" in layers:
        plate = layers["mimcapcontact"][0]
        info["top"] = plate
        info["plate"] = bound(layers["metal3"])
    else:
        gate = bound(layers["nmos"] if "nmos" in layers else layers["pmos"])
        contacts = sorted(layers["viali"], key=lambda r: r[0])
        info["gate"] = gate
        info["source"] = [r for r in contacts if r[2] <= gate[0]][0]
        info["drain"] = [r for r in contacts if r[0] >= gate[2]][0]
        info["gatecontact"] = [r for r in contacts if r[1] >= gate[3]][0]
    return info


def bound(rects):
    return [min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects)]


# -- drawing ------------------------------------------------------------------

class Drawing:
    def __init__(self):
        self.paint, self.uses, self.labels = {}, [], []

    def rect(self, layer, x1, y1, x2, y2):
        self.paint.setdefault(layer, []).append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via1(self, x, y, across=False):
        if across:
            self.rect("metal1", x - 0.18, y - 0.13, x + 0.18, y + 0.13)
        else:
            self.rect("metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
        self.rect("metal2", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
        self.rect("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)

    def via2(self, x, y):
        self.rect("metal2", x - 0.19, y - 0.18, x + 0.19, y + 0.18)
        self.rect("metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect("via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14)

    def via3(self, x, y):
        self.rect("metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect("metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect("via3", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def label(self, name, layer, x1, y1, x2, y2):
        self.labels.append((name, layer, x1, y1, x2, y2))

    def write(self, path, name):
        u = lambda v: str(int(round(v / GRID)))
        out = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
        order = ["nwell", "psubdiff", "nsubdiff", "locali", "metal1", "metal2", "metal3", "metal4",
                 "psubdiffcont", "nsubdiffcont", "viali", "via1", "via2", "via3"]
        for layer in order:
            if layer in self.paint:
                out.append(f"<< {layer} >>")
                out += ["rect " + " ".join(u(v) for v in r) for r in self.paint[layer]]
        for cell, instance, stamp, x, y, box, *flip in self.uses:
            out += [f"use {cell}  {instance}", f"timestamp {stamp}",
                    f"transform {-1 if flip else 1} 0 {u(x)} 0 1 {u(y)}", "box " + " ".join(u(v) for v in box)]
        out.append("<< labels >>")
        for index, (text, layer, x1, y1, x2, y2) in enumerate(self.labels):
            out.append(f"rlabel {layer} {u(x1)} {u(y1)} {u(x2)} {u(y2)} 0 {text}")
            out.append(f"port {index + 1} nsew")
        out.append("<< end >>")
        with open(os.path.join(path, name + ".mag"), "w") as handle:
            handle.write("\n".join(out) + "\n")


def main():
    if os.path.isdir(WORK):
        for name in os.listdir(WORK):
            os.remove(os.path.join(WORK, name))
    os.makedirs(WORK, exist_ok=True)
    devices, halves, ports = parse_schematic(SCHEMATIC)
    port_maps = {inst[-1]: nets for inst, nets in halves.items()}      # XA -> A

    # rows of the plan
    rows = []
    for line in PLAN.strip().splitlines():
        line = line.strip()
        if line in ("tap", "ntap"):
            rows.append({"tap": "VDD" if line == "ntap" else "VSS", "pmos": line == "ntap"})
            continue
        left, right = [side.split() for side in line.split("|")]
        split = set(left) & set(right)
        pmos = "pfet" in devices[(left + right)[0]]["model"]
        rows.append({"left": left, "right": right, "split": split, "pmos": pmos})

    # device kinds, one generated cell each
    def kind(name, row):
        dev = devices[name]
        w = dev["w"] / 2 if name in row["split"] else dev["w"]
        return (dev["model"], w, dev["l"])
    kinds = sorted({kind(n, r) for r in rows if "left" in r for n in r["left"] + r["right"]})
    cap = [d for d in devices.values() if "cap_mim" in d["model"]][0]
    cap_kind = (cap["model"], cap["w"], cap["l"])
    cells = generate(kinds + [cap_kind])
    unplaced = set(devices) - {n for r in rows if "left" in r for n in r["left"] + r["right"]} - {
        n for n, d in devices.items() if "cap_mim" in d["model"]}
    if unplaced:
        sys.exit(f"devices missing from PLAN: {' '.join(sorted(unplaced))}")

    # tiers: the top one takes the left side of PLAN, the bottom one the right side in
    # reverse order, so that the two tiers mirror about the channel between them
    tiers = []
    for name, slots in TIERS:
        side = "left" if name == "top" else "right"
        chosen = [r for r in rows if "tap" in r or r[side]]
        if side == "right":
            chosen = [r for r in reversed(chosen) if not (r.get("tap") == "VDD")]
        kept = []
        for r in chosen:
            if "tap" in r and kept and "tap" in kept[-1]:
                continue
            kept.append(r)
        tiers.append((name, slots, side, kept))

    # what each column holds: (row, device name, kind, nets by terminal)
    columns, slots_all = [], []
    for tier, slots, side, tier_rows in tiers:
        for slot in slots:
            entries = []
            for row in tier_rows:
                if "tap" in row:
                    continue
                names = (row["left"] + row["right"])[:1] if slot.startswith("dummy") else row[side]
                if slot[0] in SWAPPED:
                    names = [swap(n) for n in names]
                for position, name in enumerate(names):
                    dev = devices[name]
                    if row["pmos"] and tier != "top":
                        sys.exit(f"{name}: PMOS rows belong to the top tier, under its nwell")
                    if dev["nets"][3] != ("VDD" if row["pmos"] else "VSS"):
                        sys.exit(f"{name}: the taps tie every body to its rail")
                    if slot.startswith("dummy"):
                        nets = ["VDD" if row["pmos"] else "VSS"] * 3
                    else:
                        nets = [net_of(slot[0], n, port_maps[slot[0]]) for n in dev["nets"][:3]]
                    entries.append((id(row), position, name, kind(name, row), nets))
            columns.append(entries)
            slots_all.append((tier, slot))

    # trunks: a fixed place for each of tda_half's nets
    table = [line.split() for line in TRUNKS.strip().splitlines()]
    column_nets, places = [], []      # per column: its nets, and each net's place
    for (tier, slot), col in zip(slots_all, columns):
        if slot.startswith("dummy"):
            groups = [["VSS"], ["VDD"]]
        else:
            groups = []
            for row in table:
                local = [n for n in row[0 if tier == "top" else 1].split("/") if n != "-"]
                local = [swap(n) if slot[0] in SWAPPED else n for n in local]
                nets_ = [net_of(slot[0], n, port_maps[slot[0]]) for n in local]
                # a signal tied to a rail (C's BT is VSS) takes the rail's own place
                groups.append([n for n, l in zip(nets_, local) if not (n in ("VSS", "VDD") and l not in ("VSS", "VDD"))])
        rails = {"VSS", "VDD"} if any(r.get("tap") == "VDD" for r in tiers[tier != "top"][3]) else {"VSS"}
        nets = {n for e in col for n in e[4]} | rails
        order = [n for g in groups for n in g]
        if nets - set(order):
            sys.exit(f"nets with no trunk in {slot}: {' '.join(sorted(nets - set(order)))}")
        column_nets.append([n for n in order if n in nets])
        places.append(({n: i for i, g in enumerate(groups) for n in g if n in nets}, len(groups)))
    max_width = max(cells[k]["box"][2] - cells[k]["box"][0] for k in kinds)
    widths = [max(count * TRUNK_PITCH, max_width) + COLUMN_GAP for _, count in places]
    x0s = []
    for tier, slots, side, tier_rows in tiers:
        x = 0.0
        for slot in slots:
            x0s.append(x)
            x += widths[len(x0s) - 1]
    cell_width = x - COLUMN_GAP
    drawing = Drawing()

    def mirrored(column):
        return slots_all[column][1].endswith("*")

    def trunk_x(column, net):
        place = places[column][0][net]
        if mirrored(column):
            return x0s[column] + widths[column] - COLUMN_GAP - TRUNK_WIDTH / 2 - place * TRUNK_PITCH
        return x0s[column] + TRUNK_WIDTH / 2 + place * TRUNK_PITCH

    def draw_tier(tier, tier_rows, y):
        """Draw one tier from its top edge y down; return its bottom edge."""
        members = [c for c, (t, _) in enumerate(slots_all) if t == tier]
        previous_pmos = None
        for row in tier_rows:
            if previous_pmos is not None and row["pmos"] != previous_pmos:
                y -= NWELL_GAP - ROW_GAP
            if row["pmos"] and not previous_pmos:
                nwell[1] = y + 0.3
            if previous_pmos and not row["pmos"]:
                nwell[0] = y + NWELL_GAP - ROW_GAP - 0.3
            previous_pmos = row["pmos"]
            if "tap" in row:
                top = y
                y -= TAP_HEIGHT
                layer = "nsubdiff" if row["pmos"] else "psubdiff"
                drawing.rect(layer, 0, y, cell_width, top)
                drawing.rect(layer + "cont", 0.13, y + 0.18, cell_width - 0.13, y + 0.35)
                drawing.rect("locali", 0.05, y + 0.18, cell_width - 0.05, y + 0.35)
                drawing.rect("viali", 0.2, y + 0.18, cell_width - 0.2, y + 0.35)
                drawing.rect("metal1", 0.1, y + 0.1, cell_width - 0.1, y + 0.43)
                for column in members:
                    xt = trunk_x(column, row["tap"])
                    drawing.via1(xt, y + 0.265)
                    drawing.via2(xt, y + 0.265)
                    extend(column, row["tap"], y + 0.265)
                y -= ROW_GAP
                continue
            entries = [(c, e) for c in members for e in columns[c] if e[0] == id(row)]
            height = max(cells[e[3]]["gatecontact"][3] + 0.2 - cells[e[3]]["gate"][1] + foot(e[3]) for c, e in entries)
            for column, (_, position, name, kind_, nets) in entries:
                info = cells[kind_]
                gate = info["gate"]
                oy = y - height + foot(kind_) - gate[1]
                slot = position * (max_width + COLUMN_GAP)
                if mirrored(column):
                    slot = widths[column] - COLUMN_GAP - max_width - slot
                ox = x0s[column] + slot + (max_width - (info["box"][2] - info["box"][0])) / 2 - info["box"][0]
                label = slots_all[column][1].replace(".", "_").replace("*", "")
                drawing.uses.append((info["cell"], f"{label}_{name}_{len(drawing.uses)}", info["stamp"], ox, oy, info["box"]))
                drain, gatenet, source = nets
                left = (info["source"][0] + info["source"][2]) / 2 + ox
                right = (info["drain"][0] + info["drain"][2]) / 2 + ox
                if mirrored(column):
                    left, right = right, left
                terminals = [
                    (source, left, gate[1] + oy + (0.23 if foot(kind_) == FOOT else -NARROW_DROP), False),
                    (drain, right, gate[3] + oy - 0.23, False),
                    (gatenet, (gate[0] + gate[2]) / 2 + ox, info["gatecontact"][1] + oy + 0.13, True),
                ]
                if foot(kind_) != FOOT:
                    drawing.rect("metal1", left - 0.13, gate[1] + oy - NARROW_DROP, left + 0.13, gate[1] + oy + 0.2)
                for net, xs, ys, across in terminals:
                    xt = trunk_x(column, net)
                    drawing.via1(xs, ys, across)
                    drawing.rect("metal2", min(xs, xt) - 0.19, ys - STUB / 2, max(xs, xt) + 0.19, ys + STUB / 2)
                    drawing.via2(xt, ys)
                    extend(column, net, ys)
            y -= height + ROW_GAP
        return y + ROW_GAP

    reach = {}          # (column, net) -> [low y, high y] of its trunk

    def extend(column, net, y_):
        low, high = reach.setdefault((column, net), [y_, y_])
        reach[(column, net)] = [min(low, y_), max(high, y_)]

    nwell = [0.0, 0.0]
    top_bottom = draw_tier("top", tiers[0][3], 0.0)
    drawing.rect("nwell", -0.4, nwell[0], cell_width + 0.4, nwell[1])

    # channels: one above the top tier (TOP_TRACKS), one between the tiers (TRACKS);
    # a track for every net of more than one column
    nets_seen = {}
    for column, col in enumerate(columns):
        for net in {n for e in col for n in e[4]} | {"VSS"}:
            nets_seen.setdefault(net, set()).add(column)
    need = {n for n, cols in nets_seen.items() if len(cols) > 1}
    missing = need - set(TRACKS) - set(TOP_TRACKS)
    if missing:
        sys.exit(f"nets with no channel track: {' '.join(sorted(missing))}")
    for (column, net) in reach:
        if slots_all[column][0] == "bottom" and net in need and net not in TRACKS:
            sys.exit(f"{net} reaches the bottom tier: its track belongs in TRACKS")

    def listing(names):
        kept = [t for t in names if t in need or t == SHIELD]
        return [t if t != SHIELD else f"{SHIELD}{i}" for i, t in enumerate(kept)]
    upper = listing(TOP_TRACKS)
    upper_y = {t: 0.9 + TRACK_WIDTH / 2 + i * TRACK_PITCH for i, t in enumerate(upper)}
    middle = listing(TRACKS)
    channel_top = top_bottom - 0.6
    middle_y = {t: channel_top - TRACK_WIDTH / 2 - i * TRACK_PITCH for i, t in enumerate(middle)}
    draw_tier("bottom", tiers[1][3], channel_top - len(middle) * TRACK_PITCH - 0.4)
    half_count = len(slots_all) // 2
    for column in range(half_count):
        for top in column_nets[column]:
            for bottom in column_nets[column + half_count]:
                if places[column][0][top] == places[column + half_count][0][bottom] and \
                        top in middle_y and bottom in middle_y and top != bottom:
                    sys.exit(f"{top} and {bottom} share a trunk place in the channel: see TRUNKS")
    spans = {}          # (track y, net) -> trunk places on it
    for (column, net) in list(reach):
        channels = [middle_y] + ([upper_y] if slots_all[column][0] == "top" else [])
        for ys in channels:
            if net in ys:
                xt = trunk_x(column, net)
                extend(column, net, ys[net])
                drawing.via2(xt, ys[net])
                spans.setdefault((ys[net], net), []).append(xt)
    for column, nets in enumerate(column_nets):
        for first, second in EQUAL_TRUNKS:
            half = slots_all[column][1][0]
            pair = [(column, net_of(half, n, port_maps.get(half, {}))) for n in (first, second)]
            if all(key in reach for key in pair):
                low = min(reach[key][0] for key in pair)
                high = max(reach[key][1] for key in pair)
                for key in pair:
                    reach[key] = [low, high]
    for first, second in EQUAL:
        keys = [(middle_y[n], n) for n in (first, second)]
        pair = [min(spans[keys[0]] + spans[keys[1]]), max(spans[keys[0]] + spans[keys[1]])]
        for key in keys:
            spans[key] += pair
    # shields: VSS tracks joined to every top-tier VSS trunk that crosses them
    for ys in (middle_y, upper_y):
        for net in ys:
            if net.startswith(SHIELD):
                spans[(ys[net], net)] = [trunk_x(c, "VSS") for c, (t, _) in enumerate(slots_all) if t == "top"]
                for x_ in spans[(ys[net], net)]:
                    drawing.via2(x_, ys[net])
    for (y_, net), xs in spans.items():
        drawing.rect("metal2", min(xs) - 0.25, y_ - TRACK_WIDTH / 2, max(xs) + 0.25, y_ + TRACK_WIDTH / 2)
        if net in ports:
            drawing.label(net, "metal2", min(xs) - 0.25, y_ - TRACK_WIDTH / 2, min(xs) + 0.25, y_ + TRACK_WIDTH / 2)
    tracked = set(middle_y) | set(upper_y)

    # CX above the upper channel, over the column of its X and away from the column's
    # inner edge; the bottom plates join the upper channel's VSS track
    info = cells[cap_kind]
    jog = max(upper_y.values()) + 0.9
    cap_y0 = jog + 1.7          # metal3 keeps 1.34 um from the MIM of another net (capm.11)
    plate_width = info["plate"][2] - info["plate"][0]
    for column, (tier, slot) in enumerate(slots_all):
        x_net = [n for n in column_nets[column] if n in CAPS]
        if not x_net:
            continue
        flip = mirrored(column)
        direction = -1 if flip else 1
        xr = trunk_x(column, x_net[0])
        xc = xr + direction * (plate_width / 2 + 0.8)
        top_centre = (info["top"][0] + info["top"][2]) / 2
        ox = xc + top_centre if flip else xc - top_centre
        oy = cap_y0 - info["plate"][1]
        drawing.uses.append((info["cell"], f"CX_{slot[0]}", info["stamp"], ox, oy, info["box"], *([True] if flip else [])))
        # X: trunk up to the jog, metal3 across, via3, metal4 up to the top plate
        reach[(column, x_net[0])][1] = jog
        drawing.rect("metal3", min(xr, xc) - 0.2, jog - 0.2, max(xr, xc) + 0.2, jog + 0.2)
        drawing.via3(xc, jog)
        drawing.rect("metal4", xc - 0.3, jog - 0.2, xc + 0.3, info["top"][1] + oy + 0.5)
        # bottom plate down to the VSS track at its outer end
        xv = xc + direction * (plate_width / 2 - 0.5)
        drawing.rect("metal3", xv - 0.2, upper_y["VSS"], xv + 0.2, cap_y0 + 0.5)
        drawing.via2(xv, upper_y["VSS"])
        spans[(upper_y["VSS"], "VSS")].append(xv)
    for (column, net), (low, high) in reach.items():
        for other, (low2, high2) in [(n, r) for (c, n), r in reach.items() if c == column and n != net]:
            if places[column][0][other] == places[column][0][net] and low - 0.5 < high2 + 0.5 and low2 - 0.5 < high + 0.5:
                sys.exit(f"{net} and {other} share a trunk place and overlap: see TRUNKS")
        xt = trunk_x(column, net)
        high = max(high, low + 0.4)       # metal3 area (met3.6)
        drawing.rect("metal3", xt - TRUNK_WIDTH / 2, low - 0.2, xt + TRUNK_WIDTH / 2, high + 0.2)
        # a port of one column is labelled on its trunk
        if net in ports and net not in tracked:
            drawing.label(net, "metal3", xt - TRUNK_WIDTH / 2, high - 0.2, xt + TRUNK_WIDTH / 2, high + 0.2)

    drawing.write(WORK, "tda_halves")
    os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
    script = f"""load tda_halves
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set errors 0
foreach {{why boxes}} [drc listall why] {{ puts "drc: $why ([llength $boxes])"; incr errors [llength $boxes] }}
puts "drc errors (Magic, full rules) = $errors"
gds write {os.path.abspath(OUT)}
quit -noprompt
"""
    log = run_magic(script, "write.tcl")
    print("\n".join(l for l in log.splitlines() if l.startswith("drc")))
    placed = [(x - b[2], y + b[1], x - b[0], y + b[3]) if flip else (x + b[0], y + b[1], x + b[2], y + b[3])
              for _, _, _, x, y, b, *flip in drawing.uses]
    box = bound([r for rects in drawing.paint.values() for r in rects] + placed)
    print(f"tda_halves: {box[2] - box[0]:.2f} x {box[3] - box[1]:.2f} um, {len(drawing.uses)} instances")


if __name__ == "__main__":
    main()
