import argparse
import json
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "tm1": (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), "tv1": (125, 0)}
M4_TEXT = (50, 25)

PORTS = "VDD VSS XP XN LO LOB SUMP SUMN OAP OAN OUTP OUTN NB PB".split()
WIRE_LOAD = "cparasitic"

ITEM_GAP = 1.5
STUB_PITCH = 0.6
STUB_WIDTH = 0.3
CHANNEL_MARGIN = 1.5
SUPPLIES = ("VDD", "VSS")
MIM_MOST = 5625.0

# split devices: halves placed apart for matching, merged again by LVS
SPLIT = {"xinp": 2, "xinn": 2, "xtail": 2, "xrfp": 2, "xrfn": 2}

# rows from bottom to top: centre group, then the left and right halves from the axis outward;
# ^NET is a crossing that joins NET's tracks below and above the row, ~W an empty gap of W um
ROWS = [
    {"name": "cb0", "centre": ["~1.8", "~1.8", "~1.8", "~1.8"], "left": ["xcbp_0", "xcbp_1", "xcbp_4"], "right": ["xcbn_0", "xcbn_1", "xcbn_4"]},
    {"name": "cb1", "centre": ["^SUMP", "^AP", "^AN", "^SUMN"], "left": ["xcbp_2", "xcbp_3", "xcbp_5"], "right": ["xcbn_2", "xcbn_3", "xcbn_5"]},
    {"name": "quads",
     "centre": ["xmain1", "xaux3", "xmain3", "xaux1", "xaux2", "xmain4", "xaux4", "xmain2"],
     "left": ["^SUMP", "~4", "^VSS"], "right": ["^SUMN", "~4", "^VSS"]},
    {"name": "feedback",
     "centre": ["xrfp.0", "xrfn.0", "xrfn.1", "xrfp.1"],
     "left": ["^SUMP", "xsinkp", "~2", "xcfp", "^VSS"], "right": ["^SUMN", "xsinkn", "~2", "xcfn", "^VSS"]},
    {"name": "pmos",
     "centre": ["dummy.inl", "xinp.0", "xinn.0", "xinn.1", "xinp.1", "dummy.inr"],
     "left": ["^tail", "xtail.0", "^pt", "xptd", "xlfeed", "xptc", "^dp", "xdiodep", "xsourcep", "^fb", "xcmoutp", "^OUTP", "^tc", "xcmsense", "^cms",
              "xtailcm", "^VDD", "^VSS"],
     "right": ["^tail", "xtail.1", "^dn", "xdioden", "xsourcen", "^fb", "xcmoutn", "^OUTN", "^tc", "xcmref", "^ref",
               "xcmdiodeout", "^VDD", "^VSS"]},
    {"name": "nmos",
     "centre": ["xloadp", "xloadn"],
     "left": ["xcmlp", "xptm", "xptn", "xlbias", "^mid", "^gp", "^OAP", "xsinkoutp", "xcrossp", "^OUTP", "^sb", "xsenseoff", "^cms", "xcmdiode", "^cl",
              "xcmgain", "^VDD", "^VSS"],
     "right": ["xcmln", "^mid", "^gn", "^OAN", "xsinkoutn", "xcrossn", "^OUTN", "^rb", "xrefoff", "^ref", "xcmload", "^dc",
               "xcmlimit", "^VDD", "^VSS"]},
    {"name": "passives",
     "centre": ["xmidp", "xmidn"],
     "left": ["xrzp", "xczp", "xccp_0", "xccp_1", "xccp_2", "xccp_3", "xsensep1", "xsensep2", "xcsensep", "xsenseg", "xref1", "xref2"],
     "right": ["xrzn", "xczn", "xccn_0", "xccn_1", "xccn_2", "xccn_3", "xsensen1", "xsensen2", "xcsensen", "xcsenseg", "xccm", "xref3", "xref4"]},
]

# default terminal sides per row: the channel each terminal's stub goes to
MOS_STYLE = {
    "quads": {"gate": "up", "tap": "down", "lower": "s", "upper": "d"},
    "pmos": {"gate": "down", "tap": "up", "lower": "s", "upper": "d"},
    "nmos": {"gate": "down", "tap": "up", "lower": "d", "upper": "s"},
}
# passive terminals by net: the channel below or above their row ("down" or "up")
PASSIVE_SIDES = {
    "cb0": {None: "up"},
    "cb1": {None: "down"},
    "feedback": {None: "up", "SUMP": "down", "SUMN": "down", "VSS": "down"},
    "passives": {None: "down"},
}
# where the top and bottom plate tabs leave a capacitor, as fractions of its width
CAP_TABS = {"cb0": (0.85, 0.15), "cb1": (0.62, 0.38)}

DUMMIES = {"dummy.inl": "xinp", "dummy.inr": "xinn"}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def micron(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n|m|p|f)?", text)
    if not match:
        raise SystemExit(f"can't read the size {text}")
    scale = {"u": 1, "n": 1e-3, "m": 1e3, None: 1e6, "p": 1e-6, "f": 1e-9}[match[2]]
    return float(match[1]) * scale


def read_schematic(path):
    text = path.read_text().replace("\n+", " ")
    body = re.search(r"^\.subckt\s+flerm_core\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SystemExit(f"no subcircuit flerm_core in {path}")
    ports = body[1].split()
    instances = {}
    for line in body[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        instances[words[0].lower()] = {"nets": nodes[:-1], "model": nodes[-1].lower(), "values": values}
    return ports, instances


def mim_split(w, l):
    side = 1
    while w * l / side ** 2 > MIM_MOST:
        side += 1
    return side


def drawn_schematic(path, out):
    """The schematic as drawn: no estimated wire loads, and every MIM over the largest area in equal units."""
    kept = []
    for line in path.read_text().splitlines():
        words = line.split()
        if re.match(rf"^\s*x\S+\s.*\b{WIRE_LOAD}\b", line, re.I) or line.strip().lower() == "* wire loads":
            continue
        if len(words) == 6 and words[3].lower() == "cap_cmim":
            values = dict(word.lower().split("=", 1) for word in words[4:])
            w, l = micron(values["w"]), micron(values["l"])
            side = mim_split(w, l)
            if side > 1:
                for index in range(side * side):
                    kept.append(f"{words[0]}_{index} {words[1]} {words[2]} cap_cmim w={snap(w / side):g}u l={snap(l / side):g}u")
                continue
        kept.append(line)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(kept) + "\n")


def units(instances):
    """Drawn units: {name: (kind, nets, sizes)}, with split halves and dummies."""
    drawn = {}
    for name, inst in instances.items():
        model, values, nets = inst["model"], inst["values"], inst["nets"]
        parts = SPLIT.get(name, 1)
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            w, l, ng = micron(values["w"]), micron(values["l"]), int(values.get("ng", "1"))
            if ng % parts:
                raise SystemExit(f"{name} has ng={ng}, which can't be split into {parts} equal parts")
            finger = w / ng
            if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
                raise SystemExit(f"{name}: a finger of {finger:g} um is no multiple of 10 nm")
            kind = "nmos" if model.endswith("nmos") else "pmos"
            sizes = {"w": w / parts, "l": l, "ng": ng // parts}
        elif model == "rppd":
            kind, sizes = "rppd", {"w": micron(values["w"]) / parts, "l": micron(values["l"])}
        elif model == "cap_cmim":
            w, l = micron(values["w"]), micron(values["l"])
            side = mim_split(w, l)
            parts = side * side
            kind, sizes = "cmim", {"w": snap(w / side), "l": snap(l / side)}
        else:
            continue
        # split mos and rppd units are name.N; mim units are name_N, as the drawn schematic writes them
        joiner = "_" if kind == "cmim" else "."
        keys = [name] if parts == 1 else [f"{name}{joiner}{index}" for index in range(parts)]
        for key in keys:
            drawn[key] = (kind, nets, sizes)
    for dummy, beside in DUMMIES.items():
        kind, nets, sizes = drawn[beside + ".0"] if beside + ".0" in drawn else drawn[beside]
        supply = "VDD" if kind == "pmos" else "VSS"
        drawn[dummy] = (kind, [supply] * 4, {"w": sizes["w"] / sizes["ng"], "l": sizes["l"], "ng": 1})
    return drawn


def pcell_name(kind, sizes):
    parts = [kind] + [f"{key}{sizes[key]:g}".replace(".", "p") for key in sorted(sizes)]
    return "_".join(parts)


def pcell_values(kind, sizes):
    values = {"w": f"{sizes['w']:g}u", "l": f"{sizes['l']:g}u"}
    if kind in ("nmos", "pmos"):
        values["ng"] = str(sizes["ng"])
    if kind == "rppd":
        values["b"] = "0"
    return values


def make_pcells(drawn, folder):
    folder.mkdir(parents=True, exist_ok=True)
    wanted = {}
    for kind, _, sizes in drawn.values():
        wanted[pcell_name(kind, sizes)] = (kind, pcell_values(kind, sizes))
    missing = {name: spec for name, spec in wanted.items() if not (folder / f"{name}.gds").exists()}
    if missing:
        listing = folder / "wanted.json"
        listing.write_text(json.dumps(missing))
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
        env = dict(os.environ, KLAYOUT_PATH=str(kit), FLERM_PCELLS=str(listing), FLERM_PCELL_DIR=str(folder))
        subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py")], env=env, check=True)
    cells = {}
    for name in wanted:
        library = gdstk.read_gds(str(folder / f"{name}.gds"))
        cells[name] = library.top_level()[0]
    return cells


def shapes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((float(x0), float(y0), float(x1), float(y1)))
    return found


def distinct(boxes):
    kept = []
    for box in sorted(boxes):
        if not kept or box[0] > kept[-1][0] + 1e-6:
            kept.append(box)
    return kept


class Terminal:
    def __init__(self, net, x0, x1, y, side, layer):
        self.net, self.x0, self.x1, self.y, self.side, self.layer = net, x0, x1, y, side, layer
        self.stubs = []


class Item:
    """A placed unit: its own cell in local coordinates, its box and its terminals."""

    def __init__(self, name, cell, box, terminals, kind):
        self.name, self.cell, self.box, self.terminals, self.kind = name, cell, box, terminals, kind
        self.x = 0.0
        self.y = 0.0
        self.mirrored = False

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]


def mos_item(name, kind, nets, pcell, style):
    drain, gate, source, bulk = nets
    cell = gdstk.Cell(name.replace(".", "_"))
    cell.add(gdstk.Reference(pcell))
    active = max(shapes(pcell, ACTIV), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    finger = active[3] - active[1]
    strips = distinct(box for box in shapes(pcell, METAL[1]) if box[3] - box[1] > finger / 2)
    fingers = distinct(box for box in shapes(pcell, GATPOLY) if box[3] - box[1] > finger)
    left, right = min(box[0] for box in strips), max(box[2] for box in strips)
    terminals = []

    # source and drain bars
    bar = 0.4 if finger >= 1.6 else 0.3
    rows = {"lower": 0.15 + bar / 2, "upper": finger - 0.15 - bar / 2}
    roles = {"s": (source, strips[0::2]), "d": (drain, strips[1::2])}
    for place in ("lower", "upper"):
        net, chosen = roles[style[place]]
        y = rows[place]
        for strip in chosen:
            centre = (strip[0] + strip[2]) / 2
            rect(cell, METAL[1], centre - 0.105, y - 0.145, centre + 0.105, y + 0.145)
            square(cell, VIA[1], centre, y, 0.19)
        rect(cell, METAL[2], left - 0.07, y - bar / 2, right + 0.07, y + bar / 2)
        side = "down" if place == "lower" else "up"
        terminals.append(Terminal(net, left - 0.07, right + 0.07, y, side, 2))

    # gate strap
    top = style["gate"] == "up"
    sign = 1 if top else -1
    edge = finger if top else 0.0
    strap0, strap1 = edge + sign * 0.12, edge + sign * 0.56
    centres = [(box[0] + box[2]) / 2 for box in fingers]
    rect(cell, GATPOLY, min(fingers[0][0], centres[0] - 0.15), strap0, max(fingers[-1][2], centres[-1] + 0.15), strap1)
    y = (strap0 + strap1) / 2
    for centre in centres:
        square(cell, CONT, centre, y, 0.16)
    gate0, gate1 = centres[0] - 0.14, centres[-1] + 0.14
    if gate1 - gate0 < 0.6:
        gate0, gate1 = (gate0 + gate1) / 2 - 0.3, (gate0 + gate1) / 2 + 0.3
    rect(cell, METAL[1], gate0, y - 0.15, gate1, y + 0.15)
    rect(cell, METAL[2], gate0, y - 0.15, gate1, y + 0.15)
    count = max(1, int((gate1 - gate0 - 0.3) / 0.6) + 1)
    for index in range(count):
        x = gate0 + 0.15 + index * (gate1 - gate0 - 0.3) / max(count - 1, 1) if count > 1 else (gate0 + gate1) / 2
        square(cell, VIA[1], x, y, 0.19)
    terminals.append(Terminal(gate, gate0, gate1, y, style["gate"], 2))

    # body tap
    up = style["tap"] == "up"
    base = (finger + (1.1 if top else 0.6)) if up else (-(1.1 if not top else 0.6) - 0.5)
    tap0, tap1 = base, base + 0.5
    x0, x1 = left, right
    rect(cell, ACTIV, x0, tap0, x1, tap1)
    if kind == "nmos":
        rect(cell, PSD, x0 - 0.03, tap0 - 0.03, x1 + 0.03, tap1 + 0.03)
    yt = (tap0 + tap1) / 2
    count = max(1, int((x1 - x0 - 0.3) / 0.36) + 1)
    step = (x1 - x0 - 0.3) / max(count - 1, 1)
    for index in range(count):
        square(cell, CONT, x0 + 0.15 + index * step if count > 1 else (x0 + x1) / 2, yt, 0.16)
    rect(cell, METAL[1], x0 + 0.02, yt - 0.15, x1 - 0.02, yt + 0.15)
    rect(cell, METAL[2], x0 + 0.02, yt - 0.15, x1 - 0.02, yt + 0.15)
    count = max(1, int((x1 - x0 - 0.4) / 0.6) + 1)
    step = (x1 - x0 - 0.4) / max(count - 1, 1)
    for index in range(count):
        square(cell, VIA[1], x0 + 0.2 + index * step if count > 1 else (x0 + x1) / 2, yt, 0.19)
    terminals.append(Terminal(bulk, x0 + 0.02, x1 - 0.02, yt, style["tap"], 2))

    # narrow devices get wider Metal2 bars, so that every terminal finds room for its stub
    for terminal in terminals:
        if terminal.x1 - terminal.x0 < 3.2:
            centre = (terminal.x0 + terminal.x1) / 2
            terminal.x0, terminal.x1 = centre - 1.6, centre + 1.6
            half = bar / 2 if terminal in terminals[:2] else 0.15
            rect(cell, METAL[2], terminal.x0, terminal.y - half, terminal.x1, terminal.y + half)

    # a gate or tap on the same net as the bar beside it is joined to that bar on Metal2
    bars = {"down": terminals[0], "up": terminals[1]}
    for extra in terminals[2:]:
        beside = bars[extra.side]
        if extra.net == beside.net:
            x = max(beside.x0, extra.x0)
            rect(cell, METAL[2], x, min(beside.y, extra.y) - 0.15, x + 0.3, max(beside.y, extra.y) + 0.15)
            terminals.remove(extra)

    (bx0, by0), (bx1, by1) = cell.bounding_box()
    box = (bx0 - 0.3, by0 - 0.3, bx1 + 0.3, by1 + 0.3)
    if kind == "pmos":
        rect(cell, NWELL, box[0], box[1], box[2], box[3])
    return Item(name, cell, box, terminals, kind)


def res_item(name, nets, pcell, sides):
    cell = gdstk.Cell(name.replace(".", "_"))
    cell.add(gdstk.Reference(pcell))
    bars = sorted((box for box in shapes(pcell, METAL[1])), key=lambda box: box[1])
    low, high = bars[0], bars[-1]
    (px0, py0), (px1, py1) = pcell.bounding_box()
    x0, x1 = px0 - 0.6, px1 + 0.6
    terminals = []
    # the first node sits at the upper end
    for net, bar, side in ((nets[0], high, sides[0]), (nets[1], low, sides[1])):
        y = (bar[1] + bar[3]) / 2
        centre = (bar[0] + bar[2]) / 2
        count = max(1, int((bar[2] - bar[0] - 0.3) / 0.6) + 1)
        step = (bar[2] - bar[0] - 0.3) / max(count - 1, 1)
        for index in range(count):
            square(cell, VIA[1], bar[0] + 0.15 + index * step if count > 1 else centre, y, 0.19)
        rect(cell, METAL[2], x0 + 0.1, y - 0.15, x1 - 0.1, y + 0.15)
        terminals.append(Terminal(net, x0 + 0.1, x1 - 0.1, y, side, 2))
    box = (x0, py0 - 0.3, x1, py1 + 0.3)
    return Item(name, cell, box, terminals, "rppd")


def cap_item(name, nets, pcell, sides, tabs):
    cell = gdstk.Cell(name.replace(".", "_"))
    cell.add(gdstk.Reference(pcell))
    plate = shapes(pcell, METAL[5])[0]
    top = shapes(pcell, METAL["tm1"])[0]
    terminals = []
    width = plate[2] - plate[0]
    tab = max(2.0, min(10.0, width / 4))
    # top plate on TopMetal1, bottom plate on Metal5, each reaching the channel as a tab
    for net, layer, side, where in ((nets[0], "tm1", sides[0], tabs[0]), (nets[1], 5, sides[1], tabs[1])):
        centre = plate[0] + where * width
        source = top if layer == "tm1" else plate
        y = source[3] if side == "up" else source[1]
        terminals.append(Terminal(net, centre - tab / 2, centre + tab / 2, y, side, layer))
    box = (plate[0] - 0.3, plate[1] - 0.3, plate[2] + 0.3, plate[3] + 0.3)
    return Item(name, cell, box, terminals, "cmim")


def crossing_item(net):
    cell = gdstk.Cell(f"crossing_{net}")
    return Item("^" + net, cell, (0, 0, 1.8, 0), [Terminal(net, 0.5, 0.5, 0, "through", 3)], "crossing")


def build_items(drawn, pcells):
    items = {}
    row_of = {}
    for row in ROWS:
        for entry in row["centre"] + row["left"] + row["right"]:
            row_of.setdefault(entry, row["name"])
    for name, (kind, nets, sizes) in drawn.items():
        if name not in row_of:
            continue
        row = row_of[name]
        pcell = pcells[pcell_name(kind, sizes)]
        if kind in ("nmos", "pmos"):
            items[name] = mos_item(name, kind, nets, pcell, MOS_STYLE[row])
        else:
            table = PASSIVE_SIDES[row]
            sides = [table.get(net, table[None]) for net in nets[:2]]
            if kind == "rppd":
                items[name] = res_item(name, nets, pcell, sides)
            else:
                items[name] = cap_item(name, nets, pcell, sides, CAP_TABS.get(row, (0.72, 0.28)))
    return items, row_of


def place_rows(items):
    """x of every item; returns the rows as lists of placed items, crossings included."""
    placed = []
    for row in ROWS:
        members = []

        def entry(name):
            if name.startswith("^"):
                return crossing_item(name[1:])
            if name.startswith("~"):
                return float(name[1:])
            return items[name]

        centre = [entry(name) for name in row["centre"]]
        widths = [part if isinstance(part, float) else part.width for part in centre]
        span = sum(widths) + ITEM_GAP * max(len(centre) - 1, 0)
        x = -span / 2
        for part, width in zip(centre, widths):
            if not isinstance(part, float):
                part.x = snap(x - part.box[0])
                part.mirrored = x + width / 2 > 1e-6
                members.append(part)
            x += width + ITEM_GAP
        for sign, key in ((-1, "left"), (1, "right")):
            edge = span / 2 + (ITEM_GAP if centre else ITEM_GAP / 2)
            for name in row[key]:
                part = entry(name)
                if isinstance(part, float):
                    edge += part
                    continue
                if sign > 0:
                    part.x = edge - part.box[0]
                else:
                    part.x = -edge - part.width - part.box[0]
                part.x = snap(part.x)
                part.mirrored = sign > 0
                members.append(part)
                edge += part.width + ITEM_GAP
        placed.append((row["name"], members))
    return placed


def plan_tracks(placed):
    """Track order in every channel: nets reached from the row below lie low, those from above lie high."""
    votes = defaultdict(lambda: defaultdict(list))
    for index, (_, members) in enumerate(placed):
        for item in members:
            for terminal in item.terminals:
                if item.kind == "crossing":
                    votes[index][terminal.net].append(1.0)
                    votes[index + 1][terminal.net].append(0.0)
                elif terminal.side == "down":
                    votes[index][terminal.net].append(1.0)
                else:
                    votes[index + 1][terminal.net].append(0.0)
    order = {}
    for channel, found in votes.items():
        order[channel] = sorted(found, key=lambda net: (sum(found[net]) / len(found[net]), track_order(net)))
    return order


def allocate(placed, order):
    """Stub x positions per channel, crossings first. Channel k lies below row k.

    A stub runs from its row's edge to its own track, so stubs from the rows below and above a channel
    may share an x when their tracks keep them apart.
    """
    taken = defaultdict(list)
    layers = defaultdict(list)

    def reach(channel, net, above):
        level = order[channel].index(net)
        return (level, len(order[channel])) if above else (-1, level)

    def clash(channel, x, net, span):
        for other, at, low, high in taken[channel]:
            if abs(at - x) < STUB_PITCH - 1e-6 and not (span[1] < low or high < span[0]):
                if other != net or abs(at - x) > 1e-6:
                    return True
        return False

    def claim(channel, x, net, span):
        taken[channel].append((net, x, *span))

    for index, (_, members) in enumerate(placed):
        for item in members:
            if item.kind != "crossing":
                continue
            terminal = item.terminals[0]
            spans = {index: reach(index, terminal.net, True), index + 1: reach(index + 1, terminal.net, False)}
            for offset in (0.9, 0.3, 1.5):
                x = snap(item.x + offset)
                if not any(clash(channel, x, terminal.net, span) for channel, span in spans.items()):
                    break
            else:
                raise SystemExit(f"the crossing of {terminal.net} in row {placed[index][0]} has no free place")
            for channel, span in spans.items():
                claim(channel, x, terminal.net, span)
            terminal.stubs = [x]

    for index, (_, members) in enumerate(placed):
        for item in members:
            if item.kind == "crossing":
                continue
            for terminal in item.terminals:
                channel = index if terminal.side == "down" else index + 1
                x0, x1 = item.x + terminal.x0, item.x + terminal.x1
                if terminal.layer in ("tm1", 5):
                    if item.mirrored:
                        x0, x1 = 2 * item.x + item.box[0] + item.box[2] - x1, 2 * item.x + item.box[0] + item.box[2] - x0
                    keep = "tm1" if terminal.layer == "tm1" else 5
                    space = 1.7 if keep == "tm1" else 0.3
                    for layer, gap in ((keep, space), (5, 0.3)):
                        if any(not (x1 + gap <= a or x0 - gap >= b) for a, b in layers[channel, layer]):
                            raise SystemExit(f"{item.name}: its {terminal.net} tab collides in channel {channel}")
                    layers[channel, keep].append((x0, x1))
                    layers[channel, 5].append((x0, x1))
                    terminal.stubs = [(x0 + x1) / 2]
                    continue
                span = reach(channel, terminal.net, terminal.side == "down")
                count = 1 if x1 - x0 < 12 else 2 if x1 - x0 < 30 else 3
                candidates = [snap(x0 + 0.25 + k * STUB_PITCH) for k in range(int((x1 - x0 - 0.5) / STUB_PITCH) + 1)]
                if item.mirrored:
                    candidates = [snap(x0 + x1 - c) for c in candidates]
                if count > 1:
                    # spread several stubs over a wide bar
                    spread = []
                    for k in range(count):
                        target = x0 + (x1 - x0) * (k + 0.5) / count
                        spread += sorted(candidates, key=lambda c: abs(c - target))[:len(candidates) // count + 1]
                    candidates = spread
                chosen = []
                for candidate in candidates:
                    if len(chosen) == count:
                        break
                    if not clash(channel, candidate, None, span) and candidate not in chosen:
                        claim(channel, candidate, terminal.net, span)
                        chosen.append(candidate)
                if not chosen:
                    raise SystemExit(f"{item.name}: no room for the {terminal.net} stub in channel {channel}")
                terminal.stubs = chosen
    return {channel: set(nets) for channel, nets in order.items()}


def check_connected(placed, nets):
    """Every net's channels must be joined by crossings, or the drawn net is open."""
    joins = defaultdict(set)
    for index, (_, members) in enumerate(placed):
        for item in members:
            if item.kind == "crossing":
                joins[item.terminals[0].net].add(index)
    problems = []
    for net in sorted({net for found in nets.values() for net in found}):
        channels = sorted(channel for channel, found in nets.items() if net in found)
        groups = {channel: channel for channel in channels}
        for row in joins[net]:
            if row in groups and row + 1 in groups:
                old, new = groups[row + 1], groups[row]
                groups = {key: new if value == old else value for key, value in groups.items()}
        if len(set(groups.values())) > 1:
            problems.append(f"{net} in channels {channels} with crossings in rows {sorted(joins[net])}")
    if problems:
        raise SystemExit("open nets:\n  " + "\n  ".join(problems))


def track_order(net):
    order = ["VSS", "VDD"]
    return (order.index(net) if net in order else 2, net.lower().rstrip("pn"), net)


def draw(placed, order, pcells):
    top = gdstk.Cell("flerm_core")
    library = gdstk.Library("flerm_core", unit=1e-6, precision=1e-9)
    for cell in pcells.values():
        library.add(cell)

    # channel and row heights
    count = len(placed) + 1
    tracks = {}
    heights = []
    for channel in range(count):
        names = order.get(channel, [])
        y = CHANNEL_MARGIN
        tracks[channel] = {}
        for net in names:
            width = 1.2 if net in SUPPLIES else 0.5
            tracks[channel][net] = (y + width / 2, width)
            y += width + 0.6
        heights.append(y + CHANNEL_MARGIN - 0.6 if names else 2 * CHANNEL_MARGIN)
    bottoms, rows_y = [], []
    y = 0.0
    for index in range(count):
        bottoms.append(y)
        y += heights[index]
        if index < len(placed):
            members = placed[index][1]
            rows_y.append(y)
            y += max(item.height for item in members if item.kind != "crossing")
    for channel in range(count):
        for net in tracks[channel]:
            centre, width = tracks[channel][net]
            tracks[channel][net] = (bottoms[channel] + centre, width)

    spans = defaultdict(list)
    for index, (_, members) in enumerate(placed):
        base = rows_y[index]
        for item in members:
            if item.kind == "crossing":
                terminal = item.terminals[0]
                x = terminal.stubs[0]
                low, _ = tracks[index][terminal.net]
                high, _ = tracks[index + 1][terminal.net]
                rect(top, METAL[3], x - STUB_WIDTH / 2, low - 0.2, x + STUB_WIDTH / 2, high + 0.2)
                square(top, VIA[3], x, low, 0.19)
                square(top, VIA[3], x, high, 0.19)
                spans[index, terminal.net] += [x]
                spans[index + 1, terminal.net] += [x]
                continue
            item.y = snap(base - item.box[1])
            library.add(item.cell)
            top.add(gdstk.Reference(item.cell, (snap(item.x), snap(item.y))))
            for terminal in item.terminals:
                channel = index if terminal.side == "down" else index + 1
                ty, _ = tracks[channel][terminal.net]
                y0 = item.y + terminal.y
                for x in terminal.stubs:
                    if terminal.layer == 2:
                        square(top, VIA[2], x, y0, 0.19)
                        rect(top, METAL[3], x - STUB_WIDTH / 2, min(y0, ty) - 0.2, x + STUB_WIDTH / 2, max(y0, ty) + 0.2)
                        square(top, VIA[3], x, ty, 0.19)
                        spans[channel, terminal.net] += [x]
                    else:
                        draw_tab(top, item, terminal, x, y0, ty, spans[channel, terminal.net])

    # tracks
    for (channel, net), xs in spans.items():
        y, width = tracks[channel][net]
        rect(top, METAL[4], min(xs) - 0.35, y - width / 2, max(xs) + 0.35, y + width / 2)

    # port labels on the track nearest the middle of the core
    for net in PORTS:
        found = [(abs(channel - count / 2), channel) for (channel, name) in spans if name == net]
        if not found:
            raise SystemExit(f"the port {net} has no wire to label")
        channel = min(found)[1]
        xs = spans[channel, net]
        y, _ = tracks[channel][net]
        top.add(gdstk.Label(net, (snap(xs[0]), snap(y)),
                            layer=M4_TEXT[0], texttype=M4_TEXT[1]))

    # one well over the pmos row
    for index, (name, members) in enumerate(placed):
        if name == "pmos":
            wells = [item for item in members if item.kind == "pmos"]
            x0 = min(item.x + item.box[0] for item in wells)
            x1 = max(item.x + item.box[2] for item in wells)
            height = max(item.height for item in wells)
            rect(top, NWELL, x0, rows_y[index], x1, rows_y[index] + height)
    library.add(top)
    return library


def draw_tab(top, item, terminal, x, y0, ty, span):
    half = (terminal.x1 - terminal.x0) / 2
    if terminal.layer == 5:
        end = ty + (0.35 if ty > y0 else -0.35)
        rect(top, METAL[5], x - half, y0, x + half, end)
    else:
        end = ty + (0.8 if ty > y0 else -0.8)
        rect(top, METAL["tm1"], x - half, y0, x + half, end)
        rect(top, METAL[5], x - half + 0.3, ty - 0.6, x + half - 0.3, ty + 0.6)
        count = max(1, int((2 * half - 1.7) / 0.84) + 1)
        for index in range(count):
            square(top, VIA["tv1"], x - half + 0.85 + index * 0.84 if count > 1 else x, ty, 0.42)
    count = max(1, int((2 * half - 1.0) / 0.5) + 1)
    for index in range(count):
        vx = x - half + 0.5 + index * 0.5 if count > 1 else x
        square(top, VIA[4], vx, ty, 0.19)
        span.append(vx)


def main():
    parser = argparse.ArgumentParser(description="draw flerm_core")
    parser.add_argument("--schematic", default=str(ROOT / "cells" / "flerm_core.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "flerm_core.gds"))
    parser.add_argument("--pcells", default=str(ROOT / "build" / "layout" / "pcells"))
    parser.add_argument("--drawn-schematic", default=str(ROOT / "build" / "layout" / "flerm_core.spice"))
    args = parser.parse_args()

    schematic = Path(args.schematic)
    ports, instances = read_schematic(schematic)
    if [port.upper() for port in ports] != PORTS:
        raise SystemExit(f"flerm_core's ports changed: {' '.join(ports)}")
    drawable = {name for name, inst in instances.items() if inst["model"] != WIRE_LOAD}
    unknown = sorted(name for name in drawable if instances[name]["model"] not in
                     ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"))
    if unknown:
        raise SystemExit(f"no drawing for the device kind of {', '.join(unknown)}")
    loads = sorted(set(instances) - drawable)
    if loads:
        print(f"flerm_core: estimated wire loads left out of the drawing: {' '.join(loads)}")

    drawn = units(instances)
    spots = {entry for row in ROWS for entry in row["centre"] + row["left"] + row["right"] if entry[0] not in "^~"}
    if missing := sorted(set(drawn) - spots):
        raise SystemExit(f"the layout places no {', '.join(missing)} of {schematic.name}; add them to ROWS")
    if extra := sorted(spots - set(drawn)):
        raise SystemExit(f"ROWS places {', '.join(extra)}, which {schematic.name} no longer gives")
    pcells = make_pcells(drawn, Path(args.pcells))
    items, _ = build_items(drawn, pcells)
    placed = place_rows(items)
    order = plan_tracks(placed)
    nets = allocate(placed, order)
    check_connected(placed, nets)
    library = draw(placed, order, pcells)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    drawn_schematic(schematic, Path(args.drawn_schematic))
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print(f"flerm_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, written to {out}")


if __name__ == "__main__":
    sys.exit(main())
