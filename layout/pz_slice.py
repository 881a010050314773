"""pz_slice layout: the kit's PCells placed row by row, one half drawn and mirrored with P and N swapped.

Devices and sizes come from cells/pz_slice.spice and the sub-blocks it instantiates. Each row lists its
left half from the slice edge to the centre line; the right half holds each device's mirror partner (the
device on the P/N-swapped nets) at the mirrored place. Every terminal rises to a track of the channel
above its row, whose left-half order is listed by hand; the right half's order is the same list with P
and N swapped, so every coupling of a P net has its image on the N net. Nets that cross the centre line
between halves do so in a crossover there, and tracks join across rows in trunks at fixed columns.
Run as: python layout/pz_slice.py build/layout/pz_slice.gds
"""
import os
import re
import sys
import tempfile

import gdstk

CELLS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells")

# net pairs that the mirror swaps; every other net maps onto itself
MIRROR = [("INP", "INN"), ("RP", "RN"), ("ap", "an"), ("p1p", "p1n"), ("o1p", "o1n"), ("p2p", "p2n"),
          ("o2p", "o2n"), ("lp", "ln"), ("D", "db"), ("pre1.blp", "pre1.bln"), ("pre2.blp", "pre2.bln"),
          ("latch.xp", "latch.xn"), ("latch.on", "latch.op"), ("latch.onb", "latch.opb"),
          ("latch.setb", "latch.resetb"), ("latch.srd", "latch.srdb")]
SWAP = {a: b for a, b in MIRROR} | {b: a for a, b in MIRROR}

# left halves, slice edge to centre line, input edge first. Input pairs and the latch pair are split
# in four as A B B A, so that the mirror gives tail A B B A | B A A B tail; "dummy" is a dummy gate at
# the end of a matched row (shorted, on VSS) or a dummy capacitor (plates tied, on VSS)
ROWS = [
    "srefp sinp",
    "dummy c1p dummy",
    "s1n",
    "dummy pre1.mt pre1.m2 pre1.m1 pre1.m1 pre1.m2",
    "pre1.mr2 pre1.ml2",
    "pre1.mb2 pre1.mh2",
    "dummy c2p dummy",
    "s2p",
    "dummy pre2.mt pre2.m1 pre2.m2 pre2.m2 pre2.m1",
    "pre2.mr2 pre2.ml2",
    "pre2.mb2 pre2.mh2",
    "dummy c3p dummy",
    "s3p",
    "dummy latch.tail latch.inp latch.inn latch.inn latch.inp",
    "latch.buf1n_on latch.latn_on",
    "latch.rst_xp latch.rst_on latch.buf1p_on latch.latp_on",
    "latch.buf2n_on latch.srn_d2 latch.srn_d1",
    "latch.buf2p_on latch.srp_d1 latch.srp_d2",
]

# tracks of the channel above each row, left half, bottom to top; "a//b" is a pair of tracks, one
# track apart, that crosses over at the centre line (a's left track continues as b's right track). A supply
# track runs across the whole slice; one on each side of a crossover shields its uneven pieces.
# Gate and output tracks come first, so their stubs are short and run beside no other stub; "-" is
# an empty track that keeps a signal track away from its neighbour.
# A capacitor row has no channel: its bottom plate drops to the channel below and its top plate
# rises to the channel of the row above
CHANNELS = [
    "VSS INP RP SIN SREF ap",
    "",
    "p1n - VCMI S1B",
    "p1p//p1n - o1n//o1p - pre1.tail VBN VSS",
    "o1p - RST VDD",
    "VSS VDD VBP RST pre1.blp - o1p",
    "",
    "p2p - VCMI S2B",
    "p2n//p2p - o2n//o2p - pre2.tail VBN VSS",
    "o2p - RST VDD",
    "VSS VDD VBP RST pre2.blp - o2p",
    "",
    "lp - VCML S3B",
    "ln//lp VSS latch.xn//latch.xp VSS latch.tail - LCLK",
    "latch.xp - latch.on - latch.op - latch.onb VSS",
    "LCLK VDD latch.xp - latch.onb VDD latch.on//latch.op VDD",
    "VSS latch.onb latch.setb latch.srd VSS db//D VSS",
    "VDD latch.onb latch.setb db - D",
]

# trunks on Metal4 joining a net's tracks from one channel to another: net, place, first and last
# channel. The place is a distance from the centre line (or, negative, from the slice edge inside the
# rails). A left-half net's trunk is mirrored onto its partner; a net that maps onto itself takes both
# positions, or the centre line itself at distance 0. The reset trunks pass C2 in the centre band and
# LCLK runs on the centre line; the bias and common-mode trunks run along the slice edges, away from
# the signal trunks, which run beside the crossovers, clear of the transistors
TRUNKS = [
    ("VCMI", -0.8, 2, 7), ("VBN", -1.4, 3, 8), ("VBP", -2.0, 5, 10), ("RST", 2.6, 4, 10),
    ("p1n", 1.4, 2, 3), ("o1p", 1.4, 3, 5), ("p2p", 1.4, 7, 8), ("o2p", 1.4, 8, 10),
    ("lp", 1.4, 12, 13), ("latch.xp", 1.4, 13, 15), ("LCLK", 0.0, 13, 15),
    ("latch.on", 2.6, 14, 15), ("latch.op", 3.8, 14, 15), ("latch.onb", 5.0, 14, 17),
    ("latch.setb", 2.0, 16, 17), ("D", 2.6, 16, 17), ("db", 3.8, 16, 17),
]

# bus nets cross the whole slice in the first channel that holds them, so that fifteen slices abut
BUS = {"VBN", "VBP", "VCMI", "VCML", "RST", "S1B", "S2B", "S3B", "SIN", "SREF", "LCLK"}

# layers
ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PIN = {METAL3: (30, 2), METAL4: (50, 2)}
DROPPED = {(8, 2), (5, 2), (31, 2), (63, 0), (32, 0), (40, 0)}

GRID = 0.005
VIA = 0.19
WIRE = 0.2
TRACK_PITCH = 0.56
DEVICE_GAP = 0.4
CAP_GAP = 1.2
DUMMY_CAP = 2.5
MOS_INNER = 1.8   # centre line to the nearest transistor: keeps the crossovers clear of the stubs
CAP_INNER = 3.2   # centre line to the nearest capacitor: the reset trunks' band through C2
RAIL = 1.0        # VSS rail at each edge, VDD rail inside it
RAIL_GAP = 0.6
EDGE = 0.8
XO_A, XO_S = 0.5, 0.6   # crossover: Metal4 riser at a from the centre line, Metal2 leg from a + s


def snap(value):
    return round(value / GRID) * GRID


# ---- devices from the cells' netlists ----

def read_cells():
    blocks = {}
    for name in ("pz_slice", "pz_preamp", "pz_latch"):
        ports, lines = None, []
        with open(os.path.join(CELLS, name + ".spice")) as text:
            for line in text:
                line = line.split(";")[0].strip()
                if line.lower().startswith(".subckt"):
                    ports = line.split()[2:]
                elif line.lower().startswith("x"):
                    lines.append(line.split())
        if ports is None or not lines:
            sys.exit(f"no subcircuit read from cells/{name}.spice")
        blocks[name] = (ports, lines)
    return blocks


def flat_devices():
    blocks = read_cells()
    devices = {}

    def walk(block, prefix, mapping):
        ports, lines = blocks[block]
        for tokens in lines:
            params = dict(t.split("=") for t in tokens if "=" in t)
            words = [t for t in tokens if "=" not in t]
            name = prefix + words[0][1:]
            nets = [mapping.get(n, prefix + n) for n in words[1:-1]]
            model = words[-1]
            if model in blocks:
                walk(model, name + ".", dict(zip(blocks[model][0], nets)))
                continue
            size = [float(re.sub(r"u$", "", params[k])) for k in ("w", "l")]
            if model == "cap_cmim":
                devices[name] = ("cmim", nets[:2], *size, 1)
            else:
                devices[name] = (model.split("_")[-1], nets[:3], *size, int(params.get("ng", 1)))

    ports = blocks["pz_slice"][0]
    walk("pz_slice", "", dict(zip(ports, ports)))
    return devices, ports


def partner(devices, name):
    if name == "dummy":
        return name
    model, pins, w, l, ng = devices[name]
    image = [SWAP.get(p, p) for p in pins]
    found = [n for n, d in devices.items() if d[0] == model and d[1] == image and d[2:] == (w, l, ng)]
    if len(found) != 1:
        sys.exit(f"{name}: no single mirror partner on {image}")
    return found[0]


# ---- the kit's PCells, made by klayout, read back with gdstk ----

def kit_cells(keys, folder):
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
    scratch = os.path.join(folder, "pcell_tmp")
    os.makedirs(scratch, exist_ok=True)
    tempfile.tempdir = scratch
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    names = {}
    for model, w, l, ng in sorted(keys):
        name = f"{model}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
        params = {"w": f"{w:g}u", "l": f"{l:g}u"} | ({} if model == "cmim" else {"ng": ng})
        cell = layout.create_cell(model, "SG13_dev", params)
        cell.flatten(True)
        layout.create_cell(name).copy_shapes(cell)
        names[(model, w, l, ng)] = name
    path = os.path.join(folder, "kit_units.gds")
    layout.write(path)
    cells = {cell.name: cell for cell in gdstk.read_gds(path).cells}
    return {key: cells[name] for key, name in names.items()}


# ---- drawing ----

class Drawing:
    def __init__(self):
        self.cell = gdstk.Cell("pz_slice")
        self.metal4 = []   # vertical Metal4 pieces, checked against each other

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def via(self, layer, x, y, size=VIA):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, source, dx, dy, flip, width):
        for polygon in source.polygons:
            if (polygon.layer, polygon.datatype) in DROPPED:
                continue
            copy = polygon.copy()
            if flip:
                copy.mirror((0, 0), (0, 1))
                copy.translate(width, 0)
            copy.translate(dx, dy)
            self.cell.add(copy)

    def riser(self, x, y0, y1, net):
        y0, y1 = sorted((y0, y1))
        self.box(METAL4, x - WIRE / 2, y0 - 0.145, x + WIRE / 2, y1 + 0.145)
        self.metal4.append((snap(x), snap(y0), snap(y1), net))

    def label(self, layer, net, x0, y0, x1, y1):
        pin = PIN[layer]
        self.box(pin, x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=pin[0], texttype=pin[1]))


def layer_span(source, layer, axis=0):
    return [(p.bounding_box()[0][axis], p.bounding_box()[1][axis]) for p in source.polygons
            if (p.layer, p.datatype) == layer]


def mos_width(source):
    return max(b for _, b in layer_span(source, ACTIV)) + 0.41


# a transistor with its terminals at the top: Metal1 strips and the gate bar end in Metal1/Via1 pads
def draw_mos(d, source, unit, x0, y0, flip):
    model, pins, w, l, ng = unit
    h = w / ng
    strips = sorted({round((a + b) / 2, 3) for a, b in layer_span(source, METAL1)})
    fingers = sorted({round((a + b) / 2, 3) for a, b in layer_span(source, GATPOLY)})
    activ = max(b for _, b in layer_span(source, ACTIV))
    width = activ + 0.41

    def fx(x):
        return x0 + (width - x if flip else x)

    d.place(source, x0, y0, flip, width)
    reach = max(l / 2, 0.15)
    d.box(GATPOLY, fx(fingers[0] - reach), y0 + h + 0.1, fx(fingers[-1] + reach), y0 + h + 0.53)
    for x in fingers:
        d.box(CONT, fx(x - 0.08), y0 + h + 0.275, fx(x + 0.08), y0 + h + 0.435)
    d.box(METAL1, fx(fingers[0] - 0.13), y0 + h + 0.245, fx(activ + 0.405), y0 + h + 0.465)
    drain, gate, source_net = pins
    # the strip beside the gate's pad is a source, so drain and gate stubs are never neighbours
    via_y = h - (0.105 if h >= 0.6 else 0.17)
    pad = 0.105 if h >= 0.6 else 0.17
    last = len(strips) - 1
    terminals = [(x, via_y, source_net if (last - i) % 2 == 0 else drain, pad) for i, x in enumerate(strips)]
    terminals.append((activ + 0.26, h + 0.355, gate, 0.105))
    placed = []
    for x, y, net, half in terminals:
        d.box(METAL1, fx(x) - 0.145, y0 + y - half, fx(x) + 0.145, y0 + y + half)
        d.via(VIA1, fx(x), y0 + y)
        placed.append((snap(fx(x)), snap(y0 + y), net))
    return placed


# a MIM capacitor: bottom plate landed on Metal4 in its lower margin, top plate through TopMetal1 to
# an island above; a dummy's island joins its bottom plate
def draw_cap(d, source, unit, x0, y0, flip, dummy):
    model, pins, w, l, ng = unit
    width = w + 1.2
    top_x = min(0.6 + w * 0.7, 0.6 + w - 1.01)
    top_x = snap(0.6 + w / 2 if top_x - 1.0 < 0.61 else top_x)
    # the bottom plate lands at the side nearer the centre line, where its track meets its trunk
    bottom_x = width - 0.6 - min(0.6, w * 0.25)
    island = l + 2.01

    def fx(x):
        return x0 + (width - x if flip else x)

    d.place(source, x0 + (0 if flip else 0.6), y0 + 0.6, flip, w + 0.6 if flip else 0)
    xt, xb = fx(top_x), fx(bottom_x)
    d.box(TOPMETAL1, xt - 1.0, y0 + l - 1.0, xt + 1.0, y0 + island + 1.0)
    d.box(METAL5, xt - 0.31, y0 + island - 0.31, xt + 0.31, y0 + island + 0.31)
    d.via(TOPVIA1, xt, y0 + island, 0.42)
    d.via(VIA4, xb, y0 + 0.3)
    d.box(METAL4, xb - 0.145, y0 + 0.155, xb + 0.145, y0 + 0.445)
    if dummy:
        d.box(METAL5, xt - 0.31, y0 + l + 1.0, xt + 0.31, y0 + island)
        return [(snap(xb), snap(y0 + 0.3), "VSS", -1)]
    d.via(VIA4, xt, y0 + island)
    d.box(METAL4, xt - 0.145, y0 + island - 0.145, xt + 0.145, y0 + island + 0.145)
    top, bottom = pins
    return [(snap(xt), snap(y0 + island), top, +1), (snap(xb), snap(y0 + 0.3), bottom, -1)]


# a tap strip across the slice, tied to the supply's rails at both edges
def draw_taps(d, kind, y, width):
    d.box(ACTIV, 0.4, y, width - 0.4, y + 0.78)
    for k in range(int((width - 0.8 - 0.44) // 0.36) + 1):
        cx = 0.54 + k * 0.36
        d.box(CONT, cx, y + 0.31, cx + 0.16, y + 0.47)
    d.box(METAL1, 0.05, y + 0.26, width - 0.05, y + 0.52)
    if kind == "n":
        d.box(PSD, 0.37, y - 0.03, width - 0.37, y + 0.81)
    rail = RAIL / 2 if kind == "n" else RAIL + RAIL_GAP + RAIL / 2
    for centre in (rail, width - rail):
        for dx in (-0.3, 0.3):
            cx, cy = centre + dx, y + 0.39
            for via in (VIA1, VIA2, VIA3):
                d.via(via, cx, cy)
            d.box(METAL2, cx - 0.15, cy - 0.3, cx + 0.15, cy + 0.3)
            d.box(METAL3, cx - 0.15, cy - 0.3, cx + 0.15, cy + 0.3)


def build(out_path):
    folder = os.path.dirname(out_path) or "."
    os.makedirs(folder, exist_ok=True)
    devices, ports = flat_devices()

    # each row's two halves, and every device split into as many units as the row holds of it
    halves = []
    for text in ROWS:
        left = text.split()
        right = [partner(devices, name) for name in left]
        halves.append((left, right))
    counts = {}
    for left, right in halves:
        for name in left + right:
            counts[name] = counts.get(name, 0) + 1
    missing = sorted(set(devices) - set(counts))
    if missing:
        sys.exit(f"devices in no row: {missing}")

    def unit(name, neighbour):
        if name == "dummy":
            model, pins, w, l, ng = devices[neighbour]
            if model == "cmim":
                return ("cmim", ["VSS", "VSS"], DUMMY_CAP, l, 1)
            rail = "VSS" if model == "nmos" else "VDD"
            return (model, [rail] * 3, snap(w / ng), l, 1)
        model, pins, w, l, ng = devices[name]
        count = counts[name]
        return (model, pins, snap(w / count), l, ng // count if ng % count == 0 else 1)

    rows = []
    for left, right in halves:
        near = [n for n in left if n != "dummy"]
        units = [unit(n, near[0] if k == 0 else near[-1]) for k, n in enumerate(left)]
        units_right = [unit(n, near[0] if k == 0 else near[-1]) for k, n in enumerate(right)]
        rows.append((units, units_right))
    keys = {(u[0], u[2], u[3], u[4]) for pair in rows for half in pair for u in half}
    kit = kit_cells(keys, folder)

    def source(u):
        return kit[(u[0], u[2], u[3], u[4])]

    def width_of(u):
        return u[2] + 1.2 if u[0] == "cmim" else mos_width(source(u))

    # the slice's width: the widest half, its rails and its margin
    def half_width(units):
        cap = units[0][0] == "cmim"
        return (CAP_INNER if cap else MOS_INNER) + sum(width_of(u) + (CAP_GAP if cap else DEVICE_GAP) for u in units)

    half = max(half_width(left) for left, _ in rows) + 2 * RAIL + RAIL_GAP + EDGE
    width = snap(2 * round(half + 0.5))
    centre = width / 2

    def mirror(x):
        return snap(width - x)

    d = Drawing()
    y = 0.6
    landings = []   # (x, y, net, channel, layer)
    supplies = []   # (y, net) of every supply track
    channel_y = {}
    for index, (left, right) in enumerate(rows):
        kind = left[0][0] if left[0][0] == "cmim" else ("n" if left[0][0] == "nmos" else "p")
        if kind == "cmim":
            # the bottom plates clear the channel below
            y0 = y + 0.4
            x = centre - CAP_INNER
            for k, u in enumerate(reversed(left)):
                x -= width_of(u)
                dummy = u[1] == ["VSS", "VSS"]
                for flip, x0, uu in ((False, x, u), (True, mirror(x + width_of(u)), right[len(left) - 1 - k])):
                    for px, py, net, way in draw_cap(d, source(uu), uu, x0, y0, flip, dummy):
                        landings.append((px, py, net, index + way, METAL4))
                x -= CAP_GAP
            y = y0 + left[0][3] + 3.01 + 0.6
            continue
        draw_taps(d, kind, y, width)
        base = y + 0.78 + (0.7 if kind == "n" else 0.9)
        tallest = max(u[2] / u[4] for u in left)
        x = centre - MOS_INNER
        for k, u in enumerate(reversed(left)):
            x -= width_of(u)
            uu = right[len(left) - 1 - k]
            y0 = base + tallest - u[2] / u[4]
            for flip, x0, v in ((False, x, u), (True, mirror(x + width_of(u)), uu)):
                for px, py, net in draw_mos(d, source(v), v, x0, y0, flip):
                    landings.append((px, py, net, index, METAL2))
            x -= DEVICE_GAP
        top = base + tallest + 0.53
        if kind == "p":
            d.box(PSD, x + DEVICE_GAP - 0.3, base - 0.3, mirror(x + DEVICE_GAP - 0.3), top + 0.3)
            d.box(NWELL, 0, y - 0.35, width, base + tallest + 0.45)
        tracks = [t or "-" for token in CHANNELS[index].split() for t in token.split("/")]
        channel_y[index] = {}
        for k, net in enumerate(tracks):
            ty = snap(top + 0.55 + k * TRACK_PITCH)
            if net == "-":
                continue
            channel_y[index].setdefault(net, ty)
            if net in ("VSS", "VDD"):
                supplies.append((ty, net))
        y = top + 0.55 + (len(tracks) - 1) * TRACK_PITCH + 0.6
    height = snap(y + 0.4)

    # track y of a net in either half: the right half holds the swapped list
    def track(net, channel, side):
        own = net if side == "left" else SWAP.get(net, net)
        if own not in channel_y.get(channel, {}):
            sys.exit(f"{net} has no track in channel {channel} ({side} half)")
        return channel_y[channel][own]

    spans = {}   # (channel, track y, net, half) -> the x of everything that lands on that track

    def reach(channel, net, side, x):
        spans.setdefault((channel, track(net, channel, side), net, side), []).append(x)

    # stubs: Metal2 from a transistor's pad up to its track, Metal4 from a capacitor plate
    for px, py, net, channel, layer in landings:
        side = "left" if px < centre else "right"
        ty = track(net, channel, side)
        if layer == METAL2:
            d.box(METAL2, px - WIRE / 2, min(py, ty) - 0.145, px + WIRE / 2, max(py, ty) + 0.145)
            d.via(VIA2, px, ty)
        else:
            d.riser(px, py, ty, net)
            d.via(VIA3, px, ty)
        reach(channel, net, side, px)

    # trunks
    for net, offset, first, last in TRUNKS:
        chans = [c for c in range(first, last + 1) if net in channel_y.get(c, {})]
        x = centre - offset if offset >= 0 else 2 * RAIL + RAIL_GAP - offset
        sides = [("left", x, net), ("right", mirror(x), SWAP.get(net, net))]
        for side, x, own in sides[:1 if offset == 0 else 2]:
            ys = [track(own, c, side) for c in chans]
            d.riser(x, min(ys), max(ys), own)
            for c, ty in zip(chans, ys):
                d.via(VIA3, x, ty)
                reach(c, own, side, x)

    # crossovers: the lower left track rises on Metal4 to the upper right one; the upper left track
    # drops to Metal2 under it and rises on the right to the lower one
    for channel, text in enumerate(CHANNELS):
        for token in text.split():
            if "/" not in token:
                continue
            low, high = token.split("/")[0], token.split("/")[-1]
            yl, yh = channel_y[channel][low], channel_y[channel][high]
            a, s = centre - XO_A, XO_S
            d.riser(a, yl, yh, low)
            d.via(VIA3, a, yl)
            d.via(VIA3, a, yh)
            d.box(METAL3, a - 0.145, yh - WIRE / 2, centre + XO_A + s, yh + WIRE / 2)
            d.box(METAL2, a - s - 0.145, yh - WIRE / 2, centre + XO_A + 0.145, yh + WIRE / 2)
            d.box(METAL2, centre + XO_A - WIRE / 2, yl - 0.145, centre + XO_A + WIRE / 2, yh + 0.145)
            d.via(VIA2, a - s, yh)
            d.via(VIA2, centre + XO_A, yl)
            reach(channel, low, "left", a)
            reach(channel, high, "left", a - s)
            reach(channel, high, "right", centre + XO_A)
            reach(channel, low, "right", centre + XO_A + s)

    # Metal3 tracks: a net on both halves meets at the centre line, a bus net crosses edge to edge;
    # supply tracks run edge to edge (VSS) or rail to rail (VDD) and drop to both rails
    vdd_rail = RAIL + RAIL_GAP + RAIL / 2
    for (channel, ty, net, side), xs in spans.items():
        if net in ("VSS", "VDD"):
            continue
        lo, hi = min(xs), max(xs)
        # Metal3's least area
        if hi - lo < 0.5:
            lo, hi = (lo + hi) / 2 - 0.25, (lo + hi) / 2 + 0.25
        if SWAP.get(net, net) == net:
            lo, hi = (lo, centre) if side == "left" else (centre, hi)
        if net in BUS and channel == min(c for c in channel_y if net in channel_y[c]):
            lo, hi = (0.0, hi) if side == "left" else (lo, width)
        d.box(METAL3, lo - 0.145 * (lo > 0), ty - WIRE / 2, hi + 0.145 * (hi < width), ty + WIRE / 2)
    for ty, net in supplies:
        rail = RAIL / 2 if net == "VSS" else vdd_rail
        lo = 0.0 if net == "VSS" else rail - 0.145
        d.box(METAL3, lo, ty - WIRE / 2, width - lo, ty + WIRE / 2)
        d.via(VIA3, rail, ty)
        d.via(VIA3, width - rail, ty)

    # rails
    for x0, x1 in ((0, RAIL), (RAIL + RAIL_GAP, 2 * RAIL + RAIL_GAP)):
        d.box(METAL4, x0, 0, x1, height)
        d.box(METAL4, width - x1, 0, width - x0, height)
    d.label(METAL4, "VSS", 0.2, height / 2 - 1, RAIL - 0.2, height / 2 + 1)
    d.label(METAL4, "VDD", vdd_rail - 0.3, height / 2 - 1, vdd_rail + 0.3, height / 2 + 1)

    # no two Metal4 pieces of different nets closer than the layer's spacing
    for i, (xa, ya0, ya1, na) in enumerate(d.metal4):
        for xb, yb0, yb1, nb in d.metal4[i + 1:]:
            if na != nb and abs(xa - xb) < WIRE + 0.21 and ya0 - 0.5 < yb1 and yb0 - 0.5 < ya1:
                sys.exit(f"Metal4 of {na} and {nb} meet at x {xa:.2f} and {xb:.2f}")

    # ports: on the first track of each net, left of the centre, or on its right-half track
    for net in ports:
        if net in ("VDD", "VSS"):
            continue
        side = "left" if any(net in channel_y[c] for c in channel_y) else "right"
        own = net if side == "left" else SWAP[net]
        channel = min(c for c in channel_y if own in channel_y[c])
        ty = channel_y[channel][own]
        xs = sorted(x for (c, yy, n, s), found in spans.items() for x in found
                    if c == channel and yy == ty and s == side)
        x0 = 2 * RAIL + RAIL_GAP + 0.4 if net in BUS else (xs[0] if side == "left" else xs[-1]) - 0.1
        d.label(METAL3, net, x0, ty - 0.1, x0 + (0.9 if net in BUS else 0.2), ty + 0.1)

    library = gdstk.Library("pz_slice", unit=1e-6, precision=1e-9)
    library.add(d.cell)
    library.write_gds(out_path)
    print(f"pz_slice {width:.2f} x {height:.2f} um, {width * height:.0f} um2, {len(rows)} rows, "
          f"{sum(len(u) for pair in rows for u in pair)} units")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/pz_slice.gds")
