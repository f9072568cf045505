# Preamplifier and StrongARM latch of kunslicer, drawn from the SG13G2 PCells
import os
import pya

# Device sizes are read from the netlists, so that a size lives in one place; each role
# drawn here names its device. LVS compares the drawing with the same netlists.
PREAMP_NETLIST = "netlist/kunslicer_preamp.spice"
PREAMP_DEVICES = {
    "pair": "xmin_p", "cascode": "xmcas_p", "ref": "xmref", "tail": "xmtail",
    "split": "xmsplit", "replica": "xmrep", "pmirror": "xmpdiode", "pout": "xmpout",
    "bleed": "xmbleed_p", "nbias": "xmnbias", "rload": "xrload_p", "rfeed": "xrfeed",
    "rshift": "xrshift", "ccasc": "xccasc", "cnbias": "xcnbias",
}
# the mirror units are drawn as rows of 6 fingers, and the DAC bias as 2 units
PREAMP_DRAWING = {"mirror_fingers": 6, "nbias_units": 2}

LATCH_NETLIST = "netlist/kunslicer_latch.spice"
LATCH_DEVICES = {
    "tail": "XMtail", "pair": "XM1", "cross_n": "XM3", "cross_p": "XM5",
    "precharge_out": "XM7", "precharge_node": "XM9", "equalise": "XM11",
}


def netlist_sizes(path, devices):
    """w and l in um, and ng where given, of each role's device in a netlist."""
    params = {}
    for line in open(path):
        fields = line.split("$")[0].split()
        if fields:
            params[fields[0]] = dict(f.split("=", 1) for f in fields if "=" in f)
    sizes = {}
    for role, name in devices.items():
        if name not in params:
            raise ValueError("%s: no device %s" % (path, name))
        found = params[name]
        size = {key: float(found[key].rstrip("u")) for key in ("w", "l")}
        if "ng" in found:
            size["ng"] = int(found["ng"])
        sizes[role] = size
    return sizes


OUT = "build/layout"

# layers, from the kit's sg13g2.lyp
ACTIV = (1, 0)
POLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)

TRACK_PITCH = 0.42
SPINE_PITCH = 0.6
UNIT_GAP = 0.5
GATE = "gate:"


def um(value):
    return "%gu" % round(value, 3)


def unit(size, count):
    """One of count equal units of a device, same finger width."""
    return {"w": size["w"] / count, "l": size["l"], "ng": size["ng"] // count}


class Block:
    def __init__(self, layout, name, ports):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.ports = ports
        self.nets = []
        self.cache = {}
        self.spine_origin = -1.5

    def layer(self, spec):
        return self.layout.layer(spec[0], spec[1])

    def box(self, spec, x1, y1, x2, y2):
        self.cell.shapes(self.layer(spec)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def variant(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
            # KLayout carries on after a PCell error and leaves the cell empty
            if self.cache[key].bbox().empty():
                raise RuntimeError("PCell %s %s drew nothing" % (name, params))
        return self.cache[key]

    def pcell(self, name, params, x, y, rotation=0):
        child = self.variant(name, params)
        trans = pya.DCplxTrans(1.0, rotation, False, x, y)
        self.cell.insert(pya.DCellInstArray(child.cell_index(), trans))
        return child, trans

    def shapes_of(self, child, trans, spec):
        region = pya.Region(child.begin_shapes_rec(self.layer(spec))).merged()
        boxes = [trans * (pya.DBox(b.bbox()) * self.layout.dbu) for b in region.each()]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def via(self, bottom, top, x, y):
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": top,
                                 "vn_columns": 1, "vn_rows": 1}, x, y)

    def net(self, name):
        if name not in self.nets:
            self.nets.append(name)

    # M1 stub from a terminal to its net's Metal2 track in the row
    def connect(self, row, key, x, low, high):
        net = key.split(":")[-1]
        self.net(net)
        y = row.tracks[key]
        self.box(METAL1, x - 0.08, min(low, y - 0.105), x + 0.08, max(high, y + 0.105))
        self.via("Metal1", "Metal2", x, y)
        low, high = row.reach.get(key, (x, x))
        row.reach[key] = (min(low, x), max(high, x))

    def spine_x(self, net):
        return self.spine_origin - SPINE_PITCH * self.nets.index(net)

    # Metal2 tracks out to the Metal3 spines, ports labelled on the spines
    def route(self, rows):
        spans = {}
        for row in rows:
            for key, (first, last) in row.reach.items():
                net = key.split(":")[-1]
                x = self.spine_x(net)
                y = row.tracks[key]
                left = min(x, first) - 0.145
                right = max(x, last) + 0.145
                # a track under its own spine is stretched to the Metal2 minimum area
                grow = max(0.0, 0.75 - (right - left)) / 2
                self.box(METAL2, left - grow, y - 0.1, right + grow, y + 0.1)
                self.via("Metal2", "Metal3", x, y)
                low, high = spans.get(net, (y, y))
                spans[net] = (min(low, y), max(high, y))
        for net, (low, high) in spans.items():
            high = max(high, low + 0.6)
            x = self.spine_x(net)
            self.box(METAL3, x - 0.1, low - 0.1, x + 0.1, high + 0.1)
            if net in self.ports:
                self.box(METAL3_PIN, x - 0.1, low - 0.1, x + 0.1, high + 0.1)
                middle = pya.DPoint(x, (low + high) / 2)
                for spec in (METAL3_PIN, METAL3_TEXT):
                    self.cell.shapes(self.layer(spec)).insert(
                        pya.DText(net, pya.DTrans(middle.x, middle.y)))
        return spans


def mos_params(size):
    return {"w": um(size["w"]), "l": um(size["l"]), "ng": str(size["ng"])}



class Row:
    """Devices side by side on one baseline, with one Metal2 track per net."""

    def __init__(self, block, y, offsets, x=0.0):
        self.block = block
        self.y = y
        self.x = x
        self.tracks = {net: y + offset for net, offset in offsets.items()}
        self.reach = {}
        self.implant = []
        self.top = max(self.tracks.values()) + 0.105
        self.bottom = min(self.tracks.values()) - 0.105

    def mos(self, kind, size, drain, gate, source):
        block = self.block
        params = mos_params(size)
        child, trans = block.pcell(kind, params, self.x, self.y)
        strips = block.shapes_of(child, trans, METAL1)
        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            block.connect(self, net, strip.center().x, strip.bottom, strip.top)

        # gate bar under the fingers, one contact a finger
        fingers = block.shapes_of(child, trans, POLY)
        left = fingers[0].left
        right = fingers[-1].right
        bar = self.y - 0.33
        block.box(POLY, left, self.y - 0.48, right, self.y - 0.15)
        for finger in fingers:
            block.via("GatPoly", "Metal1", finger.center().x, bar)
        # a lone finger's bar is stretched to the Metal1 minimum area
        middle = (left + right) / 2
        block.box(METAL1, min(fingers[0].center().x - 0.13, middle - 0.3), bar - 0.08,
                  max(fingers[-1].center().x + 0.13, middle + 0.3), bar + 0.08)
        block.connect(self, GATE + gate, middle, bar - 0.08, bar + 0.08)
        if kind == "pmos":
            self.implant.extend(block.shapes_of(child, trans, PSD))

        active = block.shapes_of(child, trans, ACTIV)
        self.x = max(b.right for b in active) + UNIT_GAP
        self.top = max(self.top, fingers[0].top)
        return child

    def gap(self, width):
        self.x += width

    def tap(self, kind, net, width=1.0):
        child, trans = self.block.pcell(kind, {"w": um(width), "l": um(1.0)}, self.x + 0.4, self.y)
        metal = self.block.shapes_of(child, trans, METAL1)[0]
        self.block.connect(self, net, metal.center().x, metal.bottom, metal.top)
        self.x += width + 1.2


def resistor(block, row, size, bottom_net, top_net):
    params = {"w": um(size["w"]), "l": um(size["l"]), "b": "0"}
    child, trans = block.pcell("rppd", params, row.x + 0.2, row.y)
    pads = sorted(block.shapes_of(child, trans, METAL1), key=lambda b: b.bottom)
    block.connect(row, bottom_net, pads[0].center().x, pads[0].bottom, pads[0].top)
    block.connect(row, top_net, pads[-1].center().x, pads[-1].bottom, pads[-1].top)
    row.x += size["w"] + 1.4


def resistor_flat(block, row, size, left_net, right_net):
    # lying along x, pads at both ends above their tracks
    params = {"w": um(size["w"]), "l": um(size["l"]), "b": "0"}
    child, trans = block.pcell("rppd", params, row.x + size["l"] + 0.62, row.y, 90)
    pads = sorted(block.shapes_of(child, trans, METAL1), key=lambda b: b.left)
    for pad, net in ((pads[0], left_net), (pads[-1], right_net)):
        block.connect(row, net, pad.center().x, pad.bottom, pad.top)
    row.x += size["l"] + 1.4


def landing(block, top, x, y):
    block.via("Metal2", top, x, y)
    for spec in (METAL3, METAL4):
        block.box(spec, x - 0.145, y - 0.3, x + 0.145, y + 0.3)


def capacitor(block, row, size, top_net, bottom_net):
    # top plate on TopMetal1, bottom plate on Metal5, both brought down to the tracks below
    params = {"w": um(size["w"]), "l": um(size["l"])}
    x = row.x + 0.6
    block.pcell("cmim", params, x, row.y)
    plate_x = x + 1.0
    block.box(METAL5, plate_x - 0.3, row.tracks[bottom_net], plate_x + 0.3, row.y)
    landing(block, "Metal5", plate_x, row.tracks[bottom_net])
    block.net(bottom_net)
    row.reach[bottom_net] = (min(row.reach.get(bottom_net, (plate_x, plate_x))[0], plate_x), plate_x)
    top_x = x + size["w"] - 1.2
    block.box(TOPMETAL1, top_x - 0.82, row.tracks[top_net], top_x + 0.82, row.y + 1.5)
    landing(block, "TopMetal1", top_x, row.tracks[top_net])
    block.net(top_net)
    row.reach[top_net] = (min(row.reach.get(top_net, (top_x, top_x))[0], top_x), top_x)
    row.x += size["w"] + 1.8


def tap_strip(block, y, left, right, ring_x):
    """Substrate tie across the block, its Metal1 run out to the ring."""
    child, trans = block.pcell("ptap1", {"w": um(right - left), "l": um(0.6)}, left, y)
    metal = block.shapes_of(child, trans, METAL1)[0]
    block.box(METAL1, ring_x, metal.bottom, metal.left + 0.01, metal.top)
    return y + 0.6


def guard_ring(block, left, bottom, right, top, net):
    """The ring, with its top and bottom sides taken to the net's spine."""
    width = ring(block, left, bottom, right, top)
    spine = block.spine_x(net)
    for y in (bottom + width / 2, top - width / 2):
        block.via("Metal1", "Metal3", spine, y)
        block.box(METAL2, spine - 0.145, y - 0.3, spine + 0.145, y + 0.3)
    return [(bottom + width / 2), (top - width / 2)]


def tracks(drains=(), gates=(), above=0.0):
    """Track offsets: drains upward from the baseline, gates downward under the gate bar."""
    offsets = {}
    for index, net in enumerate(drains):
        offsets[net] = above + 0.2 + TRACK_PITCH * index
    for index, net in enumerate(gates):
        offsets[GATE + net] = -0.33 - TRACK_PITCH * index
    return offsets


class Floor:
    """Rows stacked upward, a substrate tie strip between neighbours."""

    def __init__(self, block):
        self.block = block
        self.rows = []
        self.strips = []
        self.y = 2.5

    def row(self, offsets, x=0.0):
        row = Row(self.block, self.y - min(offsets.values()) + 0.105, offsets, x)
        self.rows.append(row)
        return row

    def close(self, row, height=None, tie=True):
        top = row.top if height is None else max(row.top, height)
        if tie:
            self.strips.append(top + 0.6)
            self.y = top + 0.6 + 0.6 + 0.8
        else:
            self.y = top + 0.8

    def well(self, row, start):
        """NWell over a PMOS row and its tie, one pSD over all its devices."""
        block = self.block
        block.box(NWELL, start - 0.8, row.bottom - 0.3, row.x, row.top + 0.6)
        implant = pya.DBox()
        for shape in row.implant:
            implant += shape
        block.box(PSD, implant.left, implant.bottom, implant.right, implant.top)
        self.y = row.top + 0.6 + 1.2

    def finish(self):
        return finish(self.block, self.rows, self.strips, self.y)


def placed(row, pattern, devices):
    for letter in pattern:
        kind, size, drain, gate, source = devices[letter]
        row.mos(kind, size, drain, gate, source)


METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
INPUT_WIDTH = 0.2


def lift(block, row, key, x):
    """Take a gate from its Metal1 stub up to Metal4, with no Metal2 track or spine."""
    row.reach.pop(key)
    y = row.tracks[key]
    block.via("Metal2", "Metal4", x, y)
    # the via pads alone are below the Metal2 and Metal3 minimum area
    for spec in (METAL2, METAL3):
        block.box(spec, x - 0.375, y - 0.1, x + 0.375, y + 0.1)
    return y


def input_line(block, net, points, join_x):
    """Metal4 lines through a net's gate lifts, joined at one end and labelled there."""
    rows = sorted(set(y for _, y in points))
    for y in rows:
        xs = [x for x, level in points if level == y] + [join_x]
        block.box(METAL4, min(xs) - 0.145, y - INPUT_WIDTH / 2, max(xs) + 0.145, y + INPUT_WIDTH / 2)
    low, high = rows[0] - INPUT_WIDTH / 2, rows[-1] + INPUT_WIDTH / 2
    block.box(METAL4, join_x - 0.1, low, join_x + 0.1, high)
    block.box(METAL4_PIN, join_x - 0.1, low, join_x + 0.1, high)
    middle = pya.DPoint(join_x, (rows[0] + rows[-1]) / 2)
    for spec in (METAL4_PIN, METAL4_TEXT):
        block.cell.shapes(block.layer(spec)).insert(pya.DText(net, pya.DTrans(middle.x, middle.y)))


METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)

# cascode stacked on a pair unit: active gap, gate contact offset from the pair drain
STACK_GAP = 0.95
GATE_OFFSET = 0.43


def strip_centres(block, kind, size, x, y):
    child = block.variant(kind, mos_params(size))
    trans = pya.DCplxTrans(1.0, 0, False, x, y)
    return [b.center().x for b in block.shapes_of(child, trans, METAL1)]


def local_track(block, net, y, left, right, label=False):
    """Metal2 track that stays inside the block, with no spine."""
    block.box(METAL2, left - 0.145, y - 0.1, right + 0.145, y + 0.1)
    if label:
        block.box(METAL2_PIN, left - 0.145, y - 0.1, right + 0.145, y + 0.1)
        for spec in (METAL2_PIN, METAL2_TEXT):
            block.cell.shapes(block.layer(spec)).insert(
                pya.DText(net, pya.DTrans((left + right) / 2, y)))


def drop(block, x, low, high):
    block.box(METAL1, x - 0.08, low, x + 0.08, high)


def cascode_on(block, size, drain_x, pair_top):
    """Cascode unit right above a pair unit, its source strip on the pair's drain strip.

    The gate is contacted below the active, beside the drain run, so that the run stays
    one straight Metal1 strip. Returns the gate contact and the cascode drain strip."""
    base = pair_top + STACK_GAP
    strips = strip_centres(block, "nmos", size, 0.0, 0.0)
    x = drain_x - strips[0]
    block.pcell("nmos", mos_params(size), x, base)
    drop(block, drain_x, pair_top, base)

    # gate poly brought down to a contact clear of the pair's poly
    fingers = block.shapes_of(block.variant("nmos", mos_params(size)),
                              pya.DCplxTrans(1.0, 0, False, x, base), POLY)
    gate_x = drain_x + GATE_OFFSET
    contact_y = pair_top + 0.59
    block.box(POLY, fingers[0].left, pair_top + 0.38, gate_x + 0.15, base - 0.15)
    block.via("GatPoly", "Metal1", gate_x, contact_y)
    # the contact pads alone are below the Metal1 minimum area
    block.box(METAL1, gate_x - 0.145, contact_y - 0.16, gate_x + 0.145, contact_y + 0.16)
    block.via("Metal1", "Metal2", gate_x, contact_y)
    return gate_x, contact_y, x + strips[1], base + size["w"]


def tied_dummy(block, row, size):
    """NMOS dummy with its strips run down into the gate bar, all on the vss gate track."""
    child, trans = block.pcell("nmos", mos_params(size), row.x, row.y)
    strips = block.shapes_of(child, trans, METAL1)
    fingers = block.shapes_of(child, trans, POLY)
    bar = row.y - 0.33
    block.box(POLY, fingers[0].left, row.y - 0.48, fingers[-1].right, row.y - 0.15)
    for finger in fingers:
        block.via("GatPoly", "Metal1", finger.center().x, bar)
    block.box(METAL1, strips[0].left, bar - 0.08, strips[-1].right, bar + 0.08)
    for strip in strips:
        block.box(METAL1, strip.left, bar, strip.right, strip.bottom + 0.01)
    block.connect(row, GATE + "vss", (strips[0].left + strips[-1].right) / 2, bar - 0.08, bar + 0.08)
    active = block.shapes_of(child, trans, ACTIV)
    row.x = max(b.right for b in active) + UNIT_GAP


def preamp(layout):
    size = dict(netlist_sizes(PREAMP_NETLIST, PREAMP_DEVICES), **PREAMP_DRAWING)
    block = Block(layout, "kunslicer_preamp",
                  ["inp", "inn", "outp", "outn", "ibias", "nbias", "vdd", "vss"])
    # Spines from the block outward. drain_n, drain_p, outp and outn stay inside the
    # pair and cascode columns, and the inputs go up to Metal4, so none of them has a spine.
    for net in ["vss", "casc", "vdd", "nbias", "ibias", "tail", "replica", "pmirror"]:
        block.net(net)
    floor = Floor(block)

    # Bias mirror of the DAC, long fingers. The cascode bias replica sits ahead of the
    # first unit, next to the spines, so that its tracks do not run over the mirror.
    for index in range(size["nbias_units"]):
        if index == 0:
            row = floor.row(tracks(["vss", "nbias", "replica", "casc"], ["nbias", "casc"]))
            row.mos("nmos", size["replica"], "casc", "casc", "replica")
            row.gap(1.0)
        else:
            row = floor.row(tracks(["vss", "nbias"], ["nbias"]))
        row.mos("nmos", unit(size["nbias"], size["nbias_units"]), "nbias", "nbias", "vss")
        floor.close(row)

    # level shift of the cascode bias
    row = floor.row({"replica": -1.0, "tail": -1.42})
    resistor_flat(block, row, size["rshift"], "replica", "tail")
    floor.close(row, row.y + 0.5)

    # tail mirror, reference units spread through the tail units
    fingers = size["mirror_fingers"]
    tail_unit = unit(size["tail"], size["tail"]["ng"] // fingers)
    ref_unit = unit(size["ref"], size["ref"]["ng"] // fingers)
    dummy = {"w": tail_unit["w"] / fingers, "l": tail_unit["l"], "ng": 1}
    for pattern in ("DTTRTTRTTD", "DTRTSTTRTD"):
        row = floor.row(tracks(["vss", "tail", "ibias", "pmirror"], ["ibias", "vss"]))
        for letter in pattern:
            if letter == "T":
                row.mos("nmos", tail_unit, "tail", "ibias", "vss")
            elif letter == "R":
                row.mos("nmos", ref_unit, "ibias", "ibias", "vss")
            elif letter == "S":
                row.mos("nmos", size["split"], "pmirror", "ibias", "vss")
            else:
                row.mos("nmos", dummy, "vss", "vss", "vss")
        floor.close(row)

    # PMOS mirror of the DAC bias
    floor.y += 1.0
    row = floor.row(tracks(["vdd", "pmirror", "nbias"], ["pmirror", "vdd"]))
    start = row.x
    dummy_p = {"w": size["pmirror"]["w"], "l": size["pmirror"]["l"], "ng": 1}
    row.mos("pmos", dummy_p, "vdd", "vdd", "vdd")
    row.mos("pmos", size["pmirror"], "pmirror", "pmirror", "vdd")
    row.mos("pmos", size["pout"], "nbias", "pmirror", "vdd")
    row.mos("pmos", dummy_p, "vdd", "vdd", "vdd")
    row.gap(0.6)
    row.tap("ntap1", "vdd", 1.0)
    floor.well(row, start)

    # Input pair ABBA between dummies, each unit under its own cascode, and a tap and bleed
    # pair in a well at each end, drawn alike, so that the two drain tracks come out exactly
    # as long. Over the pair run only the drain tracks, far apart, with tail between them,
    # which is quiet for a differential signal. The dummies are tied through their gate
    # bars, and each bleed pair has its own vdd track, the right one taken up to the load
    # supply on Metal3.
    pair_unit = unit(size["pair"], 2)
    pair_dummy = {"w": pair_unit["w"] / pair_unit["ng"], "l": pair_unit["l"], "ng": 1}
    cascode_unit = unit(size["cascode"], size["cascode"]["ng"])
    bleed_unit = unit(size["bleed"], size["bleed"]["ng"])
    offsets = {"drain_n": 0.2, "left:vdd": 0.7, "tail": 1.2, "right:vdd": 1.7, "drain_p": 2.2,
               GATE + "inp": -0.33, GATE + "vss": -0.8, GATE + "inn": -1.3, GATE + "pmirror": -1.9}
    row = floor.row(offsets)
    pair_top = row.y + pair_unit["w"] / pair_unit["ng"]

    def bleeds(supply):
        """Tap and bleed pair, the sources outside."""
        # The kit grows a buried layer under wide wells; a well edge 0.7 um past the tap
        # keeps its union with the tap's own buried layer 1 um wide (NBL.a).
        well_left = row.x + 0.4 - 0.7
        row.tap("ntap1", supply, 1.0)
        row.x -= 0.4
        first = len(row.implant)
        row.mos("pmos", bleed_unit, "drain_n", "pmirror", supply)
        row.mos("pmos", bleed_unit, supply, "pmirror", "drain_p")
        implant = pya.DBox()
        for shape in row.implant[first:]:
            implant += shape
        block.box(PSD, implant.left, implant.bottom, implant.right, implant.top)
        block.box(NWELL, well_left, row.y - 0.31, row.x - UNIT_GAP + 0.31,
                  row.y + bleed_unit["w"] + 0.31)

    row.x = 0.7
    bleeds("left:vdd")
    row.gap(0.8)

    lifts = {"inp": [], "inn": []}
    columns = []
    pair_left = row.x
    for letter in "DABBAD":
        if letter == "D":
            tied_dummy(block, row, pair_dummy)
            continue
        net = "inp" if letter == "A" else "inn"
        drain = "drain_n" if letter == "A" else "drain_p"
        drain_x = strip_centres(block, "nmos", pair_unit, row.x, row.y)[1]
        row.mos("nmos", pair_unit, drain, net, "tail")
        x = row.reach[GATE + net][0]
        lifts[net].append((x, lift(block, row, GATE + net, x)))
        columns.append((letter, cascode_on(block, cascode_unit, drain_x, pair_top)))
    pair_right = row.x - UNIT_GAP
    row.gap(1.0)
    bleeds("right:vdd")
    right_supply = row.reach.pop("right:vdd")
    local_track(block, "vdd", row.tracks["right:vdd"], *right_supply)
    riser_x = right_supply[1]
    supply_y = row.tracks["right:vdd"]
    block.via("Metal2", "Metal3", riser_x, supply_y)

    input_line(block, "inp", lifts["inp"], pair_left - 0.6)
    input_line(block, "inn", lifts["inn"], pair_right + 0.6)

    # drain tracks, no spines
    for net in ("drain_n", "drain_p"):
        low, high = row.reach.pop(net)
        local_track(block, net, row.tracks[net], low, high)

    # cascode gates on one track in the gap between pair and cascodes
    gate_xs = [gate_x for _, (gate_x, _, _, _) in columns]
    row.tracks["gap:casc"] = columns[0][1][1]
    row.reach["gap:casc"] = (min(gate_xs), max(gate_xs))

    # Outputs straight up from the cascode drains to two tracks, the loads standing on
    # them. Both tracks span the same columns, so that outp and outn match.
    cascode_top = columns[0][1][3]
    out_y = {"outn": cascode_top + 0.35, "outp": cascode_top + 1.61}
    drains = {"outn": [], "outp": []}
    for letter, (_, _, drain_x, _) in columns:
        net = "outn" if letter == "A" else "outp"
        drains[net].append(drain_x)
        drop(block, drain_x, cascode_top, out_y[net] + 0.105)
        block.via("Metal1", "Metal2", drain_x, out_y[net])
    left = min(drains["outn"] + drains["outp"])
    right = max(drains["outn"] + drains["outp"])
    for net in ("outn", "outp"):
        local_track(block, net, out_y[net], left, right, label=True)
    floor.close(row, out_y["outp"] + 0.105, tie=False)

    # loads over the first two columns (outn, then outp), feed resistor at the left end
    # the bottom pads clear the via pads of the outp track by the Metal1 space
    load_y = out_y["outp"] + 0.8
    load_top = size["rload"]["l"] + 0.48
    feed_top = size["rfeed"]["l"] + 0.48
    row = Row(block, load_y, {"load:vdd": load_top, "feed:vdd": feed_top, "feed:casc": -0.28}, 0.0)
    floor.rows.append(row)
    resistor(block, row, size["rfeed"], "feed:casc", "feed:vdd")
    params = {"w": um(size["rload"]["w"]), "l": um(size["rload"]["l"]), "b": "0"}
    for net, drain_x in (("outn", drains["outn"][0]), ("outp", drains["outp"][0])):
        child, trans = block.pcell("rppd", params, drain_x - size["rload"]["w"] / 2, load_y)
        pads = sorted(block.shapes_of(child, trans, METAL1), key=lambda b: b.bottom)
        drop(block, drain_x, out_y[net] - 0.105, pads[0].bottom + 0.01)
        block.connect(row, "load:vdd", drain_x, pads[-1].bottom, pads[-1].top)

    # right bleed pair's supply riser
    low, _ = row.reach["load:vdd"]
    row.reach["load:vdd"] = (low, riser_x)
    riser_top = row.tracks["load:vdd"]
    block.via("Metal2", "Metal3", riser_x, riser_top)
    block.box(METAL3, riser_x - 0.1, supply_y - 0.1, riser_x + 0.1, riser_top + 0.1)
    floor.close(row)

    # bypass capacitors, tracks below
    row = floor.row({"vss": -1.4, "casc": -2.6, "nbias": -3.8})
    capacitor(block, row, size["ccasc"], "casc", "vss")
    capacitor(block, row, size["cnbias"], "nbias", "vss")
    floor.close(row, row.y + size["ccasc"]["l"] + 0.6)
    return floor.finish()


def label(block, metal, net, x1, y1, x2, y2):
    pin, text = {METAL1: ((8, 2), (8, 25)), METAL2: ((10, 2), (10, 25)), METAL3: (METAL3_PIN, METAL3_TEXT)}[metal]
    block.box(pin, x1, y1, x2, y2)
    middle = pya.DPoint((x1 + x2) / 2, (y1 + y2) / 2)
    for spec in (pin, text):
        block.cell.shapes(block.layer(spec)).insert(pya.DText(net, pya.DTrans(middle.x, middle.y)))


class Half:
    """One side of the latch, drawn in the left side's coordinates and mirrored for the right."""

    def __init__(self, block, mirror, nets, node_y, out_y, gate_y):
        self.block = block
        self.mirror = mirror
        self.out, self.other, self.node = nets
        self.node_y = node_y
        self.out_y = out_y
        self.gate_y = gate_y

    def box(self, spec, x1, y1, x2, y2):
        self.block.box(spec, self.mirror * x1, y1, self.mirror * x2, y2)

    def via(self, bottom, top, x, y):
        self.block.via(bottom, top, self.mirror * x, y)

    def m1(self, x, y1, y2):
        self.box(METAL1, x - 0.08, y1, x + 0.08, y2)

    def m2(self, x1, x2, y):
        self.box(METAL2, x1 - 0.145, y - 0.1, x2 + 0.145, y + 0.1)

    def mos(self, kind, size, left, y):
        block = self.block
        child = block.variant(kind, mos_params(size))
        width = block.shapes_of(child, pya.DCplxTrans(), ACTIV)[0].width()
        x = left if self.mirror > 0 else -left - width
        child, trans = block.pcell(kind, mos_params(size), x, y)
        strips = sorted(self.mirror * b.center().x for b in block.shapes_of(child, trans, METAL1))
        fingers = sorted(tuple(sorted((self.mirror * b.left, self.mirror * b.right)))
                         for b in block.shapes_of(child, trans, POLY))
        return strips, fingers, width

    def clock_gate(self, finger, top, clock_y):
        self.box(POLY, finger[0], top, finger[1], clock_y + 0.15)
        middle = (finger[0] + finger[1]) / 2
        self.via("GatPoly", "Metal1", middle, clock_y)
        self.box(METAL1, middle - 0.25, clock_y - 0.105, middle + 0.25, clock_y + 0.105)
        self.via("Metal1", "Metal2", middle, clock_y)
        return middle

    def width(self, kind, size):
        child = self.block.variant(kind, mos_params(size))
        return self.block.shapes_of(child, pya.DCplxTrans(), ACTIV)[0].width()

    def offsets(self, kind, size):
        child = self.block.variant(kind, mos_params(size))
        return [b.center().x for b in self.block.shapes_of(child, pya.DCplxTrans(), METAL1)]

    def draw(self, size, levels, pair_drains, equaliser_strip):
        near, far = pair_drains

        # cross-coupled NMOS, inner strip straight over the near pair drain
        left = near - self.offsets("nmos", size["cross_n"])[-1]
        strips, cross_fingers, _ = self.mos("nmos", size["cross_n"], left, levels["cross"])
        outer, column, inner = strips
        top = levels["cross_top"]

        # internal node on one short Metal2 track
        self.m1(near, levels["pair_top"], levels["cross"])
        self.m1(outer, self.node_y - 0.105, levels["cross"])
        self.m1(far, levels["pair_top"], self.node_y + 0.105)
        for x in (outer, near, far):
            self.via("Metal1", "Metal2", x, self.node_y)
        self.m2(outer, far, self.node_y)

        # cross-coupled PMOS over the NMOS
        pmos_y = levels["pmos"]
        left_p = column - self.offsets("pmos", size["cross_p"])[1]
        pull_up, pull_up_fingers, _ = self.mos("pmos", size["cross_p"], left_p, pmos_y)
        pull_up_top = pmos_y + size["cross_p"]["w"] / size["cross_p"]["ng"]

        # gate bars on both devices, joined in poly along the inner finger
        gate_x = inner
        bars = ((cross_fingers, top + 0.31), (pull_up_fingers, pmos_y - 0.31))
        link = cross_fingers[-1]
        for fingers, y in bars:
            self.box(POLY, fingers[0][0], y - 0.15, link[1], y + 0.15)
        self.box(POLY, link[0], bars[0][1], link[1], bars[1][1])
        self.box(POLY, link[0], self.gate_y - 0.15, gate_x + 0.15, self.gate_y + 0.15)
        self.via("GatPoly", "Metal1", gate_x, self.gate_y)
        self.box(METAL1, gate_x - 0.145, self.gate_y - 0.16, gate_x + 0.145, self.gate_y + 0.16)
        self.via("Metal1", "Metal2", gate_x, self.gate_y)

        # output on Metal1 up the column, one Metal2 hop across to the other side's gates
        self.m1(column, top, pmos_y)
        self.via("Metal1", "Metal2", column, self.out_y)
        self.m2(column, -gate_x, self.out_y)
        label(self.block, METAL1, self.out, *self.pin_box(column - 0.08, top, column + 0.08, top + 0.3))

        # output precharge stacked on the pull-up, drains and supplies on common lines
        precharge_y = levels["precharge"]
        left_o = column - self.offsets("pmos", size["precharge_out"])[1]
        out_strips, out_fingers, _ = self.mos("pmos", size["precharge_out"], left_o, precharge_y)
        assert abs(out_strips[0] - pull_up[0]) < 0.001
        self.m1(column, pull_up_top, precharge_y)
        self.m1(pull_up[0], pull_up_top, precharge_y)
        for x in (column, equaliser_strip):
            self.via("Metal1", "Metal2", x, levels["out"])
        self.m2(column, equaliser_strip, levels["out"])

        # node precharge beside the pull-up, reached by a short jog
        node_left = left_p - 0.3 - self.width("pmos", size["precharge_node"])
        node_strips, node_fingers, _ = self.mos("pmos", size["precharge_node"], node_left, pmos_y)
        jog = top + 0.2
        self.m1(outer, top, jog + 0.08)
        self.box(METAL1, node_strips[1] - 0.08, jog - 0.08, outer + 0.08, jog + 0.08)
        self.m1(node_strips[1], jog - 0.08, pmos_y)

        # supply vias, clock gates
        for x in (pull_up[0], pull_up[2], node_strips[0]):
            self.via("Metal1", "Metal2", x, levels["vdd"])
        clock_y = levels["clock"]
        self.clock_gate(out_fingers[0], precharge_y + size["precharge_out"]["w"] + 0.1, clock_y)
        outermost = self.clock_gate(node_fingers[0], pmos_y + size["precharge_node"]["w"] + 0.1, clock_y)

        # well tie
        tap_left = node_left - 0.8 - 1.0
        x = tap_left if self.mirror > 0 else -tap_left - 1.0
        self.block.pcell("ntap1", {"w": um(1.0), "l": um(1.0)}, x, pmos_y)
        tap_x = tap_left + 0.5
        self.via("Metal1", "Metal2", tap_x, levels["vdd"])
        return tap_left, tap_x, outermost

    def pin_box(self, x1, y1, x2, y2):
        return (min(self.mirror * x1, self.mirror * x2), y1, max(self.mirror * x1, self.mirror * x2), y2)


def ring(block, left, bottom, right, top):
    """ptap1 guard ring, Metal1 down both sides."""
    width = 0.8
    pieces = [
        (left, bottom, right, bottom + width),
        (left, top - width, right, top),
        (left, bottom + width + 0.4, left + width, top - width - 0.4),
        (right - width, bottom + width + 0.4, right, top - width - 0.4),
    ]
    for x1, y1, x2, y2 in pieces:
        block.pcell("ptap1", {"w": um(x2 - x1), "l": um(y2 - y1)}, x1, y1)
    for x1, x2 in ((left, left + width), (right - width, right)):
        block.box(METAL1, x1 + 0.1, bottom + 0.1, x2 - 0.1, top - 0.1)
    return width


def latch(layout):
    size = netlist_sizes(LATCH_NETLIST, LATCH_DEVICES)
    block = Block(layout, "kunslicer_latch", [])

    # rows from the bottom, the centre line at x = 0
    tail_y = 2.0
    tail_top = tail_y + size["tail"]["w"] / size["tail"]["ng"]
    pair_y = tail_top + 1.6
    pair_top = pair_y + size["pair"]["w"] / size["pair"]["ng"]
    cross_y = pair_top + 1.15
    cross_top = cross_y + size["cross_n"]["w"] / size["cross_n"]["ng"]
    pmos_y = cross_top + 2.3
    precharge_y = pmos_y + size["cross_p"]["w"] / size["cross_p"]["ng"] + 0.6
    levels = {"pair_top": pair_top, "cross": cross_y, "cross_top": cross_top, "pmos": pmos_y,
              "vdd": pmos_y + 0.2, "out": pmos_y + 1.05, "precharge": precharge_y,
              "clock": precharge_y + size["precharge_out"]["w"] + 0.33}

    # clocked tail, gate bar below, drains joined over the device
    child = block.variant("nmos", mos_params(size["tail"]))
    width = block.shapes_of(child, pya.DCplxTrans(), ACTIV)[0].width()
    child, trans = block.pcell("nmos", mos_params(size["tail"]), -width / 2, tail_y)
    tail_strips = [b.center().x for b in block.shapes_of(child, trans, METAL1)]
    fingers = block.shapes_of(child, trans, POLY)
    clock_bar = tail_y - 0.33
    block.box(POLY, fingers[0].left, tail_y - 0.48, fingers[-1].right, tail_y - 0.15)
    for finger in fingers:
        block.via("GatPoly", "Metal1", finger.center().x, clock_bar)
    block.box(METAL1, fingers[0].center().x - 0.13, clock_bar - 0.08, fingers[-1].center().x + 0.13, clock_bar + 0.08)
    block.via("Metal1", "Metal3", 0.0, clock_bar)
    block.box(METAL2, -0.4, clock_bar - 0.1, 0.4, clock_bar + 0.1)
    tail_track = tail_top - 0.5
    for x in tail_strips[1::2]:
        block.box(METAL1, x - 0.08, tail_top, x + 0.08, pair_y)
        block.via("Metal1", "Metal2", x, tail_track)

    # input pair in one diffusion, AABBAABB, one gate bar a unit
    both = {"w": 2 * size["pair"]["w"], "l": size["pair"]["l"], "ng": 2 * size["pair"]["ng"]}
    child = block.variant("nmos", mos_params(both))
    width = block.shapes_of(child, pya.DCplxTrans(), ACTIV)[0].width()
    child, trans = block.pcell("nmos", mos_params(both), -width / 2, pair_y)
    pair_strips = [b.center().x for b in block.shapes_of(child, trans, METAL1)]
    fingers = block.shapes_of(child, trans, POLY)
    for x in tail_strips[1::2]:
        assert min(abs(x - strip) for strip in pair_strips[::2]) < 0.001

    # outer pair sources down to the tail's track, outside the tail
    for x in (pair_strips[0], pair_strips[-1]):
        block.box(METAL1, x - 0.08, tail_track - 0.105, x + 0.08, pair_y)
        block.via("Metal1", "Metal2", x, tail_track)
    block.box(METAL2, pair_strips[0] - 0.145, tail_track - 0.1, pair_strips[-1] + 0.145, tail_track + 0.1)

    # Both inputs are contacted at the same height under the pair and go down to their lines
    # on Metal1. With inp's contacts nearer the pair, dp took 0.1 fF more from inp than dn from
    # inn, and the latch decided faster one way than the other.
    contact_y = pair_y - 0.33
    lines = {"inp": (pair_y - 0.85, []), "inn": (pair_y - 1.3, [])}
    for index in range(0, len(fingers), 2):
        net = "inp" if index % 4 == 0 else "inn"
        y, contacts = lines[net]
        first, second = fingers[index], fingers[index + 1]
        block.box(POLY, first.left, contact_y - 0.15, second.right, contact_y + 0.15)
        x = pair_strips[index + 1]
        block.via("GatPoly", "Metal1", x, contact_y)
        block.box(METAL1, x - 0.23, contact_y - 0.105, x + 0.23, contact_y + 0.105)
        block.box(METAL1, x - 0.08, y - 0.105, x + 0.08, contact_y)
        block.via("Metal1", "Metal2", x, y)
        contacts.append(x)
    for net, (y, contacts) in lines.items():
        block.box(METAL2, contacts[0] - 0.145, y - 0.1, contacts[-1] + 0.145, y + 0.1)
        label(block, METAL2, net, contacts[0] - 0.1, y - 0.1, contacts[0] + 0.1, y + 0.1)

    # equaliser on the centre line
    child = block.variant("pmos", mos_params(size["equalise"]))
    width = block.shapes_of(child, pya.DCplxTrans(), ACTIV)[0].width()
    child, trans = block.pcell("pmos", mos_params(size["equalise"]), -width / 2, pmos_y)
    equaliser = [b.center().x for b in block.shapes_of(child, trans, METAL1)]
    finger = block.shapes_of(child, trans, POLY)[0]
    clock_y = levels["clock"]
    block.box(POLY, finger.left, pmos_y + size["equalise"]["w"] + 0.1, finger.right, clock_y + 0.15)
    block.via("GatPoly", "Metal1", 0.0, clock_y)
    block.box(METAL1, -0.25, clock_y - 0.105, 0.25, clock_y + 0.105)
    block.via("Metal1", "Metal3", 0.0, clock_y)

    # The two sides are mirror images. Their node tracks and output crossings sit at two
    # heights, swapped between the sides, so every wire of one side has its twin on the other.
    # The crossings are 0.9 um apart because at minimum space they coupled the outputs by
    # 0.4 fF more. The upper one still takes extra load from the well edge, so both sit 0.3 um
    # below the middle of the gap, which brings the outputs within 0.03 fF of each other.
    middle = (cross_top + pmos_y) / 2 - 0.3
    sides = [Half(block, 1, ("outp_n", "outn_n", "dp"), pair_top + 0.35, middle + 0.45, middle - 0.45),
             Half(block, -1, ("outn_n", "outp_n", "dn"), pair_top + 0.8, middle - 0.45, middle + 0.45)]
    drains = {"dp": (pair_strips[1], pair_strips[5]), "dn": (-pair_strips[7], -pair_strips[3])}
    for side, strip in zip(sides, (equaliser[0], -equaliser[1])):
        tap_left, tap_x, clock_x = side.draw(size, levels, drains[side.node], strip)

    # clock up the centre line, supply across the PMOS row
    block.box(METAL3, -0.1, clock_bar - 0.1, 0.1, clock_y + 0.1)
    label(block, METAL3, "clk", -0.1, pair_y, 0.1, pair_y + 0.5)
    block.box(METAL2, clock_x - 0.145, clock_y - 0.1, -clock_x + 0.145, clock_y + 0.1)
    block.box(METAL2, tap_x - 0.145, levels["vdd"] - 0.1, -tap_x + 0.145, levels["vdd"] + 0.1)
    label(block, METAL2, "vdd", -0.1, levels["vdd"] - 0.1, 0.1, levels["vdd"] + 0.1)
    well_top = clock_y + 0.3
    block.box(NWELL, tap_left - 0.4, pmos_y - 0.35, -tap_left + 0.4, well_top)

    # guard ring, the tail's sources brought out to it on Metal2
    ring_left = tap_left - 1.8
    ring_top = well_top + 1.4
    ring(block, ring_left, 0.0, -ring_left, ring_top)
    vss_track = tail_y + 0.5
    for x in tail_strips[0::2]:
        block.via("Metal1", "Metal2", x, vss_track)
    for x in (ring_left + 0.4, -ring_left - 0.4):
        block.via("Metal1", "Metal2", x, vss_track)
    block.box(METAL2, ring_left + 0.255, vss_track - 0.1, -ring_left - 0.255, vss_track + 0.1)
    label(block, METAL1, "vss", ring_left + 0.2, 1.0, ring_left + 0.6, 1.4)
    return block


def finish(block, rows, strips, top):
    right = block.cell.dbbox().right + 1.5
    ring_left = min([0.0] + [block.spine_x(net) for net in block.nets]) - 2.5
    for strip in strips:
        tap_strip(block, strip, 0.0, right - 1.5, ring_left + 0.4)
    ring_y = guard_ring(block, ring_left, 0.0, right, top + 0.8, "vss")
    block.route(rows)
    x = block.spine_x("vss")
    block.box(METAL3, x - 0.1, ring_y[0] - 0.1, x + 0.1, ring_y[1] + 0.1)
    return block


def write(block, path):
    os.makedirs(OUT, exist_ok=True)
    keep = pya.SaveLayoutOptions()
    keep.add_cell(block.cell.cell_index())
    block.layout.write(path, keep)


def picture(path, png):
    view = pya.LayoutView()
    view.load_layout(path, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 640)


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
for build in (preamp, latch):
    block = build(layout)
    path = os.path.join(OUT, block.cell.name + ".gds")
    write(block, path)
    picture(path, os.path.join(OUT, block.cell.name + ".png"))
    print("%s: %.1f x %.1f um" % (block.cell.name, block.cell.dbbox().width(), block.cell.dbbox().height()))
