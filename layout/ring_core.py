import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "ring_core.sp")
GDS = os.path.join(ROOT, "build", "layout", "ring_core.gds")
PNG = os.path.join(ROOT, "doc", "ring_core_layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0),
}
PIN = {"m2": (10, 2), "m3": (30, 2)}
TEXT = {"m2": (10, 25), "m3": (30, 25)}


# device sizes from the schematic
def read_sizes():
    sizes = {}
    with open(SCHEMATIC) as handle:
        for line in handle:
            fields = line.split("$")[0].split()
            if not fields or not fields[0].startswith("x"):
                continue
            params = dict(re.findall(r"(\w+)=([\d.]+)u?", " ".join(fields[6:])))
            sizes[fields[0]] = (fields[5], float(params["w"]), float(params["l"]), int(params["ng"]))
    return sizes


# ring: node of each cell, the nets on its gates and its readout port
NODES = ["a0", "a1", "a2", "b0", "b1", "b2"]
PORT = {"a0": "ph0", "b1": "ph1", "a2": "ph2", "b0": "ph3", "a1": "ph4", "b2": "ph5"}
HOLD = {"a0", "b2"}

SIZES = read_sizes()
DEVICES = {
    "main": ("xmn_{node}", "xmp_{node}"),
    "aux": ("xan_{node}", "xap_{node}"),
    "cc": ("xcn_{node}", "xcp_{node}"),
    "hold": ("xh_{node}", None),
    "ro1": ("xrn1_{port}", "xrp1_{port}"),
    "ro2": ("xrn2_{port}", "xrp2_{port}"),
}
SLOTS = ["hold", "cc", "aux", "main", "ro1", "ro2"]
GAP = {"hold": 0.8, "cc": 0.8, "aux": 0.8, "main": 1.0, "ro1": 1.0, "ro2": 1.0}


def devices(slot, node):
    return [name.format(node=node, port=PORT[node]) if name else None for name in DEVICES[slot]]


# the six half stages are drawn alike, so every node must carry the same sizes
for slot in SLOTS:
    for kind in (0, 1):
        found = {SIZES[devices(slot, node)[kind]] for node in NODES if devices(slot, node)[kind]}
        if len(found) > 1:
            sys.exit("%s: sizes differ between the half stages: %s" % (slot, sorted(found)))


def finger(name):
    model, width, length, fingers = SIZES[name]
    per_finger = width / fingers
    if abs(per_finger * 100 - round(per_finger * 100)) > 1e-6:
        sys.exit("%s: finger width %.4g um is off the 10 nm grid" % (name, per_finger))
    return model, width, length, fingers, per_finger


# finger pitch and outline of the kit's mos cells
def pitch(length):
    return length + 0.38


def span(length, fingers):
    return fingers * pitch(length) + 0.3


def gates(node):
    side, stage = node[0], int(node[1])
    other = "b" if side == "a" else "a"
    return {
        "main": "%s%d" % (side, (stage - 1) % 3),
        "aux": "%s%d" % (other, (stage + 1) % 3),
        "cc": "%s%d" % (other, stage),
    }


# row heights follow the widest finger of each type
n_fingers = [finger(devices(slot, "a0")[0])[4] for slot in SLOTS]
p_fingers = [finger(devices(slot, "a0")[1])[4] for slot in SLOTS if DEVICES[slot][1]]
RAIL_VSS = (0.0, 1.2)
N_TOP = RAIL_VSS[1] + 0.8 + max(n_fingers)
N_STRAP = N_TOP - 1.0
TRACK_BASE = N_TOP + 0.9
TRACK_PITCH = 0.8
# a cells use the even tracks and b cells the odd ones, so no two taps of a cell run side by side;
# a hold tap takes the other column's main track, which never reaches this side
TRACKS = {"cc_a": 0, "cc_b": 1, "aux_a": 2, "aux_b": 3, "main_a": 4, "main_b": 5,
          "ro_a": 4, "ro_b": 5, "hold_a": 5, "hold_b": 4}
P_BOTTOM = TRACK_BASE + TRACK_PITCH * 5 + 0.9
P_TOP = P_BOTTOM + max(p_fingers)
P_STRAP = P_BOTTOM + 1.0
RAIL_VRING = (P_TOP + 0.6, P_TOP + 2.2)
ROW_PITCH = RAIL_VRING[1] + 1.1


def track(name):
    return TRACK_BASE + TRACK_PITCH * TRACKS[name]


# channel: hold spine in the middle, one spine a node, a nodes mirror b nodes
SPINE_STEP = 1.2
SPINE_ORDER = ["0", "1", "2"]
CELL_X0 = SPINE_STEP * (len(SPINE_ORDER) + 0.5)


def spine_x(node):
    x = SPINE_STEP * (SPINE_ORDER.index(node[1]) + 1)
    return x if node[0] == "b" else -x


# slot positions along a cell
slot_x = {}
x = CELL_X0
for slot in SLOTS:
    slot_x[slot] = x
    widths = [span(finger(name)[2], finger(name)[3]) for name in devices(slot, "a0") if name]
    x += max(widths) + GAP[slot]
CELL_END = x
VRING_STRAP = (CELL_END + 0.2, CELL_END + 2.7)
VSS_STRAP = (VRING_STRAP[1] + 0.6, VRING_STRAP[1] + 3.1)
HALF_WIDTH = VSS_STRAP[1] + 0.3


class Drawer:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("ring_core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2, side=1):
        if side < 0:
            x1, x2 = -x2, -x1
        self.top.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(pya.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(pya.DText(text, x, y))
        self.top.shapes(self.index[layer]).insert(pya.DText(text, x, y))

    def device(self, name, x, y, side):
        model, width, length, fingers, _ = finger(name)
        pcell = "pmos" if model.endswith("pmos") else "nmos"
        cell = self.layout.create_cell(pcell, "SG13_dev", {
            "w": "%gu" % width, "l": "%gu" % length, "ng": str(fingers), "model": model})
        trans = pya.DTrans(pya.DTrans.M90, -x, y) if side < 0 else pya.DTrans(x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def via1(self, x, y, side):
        self.box("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145, side)
        self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095, side)
        self.box("m2", x - 0.15, y - 0.15, x + 0.15, y + 0.15, side)

    def via2(self, x, y, side):
        self.box("m2", x - 0.15, y - 0.15, x + 0.15, y + 0.15, side)
        self.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095, side)
        self.box("m3", x - 0.15, y - 0.15, x + 0.15, y + 0.15, side)

    def up_to_m4(self, x, y, side):
        self.box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2, side)
        self.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095, side)
        self.box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2, side)
        self.via3(x, y, side)

    def via3(self, x, y, side):
        self.box("m3", x - 0.15, y - 0.15, x + 0.15, y + 0.15, side)
        self.box("via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095, side)
        self.box("m4", x - 0.15, y - 0.15, x + 0.15, y + 0.15, side)

    def m4_line(self, xa, xb, y):
        self.box("m4", min(xa, xb) - 0.15, y - 0.15, max(xa, xb) + 0.15, y + 0.15)

    def m2_line(self, xa, xb, y, side=1):
        self.box("m2", min(xa, xb) - 0.15, y - 0.15, max(xa, xb) + 0.15, y + 0.15, side)

    def m3_line(self, x, ya, yb, side=1):
        self.box("m3", x - 0.15, min(ya, yb) - 0.15, x + 0.15, max(ya, yb) + 0.15, side)


# one transistor with its gate bar and straps; returns the gate connector's x
def transistor(draw, name, x0, base, side, kind, drain_y, vss_gate=False):
    model, width, length, fingers, per_finger = finger(name)
    step = pitch(length)
    top = base + (N_TOP if kind == "n" else P_BOTTOM + per_finger)
    bottom = top - per_finger
    draw.device(name, x0, bottom, side)

    # gate bar on the channel side
    # a single finger has no gap between gates, so its contact sits over the source end
    first, last = x0 + 0.34, x0 + 0.34 + (fingers - 1) * step + length
    contact_x = [x0 + k * step + 0.15 for k in range(1, fingers)] or [x0 + 0.15]
    first, last = min(first, contact_x[0] - 0.15), max(last, contact_x[-1] + 0.15)
    if kind == "n":
        poly, cont, metal = (top + 0.14, top + 0.46), (top + 0.23, top + 0.39), (top + 0.20, top + 0.44)
    else:
        poly, cont, metal = (bottom - 0.46, bottom - 0.14), (bottom - 0.39, bottom - 0.23), (bottom - 0.44, bottom - 0.20)
        draw.box("psd", first - 0.2, bottom - 0.6, last + 0.2, bottom, side)
    draw.box("poly", first, poly[0], last, poly[1], side)
    for cx in contact_x:
        draw.box("cont", cx - 0.08, cont[0], cx + 0.08, cont[1], side)
    connector = x0 + 0.34 + length / 2
    draw.box("m1", min(connector, contact_x[0]) - 0.15, metal[0], max(connector - 0.15, contact_x[-1] + 0.18),
             metal[1], side)

    # sources to the rail, drains to the strap
    for k in range(fingers + 1):
        cx = x0 + k * step + 0.15
        if k % 2 == 0:
            if kind == "n":
                draw.box("m1", cx - 0.08, base + RAIL_VSS[1] - 0.1, cx + 0.08, bottom + 0.1, side)
            else:
                draw.box("m1", cx - 0.08, top - 0.1, cx + 0.08, base + RAIL_VRING[0] + 0.1, side)
        else:
            draw.via1(cx, drain_y, side)
    drains = [x0 + k * step + 0.15 for k in range(1, fingers + 1, 2)]
    if vss_gate:
        draw.box("m1", x0 + 0.07, top - 0.1, x0 + 0.33, metal[1], side)
    return connector, metal, drains


def half_cell(draw, node, row, side):
    base = (2 - row) * ROW_PITCH
    nets = gates(node)
    column = "a" if side < 0 else "b"
    n_strap, p_strap = base + N_STRAP, base + P_STRAP
    reach = {"n": [], "p": []}

    # hold device, nearest the channel
    hold_gate = node in HOLD
    connector, metal, drains = transistor(draw, devices("hold", node)[0], slot_x["hold"], base, side, "n", n_strap,
                                          vss_gate=not hold_gate)
    reach["n"] += drains
    if hold_gate:
        y = base + track("hold_" + column)
        draw.box("m1", connector - 0.15, metal[0], connector + 0.15, y, side)
        draw.via1(connector, y, side)
        draw.m2_line(side * connector, 0, y)
        draw.via2(0, y, 1)

    # main, auxiliary and cross-coupled inverters
    for slot in ("cc", "aux", "main"):
        n_name, p_name = devices(slot, node)
        connector, n_metal, drains = transistor(draw, n_name, slot_x[slot], base, side, "n", n_strap)
        reach["n"] += drains
        _, p_metal, drains = transistor(draw, p_name, slot_x[slot], base, side, "p", p_strap)
        reach["p"] += drains
        draw.box("m1", connector - 0.15, n_metal[0], connector + 0.15, p_metal[1], side)
        name = "%s_%s" % (slot, column)
        y = base + track(name)
        draw.via1(connector, y, side)
        draw.up_to_m4(connector, y, side)
        target = spine_x(nets[slot])
        draw.m4_line(side * connector, target, y)
        draw.via3(target, y, 1)

    # node strap: n drains to the spine, p drains through the link
    link = slot_x["ro1"] - GAP["main"] / 2
    draw.m2_line(side * link, spine_x(node), n_strap)
    draw.via2(spine_x(node), n_strap, 1)
    draw.m2_line(side * min(reach["p"]), side * link, p_strap)
    draw.m3_line(side * link, n_strap, p_strap)
    for y in (n_strap, p_strap):
        draw.via2(side * link, y, 1)

    # readout: two inverters, the second drives the port
    source = link
    for slot in ("ro1", "ro2"):
        n_name, p_name = devices(slot, node)
        connector, n_metal, n_drains = transistor(draw, n_name, slot_x[slot], base, side, "n", n_strap)
        _, p_metal, p_drains = transistor(draw, p_name, slot_x[slot], base, side, "p", p_strap)
        draw.box("m1", connector - 0.15, n_metal[0], connector + 0.15, p_metal[1], side)
        y = base + track("ro_" + column)
        draw.via1(connector, y, side)
        draw.m2_line(side * source, side * connector, y)
        draw.via2(side * source, y, 1)
        widths = [span(finger(name)[2], finger(name)[3]) for name in (n_name, p_name)]
        output = slot_x[slot] + max(widths) + GAP[slot] / 2
        draw.m2_line(side * min(n_drains), side * output, n_strap)
        draw.m2_line(side * min(p_drains), side * output, p_strap)
        draw.m3_line(side * output, n_strap, p_strap)
        for strap in (n_strap, p_strap):
            draw.via2(side * output, strap, 1)
        source = output
    draw.label("m3", PORT[node], side * source, (n_strap + p_strap) / 2,
               side * source - 0.15, n_strap, side * source + 0.15, p_strap)


def rails(draw, row):
    base = (2 - row) * ROW_PITCH
    edge = HALF_WIDTH - 0.3

    # substrate tap and vss rail
    draw.box("m1", -edge, base + RAIL_VSS[0], edge, base + RAIL_VSS[1])
    draw.box("activ", -VRING_STRAP[0], base + 0.2, VRING_STRAP[0], base + 1.0)
    draw.box("psd", -VRING_STRAP[0] - 0.1, base + 0.1, VRING_STRAP[0] + 0.1, base + 1.1)
    contacts(draw, -VRING_STRAP[0], VRING_STRAP[0], base + 0.6)

    # well tap and vring rail, on metal 1 and 2
    low, high = base + RAIL_VRING[0], base + RAIL_VRING[1]
    draw.box("m1", -VRING_STRAP[1], low, VRING_STRAP[1], high)
    draw.box("m2", -VRING_STRAP[1], low, VRING_STRAP[1], high)
    draw.box("activ", -VRING_STRAP[0], low + 0.2, VRING_STRAP[0], high - 0.2)
    contacts(draw, -VRING_STRAP[0], VRING_STRAP[0], (low + high) / 2)
    draw.box("nwell", -VRING_STRAP[0] - 0.5, base + P_BOTTOM - 1.0, VRING_STRAP[0] + 0.5, high + 0.5)

    # rails to the straps at both ends
    for side in (-1, 1):
        via_array(draw, "via1", VRING_STRAP[0] + 0.2, VRING_STRAP[1] - 0.2, low + 0.2, high - 0.2, side)
        via_array(draw, "via2", VRING_STRAP[0] + 0.2, VRING_STRAP[1] - 0.2, low + 0.2, high - 0.2, side)
        draw.box("m2", VSS_STRAP[0], base + RAIL_VSS[0], VSS_STRAP[1], base + RAIL_VSS[1], side)
        via_array(draw, "via1", VSS_STRAP[0] + 0.2, VSS_STRAP[1] - 0.2, base + 0.2, base + 1.0, side)
        via_array(draw, "via2", VSS_STRAP[0] + 0.2, VSS_STRAP[1] - 0.2, base + 0.2, base + 1.0, side)


def contacts(draw, x1, x2, y):
    x = x1 + 0.2
    while x + 0.16 <= x2 - 0.1:
        draw.box("cont", x, y - 0.08, x + 0.16, y + 0.08)
        x += 0.5


def via_array(draw, layer, x1, x2, y1, y2, side):
    y = y1
    while y + 0.19 <= y2 + 1e-9:
        x = x1
        while x + 0.19 <= x2 + 1e-9:
            draw.box(layer, x, y, x + 0.19, y + 0.19, side)
            x += 0.5
        y += 0.5


def build():
    draw = Drawer()
    for row in range(3):
        rails(draw, row)
        half_cell(draw, "a%d" % row, row, -1)
        half_cell(draw, "b%d" % row, row, 1)

    # spines span every tap of every row
    low = N_STRAP
    high = 2 * ROW_PITCH + max(track(name) for name in TRACKS)
    for node in NODES:
        draw.m3_line(spine_x(node), low, high)
    draw.m3_line(0, low, high)
    draw.label("m3", "hold", 0, high, -0.15, high - 1.0, 0.15, high)
    draw.box("m3", -0.5, 1.6, 0.5, 2.6)
    draw.label("m3", "holdb", 0, 2.1, -0.5, 1.6, 0.5, 2.6)

    # power straps
    top = 2 * ROW_PITCH + RAIL_VRING[1]
    for side in (-1, 1):
        draw.box("m3", VRING_STRAP[0], 0, VRING_STRAP[1], top, side)
        draw.box("m3", VSS_STRAP[0], 0, VSS_STRAP[1], top, side)
    x = -(VRING_STRAP[0] + VRING_STRAP[1]) / 2
    draw.label("m3", "vring", x, top / 2, -VRING_STRAP[1], 0, -VRING_STRAP[0], top)
    x = -(VSS_STRAP[0] + VSS_STRAP[1]) / 2
    draw.label("m3", "vss", x, top / 2, -VSS_STRAP[1], 0, -VSS_STRAP[0], top)
    return draw


def picture(path, width, height):
    view = pya.LayoutView()
    view.load_layout(GDS, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, int(900 * width / height) + 40, 900)


def main():
    draw = build()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    draw.layout.write(GDS)
    box = draw.top.dbbox()
    picture(PNG, box.width(), box.height())
    print("ring_core: %.2f x %.2f um, %.0f um2" % (box.width(), box.height(), box.width() * box.height()))


main()
