"""The drawn funtick_core, placed and wired over device cells that the kit's PCells made."""
import sys
from collections import defaultdict

import gdstk

GRID = 0.005
LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]
PORTS = ["vdd", "vss", "enable", "low_range", "ibranch", "iota", "share_a", "reset_a", "share_b", "reset_b",
         "track", "transfer", "vctl"]

TRACK_PITCH = 0.8
SPINE_PITCH = 0.8
CHANNEL_MARGIN = 1.6
ROW_GAP = 1.2


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    layer, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer, datatype=datatype))


def wire(cell, layer, x0, y0, x1, y1, width=0.3):
    half = width / 2
    box(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def stack(cell, x, y, low, high):
    """Vias and landing pads from metal low up to metal high, centred on (x, y)."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        metal = METALS[level]
        half = {"m5": 0.5, "tm1": 0.82}.get(metal, 0.2)
        if metal == "m5" and level == last:
            half = 0.2
        box(cell, metal, x - half, y - half, x + half, y + half)
        if level < last:
            via = VIAS[level]
            half = 0.21 if via == "topvia1" else 0.095
            box(cell, via, x - half, y - half, x + half, y + half)


# device cells

def mos_name(kind, w, l, ng=1):
    return f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")


def spec_lines(devices):
    lines = []
    for name, (pcell, params) in sorted(devices.items()):
        lines.append(" ".join([name, pcell] + [f"{key}={value}" for key, value in params.items()]))
    return lines


class Kit:
    """The device cells, with the shapes that wiring needs."""

    def __init__(self, path):
        library = gdstk.read_gds(path)
        self.cells = {cell.name: cell for cell in library.cells}
        for cell in self.cells.values():
            cell.remove(*cell.labels)

    def rects(self, name, layer):
        number, datatype = LAYER[layer]
        found = set()
        for polygon in self.cells[name].polygons:
            if polygon.layer == number and polygon.datatype == datatype:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
        return sorted(found)

    def mos(self, name):
        return self.rects(name, "m1"), self.rects(name, "poly")


# pins and rows

class Row:
    """Devices side by side; pins below drop to the channel underneath, pins above rise to the one on top."""

    def __init__(self, name):
        self.name = name
        self.pins = []          # (side, x, y, net, reach)
        self.top = 0.0
        self.bottom = 0.0
        self.left = None
        self.right = None
        self.places = []        # (cell, x, y)
        self.shapes = gdstk.Cell(f"{name}_wiring")
        self.nwell = False
        self.base = 0.0

    def span(self, x0, x1, y0, y1):
        self.left = x0 if self.left is None else min(self.left, x0)
        self.right = x1 if self.right is None else max(self.right, x1)
        self.top = max(self.top, y1)
        self.bottom = min(self.bottom, y0)

    def pin(self, side, x, y, net, reach=False):
        self.pins.append((side, x, y, net, reach))


def place_mos(kit, row, name, x, drain, gate, source):
    """One kit MOS at x with its base at 0; strips alternate source and drain from the left. A strip whose
    net is None is left to the caller."""
    strips, gates = kit.mos(name)
    row.places.append((kit.cells[name], x, 0.0))
    cell = row.shapes
    for index, (x0, y0, x1, y1) in enumerate(strips):
        net = source if index % 2 == 0 else drain
        if net is None:
            continue
        cx = x + (x0 + x1) / 2
        cy = min(y0 + 0.2, (y0 + y1) / 2)
        box(cell, "m1", cx - 0.15, cy - 0.155, cx + 0.15, cy + 0.155)
        box(cell, "via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        box(cell, "m2", cx - 0.15, cy - 0.155, cx + 0.15, cy + 0.155)
        row.pin("below", cx, cy, net)

    # gate bar over the poly heads
    head = max(rect[3] for rect in gates)
    left = x + gates[0][0]
    right = x + gates[-1][2]
    contacts = []
    for gx0, _, gx1, _ in gates:
        length = gx1 - gx0
        count = max(1, int(length // 1.5))
        step = length / count
        contacts += [x + gx0 + step * (n + 0.5) for n in range(count)]
    left = min(left, contacts[0] - 0.15)
    right = max(right, contacts[-1] + 0.15)
    box(cell, "poly", left, head, right, head + 0.44)
    for cx in contacts:
        box(cell, "cont", cx - 0.08, head + 0.14, cx + 0.08, head + 0.30)
    box(cell, "m1", contacts[0] - 0.13, head + 0.12, contacts[-1] + 0.13, head + 0.32)
    pin_x = snap(contacts[len(contacts) // 2])
    pin_y = head + 0.35
    box(cell, "m1", pin_x - 0.15, head + 0.12, pin_x + 0.15, head + 0.505)
    box(cell, "via1", pin_x - 0.095, pin_y - 0.095, pin_x + 0.095, pin_y + 0.095)
    box(cell, "m2", pin_x - 0.15, pin_y - 0.155, pin_x + 0.15, pin_y + 0.155)
    row.pin("above", pin_x, pin_y, gate)

    (bx0, by0), (bx1, by1) = kit.cells[name].bounding_box()
    row.span(x + bx0, x + bx1, by0, head + 0.44)
    return x + bx1


def place_stack(kit, row, name, x, drain, gate, source, joints):
    """Units in series from source at the left to drain at the right, each joint a Metal1 bar. joints is the
    count of units, or the nets of the joints from the left, where a named joint gets a pin; None leaves one
    bare."""
    if isinstance(joints, int):
        joints = [None] * (joints - 1)
    units = len(joints) + 1
    strips, _ = kit.mos(name)
    (bx0, _), (bx1, _) = kit.cells[name].bounding_box()
    pitch = bx1 - bx0 + 1.0
    low, high = strips[0][1], strips[0][3]
    for unit in range(units):
        place_mos(kit, row, name, x + unit * pitch, drain if unit == units - 1 else None, gate,
                  source if unit == 0 else None)
        if unit:
            left, right = x + (unit - 1) * pitch + strips[-1][0], x + unit * pitch + strips[0][2]
            box(row.shapes, "m1", left, low, right, high)
            net = joints[unit - 1]
            if net is not None:
                cx, cy = snap((left + right) / 2), min(low + 0.2, (low + high) / 2)
                box(row.shapes, "m1", cx - 0.15, cy - 0.155, cx + 0.15, cy + 0.155)
                box(row.shapes, "via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
                box(row.shapes, "m2", cx - 0.15, cy - 0.155, cx + 0.15, cy + 0.155)
                row.pin("below", cx, cy, net)
    return x + units * pitch - 1.0


def place_resistor(kit, row, name, x, low, high):
    ends = kit.rects(name, "m1")
    row.places.append((kit.cells[name], x, 0.0))
    for (x0, y0, x1, y1), net, side in zip(sorted(ends, key=lambda rect: rect[1]), (low, high), ("below", "above")):
        cx, cy = x + (x0 + x1) / 2, (y0 + y1) / 2
        box(row.shapes, "via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        box(row.shapes, "m2", cx - 0.15, cy - 0.155, cx + 0.15, cy + 0.155)
        row.pin(side, cx, cy, net)
    (bx0, by0), (bx1, by1) = kit.cells[name].bounding_box()
    row.span(x + bx0, x + bx1, by0, by1)
    return x + bx1


def place_taps(kit, row, name, net, left=None, right=None, every=14.0):
    """Substrate or well ties under the row (or its part from left to right), clear of the pins' drops, at
    most every apart."""
    drops = [x for side, x, y, _, _ in row.pins if side == "below"]
    left = row.left if left is None else left
    right = row.right if right is None else right

    def clear(x):
        return all(abs(drop - (x + 0.5)) > 1.0 for drop in drops)

    def nearest(x):
        for step in range(40):
            for spot in (x + step * 0.25, x - step * 0.25):
                if left - 0.5 <= spot <= right - 0.5 and clear(spot):
                    return spot
        raise SystemExit(f"no room for a tie in row {row.name} near x={x}")

    y = -2.2
    spots = [nearest(left)]
    while right - spots[-1] > every / 2 + 1.0:
        spots.append(nearest(min(spots[-1] + every, right - 1.0)))
    (_, tap_bottom), _ = kit.cells[name].bounding_box()
    for x in spots:
        row.places.append((kit.cells[name], x, y))
        cx, cy = x + 0.5, y + 0.5
        box(row.shapes, "via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        box(row.shapes, "m2", cx - 0.15, cy - 0.155, cx + 0.15, cy + 0.155)
        row.pin("below", cx, cy, net)
    row.span(left, right, y + tap_bottom, 0)


# capacitor units: the plate comes down a via stack to a pin at the left, the bottom plate at the right

CAP_X = 1.0
CAP_Y = 6.0
PLATE_AT = (4.45, 4.0)
SHIELD_WIDTH = 1.64
SHIELD_SPACE = 1.8
BOTTOM_AT = (9.5, 3.5)


def cap_unit(kit, name, side, shield=False):
    """A unit: one MIM, its plate stack and its bottom-plate stack. Returns the cell, its width and height.

    A shielded unit has a vss TopMetal1 strip at its right, tied down to its bottom plate, which
    reaches under the strip to the next unit's. Every plate in an array of them then faces a shield on
    both sides, and no neighbour's plate, so its side capacitance is the same in both ranges."""
    cap = kit.cells[side]
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(cap, (CAP_X, CAP_Y)))
    (mx0, my0), (mx1, my1) = cap.bounding_box()
    px, py = PLATE_AT
    stack(cell, px, py, "m1", "tm1")
    box(cell, "tm1", px - 0.82, py - 0.82, px + 0.82, CAP_Y + 1.0)
    bx, by = BOTTOM_AT
    stack(cell, bx, by, "m1", "m5")
    box(cell, "m5", bx - 0.5, by - 0.5, bx + 0.5, CAP_Y + 1.0)
    width = CAP_X + mx1 + 0.6
    if shield:
        plate_right = CAP_X + mx1 - 0.56
        width = snap(plate_right + 2 * SHIELD_SPACE + SHIELD_WIDTH + 0.04 - CAP_X)
        middle = plate_right + SHIELD_SPACE + SHIELD_WIDTH / 2
        box(cell, "m5", CAP_X + mx1 - 0.01, CAP_Y + my0, width + CAP_X + mx0 + 0.01, CAP_Y + my1)
        box(cell, "tm1", middle - SHIELD_WIDTH / 2, CAP_Y + my0 + 0.6, middle + SHIELD_WIDTH / 2, CAP_Y + my1 - 0.6)
        y = CAP_Y + my0 + 1.5
        while y < CAP_Y + my1 - 1.5:
            box(cell, "topvia1", middle - 0.21, y - 0.21, middle + 0.21, y + 0.21)
            y += 3.0
    return cell, width, CAP_Y + my1


def slice_unit(kit, cap_name, share_name, reset_name, tap_name, replica=False):
    """A switched unit of C_SW: the share and reset switches and a tie under the plate stack.

    The replica of a slice has its plate tied to vss, so its reset switch and MIM are shorted dummies and its
    share switch is one finger of the off-state replica on vr."""
    cell, width, height = cap_unit(kit, "replica" if replica else "slice", cap_name, shield=True)
    share_x, reset_x = 3.0, 5.0
    cell.add(gdstk.Reference(kit.cells[share_name], (share_x, 0)))
    cell.add(gdstk.Reference(kit.cells[reset_name], (reset_x, 0)))
    cell.add(gdstk.Reference(kit.cells[tap_name], (8.6, 0)))
    share_strips, share_gates = kit.mos(share_name)
    reset_strips, reset_gates = kit.mos(reset_name)

    # plate: share drain to reset drain, then up the stack
    box(cell, "m1", share_x + share_strips[1][0], 0.0, reset_x + reset_strips[0][2], 0.3)
    box(cell, "m1", 4.3, 0.0, 4.6, PLATE_AT[1])

    # reset source under the switches to the tie, the tie up to the bottom plate
    source = reset_strips[1]
    box(cell, "m1", reset_x + source[0], -0.7, reset_x + source[2], source[3])
    box(cell, "m1", reset_x + source[0], -0.7, 9.0, -0.4)
    box(cell, "m1", 8.7, -0.7, 9.0, 0.5)
    box(cell, "m1", 9.35, 0.5, 9.65, BOTTOM_AT[1])
    if replica:
        box(cell, "m1", 4.3, -0.7, 4.6, 0.0)
        box(cell, "m1", 4.3, -0.7, reset_x + source[2], -0.4)

    pins = []
    # gates turn away from each other on lanes clear of the pads
    for x, gates, net, turn, lane in ((share_x, share_gates, "share", 1.2, 2.6),
                                      (reset_x, reset_gates, "reset", 7.0, 1.9)):
        head = max(rect[3] for rect in gates)
        gx = x + (gates[0][0] + gates[0][2]) / 2
        box(cell, "poly", gx - 0.15, head, gx + 0.15, head + 0.44)
        box(cell, "cont", gx - 0.08, head + 0.14, gx + 0.08, head + 0.30)
        box(cell, "m1", gx - 0.15, head + 0.12, gx + 0.15, head + 0.505)
        box(cell, "via1", gx - 0.095, head + 0.255, gx + 0.095, head + 0.445)
        lane = max(lane, head + 0.35)
        wire(cell, "m2", gx, head + 0.35, gx, lane)
        wire(cell, "m2", gx, lane, turn, lane)
        wire(cell, "m2", turn, lane, turn, 0.2)
        pins.append((turn, 0.2, net))

    x0, y0, x1, y1 = share_strips[0]
    vx, vy = share_x + (x0 + x1) / 2, min(y0 + 0.2, (y0 + y1) / 2)
    box(cell, "via1", vx - 0.095, vy - 0.095, vx + 0.095, vy + 0.095)
    box(cell, "m1", vx - 0.15, vy - 0.155, vx + 0.15, vy + 0.155)
    box(cell, "m2", vx - 0.15, vy - 0.155, vx + 0.15, vy + 0.155)
    pins.append((vx, vy, "vc"))
    box(cell, "via1", 9.005, 0.405, 9.195, 0.595)
    box(cell, "m2", 8.955, 0.345, 9.245, 0.655)
    pins.append((9.1, 0.5, "vss"))
    return cell, width, height, pins


def place_unit(row, cell, width, height, x, pins):
    row.places.append((cell, x, 0.0))
    for px, py, net in pins:
        row.pin("below", x + px, py, net, reach=True)
    row.span(x, x + width, -0.3, height)
    return x + width


# the drawing

def core_devices():
    """Every device cell the core needs, as (name: (pcell, params))."""
    devices = {}

    def mos(kind, w, l, ng=1):
        name = mos_name(kind, w, l, ng)
        devices[name] = (kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        return name

    def other(name, pcell, **params):
        devices[name] = (pcell, params)
        return name

    # sizes follow the netlists in cells/, which LVS holds the drawing to; a device split into
    # fingers or halves here is merged back by LVS
    names = {
        "mirror": mos("pmos", 2.85, 8),
        "switch": mos("nmos", 0.6, 0.13),
        "track": mos("nmos", 0.3, 0.13),
        "transfer": mos("nmos", 0.15, 0.13),
        "logic_n": mos("nmos", 0.3, 0.13),
        "logic_p": mos("pmos", 0.3, 0.13),
        "discharge": mos("nmos", 0.15, 0.13),
        "discharge_hold": mos("pmos", 0.15, 0.13),
        "ota_bias": mos("pmos", 32, 2, 4),
        "ota_tail": mos("pmos", 64, 2, 8),
        "ota_input": mos("pmos", 10, 4),
        "ota_load": mos("nmos", 1.2, 9),
        "ota_copy_n": mos("nmos", 0.6, 9),
        "ota_cascode_n": mos("nmos", 8, 0.5),
        "ota_mirror_p": mos("pmos", 4, 8),
        "ota_cascode_p": mos("pmos", 8, 1),
        "ota_cbias": mos("pmos", 8, 2),
        "ota_narrow": mos("nmos", 0.15, 10),
        "ota_diode_p": mos("pmos", 0.5, 8),
        "ota_limit": mos("pmos", 24, 2, 3),
        "ota_excess": mos("pmos", 0.15, 4),
        "ota_boost": mos("pmos", 3.6, 4),
        "ota_copy": mos("pmos", 1.8, 4),
        "ota_short_n": mos("nmos", 0.15, 0.13),
        "rhigh": other("rhigh_w1_l11p22", "rhigh", w="1u", l="11.22u", b="0"),
        "rppd": other("rppd_w0p5_l114p56", "rppd", w="0.5u", l="114.56u", b="0"),
        "cap_unit": other("cmim_36p46", "cmim", w="36.46u", l="36.46u"),
        "cap_r": other("cmim_57p68", "cmim", w="57.68u", l="57.68u"),
        "cap_hold1": other("cmim_25p77", "cmim", w="25.77u", l="25.77u"),
        "cap_hold2": other("cmim_8p11", "cmim", w="8.11u", l="8.11u"),
        "ptap": other("ptap1_1", "ptap1", w="1u", l="1u"),
        "ntap": other("ntap1_1", "ntap1", w="1u", l="1u"),
    }
    return devices, names


def mirror_row(kit, names):
    # r, c and d fingers about one centre, a dummy at each end; the fingers of one device join at each joint
    row = Row("mirror")
    row.nwell = True
    order = "xrcddcrrcddcrx"
    nets = {"d": "ibranch", "r": "vr", "c": "vc", "x": "vdd"}
    joints = {"d": ["d23", "d12"], "r": ["r23", "r12"], "c": ["c23", "c12"], "x": ["vdd", "vdd"]}
    fingers = [("mirror", nets[finger], "vdd" if finger == "x" else "ibranch", "vdd", joints[finger])
               for finger in order]
    place_devices(kit, row, names, 0.0, fingers + [("logic_p", "enable_b", "enable", "vdd"),
                                                   ("logic_p", "lift", "enable_b", "vdd")])
    place_taps(kit, row, names["ntap"], "vdd")
    return row


def place_devices(kit, row, names, x, devices):
    """(kind, drain, gate, source) or (kind, drain, gate, source, stack), side by side, where stack is what
    place_stack takes as joints."""
    for kind, drain, gate, source, *joints in devices:
        if joints and joints[0] not in (1, []):
            x = place_stack(kit, row, names[kind], x, drain, gate, source, joints[0]) + 2.0
        else:
            x = place_mos(kit, row, names[kind], x, drain, gate, source) + 2.0
    return x


def place_switches(kit, row, names, x):
    # hold switches mirrored about their middle, a discharge at each end
    devices = [
        ("discharge", "vc", "enable_b", "vss", ["vcmid"]),
        ("track", "vc", "track", "hold1_c"),
        ("transfer", "hold1_c", "transfer", "hold2_c"),
        ("transfer", "hold2_r", "transfer", "hold1_r"),
        ("track", "hold1_r", "track", "vr"),
        ("logic_n", "enable_b", "enable", "vss"),
        ("logic_n", "lift", "enable_b", "vss"),
        ("discharge", "zout", "enable_b", "vss", ["zmid"]),
    ]
    return place_devices(kit, row, names, x, devices)


def place_resistors(kit, row, names, x):
    # between two dummies each r_ref segment sits between the same segments of the two r_z halves
    def segments(prefix, top, bottom):
        return [("rhigh", f"{prefix}_mid", top), ("rppd", f"{prefix}_mid", f"{prefix}_n1"),
                ("rppd", f"{prefix}_n2", f"{prefix}_n1"), ("rppd", f"{prefix}_n2", f"{prefix}_n3"),
                ("rppd", bottom, f"{prefix}_n3")]

    ref = segments("ref", "vr", "vss")
    out = segments("z", "vctl", "zout")
    out2 = segments("z2", "vctl", "zout")
    x = place_resistor(kit, row, names["rppd"], x, "vss", "vss") + 2.0
    for group in zip(out, ref, out2):
        for kind, low, high in group:
            x = place_resistor(kit, row, names[kind], x, low, high) + 2.0
    return place_resistor(kit, row, names["rppd"], x, "vss", "vss")


def ota_p_row(kit, names):
    # input pair in four fingers each about one centre
    row = Row("ota_p")
    row.nwell = True
    devices = [("ota_bias", "iota", "iota", "vdd"), ("logic_p", "iota", "enable", "vdd"),
               ("ota_tail", "tail", "iota", "vdd")]
    devices += [("ota_input", "left", "hold2_c", "tail") if side == "a" else ("ota_input", "right", "hold2_r", "tail")
                for side in "abbabaab"]
    devices += [("ota_mirror_p", "turn", "turn", "vdd"), ("ota_mirror_p", "up", "turn", "vdd"),
                ("ota_cascode_p", "vctl", "cascode_p", "up"), ("ota_cbias", "cascode_n", "iota", "vdd"),
                ("ota_diode_p", "cascode_p", "cascode_p", "vdd"),
                ("ota_limit", "raise", "iota", "vdd"), ("ota_excess", "raise", "raise", "vdd"),
                ("ota_boost", "vctl", "raise", "vdd", 2),
                ("ota_limit", "drop", "iota", "vdd"), ("ota_excess", "drop", "drop", "vdd"),
                ("ota_copy", "lower", "drop", "vdd", 2),
                ("discharge_hold", "vcmid", "enable_b", "vdd"), ("discharge_hold", "zmid", "enable_b", "vdd")]
    place_devices(kit, row, names, 0.0, devices)
    place_taps(kit, row, names["ntap"], "vdd")
    return row


def ota_n_rows(kit, names):
    # loads as two interleaved stacks, both centroids on the row's centre: a|bb|aa|bb|aa|bb|aa|bb|a
    first = Row("ota_n1")
    devices = [("ota_load", "load_a1", "left", "vss", 1), ("ota_load", "load_b1", "right", "vss", 2)]
    for step in range(1, 4):
        devices += [("ota_load", f"load_a{step + 1}", "left", f"load_a{step}", 2),
                    ("ota_load", "right" if step == 3 else f"load_b{step + 1}", "right", f"load_b{step}", 2)]
    devices += [("ota_load", "left", "left", "load_a4", 1)]
    devices += [("ota_cascode_n", "turn", "cascode_n", "turn_low"), ("ota_cascode_n", "vctl", "cascode_n", "down"),
                ("ota_narrow", "cascode_n", "cascode_n", "vss", 2), ("ota_narrow", "cascode_p", "cascode_n", "vss", 2),
                ("ota_short_n", "lower", "lower", "vss", 2), ("ota_short_n", "vctl", "lower", "vss", 2)]
    place_devices(kit, first, names, 0.0, devices)
    place_taps(kit, first, names["ptap"], "vss")

    second = Row("ota_n2")
    devices = [("ota_copy_n", "turn_low", "right", "vss", 8), ("ota_copy_n", "down", "left", "vss", 8),
               ("ota_copy_n", "raise", "right", "vss", 8), ("ota_copy_n", "drop", "left", "vss", 8)]
    x = place_devices(kit, second, names, 0.0, devices)
    place_switches(kit, second, names, x + 2.0)
    place_taps(kit, second, names["ptap"], "vss")
    return [first, second]


def cap_rows(kit, names):
    rows = []
    unit, width, height = cap_unit(kit, "cap_unit", names["cap_unit"])
    shielded, shielded_width, _ = cap_unit(kit, "array_unit", names["cap_unit"], shield=True)
    plate = (PLATE_AT[0], PLATE_AT[1])
    bottom = (BOTTOM_AT[0], BOTTOM_AT[1])

    # c_out, two rows of ten units; the first four of each sit on lift
    for half in range(2):
        row = Row(f"c_out{half}")
        x = 0.0
        for index in range(10):
            lower = "lift" if index < 4 else "vss"
            x = place_unit(row, unit, width, height, x, [(*plate, "zout"), (*bottom, lower)])
        rows.append(row)

    # holds about c_r, then r_ref and r_z
    row = Row("holds")
    x = 0.0
    for key, net in (("cap_hold2", "hold2_c"), ("cap_hold1", "hold1_c"), ("cap_r", "vr"),
                     ("cap_hold1", "hold1_r"), ("cap_hold2", "hold2_r")):
        cell, w, h = cap_unit(kit, f"unit_{net}", names[key])
        x = place_unit(row, cell, max(w, 12.0), h, x, [(*plate, net), (*bottom, "vss")])
    start = x + 6.0
    end = place_resistors(kit, row, names, start)
    place_taps(kit, row, names["ptap"], "vss", start, end)
    rows.append(row)

    # c_sw and c_in+ in one array: slice 0 in the middle, the other slices about it, a ring of dummies
    # the vr replica's eight fingers sit in dummies of the ring, about the same centre as the slices
    slices = {(0, 0): 0, (-2, 0): 1, (-1, 0): 2, (0, -1): 3, (0, 1): 4, (1, -1): 5, (1, 0): 6, (1, 1): 7}
    replicas = {(column, line) for column in (-2, -1, 1, 2) for line in (-2, 2)}
    spare = {(-3, 0), (3, 0), (2, 0)}
    sliced, width, height, slice_pins = slice_unit(kit, names["cap_unit"], names["switch"], names["switch"],
                                                   names["ptap"])
    replica, _, _, replica_pins = slice_unit(kit, names["cap_unit"], names["switch"], names["switch"], names["ptap"],
                                             replica=True)
    replica_pins = [(px, py, {"vc": "vr", "share": "vss", "reset": "vss"}.get(net, net))
                    for px, py, net in replica_pins]
    dummy_pins = [(*plate, "vss"), (*bottom, "vss")]
    input_pins = [(*plate, "vc"), (*bottom, "vss")]
    for line in range(-2, 3):
        row = Row(f"array{line + 2}")
        x = 0.0
        for column in range(-4, 5):
            spot = (column, line)
            if spot in slices:
                suffix = "a" if slices[spot] == 0 else "b"
                pins = [(px, py, f"{net}_{suffix}" if net in ("share", "reset") else net) for px, py, net in slice_pins]
                x = place_unit(row, sliced, width, height, x, pins)
            elif spot in replicas:
                x = place_unit(row, replica, width, height, x, replica_pins)
            elif abs(column) == 4 or abs(line) == 2 or spot in spare:
                x = place_unit(row, shielded, shielded_width, height, x, dummy_pins)
            else:
                x = place_unit(row, shielded, shielded_width, height, x, input_pins)
        rows.append(row)
    return rows


# nets that a grounded track or spine keeps apart: the c and r sides of the sampled pair, and the phases from
# every other signal
SIDE = {"vc": "c", "hold1_c": "c", "hold2_c": "c", "c12": "c", "c23": "c",
        "vr": "r", "hold1_r": "r", "hold2_r": "r", "r12": "r", "r23": "r"}
PHASES = {"share_a", "share_b", "reset_a", "reset_b", "track", "transfer"}
SUPPLIES = {"vdd", "vss"}


def needs_shield(first, second):
    if first in SUPPLIES or second in SUPPLIES:
        return False
    if first in PHASES or second in PHASES:
        return not (first in PHASES and second in PHASES)
    return first in SIDE and second in SIDE and SIDE[first] != SIDE[second]


def shielded(order):
    """The order with None wherever a vss shield goes between two neighbours."""
    result = []
    for net in order:
        if result and needs_shield(result[-1], net):
            result.append(None)
        result.append(net)
    return result


def route(top, rows):
    """Stack the rows with a channel under each, give each net a track in every channel that it needs and join
    the tracks of one net by a spine at the left."""
    channels = []
    for index, row in enumerate(rows):
        below = [pin for pin in row.pins if pin[0] == "below"]
        above = rows[index - 1].pins if index else []
        above = [pin for pin in above if pin[0] == "above"]
        channels.append((above, below))

    y = 0.0
    tracks = defaultdict(list)      # net: [(y, x_max)]
    drops = []
    for index, row in enumerate(rows):
        above, below = channels[index]
        lower = sorted({pin[3] for pin in above} - {pin[3] for pin in below})
        shared = sorted({pin[3] for pin in above} & {pin[3] for pin in below})
        upper = sorted({pin[3] for pin in below} - {pin[3] for pin in above})
        order = shielded(lower + shared + upper)
        floor = y
        levels = {net: floor + CHANNEL_MARGIN + n * TRACK_PITCH for n, net in enumerate(order) if net}
        ceiling = floor + 2 * CHANNEL_MARGIN + max(len(order) - 1, 0) * TRACK_PITCH
        row.base = ceiling - row.bottom
        lowest = min((levels[pin[3]] for pin in below), default=ceiling)
        for side, x, py, net, reach in above:
            prev = rows[index - 1]
            start = prev.base + py
            drops.append((net, x, start, levels[net], levels[net]))
        for side, x, py, net, reach in below:
            start = row.base + py
            drops.append((net, x, start, lowest if reach else levels[net], levels[net]))
        spans = {}
        for net in filter(None, order):
            xs = [pin[1] for pin in above + below if pin[3] == net]
            spans[net] = (min(xs), max(xs))
            tracks[net].append((levels[net], *spans[net]))

        # a shield spans both neighbours and starts at the vss spine
        for n, net in enumerate(order):
            if net is None:
                neighbours = (spans[order[n - 1]], spans[order[n + 1]])
                level = floor + CHANNEL_MARGIN + n * TRACK_PITCH
                tracks["vss"].append((level, min(span[0] for span in neighbours), max(span[1] for span in neighbours)))
        y = row.base + row.top + ROW_GAP

    landed = defaultdict(list)
    for net, x, y0, y1, at in drops:
        wire(top, "m2", x, y0, x, y1, 0.2)
        box(top, "m2", x - 0.15, y1 - 0.155, x + 0.15, y1 + 0.155)
        near = [other for other in landed[net, at] if abs(other - x) < 0.6]
        if near:
            box(top, "m2", min(x, near[0]) - 0.15, at - 0.155, max(x, near[0]) + 0.15, at + 0.155)
            continue
        landed[net, at].append(x)
        box(top, "via2", x - 0.095, at - 0.095, x + 0.095, at + 0.095)
        box(top, "m2", x - 0.15, at - 0.155, x + 0.15, at + 0.155)
    check_drops(drops)

    # spines: every net with more than one track, and every port
    spined = sorted(net for net in tracks if len(tracks[net]) > 1 or net in PORTS)
    reach = {net: (min(level for level, _, _ in tracks[net]), max(level for level, _, _ in tracks[net]) + 1.0)
             for net in spined}
    columns = []
    for net in spined:
        if columns and needs_shield(columns[-1], net) and overlap(reach[columns[-1]], reach[net]):
            columns.append(None)
        columns.append(net)
    spine_x = {net: -3.0 - n * SPINE_PITCH for n, net in enumerate(columns) if net}
    for n, net in enumerate(columns):
        if net is None:
            shield_spine(top, -3.0 - n * SPINE_PITCH, reach[columns[n - 1]], reach[columns[n + 1]],
                         tracks["vss"], spine_x["vss"])
    for net, levels in tracks.items():
        for level, x0, x1 in levels:
            start = spine_x.get(net, x0)
            wire(top, "m3", start, level, x1, level)
            if net in spine_x:
                stack(top, start, level, "m3", "m4")
        if net in spine_x:
            ys = [level for level, _, _ in levels]
            wire(top, "m4", spine_x[net], min(ys), spine_x[net], max(ys) + 1.0)
    for net in PORTS:
        if net not in spine_x:
            spine_x[net] = -3.0 - len(columns) * SPINE_PITCH
            columns.append(net)
            wire(top, "m4", spine_x[net], 0.0, spine_x[net], 1.0)
        levels = [level for level, _, _ in tracks.get(net, [(0.0, 0, 0)])]
        x, y = spine_x[net], max(levels) + 1.0 if net in tracks else 1.0
        box(top, "m4", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        top.add(gdstk.rectangle((snap(x - 0.15), snap(y - 0.15)), (snap(x + 0.15), snap(y + 0.15)), layer=50, datatype=2))
        top.add(gdstk.Label(net, (snap(x), snap(y)), layer=50, texttype=25))
    return y


def overlap(first, second):
    return first[0] < second[1] and second[0] < first[1]


def shield_spine(top, x, first, second, vss_tracks, vss_x):
    """A vss spine over the reach of both neighbours, tied to every vss track that crosses it."""
    low, high = min(first[0], second[0]), max(first[1], second[1])
    wire(top, "m4", x, low, x, high)
    ties = [level for level, _, x1 in vss_tracks if low <= level <= high and vss_x < x < x1]
    if not ties:
        raise SystemExit(f"shield spine at x={x} crosses no vss track")
    for level in ties:
        stack(top, x, level, "m3", "m4")


def check_drops(drops):
    """M2 drops of different nets must keep 0.21 um apart; a clash stops the build."""
    clashes = []
    spans = [(net, x - 0.15, min(y0, y1) - 0.155, x + 0.15, max(y0, y1) + 0.155) for net, x, y0, y1, _ in drops]
    spans.sort(key=lambda span: span[1])
    for n, (net, x0, y0, x1, y1) in enumerate(spans):
        for other, u0, v0, u1, v1 in spans[n + 1:]:
            if u0 >= x1 + 0.205:
                break
            if other != net and v0 < y1 + 0.205 and y0 < v1 + 0.205:
                clashes.append(f"{net} at x={x0 + 0.15:.3f} and {other} at x={u0 + 0.15:.3f}")
    if clashes:
        raise SystemExit("drops clash: " + "; ".join(clashes[:10]))


def draw(path):
    devices, names = core_devices()
    kit = Kit("build/layout/devices.gds")
    rows = [mirror_row(kit, names), ota_p_row(kit, names), *ota_n_rows(kit, names), *cap_rows(kit, names)]
    top = gdstk.Cell("funtick_core")
    route(top, rows)
    library = gdstk.Library("funtick", unit=1e-6, precision=1e-9)
    for row in rows:
        for cell, x, y in row.places:
            top.add(gdstk.Reference(cell, (snap(x), snap(row.base + y))))
        top.add(gdstk.Reference(row.shapes, (0, snap(row.base))))
        if row.nwell:
            box(top, "nwell", row.left - 1.0, row.base - 3.0, row.right + 1.0, row.base + row.top + 0.5)
        library.add(row.shapes)
    library.add(top)
    for cell in top.dependencies(True):
        if cell.name not in {other.name for other in library.cells}:
            library.add(cell)
    library.write_gds(path)


if __name__ == "__main__":
    command, target = sys.argv[1:3]
    if command == "specs":
        with open(target, "w") as out:
            out.write("\n".join(spec_lines(core_devices()[0])) + "\n")
    else:
        draw(target)
