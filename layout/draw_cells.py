#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# draw_cells.py
# gdstk layout of the drawn Hyatune cells
# ------------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_GDS = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "SalBlock": (28, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "HeatRes": (52, 0), "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
VIAS   = ["Via1", "Via2", "Via3"]
TEXT   = 25

# ---------------------------------------------------------------- kit npn13G2
# The kit's fixed cell is one Nx=1 device inside a substrate-tie ring. Units
# sit one ring pitch apart so that neighbours share a wall, and the units of a
# row are one Nx=N device to LVS.
PITCH_X   = 5.8       # ring 6.3 wide less one shared 0.5 um wall
RING_LOW  = -3.13     # ring outer edges in y, collector up
RING_HIGH = 3.58
WALL      = 0.5
STRIP     = 0.975     # half length of the collector and base strips
PAD       = 0.925     # half width of the emitter pad

# Row buses, collector up, y from the unit centre. They are kept narrow and
# apart because every femtofarad on a base or collector lowers the frequency.
COLLECTOR_BUS = (1.01, 1.25)     # Metal1, the strip's own height
BASE_BUS      = (-1.45, -1.02)   # Metal1
EMITTER_BUS   = (-0.3, 0.3)      # Metal2 between the emitter pads
COLLECTOR_VIA = 1.13
BASE_VIA      = -1.235

# ---------------------------------------------------------------- rppd
HEAD_POLY = 0.43      # Sal.e 0.2, Cont 0.16, Cnt.d 0.07
HEAD_IMPL = 0.61      # pSD and EXTBlock beyond the body
CONT_SPAN = (0.2, 0.36)
M1_SPAN   = (0.13, 0.43)
RING_GAP  = 1.21      # body end above a ring: pSD.b 0.31 past the ring's own pSD

# ---------------------------------------------------------------- core plan
CORE_OFFSET = 5.5     # innermost unit centre from the axis
TAIL_A_HALF = 0.8     # itaila trunk on the axis
TAIL_B_U    = 1.8     # itailb trunks either side of it
TAIL_B_HALF = 0.5
RAIL_HEIGHT = 1.6
ANTIPHASE   = 5.0
TRUNK       = 3       # index in METALS of the pcp and input trunks

# Rows from the bottom. Pair rows interleave A and B so that both pairs share
# one centroid; the follower row is flipped so that its bases face the R_B.
CORE_ROWS = [
    ("pair", ["qb1"]), ("pair", ["qa1"]), ("pair", ["qb2"]),
    ("pair", ["qb3"]), ("pair", ["qa2"]), ("pair", ["qb4"]),
    ("cascode", ["qc"]),
    ("follower", ["qfa", "qfb"]),
]
CORE_PAIRS = [("colp", "coln"), ("fap", "fan"), ("fbp", "fbn"), ("inpa", "inna"),
              ("inpb", "innb"), ("pcp", "pcn"), ("ccp", "ccn"), ("bfap", "bfan"),
              ("bfbp", "bfbn")]

# ---------------------------------------------------------------- mirror plan
# One device a row, from the bottom. The tail outputs of A and B alternate and
# mirror about the wall between the two references, so both sets share one
# centroid with their references beside it. The sinks sit p and n either side
# of their reference, and the cascodes go on top.
MIRROR_ROWS = [
    "qa1", "qb1", "qa2", "qb2", "qra", "qrb", "qb3", "qa3", "qb4", "qa4",
    "qs1", "qs3", "qsr", "qs4", "qs2",
    "qk1", "qk3", "qk4", "qk2",
]
ROW_PITCH   = RING_HIGH - RING_LOW - WALL   # rows that share a ring wall
RING_SPACE  = 0.75    # rings apart, pSD.b 0.31 between their implants
TRUNK_PITCH = 1.2     # Metal3 trunks in the channel left of the rows
TRUNK_GAP   = 1.0     # channel from the rows' ring edge
RES_GAP     = 2.0     # emitter resistors right of the rows' ring edge
RES_CLEAR   = 0.4     # between resistor implants of neighbouring rows
RES_CENTRE  = (RING_LOW + RING_HIGH) / 2


# ==============================================================================
# drawing
# ==============================================================================
def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    """A top cell whose rectangles carry their net, for the antiphase check."""

    def __init__(self, library, name):
        self.cell = library.new_cell(name)
        self.shapes = []
        self.labels = set()
        self.drawn_resistors = set()

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        if net:
            self.shapes.append((layer, net, (x0, y0, x1, y1)))

    def cut(self, layer, x, y):
        self.rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def cuts(self, layer, x0, y0, x1, y1):
        """As many cuts as fit in a box, 0.05 um inside it."""
        columns = max(1, int((abs(x1 - x0) - 0.1 - 0.19) / 0.41) + 1)
        rows = max(1, int((abs(y1 - y0) - 0.1 - 0.19) / 0.41) + 1)
        xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
        for i in range(columns):
            for j in range(rows):
                self.cut(layer, xc + (i - (columns - 1) / 2) * 0.41, yc + (j - (rows - 1) / 2) * 0.41)

    def stack(self, x, y, low, high, net=None):
        """Vias from one metal up to another at a point, with small landings."""
        for level in range(low, high):
            self.cut(VIAS[level], x, y)
            if level + 1 < high:
                self.rect(METALS[level + 1], x - 0.3, y - 0.175, x + 0.3, y + 0.175, net)

    def label(self, text, layer, x, y):
        self.labels.add(text)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYERS[layer][0], texttype=TEXT))

    def unit(self, npn, x, y, mirror_x, collector_up):
        # x_reflection flips y; a half turn after it flips x instead
        self.cell.add(gdstk.Reference(npn, (snap(x), snap(y)), rotation=math.pi if mirror_x else 0.0,
                                      x_reflection=mirror_x == collector_up))

    def rppd(self, x, y, width, length, net_low, net_high):
        """A straight rppd, body from y to y + length, heads below and above."""
        top = y + length
        self.rect("PolyRes", x, y, x + width, top)
        self.rect("HeatRes", x, y, x + width, top)
        for layer, margin in (("SalBlock", 0.2), ("EXTBlock", 0.2), ("pSD", 0.18)):
            self.rect(layer, x - margin, y, x + width + margin, top)
        for end, sign, net in ((y, -1, net_low), (top, 1, net_high)):
            self.rect("GatPoly", x, end, x + width, end + sign * HEAD_POLY)
            for layer in ("pSD", "EXTBlock"):
                self.rect(layer, x - 0.18, end, x + width + 0.18, end + sign * HEAD_IMPL)
            self.rect("Cont", x + 0.07, end + sign * CONT_SPAN[0], x + width - 0.07, end + sign * CONT_SPAN[1])
            self.rect("Metal1", x + 0.02, end + sign * M1_SPAN[0], x + width - 0.02, end + sign * M1_SPAN[1], net)

    def gaps(self, pairs):
        """Smallest same-metal distance between the two nets of each pair."""
        found = {}
        for first, second in pairs:
            best = math.inf
            for layer, net, box in self.shapes:
                if net != first:
                    continue
                for other_layer, other_net, other in self.shapes:
                    if other_net == second and other_layer == layer:
                        dx = max(other[0] - box[2], box[0] - other[2], 0.0)
                        dy = max(other[1] - box[3], box[1] - other[3], 0.0)
                        best = min(best, math.hypot(dx, dy))
            found[(first, second)] = best
        return found


# ==============================================================================
# schematic
# ==============================================================================
DRAWN_MODELS = ("npn13G2", "rppd")
SKIPPED_MODELS = ("cparasitic",)


def read_subckt(path, name):
    """Ports and device lines of one subcircuit: {instance: (nets, model, params)}."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        sys.exit(f"draw_cells: no subcircuit {name} in {path}")
    devices = {}
    for line in found.group(2).splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        model = next((word for word in words if word in DRAWN_MODELS + SKIPPED_MODELS), None)
        if model is None:
            sys.exit(f"draw_cells: {path}: no drawable model in '{line.strip()}'")
        index = words.index(model)
        params = dict(word.lower().split("=", 1) for word in words[index + 1:])
        devices[words[0].lower()] = (words[1:index], model, params)
    return found.group(1).split(), devices


def microns(value):
    return float(value[:-1]) if value.endswith("u") else float(value) * 1e6


class Netlist:
    """The schematic's devices, each taken once by the drawing."""

    def __init__(self, path, name):
        self.path = path
        self.ports, self.devices = read_subckt(path, name)
        self.drawn = set()

    def take(self, name, model):
        if name not in self.devices or self.devices[name][1] != model:
            sys.exit(f"draw_cells: {self.path} has no {model} {name}")
        if name in self.drawn:
            sys.exit(f"draw_cells: {name} drawn twice")
        self.drawn.add(name)
        return self.devices[name]

    def npn(self, name):
        nets, _, params = self.take(name, "npn13G2")
        return nets[:3], int(params.get("nx", "1"))

    def rppd(self, name):
        nets, _, params = self.take(name, "rppd")
        return nets[:2], microns(params["w"]), microns(params["l"])

    def emitter_resistor(self, emitter):
        """The rppd from an emitter to ground, as (name, w, l), or None."""
        for name, (nets, model, params) in self.devices.items():
            if model == "rppd" and emitter in nets[:2] and "gnd" in nets[:2]:
                if name not in self.drawn:
                    self.take(name, "rppd")
                return name, microns(params["w"]), microns(params["l"])
        return None

    def nets(self):
        return sorted({net for nets, _, _ in self.devices.values() for net in nets})

    def undrawn(self):
        return sorted(name for name, (_, model, _) in self.devices.items()
                      if model in DRAWN_MODELS and name not in self.drawn)


# ==============================================================================
# core
# ==============================================================================
def draw_core(library, npn, netlist):
    top = Drawing(library, "hyatune_core")

    # columns from the pair rows; trunks run up the ring walls
    units = int(netlist.devices["x" + CORE_ROWS[0][1][0] + "p"][2]["nx"])
    middle = units // 2
    u_col = [CORE_OFFSET + i * PITCH_X for i in range(units)]

    def wall_u(column):
        return CORE_OFFSET + (column - 0.5) * PITCH_X

    u_spine = wall_u(units)
    u_pc = wall_u(middle)
    u_in = {"a": wall_u(middle - 1), "b": wall_u(middle + 1)}

    # row centres, each ring sharing a wall with the one below
    rows = []
    for kind, keys in CORE_ROWS:
        up = kind != "follower"
        low, high = (RING_LOW, RING_HIGH) if up else (-RING_HIGH, -RING_LOW)
        y = rows[-1]["ring"][1] - WALL - low if rows else 0.0
        rows.append({"kind": kind, "keys": keys, "y": y, "up": up, "ring": (y + low, y + high)})
    pair_rows = [row for row in rows if row["kind"] == "pair"]
    cascode, follower = rows[-2], rows[-1]

    def ry(row, offset):
        return row["y"] + (offset if row["up"] else -offset)

    tails = {}
    walls = {}
    for side, sign in (("p", -1), ("n", 1)):
        def at(u):
            return sign * u

        def box(layer, u0, y0, u1, y1, net=None):
            top.rect(layer, at(u0), y0, at(u1), y1, net)

        nets = {}

        # ------------------------------------------------------------ device rows
        for row in rows:
            columns_used = []
            for key in row["keys"]:
                (collector, base, emitter), count = netlist.npn(f"x{key}{side}")
                if row["kind"] == "pair":
                    first = 0
                elif row["kind"] == "cascode":
                    first = middle - count // 2
                else:
                    first = middle - count if key == row["keys"][0] else middle
                columns = list(range(first, first + count))
                columns_used += columns
                for column in columns:
                    top.unit(npn, at(u_col[column]), row["y"], sign < 0, row["up"])
                u0, u1 = u_col[columns[0]], u_col[columns[-1]]

                # collector, base and emitter buses
                box("Metal1", u0 - STRIP, ry(row, COLLECTOR_BUS[0]), u1 + STRIP, ry(row, COLLECTOR_BUS[1]),
                    collector)
                base_from = 0.0 if row["kind"] == "cascode" else u0 - STRIP
                box("Metal1", base_from, ry(row, BASE_BUS[0]), u1 + STRIP, ry(row, BASE_BUS[1]), base)
                emitter_from = 0.0 if row["kind"] == "pair" else u0
                box("Metal2", emitter_from, ry(row, EMITTER_BUS[0]), u1, ry(row, EMITTER_BUS[1]), emitter)

                # taps on the trunks
                if row["kind"] == "pair":
                    path = "a" if key.startswith("qa") else "b"
                    top.stack(at(u_pc), ry(row, COLLECTOR_VIA), 0, TRUNK, collector)
                    top.stack(at(u_in[path]), ry(row, BASE_VIA), 0, TRUNK, base)
                    nets["pc"], nets["in" + path] = collector, base
                    row.setdefault("bases", set()).add(base)
                    tails.setdefault(emitter, []).append(row["y"])
                elif row["kind"] == "cascode":
                    if emitter != nets["pc"]:
                        sys.exit(f"draw_cells: x{key}{side} emitter is not {nets['pc']}")
                    top.stack(at(u_pc), row["y"], 1, TRUNK, emitter)
                    top.stack(at(u_pc), ry(row, COLLECTOR_VIA), 0, 3, collector)
                    nets["cc"], nets["vcas"] = collector, base
                else:
                    path = "a" if key == row["keys"][0] else "b"
                    nets["vcc"], nets["bf" + path] = collector, base
                    nets["f" + path], nets["u_f" + path] = emitter, (u0 + u1) / 2
                    top.label(emitter, "Metal2", at(u1 if path == "a" else u0), row["y"])

            # ground lines on the ring walls, but not above the followers,
            # whose bases leave upwards on Metal1
            row["span"] = (wall_u(min(columns_used)), wall_u(max(columns_used) + 1))
            edges = [row["ring"][0] + WALL / 2] + ([row["ring"][1] - WALL / 2] if row["up"] else [])
            for wall in edges:
                old = walls.get(round(wall, 3), row["span"])
                walls[round(wall, 3)] = (min(old[0], row["span"][0]), max(old[1], row["span"][1]))

        # ------------------------------------------------------------ trunks
        pc_low = ry(pair_rows[0], COLLECTOR_VIA) - 0.3
        trunk = METALS[TRUNK]
        box(trunk, u_pc - 0.3, pc_low, u_pc + 0.3, cascode["y"] + 0.3, nets["pc"])
        top.label(nets["pc"], trunk, at(u_pc), pc_low + 0.15)
        for path, u in u_in.items():
            lowest = min(row["y"] for row in pair_rows if nets["in" + path] in row["bases"])
            box(trunk, u - 0.3, lowest + BASE_VIA - 0.3, u + 0.3, follower["y"] + 0.3, nets["in" + path])
            top.label(nets["in" + path], trunk, at(u), follower["y"])

        # ------------------------------------------------------------ loads and R_B
        (load_top, col), load_w, load_l = netlist.rppd(f"xrl{side}")
        resistors = [netlist.rppd(f"xrbf{side}"), netlist.rppd(f"xrbs{side}")]
        if load_top != nets["vcc"] or any(ends[0] != col for ends, _, _ in resistors):
            sys.exit(f"draw_cells: side {side} loads are not wired as drawn")

        y_rb = follower["ring"][1] + RING_GAP
        y_top = y_rb + max(length for _, _, length in resistors)
        y_load = y_top + M1_SPAN[0] + M1_SPAN[1]
        y_rail = y_load + load_l + M1_SPAN[0]
        for path, ((_, base), width, length) in zip("ab", resistors):
            if base != nets["bf" + path]:
                sys.exit(f"draw_cells: R_B of side {side} does not feed {nets['bf' + path]}")
            u = nets["u_f" + path]
            top.rppd(at(u) - width / 2, y_rb, width, length, base, col)
            box("Metal1", u - 0.25, ry(follower, BASE_BUS[1]), u + 0.25, y_rb - M1_SPAN[0], base)
            top.label(base, "Metal1", at(u), y_rb - 0.28)
            top.cut("Via1", at(u), y_rb + length + 0.28)
            box("Metal2", u - 0.3, y_rb + length + M1_SPAN[0], u + 0.3, y_top + M1_SPAN[1], col)
        top.rppd(at(wall_u(middle)) - load_w / 2, y_load, load_w, load_l, col, load_top)
        top.cut("Via1", at(wall_u(middle)), y_top + 0.28)
        spread = [nets["u_fa"], nets["u_fb"]]
        box("Metal2", min(spread) - 0.3, y_top + M1_SPAN[0], max(spread) + 0.3, y_top + M1_SPAN[1], col)
        top.label(col, "Metal2", at(wall_u(middle)), y_top + 0.28)

        # cascode collector up on Metal4 to just under the load strap
        y_cc = ry(cascode, COLLECTOR_VIA)
        box("Metal3", u_pc - 0.3, y_cc - 0.175, u_pc + 0.3, y_cc + 0.175, nets["cc"])
        box("Metal4", u_pc - 0.3, y_cc - 0.2, u_pc + 0.3, y_top - 0.5, nets["cc"])
        top.label(nets["cc"], "Metal4", at(u_pc), y_top - 0.7)

        # ------------------------------------------------------------ supply
        box("Metal1", 0.0, y_rail, u_spine + 0.2, y_rail + RAIL_HEIGHT, nets["vcc"])
        box("Metal2", 0.0, y_rail + 0.3, u_spine + 0.2, y_rail + RAIL_HEIGHT, nets["vcc"])
        u = 0.4
        while u < u_spine:
            top.cuts("Via1", at(u - 0.3), y_rail + 0.3, at(u + 0.3), y_rail + RAIL_HEIGHT)
            u += 2.0
        y_vc = ry(follower, COLLECTOR_VIA)
        for u in follower["span"]:
            top.stack(at(u), y_vc, 0, 2, nets["vcc"])
            box("Metal3", u - 0.3, y_vc - 0.3, u + 0.3, y_rail + RAIL_HEIGHT - 0.1, nets["vcc"])
            top.cuts("Via2", at(u - 0.3), y_rail + 0.35, at(u + 0.3), y_rail + RAIL_HEIGHT - 0.1)
        box("Metal1", follower["span"][0] - 0.3, ry(follower, COLLECTOR_BUS[0]),
            follower["span"][1] + 0.3, ry(follower, COLLECTOR_BUS[1]), nets["vcc"])

        # ------------------------------------------------------------ substrate ties
        bottom, high = min(walls), max(walls)
        pair_top = pair_rows[-1]["ring"][1] - WALL / 2
        for u, reach in ((u_spine, high), (wall_u(0), pair_top)):
            box("Metal1", u - 0.2, bottom - 0.2, u + 0.2, reach + 0.2, "gnd")
            y = bottom + 0.5
            while y < pair_top - 0.3:
                top.rect("Cont", at(u) - 0.08, y - 0.08, at(u) + 0.08, y + 0.08)
                y += 0.6
        for wall, (u0, u1) in walls.items():
            box("Metal1", 0.0, wall - 0.2, u_spine + 0.2, wall + 0.2, "gnd")
            u = u0 + 0.35
            while u < u1 - 0.3:
                top.rect("Cont", at(u) - 0.08, wall - 0.08, at(u) + 0.08, wall + 0.08)
                u += 0.6

    # ---------------------------------------------------------------- tails on the axis
    floor = pair_rows[0]["ring"][0]
    tail_a, tail_b = sorted(tails)
    a_rows, b_rows = tails[tail_a], tails[tail_b]
    top.rect("Metal3", -TAIL_A_HALF, floor - 2.6, TAIL_A_HALF, max(a_rows) + 0.4, tail_a)
    for y in a_rows:
        top.cuts("Via2", -TAIL_A_HALF, y - 0.3, TAIL_A_HALF, y + 0.3)
    top.label(tail_a, "Metal3", 0.0, floor - 2.3)
    for sign in (-1, 1):
        x = sign * TAIL_B_U
        top.rect("Metal3", x - TAIL_B_HALF, floor - 1.6, x + TAIL_B_HALF, max(b_rows) + 0.4, tail_b)
        for y in b_rows:
            top.cuts("Via2", x - TAIL_B_HALF, y - 0.3, x + TAIL_B_HALF, y + 0.3)
        top.cuts("Via3", x - TAIL_B_HALF, floor - 1.6, x + TAIL_B_HALF, floor - 0.6)
    top.rect("Metal4", -TAIL_B_U - TAIL_B_HALF, floor - 1.6, TAIL_B_U + TAIL_B_HALF, floor - 0.6, tail_b)
    top.label(tail_b, "Metal4", 0.0, floor - 1.1)

    # ---------------------------------------------------------------- shared labels
    top.label(nets["vcc"], "Metal1", 0.0, y_rail + 0.15)
    top.label("gnd", "Metal1", 0.0, bottom)
    top.label(nets["vcas"], "Metal1", 0.0, ry(cascode, sum(BASE_BUS) / 2))
    return top


# ==============================================================================
# mirror
# ==============================================================================
def draw_mirror(library, npn, netlist):
    top = Drawing(library, "hyatune_mirror")

    # ---------------------------------------------------------------- rows
    # Each row is one device, left-aligned; its emitter resistor stands at the
    # right in one column, and rows move apart where resistors would clash.
    rows = []
    for key in MIRROR_ROWS:
        (collector, base, emitter), count = netlist.npn(f"x{key}")
        resistor = netlist.emitter_resistor(emitter)
        reach = 0.0 if resistor is None else resistor[2] / 2 + HEAD_IMPL
        y = 0.0
        if rows:
            previous = rows[-1]
            need = previous["reach"] + reach + RES_CLEAR
            if need <= ROW_PITCH:
                y = previous["y"] + ROW_PITCH
            else:
                y = previous["y"] + max(need, RING_HIGH - RING_LOW + RING_SPACE)
        rows.append({"key": key, "nets": (collector, base, emitter), "count": count, "y": y,
                     "resistor": resistor, "reach": reach,
                     "ring": (-PITCH_X / 2 - WALL / 2, (count - 0.5) * PITCH_X + WALL / 2)})

    # ---------------------------------------------------------------- trunks
    # Collector and base nets, and emitters without their own resistor, run on
    # Metal3 trunks in a channel left of the rows. Each trunk is labelled at its
    # lowest tap, so that neighbouring labels fall on different rows.
    uses = {}
    for row in rows:
        collector, base, emitter = row["nets"]
        taps = [(collector, COLLECTOR_VIA), (base, BASE_VIA)] + ([] if row["resistor"] else [(emitter, 0.0)])
        for net, offset in taps:
            uses.setdefault(net, []).append(row["y"] + offset)
    emitter_rows = {}
    for row in rows:
        emitter_rows.setdefault(row["nets"][2], []).append(row["y"])
    for net, ys in emitter_rows.items():
        if len(ys) > 1:
            uses.setdefault(net, []).extend(ys)
    left = min(row["ring"][0] for row in rows) - TRUNK_GAP
    trunk = {net: left - i * TRUNK_PITCH for i, net in enumerate(uses)}
    for net, ys in uses.items():
        x = trunk[net]
        top.rect("Metal3", x - 0.3, min(ys) - 0.5, x + 0.3, max(ys) + 0.5, net)
        top.label(net, "Metal3", x, min(ys))

    # ---------------------------------------------------------------- devices
    right = max(row["ring"][1] for row in rows)
    x_res = right + RES_GAP
    widths = [row["resistor"][1] for row in rows if row["resistor"]]
    x_ground = x_res + max(widths, default=0.0) + 0.8
    walls = {}
    for row in rows:
        y = row["y"]
        collector, base, emitter = row["nets"]
        x_last = (row["count"] - 1) * PITCH_X
        for i in range(row["count"]):
            top.unit(npn, i * PITCH_X, y, False, True)

        # collector and base out to their trunks, emitter to its resistor
        top.rect("Metal1", trunk[collector] - 0.3, y + COLLECTOR_BUS[0], x_last + STRIP,
                 y + COLLECTOR_BUS[1], collector)
        top.stack(trunk[collector], y + COLLECTOR_VIA, 0, 2, collector)
        top.rect("Metal1", trunk[base] - 0.3, y + BASE_BUS[0], x_last + STRIP, y + BASE_BUS[1], base)
        top.stack(trunk[base], y + BASE_VIA, 0, 2, base)
        x_from = trunk[emitter] - 0.3 if emitter in trunk else 0.0
        x_to = x_res - 0.35 if row["resistor"] else x_last
        top.rect("Metal2", x_from, y + EMITTER_BUS[0], x_to, y + EMITTER_BUS[1], emitter)
        if emitter in trunk:
            top.cut("Via2", trunk[emitter], y)
        if row["resistor"] and row["resistor"][0] not in top.drawn_resistors:
            name, width, length = row["resistor"]
            top.drawn_resistors.add(name)
            body = y + RES_CENTRE - length / 2
            top.rppd(x_res, body, width, length, emitter, "gnd")
            top.cut("Via1", x_res - 0.6, y)
            top.rect("Metal1", x_res - 0.85, body - M1_SPAN[1], x_res - 0.35, y + 0.2, emitter)
            top.rect("Metal1", x_res - 0.85, body - M1_SPAN[1], x_res + 0.3, body - M1_SPAN[0], emitter)
            top.rect("Metal1", x_res + width - 0.3, body + length + M1_SPAN[0], x_ground + 0.3,
                     body + length + M1_SPAN[1], "gnd")
            top.label(emitter, "Metal2", x_res - 1.2, y)

        # substrate ties on the horizontal walls and the right-hand wall
        x0, x1 = row["ring"]
        for wall in (y + RING_LOW + WALL / 2, y + RING_HIGH - WALL / 2):
            old = walls.get(round(wall, 3), (x0, x1))
            walls[round(wall, 3)] = (min(old[0], x0), max(old[1], x1))
        top.rect("Metal1", x1 - WALL / 2 - 0.2, y + RING_LOW + 0.05, x1 - WALL / 2 + 0.2, y + RING_HIGH - 0.05,
                 "gnd")
        y_cont = y + RING_LOW + 0.6
        while y_cont < y + RING_HIGH - 0.5:
            top.rect("Cont", x1 - WALL / 2 - 0.08, y_cont - 0.08, x1 - WALL / 2 + 0.08, y_cont + 0.08)
            y_cont += 0.6
    for wall, (x0, x1) in walls.items():
        top.rect("Metal1", x0, wall - 0.2, x1, wall + 0.2, "gnd")
        x = x0 + 0.6
        while x < x1 - 0.5:
            top.rect("Cont", x - 0.08, wall - 0.08, x + 0.08, wall + 0.08)
            x += 0.6

    # resistor ground line, joined to the lowest wall below the first resistor
    bottom = min(walls)
    first = rows[0]
    if first["resistor"] and first["y"] + RES_CENTRE - first["reach"] < bottom + 0.4:
        sys.exit("draw_cells: the lowest resistor reaches the ground strap")
    top_y = max(walls)
    top.rect("Metal1", walls[bottom][1] - 0.4, bottom - 0.2, x_ground + 0.3, bottom + 0.2, "gnd")
    top.rect("Metal1", x_ground - 0.3, bottom - 0.2, x_ground + 0.3, top_y + 0.2, "gnd")
    top.label("gnd", "Metal1", walls[bottom][0] + 1.0, bottom)
    return top


# ==============================================================================
# main
# ==============================================================================
def check(top, netlist, pairs, probed):
    """Every device drawn, every port and probed net labelled, antiphase nets apart."""
    undrawn = netlist.undrawn()
    unlabelled = sorted((set(netlist.ports) | set(probed)) - top.labels)
    gaps = top.gaps(pairs)
    for (first, second), gap in gaps.items():
        print(f"  {first:6s} {second:6s} {gap:7.2f} um")
    close = [pair for pair, gap in gaps.items() if gap < ANTIPHASE]
    if undrawn or unlabelled or close:
        sys.exit(f"draw_cells: undrawn {undrawn}, unlabelled {unlabelled}, "
                 f"antiphase nets closer than {ANTIPHASE} um: {close}")


def main():
    parser = argparse.ArgumentParser(description="draw the Hyatune cells")
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"))
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the schematics")
    args = parser.parse_args()

    kit = {cell.name: cell for cell in gdstk.read_gds(str(KIT_GDS)).cells}
    npn = kit["npn13G2"]
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    for name, draw, pairs in (("hyatune_core", draw_core, CORE_PAIRS), ("hyatune_mirror", draw_mirror, [])):
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        for cell in [npn] + npn.dependencies(True):
            library.add(cell)
        netlist = Netlist(pathlib.Path(args.cells) / f"{name}.sp", name)
        drawing = draw(library, npn, netlist)
        (x0, y0), (x1, y1) = drawing.cell.bounding_box()
        print(f"{name}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
        # the core's probed nets are its antiphase pairs; every mirror net is labelled
        probed = [net for pair in pairs for net in pair] if pairs else netlist.nets()
        check(drawing, netlist, pairs, probed)
        library.write_gds(str(out / f"{name}.gds"))


if __name__ == "__main__":
    main()
