import os
import sys
import tempfile

import gdstk

# devices: name, model, terminals (d g s for a MOS, top plate then bottom plate for cap_cmim), w, l, ng
SLICE = [
    ("sinp", "nmos", "ap SIN INP", 8, 0.13, 2),
    ("sinn", "nmos", "an SIN INN", 8, 0.13, 2),
    ("srefp", "nmos", "ap SREF RP", 4, 0.13, 1),
    ("srefn", "nmos", "an SREF RN", 4, 0.13, 1),
    ("c1p", "cmim", "p1n ap", 10, 10, 1),
    ("c1n", "cmim", "p1p an", 10, 10, 1),
    ("s1p", "pmos", "p1p S1B VCMI", 12, 0.13, 4),
    ("s1n", "pmos", "p1n S1B VCMI", 12, 0.13, 4),
    ("c2p", "cmim", "p2p o1p", 6.32, 6.32, 1),
    ("c2n", "cmim", "p2n o1n", 6.32, 6.32, 1),
    ("s2p", "pmos", "p2p S2B VCMI", 4, 0.13, 1),
    ("s2n", "pmos", "p2n S2B VCMI", 4, 0.13, 1),
    ("c3p", "cmim", "lp o2p", 7.3, 7.3, 1),
    ("c3n", "cmim", "ln o2n", 7.3, 7.3, 1),
    ("s3p", "pmos", "lp S3B VCML", 6, 0.13, 1),
    ("s3n", "pmos", "ln S3B VCML", 6, 0.13, 1),
]

PREAMP = [
    ("m1", "nmos", "OUTN INP tail", 10, 0.13, 2),
    ("m2", "nmos", "OUTP INN tail", 10, 0.13, 2),
    ("ml1", "nmos", "VDD VDD OUTN", 0.8, 0.25, 1),
    ("ml2", "nmos", "VDD VDD OUTP", 0.8, 0.25, 1),
    ("mb1", "pmos", "bln VBP VDD", 12.8, 0.5, 8),
    ("mb2", "pmos", "blp VBP VDD", 12.8, 0.5, 8),
    ("mh1", "pmos", "bln RST OUTN", 4, 0.13, 1),
    ("mh2", "pmos", "blp RST OUTP", 4, 0.13, 1),
    ("mr1", "nmos", "VDD RST OUTN", 4, 0.25, 1),
    ("mr2", "nmos", "VDD RST OUTP", 4, 0.25, 1),
    ("mt", "nmos", "tail VBN VSS", 32, 0.5, 16),
]

LATCH = [
    ("tail", "nmos", "tail LCLK VSS", 6, 0.13, 1),
    ("inp", "nmos", "xp INP tail", 6, 0.5, 1),
    ("inn", "nmos", "xn INN tail", 6, 0.5, 1),
    ("latn_on", "nmos", "on op xp", 6, 0.2, 1),
    ("latn_op", "nmos", "op on xn", 6, 0.2, 1),
    ("latp_on", "pmos", "on op VDD", 3, 0.13, 1),
    ("latp_op", "pmos", "op on VDD", 3, 0.13, 1),
    ("rst_on", "pmos", "on LCLK VDD", 1, 0.13, 1),
    ("rst_op", "pmos", "op LCLK VDD", 1, 0.13, 1),
    ("rst_xp", "pmos", "xp LCLK VDD", 0.5, 0.13, 1),
    ("rst_xn", "pmos", "xn LCLK VDD", 0.5, 0.13, 1),
    ("buf1p_on", "pmos", "onb on VDD", 2, 0.13, 1),
    ("buf1n_on", "nmos", "onb on VSS", 0.6, 0.13, 1),
    ("buf1p_op", "pmos", "opb op VDD", 2, 0.13, 1),
    ("buf1n_op", "nmos", "opb op VSS", 0.6, 0.13, 1),
    ("buf2p_on", "pmos", "setb onb VDD", 1.2, 0.13, 1),
    ("buf2n_on", "nmos", "setb onb VSS", 1.6, 0.13, 1),
    ("buf2p_op", "pmos", "resetb opb VDD", 1.2, 0.13, 1),
    ("buf2n_op", "nmos", "resetb opb VSS", 1.6, 0.13, 1),
    ("srp_d1", "pmos", "D setb VDD", 2, 0.13, 1),
    ("srp_d2", "pmos", "D DB VDD", 0.5, 0.13, 1),
    ("srn_d1", "nmos", "D DB srd", 2.4, 0.13, 1),
    ("srn_d2", "nmos", "srd setb VSS", 2.4, 0.13, 1),
    ("srp_db1", "pmos", "DB resetb VDD", 2, 0.13, 1),
    ("srp_db2", "pmos", "DB D VDD", 0.5, 0.13, 1),
    ("srn_db1", "nmos", "DB D srdb", 2.4, 0.13, 1),
    ("srn_db2", "nmos", "srdb resetb VSS", 2.4, 0.13, 1),
]

# how the blocks connect, in the order of the schematic's ports
PREAMP_PORTS = "VDD VSS INP INN OUTP OUTN VBN VBP RST"
LATCH_PORTS = "VDD VSS INP INN LCLK D DB"
INSTANCES = [
    ("pre1", PREAMP, PREAMP_PORTS, "VDD VSS p1p p1n o1p o1n VBN VBP RST"),
    ("pre2", PREAMP, PREAMP_PORTS, "VDD VSS p2p p2n o2p o2n VBN VBP RST"),
    ("lat", LATCH, LATCH_PORTS, "VDD VSS lp ln LCLK D db"),
]

# devices drawn as several parallel units, for common centroid and the mirror
SPLIT = {"pre1.m1": 2, "pre1.m2": 2, "pre1.mt": 2, "pre2.m1": 2, "pre2.m2": 2, "pre2.mt": 2,
         "lat.tail": 2, "lat.inp": 2, "lat.inn": 2}

# dummy capacitors at the array edges take this width and their neighbour's length
DUMMY_WIDTH = 2.5

# rows from the input edge to the output edge, each listed left to right; units right of the
# centre line "|" are drawn mirrored
ROWS = [
    ("n", "sinp srefp | srefn sinn"),
    ("c", "dummy:c1p c1p | c1n dummy:c1n"),
    ("p", "s1p | s1n"),
    ("n", "pre1.mt.0 pre1.m1.0 pre1.m2.0 | pre1.m2.1 pre1.m1.1 pre1.mt.1"),
    ("n", "pre1.mr2 pre1.ml2 | pre1.ml1 pre1.mr1"),
    ("p", "pre1.mb2 pre1.mh2 | pre1.mh1 pre1.mb1"),
    ("c", "dummy:c2p c2p | c2n dummy:c2n"),
    ("p", "s2p | s2n"),
    ("n", "pre2.mt.0 pre2.m1.0 pre2.m2.0 | pre2.m2.1 pre2.m1.1 pre2.mt.1"),
    ("n", "pre2.mr2 pre2.ml2 | pre2.ml1 pre2.mr1"),
    ("p", "pre2.mb2 pre2.mh2 | pre2.mh1 pre2.mb1"),
    ("c", "dummy:c3p c3p | c3n dummy:c3n"),
    ("p", "s3p | s3n"),
    ("n", "lat.tail.0 lat.inp.0 lat.inn.0 | lat.inn.1 lat.inp.1 lat.tail.1"),
    ("n", "lat.buf1n_on lat.latn_on | lat.latn_op lat.buf1n_op"),
    ("p", "lat.rst_xp lat.rst_on lat.buf1p_on lat.latp_on | lat.latp_op lat.buf1p_op lat.rst_op lat.rst_xn"),
    ("n", "lat.buf2n_on lat.srn_d2 lat.srn_d1 | lat.srn_db1 lat.srn_db2 lat.buf2n_op"),
    ("p", "lat.buf2p_on lat.srp_d1 lat.srp_d2 | lat.srp_db2 lat.srp_db1 lat.buf2p_op"),
]

# every bus net crosses the slice in the channel of the first row that uses it
BUS_NETS = ["VBN", "VBP", "VCMI", "VCML", "RST", "S1B", "S2B", "S3B", "SIN", "SREF", "LCLK"]
EDGE_NETS = {"INP": 0, "INN": 0}
SWITCHING = {"LCLK", "RST", "SIN", "SREF", "S1B", "S2B", "S3B", "D", "db"}
PORTS = "VDD VSS INP INN RP RN VBN VBP VCMI VCML S1B S2B S3B SIN SREF RST LCLK D".split()
MIRROR_NETS = [("ap", "an"), ("p1p", "p1n"), ("p2p", "p2n"), ("o1p", "o1n"), ("o2p", "o2n"),
               ("lp", "ln"), ("INP", "INN"), ("RP", "RN"), ("pre1.blp", "pre1.bln"),
               ("pre2.blp", "pre2.bln"), ("lat.xp", "lat.xn"), ("lat.on", "lat.op"),
               ("lat.onb", "lat.opb"), ("lat.setb", "lat.resetb"), ("D", "db"), ("lat.srd", "lat.srdb")]

# layers
ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PSD, NWELL = (14, 0), (31, 0)
PIN = {METAL3: (30, 2), METAL4: (50, 2)}
DROPPED = {(8, 2), (5, 2), (31, 2), (63, 0), (32, 0), (40, 0)}

# rules used by the drawing
GRID = 0.005
VIA = 0.19
WIRE = 0.2
TRACK_PITCH = 0.56
TRUNK_PITCH = 0.5
TRUNK_START = 0.9
DEVICE_GAP = 0.4
CAP_GAP = 1.2
CENTRE_GAP = 1.6
RAIL = 2.0
SLICE_WIDTH = 54.0
EDGE = 1.0


def snap(value):
    return round(value / GRID) * GRID


def flat_devices():
    devices = {}
    for name, model, pins, w, l, ng in SLICE:
        devices[name] = (model, pins.split(), w, l, ng)
    for instance, table, ports, nets in INSTANCES:
        mapping = dict(zip(ports.split(), nets.split()))
        for name, model, pins, w, l, ng in table:
            local = [mapping.get(p, f"{instance}.{p}") for p in pins.split()]
            devices[f"{instance}.{name}"] = (model, local, w, l, ng)
    return devices


def units(devices):
    result = {}
    for name, (model, pins, w, l, ng) in devices.items():
        count = SPLIT.get(name, 1)
        if model == "cmim":
            result[name] = (model, pins, w, l, 1)
            result["dummy:" + name] = (model, ["VSS", "VSS"], DUMMY_WIDTH, l, 1)
            continue
        unit_ng = ng // count if ng % count == 0 else ng
        for k in range(count):
            key = name if count == 1 else f"{name}.{k}"
            result[key] = (model, pins, w / count, l, unit_ng)
    return result


# the kit's pcells come from klayout; they are written once and read back with gdstk
def kit_cells(unit_table, folder):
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
    for model, pins, w, l, ng in unit_table.values():
        key = (model, snap(w), snap(l), ng)
        if key in names:
            continue
        names[key] = f"{model}_w{key[1]:g}_l{key[2]:g}_ng{ng}".replace(".", "p")
    for (model, w, l, ng), name in sorted(names.items(), key=lambda item: item[1]):
        if model == "cmim":
            params = {"w": f"{w:g}u", "l": f"{l:g}u"}
        else:
            params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}
        cell = layout.create_cell(model, "SG13_dev", params)
        cell.flatten(True)
        copy = layout.create_cell(name)
        copy.copy_shapes(cell)
    path = os.path.join(folder, "kit_units.gds")
    layout.write(path)
    library = gdstk.read_gds(path)
    cells = {cell.name: cell for cell in library.cells}
    return {key: cells[name] for key, name in names.items()}


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def via(self, layer, x, y, size=VIA):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, source, dx, dy, flip=False, width=0.0):
        for polygon in source.polygons:
            if (polygon.layer, polygon.datatype) in DROPPED:
                continue
            copy = polygon.copy()
            if flip:
                copy.mirror((0, 0), (0, 1))
                copy.translate(width, 0)
            copy.translate(dx, dy)
            self.cell.add(copy)


def mos_terminals(source, model, pins, h):
    strips = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                     for p in source.polygons if (p.layer, p.datatype) == METAL1})
    fingers = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                      for p in source.polygons if (p.layer, p.datatype) == GATPOLY})
    activ = max(p.bounding_box()[1][0] for p in source.polygons if (p.layer, p.datatype) == ACTIV)
    drain, gate, source_net = pins
    # source and drain vias sit at the strips' gate end, so the stubs do not run along the device
    via_y = h - (0.105 if h >= 0.6 else 0.17)
    # the strip beside the gate's via is a source, so the drain and gate stubs are never neighbours
    last = len(strips) - 1
    terminals = [(x, via_y, source_net if (last - i) % 2 == 0 else drain, "sd") for i, x in enumerate(strips)]
    gate_x = activ + 0.26
    terminals.append((gate_x, h + 0.355, gate, "gate"))
    return terminals, fingers, activ


def draw_mos(drawing, source, unit, x0, y0, flip):
    model, pins, w, l, ng = unit
    h = w / ng
    terminals, fingers, activ = mos_terminals(source, model, pins, h)
    width = activ + 0.41

    def fx(x):
        return x0 + (width - x if flip else x)

    drawing.place(source, x0, y0, flip, width)

    # gate: poly bar over the finger ends, contacts, metal bar out to the gate's via
    half = l / 2
    reach = max(half, 0.15)
    drawing.box(GATPOLY, fx(fingers[0] - reach), y0 + h + 0.1, fx(fingers[-1] + reach), y0 + h + 0.53)
    for x in fingers:
        drawing.box(CONT, fx(x - 0.08), y0 + h + 0.275, fx(x + 0.08), y0 + h + 0.435)
    drawing.box(METAL1, fx(fingers[0] - 0.13), y0 + h + 0.245, fx(activ + 0.26 + 0.145), y0 + h + 0.465)

    placed = []
    for x, y, net, kind in terminals:
        xx = fx(x)
        pad = 0.105 if kind == "gate" or h >= 0.6 else 0.17
        drawing.box(METAL1, xx - 0.145, y0 + y - pad, xx + 0.145, y0 + y + pad)
        drawing.via(VIA1, xx, y0 + y)
        placed.append((snap(xx), snap(y0 + y), net))
    return placed, h + 0.53


def cap_geometry(unit):
    model, pins, w, l, ng = unit
    top_x = min(0.6 + w * 0.7, 0.6 + w - 1.01)
    if top_x - 1.0 < 0.61:
        top_x = 0.6 + w / 2
    top_x = snap(top_x)
    bottom_x = 0.6 + min(0.6, w * 0.25)
    island_y = l + 1.2 + 0.5 + 0.31
    return top_x, bottom_x, island_y


def draw_cap(drawing, source, unit, x0, y0, flip):
    model, pins, w, l, ng = unit
    width = w + 1.2
    top_x, bottom_x, island_y = cap_geometry(unit)

    def fx(x):
        return x0 + (width - x if flip else x)

    drawing.place(source, x0 + (0.6 if not flip else 0), y0 + 0.6, flip, w + 0.6 if flip else 0)
    top_net, bottom_net = pins
    xt, xb = fx(top_x), fx(bottom_x)

    # top plate up to an island on Metal5, then down to Metal4
    drawing.box(TOPMETAL1, xt - 1.0, y0 + l - 1.0, xt + 1.0, y0 + island_y + 1.0)
    drawing.box(METAL5, xt - 0.31, y0 + island_y - 0.31, xt + 0.31, y0 + island_y + 0.31)
    drawing.via(TOPVIA1, xt, y0 + island_y, 0.42)
    drawing.via(VIA4, xt, y0 + island_y)
    drawing.box(METAL4, xt - 0.145, y0 + island_y - 0.145, xt + 0.145, y0 + island_y + 0.145)

    # bottom plate through its margin above the MIM
    yb = y0 + l + 0.9
    drawing.via(VIA4, xb, yb)
    drawing.box(METAL4, xb - 0.145, yb - 0.145, xb + 0.145, yb + 0.145)
    placed = [(snap(xt), snap(y0 + island_y), top_net), (snap(xb), snap(yb), bottom_net)]
    return placed, island_y + 1.0


# a pmos row above an nmos row shares its channel, so a net of both rows takes one track
def shared_rows():
    return {index for index in range(1, len(ROWS)) if ROWS[index][0] == "p" and ROWS[index - 1][0] == "n"}


def channel_of(index, merged):
    return index - 1 if index in merged else index


# a net split in a shared channel keeps a track of its own for the pmos row's stubs
def track_key(net, index, merged, split):
    return (net, index) if (index, net) in split else (net, channel_of(index, merged))


def upper_name(net, index, split):
    return net + "^" if (index, net) in split else net


def base_name(net):
    return net.rstrip("^")


class Blocked(Exception):
    pass


class Resplit(Exception):
    pass


def net_channels(unit_table, merged, split):
    channels = {}
    for index, (kind, text) in enumerate(ROWS):
        for name in text.replace("|", " ").split():
            for net in unit_table[name][1]:
                channels.setdefault(net, set()).add(track_key(net, index, merged, split)[1])
    for net, index in EDGE_NETS.items():
        channels.setdefault(net, set()).add(index)
    return channels


def crossing_rows(channels):
    rows = {net: min(i for i in channels[net] if ROWS[i][0] != "c") for net in BUS_NETS}
    rows.update(EDGE_NETS)
    return rows


def trunk_spans(channels):
    return {net: (min(c), max(c)) for net, c in channels.items()
            if len(c) > 1 and net not in ("VDD", "VSS")}


def crosses_capacitors(span):
    return any(ROWS[row][0] == "c" for row in range(span[0] + 1, span[1] + 1))


# trunks that pass a capacitor row run in the centre band. A mirrored pair takes the two sides
# of one column, and any other net gets a trunk on both sides, so that the two halves see
# mirror images of the wiring
def band_trunks(channels):
    spans = {net: span for net, span in trunk_spans(channels).items() if crosses_capacitors(span)}
    used = []

    def take(span):
        for column, taken in enumerate(used):
            if all(span[1] < a or b < span[0] for a, b in taken):
                taken.append(span)
                return column
        used.append([span])
        return len(used) - 1

    trunks = {}
    for left, right in MIRROR_NETS:
        if left in spans and right in spans:
            span = (min(spans[left][0], spans[right][0]), max(spans[left][1], spans[right][1]))
            column = take(span)
            trunks[left] = (column, ("left",))
            trunks[right] = (column, ("right",))

    # an empty column keeps the bus trunks off the signal pairs
    used.append([(0, len(ROWS))])
    for net in sorted(set(spans) - set(trunks), key=lambda n: (spans[n][0], n)):
        trunks[net] = (take(spans[net]), ("left", "right"))
    return trunks, len(used)


# trunks that stay between capacitor rows run beside their own devices
def local_trunks(channels, trunks, rows, centre, limit, spare):
    spans = trunk_spans(channels)
    taken = {}
    for net, (column, sides) in trunks.items():
        for side in sides:
            taken.setdefault((column, side), []).append((*spans[net], net in BUS_NETS, net in SWITCHING))
    band = [spans[net] for net in trunks]
    for column in spare:
        for side in ("left", "right"):
            taken.setdefault((column, side), []).append((min(a for a, _ in band), max(b for _, b in band), "gap", False))
    for index, row in enumerate(rows):
        for px, py, net, layer in row["terminals"]:
            if layer != METAL4:
                continue
            offset = abs(px - centre)
            side = "left" if px < centre else "right"
            for column in range(limit):
                if abs(TRUNK_START + column * TRUNK_PITCH - offset) < TRUNK_PITCH:
                    taken.setdefault((column, side), []).append((index, index, None, False))

    # a bus trunk and a signal trunk are never neighbours where their spans overlap, nor are two
    # switching trunks
    def free(column, sides, span, quiet, switching):
        for side in sides:
            for near in (column - 1, column, column + 1):
                for a, b, kind, other in taken.get((near, side), []):
                    if span[1] < a or b < span[0]:
                        continue
                    if near == column or kind not in (None, quiet, "gap") or (switching and other):
                        return False
        return True

    def reach(nets):
        offsets = sorted(abs(px - centre) for row in rows for px, _, net, _ in row["terminals"] if net in nets)
        return offsets[len(offsets) // 2] if offsets else 0.0

    partner = dict(MIRROR_NETS)
    plan = []
    for net, span in spans.items():
        if net in trunks or crosses_capacitors(span):
            continue
        if net in partner and partner[net] in spans and not crosses_capacitors(spans[partner[net]]):
            other = partner[net]
            joint = (min(span[0], spans[other][0]), max(span[1], spans[other][1]))
            plan.append(((net, other), joint, ("left", "right")))
        elif net in partner.values() and [k for k, v in partner.items() if v == net][0] in spans:
            continue
        else:
            plan.append(((net,), span, ("left", "right")))
    plan.sort(key=lambda item: (item[1][0] - item[1][1], item[0]))
    for nets, span, sides in plan:
        want = (reach(nets) - TRUNK_START) / TRUNK_PITCH
        order = sorted(range(limit), key=lambda c: (abs(c - want), c))
        quiet = nets[0] in BUS_NETS
        switching = any(net in SWITCHING for net in nets)
        column = next(c for c in order if free(c, sides, span, quiet, switching))
        for side in sides:
            taken.setdefault((column, side), []).append((*span, quiet, switching))
        if len(nets) == 2:
            trunks[nets[0]] = (column, ("left",))
            trunks[nets[1]] = (column, ("right",))
        else:
            trunks[nets[0]] = (column, sides)
    return trunks


# left-edge packing; a group takes consecutive tracks, one load of wires on each. A switching net
# has no neighbouring track where it runs, so a clock couples to no other net along its length.
# A net takes a higher track than every net listed under it
def pack(groups, under, level):
    tracks = []
    result = {}

    def overlaps(x0, x1, a, b, margin):
        return not (x1 + margin <= a or b + margin <= x0)

    def fits(index, load):
        if index >= len(tracks):
            return True
        return not any(overlaps(x0, x1, a, b, 0.25) for x0, x1 in load.values() for a, b, _ in tracks[index])

    def apart(index, load):
        for net, (x0, x1) in load.items():
            if net.startswith("empty."):
                continue
            for near in (index - 1, index + 1):
                for a, b, other in tracks[near] if 0 <= near < len(tracks) else []:
                    loud = base_name(net) in SWITCHING or base_name(other) in SWITCHING
                    if loud and other != net and not other.startswith("empty.") and overlaps(x0, x1, a, b, 0.0):
                        return False
        return True

    def start(group):
        return min(x0 for load in group for x0, _ in load.values())

    def quiet(group):
        return any(net in ("VDD", "VSS") or net in BUS_NETS for load in group for net in load)

    def members(group):
        return {net for load in group for net in load}

    def ordered(group):
        where = {net: k for k, load in enumerate(group) for net in load}
        return all(where[low] < k for net, k in where.items() for low in under.get(net, ()) if low in where)

    # signal wires take the tracks nearest the devices, so their stubs stay short
    pending = sorted(groups, key=lambda g: (max(level(n) for n in members(g)), quiet(g), start(g), sorted(g[0])))
    while pending:
        ready = [g for g in pending if all(low in result or low in members(g)
                                           for net in members(g) for low in under.get(net, ()))]
        if not ready:
            raise Blocked()
        group = ready[0]
        pending.remove(group)
        if not ordered(group):
            group = group[::-1]
            if not ordered(group):
                raise Blocked()
        floor = max([result[low] + 1 - k for k, load in enumerate(group) for net in load
                     for low in under.get(net, ()) if low in result], default=0)
        index = max(floor, 0)
        while not all(fits(index + k, load) and apart(index + k, load) for k, load in enumerate(group)):
            index += 1
        for k, load in enumerate(group):
            while len(tracks) <= index + k:
                tracks.append([])
            tracks[index + k] += [(x0, x1, net) for net, (x0, x1) in load.items()]
            for net in load:
                result[net] = index + k
    return result, len(tracks)


# an nmos stub rises to its track and a pmos stub drops to its own, so where two of them meet in x
# the nmos net must take the lower track
def stub_order(lower, upper, index, split):
    under = {}
    for xa, _, low, _ in lower:
        for xb, _, high, _ in upper:
            high = upper_name(high, index, split)
            if low != high and abs(xa - xb) < 0.5:
                under.setdefault(high, set()).add(low)
    return under


def find_cycle(under):
    state = {}

    def visit(net, path):
        state[net] = 1
        for low in under.get(net, ()):
            if state.get(low) == 1:
                return path[path.index(low):] if low in path else [low]
            if low not in state:
                found = visit(low, path + [low])
                if found:
                    return found
        state[net] = 2
        return None

    for net in sorted(under):
        if net not in state:
            found = visit(net, [net])
            if found:
                return found
    return None


# where the order has a cycle, split a net of both rows (a rail first, then a mirrored pair)
def choose_splits(rows, merged, partner):
    split = set()
    apart = set()
    for index in sorted(merged):
        lower, upper = rows[index - 1]["terminals"], rows[index]["terminals"]
        both = {net for _, _, net, _ in lower} & {net for _, _, net, _ in upper}
        for _ in range(4 * len(both) + 1):
            cycle = find_cycle(stub_order(lower, upper, index, split))
            if not cycle:
                break
            candidates = sorted({base_name(n) for n in cycle} & both - {net for i, net in split if i == index},
                                key=lambda n: (n not in ("VDD", "VSS"), n))
            if not candidates:
                apart.add(index)
                break
            for net in (candidates[0], partner.get(candidates[0])):
                if net in both:
                    split.add((index, net))
        else:
            apart.add(index)
    return frozenset((i, n) for i, n in split if i not in apart), apart


def draw_taps(drawing, kind, x0, x1, y, width):
    drawing.box(ACTIV, x0, y, x1, y + 0.78)
    count = int((x1 - x0 - 0.28 - 0.16) // 0.36) + 1
    for k in range(count):
        cx = x0 + 0.14 + k * 0.36
        drawing.box(CONT, cx, y + 0.31, cx + 0.16, y + 0.47)
    drawing.box(METAL1, x0 + 0.09, y + 0.26, x1 - 0.09, y + 0.52)
    if kind == "n":
        drawing.box(PSD, x0 - 0.03, y - 0.03, x1 + 0.03, y + 0.81)
        rail_x = RAIL / 2
    else:
        rail_x = width - RAIL / 2
    for dx in (-0.3, 0.3):
        cx, cy = rail_x + dx, y + 0.39
        drawing.via(VIA1, cx, cy)
        drawing.via(VIA2, cx, cy)
        drawing.via(VIA3, cx, cy)
        drawing.box(METAL2, cx - 0.15, cy - 0.3, cx + 0.15, cy + 0.3)
        drawing.box(METAL3, cx - 0.15, cy - 0.3, cx + 0.15, cy + 0.3)


def label(drawing, layer, net, x0, y0, x1, y1):
    pin = PIN[layer]
    drawing.box(pin, x0, y0, x1, y1)
    drawing.cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=pin[0], texttype=pin[1]))


def build(out_path, apart=frozenset(), split=frozenset()):
    folder = os.path.dirname(out_path) or "."
    os.makedirs(folder, exist_ok=True)
    unit_table = units(flat_devices())
    kit = kit_cells(unit_table, folder)

    def kit_cell(unit):
        model, pins, w, l, ng = unit
        return kit[(model, snap(w), snap(l), ng)]

    def unit_width(unit):
        model, pins, w, l, ng = unit
        if model == "cmim":
            return w + 1.2
        source = kit_cell(unit)
        activ = max(p.bounding_box()[1][0] for p in source.polygons if (p.layer, p.datatype) == ACTIV)
        return activ + 0.41

    placed_units = " ".join(text for _, text in ROWS).replace("|", " ").split()
    missing = sorted(set(unit_table) - set(placed_units))
    repeated = sorted({name for name in placed_units if placed_units.count(name) > 1})
    if missing or repeated:
        sys.exit(f"units not placed: {missing}; placed twice: {repeated}")

    merged = shared_rows() - apart
    channels = net_channels(unit_table, merged, split)
    crossings = crossing_rows(channels)
    trunks, columns = band_trunks(channels)

    def rows_at(extent):
        band = 2 * (TRUNK_START + extent * TRUNK_PITCH) + 0.6
        parsed = []
        half = 0.0
        for kind, text in ROWS:
            left, right = (part.split() for part in text.split("|"))
            gap = CAP_GAP if kind == "c" else DEVICE_GAP
            inner = band / 2 if kind == "c" else CENTRE_GAP / 2
            parsed.append((kind, left, right, gap, inner))
            for side in (left, right):
                half = max(half, inner + sum(unit_width(unit_table[u]) + gap for u in side))
        return parsed, half + RAIL + EDGE

    # the width is fixed by the rails of abutted slices; spare width spreads the band's trunks apart,
    # twice as far beside a switching trunk
    half = SLICE_WIDTH / 2
    need = rows_at(columns)[1]
    if need > half:
        sys.exit(f"rows need {2 * need:.2f} um, more than the slice's {SLICE_WIDTH} um")
    extent = columns
    while rows_at(extent + 1)[1] <= half:
        extent += 1
    parsed = rows_at(extent)[0]
    loud = {column for net, (column, _) in trunks.items() if net in SWITCHING}
    gaps = [1] * (columns - 1)
    weights = [2 if column in loud or column + 1 in loud else 1 for column in range(columns - 1)]
    for _ in range(extent - columns if gaps else 0):
        widest = min(range(len(gaps)), key=lambda i: (gaps[i] / weights[i], i))
        gaps[widest] += 1
    positions = [0]
    for gap in gaps:
        positions.append(positions[-1] + gap)
    trunks = {net: (positions[column], sides) for net, (column, sides) in trunks.items()}
    spare = sorted(set(range(positions[-1] + 1)) - set(positions))
    width = SLICE_WIDTH
    centre = half

    def trunk_xs(net):
        column, sides = trunks[net]
        offset = TRUNK_START + column * TRUNK_PITCH
        return [snap(centre - offset if side == "left" else centre + offset) for side in sides]

    partner = {}
    for left_net, right_net in MIRROR_NETS:
        partner[left_net], partner[right_net] = right_net, left_net
        partner[left_net + "^"], partner[right_net + "^"] = right_net + "^", left_net + "^"
    left_nets = {net for pair in MIRROR_NETS for net in (pair[0], pair[0] + "^")}

    # rows drawn at their own origin; devices sit above the tap strip
    rows = []
    for index, (kind, left, right, gap, inner) in enumerate(parsed):
        drawing = Drawing(f"row{index}")
        # pmos rows face down, so an nmos row and the pmos row above it share the wiring between
        base = 0.78 + 0.7 if kind == "n" else 0.0
        terminals = []
        top = 0.0
        x = centre - inner
        lefts = []
        for name in reversed(left):
            x -= unit_width(unit_table[name])
            lefts.append((name, x))
            x -= gap
        x = centre + inner
        rights = []
        for name in right:
            rights.append((name, x))
            x += unit_width(unit_table[name]) + gap
        # transistors line up at their terminal end, so every stub to the channel is short
        def reach(name):
            model, pins, w, l, ng = unit_table[name]
            return 0.0 if model == "cmim" else w / ng
        tallest = max(reach(name) for name in left + right)
        for (name, x0), flip in [(item, False) for item in lefts] + [(item, True) for item in rights]:
            unit = unit_table[name]
            draw = draw_cap if unit[0] == "cmim" else draw_mos
            placed, height = draw(drawing, kit_cell(unit), unit, x0, snap(base + tallest - reach(name)), flip)
            height += tallest - reach(name)
            layer = METAL4 if unit[0] == "cmim" else METAL2
            terminals += [(px, py, net, layer) for px, py, net in placed]
            top = max(top, base + height)
        xs = [x0 for _, x0 in lefts] + [x0 + unit_width(unit_table[n]) for n, x0 in rights]
        extent = (min(xs), max(xs))
        if kind == "p":
            drawing.box(PSD, extent[0] - 0.3, -0.05, extent[1] + 0.3, top + 0.3)
            for polygon in drawing.cell.polygons:
                polygon.mirror((0, 0), (1, 0))
                polygon.translate(0, top)
            terminals = [(px, snap(top - py), net, layer) for px, py, net, layer in terminals]
        rows.append({"kind": kind, "drawing": drawing, "terminals": terminals, "top": top,
                     "extent": extent})

    wanted, blocked = choose_splits(rows, merged, partner)
    if blocked:
        raise Blocked(min(blocked))
    if wanted != split:
        raise Resplit(wanted)

    limit = int((half - RAIL - EDGE - TRUNK_START) / TRUNK_PITCH)
    trunks = local_trunks(channels, trunks, rows, centre, limit, spare)

    # tracks in the channel above each row, or between an nmos row and the pmos row it shares with
    for index, row in enumerate(rows):
        if index in merged:
            row.update(intervals={}, slots={}, tracks=0)
            continue
        lower = row["terminals"]
        upper = rows[index + 1]["terminals"] if index + 1 in merged else []
        spans = {}
        for px, py, net, layer in lower:
            spans.setdefault(net, []).append(px)
        for px, py, net, layer in upper:
            spans.setdefault(upper_name(net, index + 1, split), []).append(px)
        under = stub_order(lower, upper, index + 1, split)
        lower_nets = {net for _, _, net, _ in lower}
        upper_nets = {upper_name(net, index + 1, split) for _, _, net, _ in upper}

        def level(net):
            return (net in upper_nets) + (net not in lower_nets and net in upper_nets)

        for net, members in channels.items():
            if index in members:
                spans.setdefault(net, [])
        intervals = {}
        for net, xs in spans.items():
            xs = list(xs)
            if base_name(net) in trunks:
                xs += trunk_xs(base_name(net))
            # supply tracks run between both rails, so the two halves see the same supply wiring
            if base_name(net) in ("VSS", "VDD"):
                xs += [RAIL / 2, width - RAIL / 2]
            if crossings.get(net) == index:
                xs += [0.145, width - 0.145]
            intervals[net] = [min(xs) - 0.145, max(xs) + 0.145]

        # mirror every interval: a pair takes the union of the two images, any other net is centred
        groups = []
        for net, (x0, x1) in list(intervals.items()):
            if base_name(net) in ("VDD", "VSS"):
                if x1 - x0 < 1.0:
                    intervals[net] = [(x0 + x1) / 2 - 0.5, (x0 + x1) / 2 + 0.5]
                groups.append([{net: tuple(intervals[net])}])
                continue
            other = partner.get(net)
            if other in intervals and net in left_nets:
                o0, o1 = intervals[other]
                a0, a1 = min(x0, 2 * centre - o1), max(x1, 2 * centre - o0)
                a1 = max(a1, a0 + 1.0)
                intervals[net] = [a0, a1]
                intervals[other] = [2 * centre - a1, 2 * centre - a0]
                if a1 + 0.25 <= 2 * centre - a1:
                    groups.append([{net: tuple(intervals[net]), other: tuple(intervals[other])}])
                else:
                    # a pair that crosses the centre line takes two tracks between two empty ones,
                    # so neither sees a neighbour the other does not. The pair swaps tracks between
                    # nmos and pmos rows to even out their stubs
                    below, above = f"empty.{net}.below", f"empty.{net}.above"
                    fence = (min(a0, 2 * centre - a1) - 0.3, max(a1, 2 * centre - a0) + 0.3)
                    intervals[below] = list(fence)
                    intervals[above] = list(fence)
                    near, far = (net, other) if row["kind"] == "n" else (other, net)
                    groups.append([{below: fence}, {near: tuple(intervals[near])},
                                   {far: tuple(intervals[far])}, {above: fence}])
            elif other in intervals:
                continue
            else:
                reach = max(centre - x0, x1 - centre, 0.5)
                intervals[net] = [centre - reach, centre + reach]
                groups.append([{net: tuple(intervals[net])}])
        try:
            slots, count = pack(groups, under, level)
        except Blocked:
            if index + 1 not in merged:
                raise
            raise Blocked(index + 1)
        row["intervals"] = intervals
        row["slots"] = slots
        row["tracks"] = count

    # stack rows and channels
    final = Drawing("pz_slice")
    top_cell = final.cell
    y = 1.0
    track_y = {}
    for index, row in enumerate(rows):
        span = (row["tracks"] - 1) * TRACK_PITCH
        if index in merged:
            row["y"] = y - 0.05
            y = row["y"] + row["top"] + 0.9 + 0.78 + 0.9
        elif row["kind"] == "p":
            last = y + 0.45 + span
            for net, slot in row["slots"].items():
                track_y[(net, index)] = snap(last - slot * TRACK_PITCH)
            row["y"] = last + 0.55
            y = row["y"] + row["top"] + 0.9 + 0.78 + 0.9
        else:
            row["y"] = y
            first = y + row["top"] + 0.55
            for net, slot in row["slots"].items():
                key = (base_name(net), index + 1) if net.endswith("^") else (net, index)
                track_y[key] = snap(first + slot * TRACK_PITCH)
            y = first + span + 0.6
    height = snap(y + 0.5)

    landings = {}
    for index, row in enumerate(rows):
        y0 = row["y"]
        top_cell.add(gdstk.Reference(row["drawing"].cell, (0, y0)))
        kind = row["kind"]
        if kind in "np":
            x0, x1 = row["extent"]
            if kind == "n":
                draw_taps(final, kind, 0.4, x1 + 0.3, y0, width)
            else:
                tap_y = y0 + row["top"] + 0.9
                draw_taps(final, kind, x0 - 0.3, width - 0.4, tap_y, width)
                final.box(NWELL, x0 - 0.6, y0 - 0.35, width, tap_y + 0.78 + 0.3)
        for px, py, net, layer in row["terminals"]:
            ty = track_y[track_key(net, index, merged, split)]
            low, high = sorted((y0 + py, ty))
            final.box(layer, px - WIRE / 2, low - 0.145, px + WIRE / 2, high + 0.145)
            landings.setdefault((layer, ty, net), []).append(px)
        for net, (x0, x1) in row["intervals"].items():
            if net.startswith("empty."):
                continue
            ty = track_y[(base_name(net), index + 1) if net.endswith("^") else (net, index)]
            final.box(METAL3, x0, ty - WIRE / 2, x1, ty + WIRE / 2)
            if base_name(net) == "VSS":
                final.via(VIA3, RAIL / 2, ty)
            if base_name(net) == "VDD":
                final.via(VIA3, width - RAIL / 2, ty)

    # stubs from both rows of a shared channel can land side by side on one track: they get one
    # via and a bridge between them
    for (layer, ty, _), xs in landings.items():
        xs = sorted(set(xs))
        cluster = [xs[0]]
        for x in xs[1:] + [None]:
            if x is not None and x - cluster[-1] < 0.5:
                cluster.append(x)
                continue
            if len(cluster) > 1:
                final.box(layer, cluster[0] - WIRE / 2, ty - 0.145, cluster[-1] + WIRE / 2, ty + 0.145)
            final.via(VIA2 if layer == METAL2 else VIA3, cluster[0], ty)
            cluster = [x]

    for net in trunks:
        ys = [track_y[(net, index)] for index in channels[net]]
        for x in trunk_xs(net):
            final.box(METAL4, x - WIRE / 2, min(ys) - 0.145, x + WIRE / 2, max(ys) + 0.145)
            for ty in ys:
                final.via(VIA3, x, ty)

    final.box(METAL4, 0, 0, RAIL, height)
    final.box(METAL4, width - RAIL, 0, width, height)
    label(final, METAL4, "VSS", 0.2, height / 2 - 1, RAIL - 0.2, height / 2 + 1)
    label(final, METAL4, "VDD", width - RAIL + 0.2, height / 2 - 1, width - 0.2, height / 2 + 1)

    for net in PORTS:
        if net in ("VDD", "VSS"):
            continue
        index = crossings.get(net, min(channels[net]))
        ty = track_y[(net, index)]
        x0, x1 = rows[index]["intervals"][net]
        if net in BUS_NETS or net in EDGE_NETS:
            x0 = RAIL + 0.3
        label(final, METAL3, net, x0 + 0.05, ty - 0.1, x0 + 0.95, ty + 0.1)

    top_cell.flatten()
    library = gdstk.Library("pz_slice", unit=1e-6, precision=1e-9)
    library.add(top_cell)
    library.write_gds(out_path)
    print(f"pz_slice {width:.2f} x {height:.2f} um, {len(unit_table)} units, {columns} trunk columns, "
          f"{len(merged)} shared channels, {len(split)} split nets")


def main(out_path):
    apart, split = set(), frozenset()
    for _ in range(2 * len(ROWS)):
        try:
            return build(out_path, frozenset(apart), split)
        except Blocked as blocked:
            # stubs that cannot be ordered on one channel: the pmos row keeps a channel of its own
            apart.add(blocked.args[0])
        except Resplit as resplit:
            split = resplit.args[0]
    sys.exit("no channel plan found")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/pz_slice.gds")
