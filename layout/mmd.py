#!/usr/bin/env python3
"""Layout of the multi-modulus divider (circuits/mmd.spice), written as GDS with klayout.db."""

import argparse
import os
from random import Random
import re
import sys

import klayout.db as db

# kit layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
    "boundary": (235, 4),
}

# all sizes in nm
COLUMN = 460          # pin pitch along a row and track pitch across a channel
WIRE = 140            # met1 and met2 signal wires
PAD = 320             # via1 landing on met1 and met2
RAIL = 480            # supply rails
SD = 290              # source or drain length beside the gate
DEVICE_PITCH = 3 * COLUMN
TAP_WIDTH = 290


class Drawing:
    """A flat cell and the shapes of each net, kept for the labels and the plot."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        self.cell.shapes(self.index[layer]).insert(db.Box(int(x1), int(y1), int(x2), int(y2)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + "_label"]).insert(db.Text(text, db.Trans(int(x), int(y))))

    # contacts, centred on (x, y)
    def mcon(self, x, y):
        self.centred("li", x, y, 170, 330)
        self.centred("mcon", x, y, 170, 170)
        self.centred("met1", x, y, 290, 290)

    def via1(self, x, y):
        # 0.26 across the tracks, so a via2 on the next track clears it
        self.centred("met1", x, y, PAD, 260)
        self.centred("via1", x, y, 150, 150)
        self.centred("met2", x, y, PAD, 260)

    def via2(self, x, y):
        self.centred("met2", x, y, 380, 380)
        self.centred("via2", x, y, 200, 200)
        self.centred("met3", x, y, 380, 380)

    def via3(self, x, y):
        self.centred("met3", x, y, 500, 500)
        self.centred("via3", x, y, 200, 200)
        self.centred("met4", x, y, 400, 400)

    def licon_column(self, x, y1, y2):
        """Contacts down a source or drain strip from y1 to y2 (outer licon edges)."""
        count = max(1, (y2 - y1 - 170) // 340 + 1)
        start = (y1 + y2) // 2 - ((count - 1) * 340) // 2
        for k in range(count):
            self.centred("licon", x, start + k * 340, 170, 170)

    def mcon_column(self, x, y1, y2):
        count = max(1, (y2 - y1 - 170) // 360 + 1)
        start = (y1 + y2) // 2 - ((count - 1) * 360) // 2
        for k in range(count):
            self.centred("mcon", x, start + k * 360, 170, 170)


class Pin:
    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, x, y


class Element:
    """A device of a row, drawn from its left column with its pins facing the channel."""

    columns = 3
    nwell = False

    def pin_columns(self):
        """(net, column) of each pin that goes to the channel."""
        raise NotImplementedError


class Mos(Element):
    """One gate finger: source, gate and drain pins on three columns."""

    def __init__(self, name, kind, drain, gate, source, w, l, lvt):
        self.name, self.kind, self.w, self.l, self.lvt = name, kind, w, l, lvt
        self.drain, self.gate, self.source = drain, gate, source
        self.flip = False
        self.local_tap = False
        self.nwell = kind == "p"
        self.rail = "vss" if kind == "n" else "vdd"

    def sides(self):
        return (self.drain, self.source) if self.flip else (self.source, self.drain)

    def pin_columns(self):
        left, right = self.sides()
        pins = [(self.gate, 1)]
        for net, column in ((left, 0), (right, 2)):
            if net != self.rail:
                pins.append((net, column))
        return pins

    def extent(self):
        return self.w + 550 + (1000 if self.local_tap else 0)

    def draw(self, d, x_left, boundary, s, rail_y):
        x0 = x_left + COLUMN
        edge = boundary - s * 550
        far = edge - s * self.w
        half_l = self.l // 2
        reach = half_l + SD
        yl, yh = sorted((edge, far))
        d.box("diff", x0 - reach, yl, x0 + reach, yh)
        implant = "nsdm" if self.kind == "n" else "psdm"
        d.box(implant, x_left - COLUMN // 2, yl - 125, x_left + 5 * COLUMN // 2, yh + 125)
        if self.lvt:
            d.box("lvtn", x0 - half_l - 180, yl - 180, x0 + half_l + 180, yh + 180)

        # gate, contacted beyond the channel-side edge
        pad_lo, pad_hi = edge + s * 155, edge + s * 485
        d.box("poly", x0 - half_l, far - s * 130, x0 + half_l, pad_hi)
        pad_w = max(330, self.l)
        d.box("poly", x0 - pad_w // 2, pad_lo, x0 + pad_w // 2, pad_hi)
        contact_y = edge + s * 320
        d.centred("licon", x0, contact_y, 170, 170)
        d.centred("npc", x0, contact_y, 370, 370)
        d.centred("li", x0, contact_y, 330, 170)
        d.centred("mcon", x0, contact_y, 170, 170)
        d.centred("met1", x0, contact_y, 290, 290)
        pins = [Pin(self.gate, x0, contact_y)]

        # sources and drains: li and met1 strips, a pad on the pin column
        left, right = self.sides()
        for side, net in ((-1, left), (1, right)):
            strip_x = x0 + side * (half_l + 145)
            column_x = x0 + side * COLUMN
            d.licon_column(strip_x, yl + 80, yh - 80)
            d.box("li", strip_x - 85, yl, strip_x + 85, yh)
            d.mcon_column(strip_x, yl + 80, yh - 80)
            top = edge - s * 10
            if net == self.rail:
                d.box("met1", strip_x - 115, rail_y, strip_x + 115, top)
                d.box("li", strip_x - 85, far, strip_x + 85, rail_y)
                continue
            d.box("met1", strip_x - 115, far, strip_x + 115, top)
            pad_y = top - s * 145
            d.box("met1", min(strip_x, column_x) - 145, pad_y - 145, max(strip_x, column_x) + 145, pad_y + 145)
            pins.append(Pin(net, column_x, pad_y))
        if self.local_tap:
            # a well tap beside the device, where the rail is too far for latch-up; its li overlaps
            # the source strip on the rail side by 75 nm, and it keeps 380 nm of nsdm spacing to the
            # next device's tap, at any gate length
            tap_y = far - s * 550
            tap_strip(d, "n", x0 - half_l - 135, x0 - half_l + 615, tap_y, contacts=False)
        return pins


class ResistorUp(Element):
    """res_high_po across the row: the near end is a pin, the far end goes to the rail."""

    def __init__(self, name, near, far, l):
        self.name, self.near, self.far, self.l = name, near, far, l
        self.rail = far

    def pin_columns(self):
        return [(self.near, 1)]

    def extent(self):
        return self.l + 4160 + 300 + 600

    def draw(self, d, x_left, boundary, s, rail_y):
        x0 = x_left + COLUMN
        d.box("rpm", x_left - 230, boundary - s * 100, x_left + 3 * COLUMN - 230, boundary - s * (self.l + 4160 + 500))
        near_end = boundary - s * 300
        far_end = near_end - s * (self.l + 4160)
        body_near = near_end - s * 2080
        body_far = far_end + s * 2080
        draw_resistor_body(d, x0, near_end, far_end, body_near, body_far, vertical=True)
        near_pad = body_near + s * 1000
        d.box("met1", x0 - 125, far_end + s * 30, x0 + 125, rail_y)
        return [Pin(self.near, x0, near_pad)]


class ResistorAlong(Element):
    """res_high_po along the row, both ends pins."""

    def __init__(self, name, first, second, l):
        self.name, self.first, self.second, self.l = name, first, second, l
        self.length = l + 4160
        self.columns = -(-(840 + self.length + 200 + 1100) // COLUMN)
        self.rail = None

    def end_columns(self):
        first = 4
        second = first + (self.length - 2000) // COLUMN
        return first, second

    def pin_columns(self):
        first, second = self.end_columns()
        return [(self.first, first), (self.second, second)]

    def extent(self):
        return 1300 + 300 + 600

    def draw(self, d, x_left, boundary, s, rail_y):
        first, second = self.end_columns()
        x_first = x_left + first * COLUMN
        start = x_first - 1000
        end = start + self.length
        y0 = boundary - s * 950
        draw_resistor_body(d, y0, start, end, start + 2080, end - 2080, vertical=False)
        x_second = x_left + second * COLUMN
        pins = []
        for net, x in ((self.first, x_first), (self.second, x_second)):
            d.box("met1", x - 145, y0, x + 145, y0 + s * 400)
            pins.append(Pin(net, x, y0 + s * 250))
        return pins


def draw_resistor_body(d, across, end1, end2, body1, body2, vertical):
    """A 0.35 um res_high_po from end1 to end2 (poly ends), body between body1 and body2,
    centred on `across`; the end contacts are 2 um slots."""
    def box(layer, a1, b1, a2, b2):
        if vertical:
            d.box(layer, across + a1, b1, across + a2, b2)
        else:
            d.box(layer, b1, across + a1, b2, across + a2)

    lo, hi = sorted((end1, end2))
    body_lo, body_hi = sorted((body1, body2))
    box("poly", -175, lo, 175, hi)
    box("polyres", -175, body_lo, 175, body_hi)
    box("rpm", -635, lo - 200, 635, hi + 200)
    box("psdm", -285, lo - 110, 285, hi + 110)
    box("npc", -270, lo - 95, 270, hi + 95)
    for contact_lo, contact_hi in ((lo + 80, body_lo), (body_hi, hi - 80)):
        box("licon", -95, contact_lo, 95, contact_hi)
        box("li", -175, contact_lo - 80, 175, contact_hi + 80)
        box("met1", -125, contact_lo - 55, 125, contact_hi + 55)
        count = (contact_hi - contact_lo - 170) // 360 + 1
        start = (contact_lo + contact_hi) // 2 - ((count - 1) * 360) // 2
        for k in range(count):
            box("mcon", -85, start + k * 360 - 85, 85, start + k * 360 + 85)


class Mim(Element):
    """cap_mim_m3_1: the first net is the top plate (met4), the second the bottom (met3)."""

    def __init__(self, name, top, bottom, w, l):
        self.name, self.top, self.bottom, self.w, self.l = name, top, bottom, w, l
        self.columns = (w + 400 + 1200) // COLUMN + 1
        self.rail = None

    def plate_columns(self):
        return 2, 4

    def pin_columns(self):
        top, bottom = self.plate_columns()
        return [(self.top, top), (self.bottom, bottom)]

    def extent(self):
        return self.l + 2200 + 200 + 600

    def draw(self, d, x_left, boundary, s, rail_y):
        x1 = x_left + 400
        x2 = x1 + self.w
        near = boundary - s * 2200
        far = near - s * self.l
        yl, yh = sorted((near, far))
        d.box("capm", x1, yl, x2, yh)
        d.box("met3", x1 - 200, yl - 200, x2 + 200, yh + 200)
        d.box("met4", x1 + 195, yl + 195, x2 - 195, yh - 195)
        for vx in range(x1 + 300, x2 - 300 - 199, 400):
            for vy in range(yl + 300, yh - 300 - 199, 400):
                d.box("via3", vx, vy, vx + 200, vy + 200)
        top_column, bottom_column = self.plate_columns()
        pin_y = boundary - s * 300
        x_top = x_left + top_column * COLUMN
        x_bottom = x_left + bottom_column * COLUMN
        # top plate: met4 out to a stack clear of the cap
        d.box("met4", x_top - 200, near - s * 400, x_top + 200, pin_y)
        d.via3(x_top, pin_y)
        d.via2(x_top, pin_y)
        d.via1(x_top, pin_y)
        # bottom plate: met3 tab down to met1
        d.box("met3", x_bottom - 180, near, x_bottom + 180, pin_y)
        d.via2(x_bottom, pin_y)
        d.via1(x_bottom, pin_y)
        return [Pin(self.top, x_top, pin_y), Pin(self.bottom, x_bottom, pin_y)]


def tap_strip(d, kind, x1, x2, y, contacts=True):
    """Substrate or well tap under a supply rail centred at y."""
    d.box("tap", x1, y - TAP_WIDTH // 2, x2, y + TAP_WIDTH // 2)
    implant = "psdm" if kind == "p" else "nsdm"
    d.box(implant, x1 - 125, y - TAP_WIDTH // 2 - 125, x2 + 125, y + TAP_WIDTH // 2 + 125)
    d.box("li", x1, y - 85, x2, y + 85)
    for x in range(x1 + 120, x2 - 120 - 169, 340):
        d.box("licon", x, y - 85, x + 170, y + 85)
    for x in range(x1 + 120, x2 - 120 - 169, 380):
        if contacts:
            d.box("mcon", x, y - 85, x + 170, y + 85)


class Row:
    """Elements side by side, their pins facing a channel on one side and a rail on the other."""

    def __init__(self, elements, facing_up):
        self.elements, self.facing_up = elements, facing_up
        self.pack()

    def pack(self):
        self.positions = []
        column = 0
        for element in self.elements:
            self.positions.append(column)
            column += element.columns

    def placed(self):
        for element, column in zip(self.elements, self.positions):
            yield element, column * COLUMN, column

    def width_columns(self):
        return max(c + e.columns for e, c in zip(self.elements, self.positions))

    def pins_x(self):
        pins = []
        for element, x, _ in self.placed():
            for net, column in element.pin_columns():
                pins.append((net, x + column * COLUMN))
        return pins

    def height(self):
        return max(e.extent() for e in self.elements) + 200

    def draw(self, d, boundary, rail_y):
        s = 1 if self.facing_up else -1
        pins = []
        for element, x, _ in self.placed():
            pins += element.draw(d, x, boundary, s, rail_y)
        self.draw_wells(d, boundary, rail_y, s)
        return pins

    def draw_wells(self, d, boundary, rail_y, s):
        runs = []
        for element, x, _ in self.placed():
            if element.nwell:
                if runs and runs[-1][1] == x:
                    runs[-1][1] = x + element.columns * COLUMN
                else:
                    runs.append([x, x + element.columns * COLUMN])
        self.wells = runs
        if runs:
            self.wells = [[runs[0][0], runs[-1][1]]]
            x1, x2 = self.wells[0]
            d.box("nwell", x1 - 200, rail_y - s * 700, x2, boundary - s * 230)


class Rail:
    def __init__(self, net):
        self.net = net

    def height(self):
        return 1200


class Channel:
    def __init__(self, name):
        self.name = name
        self.track_count = 0

    def height(self):
        return (self.track_count + 1) * COLUMN


def assign_tracks(channel, below, above, extra=()):
    """Left-edge track assignment with doglegs. below/above: (net, x) of the pins entering from
    the row under and over the channel; extra: (net, x) points that a net's track must also reach
    (a bridge or the spine). A net is cut at each of its points into segments, each on a track of
    its own, so that a pin from above and one from below in the same column need only their own
    segments in order. Track 0 is the top."""
    points = {}
    for net, x in below + above + list(extra):
        points.setdefault(net, set()).add(x)
    virtual = {(net, x) for net, x in extra}
    segments = []
    touching = {}
    for net, xs in points.items():
        xs = sorted(xs)
        pairs = list(zip(xs[:-1], xs[1:])) or [(xs[0], xs[0])]
        for lo, hi in pairs:
            key = len(segments)
            pad_lo = COLUMN // 2 if (net, lo) in virtual else 0
            pad_hi = COLUMN // 2 if (net, hi) in virtual else 0
            segments.append((net, lo, hi, lo - pad_lo, hi + pad_hi))
            touching.setdefault((net, lo), []).append(key)
            touching.setdefault((net, hi), []).append(key)
    must_be_above = {key: set() for key in range(len(segments))}
    above_at = {}
    for net, x in above:
        above_at.setdefault(x, set()).add(net)
    for net, x in below:
        for other in above_at.get(x, ()):
            if other != net:
                for low in touching[(net, x)]:
                    must_be_above[low] |= set(touching[(other, x)])
    tracks = {}
    track = 0
    while len(tracks) < len(segments):
        ready = sorted((k for k in range(len(segments)) if k not in tracks and must_be_above[k] <= set(tracks)),
                       key=lambda k: segments[k][3])
        if not ready:
            waiting = sorted({segments[k][0] for k in range(len(segments)) if k not in tracks})
            raise RoutingCycle(channel.name, waiting)
        last = None
        for key in ready:
            net, lo, hi, reserve_lo, reserve_hi = segments[key]
            if last is None or reserve_lo >= last[2] + COLUMN or (net == last[0] and lo == last[1]):
                tracks[key] = track
                last = (net, hi, reserve_hi)
        track += 1
    channel.segments = [(net, lo, hi, tracks[k]) for k, (net, lo, hi, _, _) in enumerate(segments)]
    channel.vias = {point: sorted({tracks[k] for k in keys}) for point, keys in touching.items()}
    channel.track_count = track


class RoutingCycle(Exception):
    pass


# schematic

def read_devices(path):
    """Devices of the mmd subcircuit: name -> (model, nets, w, l) in nm."""
    devices = {}
    inside = False
    for line in open(path):
        line = line.split(";")[0].strip()
        if line.startswith(".subckt mmd"):
            inside = True
            continue
        if line.startswith(".ends"):
            inside = False
        if not inside or not line.startswith("x"):
            continue
        fields = line.split()
        params = dict(f.split("=") for f in fields if "=" in f)
        words = [f for f in fields if "=" not in f]
        model = words[-1]
        size = {k: int(round(float(params[k]) * 1000)) for k in ("w", "l") if k in params}
        devices[words[0]] = (model, words[1:-1], size.get("w"), size.get("l"))
    return devices


MAX_FINGER = 7500


def elements_of(name, device):
    model, nets, w, l = device
    if "fet" in model:
        kind = "p" if "pfet" in model else "n"
        fingers = -(-w // MAX_FINGER)
        return [Mos(f"{name}.{k}", kind, nets[0], nets[1], nets[2], w // fingers, l, "lvt" in model)
                for k in range(fingers)]
    if "res_high_po" in model:
        return [(name, nets, l)]
    if "cap_mim" in model:
        return [Mim(name, nets[0], nets[1], w, l)]
    raise ValueError(f"{name}: no drawing for {model}")


# floorplan, bottom to top: a channel, rows facing it, rails between rows
PORTS = ["inp", "inn", "p0", "p1", "p2", "p3", "ibias", "div", "dwin", "vdd", "vss"]

BIAS_ROW = ["xcb_r1", "xcb_r2", "xcb_r3", "xcb_c", "xbias_c", "xcv_cb"]
# the converter at the left end, under the first TSPC cell that its clock drives
INPUT_ROW = ["xcv_p4", "xcv_p3", "xcv_p2", "xcv_p1", "xcv_rp", "xcv_c", "xcv_r", "xbs_rn", "xbs_rp", "xbm_rn", "xbm_rp",
             "xin_cp", "xin_cn", "xas_rp", "xas_rn", "xam_rp", "xam_rn", "xin_rp", "xin_rn"]
# tails together, so the clocked pairs of the four latches sit close under the clock's caps
CML_ROW = ["xcv_n4", "xcv_n3", "xcv_n2", "xcv_n1", "xcv_rn",
           "xbs_t", "xbm_t", "xsw_t", "xas_t", "xam_t", "xbias_d",
           "xbs_hn", "xbs_dn", "xbs_dp", "xbs_hp", "xbs_cs", "xbs_ch",
           "xbm_ch", "xbm_cs", "xbm_hn", "xbm_dn", "xbm_dp", "xbm_hp",
           "xsw_n", "xsw_p", "xsw_e",
           "xas_hn", "xas_dn", "xas_dp", "xas_hp", "xas_cs", "xas_ch",
           "xam_ch", "xam_cs", "xam_hn", "xam_dn", "xam_dp", "xam_hp"]
# TSPC banks by flop, n and p devices split between the rows
BANK_A = ["g1", "a1", "b1", "m1", "k2", "kw"]
BANK_B = ["g2", "a2", "b2", "m2", "k3"]
BANK_C = ["g3", "a3", "b3", "m3", "o", "wd", "wo", "dw"]
ALONG = {"xcb_r1", "xcb_r2", "xcb_r3", "xin_rp", "xin_rn", "xcv_r"}


def bank_devices(devices, groups, kind):
    names = []
    for group in groups:
        for name, (model, nets, w, l) in devices.items():
            if name.startswith(f"x{group}_") and ("pfet" in model) == (kind == "p"):
                names.append(name)
    return names


def build_stack(devices):
    used = []

    def row(names, facing_up):
        elements = []
        for name in names:
            used.append(name)
            for element in elements_of(name, devices[name]):
                if isinstance(element, tuple):
                    _, nets, l = element
                    if name in ALONG:
                        element = ResistorAlong(name, nets[0], nets[1], l)
                    else:
                        near, far = (nets[1], nets[0]) if nets[0] in ("vdd", "vss") else (nets[0], nets[1])
                        element = ResistorUp(name, near, far, l)
                elements.append(element)
        return Row(elements, facing_up)

    # the converter's p devices sit a whole mim cap away from the rail, so they get taps of their own
    input_row = row(INPUT_ROW, True)
    for element in input_row.elements:
        if isinstance(element, Mos) and element.kind == "p":
            element.local_tap = True

    stack = [
        Channel("bias"),
        row(BIAS_ROW, False),
        Rail("vdd"),
        input_row,
        Channel("cml"),
        row(CML_ROW, False),
        Rail("vss"),
        row(bank_devices(devices, BANK_A, "n"), True),
        Channel("bank_a"),
        row(bank_devices(devices, BANK_A, "p"), False),
        Rail("vdd"),
        row(bank_devices(devices, BANK_B, "p"), True),
        Channel("bank_b"),
        row(bank_devices(devices, BANK_B, "n"), False),
        Rail("vss"),
        row(bank_devices(devices, BANK_C, "n"), True),
        Channel("bank_c"),
        row(bank_devices(devices, BANK_C, "p"), False),
        Rail("vdd"),
    ]
    missing = sorted(set(devices) - set(used))
    twice = sorted({n for n in used if used.count(n) > 1})
    if missing or twice:
        raise ValueError(f"floorplan: not placed {missing}, placed twice {twice}")
    return stack


# assembly

SPINE_PITCH = 700


def neighbours(stack, index):
    return (stack[index - 1] if index > 0 else None,
            stack[index + 1] if index + 1 < len(stack) else None)


def channel_pins(stack):
    """Pins (net, x) entering each channel from below and from above."""
    pins = {}
    for index, item in enumerate(stack):
        if isinstance(item, Channel):
            under, over = neighbours(stack, index)
            below = under.pins_x() if isinstance(under, Row) and under.facing_up else []
            above = over.pins_x() if isinstance(over, Row) and not over.facing_up else []
            pins[item.name] = (below, above)
    return pins


def channels_of(pins):
    seen = {}
    for name, (below, above) in pins.items():
        for net, _ in below + above:
            seen.setdefault(net, set()).add(name)
    return seen


def untangle(channel, under, over, tries=5000):
    """Turn devices over and swap neighbours, one move at a time from a fixed seed, keeping each
    move that leaves no more segments caught in a cycle, until the channel routes."""
    def caught():
        below = under.pins_x() if isinstance(under, Row) and under.facing_up else []
        above = over.pins_x() if isinstance(over, Row) and not over.facing_up else []
        try:
            assign_tracks(channel, below, above)
            return 0
        except RoutingCycle as cycle:
            return len(cycle.args[1])

    rows = [row for row in (under, over) if isinstance(row, Row)]
    random = Random(7)
    best = caught()
    for _ in range(tries):
        if best == 0:
            return True
        row = random.choice(rows)
        k = random.randrange(len(row.elements))
        j = min(k + 1, len(row.elements) - 1)
        element = row.elements[k]
        if random.random() < 0.5 and isinstance(element, Mos):
            element.flip = not element.flip
            undo = lambda: setattr(element, "flip", not element.flip)
        else:
            row.elements[k], row.elements[j] = row.elements[j], row.elements[k]
            row.pack()

            def undo():
                row.elements[k], row.elements[j] = row.elements[j], row.elements[k]
                row.pack()
        now = caught()
        if now <= best:
            best = now
        else:
            undo()
    return best == 0


def interleave(under, over):
    """Place the two rows of a channel so that no column holds a pin of both: each element
    takes columns of its own, the rows' elements alternating in their own order."""
    cursor = 0
    queues = [list(range(len(under.elements))), list(range(len(over.elements)))]
    filled = [0, 0]
    rows = (under, over)
    while any(queues):
        side = 0 if (queues[0] and (not queues[1] or filled[0] <= filled[1])) else 1
        index = queues[side].pop(0)
        rows[side].positions[index] = cursor
        element = rows[side].elements[index]
        cursor += element.columns
        filled[side] += element.columns


def route(stack):
    """Tracks of every channel. A channel whose two rows constrain each other in a cycle gets its
    rows interleaved. A net of several channels joins them on met3: straight up across the rows
    between (a bridge), or at the right-hand spine where a row of mim caps lies between."""
    channels = [item for item in stack if isinstance(item, Channel)]
    for index, item in enumerate(stack):
        if not isinstance(item, Channel):
            continue
        if not untangle(item, *neighbours(stack, index)):
            interleave(*neighbours(stack, index))

    pins = channel_pins(stack)
    member = channels_of(pins)
    spine = {"vdd", "vss"} | {net for net, names in member.items() if len(names) > 1 and SPINE_CHANNEL in names}
    bridges = sorted(net for net, names in member.items() if len(names) > 1 and net not in spine)
    order = {item.name: k for k, item in enumerate(channels)}
    right = right_edge(stack)
    bridge_x = place_bridges(bridges, pins, member, order)
    for item in channels:
        below, above = pins[item.name]
        extra = [(net, right) for net in member if item.name in member[net] and net in spine]
        extra += [(net, x) for net, x in bridge_x.items() if item.name in member[net]]
        assign_tracks(item, below, above, extra)
    return spine, bridge_x, member


SPINE_CHANNEL = "bias"
BRIDGE_GAP = 2 * COLUMN


def place_bridges(bridges, pins, member, order):
    """x of each bridge: a half column near the middle of the net's pins, moved on (alternately
    right and left) until clear of the bridges whose channel spans overlap."""
    taken = []
    bridge_x = {}
    for net in bridges:
        xs = sorted(x for name in member[net] for side in pins[name] for n, x in side if n == net)
        middle = xs[len(xs) // 2] + COLUMN // 2
        span = sorted(order[name] for name in member[net])
        k = 0
        while True:
            offset = (k // 2 + 1) * COLUMN * (1 if k % 2 == 0 else -1) if k else 0
            x = middle + offset
            if all(abs(x - other) >= BRIDGE_GAP for other, (lo, hi) in taken
                   if lo <= span[-1] and span[0] <= hi):
                break
            k += 1
        taken.append((x, (span[0], span[-1])))
        bridge_x[net] = x
    return bridge_x


def merged(spans):
    out = []
    for lo, hi in sorted(spans):
        if out and lo <= out[-1][1]:
            out[-1][1] = max(out[-1][1], hi)
        else:
            out.append([lo, hi])
    return out


def right_edge(stack):
    return (max(item.width_columns() for item in stack if isinstance(item, Row)) + 1) * COLUMN


def place(stack):
    """Bottom y of every item."""
    y = 0
    bottoms = []
    for item in stack:
        bottoms.append(y)
        y += item.height()
    return bottoms, y


def draw(stack, name):
    d = Drawing(name)
    spine, bridge_x, member = route(stack)
    right = right_edge(stack) - COLUMN
    bottoms, height = place(stack)

    # spine columns: supplies first, then the nets that cross the row of mim caps
    spine_nets = ["vss", "vdd"] + sorted(spine - {"vss", "vdd"})
    spine_x = {net: right + 2 * COLUMN + k * SPINE_PITCH for k, net in enumerate(spine_nets)}
    taps = {}
    stops = {net: [] for net in set(spine_nets) | set(bridge_x) | set(PORTS)}

    # rows
    for index, item in enumerate(stack):
        if not isinstance(item, Row):
            continue
        under, over = neighbours(stack, index)
        if item.facing_up:
            boundary = bottoms[index] + item.height()
            rail_index = index - 1
        else:
            boundary = bottoms[index]
            rail_index = index + 1
        rail_y = None
        if 0 <= rail_index < len(stack) and isinstance(stack[rail_index], Rail):
            rail_y = bottoms[rail_index] + stack[rail_index].height() // 2
        item.pins = item.draw(d, boundary, rail_y)
        if rail_y is not None:
            taps.setdefault(rail_index, []).extend(item.wells)

    # rails with their taps
    for index, item in enumerate(stack):
        if not isinstance(item, Rail):
            continue
        y = bottoms[index] + item.height() // 2
        x_end = spine_x[item.net]
        d.box("met1", 0, y - RAIL // 2, x_end + 200, y + RAIL // 2)
        if item.net == "vss":
            tap_strip(d, "p", 0, right, y)
        else:
            for x1, x2 in merged(taps.get(index, [])):
                tap_strip(d, "n", x1, x2 - 460, y)
        d.via1(x_end, y)
        d.via2(x_end, y)
        stops[item.net].append(y)

    # channels: a met2 track a net, met1 drops from the pins
    for index, item in enumerate(stack):
        if not isinstance(item, Channel):
            continue
        top = bottoms[index] + item.height()
        def track_y(track):
            return top - (track + 1) * COLUMN

        under, over = neighbours(stack, index)
        entering = []
        if isinstance(under, Row) and under.facing_up:
            entering += under.pins
        if isinstance(over, Row) and not over.facing_up:
            entering += over.pins
        for pin in entering:
            ys = [track_y(track) for track in item.vias[(pin.net, pin.x)]]
            d.box("met1", pin.x - WIRE // 2, min(ys + [pin.y]), pin.x + WIRE // 2, max(ys + [pin.y]))
            for y in ys:
                d.via1(pin.x, y)
        for net, lo, hi, track in item.segments:
            d.box("met2", lo - WIRE // 2, track_y(track) - WIRE // 2, hi + WIRE // 2, track_y(track) + WIRE // 2)
        for net in {net for net, _, _, _ in item.segments}:
            if net in spine:
                x = spine_x[net]
                d.box("met2", right + COLUMN, track_y(item.vias[(net, right + COLUMN)][0]) - WIRE // 2,
                      x, track_y(item.vias[(net, right + COLUMN)][0]) + WIRE // 2)
                points = [(x, item.vias[(net, right + COLUMN)])]
            elif net in bridge_x:
                points = [(bridge_x[net], item.vias[(net, bridge_x[net])])]
            else:
                if net in PORTS:
                    net_segments = [s for s in item.segments if s[0] == net]
                    _, lo, hi, track = net_segments[0]
                    d.label("met2", net, lo, track_y(track))
                    stops[net].append(track_y(track))
                continue
            for x, tracks in points:
                for track in tracks:
                    d.via2(x, track_y(track))
                    stops[net].append(track_y(track))

    # bridges straight across the rows between their channels
    for net, x in bridge_x.items():
        d.box("met3", x - 190, min(stops[net]) - 190, x + 190, max(stops[net]) + 190)

    # spine trunks, port labels at their tops
    for net in spine_nets:
        x = spine_x[net]
        lo, hi = min(stops[net]), max(stops[net]) + 1000
        d.box("met3", x - 190, lo - 190, x + 190, hi)
        if net in PORTS:
            d.label("met3", net, x, hi - 300)
    missing = [net for net in PORTS if not stops.get(net)]
    if missing:
        raise ValueError(f"ports with no wire: {missing}")
    width = max(spine_x.values()) + 500
    d.box("boundary", -600, -600, width, height + 600)
    return d


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", default="circuits/mmd.spice")
    parser.add_argument("--out", default="build/layout/mmd.gds")
    args = parser.parse_args()
    devices = read_devices(args.schematic)
    stack = build_stack(devices)
    drawing = draw(stack, "mmd")
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    drawing.layout.write(args.out)
    box = drawing.cell.bbox().to_dtype(0.001)
    print(f"mmd: {len(devices)} devices, {box.width():.2f} x {box.height():.2f} um, written to {args.out}")


if __name__ == "__main__":
    main()
