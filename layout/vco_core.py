import os
import pya

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
OUT = globals().get("out", "build/gds/vco_core.gds")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("vco_core")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0),
    "TM1": (126, 0), "TM2": (134, 0),
}
KIT_NAMES = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5",
             "TM1": "TopMetal1", "TM2": "TopMetal2"}
SPACE = {"M1": 0.18, "M2": 0.21, "M3": 0.21, "M4": 0.21, "M5": 0.21, "TM1": 1.64, "TM2": 2.0}
PIN_PURPOSE = (30, 2)  # Metal3 pin
TEXT_PURPOSE = (30, 25)  # Metal3 text


def layer(name):
    return ly.layer(*LAYERS[name])


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


# KIT CELLS

def copy_kit_cell(path, name):
    source = pya.Layout()
    source.read(path)
    cell = ly.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


NPN = copy_kit_cell(os.path.join(PDK, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"), "npn13G2")
INV = copy_kit_cell(os.path.join(PDK, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"), "sg13g2_inv_1")

pcell_cache = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcell_cache:
        pcell_cache[key] = ly.create_cell(kind, "SG13_dev", {k: v for k, v in params.items()})
    return pcell_cache[key]


def via(cell, bottom, top_layer, x, y):
    stack = pcell("via_stack", b_layer=KIT_NAMES[bottom], t_layer=KIT_NAMES[top_layer],
                  vn_columns=1, vn_rows=1, vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
    cell.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(x, y)))


def um(value):
    return "%gu" % value


def shapes_of(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer(name)))
    return sorted((b.to_dtype(ly.dbu) for b in region.merged().each()), key=lambda b: b.bbox().left)


class Item:
    """A placed group: kit devices, their local straps, and pins (net, x, y, layer, direction)."""

    def __init__(self, name):
        self.cell = ly.create_cell(name)
        self.pins = []
        self.top_aligned = False

    def add(self, child, x=0.0, y=0.0):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(x, y)))

    def pin(self, net, x, y, name, direction):
        self.pins.append((net, x, y, name, direction))

    def bbox(self):
        return self.cell.dbbox()


# DEVICE GROUPS

def mos_strips(device, width):
    strips = []
    for polygon in shapes_of(device, "M1"):
        b = polygon.bbox()
        if abs(b.height() - width) < 0.01:
            strips.append(b)
    fingers = [p.bbox() for p in shapes_of(device, "GatPoly")]
    return strips, fingers


def gate_bar(item, fingers, y, contacts_down):
    # poly bar with one contact a finger; y is the bar edge nearest the channel
    left = fingers[0].left - 0.1
    right = fingers[-1].right + 0.1
    if contacts_down:
        box(item.cell, "GatPoly", left, y - 0.12, right, y - 0.52)
        for f in fingers:
            box(item.cell, "Cont", f.center().x - 0.08, y - 0.24, f.center().x + 0.08, y - 0.40)
        box(item.cell, "M1", left, y - 0.22, right, y - 0.48)
        return left, right, y - 0.35
    box(item.cell, "GatPoly", left, y + 0.12, right, y + 0.52)
    for f in fingers:
        box(item.cell, "Cont", f.center().x - 0.08, y + 0.24, f.center().x + 0.08, y + 0.40)
    box(item.cell, "M1", left, y + 0.22, right, y + 0.48)
    return left, right, y + 0.35


def nmos(name, w, l, ng, source, drain, gate, drain_up=False, source_at=0.5, drain_at=1.0, gate_at=0.5,
         gate_down=False):
    # even strips to a bottom M1 bar, odd strips to a middle M2 bar, gates to a top poly bar
    item = Item(name)
    device = pcell("nmos", w=um(w), l=um(l), ng=str(ng))
    item.add(device)
    finger = w / ng
    strips, fingers = mos_strips(device, finger)
    for i, s in enumerate(strips):
        if i % 2 == 0:
            box(item.cell, "M1", s.left, -0.6, s.right, 0)
        else:
            via(item.cell, "M1", "M2", s.center().x, finger / 2)
    box(item.cell, "M1", strips[0].left, -0.9, strips[-1].right, -0.6)
    odd = strips[1::2]
    box(item.cell, "M2", odd[0].center().x - 0.145, finger / 2 - 0.15, odd[-1].center().x + 0.145, finger / 2 + 0.15)
    left, right, y_gate = gate_bar(item, fingers, finger, False)
    tie = pcell("ptap1", w="1u", l="1u")
    item.add(tie, strips[0].left - 2.0, finger / 2 - 0.5)
    item.add(tie, strips[-1].right + 1.0, finger / 2 - 0.5)

    def along(a, b, t):
        return round((a + (b - a) * t) / 0.01) * 0.01

    item.pin(source, along(strips[0].center().x, strips[-1].center().x, source_at), -0.75, "M1", "down")
    item.pin(drain, along(odd[0].center().x, odd[-1].center().x, drain_at), finger / 2, "M2",
             "up" if drain_up else "down")
    if gate_down:
        # the gate leaves on its Metal1 bar past the last strip, clear of the drain's Metal2 bar
        x_gate = strips[-1].right + 0.75
        box(item.cell, "M1", right - 0.1, y_gate - 0.13, x_gate + 0.25, y_gate + 0.13)
        item.pin(gate, x_gate, y_gate, "M1", "down")
    else:
        item.pin(gate, along(left + 0.2, right - 0.2, gate_at), y_gate, "M1", "up")
    return item


def varactor(name, fingers_count, l, well, gate, well_dir="up", gate_dir="down"):
    # all strips and the n-well to one top bar; gates to a bottom poly bar
    item = Item(name)
    device = pcell("pmos", w=um(2 * fingers_count), l=um(l), ng=str(fingers_count))
    item.add(device)
    strips, fingers = mos_strips(device, 2.0)
    for s in strips:
        box(item.cell, "M1", s.left, 2.0, s.right, 2.5)
    box(item.cell, "M1", strips[0].left, 2.5, strips[-1].right, 2.8)
    left, right, y_gate = gate_bar(item, fingers, 0.0, True)
    tap = pcell("ntap1", w="1u", l="1u")
    x_tap = round(((strips[0].left + strips[-1].right) / 2 - 0.5) / 0.01) * 0.01
    item.add(tap, x_tap, 3.3)
    box(item.cell, "M1", x_tap + 0.08, 2.7, x_tap + 0.92, 3.4)
    well_box = device.dbbox()
    box(item.cell, "NWell", well_box.left, -0.31, well_box.right, 4.54)
    item.pin(well, (strips[0].center().x + strips[-1].center().x) / 2 + 1.0, 2.65, "M1", well_dir)
    item.pin(gate, (left + right) / 2, y_gate, "M1", gate_dir)
    return item


def clamp(name, well, gate, drain, bulk, well_dir="up", other_dir="down"):
    # thick pMOS 1/0.5 um: source on the slice's well, bulk through its own n-well tap
    item = Item(name)
    device = pcell("pmosHV", w="1u", l="0.5u", ng="1")
    item.add(device)
    strips, fingers = mos_strips(device, 1.0)
    for s in strips:
        box(item.cell, "M1", s.left, -0.7, s.right, 0)
    box(item.cell, "GatPoly", fingers[0].left, 1.12, 2.1, 1.52)
    box(item.cell, "Cont", 1.62, 1.24, 1.78, 1.40)
    box(item.cell, "M1", 1.45, 1.19, 1.95, 1.45)
    tap = pcell("ntap1", w="1u", l="1u")
    item.add(tap, -3.0, 0.0)
    box(item.cell, "NWell", -3.24, -0.62, 1.8, 1.62)
    item.pin(well, strips[0].center().x, -0.55, "M1", well_dir)
    item.pin(drain, strips[1].center().x, -0.55, "M1", other_dir)
    item.pin(gate, 1.7, 1.32, "M1", other_dir)
    item.pin(bulk, -2.5, 0.5, "M1", other_dir)
    return item


def resistor(name, kind, w, l, bottom, top_net, bottom_dir="down", top_dir="up"):
    # an end that leaves against its side runs on a Metal1 jog 1.1 um beside the body
    item = Item(name)
    device = pcell(kind, w=um(w), l=um(l), b="0")
    item.add(device)
    x_jog = w + 0.85
    if bottom_dir == "up":
        box(item.cell, "M1", 0.02, -0.43, x_jog + 0.25, -0.13)
        item.pin(bottom, x_jog, -0.28, "M1", "up")
    else:
        item.pin(bottom, w / 2, -0.28, "M1", "down")
    if top_dir == "down":
        box(item.cell, "M1", 0.02, l + 0.13, x_jog + 0.25, l + 0.43)
        item.pin(top_net, x_jog, l + 0.28, "M1", "down")
    else:
        item.pin(top_net, w / 2, l + 0.28, "M1", "up")
    return item


def resistor_chain(name, kind, w, l, pieces, pitch, bottom, top_net):
    # pieces side by side, joined at alternate ends by Metal1 straps; an odd count ends at the top
    item = Item(name)
    device = pcell(kind, w=um(w), l=um(l), b="0")
    for i in range(pieces):
        item.add(device, i * pitch)
    for i in range(pieces - 1):
        y = l + 0.28 if i % 2 == 0 else -0.28
        box(item.cell, "M1", i * pitch + 0.02, y - 0.13, (i + 1) * pitch + w - 0.02, y + 0.13)
    item.pin(bottom, w / 2, -0.28, "M1", "down")
    item.pin(top_net, (pieces - 1) * pitch + w / 2, l + 0.28, "M1", "up")
    return item


def capacitor(name, w, l, top_net, bottom, top_at=0.5, bottom_at=0.5, top_down=False):
    # the top plate leaves on a TopMetal1 tab beyond the Metal5 plate, the bottom plate on the other side
    item = Item(name)
    item.add(pcell("cmim", w=um(w), l=um(l)))
    x_top = round(max(1.2, min(w - 1.2, w * top_at)) / 0.01) * 0.01
    x_bottom = round(max(0.5, min(w - 0.5, w * bottom_at)) / 0.01) * 0.01
    if top_down:
        box(item.cell, "TM1", x_top - 0.9, 1.5, x_top + 0.9, -2.3)
        via(item.cell, "M4", "TM1", x_top, -1.5)
        item.pin(top_net, x_top, -1.5, "M4", "down")
        via(item.cell, "M4", "M5", x_bottom, l + 0.3)
        item.pin(bottom, x_bottom, l + 0.3, "M4", "up")
    else:
        box(item.cell, "TM1", x_top - 0.9, l - 1.5, x_top + 0.9, l + 2.3)
        via(item.cell, "M4", "TM1", x_top, l + 1.5)
        item.pin(top_net, x_top, l + 1.5, "M4", "up")
        via(item.cell, "M4", "M5", x_bottom, -0.3)
        item.pin(bottom, x_bottom, -0.3, "M4", "down")
    return item


def pair_side(name, collector, base, emitter, count):
    # npn13G2 cells at a 7.5 um pitch, collectors up, bases and emitters down; bases leave on a Metal1 tab
    # to the left
    item = Item(name)
    for i in range(count):
        x = 3.35 + 7.5 * i
        item.add(NPN, x, 3.33)
        box(item.cell, "M1", x - 1.75, 3.33 - 1.26, x - 0.9, 3.33 - 1.02)
        item.pin(collector, x, 3.33 + 1.13, "M1", "up")
        item.pin(base, x - 1.5, 3.33 - 1.14, "M1", "down")
        item.pin(emitter, x + 0.5, 3.33, "M2", "down")
    return item


def inverter(name, a, y, supply, ground, a_dir="down", y_dir="up"):
    item = Item(name)
    item.add(INV, 0, 0.22)
    tap = pcell("ntap1", w="1u", l="1u")
    item.add(tap, 2.0, 2.9)
    box(item.cell, "NWell", 1.4, 1.97, 3.24, 4.39)
    box(item.cell, "M1", 1.4, 3.78, 2.5, 4.22)
    sub = pcell("ptap1", w="1u", l="1u")
    item.add(sub, 2.0, -0.6)
    box(item.cell, "M1", 1.4, 0.0, 2.5, 0.44)
    item.pin(a, 0.45, 1.9, "M1", a_dir)
    item.pin(y, 1.0, 3.1 if y_dir == "up" else 1.0, "M1", y_dir)
    item.pin(supply, 2.3, 4.0, "M1", "down" if a_dir == y_dir == "down" else "up")
    item.pin(ground, 1.6, 0.22, "M1", "down")
    return item


def substrate_tap(name, net="vss", direction="down"):
    item = Item(name)
    item.add(pcell("ptap1", w="1u", l="1u"))
    item.pin(net, 0.5, 0.5, "M1", direction)
    return item


# MIRROR NAMES

def mirror_net(net):
    swaps = {"cp": "cn", "cn": "cp", "tp": "tn", "tn": "tp"}
    if net in swaps:
        return swaps[net]
    if net.startswith("well") and net[-1] in "pn":
        return net[:-1] + ("n" if net[-1] == "p" else "p")
    if net[:2] in ("bx", "by") and net[2:].isdigit():
        return ("by" if net[:2] == "bx" else "bx") + net[2:]
    return net


# FLOORPLAN
# Rows from the bottom: bank resistors, bank, pair, coupling caps, varactors, bias. Each row has centre items, left items
# that are mirrored to the right with p and n names swapped, and far items on the left only. The tank
# nets then stay in one channel each: tp and tn between the bank and the pair, cp and cn between the pair
# and the coupling caps.

GAP = 3.0
rows = []


def row(centre, left=(), far=(), gap=GAP, reserve=0.0):
    # reserve: the least width of the centre group, to keep a row's pins clear of the one above
    rows.append({"centre": list(centre), "left": list(left), "far": list(far), "gap": gap, "reserve": reserve})


# bank bias dividers and isolation resistors, every end up into the bank's channel
bias_left = [resistor("bx%d" % bit, "rppd", 0.5, 38.3, "bs%d" % bit, "bx%d" % bit, bottom_dir="up")
             for bit in range(4)]
bias_far = []
for bit in range(4):
    bias_far += [
        resistor("bt%d" % bit, "rppd", 0.5, 48, "bs%d" % bit, "bn%d" % bit, bottom_dir="up"),
        resistor("bb%d" % bit, "rppd", 0.5, 67.2, "vss", "bs%d" % bit),
    ]
row([substrate_tap("tap_bank_bias", direction="up")], bias_left, bias_far, reserve=60.0)

# band bank: switches in the centre, units mirrored about them, drivers on the left
switches = [nmos("ms%d" % bit, 18.2 * 2 ** bit, 0.13, 4 * 2 ** bit, "bx%d" % bit, "by%d" % bit, "bg%d" % bit,
                 drain_at=0.0 if bit % 2 else 1.0, gate_down=True)
            for bit in range(4)]
bank_left = [capacitor("cx%d" % bit, w, l, "tp", "bx%d" % bit)
             for bit, (w, l) in enumerate([(3.64, 3.2), (7.28, 3.2), (14.56, 3.2), (14.3, 6.4)])]
for unit in bank_left:
    unit.top_aligned = True
bank_far = [substrate_tap("tap_bank")]
for bit in range(4):
    bank_far += [
        inverter("bi%d" % bit, "band%d" % bit, "bn%d" % bit, "vddl", "vss", y_dir="down"),
        inverter("bg%d" % bit, "bn%d" % bit, "bg%d" % bit, "vddl", "vss", y_dir="down"),
    ]
row(switches, bank_left, bank_far)

# pair, tail mirror and the divider caps
pair_left = [
    capacitor("cc", 17.62, 17.62, "cn", "tp"),
    capacitor("cd", 4, 4, "cp", "vss"),
    pair_side("q", "cp", "tp", "tail", 4),
    nmos("mt_a", 96, 0.5, 24, "vss", "tail", "tailgate", source_at=0.0),
    nmos("mt_b", 96, 0.5, 24, "vss", "tail", "tailgate", source_at=0.0),
    substrate_tap("tap_pair"),
]
row([], pair_left)

# varactor coupling caps, top plates down to cp and cn
row([], [capacitor("cv%d" % k, w, l, "cp", "well%dp" % k, top_down=True)
         for k, (w, l) in enumerate([(40.49, 40.49), (32.24, 32.24), (14.14, 14.14), (14.14, 14.14), (14.14, 14.14)], 1)])

# varactor slices with their well feeds and clamps
slices = [(64, 0.13, "rhigh", 73.53, "vwell", "vwell"), (41, 0.13, "rhigh", 73.53, "vwell", "vwell"),
          (10, 0.3, "rhigh", 73.53, "tap2", "vwell"), (10, 0.3, "rppd", 96.15, "tap3", None),
          (10, 0.3, "rppd", 96.15, "tap4", None)]
varactor_left = []
for k, (count, l, kind, length, feed, clamp_bulk) in enumerate(slices, 1):
    well = "well%dp" % k
    varactor_left.append(varactor("mv%d" % k, count, l, well, "gate", well_dir="down", gate_dir="up"))
    varactor_left.append(resistor("rw%d" % k, kind, 0.5, length, well, feed))
    if clamp_bulk:
        varactor_left.append(clamp("mc%d" % k, well, "gate", "vss", clamp_bulk, well_dir="down", other_dir="up"))
row([substrate_tap("tap_varactor", "vss")], varactor_left)

# bias: tail filter and its bypass, gate cap, ladder and its decoupling, top plates down to the varactor feeds
row([
    capacitor("ctf_a", 90, 45, "tailgate", "vss", top_down=True),
    capacitor("ctf_b", 90, 45, "tailgate", "vss", top_down=True),
    # a 2.7 um pitch keeps the ladder's stubs clear of the varactor row's
    resistor_chain("rtf", "rhigh", 0.5, 36, 5, 2.7, "tailgate", "itail"),
    nmos("mb", 10, 0.13, 2, "tailgate", "itail", "bypass", drain_up=True, gate_down=True),
    inverter("ib", "quiet", "bypass", "vddl", "vss", a_dir="up", y_dir="down"),
    nmos("md", 8, 0.5, 2, "vss", "itail", "itail", drain_up=True, gate_at=0.0),
    substrate_tap("tap_bias"),
    capacitor("cg", 35.4, 35.4, "gate", "vss", top_down=True),
    resistor("rg1", "rppd", 1.0, 3.6, "gate", "vctrl"),
    resistor("rg2", "rppd", 1.0, 3.6, "gate", "vctrl"),
    resistor("rl0", "rppd", 0.5, 6.31, "tap1", "vwell", top_dir="down"),
    resistor("rl1", "rppd", 0.5, 10.5, "tap2", "tap1", top_dir="down"),
    resistor("rl2", "rppd", 0.5, 9.0, "tap3", "tap2", top_dir="down"),
    resistor("rl3", "rppd", 0.5, 10.94, "tap4", "tap3", top_dir="down"),
    resistor("rl4", "rppd", 0.5, 41.45, "vss", "tap4", top_dir="down"),
    capacitor("ct0", 20, 20, "vwell", "vss", top_down=True),
    capacitor("ct1", 20, 20, "tap1", "vss", top_down=True),
    capacitor("ct2", 20, 20, "tap2", "vss", top_down=True),
    capacitor("ct3", 20, 20, "tap3", "vss", top_down=True),
    capacitor("ct4", 20, 20, "tap4", "vss", top_down=True),
])

TANK = {"tp", "tn", "cp", "cn"}
POWER = {"vss", "vdd", "vddl"}


def track_width(net):
    return 1.0 if net in TANK or net in POWER else 0.5


def track_gap(net):
    # a tank track keeps 2.2 um from its neighbours, which cuts its coupling to them
    return 2.2 if net in TANK else 0.6


def place(channel_heights):
    placed = []  # (row index, item, transform, mirrored)
    spans = []
    y = channel_heights[0]
    for index, r in enumerate(rows):
        height = max(i.bbox().height() for i in r["centre"] + r["left"] + r["far"])

        def lift(item):
            # an item is set on the row's bottom edge, or on its top edge to keep its upper pins short
            b = item.bbox()
            return round(((y + height - b.top) if item.top_aligned else (y - b.bottom)) / 0.01) * 0.01

        items = r["centre"]
        width = sum(i.bbox().width() for i in items) + r["gap"] * max(0, len(items) - 1)
        x = -width / 2
        width = max(width, r["reserve"])
        for item in items:
            b = item.bbox()
            placed.append((index, item, pya.DTrans(round((x - b.left) / 0.01) * 0.01, lift(item)), False))
            x += b.width() + r["gap"]
        edge = -width / 2 - r["gap"] if items else -r["gap"] / 2
        for item in r["left"]:
            b = item.bbox()
            dx = round((edge - b.right) / 0.01) * 0.01
            placed.append((index, item, pya.DTrans(dx, lift(item)), False))
            placed.append((index, item, pya.DTrans(pya.DTrans.M90, -dx, lift(item)), True))
            edge -= b.width() + r["gap"]
        for item in r["far"]:
            b = item.bbox()
            dx = round((edge - b.right) / 0.01) * 0.01
            placed.append((index, item, pya.DTrans(dx, lift(item)), False))
            edge -= b.width() + r["gap"]
        spans.append((y, y + height))
        y += height + channel_heights[index + 1]
    found = []
    for index, item, t, mirrored in placed:
        for net, px, py, name, direction in item.pins:
            p = t * pya.DPoint(px, py)
            found.append((mirror_net(net) if mirrored else net, p.x, p.y, name,
                          index + 1 if direction == "up" else index))
    return placed, spans, found


# channel heights from the nets that each one carries
placed, row_spans, pins = place([0.0] * (len(rows) + 1))
heights = []
for channel in range(len(rows) + 1):
    nets = {p[0] for p in pins if p[4] == channel}
    heights.append(2.0 + sum(track_width(n) + 2 * track_gap(n) - 0.6 for n in nets) + 1.0)
placed, row_spans, pins = place(heights)
for index, item, t, mirrored in placed:
    top.insert(pya.DCellInstArray(item.cell.cell_index(), t))

# CHANNELS
# Channel k lies under row k. Every net of a channel gets one Metal3 track, reached by Metal2 stubs from
# Metal1 pins and Metal4 stubs from the capacitor plates. Nets with pins from
# one side only take the tracks nearest that side, so their stubs cross no stub of the other side.

channel_nets = {}
for net, x, py, name, channel in pins:
    channel_nets.setdefault(channel, {}).setdefault(net, []).append((x, py, name))

wires = {}


def wire(net, name, x1, y1, x2, y2):
    box(top, name, x1, y1, x2, y2)
    wires.setdefault(name, {}).setdefault(net, pya.Region()).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).to_itype(ly.dbu))


tracks = {}  # (channel, net) -> y
for channel in sorted(channel_nets):
    base = row_spans[channel - 1][1] if channel else 0.0
    nets = channel_nets[channel]

    def order(net):
        ups = sum(1 for p in nets[net] if p[1] < base)
        downs = len(nets[net]) - ups
        return (0 if downs == 0 else 2 if ups == 0 else 1, net)

    def reach(net):
        xs = [p[0] for p in nets[net]]
        return min(xs) - 1.0, max(xs) + 1.0

    y_track = base + 2.0
    for net in sorted(nets, key=order):
        w = track_width(net)
        partner = mirror_net(net)
        if net in TANK and (channel, partner) in tracks:
            # a tank pair whose halves do not overlap shares one height, so the channel stays mirrored
            if reach(net)[1] + 0.5 < reach(partner)[0] or reach(partner)[1] + 0.5 < reach(net)[0]:
                tracks[(channel, net)] = tracks[(channel, partner)]
                continue
        if net in TANK:
            y_track += track_gap(net) - 0.6
        tracks[(channel, net)] = y_track + w / 2
        y_track += w + track_gap(net)


for (channel, net), y_track in tracks.items():
    for x, py, name in channel_nets[channel][net]:
        if name == "M1":
            via(top, "M1", "M2", x, py)
        if name in ("M1", "M2"):
            wire(net, "M2", x - 0.15, py, x + 0.15, y_track)
            via(top, "M2", "M3", x, y_track)
        else:
            wire(net, "M4", x - 0.2, py, x + 0.2, y_track)
            via(top, "M3", "M4", x, y_track)

# SPINES
# A net needed in more than one channel gets a TopMetal2 spine in a lane left of the rows. The tank nets
# must stay in one channel each, to keep their wiring short.

half = max(abs(top.dbbox().left), abs(top.dbbox().right)) + 4.0
spanning = sorted({net for (c, net) in tracks if sum(1 for (c2, n2) in tracks if n2 == net) > 1})

# tailgate keeps the inner lane, beside its filter cap, with vss between it and every other spine
spanning.sort(key=lambda net: (net != "tailgate", net != "vss"))
assert not TANK & set(spanning), "a tank net spans channels: %s" % sorted(TANK & set(spanning))
lane = {net: -half - 5.0 * i for i, net in enumerate(spanning)}

span_x = {}
for (channel, net), y_track in tracks.items():
    xs = [p[0] for p in channel_nets[channel][net]]
    if net in lane:
        xs.append(lane[net])
    span_x[(channel, net)] = (min(xs), max(xs))
for (channel, net), y_track in tracks.items():
    x1, x2 = span_x[(channel, net)]
    w = track_width(net)
    wire(net, "M3", x1 - 1.0, y_track - w / 2, x2 + 1.0, y_track + w / 2)
for net, x in lane.items():
    ys = [y_track for (c, n), y_track in tracks.items() if n == net]
    wire(net, "TM2", x - 1.1, min(ys) - 1.0, x + 1.1, max(ys) + 1.0)
    for y_track in ys:
        via(top, "M3", "TM2", x, y_track)
        box(top, "M4", x - 0.2, y_track - 0.2, x + 0.2, y_track + 0.2)

# PORTS

PORTS = "vdd vss vddl tp tn cp cn vctrl vbase itail vwell band3 band2 band1 band0 quiet".split()
stubs = 0
for net in PORTS:
    found = [(c, n) for (c, n) in tracks if n == net]
    if found:
        channel = min(found)[0]
        x1, x2 = span_x[(channel, net)]
        y_track = tracks[(channel, net)]
        x_label = x1 - 0.5 + 0.3
    else:
        # vbase and vdd have no device inside the core; each is drawn as a labelled Metal3 stub
        x_label, y_track = 3.0 * stubs, 0.6
        stubs += 1
        wire(net, "M3", x_label - 0.5, y_track - 0.25, x_label + 0.5, y_track + 0.25)
    top.shapes(ly.layer(*PIN_PURPOSE)).insert(pya.DBox(x_label - 0.2, y_track - 0.2, x_label + 0.2, y_track + 0.2))
    top.shapes(ly.layer(*TEXT_PURPOSE)).insert(pya.DText(net, pya.DTrans(x_label, y_track)))

# NET SPACING
# Routing of different nets must keep the layer's spacing; the kit deck finds the rest.

problems = 0
for name, nets in wires.items():
    for net, region in nets.items():
        others = pya.Region()
        for other, r in nets.items():
            if other != net:
                others += r
        close = region.merged().sized(int(SPACE[name] / ly.dbu) - 1) & others
        if not close.is_empty():
            problems += 1
            print("spacing: %s %s near %s" % (name, net, close.bbox().to_dtype(ly.dbu)))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
b = top.dbbox()
print("vco_core: %.1f x %.1f um, %d pins, %d spacing problems" % (b.width(), b.height(), len(pins), problems))
if problems:
    raise SystemExit(1)
