import os
import sys

import klayout.db as db

# DEVICE TABLE
# Each schematic instance: finger width or MIM side (um), length (um), fingers (m).
# A change of cells/preamp_core.spice is an edit of this table.
DEVICES = {
    "xtail": (20, 1, 135),
    "xm1": (20, 0.5, 300),
    "xm2": (20, 0.5, 300),
    "xsa": (24, 2, 39),
    "xsb": (24, 2, 39),
    "xrsa": (1, 75.5, 39),
    "xrsb": (1, 75.5, 39),
    "xgp": (20, 1, 2),
    "xgn": (24, 2, 1),
    "xrg": (1, 75.5, 1),
    "xfgn": (0.35, 540, 1),
    "xca": (20, 0.5, 10),
    "xcb": (20, 0.5, 10),
    "xcp": (20, 1, 1),
    "xcn": (20, 0.5, 1),
    "xcr1": (1, 75.5, 1),
    "xcr2": (1, 75.5, 1),
    "xcr3": (1, 75.5, 1),
    "xfcn": (0.35, 540, 1),
    "xcvcn": (20, 20, 6),
    "xrma": (2, 5, 1),
    "xma": (20, 1, 6),
    "xrmb": (2, 5, 1),
    "xmb": (20, 1, 6),
    "xs2": (20, 0.7, 8),
    "xs2c": (20, 0.5, 20),
    "xs2p": (20, 1, 1),
    "xs2d": (20, 2, 1),
    "xs2n": (20, 2, 20),
    "xcc": (49.5, 49.5, 1),
    "xrz": (1, 2, 1),
    "xcf": (15.66, 15.66, 1),
    "xrf": (0.35, 271.5, 1),
    "xcinj": (6.92, 6.92, 1),
    "xpark": (2, 0.5, 1),
}

# Long resistors drawn as this many equal segments in series, joined by first metal.
SEGMENTS = {"xfgn": 8, "xfcn": 8}

# NETLIST
# MOS: drain gate source body; resistors: bottom end, top end (body VSS); MIM: top, bottom.
NETS = {
    "xtail": ("TAIL", "VBP", "VDD", "VDD"),
    "xm1": ("XA", "VREF_PA", "TAIL", "TAIL"),
    "xm2": ("XB", "IN", "TAIL", "TAIL"),
    "xsa": ("XA", "VGN", "SA", "VSS"),
    "xsb": ("XB", "VGN", "SB", "VSS"),
    "xrsa": ("VSS", "SA"),
    "xrsb": ("VSS", "SB"),
    "xgp": ("VGR", "VBP", "VDD", "VDD"),
    "xgn": ("VGR", "VGR", "SG", "VSS"),
    "xrg": ("VSS", "SG"),
    "xfgn": ("VGR", "VGN"),
    "xca": ("OA", "VCN", "XA", "VSS"),
    "xcb": ("Y", "VCN", "XB", "VSS"),
    "xcp": ("VCR", "VBP", "VDD", "VDD"),
    "xcn": ("VCR", "VCR", "CR1", "VSS"),
    "xcr1": ("CR2", "CR1"),
    "xcr2": ("CR2", "CR3"),
    "xcr3": ("VSS", "CR3"),
    "xfcn": ("VCR", "VCN"),
    "xcvcn": ("VSS", "VCN", "VSS", "VSS"),
    "xrma": ("VDD", "RA"),
    "xma": ("OA", "Y", "RA", "VDD"),
    "xrmb": ("VDD", "RB"),
    "xmb": ("Y", "Y", "RB", "VDD"),
    "xs2": ("S2M", "OA", "VDD", "VDD"),
    "xs2c": ("OUT_PA", "VBPC", "S2M", "VDD"),
    "xs2p": ("VBN2", "VBP", "VDD", "VDD"),
    "xs2d": ("VBN2", "VBN2", "VSS", "VSS"),
    "xs2n": ("OUT_PA", "VBN2", "VSS", "VSS"),
    "xcc": ("CZ", "OUT_PA"),
    "xrz": ("OA", "CZ"),
    "xcf": ("IN", "FB"),
    "xrf": ("FB", "IN"),
    "xcinj": ("IN", "TEST_IN"),
    "xpark": ("TEST_IN", "PARK", "VSS", "VSS"),
}

PORTS = ["VDD", "VSS", "IN", "FB", "OUT_PA", "TEST_IN", "PARK", "VREF_PA", "VBP", "VBPC", "VBN", "VBNC"]

# FLOORPLAN
# MOS rows from the top: name, flavour, devices, arrangement, dummy net, body net, rows.
# The pair sits at the top, beside the IN end of Rf and beside Cf and Cinj.
ROWS = [
    ("pair", "p", ["xm1", "xm2"], "centroid", "TAIL", "TAIL", 4),
    ("tail", "p", ["xtail", "xgp", "xcp", "xs2p"], "sequence", "VDD", "VDD", 2),
    ("mirror", "plvt", ["xma", "xmb"], "centroid", "VDD", "VDD", 1),
    ("stage2", "plvt", ["xs2"], "sequence", "VDD", "VDD", 1),
    ("stage2_cascode", "p", ["xs2c"], "sequence", "VDD", "VDD", 1),
    ("cascode", "n", ["xca", "xcb", "xcn"], "centroid", "VSS", "VSS", 1),
    ("sink", "n", ["xsa", "xsb", "xgn"], "centroid", "VSS", "VSS", 2),
    ("stage2_sink", "n", ["xs2n", "xs2d"], "sequence", "VSS", "VSS", 1),
    ("vcn_cap", "n", ["xcvcn"], "sequence", "VSS", "VSS", 1),
    ("park", "n", ["xpark"], "sequence", None, "VSS", 1),
]
# Passive column from the top, right of Rf: MIMs, then resistor arrays (sink pairs interleaved).
PASSIVES = ["xcinj", "xcf", "xcc",
            ["xfgn", "xfcn", "xrma", "xrmb", "xrz"],
            [("xrsa", "xrsb"), "xrg", "xcr1", "xcr2", "xcr3"]]

WIDE_NETS = {"VDD": 2.0, "VSS": 2.0, "TAIL": 1.0, "XA": 1.0, "XB": 1.0, "OUT_PA": 1.0}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "urpm": (79, 20), "polyres": (66, 13), "met3_label": (70, 5),
}

SD = 0.36          # source/drain strip between gates
BREAK = 0.40       # diffusion break between islands of different nets
BUS = 0.5          # default bus width
BUS_GAP = 0.45
RING_GAP = 1.0     # ring inner edge to row content
RING_TAP = 0.29
RING_MET = 0.4
ROW_GAP = 2.0      # between rings of adjacent rows
RES_GAP = 0.6      # between resistor bodies


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.buses = []      # net, x0, y0, x1, y1: met2 buses that reach their trunk from the left
        self.wires = []      # net, y, x_end, width: met4 wires that reach their trunk from the right

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        # fill a box with as many cuts as fit, centred
        nx = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
        ox = (x0 + x1) / 2 - ((nx - 1) * (size + space) + size) / 2
        oy = (y0 + y1) / 2 - ((ny - 1) * (size + space) + size) / 2
        for i in range(nx):
            for j in range(ny):
                x = ox + i * (size + space)
                y = oy + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def frame(self, layer, x0, y0, x1, y1, width):
        self.box(layer, x0, y0, x1, y0 + width)
        self.box(layer, x0, y1 - width, x1, y1)
        self.box(layer, x0, y0, x0 + width, y1)
        self.box(layer, x1 - width, y0, x1, y1)

    def label(self, text, x, y):
        self.cell.shapes(self.index["met3_label"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def stack(self, x, y, bottom, top):
        # via stack centred on (x, y), from metal `bottom` to metal `top`
        pads = {1: 0.4, 2: 0.42, 3: 0.5, 4: 0.5}
        cut = {1: ("via1", 0.15), 2: ("via2", 0.2), 3: ("via3", 0.2)}
        for level in range(bottom, top + 1):
            half = pads[level] / 2
            self.box("met%d" % level, x - half, y - half, x + half, y + half)
        for level in range(bottom, top):
            name, size = cut[level]
            self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# MOS ROWS

def device_units(name):
    drain, gate, source, _ = NETS[name]
    fingers = DEVICES[name][2]
    units = [[source, gate, drain, gate, source] for _ in range(fingers // 2)]
    if fingers % 2:
        units.append([source, gate, drain])
    return units


def interleave(first, second):
    # ABBA order; the longer group's rest at the end
    result, k = [], 0
    while first or second:
        pick = first if ("ABBA"[k % 4] == "A" and first) or not second else second
        result.append(pick.pop(0))
        k += 1
    return result


def arrange(devices, arrangement):
    if arrangement == "sequence":
        return [unit for name in devices for unit in device_units(name)]
    units = interleave(device_units(devices[0]), device_units(devices[1]))
    for name in devices[2:]:
        units += device_units(name)
    return units


def islands(units):
    # join units that share an end net into one diffusion
    result = []
    for unit in units:
        if result and result[-1][-1] == unit[0]:
            result[-1] += unit[1:]
        elif result and result[-1][-1] == unit[-1]:
            result[-1] += unit[::-1][1:]
        else:
            result.append(list(unit))
    return result


def bus_width(net):
    return WIDE_NETS.get(net, BUS)


def bus_stack(canvas, pins, y_edge, direction, riser=0.27):
    """Draw met2 buses beyond y_edge (direction +1 up, -1 down), one per net in pin order,
    and a met1 riser with vias from each pin (x, y, net) to its bus. Returns the far edge."""
    nets = []
    for _, _, net in pins:
        if net not in nets:
            nets.append(net)
    y = y_edge + direction * 0.6
    lines = {}
    for net in nets:
        width = bus_width(net)
        lines[net] = (y, y + direction * width)
        y += direction * (width + BUS_GAP)
    for x, y_pin, net in pins:
        y0, y1 = lines[net]
        canvas.box("met1", x - riser / 2, y_pin, x + riser / 2, y1)
        canvas.cuts("via1", x - 0.075, min(y0, y1) + 0.09, x + 0.075, max(y0, y1) - 0.09, 0.15, 0.17)
    for net in nets:
        xs = [x for x, _, n in pins if n == net]
        y0, y1 = sorted(lines[net])
        canvas.box("met2", min(xs) - 0.3, y0, max(xs) + 0.3, y1)
        canvas.buses.append([net, min(xs) - 0.3, y0, max(xs) + 0.3, y1])
    return y - direction * BUS_GAP


def mos_row(canvas, x0, y0, flavour, units, width, length):
    """Fingers of one width and length from x0, diffusion bottom at y0; returns the content box."""
    x = x0
    sd_pins, gates = [], []
    diff_boxes = []
    for island in islands(units):
        start = x
        for k, net in enumerate(island):
            if k % 2 == 0:
                sd_pins.append((x + SD / 2, net))
                x += SD
            else:
                gates.append((x, x + length, net))
                x += length
        diff_boxes.append((start, x))
        x += BREAK
    x_end = x - BREAK
    top = y0 + width

    # diffusion and implants
    for a, b in diff_boxes:
        canvas.box("diff", a, y0, b, top)
    implant = "nsdm" if flavour == "n" else "psdm"
    canvas.box(implant, x0 - 0.125, y0 - 0.125, x_end + 0.125, top + 0.125)
    if flavour == "plvt":
        canvas.box("lvtn", x0 - 0.18, y0 - 0.18, x_end + 0.18, top + 0.18)

    # source/drain contacts
    n_licon = max(1, int((width - 0.24 - 0.17) / 0.34) + 1)
    licon_span = (n_licon - 1) * 0.34 + 0.17
    for xc, _ in sd_pins:
        ly0 = y0 + (width - licon_span) / 2
        canvas.cuts("licon", xc - 0.085, ly0, xc + 0.085, ly0 + licon_span, 0.17, 0.17)
        canvas.box("li", xc - 0.085, ly0 - 0.08, xc + 0.085, ly0 + licon_span + 0.08)
        canvas.cuts("mcon", xc - 0.085, ly0, xc + 0.085, ly0 + licon_span, 0.17, 0.19)

    # gates and straps
    strap0, strap1 = top + 0.25, top + 0.7
    for a, b, _ in gates:
        canvas.box("poly", a, y0 - 0.13, b, strap1)
    groups = []
    for a, b, net in gates:
        if groups and groups[-1][2] == net:
            groups[-1][1] = b
        else:
            groups.append([a, b, net])
    for a, b, net in groups:
        canvas.box("poly", a, strap0, b, strap1)
    canvas.box("npc", x0, top + 0.29, x_end, top + 0.66)
    gate_pins = []
    for a, b, net in gates:
        xc = (a + b) / 2
        canvas.box("licon", xc - 0.085, top + 0.39, xc + 0.085, top + 0.56)
        canvas.box("mcon", xc - 0.085, top + 0.39, xc + 0.085, top + 0.56)
        gate_pins.append((xc, top + 0.33, net))
    for a, b, net in groups:
        centres = [(g0 + g1) / 2 for g0, g1, n in gates if a <= g0 and g1 <= b]
        canvas.box("li", min(centres) - 0.165, top + 0.39, max(centres) + 0.165, top + 0.56)

    # body tap strips along both sides of the fingers, joined to the ring: the ring alone
    # leaves the middle of a 20 um finger more than 15 um from a tap (latch-up rule)
    tap_implant = "psdm" if flavour == "n" else "nsdm"
    for t0 in (y0 - 0.69, strap1 + 0.3):
        canvas.box("tap", x0 - RING_GAP, t0, x_end + RING_GAP, t0 + RING_TAP)
        canvas.box("li", x0 - RING_GAP, t0, x_end + RING_GAP, t0 + RING_TAP)
        canvas.box(tap_implant, x0 - RING_GAP, t0 - 0.125, x_end + RING_GAP, t0 + RING_TAP + 0.125)
        canvas.cuts("licon", x0 - RING_GAP + 0.5, t0 + 0.06, x_end + RING_GAP - 0.5, t0 + 0.23, 0.17, 0.17)

    top_edge = bus_stack(canvas, gate_pins, strap1, +1)
    sd_top = y0 + (width + licon_span) / 2 + 0.06
    bottom_edge = bus_stack(canvas, [(xc, sd_top, net) for xc, net in sd_pins], y0 - 0.13, -1)
    return (x0, bottom_edge, x_end, top_edge)


def ring(canvas, box, flavour, net, stub=True):
    """Tap ring around box; returns the outer box. A met2 stub on its bottom side reaches the trunk."""
    grow = RING_GAP + RING_TAP
    x0, y0, x1, y1 = box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow
    canvas.frame("tap", x0, y0, x1, y1, RING_TAP)
    canvas.frame("li", x0, y0, x1, y1, RING_TAP)
    implant = "psdm" if flavour == "n" else "nsdm"
    canvas.frame(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125, RING_TAP + 0.25)
    over = (RING_MET - RING_TAP) / 2
    mx0, my0, mx1, my1 = x0 - over, y0 - over, x1 + over, y1 + over
    canvas.frame("met1", mx0, my0, mx1, my1, RING_MET)
    t = RING_TAP
    for bx0, by0, bx1, by1 in ((x0 + t, y0, x1 - t, y0 + t), (x0 + t, y1 - t, x1 - t, y1),
                               (x0, y0 + t, x0 + t, y1 - t), (x1 - t, y0 + t, x1, y1 - t)):
        canvas.cuts("licon", bx0 + 0.06, by0 + 0.06, bx1 - 0.06, by1 - 0.06, 0.17, 0.17)
        canvas.cuts("mcon", bx0 + 0.06, by0 + 0.06, bx1 - 0.06, by1 - 0.06, 0.17, 0.19)
    if flavour != "n":
        canvas.box("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    if not stub:
        return (x0, y0, x1, y1)
    yc = (my0 + my0 + RING_MET) / 2
    canvas.cuts("via1", mx1 - 3.0, yc - 0.075, mx1 - 0.3, yc + 0.075, 0.15, 0.17)
    canvas.box("met2", mx1 - 3.1, yc - 0.2, mx1, yc + 0.2)
    canvas.buses.append([net, mx1 - 3.1, yc - 0.2, mx1, yc + 0.2])
    return (x0, y0, x1, y1)


def row_extent(flavour, units, width, length):
    # dry run on a scratch canvas for the row's size
    return mos_row(Canvas("scratch"), 0, 0, flavour, units, width, length)


# PASSIVES

def resistor(canvas, x0, y0, width, length):
    """Straight poly resistor with its bottom end at y0; returns the two head pin heights."""
    head = 2.08
    top = y0 + 2 * head + length
    canvas.box("poly", x0, y0, x0 + width, top)
    canvas.box("polyres", x0, y0 + head, x0 + width, y0 + head + length)
    n_slot = max(1, int((width - 0.16 + 0.35) / 0.54))
    for y_head in (y0, top - head):
        slot0 = y_head + 0.08 if y_head == y0 else y_head
        pitch = (width - 0.16 - 0.19) / (n_slot - 1) if n_slot > 1 else 0
        for k in range(n_slot):
            sx = x0 + 0.08 + k * pitch if n_slot > 1 else x0 + (width - 0.19) / 2
            canvas.box("licon", sx, slot0, sx + 0.19, slot0 + 2.0)
        ly0 = y0 if y_head == y0 else top - head - 0.08
        canvas.box("li", x0, ly0, x0 + width, ly0 + 2.16)
        canvas.cuts("mcon", x0 + 0.08, ly0 + 0.09, x0 + width - 0.08, ly0 + 2.07, 0.17, 0.19)
        canvas.box("met1", x0, ly0 + 0.03, x0 + width, ly0 + 2.135)
    return y0 + 0.03, top - 0.03


def resistor_implants(canvas, x0, y0, x1, y1, kind):
    grow = max(0.2, (1.27 - (x1 - x0)) / 2)   # rpm and urpm are at least 1.27 wide
    canvas.box("rpm" if kind == "high" else "urpm", x0 - grow, y0 - 0.2, x1 + grow, y1 + 0.2)
    canvas.box("psdm", x0 - 0.265, y0 - 0.265, x1 + 0.265, y1 + 0.265)
    canvas.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


def mim(canvas, x0, y0, side, name):
    """cap_mim_m3_1 with its bottom-plate contact on the left; met4 wires leave to the left."""
    top_net, bottom_net = NETS[name]
    c0, c1 = x0 + 1.66, x0 + 1.66 + side
    canvas.box("capm", c0, y0, c1, y0 + side)
    canvas.box("met3", x0, y0 - 0.2, c1 + 0.2, y0 + side + 0.2)
    canvas.box("met4", c0 + 0.195, y0 + 0.195, c1 - 0.195, y0 + side - 0.195)
    canvas.cuts("via3", c0 + 0.36, y0 + 0.36, c1 - 0.36, y0 + side - 0.36, 0.2, 0.6)
    canvas.box("met4", c0 - 1.64, y0 - 0.14, c0 - 1.16, y0 + side + 0.14)
    canvas.cuts("via3", c0 - 1.5, y0 + 0.16, c0 - 1.3, y0 + side - 0.16, 0.2, 0.2)
    # top plate leaves upward, then left above the bottom contact
    tab_x0 = c0 + 0.195
    wire_y = y0 + side + 0.9
    canvas.box("met4", tab_x0, y0 + side - 1.0, tab_x0 + 1.0, wire_y + 0.25)
    canvas.wires.append([top_net, wire_y, tab_x0 + 1.0, 0.5])
    canvas.wires.append([bottom_net, y0 + side / 2, c0 - 1.16, 1.0])
    return (x0, y0 - 0.2, c1 + 0.2, wire_y + 0.25)


def array_columns(entries):
    """Resistor columns: width, length, bottom net, top net, and the joins to the next column."""
    columns = []
    for entry in entries:
        if isinstance(entry, tuple):
            names = interleave([entry[0]] * DEVICES[entry[0]][2], [entry[1]] * DEVICES[entry[1]][2])
        else:
            names = [entry] * DEVICES[entry][2]
        for name in names:
            width, length, _ = DEVICES[name]
            start, end = NETS[name]
            count = SEGMENTS.get(name, 1)
            for k in range(count):
                column = {"w": width, "l": snap(length / count), "bottom": None, "top": None, "join": None}
                if k == 0:
                    column["bottom"] = start
                if k == count - 1:
                    column["top" if k % 2 == 0 else "bottom"] = end
                else:
                    column["join"] = "top" if k % 2 == 0 else "bottom"
                columns.append(column)
    return columns


def resistor_array(canvas, x0, y_top, entries):
    """Columns of res_high_po below y_top, in a substrate ring; buses leave by met4 to the left."""
    columns = array_columns(entries)
    height = max(2 * 2.08 + c["l"] for c in columns)
    n_top = len({c["top"] for c in columns if c["top"]})
    y0 = y_top - RING_GAP - RING_TAP - 1.0 - n_top * (BUS + BUS_GAP) - 0.6 - height
    x = x0
    bottoms, tops, heads = [], [], []
    for column in columns:
        width = column["w"]
        y_bottom, y_top_pin = resistor(canvas, x, y0, width, column["l"])
        if column["bottom"]:
            bottoms.append((x + width / 2, y_bottom + 1.0, column["bottom"]))
        if column["top"]:
            tops.append((x + width / 2, y_top_pin - 1.0, column["top"]))
        heads.append((x, width, y_bottom, y_top_pin))
        x += width + RES_GAP
    x_end = x - RES_GAP
    for k, column in enumerate(columns):
        if column["join"]:
            xa, wa, ba, ta = heads[k]
            xb, wb, bb, tb = heads[k + 1]
            y = ta - 1.5 if column["join"] == "top" else ba + 0.5
            canvas.box("met1", xa + wa / 2, y - 0.5, xb + wb / 2, y + 0.5)
    resistor_implants(canvas, x0, y0, x_end, y0 + height, "high")
    start = len(canvas.buses)
    top_edge = bus_stack(canvas, tops, y0 + height, +1)
    bottom_edge = bus_stack(canvas, bottoms, y0, -1)
    mine = canvas.buses[start:]
    del canvas.buses[start:]
    for net, bx0, by0, bx1, by1 in mine:
        yc = (by0 + by1) / 2
        canvas.stack(bx0 - 0.5, yc, 2, 4)
        canvas.box("met2", bx0 - 0.75, by0, bx0, by1)
        canvas.wires.append([net, yc, bx0 - 0.5, 0.5])
    return ring_passive(canvas, (x0, bottom_edge, x_end, top_edge))


def ring_passive(canvas, box):
    # substrate ring of a passive; its VSS leaves by a via stack and met4 to the left
    outer = ring(canvas, box, "n", "VSS", stub=False)
    mx0 = outer[0] - (RING_MET - RING_TAP) / 2
    my0 = outer[1] - (RING_MET - RING_TAP) / 2
    canvas.stack(mx0 + 1.0, my0 + RING_MET / 2, 1, 4)
    canvas.wires.append(["VSS", my0 + RING_MET / 2, mx0 + 1.0, 0.5])
    return outer


def passive(canvas, x0, y_top, entry):
    if isinstance(entry, list):
        return resistor_array(canvas, x0, y_top, entry)
    side = DEVICES[entry][0]
    return mim(canvas, x0, y_top - side - 1.2, side, entry)


# TRUNKS

def trunks(canvas, x0, nets, label_y):
    """One vertical met3 trunk per net: met2 buses of the rows join it from the left,
    met4 wires of the passives from the right."""
    positions = {}
    x = x0
    for net in nets:
        width = max(0.6, WIDE_NETS.get(net, 0.6))
        positions[net] = (x, x + width)
        x += width + 0.6
    spans = {net: [] for net in nets}
    for net, bx0, by0, bx1, by1 in canvas.buses:
        t0, t1 = positions[net]
        canvas.box("met2", bx1, by0, t1, by1)
        canvas.cuts("via2", t0 + 0.1, by0 + 0.06, t1 - 0.1, by1 - 0.06, 0.2, 0.2)
        spans[net] += [by0, by1]
    for net, y, x_end, width in canvas.wires:
        t0, t1 = positions[net]
        canvas.box("met4", t0, y - width / 2, x_end, y + width / 2)
        canvas.cuts("via3", t0 + 0.1, y - width / 2 + 0.06, t1 - 0.1, y + width / 2 - 0.06, 0.2, 0.2)
        spans[net] += [y - width / 2, y + width / 2]
    for net, (t0, t1) in list(positions.items()):
        ys = spans[net] or [label_y - 1.0, label_y + 1.0]
        canvas.box("met3", t0, min(ys) - 0.2, t1, max(ys) + 0.2)
        positions[net] = (t0, t1, min(ys) - 0.2, max(ys) + 0.2)
    return positions


# CORE

def row_parts(row):
    name, flavour, devices, arrangement, dummy, body, count = row
    units = arrange(devices, arrangement)
    per_row = -(-len(units) // count)
    parts = [units[k:k + per_row] for k in range(0, len(units), per_row)]
    # alternate rows run backwards so that interleaved groups share one centroid
    parts = [p if k % 2 == 0 else p[::-1] for k, p in enumerate(parts)]
    if dummy:
        parts = [[[dummy] * 3] + p + [[dummy] * 3] for p in parts]
    return parts


def draw(name="preamp_core"):
    canvas = Canvas(name)

    # mos rows, right-aligned at x = 0, from y = 0 down
    y_cursor = 0.0
    margin = RING_GAP + RING_TAP
    for row in ROWS:
        _, flavour, devices, _, _, body, _ = row
        width, length, _ = DEVICES[devices[0]]
        for part in row_parts(row):
            box = row_extent(flavour, part, width, length)
            x_left = -margin - (box[2] - box[0])
            y_diff = y_cursor - margin - box[3]
            content = mos_row(canvas, x_left, y_diff, flavour, part, width, length)
            outer = ring(canvas, content, flavour, body)
            y_cursor = outer[1] - ROW_GAP - (0.18 if flavour != "n" else 0)
    rows_bottom = y_cursor

    # channel nets: every net that leaves a row or a passive, and every port
    nets = []
    for net, *_ in canvas.buses:
        if net not in nets:
            nets.append(net)
    passive_nets = [NETS["xrf"][0], NETS["xrf"][1], "VSS"]
    for entry in PASSIVES:
        for column in array_columns(entry) if isinstance(entry, list) else []:
            passive_nets += [column["bottom"], column["top"]]
        if not isinstance(entry, list):
            passive_nets += list(NETS[entry])
    for net in passive_nets + PORTS:
        if net and net not in nets:
            nets.append(net)
    channel_x0 = 2.0
    channel_width = sum(max(0.6, WIDE_NETS.get(n, 0.6)) + 0.6 for n in nets)

    # Rf: one straight res_xhigh_po beside the channel, IN end at the top
    rf_width, rf_length, _ = DEVICES["xrf"]
    rf_x = channel_x0 + channel_width + 2.5
    rf_bottom = -2.5 - rf_length - 4.16
    y_fb, y_in = resistor(canvas, rf_x, rf_bottom, rf_width, rf_length)
    resistor_implants(canvas, rf_x, rf_bottom, rf_x + rf_width, rf_bottom + 4.16 + rf_length, "xhigh")
    bottom_net, top_net = NETS["xrf"]
    rf_pins = ((y_in - 1.0, top_net), (y_fb + 1.0, bottom_net))
    for y_pin, net in rf_pins:
        canvas.stack(rf_x + rf_width / 2, y_pin, 1, 4)
        canvas.wires.append([net, y_pin, rf_x + rf_width / 2, 0.5])
    rf_ring = ring_passive(canvas, (rf_x, rf_bottom, rf_x + rf_width, rf_bottom + 4.16 + rf_length))
    rf_pads = [y_pin for y_pin, _ in rf_pins] + [rf_ring[1] + RING_TAP / 2]

    # MIMs and resistor arrays: their met4 wires cross Rf's column clear of its three pads
    x_col = rf_ring[2] + 3.0
    y = -6.0
    for entry in PASSIVES:
        scratch = Canvas("scratch")
        size = passive(scratch, 0, 0, entry)
        height = -size[1]
        for y_pad in sorted(rf_pads, reverse=True):
            if y - height - 1.5 < y_pad < y + 1.5:
                y = y_pad - 2.0
        box = passive(canvas, x_col, y, entry)
        y = box[1] - 3.0

    label_y = min(rows_bottom, y) - 2.0
    positions = trunks(canvas, channel_x0, nets, label_y)
    for port in PORTS:
        t0, t1, y0, y1 = positions[port]
        canvas.label(port, (t0 + t1) / 2, (y0 + y1) / 2)
    return canvas


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/preamp_core.gds"
    canvas = draw()
    os.makedirs(os.path.dirname(out), exist_ok=True)
    canvas.layout.write(out)
    box = canvas.cell.dbbox()
    print("%s: %.1f x %.1f um" % (out, box.width(), box.height()))


if __name__ == "__main__":
    main()
