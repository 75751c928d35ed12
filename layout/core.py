# ==============================================================================
# core.py               core layout from the kit's PCells
# ==============================================================================

import os

import pya

# ------------------------------------------------------------------------------
# Sizes, as in circuit/core.spice
# ------------------------------------------------------------------------------
# name      kind     w (um)  l (um)  fingers

SIZES = {
    "m1":    ("nmos", 200.0, 0.13, 40),
    "m2":    ("nmos", 320.0, 0.13, 64),
    "m3":    ("nmos", 400.0, 0.13, 80),
    "m4":    ("nmos", 200.0, 0.13, 40),
    "m5":    ("nmos", 320.0, 0.13, 64),
    "m6":    ("nmos", 400.0, 0.13, 80),
    "r1":    ("nmos",  25.0, 0.13,  5),
    "r2":    ("nmos",  40.0, 0.13,  8),
    "r3":    ("nmos",  50.0, 0.13, 10),
    "w1":    ("nmos",  26.0, 0.13,  5),
    "w2":    ("nmos",  40.0, 0.13,  8),
    "unit":  ("pmos",  32.0, 0.5,   8),
    "tn":    ("nmos",   8.0, 0.13,  1),
    "tp":    ("pmos",  16.0, 0.13,  1),
    "off":   ("pmos",   1.0, 0.13,  1),
    "sw":    ("nmos", 154.0, 0.13, 22),
    "iso":   ("nmos",   4.0, 0.13,  2),
}

# bypass and damper caps, gate and damper resistors (um)
CAP_SIDE = 26.0
CAP_GAP = 9.0
CAP_RISE = 12.0
DAMPER_GAP = 5.0
DAMPER_RES = (1.0, 4.0)
ISO_BOX = 12.0
GATE_RES = (0.5, 19.4)

# units of each DAC bit, and their common-centroid places (row, column)
DAC_UNITS = (1, 2, 4, 8)
DAC_PLAN = (
    "2332",
    "3013",
    "31D3",
    "2332",
)

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "nBuLay":    (32, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

GRID = 0.005
VIA = 0.19
VIA_PITCH = 0.48
VIA_ENCLOSURE = 0.05
TOP_VIA = 0.42
TOP_VIA_PITCH = 0.84
CONTACT = 0.16
CONTACT_PITCH = 0.40

# The drain bus crosses every source strip of its device, so it is kept narrow
# to hold down the drain-to-source coupling that the extracted ports feel.
SOURCE_BUS = 0.6
GATE_BUS = 0.36
DRAIN_BUS = 0.6
DEVICE_GAP = 1.2
WIRE = 0.6
TRACK = 1.4
TAP = 0.5
TAP_MARGIN = 1.2
WELL_ENCLOSURE = 0.4
STRAP = 0.4
LINE = 0.4
LINE_PITCH = 1.0
SLOT = 2.8
ROW_GAP = 1.8
# The I and Q port lines run side by side on Metal5 under the row. At 2 um apart
# they coupled 3.9 fF between the pairs, a path that the block cascade of the
# code table cannot see; at 6 um it is 0.9 fF.
PORT_STEP = 6.0
PAIR_I = ("m1", "m2", "m3", "m4", "m5", "m6")
PAIR_Q = PAIR_I

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def layer(name, purpose=0):
    number, datatype = LAYERS[name]
    return layout.layer(number, purpose if purpose else datatype)


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
# Every helper draws in local coordinates, moved by the transformation t.

def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, t, name, left, bottom, right, top):
    left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))
    shape = pya.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
    cell.shapes(layer(name)).insert(t * shape)
    return shape


def cut_array(cell, t, name, area, size, pitch, enclosure):
    columns = max(1, int((area.width() - 2 * enclosure - size) / pitch + 1e-6) + 1)
    rows = max(1, int((area.height() - 2 * enclosure - size) / pitch + 1e-6) + 1)
    x0 = snap(area.center().x - ((columns - 1) * pitch + size) / 2)
    y0 = snap(area.center().y - ((rows - 1) * pitch + size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = round(x0 + column * pitch, 3)
            y = round(y0 + row * pitch, 3)
            box(cell, t, name, x, y, x + size, y + size)


def stack(cell, t, area, bottom, top):
    """Metal pads on every level from bottom to top, with vias between."""
    low = METALS.index(bottom)
    high = METALS.index(top)
    for level in range(low, high + 1):
        box(cell, t, METALS[level], area.left, area.bottom, area.right, area.top)
    for level in range(low, high):
        if CUTS[level] == "TopVia1":
            cut_array(cell, t, "TopVia1", area, TOP_VIA, TOP_VIA_PITCH, 0.42)
        else:
            cut_array(cell, t, CUTS[level], area, VIA, VIA_PITCH, VIA_ENCLOSURE)


def label(cell, t, name, metal, area):
    pin = layer(metal, 2)
    centre = t * area.center()
    cell.shapes(layer(metal)).insert(t * area)
    cell.shapes(pin).insert(t * area)
    cell.shapes(pin).insert(pya.DText(name, pya.DTrans(centre.x, centre.y)))


def tap_ring(cell, t, area, kind="p"):
    """Substrate (p) or well (n) tie around area, Metal1 on top."""
    area = pya.DBox(*(snap(value) for value in (area.left, area.bottom, area.right, area.top)))
    outer = area.enlarged(TAP, TAP)
    for left, bottom, right, top in (
        (outer.left, outer.bottom, outer.right, area.bottom),
        (outer.left, area.top, outer.right, outer.top),
        (outer.left, area.bottom, area.left, area.top),
        (area.right, area.bottom, outer.right, area.top),
    ):
        side = pya.DBox(left, bottom, right, top)
        box(cell, t, "Activ", left, bottom, right, top)
        box(cell, t, "Metal1", left, bottom, right, top)
        cut_array(cell, t, "Cont", side, CONTACT, CONTACT_PITCH, 0.07)
    if kind == "p":
        implant = outer.enlarged(0.1, 0.1)
        inner = area.enlarged(-0.1, -0.1)
        region = pya.Region((t * implant).to_itype(layout.dbu)) - pya.Region((t * inner).to_itype(layout.dbu))
        cell.shapes(layer("pSD")).insert(region)
    else:
        well = outer.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)
        box(cell, t, "NWell", well.left, well.bottom, well.right, well.top)
    return outer


# ------------------------------------------------------------------------------
# One MOS device
# ------------------------------------------------------------------------------
# The PCell is placed with its channel from y = 0 to the finger width. Sources
# are strapped below on Metal1, drains in the middle on Metal2, and the gates by
# a poly bar above with its own Metal1 bus.

def merged(device, name):
    """The PCell's shapes on one layer, merged, left to right."""
    region = pya.Region(device.begin_shapes_rec(layer(name))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                  key=lambda shape: shape.left)


def mos(cell, t, name, x, y, dummy=False):
    kind, width, length, fingers = SIZES[name]
    device = layout.create_cell(kind, "SG13_dev", {
        "w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})
    finger = device.dbbox_per_layer(layer("Activ")).height()
    place = pya.DTrans(x, y)
    cell.insert(pya.DCellInstArray(device.cell_index(), t * pya.DCplxTrans(place)))

    strips = merged(device, "Metal1")
    gates = merged(device, "GatPoly")
    right = device.dbbox_per_layer(layer("Activ")).right
    local = t * pya.DCplxTrans(place)

    # sources
    source = box(cell, local, "Metal1", 0, -0.5 - SOURCE_BUS, right, -0.5)
    for strip in strips[0::2]:
        box(cell, local, "Metal1", strip.left, -0.5, strip.right, 0)

    # drains, or all strips to the source bus on a dummy
    bus = min(DRAIN_BUS, finger - 0.2)
    middle = finger / 2
    drain = pya.DBox(0, middle - bus / 2, right, middle + bus / 2)
    for strip in strips[1::2]:
        centre = strip.center().x
        if dummy:
            box(cell, local, "Metal1", strip.left, -0.5, strip.right, 0)
            continue
        patch = box(cell, local, "Metal1", centre - 0.125, middle - bus / 2, centre + 0.125, middle + bus / 2)
        cut_array(cell, local, "Via1", patch, VIA, VIA_PITCH, 0.03)
    if not dummy:
        box(cell, local, "Metal2", drain.left, drain.bottom, drain.right, drain.top)

    # gates
    top = finger + 0.18
    box(cell, local, "GatPoly", gates[0].center().x - 0.15, top, gates[-1].center().x + 0.15, top + 0.44)
    gate = box(cell, local, "Metal1", gates[0].center().x - 0.13, top + 0.08,
               gates[-1].center().x + 0.13, top + 0.08 + GATE_BUS)
    for poly in gates:
        centre = poly.center().x
        box(cell, local, "Cont", centre - 0.08, top + 0.14, centre + 0.08, top + 0.30)

    moved = pya.DTrans(x, y)
    return {
        "source": moved * source,
        "drain": moved * drain,
        "gate": moved * gate,
        "box": pya.DBox(x, y + source.bottom, x + right, y + top + 0.44),
    }


def link(cell, t, lower, upper, low_metal, high_metal, x_positions):
    """Metal3 straps from a lower bus up to an upper bus."""
    for x in x_positions:
        box(cell, t, "Metal3", x - WIRE / 2, lower.center().y, x + WIRE / 2, upper.center().y)
        for bus, metal in ((lower, low_metal), (upper, high_metal)):
            pad = pya.DBox(x - WIRE / 2, bus.center().y - 0.2, x + WIRE / 2, bus.center().y + 0.2)
            stack(cell, t, pad, metal, "Metal3")


# ------------------------------------------------------------------------------
# Stacks
# ------------------------------------------------------------------------------

def finger_of(name):
    kind, width, length, fingers = SIZES[name]
    return width / fingers


def mos_width(size):
    kind, width, length, fingers = size
    return fingers * (length + 0.38) + 0.30


def stack_height(names):
    return sum(finger_of(name) + 0.5 + SOURCE_BUS + 0.62 for name in names) + (len(names) - 1) * DEVICE_GAP


def column(cell, t, names, x_centre, y_bottom):
    """Devices centred on x_centre and stacked upwards, each drain strapped to the next source."""
    devices = []
    y = y_bottom + 0.5 + SOURCE_BUS
    for name in names:
        devices.append(mos(cell, t, name, x_centre - mos_width(SIZES[name]) / 2, y))
        y += finger_of(name) + 0.62 + DEVICE_GAP + 0.5 + SOURCE_BUS
    for lower, upper in zip(devices[:-1], devices[1:]):
        span = lower["box"]
        count = max(2, int(span.width() / 3.0))
        pitch = (span.width() - 2.0) / (count - 1)
        link(cell, t, lower["drain"], upper["source"], "Metal2", "Metal1",
             [span.left + 1.0 + k * pitch for k in range(count)])
    return devices


def small_stack(cell, t, names, x_left, y_bottom, gate_nets, drain_net):
    """A column with its gate and top-drain spines on the right, on Metal4."""
    width = max(mos_width(SIZES[name]) for name in names)
    devices = column(cell, t, names, x_left + width / 2, y_bottom)
    nets = list(dict.fromkeys(gate_nets))
    spines = {net: x_left + width + 1.0 + (k + 0.5) * TRACK for k, net in enumerate(nets)}
    lowest = {}
    for device, net in zip(devices, gate_nets):
        gate = device["gate"]
        x = spines[net]
        box(cell, t, "Metal1", gate.right, gate.bottom, x + WIRE / 2, gate.top)
        stack(cell, t, pya.DBox(x - WIRE / 2, gate.bottom, x + WIRE / 2, gate.top), "Metal1", "Metal4")
        lowest[net] = min(lowest.get(net, gate.center().y), gate.center().y)
    drain = devices[-1]["drain"]
    x = spines[drain_net]
    box(cell, t, "Metal2", drain.right, drain.center().y - 0.5, x + WIRE / 2, drain.center().y + 0.5)
    stack(cell, t, pya.DBox(x - WIRE / 2, drain.center().y - 0.5, x + WIRE / 2, drain.center().y + 0.5),
          "Metal2", "Metal4")
    lowest[drain_net] = min(lowest[drain_net], drain.center().y)
    return {"devices": devices, "spines": {net: (spines[net], lowest[net]) for net in nets}}


def small_width(names, gate_nets):
    return max(mos_width(SIZES[name]) for name in names) + 1.0 + len(set(gate_nets)) * TRACK


# ------------------------------------------------------------------------------
# Staggered pair
# ------------------------------------------------------------------------------
# One half holds a three-device stack, room for the top-gate replica beside it,
# its substrate ring, its two bypass caps, the damper of the port on its top
# drain and its port routes. The other half is the same drawing turned by
# 180 deg about the pair's centre, so porta and portb see the same wiring.

REPLICA = ("r1", "r2", "r3")
REPLICA_GATES = ("vg1", "vcas", "vtop")


def frame(names, shift, port_offset):
    """Places of one half, from the inner right edge of its ring at x = shift."""
    width = max(mos_width(SIZES[name]) for name in names)
    replica_left = shift - 0.5 - small_width(REPLICA, REPLICA_GATES)
    x_out = replica_left - 0.75
    x_right = x_out - 0.75
    x_left = x_right - width
    spine_room = 3 * TRACK + 1.6
    total = max(stack_height(names), stack_height(REPLICA))
    inner = pya.DBox(x_left - spine_room, -total / 2 - TAP_MARGIN, shift, total / 2 + TAP_MARGIN)
    outer = inner.enlarged(TAP, TAP)
    return {
        "width": width, "x_left": x_left, "x_right": x_right, "x_out": x_out,
        "replica_left": replica_left, "spine_room": spine_room, "total": total,
        "inner": inner, "outer": outer,
        "y_low": outer.bottom - port_offset, "y_high": outer.top + port_offset,
        "x_cap": x_left - spine_room + 1.0,
    }


def half(cell, t, names, shift, port_offset, y_cap, replica=False):
    f = frame(names, shift, port_offset)
    x_left, x_out, total = f["x_left"], f["x_out"], f["total"]
    devices = column(cell, t, names, f["x_right"] - f["width"] / 2, -total / 2)

    # gate spines on the left
    spines = {}
    for k, device in enumerate(devices):
        x = x_left - 1.0 - (k + 0.5) * TRACK
        gate = device["gate"]
        box(cell, t, "Metal1", x - WIRE / 2, gate.bottom, gate.left, gate.top)
        pad = pya.DBox(x - WIRE / 2, gate.bottom, x + WIRE / 2, gate.top)
        stack(cell, t, pad, "Metal1", "Metal4")
        spines[k] = (x, pad.center().y)

    # drain of the top device
    drain = devices[-1]["drain"]
    box(cell, t, "Metal2", drain.right, drain.bottom, x_out + WIRE / 2, drain.top)
    out_pad = pya.DBox(x_out - WIRE / 2, drain.center().y - 0.5, x_out + WIRE / 2, drain.center().y + 0.5)
    stack(cell, t, out_pad, "Metal2", "Metal4")

    # top-gate replica
    ring = tap_ring(cell, t, f["inner"])
    sources = [devices[0]["source"]]
    replica_spines = {}
    if replica:
        small = small_stack(cell, t, REPLICA, f["replica_left"], -total / 2, REPLICA_GATES, "vtop")
        sources.append(small["devices"][0]["source"])
        replica_spines = small["spines"]
    for source in sources:
        box(cell, t, "Metal1", source.left, ring.bottom, source.right, source.top)

    # port routes: the input spine runs down, the output spine up, both to Metal5
    y_low, y_high = f["y_low"], f["y_high"]
    x_in = spines[0][0]
    box(cell, t, "Metal4", x_in - WIRE / 2, y_low, x_in + WIRE / 2, spines[0][1])
    stack(cell, t, pya.DBox(x_in - WIRE / 2, y_low - 0.5, x_in + WIRE / 2, y_low + 0.5), "Metal4", "Metal5")
    box(cell, t, "Metal4", x_out - WIRE / 2, out_pad.center().y, x_out + WIRE / 2, y_high)
    stack(cell, t, pya.DBox(x_out - WIRE / 2, y_high - 0.5, x_out + WIRE / 2, y_high + 0.5), "Metal4", "Metal5")
    port = box(cell, t, "Metal5", x_in - WIRE / 2, y_low - 0.5, -x_out + WIRE / 2, y_low + 0.5)

    # bypass caps, one above the other
    caps = []
    below = ring.top
    for k in (1, 2):
        y = y_cap + (k - 1) * (CAP_SIDE + CAP_GAP)
        caps.append(cap(cell, t, f["x_cap"], y, spines[k], below, k == 1))
        below = y + CAP_SIDE + 0.6

    # damper of the port on the drain side
    damper(cell, t, x_out, y_high, f["x_cap"] + CAP_SIDE + DAMPER_GAP, y_cap)
    return {"port": port, "caps": caps, "ring": ring, "replica": replica_spines, "cap_top": below}


def cap(cell, t, x, y, spine, below, on_ring):
    """One MIM, top plate to the gate spine, bottom plate down to the ring or the cap below."""
    device = layout.create_cell("cmim", "SG13_dev", {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"})
    cell.insert(pya.DCellInstArray(device.cell_index(), t * pya.DCplxTrans(pya.DTrans(x, y))))

    # bottom plate, on Metal4 past the port wires
    middle = x + CAP_SIDE / 2
    if on_ring:
        foot = pya.DBox(middle - 2.5, below - TAP, middle + 2.5, below)
        stack(cell, t, foot, "Metal1", "Metal4")
        box(cell, t, "Metal4", foot.left, foot.bottom, foot.right, y - 1.0)
        stack(cell, t, pya.DBox(foot.left, y - 3.0, foot.right, y - 1.0), "Metal4", "Metal5")
        below = y - 3.0
    box(cell, t, "Metal5", middle - 2.5, below, middle + 2.5, y - 0.6)

    # top plate out to the spine, across on Metal3
    x_spine, y_spine = spine
    tab = box(cell, t, "TopMetal1", x + CAP_SIDE - 6.0, y - 7.0, x + CAP_SIDE - 2.0, y + 2.0)
    island = pya.DBox(tab.left, tab.bottom, tab.right, tab.bottom + 2.0)
    stack(cell, t, island, "Metal3", "TopMetal1")
    y_run = island.center().y
    box(cell, t, "Metal4", x_spine - WIRE / 2, y_spine, x_spine + WIRE / 2, y_run + WIRE / 2)
    stack(cell, t, pya.DBox(x_spine - WIRE / 2, y_run - WIRE / 2, x_spine + WIRE / 2, y_run + WIRE / 2),
          "Metal3", "Metal4")
    box(cell, t, "Metal3", x_spine - WIRE / 2, y_run - WIRE / 2, island.right, y_run + WIRE / 2)
    return pya.DBox(x + 0.4, y + 0.4, x + CAP_SIDE - 0.4, y + CAP_SIDE - 0.4)


def damper(cell, t, x_port, y_port, x, y):
    """rppd up from the port spine into a MIM whose bottom plate joins the bypass cap beside it."""
    device = layout.create_cell("cmim", "SG13_dev", {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"})
    cell.insert(pya.DCellInstArray(device.cell_index(), t * pya.DCplxTrans(pya.DTrans(x, y))))
    box(cell, t, "Metal5", x - DAMPER_GAP, y + 2.0, x, y + CAP_SIDE - 2.0)

    # resistor under the cap, on the port spine
    width, length = DAMPER_RES
    resistor = layout.create_cell("rppd", "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u"})
    low, high = sorted(merged(resistor, "Metal1"), key=lambda shape: shape.bottom)
    x_res = snap(x_port - width / 2)
    y_res = snap(y - 3.5 - high.bottom)
    cell.insert(pya.DCellInstArray(resistor.cell_index(), t * pya.DCplxTrans(pya.DTrans(x_res, y_res))))

    # top end to the top plate
    island = pya.DBox(x_port - 1.0, y_res + high.bottom, x_port + 1.0, y_res + high.bottom + 2.0)
    stack(cell, t, island, "Metal1", "TopMetal1")
    box(cell, t, "TopMetal1", island.left, island.bottom, island.right, y + 2.0)

    # bottom end to the port spine
    foot = pya.DBox(x_port - WIRE / 2, y_res + low.top - 1.2, x_port + WIRE / 2, y_res + low.top)
    stack(cell, t, foot, "Metal1", "Metal4")
    box(cell, t, "Metal4", foot.left, y_port, foot.right, foot.top)


def pair(cell, names, shift, port_offset, y_cap, replica):
    """Both halves of one pair; returns the forward and backward halves."""
    turn = pya.DCplxTrans(1, 180, False, 0, 0)
    forward = half(cell, pya.DCplxTrans(), names[:3], shift, port_offset, y_cap, replica)
    backward = half(cell, turn, names[3:], shift, port_offset, y_cap)
    return forward, backward


def join(cell, left_ring, right_ring):
    """Metal1 across the gap between two substrate rings side by side."""
    bottom = max(left_ring.bottom, right_ring.bottom)
    top = min(left_ring.top, right_ring.top)
    box(cell, pya.DCplxTrans(), "Metal1", left_ring.right - TAP, bottom, right_ring.left + TAP, top)


def pair_labels(cell, forward, backward, names):
    turn = pya.DCplxTrans(1, 180, False, 0, 0)
    plain = pya.DCplxTrans()
    porta, portb, g2, g3, g5, g6 = names
    label(cell, plain, porta, "Metal5", forward["port"])
    label(cell, turn, portb, "Metal5", backward["port"])
    for name, area in zip((g2, g3), forward["caps"]):
        label(cell, plain, name, "TopMetal1", area)
    for name, area in zip((g5, g6), backward["caps"]):
        label(cell, turn, name, "TopMetal1", area)


def core_pair():
    cell = layout.create_cell("core_pair")
    shift = -(ROW_GAP / 2 + TAP)
    y_cap = frame(PAIR_I[:3], shift, PORT_STEP)["y_high"] + CAP_RISE
    forward, backward = pair(cell, PAIR_I, shift, PORT_STEP, y_cap, False)
    turn = pya.DCplxTrans(1, 180, False, 0, 0)
    join(cell, forward["ring"], turn * backward["ring"])
    pair_labels(cell, forward, backward, ("porta", "portb", "g2", "g3", "g5", "g6"))
    ring = forward["ring"]
    label(cell, pya.DCplxTrans(), "vss", "Metal1", pya.DBox(ring.left, ring.bottom, ring.left + TAP, ring.top))
    return cell


# ------------------------------------------------------------------------------
# Routing channel
# ------------------------------------------------------------------------------
# Horizontal Metal2 lines, one a net, reached by vertical Metal3 straps. A strap
# crosses other lines without touching them.

class Channel:
    def __init__(self, cell, t, top, nets):
        self.cell = cell
        self.t = t
        self.lines = {net: top - LINE / 2 - k * LINE_PITCH for k, net in enumerate(nets)}
        self.spans = {net: [] for net in nets}
        self.bottom = top - len(nets) * LINE_PITCH

    def connect(self, net, x, y, metal):
        line = self.lines[net]
        box(self.cell, self.t, "Metal3", x - STRAP / 2, y, x + STRAP / 2, line)
        pad = pya.DBox(x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, y + STRAP / 2)
        if metal != "Metal3":
            stack(self.cell, self.t, pad, metal, "Metal3")
        stack(self.cell, self.t, pya.DBox(x - STRAP / 2, line - LINE / 2, x + STRAP / 2, line + LINE / 2),
              "Metal2", "Metal3")
        self.spans[net].append(x)

    def drop(self, net, x, y):
        """A Metal4 spine from y onto the line."""
        line = self.lines[net]
        box(self.cell, self.t, "Metal4", x - WIRE / 2, y, x + WIRE / 2, line)
        stack(self.cell, self.t, pya.DBox(x - WIRE / 2, line - LINE / 2, x + WIRE / 2, line + LINE / 2),
              "Metal2", "Metal4")
        self.spans[net].append(x)

    def draw(self, left=None):
        ends = {}
        for net, xs in self.spans.items():
            start = min(xs) if left is None else left
            line = self.lines[net]
            box(self.cell, self.t, "Metal2", start - STRAP / 2, line - LINE / 2, max(xs) + STRAP / 2, line + LINE / 2)
            ends[net] = pya.DBox(start - STRAP / 2, line - LINE / 2, start + 1.5, line + LINE / 2)
        return ends


def reach(cell, t, bus, x, metal):
    """Widen a bus on its own metal so that a strap at x lands on it."""
    box(cell, t, metal, min(bus.left, x - STRAP / 2), bus.bottom, max(bus.right, x + STRAP / 2), bus.top)
    return bus.center().y


# ------------------------------------------------------------------------------
# 4-bit DAC
# ------------------------------------------------------------------------------
# The units sit in one n-well on a grid that puts every bit's centroid in the
# middle, with one dummy (gate, drain and source on vdd) to fill it. Each column
# carries one Metal3 track a bit up to the channel. The bit switches sit above
# the channel and to the right of the array, so that their straps never meet
# the tracks.

DAC_BODY = {}


def dac_body():
    """The DAC without labels, drawn once and placed where it is needed."""
    if DAC_BODY:
        return DAC_BODY
    cell = layout.create_cell("core_dac_body")
    t = pya.DCplxTrans()
    kind, width, length, fingers = SIZES["unit"]
    unit_width = mos_width(SIZES["unit"])
    finger = width / fingers
    pitch_x = unit_width + 1.2
    pitch_y = finger + 0.62 + DEVICE_GAP + 0.5 + SOURCE_BUS
    rows = len(DAC_PLAN)
    columns = len(DAC_PLAN[0])
    tracks = [0.35 + k * (pitch_x - 0.8) / (len(DAC_UNITS) - 1) for k in range(len(DAC_UNITS))]

    # unit array, row 0 on top
    units = {}
    for row, plan in enumerate(DAC_PLAN):
        for column, mark in enumerate(plan):
            x = column * pitch_x
            y = (rows - 1 - row) * pitch_y
            unit = mos(cell, t, "unit", x, y, dummy=(mark == "D"))
            units[row, column] = (mark, unit)
            if mark == "D":
                gate, source = unit["gate"], unit["source"]
                side = x + unit_width + 0.25
                box(cell, t, "Metal1", gate.left, gate.bottom, side + 0.25, gate.top)
                box(cell, t, "Metal1", side, source.bottom, side + 0.25, gate.top)

    # supply rows
    array = pya.DBox(0, -1.1, columns * pitch_x - 1.2, (rows - 1) * pitch_y + finger + 0.62)
    ring = tap_ring(cell, t, array.enlarged(TAP_MARGIN, TAP_MARGIN), "n")
    for row in range(rows):
        source = units[row, 0][1]["source"]
        box(cell, t, "Metal1", ring.left, source.bottom, ring.right, source.top)

    # output rows
    x_out = ring.right + 1.0
    for row in range(rows):
        drains = [unit["drain"] for mark, unit in (units[row, c] for c in range(columns)) if mark != "D"]
        for drain in drains:
            box(cell, t, "Metal2", drain.left, drain.bottom, x_out + 1.0, drain.top)
    out = box(cell, t, "Metal2", x_out, array.bottom, x_out + 1.0, array.top)

    # channel
    bits = [f"g{bit}" for bit in range(len(DAC_UNITS))]
    controls = [f"b{bit}" for bit in range(len(DAC_UNITS))] + [f"b{bit}b" for bit in range(len(DAC_UNITS))]
    nets = bits + ["vdd", "dline"] + controls
    channel = Channel(cell, t, ring.top + 1.0 + len(nets) * LINE_PITCH, nets)

    # bit tracks
    for column in range(columns):
        for bit in range(len(DAC_UNITS)):
            members = [units[row, column][1] for row in range(rows) if units[row, column][0] == str(bit)]
            if not members:
                continue
            x = column * pitch_x + tracks[bit]
            lowest = None
            for unit in members:
                y = reach(cell, t, unit["gate"], x, "Metal1")
                stack(cell, t, pya.DBox(x - 0.25, y - GATE_BUS / 2, x + 0.25, y + GATE_BUS / 2), "Metal1", "Metal3")
                lowest = y if lowest is None else min(lowest, y)
            channel.connect(f"g{bit}", x, lowest, "Metal3")
    channel.connect("vdd", ring.left + TAP / 2, ring.top - TAP / 2, "Metal1")

    # bit switches: NMOS in a substrate ring, PMOS in one n-well
    y_switch = ring.top + 1.0 + len(nets) * LINE_PITCH + 3.0
    nmos_slots = [("tn", bit) for bit in range(len(DAC_UNITS))]
    pmos_slots = [(name, bit) for bit in range(len(DAC_UNITS)) for name in ("tp", "off")]
    x = x_out + 4.0
    for slots, kind in ((nmos_slots, "p"), (pmos_slots, "n")):
        start = x
        tallest = 0.0
        for name, bit in slots:
            size = SIZES[name]
            device_width = mos_width(size)
            left = x + SLOT / 2 - device_width / 2
            device = mos(cell, t, name, left, y_switch)
            tallest = max(tallest, size[1] / size[3])
            x_source, x_drain, x_gate = x + 0.4, x + 1.4, x + 2.4
            terminals = {
                "tn": (f"g{bit}", "dline", f"b{bit}"),
                "tp": (f"g{bit}", "dline", f"b{bit}b"),
                "off": ("vdd", f"g{bit}", f"b{bit}"),
            }[name]
            for net, place, bus, metal in zip(terminals, (x_source, x_drain, x_gate),
                                              (device["source"], device["drain"], device["gate"]),
                                              ("Metal1", "Metal2", "Metal1")):
                y = reach(cell, t, bus, place, metal)
                channel.connect(net, place, y, metal)
            x += SLOT
        region = pya.DBox(start - 0.2, y_switch - 1.1 - 0.3, x - 0.2, y_switch + tallest + 0.62 + 0.3)
        tie = tap_ring(cell, t, region.enlarged(TAP_MARGIN - 0.3, TAP_MARGIN - 0.3), kind)
        if kind == "p":
            vss = pya.DBox(tie.left + 0.05, tie.bottom + 0.05, tie.left + TAP - 0.05, tie.bottom + TAP - 0.05)
            stack(cell, t, vss, "Metal1", "Metal5")
        else:
            channel.connect("vdd", tie.right - TAP / 2, tie.bottom + TAP / 2, "Metal1")
        x = tie.right + TAP_MARGIN + 2.0 + TAP

    DAC_BODY.update(cell=cell, out=out, vss=vss, lines=channel.lines,
                    ends=channel.draw(left=ring.left - 2.0))
    return DAC_BODY


def place_dac(cell, x, y, names):
    """One DAC body at (x, y), labelled with the given net names."""
    body = dac_body()
    move = pya.DCplxTrans(x, y)
    cell.insert(pya.DCellInstArray(body["cell"].cell_index(), move))
    for local, name in names.items():
        if name:
            label(cell, move, name, "Metal2", body["ends"][local] if local != "out" else body["out"])
    return {"out": move * body["out"], "vss": move * body["vss"],
            "lines": {net: y + line for net, line in body["lines"].items()},
            "ends": {net: move * end for net, end in body["ends"].items()}}


def core_dac():
    cell = layout.create_cell("core_dac")
    names = {net: net for net in ["out", "vdd", "dline"] + [f"b{bit}{tail}" for tail in ("", "b") for bit in range(4)]}
    placed = place_dac(cell, 0, 0, names)
    vss = placed["vss"]
    label(cell, pya.DCplxTrans(), "vss", "Metal1", vss)
    return cell


# ------------------------------------------------------------------------------
# Biphase-modulator switches
# ------------------------------------------------------------------------------
# The four switches sit in a row with their gate resistors beside them, in one
# substrate ring. A channel above joins each gate to its resistor and each
# resistor pair to its sign line.

def bm_block(cell, t, x_left, y_top, switches):
    """switches: (drain port, gate net, sign net) each; returns the ring and the line ends."""
    nets = [gate for _, gate, _ in switches] + list(dict.fromkeys(sign for _, _, sign in switches))
    channel = Channel(cell, t, y_top, nets)
    finger = finger_of("sw")
    width = mos_width(SIZES["sw"])
    inner_top = channel.bottom - 1.0
    y_device = inner_top - TAP_MARGIN - finger - 0.62
    x = x_left + TAP_MARGIN
    drains = []
    sources = []
    for port, gate_net, sign in switches:
        device = mos(cell, t, "sw", x, y_device)
        gate = device["gate"]
        channel.connect(gate_net, gate.center().x, gate.center().y, "Metal1")
        drains.append((port, device["drain"]))
        sources.append(device["source"])
        x += width + 2.0

    # gate resistors
    lowest = sources[0].bottom
    res_width, res_length = GATE_RES
    for port, gate_net, sign in switches:
        resistor = layout.create_cell("rppd", "SG13_dev", {"w": f"{res_width:g}u", "l": f"{res_length:g}u"})
        ends = sorted(merged(resistor, "Metal1"), key=lambda shape: shape.bottom)
        y = inner_top - TAP_MARGIN - ends[-1].top
        cell.insert(pya.DCellInstArray(resistor.cell_index(), t * pya.DCplxTrans(pya.DTrans(x, y))))
        low, high = (pya.DBox(x + end.left, y + end.bottom, x + end.right, y + end.top) for end in ends)
        channel.connect(sign, high.center().x, high.center().y, "Metal1")
        reach(cell, t, low, x + res_width + 1.0, "Metal1")
        channel.connect(gate_net, x + res_width + 1.0, low.center().y, "Metal1")
        lowest = min(lowest, low.bottom)
        x += res_width + 3.0

    ring = tap_ring(cell, t, pya.DBox(x_left, lowest - TAP_MARGIN, x - 1.0, inner_top))
    for source in sources:
        box(cell, t, "Metal1", source.left, ring.bottom, source.right, source.top)
    return {"ring": ring, "drains": drains, "ends": channel.draw(left=x_left - 2.0)}


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
# The four stack halves are placed in one row as I, Q, Q, I, so both pairs
# share one centre. The forward halves carry the top-gate replicas and their
# caps above, with a channel between for vg1, vcas and the two vtop nets. The
# DACs sit over the caps, the input-gate replica at the right end of the row
# and the BM switches under the left half.

def core():
    cell = layout.create_cell("core")
    plain = pya.DCplxTrans()
    turn = pya.DCplxTrans(1, 180, False, 0, 0)

    # places
    q_shift = -(ROW_GAP / 2 + TAP)
    q_frame = frame(PAIR_Q[:3], q_shift, PORT_STEP)
    i_shift = q_frame["outer"].left - ROW_GAP - TAP
    i_frame = frame(PAIR_I[:3], i_shift, 2 * PORT_STEP)
    nets = ["ivtop", "qvtop", "vg1", "vcas"]
    top = i_frame["y_high"] + 1.5 + len(nets) * LINE_PITCH
    channel = Channel(cell, plain, top, nets)
    y_cap = top + CAP_RISE

    # pairs
    i_forward, i_backward = pair(cell, PAIR_I, i_shift, 2 * PORT_STEP, y_cap, True)
    q_forward, q_backward = pair(cell, PAIR_Q, q_shift, PORT_STEP, y_cap, True)
    rings = [i_forward["ring"], q_forward["ring"], turn * q_backward["ring"], turn * i_backward["ring"]]
    for left, right in zip(rings[:-1], rings[1:]):
        join(cell, left, right)
    pair_labels(cell, i_forward, i_backward, ("ia", "ib", "ig2", "ig3", "ig5", "ig6"))
    pair_labels(cell, q_forward, q_backward, ("qa", "qb", "qg2", "qg3", "qg5", "qg6"))
    for forward, vtop in ((i_forward, "ivtop"), (q_forward, "qvtop")):
        for net, (x, y) in forward["replica"].items():
            channel.drop(vtop if net == "vtop" else net, x, y)

    # input-gate replica
    names = ("w1", "w2")
    gates = ("vg1", "vcas")
    height = stack_height(names)
    x = rings[-1].right + ROW_GAP + TAP
    inner = pya.DBox(x, -height / 2 - TAP_MARGIN, x + 2 * TAP_MARGIN + small_width(names, gates),
                     height / 2 + TAP_MARGIN)
    small = small_stack(cell, plain, names, x + TAP_MARGIN, -height / 2, gates, "vg1")
    ring = tap_ring(cell, plain, inner)
    source = small["devices"][0]["source"]
    box(cell, plain, "Metal1", source.left, ring.bottom, source.right, source.top)
    join(cell, rings[-1], ring)
    for net, (x, y) in small["spines"].items():
        channel.drop(net, x, y)

    # vss rail over the caps
    cap_top = i_forward["cap_top"]
    body = dac_body()
    bounds = body["cell"].dbbox()
    out_x = body["out"].center().x
    x_i = i_frame["x_cap"] + CAP_SIDE + 3.0 - out_x
    x_q = max(x_i + bounds.width() + 3.0, q_frame["x_cap"] + CAP_SIDE + 3.0 - out_x)
    rail = box(cell, plain, "Metal5", rings[0].left, cap_top - 0.5, x_q + bounds.right, cap_top + 1.5)

    # DACs
    y_dac = rail.top + 3.0 - bounds.bottom
    bits = [f"b{bit}{tail}" for tail in ("", "b") for bit in range(len(DAC_UNITS))]
    i_dac = place_dac(cell, x_i, y_dac, dict({"vdd": "vdd", "dline": "dline"},
                                             **{bit: "ci" + bit[1:] for bit in bits}))
    q_dac = place_dac(cell, x_q, y_dac, {bit: "cq" + bit[1:] for bit in bits})
    for net in ("vdd", "dline"):
        line = i_dac["lines"][net]
        box(cell, plain, "Metal2", i_dac["ends"][net].left, line - LINE / 2, q_dac["ends"][net].left + STRAP,
            line + LINE / 2)
    for dac, vtop in ((i_dac, "ivtop"), (q_dac, "qvtop")):
        out = dac["out"]
        stack(cell, plain, pya.DBox(out.left, out.bottom, out.right, out.bottom + 1.0), "Metal2", "Metal4")
        channel.drop(vtop, out.center().x, out.bottom + 0.5)
        vss = dac["vss"]
        box(cell, plain, "Metal5", vss.left, rail.bottom, vss.right, vss.top)

    # BM switches
    switches = [("swia", "gia", "sign_i"), ("swib", "gib", "sign_i"),
                ("swqa", "gqa", "sign_q"), ("swqb", "gqb", "sign_q")]
    bm = bm_block(cell, plain, rings[0].left + TAP, i_frame["y_low"] - 1.5, switches)
    bm_ring = bm["ring"]
    box(cell, plain, "Metal1", bm_ring.left, bm_ring.top - TAP, bm_ring.left + TAP, rings[0].bottom + TAP)
    for port, drain in bm["drains"]:
        label(cell, plain, port, "Metal2", drain)
    for net in ("sign_i", "sign_q"):
        label(cell, plain, net, "Metal2", bm["ends"][net])

    # channel
    ends = channel.draw(left=rings[0].left - 2.0)
    for net in nets:
        label(cell, plain, net, "Metal2", ends[net])
    ring = rings[1]
    label(cell, plain, "vss", "Metal1", pya.DBox(ring.left, ring.bottom, ring.left + TAP, ring.top))
    return cell


# ------------------------------------------------------------------------------
# Isolated p-well test cell
# ------------------------------------------------------------------------------
# One NMOS inside the kit's isolbox (nBuLay under an NWell ring), its p-well
# tied to its source. The ring is its own port.

def iso_nmos():
    cell = layout.create_cell("iso_nmos")
    t = pya.DCplxTrans()
    well = layout.create_cell("isolbox", "SG13_dev", {
        "w": f"{ISO_BOX:g}u", "l": f"{ISO_BOX:g}u", "cont_ring": "O"})
    cell.insert(pya.DCellInstArray(well.cell_index(), pya.DTrans()))

    inside = ISO_BOX - 2.1
    device = mos(cell, t, "iso", inside / 2 - mos_width(SIZES["iso"]) / 2, inside / 2 - 1.0)
    source = device["source"]

    # p-well tie under the source bus
    tie = pya.DBox(source.left, source.bottom - 1.6, source.right, source.bottom - 1.0)
    box(cell, t, "Activ", tie.left, tie.bottom, tie.right, tie.top)
    box(cell, t, "pSD", tie.left - 0.1, tie.bottom - 0.1, tie.right + 0.1, tie.top + 0.1)
    box(cell, t, "Metal1", tie.left, tie.bottom, tie.right, source.top)
    cut_array(cell, t, "Cont", tie, CONTACT, CONTACT_PITCH, 0.07)

    # ports, nw on the isolbox contact ring
    label(cell, t, "d", "Metal2", device["drain"])
    label(cell, t, "g", "Metal1", device["gate"])
    label(cell, t, "s", "Metal1", source)
    label(cell, t, "nw", "Metal1", pya.DBox(-0.68, 2.0, -0.38, inside - 2.0))

    # substrate ring
    ring = tap_ring(cell, t, pya.DBox(-3.0, -3.0, ISO_BOX + 0.9, ISO_BOX + 0.9))
    label(cell, t, "vss", "Metal1", pya.DBox(ring.left, ring.bottom, ring.left + TAP, ring.top))
    return cell


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

BUILDERS = {"core": core, "core_pair": core_pair, "core_dac": core_dac, "iso_nmos": iso_nmos}

names = globals().get("cells", "core").split(",")
folder = globals().get("out", "build/layout")
os.makedirs(folder, exist_ok=True)
for name in names:
    top = BUILDERS[name]()
    options = pya.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(os.path.join(folder, f"{name}.gds"), options)
    print(f"{name}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
