"""Almond layouts from IHP SG13G2 PCells."""

import argparse
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

# almond_preamp2 sizes
PAIR_FINGERS = 41
PAIR_FINGER_W = 5.0
PAIR_L = 0.45
TAIL_FINGERS = 40       # 41 units of VG_D's diode as 40 fingers of 10.25u, eight instances of five
TAIL_FINGER_W = 10.25
TAIL_L = 3.0
REPLICA_FINGERS = 5
REPLICA_TAIL_FINGER_W = 10.0    # five single-finger instances, at the diode's finger width
RSIL_W = 4.0
RSIL_L = 15.22
LOAD_UNITS = 5
LADDER_UNITS = 41
TAP_UNITS = 29

# Resistor row, slots counted from the cell's axis, each list in series order from its RAIL end.
# Every group is centred on the axis, so a linear gradient moves R_L, the ladder and both parts
# of the tap alike. The part below the tap runs left to right, so DREP ends next to the replica.
LOAD_P_SLOTS = [-7, -2, 1, 3, 5]
LOAD_N_SLOTS = [7, 2, -1, -3, -5]
LADDER_LOW_SLOTS = [-25, -21, -17, -13, -9, -4, 4, 9, 13, 17, 21, 25]
DUMMY_SLOTS = [-26, 26]
SLOT_PITCH = 4.4

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOP_METAL1 = (126, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
TOP_VIA1 = (125, 0)
NWELL = (31, 0)
THICK_OX = (44, 0)
EXT_BLOCK = (111, 0)
PIN, LABEL = 2, 25

# rules used below
GRID = 0.005
CONT_SIZE = 0.16
VIA_SIZE = 0.19
VIA_SPACE = 0.22
VIA_SPACE_ARRAY = 0.29
STRIP_PITCH_EXTRA = 0.38    # contact and two gate spacings of the PCell's finger pitch

TRACK_HALF = 0.3
TRACK_PITCH = 1.0
STUB_HALF = 0.4


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (round(value / GRID) * GRID for value in (x1, y1, x2, y2))
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)
        return shape

    def vias(self, x1, y1, x2, y2):
        """Via1 filling a box, centred in it."""
        def count(length, space):
            return max(1, int((length + space + 1e-6) // (VIA_SIZE + space)))
        space_x = space_y = VIA_SPACE
        nx, ny = count(x2 - x1, space_x), count(y2 - y1, space_y)
        if nx > 3 and ny > 3:
            space_x = space_y = VIA_SPACE_ARRAY
            nx, ny = count(x2 - x1, space_x), count(y2 - y1, space_y)
        left = (x1 + x2 - nx * VIA_SIZE - (nx - 1) * space_x) / 2
        bottom = (y1 + y2 - ny * VIA_SIZE - (ny - 1) * space_y) / 2
        for i in range(nx):
            for j in range(ny):
                x = left + i * (VIA_SIZE + space_x)
                y = bottom + j * (VIA_SIZE + space_y)
                self.box(VIA1, x, y, x + VIA_SIZE, y + VIA_SIZE)

    def port(self, layer, name, shape):
        """A pin shape and a label at the centre of a drawn box."""
        self.cell.shapes(self.layout.layer(layer[0], PIN)).insert(shape)
        centre = shape.center()
        self.cell.shapes(self.layout.layer(layer[0], LABEL)).insert(db.DText(name, centre.x, centre.y))

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell


class Mos:
    """One nmosHV or pmosHV PCell with its Activ's lower left corner at (x, y).

    Strip k is the k-th source or drain contact column from the PCell's own left end, which a
    mirrored device puts on the right.
    """

    def __init__(self, drawing, fingers, finger_w, length, x, y, mirror=False, kind="nmosHV"):
        self.fingers, self.finger_w, self.length = fingers, finger_w, length
        self.pitch = length + STRIP_PITCH_EXTRA
        self.width = fingers * self.pitch + 0.3
        self.x1, self.y1 = x, y
        self.x2, self.y2 = x + self.width, y + finger_w
        params = {"w": f"{fingers * finger_w:g}u", "l": f"{length:g}u", "ng": str(fingers)}
        cell = drawing.layout.create_cell(kind, "SG13_dev", params)
        activ = db.DBox()
        for shape in cell.shapes(drawing.layout.layer(*ACTIV)).each():
            activ += shape.dbox
        if abs(activ.width() - self.width) > 1e-3 or abs(activ.height() - finger_w) > 1e-3:
            raise RuntimeError(f"{kind} {params} is not the expected {self.width:.3f} x {finger_w} um")
        # a mirror about the x axis turned by 180 degrees flips the device left to right
        trans = db.DCplxTrans(1, 180, True, x + self.width, y) if mirror else db.DCplxTrans(x, y)
        drawing.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.mirror = mirror

    def strip_x(self, k):
        local = 0.15 + k * self.pitch
        return self.x2 - local if self.mirror else self.x1 + local

    def finger_x(self, k):
        local = 0.34 + k * self.pitch + self.length / 2
        return self.x2 - local if self.mirror else self.x1 + local


def mos_straps(drawing, mos, lower_parity, upper_top=None, gap=0.4):
    """Metal2 straps over a device: strips of lower_parity in the lower half, the others in the upper.

    Returns the two straps. upper_top extends the upper strap above the device into a bus. gap is the space
    between the straps; 0.4 um is enough unless both straps are over 10 um wide (M2.f).
    """
    half = mos.finger_w / 2
    lower = (mos.y1 + 0.1, mos.y1 + half - gap / 2)
    upper = (mos.y1 + half + gap / 2, mos.y2 - 0.1)
    for k in range(mos.fingers + 1):
        y1, y2 = lower if k % 2 == lower_parity else upper
        x = mos.strip_x(k)
        drawing.box(METAL1, x - 0.145, y1 + 0.05, x + 0.145, y2 - 0.05)
        drawing.vias(x - 0.095, y1 + 0.1, x + 0.095, y2 - 0.1)
    lower_strap = drawing.box(METAL2, mos.x1, lower[0], mos.x2, lower[1])
    upper_strap = drawing.box(METAL2, mos.x1, upper[0], mos.x2, upper_top if upper_top else upper[1])
    return lower_strap, upper_strap


def gate_bar(drawing, mos):
    """Poly bar under the fingers, one contact a finger, and a Metal1 bar over the contacts."""
    first, last = mos.finger_x(0), mos.finger_x(mos.fingers - 1)
    left, right = min(first, last) - mos.length / 2, max(first, last) + mos.length / 2
    drawing.box(GATPOLY, left, mos.y1 - 0.9, right, mos.y1 - 0.18)
    for k in range(mos.fingers):
        x = mos.finger_x(k)
        drawing.box(CONT, x - CONT_SIZE / 2, mos.y1 - 0.47, x + CONT_SIZE / 2, mos.y1 - 0.31)
    # thick oxide over the bar too, so that its edge stays clear of the poly
    drawing.box(THICK_OX, mos.x1 - 0.27, mos.y1 - 1.2, mos.x2 + 0.27, mos.y2 + 0.52)
    return drawing.box(METAL1, left, mos.y1 - 0.85, right, mos.y1 - 0.26)


def ptap(drawing, x1, y1, x2, y2):
    """A ptap1 PCell over the box; returns its Metal1."""
    drawing.pcell("ptap1", {"w": f"{x2 - x1:g}u", "l": f"{y2 - y1:g}u"}, x1, y1)
    return drawing.box(METAL1, x1 + 0.16, y1 + 0.17, x2 - 0.16, y2 - 0.17)


def draw_preamp2(layout):
    top = layout.create_cell("almond_preamp2")
    drawing = Drawing(layout, top)

    # resistor row, poly bottom at y = 0
    active = range(min(DUMMY_SLOTS) + 1, max(DUMMY_SLOTS))
    ladder_high = sorted(set(active) - set(LOAD_P_SLOTS) - set(LOAD_N_SLOTS) - set(LADDER_LOW_SLOTS),
                         reverse=True)
    if (len(LOAD_P_SLOTS), len(LOAD_N_SLOTS)) != (LOAD_UNITS, LOAD_UNITS) \
            or (len(ladder_high), len(LADDER_LOW_SLOTS)) != (TAP_UNITS, LADDER_UNITS - TAP_UNITS):
        raise RuntimeError("the resistor slots do not match the unit counts")
    rsil = layout.create_cell("rsil", "SG13_dev", {"w": f"{RSIL_W:g}u", "l": f"{RSIL_L:g}u"})
    for slot in ladder_high + LADDER_LOW_SLOTS + LOAD_P_SLOTS + LOAD_N_SLOTS + DUMMY_SLOTS:
        top.insert(db.DCellInstArray(rsil.cell_index(), db.DTrans(slot * SLOT_PITCH - RSIL_W / 2, 0)))
    # one EXTBlock over the row, since the units' own leave notches under EXTB.b
    row = rsil.dbbox()
    drawing.box(EXT_BLOCK, min(DUMMY_SLOTS) * SLOT_PITCH - RSIL_W / 2 + row.left, row.bottom,
                max(DUMMY_SLOTS) * SLOT_PITCH - RSIL_W / 2 + row.right, row.top)

    heads = {"near": (-0.33, -0.07), "far": (RSIL_L + 0.07, RSIL_L + 0.33)}

    def track_y(side, k):
        return RSIL_L + 0.9 + k * TRACK_PITCH if side == "far" else -0.9 - k * TRACK_PITCH

    def stub(slot, side, y):
        """Metal1 from a unit's head to y, with two vias to Metal2 there."""
        x = slot * SLOT_PITCH
        head = heads[side][1] if side == "near" else heads[side][0]
        end = y - TRACK_HALF if side == "near" else y + TRACK_HALF
        drawing.box(METAL1, x - STUB_HALF, head, x + STUB_HALF, end)
        drawing.vias(x - STUB_HALF + 0.05, y - 0.15, x + STUB_HALF - 0.05, y + 0.15)

    def track(side, k, slots):
        y = track_y(side, k)
        for slot in slots:
            stub(slot, side, y)
        xs = [slot * SLOT_PITCH for slot in slots]
        return drawing.box(METAL2, min(xs) - STUB_HALF, y - TRACK_HALF, max(xs) + STUB_HALF, y + TRACK_HALF)

    def chain(slots, first_side, k):
        """Series links of one group, alternating sides, on track k of each side."""
        side = "near" if first_side == "far" else "far"
        for a, b in zip(slots, slots[1:]):
            track(side, k, [a, b])
            side = "near" if side == "far" else "far"
        return side

    # groups on tracks 0 to 3 of each side, RAIL on the fifth far track
    chain(ladder_high, "far", 0)
    chain(LADDER_LOW_SLOTS, "near", 1)
    chain(LOAD_P_SLOTS, "far", 2)
    chain(LOAD_N_SLOTS, "far", 3)
    swrep = track("near", 1, [ladder_high[-1], LADDER_LOW_SLOTS[0]])
    drawing.port(METAL2, "SWREP", swrep)

    rail_x = DUMMY_SLOTS[1] * SLOT_PITCH + RSIL_W / 2 + 1.6
    rail_y = track_y("far", 4) + 0.2
    for slot in [ladder_high[0], LOAD_P_SLOTS[0], LOAD_N_SLOTS[0], *DUMMY_SLOTS]:
        stub(slot, "far", rail_y)
    rail = drawing.box(METAL2, DUMMY_SLOTS[0] * SLOT_PITCH - STUB_HALF, rail_y - 0.5, rail_x + 0.5, rail_y + 0.5)
    drawing.port(METAL2, "RAIL", rail)

    # dummies shorted on RAIL by a bar beside each
    for slot in DUMMY_SLOTS:
        outer = slot * SLOT_PITCH + (RSIL_W / 2 if slot > 0 else -RSIL_W / 2)
        side = 1 if slot > 0 else -1
        bar = (outer + side * 0.4, outer + side * 0.9)
        drawing.box(METAL1, bar[0], heads["near"][0], bar[1], heads["far"][1])
        for y1, y2 in heads.values():
            drawing.box(METAL1, outer - side * 0.1, y1, bar[0], y2)

    # pair under the row, drain buses between the two
    bus_top = track_y("near", 3) - TRACK_HALF - 0.4
    pair_y = bus_top - 1.4 - PAIR_FINGER_W
    pair_width = PAIR_FINGERS * (PAIR_L + STRIP_PITCH_EXTRA) + 0.3
    gap = 2.0
    left = Mos(drawing, PAIR_FINGERS, PAIR_FINGER_W, PAIR_L, -gap / 2 - pair_width, pair_y)
    right = Mos(drawing, PAIR_FINGERS, PAIR_FINGER_W, PAIR_L, gap / 2, pair_y, mirror=True)
    stub_y = pair_y + PAIR_FINGER_W + 0.7
    tails = []
    for mos, gate_name, drain_name, load in ((left, "IN_P", "G_N", LOAD_N_SLOTS), (right, "IN_N", "G_P", LOAD_P_SLOTS)):
        source, drain = mos_straps(drawing, mos, 0, bus_top)
        tails.append(source)
        stub(load[-1], "near", stub_y)
        drawing.port(METAL2, drain_name, drawing.box(METAL2, mos.x1, bus_top - 1.2, mos.x2, bus_top))
        drawing.port(METAL1, gate_name, gate_bar(drawing, mos))

    # tail slave under the pair
    middle_tap = (pair_y - 2.2, pair_y - 1.6)
    tail_y = middle_tap[0] - 1.1 - TAIL_FINGER_W
    tail_width = TAIL_FINGERS * (TAIL_L + STRIP_PITCH_EXTRA) + 0.3
    tail = Mos(drawing, TAIL_FINGERS, TAIL_FINGER_W, TAIL_L, -tail_width / 2, tail_y)

    # replica beside the pair: its drain bus reaches the ladder's last unit, its gate RAIL
    replica = Mos(drawing, REPLICA_FINGERS, PAIR_FINGER_W, PAIR_L, max(right.x2, tail.x2) + 8.7, pair_y)
    drep_x = LADDER_LOW_SLOTS[-1] * SLOT_PITCH
    if replica.x2 > drep_x:
        raise RuntimeError("the pair or the tail slave has grown past the ladder's last unit")
    replica_source, _ = mos_straps(drawing, replica, 0, bus_top)
    drawing.box(METAL2, replica.x1, bus_top - 1.2, drep_x + STUB_HALF + 0.2, bus_top)
    stub(LADDER_LOW_SLOTS[-1], "near", stub_y)
    replica_gate = gate_bar(drawing, replica)
    drawing.box(METAL1, replica_gate.left, replica_gate.bottom, rail_x + 0.5, replica_gate.top)
    drawing.box(METAL2, rail_x - 0.5, replica_gate.bottom, rail_x + 0.5, rail_y)
    drawing.vias(rail_x - 0.45, replica_gate.bottom + 0.05, rail_x + 0.45, replica_gate.top - 0.05)

    # replica's tail slave under it, on the same VG_D bar
    replica_tail_width = REPLICA_FINGERS * (TAIL_L + STRIP_PITCH_EXTRA) + 0.3
    replica_tail = Mos(drawing, REPLICA_FINGERS, REPLICA_TAIL_FINGER_W, TAIL_L,
                       (replica.x1 + replica.x2 - replica_tail_width) / 2, tail_y)
    bottom_tap = (tail_y - 2.7, tail_y - 1.7)
    sinks = []
    for mos in (tail, replica_tail):
        source, drain = mos_straps(drawing, mos, 0)
        drawing.box(METAL2, mos.x1, bottom_tap[0] + 0.1, mos.x2, source.top)
        drawing.vias(mos.x1 + 0.2, bottom_tap[0] + 0.3, mos.x2 - 0.2, bottom_tap[1] - 0.3)
        sinks.append(drain)
    vg_d = gate_bar(drawing, tail)
    replica_vg_d = gate_bar(drawing, replica_tail)
    drawing.box(METAL1, vg_d.left, vg_d.bottom, replica_vg_d.right, vg_d.top)
    drawing.port(METAL1, "VG_D", vg_d)

    # TAIL risers, three under each half of the pair, and the TREP2 riser
    for source in tails:
        x1, x2 = max(source.left, tail.x1), min(source.right, tail.x2)
        for k in range(3):
            x = x1 + (k + 0.5) * (x2 - x1) / 3
            drawing.box(METAL2, x - 1, sinks[0].top, x + 1, source.bottom)
    middle = (replica.x1 + replica.x2) / 2
    drawing.box(METAL2, middle - 1, sinks[1].top, middle + 1, replica_source.bottom)

    # substrate ties: a ring of ptap1 strips around the transistors, joined in Metal1
    ring_left, ring_right = min(left.x1, tail.x1) - 1.5, rail_x + 2.0
    bottom = ptap(drawing, ring_left, bottom_tap[0], ring_right, bottom_tap[1])
    ptap(drawing, ring_left, middle_tap[0], ring_right, middle_tap[1])
    for x in (ring_left, ring_right - 0.6):
        ptap(drawing, x, bottom_tap[1] + 0.4, x + 0.6, middle_tap[0] - 0.4)
        drawing.box(METAL1, x + 0.16, bottom_tap[0] + 0.17, x + 0.44, middle_tap[1] - 0.17)
    drawing.port(METAL1, "VSS", bottom)
    return top


# almond_replica sizes
REP_FINGERS = 16
REP_FINGER_W = 10.5     # the output device's finger, since the kit's current density depends on it
TH_HALF_FINGERS = 24
TH_FINGER_W = 11.0
REP_L = 0.45
CASCODE_FINGERS = 176
CASCODE_FINGER_W = 10.0
COPY_CASCODE_FINGERS = 200
COPY_CASCODE_FINGER_W = 4.0
COPY_FINGERS = 200
COPY_FINGER_W = 6.0
COPY_L = 0.5
SINK_FINGERS = 6
SINK_W = 10.0
SINK_L = 4.0
SOURCE_FINGERS = 6
SOURCE_W = 10.0
SOURCE_L = 2.0
ROW_GAP = 0.4
NTAP_W = 1.0
SIDE_GAP = 2.0

REPLICA_FIGURE_SIZE = (1600, 700)


def zone_strap(drawing, xs, y1, y2, x1, x2):
    """Metal2 strap from x1 to x2 over the strips at xs, with vias between y1 and y2."""
    for x in xs:
        drawing.box(METAL1, x - 0.145, y1 + 0.05, x + 0.145, y2 - 0.05)
        drawing.vias(x - 0.095, y1 + 0.1, x + 0.095, y2 - 0.1)
    return drawing.box(METAL2, x1, y1, x2, y2)


def top_gate_bar(drawing, mos):
    """Like gate_bar, but above the device."""
    first, last = mos.finger_x(0), mos.finger_x(mos.fingers - 1)
    left, right = min(first, last) - mos.length / 2, max(first, last) + mos.length / 2
    drawing.box(GATPOLY, left, mos.y2 + 0.18, right, mos.y2 + 0.9)
    for k in range(mos.fingers):
        x = mos.finger_x(k)
        drawing.box(CONT, x - CONT_SIZE / 2, mos.y2 + 0.31, x + CONT_SIZE / 2, mos.y2 + 0.47)
    drawing.box(THICK_OX, mos.x1 - 0.27, mos.y1 - 0.52, mos.x2 + 0.27, mos.y2 + 1.2)
    return drawing.box(METAL1, left, mos.y2 + 0.26, right, mos.y2 + 0.85)


def draw_replica(layout):
    top = layout.create_cell("almond_replica")
    drawing = Drawing(layout, top)

    # tail copy on x = 0, its cascode above it
    copy_width = COPY_FINGERS * (COPY_L + STRIP_PITCH_EXTRA) + 0.3
    copy = Mos(drawing, COPY_FINGERS, COPY_FINGER_W, COPY_L, -copy_width / 2, 2.7)
    copy_cascode_width = COPY_CASCODE_FINGERS * (REP_L + STRIP_PITCH_EXTRA) + 0.3
    copy_cascode = Mos(drawing, COPY_CASCODE_FINGERS, COPY_CASCODE_FINGER_W, REP_L, -copy_cascode_width / 2,
                       copy.y2 + 1.3)
    ground, tbr_bottom = mos_straps(drawing, copy, 0)
    tbr_top, trep_copy = mos_straps(drawing, copy_cascode, 0)
    drawing.box(METAL2, copy_cascode.x1, tbr_bottom.bottom, copy_cascode.x2, tbr_top.top)
    drawing.port(METAL1, "IMSET", gate_bar(drawing, copy))
    drawing.port(METAL1, "VTC", gate_bar(drawing, copy_cascode))

    # Matched row: dummy, M_TH half, M_REP, M_TH half, dummy, with both centroids on M_REP's axis.
    # M_REP stands ROW_GAP apart from the halves, because the PCells space their contacts differently on
    # 10.5u and 11u fingers, and a shared strip would overlap them.
    row_y = copy_cascode.y2 + 1.6
    pitch = REP_L + STRIP_PITCH_EXTRA
    th_width = TH_HALF_FINGERS * pitch + 0.3
    rep_width = REP_FINGERS * pitch + 0.3
    dummy_width = pitch + 0.3
    row_width = 2 * (dummy_width - 0.3 + th_width + ROW_GAP) + rep_width
    x = -row_width / 2
    left_dummy = Mos(drawing, 1, TH_FINGER_W, REP_L, x, row_y)
    left_th = Mos(drawing, TH_HALF_FINGERS, TH_FINGER_W, REP_L, left_dummy.x2 - 0.3, row_y)
    rep = Mos(drawing, REP_FINGERS, REP_FINGER_W, REP_L, left_th.x2 + ROW_GAP,
              row_y + (TH_FINGER_W - REP_FINGER_W) / 2)
    right_th = Mos(drawing, TH_HALF_FINGERS, TH_FINGER_W, REP_L, rep.x2 + ROW_GAP, row_y)
    right_dummy = Mos(drawing, 1, TH_FINGER_W, REP_L, right_th.x2 - 0.3, row_y)
    halves = (left_th, right_th)

    # M_REP's cascode above the row, as wide as the tail copy
    row_top = row_y + TH_FINGER_W
    cascode_width = CASCODE_FINGERS * pitch + 0.3
    cascode = Mos(drawing, CASCODE_FINGERS, CASCODE_FINGER_W, REP_L, -cascode_width / 2, row_top + 2.2)
    drep_cascode, vdd = mos_straps(drawing, cascode, 0)
    drawing.port(METAL1, "VCG", gate_bar(drawing, cascode))
    outer_left = min(copy.x1, copy_cascode.x1, cascode.x1)
    outer_right = max(copy.x2, copy_cascode.x2, cascode.x2)

    # M_TH's sinks beyond the left end of every row, sources down to the bottom tap
    sink_width = SINK_FINGERS * (SINK_L + STRIP_PITCH_EXTRA) + 0.3
    sink = Mos(drawing, SINK_FINGERS, SINK_W, SINK_L, outer_left - SIDE_GAP - sink_width, row_y)
    sink_trep, sink_vss = mos_straps(drawing, sink, 1)
    drawing.port(METAL1, "VNTH", gate_bar(drawing, sink))

    # row straps: sources (TREP) low, M_TH's drains (DTH) in the middle, M_REP's drains (DREP) high
    trep_strips = [left_dummy.strip_x(0), right_dummy.strip_x(1)]
    trep_strips += [rep.strip_x(k) for k in range(0, REP_FINGERS + 1, 2)]
    dth_strips = []
    for half in halves:
        trep_strips += [half.strip_x(k) for k in range(0, TH_HALF_FINGERS + 1, 2)]
        dth_strips += [half.strip_x(k) for k in range(1, TH_HALF_FINGERS, 2)]
    trep = zone_strap(drawing, trep_strips, row_y + 0.4, row_y + 3.4, sink.x2 - 0.2, right_dummy.x2)
    drawing.box(METAL2, sink.x2 - 0.2, sink_trep.bottom, sink.x2 + 0.2, trep.top)
    drep = zone_strap(drawing, [rep.strip_x(k) for k in range(1, REP_FINGERS, 2)], row_y + 7.2, rep.y2 - 0.15,
                      rep.x1, rep.x2)
    drawing.port(METAL2, "TREP", trep)
    drawing.port(METAL2, "DREP", drep)
    # DREP up to the cascode's sources in narrow risers, since a strap over 5 um wide needs 0.6 um of space
    for x in (drep.left, drep.right - 2.0):
        drawing.box(METAL2, x, drep.bottom, x + 2.0, drep_cascode.top)

    # TREP risers to the tail copy
    for x in (-4.0, 0.0, 4.0):
        drawing.box(METAL2, x - 0.5, trep_copy.bottom, x + 0.5, trep.top)

    # gates: M_TH's halves on one VOVN bar under the row, M_REP's RAIL bar above it
    bars = [gate_bar(drawing, half) for half in halves]
    vovn = drawing.box(METAL1, bars[0].left, bars[0].bottom, bars[1].right, bars[0].top)
    drawing.port(METAL1, "VOVN", vovn)
    drawing.port(METAL1, "RAIL", top_gate_bar(drawing, rep))

    # The dummies' gates and outer strips are tied to TREP, so they are fully shorted devices.
    for dummy, outer in ((left_dummy, 0), (right_dummy, 1)):
        finger, strip = dummy.finger_x(0), dummy.strip_x(outer)
        drawing.box(GATPOLY, finger - REP_L / 2, row_y - 0.9, finger + REP_L / 2, row_y - 0.18)
        drawing.box(CONT, finger - CONT_SIZE / 2, row_y - 0.47, finger + CONT_SIZE / 2, row_y - 0.31)
        drawing.box(METAL1, min(strip - 0.145, finger - 0.13), row_y - 0.85, max(strip + 0.145, finger + 0.13),
                    row_y - 0.26)
        drawing.box(METAL1, strip - 0.145, row_y - 0.85, strip + 0.145, row_y + 0.5)

    # M_TH's PMOS sources beyond the right end of every row, in an n-well with its tie
    source = Mos(drawing, SOURCE_FINGERS, SOURCE_W, SOURCE_L, outer_right + SIDE_GAP + 0.62,
                 row_y + (TH_FINGER_W - SOURCE_W) / 2, kind="pmosHV")
    source_dth, source_vdd = mos_straps(drawing, source, 0)
    drawing.port(METAL1, "VPTH", gate_bar(drawing, source))
    dth = zone_strap(drawing, dth_strips, row_y + 3.8, row_y + 6.8, left_dummy.x1, right_dummy.x2)
    drawing.box(METAL2, dth.left, dth.bottom, source.x1 - 0.3, dth.top)
    drawing.box(METAL2, source.x1 - 1.0, source_dth.bottom, source.x1 + 0.2, source_dth.top)
    drawing.port(METAL2, "DTH", dth)
    tie_x = source.x2 + 1.12
    drawing.pcell("ntap1", {"w": f"{NTAP_W:g}u", "l": f"{SOURCE_W:g}u"}, tie_x, source.y1)
    nwell = drawing.box(NWELL, source.x1 - 0.62, source.y1 - 1.5, tie_x + NTAP_W + 0.3, source.y2 + 1.0)

    # VDD: the cascode's drain strap, over to the PMOS sources and the n-well tie
    tie_right = tie_x + NTAP_W - 0.1
    drawing.box(METAL2, vdd.left, vdd.bottom, tie_right, vdd.top)
    drawing.box(METAL2, tie_right - 1.6, source_vdd.bottom, tie_right, vdd.top)
    drawing.box(METAL2, source.x2 - 0.2, source_vdd.bottom, tie_right, source_vdd.top)
    drawing.box(METAL1, tie_x + 0.16, source.y1 + 0.17, tie_x + NTAP_W - 0.16, source.y2 - 0.17)
    drawing.vias(tie_x + 0.2, source_vdd.bottom + 0.1, tie_x + NTAP_W - 0.2, source.y2 - 0.5)
    drawing.port(METAL2, "VDD", vdd)

    # thick oxide over every NMOS and the PMOS, in boxes that merge
    left = sink.x1 - 0.27
    riser = (sink.x1 - 2.4, sink.x1 - 0.8)
    drawing.box(THICK_OX, left, copy.y1 - 1.2, outer_right + 0.27, copy_cascode.y2 + 0.52)
    drawing.box(THICK_OX, left, copy_cascode.y2, tie_x - 0.3, rep.y2 + 1.2)
    drawing.box(THICK_OX, cascode.x1 - 0.27, rep.y2 + 1.2, cascode.x2 + 0.27, cascode.y2 + 0.52)

    # substrate ties: a ring of ptap1 strips, joined in Metal1
    ring_left, ring_right = riser[0] - 1.03, nwell.right + 0.9
    bottom_tap = (copy.y1 - 2.7, copy.y1 - 1.7)
    top_tap = (cascode.y2 + 1.0, cascode.y2 + 2.0)
    bottom = ptap(drawing, ring_left, bottom_tap[0], ring_right, bottom_tap[1])
    ptap(drawing, ring_left, top_tap[0], ring_right, top_tap[1])
    for x in (ring_left, ring_right - 0.6):
        ptap(drawing, x, bottom_tap[1] + 0.4, x + 0.6, top_tap[0] - 0.4)
        drawing.box(METAL1, x + 0.16, bottom_tap[0] + 0.17, x + 0.44, top_tap[1] - 0.17)
    drawing.port(METAL1, "VSS", bottom)

    # tail copy's and sinks' sources to VSS
    drawing.box(METAL2, copy.x1, bottom_tap[0] + 0.1, copy.x2, ground.top)
    drawing.vias(copy.x1 + 0.2, bottom_tap[0] + 0.3, copy.x2 - 0.2, bottom_tap[1] - 0.3)
    drawing.box(METAL2, riser[0], bottom_tap[0] + 0.1, riser[1], sink_vss.top)
    drawing.box(METAL2, riser[0], sink_vss.bottom, sink.x2, sink_vss.top)
    drawing.vias(riser[0] + 0.2, bottom_tap[0] + 0.3, riser[1] - 0.2, bottom_tap[1] - 0.3)
    return top


# almond_output_stage sizes
STAGE_PAIR_FINGER_W = 10.5
STAGE_PAIR_L = 0.45
STAGE_VCSEL_HALF_FINGERS = 6        # the VCSEL side in two halves either side of the dummy side
STAGE_DUMMY_FINGERS = 11
STAGE_CASCODE_ROWS = 2
STAGE_CASCODE_ROW_FINGERS = 50
STAGE_CASCODE_FINGER_W = 4.0
STAGE_CASCODE_L = 0.45
STAGE_SINK_ROWS = 6
STAGE_SINK_ROW_FINGERS = 50
STAGE_SINK_FINGER_W = 6.0
STAGE_SINK_L = 0.5
STAGE_DUMMY_CASCODE_FINGERS = 22
STAGE_DUMMY_CASCODE_FINGER_W = 10.0
# A ptap1 strip crosses each column under this sink row and another over the cascode rows, since the middle of a
# 44 um column is over 20 um from the ties beside it (LU.b). The gap under that row grows by STAGE_TIE_GAP.
STAGE_TIE_ROW = 3
STAGE_TIE_GAP = 1.4

# Small devices in one row, left to right: name, kind, fingers, finger width, length, drain, gate, source.
STAGE_SMALL_DEVICES = [
    ("xsg1a", "nmosHV", 1, 4.0, 0.45, "VTB", "RANGE0_H", "VTB1"),
    ("xsg1b", "nmosHV", 1, 4.0, 0.45, "VTB", "RANGE1_H", "VTB1"),
    ("xsd1a", "nmosHV", 1, 4.0, 0.45, "VTB1", "RANGE0_L", "SD1"),
    ("xsd1b", "nmosHV", 1, 4.0, 0.45, "SD1", "RANGE1_L", "VSS"),
    ("xmcb", "nmosHV", 1, 1.5, 0.45, "VTB", "VTB", "VSS"),
    ("xmtb", "nmosHV", 1, 6.0, 0.5, "PB", "IMSET", "VSS"),
    ("xmcr", "nmosHV", 3, 4.0, 0.45, "IMSET", "VTC_REF", "TR"),
    ("xmtr", "nmosHV", 3, 6.0, 0.5, "TR", "IMSET", "VSS"),
    ("xsr1a", "nmosHV", 1, 4.0, 0.45, "IMSET", "RANGE0_H", "RD1"),
    ("xsr1b", "nmosHV", 1, 4.0, 0.45, "IMSET", "RANGE1_H", "RD1"),
    ("xmcr1", "nmosHV", 3, 4.0, 0.45, "RD1", "VTC_REF", "TR1"),
    ("xmtr1", "nmosHV", 3, 6.0, 0.5, "TR1", "IMSET", "VSS"),
    ("xma1", "nmosHV", 1, 10.0, 1.0, "MIRS", "LIFT_B", "SERVO_T"),
    ("xma2", "nmosHV", 1, 10.0, 1.0, "SERVO_OUT", "LIFT_R", "SERVO_T"),
    ("xmat", "nmosHV", 1, 2.0, 1.0, "SERVO_T", "VBN", "VSS"),
    ("xmsf", "nmosHV", 1, 10.0, 1.0, "VDD", "SERVO_OUT", "VTC"),
    ("xmss", "nmosHV", 1, 2.0, 1.0, "VTC", "VBN", "VSS"),
    ("xmcl", "nmosHV", 1, 1.0, 1.0, "VDD", "VTB", "VTC"),
    ("xmbd", "pmosHV", 1, 10.0, 1.0, "PB", "PB", "VDD"),
    ("xmbm", "pmosHV", 4, 10.0, 1.0, "VTB", "PB", "VDD"),
    ("xmfs1", "pmosHV", 1, 4.0, 1.0, "LIFT_B", "VBP", "VDD"),
    ("xmf1", "pmosHV", 1, 10.0, 1.0, "VSS", "TB", "LIFT_B"),
    ("xmf2", "pmosHV", 1, 10.0, 1.0, "VSS", "TR", "LIFT_R"),
    ("xmfs2", "pmosHV", 1, 4.0, 1.0, "LIFT_R", "VBP", "VDD"),
    ("xmm1", "pmosHV", 1, 4.0, 2.0, "MIRS", "MIRS", "VDD"),
    ("xmm2", "pmosHV", 1, 4.0, 2.0, "SERVO_OUT", "MIRS", "VDD"),
]

# Decoupling in two rows under the small devices: net, unit size, units, and the tab's offset from the group's
# left edge. Units of one net sit side by side with their top plates joined. The tabs are staggered so that no
# two drops share a column.
STAGE_CAPS_UPPER = [("VTB", 57.7, 2, 20.0), ("IMSET", 57.7, 2, 95.0)]
STAGE_CAPS_LOWER = [("SERVO_OUT", 57.7, 1, 10.0), ("VTC", 25.8, 1, 18.0), ("VTB1", 57.7, 1, 40.0)]
STAGE_CAP_GAP = 3.0

# Channel tracks from the top; TB first, so the tail bottom's stripe joins it without a crossing.
STAGE_TRACKS = ["TB", "IMSET", "VTB", "VTB1", "RANGE0_H", "RANGE1_H", "RANGE0_L", "RANGE1_L", "SD1", "PB", "VTC_REF",
                "TR", "RD1", "TR1", "MIRS", "LIFT_B", "LIFT_R", "SERVO_T", "SERVO_OUT", "VTC", "VBN", "VBP", "VDD"]
STAGE_TRACK_PORTS = ["IMSET", "RANGE0_H", "RANGE1_H", "RANGE0_L", "RANGE1_L", "VTC_REF", "VTC", "VBN", "VBP", "VDD"]

TOP_VIA1_SIZE = 0.42
TOP_VIA1_SPACE = 0.42

# Every segment column has its inner device edge this far from the cell's axis.
STAGE_INNER_EDGE = 2.0
STAGE_STRIPE_W = 1.5
STAGE_STRIPE_PITCH = 2.75
STAGE_DEVICE_GAP = 1.6
STAGE_TRACK_PITCH = 0.8
STAGE_TRACK_HALF = 0.2


def cut_array(drawing, layer, x1, y1, x2, y2, size=VIA_SIZE, space=VIA_SPACE, array_space=VIA_SPACE_ARRAY):
    """Cuts of one via layer filling a box, centred in it; nothing if the box is too small."""
    def count(length, gap):
        return int((length + gap + 1e-6) // (size + gap))
    nx, ny = count(x2 - x1, space), count(y2 - y1, space)
    if nx > 3 and ny > 3:
        space = array_space
        nx, ny = count(x2 - x1, space), count(y2 - y1, space)
    left = (x1 + x2 - nx * size - (nx - 1) * space) / 2
    bottom = (y1 + y2 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * (size + space), bottom + j * (size + space)
            drawing.box(layer, x, y, x + size, y + size)
    return nx * ny


def cuts_in_overlap(drawing, layer, a, b, margin=0.06):
    """Cuts where two drawn boxes overlap."""
    x1, x2 = max(a.left, b.left) + margin, min(a.right, b.right) - margin
    y1, y2 = max(a.bottom, b.bottom) + margin, min(a.top, b.top) - margin
    if x2 - x1 < VIA_SIZE or y2 - y1 < VIA_SIZE:
        return 0
    return cut_array(drawing, layer, x1, y1, x2, y2)


def draw_output_stage(layout):
    top = layout.create_cell("almond_output_stage")
    drawing = Drawing(layout, top)
    box = drawing.box

    sink_width = STAGE_SINK_ROW_FINGERS * (STAGE_SINK_L + STRIP_PITCH_EXTRA) + 0.3
    cascode_width = STAGE_CASCODE_ROW_FINGERS * (STAGE_CASCODE_L + STRIP_PITCH_EXTRA) + 0.3
    pair_pitch = STAGE_PAIR_L + STRIP_PITCH_EXTRA
    half_width = STAGE_VCSEL_HALF_FINGERS * pair_pitch + 0.3
    dummy_width = STAGE_DUMMY_FINGERS * pair_pitch + 0.3
    pair_gap = 1.0
    column_half = sink_width / 2
    centre_u = STAGE_INNER_EDGE + column_half
    outer_edge = STAGE_INNER_EDGE + sink_width
    imset_line = (outer_edge + 1.0, outer_edge + 2.0)
    vtb_line = (outer_edge + 2.6, outer_edge + 3.6)
    outer_tap = (outer_edge + 4.4, outer_edge + 5.0)

    # vertical plan, column bottom tie and VSS bus at y = 0
    # The bus carries the whole I_M along the cell, which at 2 mA/um of Metal2 takes 6 um.
    vss_bus = (0.0, 6.2)
    sink_y = [vss_bus[1] + 1.6 + row * (STAGE_SINK_FINGER_W + 2.0) + (STAGE_TIE_GAP if row >= STAGE_TIE_ROW else 0)
              for row in range(STAGE_SINK_ROWS)]
    cascode_base = sink_y[-1] + STAGE_SINK_FINGER_W + 2.0
    cascode_y = [cascode_base + row * (STAGE_CASCODE_FINGER_W + 2.0) for row in range(STAGE_CASCODE_ROWS)]
    tail_top = cascode_y[-1] + STAGE_CASCODE_FINGER_W
    strip_ties = [sink_y[STAGE_TIE_ROW - 1] + STAGE_SINK_FINGER_W + 0.7, tail_top + 0.5]
    pair_y = tail_top + 4.5
    pair_top = pair_y + STAGE_PAIR_FINGER_W
    out_p_top = pair_top + 1.5
    dummy_bus = (pair_top + 2.0, pair_top + 8.0)
    dummy_cascode_y = dummy_bus[1] + 1.6

    # bottom tie under both columns, VSS bus over it between the IMSET lines
    ptap(drawing, -outer_tap[1], vss_bus[0], outer_tap[1], vss_bus[1])
    vss = box(METAL2, -imset_line[0] + 0.4, vss_bus[0], imset_line[0] - 0.4, vss_bus[1])
    drawing.vias(-imset_line[0] + 0.5, vss_bus[0] + 0.3, imset_line[0] - 0.5, vss_bus[1] - 0.3)
    drawing.port(METAL2, "VSS", vss)

    # middle tie along the tails, and one beside the pairs reached by a Metal2 riser; the second runs on up
    # until the dummy-side cascode's far corners are within 20 um of it (LU.b)
    strip_top = strip_ties[-1] + 0.6
    pair_tie_top = dummy_cascode_y - 1.5
    ptap(drawing, -0.3, vss_bus[1] + 0.4, 0.3, tail_top)
    ptap(drawing, -0.3, pair_y, 0.3, pair_tie_top)
    box(METAL1, -0.14, vss_bus[0] + 0.3, 0.14, strip_top - 0.17)
    box(METAL1, -0.14, pair_y + 0.17, 0.14, pair_tie_top - 0.17)
    box(METAL2, -0.3, tail_top - 1.2, 0.3, pair_y + 1.2)
    drawing.vias(-0.14, tail_top - 1.1, 0.14, tail_top - 0.3)
    drawing.vias(-0.14, pair_y + 0.3, 0.14, pair_y + 1.1)

    gate_tracks = {"G_P": (pair_y - 1.75, pair_y - 1.15), "G_N": (pair_y - 2.75, pair_y - 2.15)}
    pair_span = []
    side_lines = {}
    for side in (-1, 1):
        def xs(u1, u2):
            x1, x2 = side * u1, side * u2
            return min(x1, x2), max(x1, x2)

        def place(kind, fingers, finger_w, length, centre, y):
            width = fingers * (length + STRIP_PITCH_EXTRA) + 0.3
            return Mos(drawing, fingers, finger_w, length, side * centre - width / 2, y, mirror=side < 0, kind=kind)

        centre = side * centre_u

        # outer tie and the gate lines of the tails
        x1, x2 = xs(*outer_tap)
        ptap(drawing, x1, vss_bus[1] + 0.4, x2, tail_top)
        box(METAL1, x1 + 0.16, vss_bus[0] + 0.3, x2 - 0.16, strip_top - 0.17)

        # strips across the column, inside its thick oxide, joined in Metal1 to the middle and outer ties
        for y in strip_ties:
            x1, x2 = xs(STAGE_INNER_EDGE, outer_edge)
            ptap(drawing, x1, y, x2, y + 0.6)
            x1, x2 = xs(0.0, outer_tap[0] + 0.3)
            box(METAL1, x1, y + 0.17, x2, y + 0.43)
        x1, x2 = xs(*imset_line)
        imset = box(METAL2, x1, vss_bus[0] - 3.0, x2, cascode_base - 1.0)
        x1, x2 = xs(*vtb_line)
        vtb = box(METAL2, x1, vss_bus[0] - 3.0, x2, tail_top - 0.2)
        side_lines[side] = (imset, vtb)

        # bottom devices, six rows of 50 fingers
        stripes = [(k, sign * (k + 0.5) * STAGE_STRIPE_PITCH) for k in range(8) for sign in (-1, 1)]
        sink_rows = []
        for y in sink_y:
            mos = place("nmosHV", STAGE_SINK_ROW_FINGERS, STAGE_SINK_FINGER_W, STAGE_SINK_L, centre_u, y)
            source, drain = mos_straps(drawing, mos, 0)
            bar = gate_bar(drawing, mos)
            x1, x2 = xs(column_half + centre_u - 0.5, imset_line[1])
            box(METAL1, x1, bar.bottom, x2, bar.top)
            drawing.vias(max(x1, imset.left) + 0.05, bar.bottom + 0.05, min(x2, imset.right) - 0.05, bar.top - 0.05)
            sink_rows.append((source, drain))

        # tail cascodes, two rows of 50 fingers
        cascode_rows = []
        for y in cascode_y:
            mos = place("nmosHV", STAGE_CASCODE_ROW_FINGERS, STAGE_CASCODE_FINGER_W, STAGE_CASCODE_L, centre_u, y)
            source, drain = mos_straps(drawing, mos, 0)
            bar = gate_bar(drawing, mos)
            x1, x2 = xs(cascode_width / 2 + centre_u - 0.5, vtb_line[1])
            box(METAL1, x1, bar.bottom, x2, bar.top)
            drawing.vias(max(x1, vtb.left) + 0.05, bar.bottom + 0.05, min(x2, vtb.right) - 0.05, bar.top - 0.05)
            cascode_rows.append((source, drain))

        # pair: VCSEL-side halves either side of the dummy side, sharing TAIL
        dummy = place("nmosHV", STAGE_DUMMY_FINGERS, STAGE_PAIR_FINGER_W, STAGE_PAIR_L, centre_u, pair_y)
        halves = [place("nmosHV", STAGE_VCSEL_HALF_FINGERS, STAGE_PAIR_FINGER_W, STAGE_PAIR_L,
                        centre_u + sign * (dummy_width / 2 + pair_gap + half_width / 2), pair_y) for sign in (-1, 1)]
        half_highs = []
        for mos in halves:
            low, high = mos_straps(drawing, mos, 0, out_p_top)
            half_highs.append(high)
            bar = gate_bar(drawing, mos)
            box(METAL1, bar.left, gate_tracks["G_P"][1] - 0.1, bar.right, bar.bottom + 0.1)
            pair_span += [mos.x1, mos.x2]
        low, dummy_high = mos_straps(drawing, dummy, 0, dummy_bus[0] + 0.5)
        bar = gate_bar(drawing, dummy)
        box(METAL2, centre - 0.4, gate_tracks["G_N"][0], centre + 0.4, bar.top)
        drawing.vias(centre - 0.35, bar.bottom + 0.05, centre + 0.35, bar.top - 0.05)
        drawing.vias(centre - 0.35, gate_tracks["G_N"][0] + 0.05, centre + 0.35, gate_tracks["G_N"][1] - 0.05)
        pair_low = box(METAL2, min(m.x1 for m in halves), low.bottom, max(m.x2 for m in halves), low.top)

        # One thick oxide box over the column, since the rows' own boxes stand closer than TGO.e allows.
        x1, x2 = xs(STAGE_INNER_EDGE - 0.27, outer_edge + 0.27)
        box(THICK_OX, x1, sink_y[0] - 1.2, x2, pair_top + 0.52)

        # Metal3 stripes: VSS and TB through the bottom rows, TB and TAIL through the cascodes
        for k, offset in stripes:
            x1, x2 = centre + offset - STAGE_STRIPE_W / 2, centre + offset + STAGE_STRIPE_W / 2
            if k % 2 == 0:
                # TB; the innermost of segment 0 runs on into the channel for the servo
                bottom = sink_rows[0][1].bottom
                if side < 0 and k == 0 and offset > 0:
                    bottom = vss_bus[0]
                    stripe_tb = (x1, x2)
                stripe = box(METAL3, x1, bottom, x2, cascode_rows[-1][0].top)
                for source, drain in sink_rows:
                    cuts_in_overlap(drawing, VIA2, stripe, drain)
                for source, drain in cascode_rows:
                    cuts_in_overlap(drawing, VIA2, stripe, source)
            else:
                stripe = box(METAL3, x1, vss_bus[0], x2, sink_rows[-1][0].top)
                cuts_in_overlap(drawing, VIA2, stripe, vss)
                for source, drain in sink_rows:
                    cuts_in_overlap(drawing, VIA2, stripe, source)
                if abs(offset) < dummy_width / 2 + pair_gap + half_width:
                    # TAIL
                    stripe = box(METAL3, x1, cascode_rows[0][1].bottom, x2, pair_low.top)
                    for source, drain in cascode_rows:
                        cuts_in_overlap(drawing, VIA2, stripe, drain)
                    cuts_in_overlap(drawing, VIA2, stripe, pair_low)
        side_lines[side] += (half_highs, dummy_high)

    # gate lines across both pairs
    left, right = min(pair_span), max(pair_span)
    for name, (y1, y2) in gate_tracks.items():
        drawing.port(METAL1, name, box(METAL1, left, y1, right, y2))

    # OUT_P over the VCSEL-side drains
    out_p = box(METAL3, left, pair_y + STAGE_PAIR_FINGER_W / 2 + 0.2, right, out_p_top)
    for side in (-1, 1):
        for high in side_lines[side][2]:
            cuts_in_overlap(drawing, VIA2, out_p, high, 0.1)
    drawing.port(METAL3, "OUT_P", out_p)

    # DUM bus and the dummy-side cascode above it
    dummy_left = min(side_lines[s][3].left for s in (-1, 1))
    dummy_right = max(side_lines[s][3].right for s in (-1, 1))
    box(METAL2, dummy_left, dummy_bus[0], dummy_right, dummy_bus[1])
    cascode = Mos(drawing, STAGE_DUMMY_CASCODE_FINGERS, STAGE_DUMMY_CASCODE_FINGER_W, STAGE_PAIR_L,
                  -(STAGE_DUMMY_CASCODE_FINGERS * pair_pitch + 0.3) / 2, dummy_cascode_y)
    out_n_top = cascode.y2 + 6.6
    low, high = mos_straps(drawing, cascode, 0, out_n_top, gap=0.6)    # both straps over 10 um wide (M2.f)
    box(METAL2, cascode.x1, dummy_bus[1] - 0.5, cascode.x2, low.top)
    drawing.port(METAL2, "OUT_N", box(METAL2, cascode.x1, cascode.y2 + 0.6, cascode.x2, out_n_top))
    drawing.port(METAL1, "VCASN", gate_bar(drawing, cascode))

    # small devices in one row under the columns, with the channel between
    channel_top = vss_bus[0] - 0.6
    track_y = {net: channel_top - STAGE_TRACK_HALF - i * STAGE_TRACK_PITCH for i, net in enumerate(STAGE_TRACKS)}
    channel_bottom = min(track_y.values()) - STAGE_TRACK_HALF
    row_top = channel_bottom - 3.0
    pins = {net: [] for net in STAGE_TRACKS}

    widths = [fingers * (length + STRIP_PITCH_EXTRA) + 0.3 for _, _, fingers, _, length, *_ in STAGE_SMALL_DEVICES]
    total = sum(widths) + STAGE_DEVICE_GAP * (len(widths) - 1) + 2.0
    x = -total / 2
    row_left = x
    nmos_right = pmos_left = None
    lowest = row_top
    gaps = {"nmosHV": [], "pmosHV": []}
    for (name, kind, fingers, finger_w, length, drain, gate, source), width in zip(STAGE_SMALL_DEVICES, widths):
        if kind == "pmosHV" and pmos_left is None:
            nmos_right = x - STAGE_DEVICE_GAP
            x += 2.0
            pmos_left = x
        mos = Mos(drawing, fingers, finger_w, length, x, row_top - finger_w, kind=kind)
        for k in range(fingers + 1):
            net = source if k % 2 == 0 else drain
            sx = mos.strip_x(k)
            box(METAL1, sx - 0.145, row_top - 0.6, sx + 0.145, row_top - 0.05)
            drawing.vias(sx - 0.095, row_top - 0.5, sx + 0.095, row_top - 0.15)
            pins.setdefault(net, []).append((sx, row_top - 0.55, 0.15))
        bar = gate_bar(drawing, mos)
        box(METAL1, bar.right - 0.1, bar.bottom, mos.x2 + 0.95, bar.top)
        drawing.vias(mos.x2 + 0.5, bar.bottom + 0.05, mos.x2 + 0.8, bar.top - 0.05)
        pins.setdefault(gate, []).append((mos.x2 + 0.65, bar.bottom, 0.15))
        lowest = min(lowest, bar.bottom - 0.5)
        gaps[kind].append(mos.x2 + 1.2)
        x = mos.x2 + STAGE_DEVICE_GAP
    row_right = x - STAGE_DEVICE_GAP
    if row_left < -imset_line[0] + 1.0 or row_right > imset_line[0] - 1.0:
        raise RuntimeError("the small devices have grown past the IMSET lines")

    box(THICK_OX, row_left - 0.7, lowest, row_right + 0.7, row_top + 0.7)

    # ties over the row: ptap1 over the NMOS part, ntap1 in the PMOS well
    tap_y = (row_top + 1.2, row_top + 1.8)
    box_tap = ptap(drawing, row_left, tap_y[0], nmos_right, tap_y[1])
    # tie stubs in the gaps, clear of the gate and strip stubs
    for sx in (gaps["nmosHV"][0], gaps["nmosHV"][-2]):
        pins["VSS"].append((sx, tap_y[0], 0.15))
        drawing.vias(sx - 0.095, box_tap.bottom + 0.035, sx + 0.095, box_tap.top - 0.035)
    drawing.pcell("ntap1", {"w": f"{row_right - pmos_left + 1.0:g}u", "l": "1u"}, pmos_left - 0.5, row_top + 1.2)
    for sx in (gaps["pmosHV"][0], gaps["pmosHV"][-2]):
        drawing.vias(sx - 0.095, row_top + 1.4, sx + 0.095, row_top + 2.0)
        pins["VDD"].append((sx, row_top + 1.3, 0.15))
    box(NWELL, pmos_left - 1.4, lowest, row_right + 1.4, row_top + 2.7)

    # stubs up to the tracks, VSS up to the bus
    for net, points in pins.items():
        for sx, y, half in points:
            if net == "VSS":
                box(METAL2, sx - half, y, sx + half, vss_bus[0] + 0.6)
                continue
            ty = track_y[net]
            box(METAL2, sx - half, y, sx + half, ty + 0.145)
            box(VIA2, sx - 0.095, ty - 0.095, sx + 0.095, ty + 0.095)

    # side lines and the servo's TB stripe down into the channel
    ends = {net: [sx for sx, _, _ in points] for net, points in pins.items()}
    for side in (-1, 1):
        imset, vtb = side_lines[side][:2]
        for net, line in (("IMSET", imset), ("VTB" if side < 0 else "VTB1", vtb)):
            ty = track_y[net]
            box(METAL2, line.left, ty - 0.145, line.right, line.top)
            cut_array(drawing, VIA2, line.left + 0.05, ty - 0.15, line.right - 0.05, ty + 0.15)
            ends[net].append((line.left + line.right) / 2)
    x1, x2 = stripe_tb
    box(METAL3, x1, track_y["TB"] - STAGE_TRACK_HALF, x2, vss_bus[0])
    ends["TB"].append((x1 + x2) / 2)

    # decoupling: two rows of cap_cmim under the small devices, bottom plates on VSS
    upper_bottom = lowest - 12.0 - max(size for _, size, _, _ in STAGE_CAPS_UPPER)
    lower_bottom = upper_bottom - 7.0 - max(size for _, size, _, _ in STAGE_CAPS_LOWER)
    drops = []
    plates = []
    for groups, bottom in ((STAGE_CAPS_UPPER, upper_bottom), (STAGE_CAPS_LOWER, lower_bottom)):
        span = sum(size * units for _, size, units, _ in groups)
        span += STAGE_CAP_GAP * (sum(units for _, _, units, _ in groups) - 1)
        cx = -span / 2
        row = []
        for net, size, units, tab in groups:
            tab_x = cx + tab
            for unit in range(units):
                drawing.pcell("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, cx, bottom)
                if unit:
                    box(TOP_METAL1, cx - STAGE_CAP_GAP - 2.0, bottom + 2.0, cx + 2.0, bottom + size - 2.0)
                row.append((cx, bottom, size))
                cx += size + STAGE_CAP_GAP
            pad = (bottom + size + 1.4, bottom + size + 3.8)
            box(TOP_METAL1, tab_x - 1.6, bottom + size - 2.0, tab_x + 1.6, pad[1] + 0.4)
            box(METAL5, tab_x - 1.2, pad[0], tab_x + 1.2, pad[1])
            cut_array(drawing, TOP_VIA1, tab_x - 1.1, pad[0] + 0.1, tab_x + 1.1, pad[1] - 0.1,
                      TOP_VIA1_SIZE, TOP_VIA1_SPACE, TOP_VIA1_SPACE)
            cut_array(drawing, VIA4, tab_x - 0.45, pad[0] + 0.1, tab_x + 0.45, pad[1] - 0.1)
            drops.append((net, tab_x, pad[0]))
        plates.append(row)
    columns = sorted([0.0] + [tab_x for _, tab_x, _ in drops])
    if min(b - a for a, b in zip(columns, columns[1:])) < 3.0:
        raise RuntimeError("two drops from the capacitors are too close")

    # plates joined in Metal5 beside each other and across the rows, away from the tabs
    upper, lower = plates
    for row in plates:
        for (ax, ay, asize), (bx, by, bsize) in zip(row, row[1:]):
            box(METAL5, ax + asize, by + 1.0, bx, by + min(asize, bsize) - 1.0)
    for ax, ay, asize in lower:
        box(METAL5, ax + asize - 4.0, ay + asize, ax + asize - 1.0, upper_bottom)
    box(METAL5, -1.5, upper_bottom + 1.0, 1.5, upper_bottom + 9.0)
    cut_array(drawing, VIA4, -0.45, upper_bottom + 1.2, 0.45, upper_bottom + 8.8)
    box(METAL4, -0.5, upper_bottom + 1.0, 0.5, vss_bus[1] - 0.2)
    box(METAL3, -0.6, vss_bus[0] + 0.2, 0.6, vss_bus[1] - 0.2)
    cut_array(drawing, VIA3, -0.45, vss_bus[0] + 0.3, 0.45, vss_bus[1] - 0.3)
    cut_array(drawing, VIA2, -0.45, vss_bus[0] + 0.3, 0.45, vss_bus[1] - 0.3)

    # drops up to the tracks in Metal4
    for net, tab_x, y in drops:
        ty = track_y[net]
        box(METAL4, tab_x - 0.5, y, tab_x + 0.5, ty + STAGE_TRACK_HALF)
        cut_array(drawing, VIA3, tab_x - 0.45, ty - 0.15, tab_x + 0.45, ty + 0.15)
        ends[net].append(tab_x)

    # tracks, with the ports among them
    for net in STAGE_TRACKS:
        if not ends[net]:
            raise RuntimeError(f"track {net} has no pins")
        ty = track_y[net]
        track = box(METAL3, min(ends[net]) - 0.6, ty - STAGE_TRACK_HALF, max(ends[net]) + 0.6, ty + STAGE_TRACK_HALF)
        if net in STAGE_TRACK_PORTS:
            drawing.port(METAL3, net, track)
    return top


def load_pcells():
    pdk = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [str(pdk), str(pdk / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


def save_png(layout, cell, path, size=(1600, 600)):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")))
    view.show_layout(layout, False)
    view.active_cellview().cell = cell
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), *size)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="folder for the GDS files")
    parser.add_argument("--png", type=Path, help="also write a picture of every cell, CELL.png, to this folder")
    args = parser.parse_args()

    # The PCell library writes its preprocessed modules under fixed names in the temporary folder, where
    # another run would overwrite them. Each run gets a folder of its own.
    args.out.mkdir(parents=True, exist_ok=True)
    tempfile.tempdir = tempfile.mkdtemp(prefix="pcells.", dir=args.out)
    load_pcells()

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    figure_sizes = {"almond_preamp2": (1600, 600), "almond_replica": REPLICA_FIGURE_SIZE, "almond_output_stage": (1100, 1200)}
    for draw in (draw_preamp2, draw_replica, draw_output_stage):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write(str(args.out / f"{cell.name}.gds"), options)
        if args.png:
            save_png(layout, cell, args.png / f"{cell.name}.png", figure_sizes[cell.name])
    shutil.rmtree(tempfile.tempdir)

if __name__ == "__main__":
    main()
