#!/usr/bin/env python3
"""SUMAC-STROBE clock receiver: rows of devices under met3 channels, drawn with klayout.db."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sample_array as array  # noqa: E402
import strobe_generator as strobe  # noqa: E402

OUTPUT = "build/layout/clock_receiver.gds"

# layers
NWELL = array.NWELL
DIFF = array.DIFF
POLY = array.POLY
LICON = array.LICON
NPC = array.NPC
NSDM = array.NSDM
PSDM = array.PSDM
LI = array.LI
MCON = array.MCON
MET1 = array.MET1
VIA1 = array.VIA1
MET2 = array.MET2
VIA2 = array.VIA2
MET3 = array.MET3
VIA3 = array.VIA3
MET4 = array.MET4
CAPM = array.CAPM
LVTN = (125, 44)
RPM = (86, 20)
POLY_RES = (66, 13)
TEXT = array.TEXT

box = array.box
square = array.square
row_positions = array.row_positions
via1 = strobe.via1
via2 = strobe.via2
via3 = strobe.via3
vertical = strobe.vertical
horizontal = strobe.horizontal
label = array.label

STRIP = array.STRIP
CONTACT = array.CONTACT

# columns of a device element, in um from its left edge
TAP_COLUMN = (0.05, 0.35)
BULK_X = 0.20
SOURCE_X = 0.75
DRAIN_X = 1.30
DIFF_X = 1.75
COMB_GAP = 0.20                 # poly comb beside the diffusion
COMB_WIDTH = 0.33
TOP_MARGIN = 0.5                # room above a stack for the line vias

# channels
TRACK_WIDTH = 0.37
TRACK_PITCH = 1.2
CHANNEL_MARGIN = 0.7
SPAN_GAP = 1.2                  # between two nets that share a track


class Element:
    """One drawn device (or resistor or capacitor) in its own cell, with the met2
    lines that leave its top edge: (net, x) in the cell's own um."""

    def __init__(self, layout, name):
        self.cell = layout.create_cell(name)
        self.lines = []
        self.width = 0.0
        self.height = 0.0
        self.kind = None
        self.turned = False     # gates towards the axis in a mirrored row


def mos(layout, name, kind, finger, length, fingers, drain, gate, source, bulk, lvt=False):
    """A stack of horizontal gates on one diffusion, strips alternating source and
    drain from the bottom. Sources and drains leave on li to their columns at the
    left, the gates join in a poly comb at the right, the bulk tap runs along the
    left edge."""
    element = Element(layout, name)
    cell = element.cell
    element.kind = kind
    x0, x1 = DIFF_X, DIFF_X + finger
    strips = []
    y = 0.0
    for index in range(fingers + 1):
        strips.append(y + STRIP / 2)
        y += STRIP
        if index < fingers:
            box(cell, POLY, x0 - 0.13, y, x1 + COMB_GAP, y + length)
            y += length
    top = y
    box(cell, DIFF, x0, 0.0, x1, top)
    implant = NSDM if kind == "n" else PSDM
    box(cell, implant, x0 - 0.125, -0.125, x1 + 0.125, top + 0.125)
    if lvt:
        box(cell, LVTN, x0 - 0.18, -0.18, x1 + 0.18, top + 0.18)

    # strips out to their columns
    for index, y in enumerate(strips):
        column = SOURCE_X if index % 2 == 0 else DRAIN_X
        centres = row_positions(x0, x1, CONTACT, array.CONTACT_PITCH, 0.06)
        for cx in centres:
            square(cell, LICON, cx, y, CONTACT)
        box(cell, LI, column - 0.085, y - 0.085, centres[-1] + 0.165, y + 0.085)
        square(cell, MCON, column, y, CONTACT)
        via1(cell, column, y, False)
        box(cell, MET1, column - 0.16, y - 0.115, column + 0.16, y + 0.115)

    # gate comb
    comb_x = x1 + COMB_GAP + COMB_WIDTH / 2
    comb_y0 = STRIP
    comb_y1 = max(top - STRIP, comb_y0 + 0.27)
    middle = (comb_y0 + comb_y1) / 2
    if comb_y1 - comb_y0 < 0.34:
        comb_y0, comb_y1 = middle - 0.17, middle + 0.17
    box(cell, POLY, x1 + COMB_GAP, comb_y0, x1 + COMB_GAP + COMB_WIDTH, comb_y1)
    contacts = row_positions(comb_y0, comb_y1, CONTACT, 1.0, 0.085)
    for cy in contacts:
        square(cell, LICON, comb_x, cy, CONTACT)
        square(cell, MCON, comb_x, cy, CONTACT)
    box(cell, LI, comb_x - 0.085, contacts[0] - 0.165, comb_x + 0.085, contacts[-1] + 0.165)
    box(cell, MET1, comb_x - 0.115, contacts[0] - 0.145, comb_x + 0.115, contacts[-1] + 0.145)
    box(cell, NPC, comb_x - 0.185, contacts[0] - 0.185, comb_x + 0.185, contacts[-1] + 0.185)
    gate_y = contacts[-1]

    # bulk tap
    tap_implant = PSDM if kind == "n" else NSDM
    array.tap(cell, TAP_COLUMN[0], TAP_COLUMN[1], 0.0, max(top, 0.73), tap_implant)
    box(cell, MET1, TAP_COLUMN[0], 0.0, TAP_COLUMN[1], max(top, 0.73))

    height = max(top, 0.73) + TOP_MARGIN
    element.height = height
    element.width = comb_x + 0.4
    if kind == "p":
        box(cell, NWELL, -0.25, -0.25, element.width + 0.25, max(top, 0.73) + 0.25)

    # lines up to the top edge
    drains = [y for index, y in enumerate(strips) if index % 2 == 1]
    sources = [y for index, y in enumerate(strips) if index % 2 == 0]
    vertical(cell, MET2, SOURCE_X, sources[0], height, 0.14)
    vertical(cell, MET2, DRAIN_X, drains[0], height, 0.14)
    via1(cell, comb_x, gate_y)
    vertical(cell, MET2, comb_x, gate_y, height, 0.14)
    bulk_y = max(top, 0.73) - 0.2
    via1(cell, BULK_X, bulk_y)
    vertical(cell, MET2, BULK_X, bulk_y, height, 0.14)
    element.lines = [(bulk, BULK_X), (source, SOURCE_X), (drain, DRAIN_X), (gate, comb_x)]
    return element


def resistor(layout, name, width, length, ends, segments=1):
    """res_high_po as straight bars in series, joined on met1 at alternate heads.
    ends gives the nets of the first bar's lower head and the last bar's far head."""
    element = Element(layout, name)
    cell = element.cell
    element.kind = "r"
    head = 2.16
    body = length / segments
    pitch = width + 1.4
    margin = 0.6
    bars = []
    for index in range(segments):
        x = margin + index * pitch
        bars.append(x)
        box(cell, POLY, x, 0.0, x + width, body + 2 * head)
        box(cell, POLY_RES, x, head, x + width, head + body)
        for y0 in (0.0, head + body):
            slots = row_positions(x, x + width, 0.19, 0.36, 0.08)
            for sx in slots:
                box(cell, LICON, sx - 0.095, y0 + 0.08, sx + 0.095, y0 + 2.08)
            box(cell, LI, slots[0] - 0.095 - 0.0, y0 + 0.0, slots[-1] + 0.095, y0 + head)
            for sx in slots:
                for cy in row_positions(y0 + 0.08, y0 + 2.08, CONTACT, 0.36, 0.0):
                    square(cell, MCON, sx, cy, CONTACT)
            box(cell, MET1, slots[0] - 0.145, y0 + 0.03, slots[-1] + 0.145, y0 + head - 0.03)
    right = bars[-1] + width + margin
    top = body + 2 * head
    box(cell, RPM, bars[0] - 0.2 - 0.3, -0.2, right - 0.1, top + 0.2)
    box(cell, PSDM, bars[0] - 0.11 - 0.3, -0.11, right - 0.2, top + 0.11)
    box(cell, NPC, bars[0] - 0.095 - 0.3, -0.095, right - 0.205, top + 0.095)

    # series joins, alternately at the far and the near heads
    for index in range(segments - 1):
        y = top - head / 2 if index % 2 == 0 else head / 2
        a = bars[index] + width / 2
        b = bars[index + 1] + width / 2
        horizontal(cell, MET1, y, a, b, 0.5)

    # the ends: the first bar's lower head and the last bar's far head
    height = top + TOP_MARGIN + 0.3
    first = bars[0] + width / 2
    last = bars[-1] + width / 2
    far_y = top - head / 2 if segments % 2 == 1 else head / 2
    line_low = first - 0.45 if width < 0.6 else first - 0.2
    # lower head: met1 out to the left of the bar, up on met2
    horizontal(cell, MET1, head / 2, line_low - 0.13, first, 0.5)
    via1(cell, line_low, head / 2)
    vertical(cell, MET2, line_low, head / 2, height, 0.14)
    line_far = last + 0.2 if width >= 0.6 else last + 0.45
    horizontal(cell, MET1, far_y, last, line_far + 0.13, 0.5)
    via1(cell, line_far, far_y)
    vertical(cell, MET2, line_far, far_y, height, 0.14)
    element.lines = [(ends[0], line_low), (ends[1], line_far)]
    element.width = right
    element.height = height
    return element


def capacitor(layout, name, side, top_net, bottom_net):
    """cap_mim_m3_1: met4 top plate over capm, the met3 bottom plate brought out above."""
    element = Element(layout, name)
    cell = element.cell
    element.kind = "c"
    x0, y0 = 0.5, 0.8
    box(cell, MET3, x0 - 0.14, y0 - 0.14, x0 + side + 0.14, y0 + side + 1.05)
    box(cell, CAPM, x0, y0, x0 + side, y0 + side)
    box(cell, MET4, x0, y0, x0 + side, y0 + side)
    for x in row_positions(x0, x0 + side, 0.2, 1.6, 0.2):
        for y in row_positions(y0, y0 + side, 0.2, 1.6, 0.2):
            square(cell, VIA3, x, y, 0.2)
    height = y0 + side + 3.8

    # The top plate's landing on met3 keeps 1.35 um from the bottom plate (capm.11).
    tx = x0 + side - 0.6
    ty = y0 + side + 2.65
    box(cell, MET4, tx - 0.25, y0 + side - 0.5, tx + 0.25, ty + 0.3)
    box(cell, MET3, tx - 0.25, ty - 0.25, tx + 0.25, ty + 0.25)
    square(cell, VIA3, tx, ty, 0.2)
    via2(cell, tx, ty)
    vertical(cell, MET2, tx, ty, height, 0.14)

    # bottom plate at the left end
    bx = x0 + 0.6
    by = y0 + side + 0.7
    via2(cell, bx, by)
    vertical(cell, MET2, bx, by, height, 0.14)
    element.lines = [(bottom_net, bx), (top_net, tx)]
    element.width = x0 + side + 0.5
    element.height = height
    return element


class Row:
    """Elements side by side on one base line, each (element, mirrored, x of its left edge)."""

    def __init__(self):
        self.items = []


def gap(first, second):
    return 0.6 if first.kind == second.kind and first.kind in "np" else 1.2


def mirrored_row(left, right, centre=1.2):
    """Two lists placed outward from the axis at x = 0, the left one mirrored."""
    row = Row()
    x = centre / 2
    previous = None
    for element in right:
        if previous is not None:
            x += gap(previous, element)
        row.items.append((element, element.turned, x))
        x += element.width
        previous = element
    x = -centre / 2
    previous = None
    for element in left:
        if previous is not None:
            x -= gap(previous, element)
        x -= element.width
        row.items.append((element, not element.turned, x))
        previous = element
    return row


def plain_row(elements):
    """A list placed left to right, centred on the axis."""
    row = Row()
    x = 0.0
    previous = None
    for element in elements:
        if previous is not None:
            x += gap(previous, element)
        row.items.append((element, False, x))
        x += element.width
        previous = element
    shift = -x / 2
    row.items = [(element, mirror, left + shift) for element, mirror, left in row.items]
    return row


def split(total, most):
    """Finger counts of stacks of at most `most` fingers."""
    counts = []
    while total > 0:
        counts.append(min(most, total))
        total -= most
    return counts


def build_rows(layout):
    """The rows from the bottom."""
    def m(name, kind, finger, length, fingers, drain, gate, source, lvt=False):
        bulk = "VSS" if kind == "n" else "VDD"
        return mos(layout, name, kind, finger, length, fingers, drain, gate, source, bulk, lvt)

    rows = []

    # Chains, mirrored, with the cross-coupled pair on the axis. The pair's gates face
    # the axis, so that each output's track ends just past it, and the wider devices
    # are folded into two or four fingers to keep the chain short.
    def chain(side, other):
        out, stage1, stage2 = f"CK{side.upper()}", f"{side}1", f"{side}2"
        cross = [m(f"xmx{other}n", "n", 2, 0.15, 1, out, f"CK{other.upper()}", "VSS"),
                 m(f"xmx{other}p", "p", 2, 0.15, 2, out, f"CK{other.upper()}", "VDD")]
        for element in cross:
            element.turned = True
        return cross + [
                m(f"xm{side}3p", "p", 3, 0.15, 4, out, stage2, "VDD"),
                m(f"xm{side}3n", "n", 3, 0.15, 2, out, stage2, "VSS"),
                m(f"xm{side}2p", "p", 4, 0.15, 2, stage2, stage1, "VDD"),
                m(f"xm{side}2n", "n", 2, 0.15, 2, stage2, stage1, "VSS")]
    rows.append(mirrored_row(chain("a", "b"), chain("b", "a")))

    # Each side's signal path in the order of its nets, from the first-stage load
    # outwards to the chain's coupling network and the chain's first inverter, so
    # that s1, g2, out and in each join neighbours. The resistors turn their signal
    # end up, where the lines are short. The second pair is not split into a quad:
    # its halves would carry g2 and out across the axis.
    def path(side, other, pair):
        load, stage2, out, chain = f"s1{pair}", f"g2{other}", f"out{other}", f"in{side}"
        level = f"t{side}"
        return [resistor(layout, f"xr1{pair}", 1, 7.13, ("VSS", load)),
                capacitor(layout, f"xc1{other}", 8, load, stage2),
                resistor(layout, f"xrg{other}", 0.35, 8.48, ("vlev", stage2)),
                m(f"xmin2{other}", "n", 3, 0.15, 4, out, stage2, "tail2", True),
                resistor(layout, f"xr2{other}", 1, 5.6, ("VDD", out)),
                capacitor(layout, f"xc{side}", 10, out, chain),
                resistor(layout, f"xrc{side}", 0.35, 5.1, (level, chain)),
                m(f"xm{side}1n", "n", 2, 0.4, 2, f"{side}1", chain, "VSS"),
                m(f"xm{side}1p", "p", 3, 0.4, 2, f"{side}1", chain, "VDD", True),
                resistor(layout, f"xrb{side}", 0.35, 3.35, (level, "vbias")),
                capacitor(layout, f"xct{side}", 5, level, "VSS")]
    rows.append(mirrored_row(path("a", "b", "p"), path("b", "a", "n")))

    # The input pair as a common-centroid quad: each device's halves sit on a
    # diagonal across these two rows.
    def half(pair, index):
        if pair == "1p":
            return m(f"xmin1p_{index}", "p", 10, 0.5, 4, "s1n", "CKP", "tail1", True)
        return m(f"xmin1n_{index}", "p", 10, 0.5, 4, "s1p", "CKN", "tail1", True)
    rows.append(mirrored_row([half("1n", 2)], [half("1p", 2)]))
    rows.append(mirrored_row([half("1p", 1)], [half("1n", 1)]))

    # tails and bias
    rows.append(mirrored_row(
        [m("xmtail1_1", "p", 4, 1, 8, "tail1", "pbias", "VDD", True),
         m("xmtail2_1", "n", 2, 1, 15, "tail2", "IBIAS", "VSS"),
         m("xmtail2_2", "n", 2, 1, 15, "tail2", "IBIAS", "VSS"),
         m("xmref", "n", 2, 1, 1, "IBIAS", "IBIAS", "VSS"),
         m("xmsink", "n", 2, 1, 2, "pbias", "IBIAS", "VSS"),
         m("xmrn", "n", 4, 0.4, 1, "vbias", "vbias", "VSS")],
        [m("xmtail1_2", "p", 4, 1, 7, "tail1", "pbias", "VDD", True),
         m("xmtail2_3", "n", 2, 1, 15, "tail2", "IBIAS", "VSS"),
         m("xmtail2_4", "n", 2, 1, 15, "tail2", "IBIAS", "VSS"),
         m("xmlev", "n", 0.8, 0.15, 1, "vlev", "vlev", "vlevs", True),
         m("xmpdiode", "p", 4, 1, 1, "pbias", "pbias", "VDD", True),
         m("xmlevsrc", "p", 4, 1, 1, "vlev", "pbias", "VDD", True),
         m("xmrp", "p", 6, 0.4, 1, "vbias", "vbias", "VDD", True)]))

    # trim bits: inverters and steering switches
    switches = []
    for bit in range(6):
        trim, inverse = f"TRIM{bit}", f"trimb{bit}"
        switches += [m(f"xmi{bit}n", "n", 0.42, 0.15, 1, inverse, trim, "VSS"),
                     m(f"xmsna{bit}", "n", 0.42, 0.15, 1, "ta", trim, f"tn{bit}"),
                     m(f"xmsnb{bit}", "n", 0.42, 0.15, 1, "tb", inverse, f"tn{bit}"),
                     m(f"xmi{bit}p", "p", 0.84, 0.15, 1, inverse, trim, "VDD"),
                     m(f"xmspa{bit}", "p", 0.42, 0.15, 1, "ta", trim, f"tp{bit}"),
                     m(f"xmspb{bit}", "p", 0.42, 0.15, 1, "tb", inverse, f"tp{bit}")]
    rows.append(plain_row(switches))

    # the two long resistors
    rows.append(plain_row([resistor(layout, "xrlev", 1, 44.02, ("vlevs", "VSS"), 2),
                           resistor(layout, "xrtref", 0.35, 115, ("VDD", "trn"), 5)]))

    # Trim current sources as plain rows of 1.68/4 um fingers, one a unit, 16 to a stack
    def sources(name, kind, units, drain, gate, supply):
        return [m(f"{name}_{index}", kind, 1.68, 4, count, drain, gate, supply)
                for index, count in enumerate(split(units, 16))]
    sources_p = sources("xmtrp", "p", 32, "trp", "trp", "VDD") + sources("xmtpx", "p", 1, "ta", "trp", "VDD")
    sources_n = (sources("xmtrn", "n", 32, "trn", "trn", "VSS") + sources("xmtrm", "n", 32, "trp", "trn", "VSS")
                 + sources("xmtnx", "n", 1, "tb", "trn", "VSS"))
    for bit in range(6):
        sources_p += sources(f"xmtp{bit}", "p", 2 ** bit, f"tp{bit}", "trp", "VDD")
        sources_n += sources(f"xmtn{bit}", "n", 2 ** bit, f"tn{bit}", "trn", "VSS")
    rows.append(plain_row(sources_p))
    rows.append(plain_row(sources_n))
    return rows


PORTS = ["CKP", "CKN", "IBIAS"] + [f"TRIM{bit}" for bit in range(6)] + ["CKA", "CKB", "VDD", "VSS"]
# inner nets that the benches probe
PROBED = (["ina", "inb", "vbias", "tail1", "tail2", "s1p", "s1n", "outa", "outb", "ta", "tb", "pbias", "vlev",
           "trn", "trp"] + [f"tp{bit}" for bit in range(6)] + [f"tn{bit}" for bit in range(6)])
# Nets that must share a track on the two sides, so that they see equal neighbours
PAIRS = [("ina", "inb"), ("outb", "outa"), ("g2b", "g2a"), ("s1p", "s1n"), ("a1", "b1"), ("a2", "b2"),
         ("ta", "tb")]


def draw():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("clock_receiver")
    rows = build_rows(layout)
    left_edge = min(x for row in rows for _, _, x in row.items) - 4.0
    right_edge = max(x + element.width for row in rows for element, _, x in row.items) + 4.0

    # Channel k lies above row k and takes its lines, each (x, row).
    channels = [dict(lines={}) for _ in rows]
    keepouts = []
    for index, row in enumerate(rows):
        channel = channels[index]
        row.height = max(element.height for element, _, _ in row.items)
        for element, mirrored, x in row.items:
            for net, local in element.lines:
                gx = x + element.width - local if mirrored else x + local
                channel["lines"].setdefault(net, []).append((round(gx, 3), index))
            if element.kind == "c":
                keepouts.append((index, x - 0.5, x + element.width + 0.5))

    # Nets in more than one channel are joined by met4 trunks, clear of the MIM top
    # plates; the supplies have one at each edge of the block.
    used = {}
    for index, channel in enumerate(channels):
        for net in channel["lines"]:
            used.setdefault(net, []).append(index)
    trunks = {}
    placed = []
    mirror = {a: b for a, b in PAIRS}
    for net in sorted(used, key=lambda name: (-len(used[name]), name)):
        if net in ("VDD", "VSS"):
            offset = 2.0 if net == "VDD" else 3.2
            trunks[net] = [left_edge + 4.0 - offset, right_edge - 4.0 + offset]
        elif len(used[net]) > 1 and net not in trunks:
            partner = mirror.get(net)
            x = trunk_place(net, used[net], channels, placed, keepouts, partner)
            trunks[net] = [x]
            placed.append((x, used[net][0], used[net][-1]))
            if partner in used:
                trunks[partner] = [-x]
                placed.append((-x, used[partner][0], used[partner][-1]))

    # tracks, each net's as long as its lines and trunks reach
    for index, channel in enumerate(channels):
        spans = {}
        for net, points in channel["lines"].items():
            xs = [x for x, _ in points] + trunks.get(net, [])
            middle = (min(xs) + max(xs)) / 2
            half = max((max(xs) - min(xs)) / 2 + 0.2, 0.45)
            spans[net] = (middle - half, middle + half)
        channel["tracks"] = pack(spans) if spans else {}

    # rows and channels from the bottom
    y = 0.0
    for index, (row, channel) in enumerate(zip(rows, channels)):
        row.base = y
        y += row.height
        if channel["tracks"]:
            count = max(track for track, _, _ in channel["tracks"].values()) + 1
            first = y + CHANNEL_MARGIN + TRACK_WIDTH / 2
            channel["y"] = {net: first + track * TRACK_PITCH for net, (track, _, _) in channel["tracks"].items()}
            y = first + (count - 1) * TRACK_PITCH + TRACK_WIDTH / 2 + CHANNEL_MARGIN
        else:
            y += 2.0

    # Elements stand against the top of their row, so that their lines are short.
    for row in rows:
        for element, mirrored, x in row.items:
            bottom = row.base + row.height - element.height
            if mirrored:
                trans = db.DTrans(db.DTrans.M90, db.DVector(x + element.width, bottom))
            else:
                trans = db.DTrans(db.DVector(x, bottom))
            top.insert(db.DCellInstArray(element.cell.cell_index(), trans))

    for channel in channels:
        for net, points in channel["lines"].items():
            y = channel["y"][net]
            for x, index in points:
                row = rows[index]
                vertical(top, MET2, x, row.base + row.height - 0.2, y, 0.14)
                via2(top, x, y)
            _, x0, x1 = channel["tracks"][net]
            horizontal(top, MET3, y, x0, x1, TRACK_WIDTH)

    for net, places in trunks.items():
        ys = [channels[index]["y"][net] for index in used[net]]
        for x in places:
            vertical(top, MET4, x, min(ys) - 0.2, max(ys) + 0.2, 0.3)
            for y in ys:
                via3(top, x, y)

    # ports on their tracks, inner nets named for the benches
    for net in PORTS:
        channel = channels[used[net][0]]
        y = channel["y"][net]
        _, x0, _ = channel["tracks"][net]
        label(top, MET3, net, x0, y - TRACK_WIDTH / 2, x0 + 0.4, y + TRACK_WIDTH / 2)
    for net in PROBED:
        channel = channels[used[net][0]]
        y = channel["y"][net]
        _, x0, _ = channel["tracks"][net]
        top.shapes(layout.layer(MET3[0], TEXT)).insert(db.DText(net, db.DTrans(db.DVector(x0 + 0.2, y))))

    # n-well gaps under 1.3 um between neighbouring p devices closed
    flat = db.Region(top.begin_shapes_rec(layout.layer(*NWELL)))
    filled = flat.sized(650).sized(-650) - flat
    top.shapes(layout.layer(*NWELL)).insert(filled)
    return layout


def pack(spans):
    """Track index and extent of each net in a channel: the supplies outermost, a
    pair's two nets together on one track where they do not overlap."""
    order = []
    if "VSS" in spans:
        order.append(("VSS",))
    for a, b in PAIRS:
        if a in spans and b in spans:
            order.append((a, b))
    paired = {net for group in order for net in group}
    order += [(net,) for net in sorted(spans) if net not in paired and net != "VDD"]
    if "VDD" in spans:
        order.append(("VDD",))
    tracks = []
    result = {}
    for group in order:
        for index, taken in enumerate(tracks + [[]]):
            if all(free(spans[net], taken) for net in group) and not overlaps(group, spans):
                break
        else:
            index = len(tracks)
        if index == len(tracks):
            tracks.append([])
        if overlaps(group, spans):
            for net in group:
                while not free(spans[net], tracks[index]):
                    index += 1
                    if index == len(tracks):
                        tracks.append([])
                tracks[index].append(spans[net])
                result[net] = (index, *spans[net])
            continue
        for net in group:
            tracks[index].append(spans[net])
            result[net] = (index, *spans[net])
    # keep the supplies on the outer tracks
    if "VDD" in result and len(tracks) > 1:
        top_index = max(index for index, _, _ in result.values())
        if result["VDD"][0] < top_index or any(index == top_index and net != "VDD" for net, (index, _, _) in result.items()):
            result["VDD"] = (top_index + 1, *spans["VDD"])
    return result


def free(span, taken):
    return all(span[1] + SPAN_GAP <= other[0] or other[1] + SPAN_GAP <= span[0] for other in taken)


def overlaps(group, spans):
    return len(group) == 2 and not free(spans[group[0]], [spans[group[1]]])


def trunk_place(net, used, channels, placed, keepouts, partner=None):
    """x of a net's trunk: near the middle of its lines, clear of the trunks already
    placed over the same channels, of the capacitors in the rows that it crosses and
    of other nets' lines, which it would otherwise run over. A paired net's partner
    takes the mirror image."""
    candidates = sorted(x for index in used for x, _ in channels[index]["lines"][net])
    middle = candidates[len(candidates) // 2]
    low, high = used[0], used[-1]
    others = [x for index in range(low, high + 1) for name, points in channels[index]["lines"].items()
              if name not in (net, partner) for x, _ in points]

    def clear(x):
        return all(abs(x - other) >= 0.8 or last < low or first > high for other, first, last in placed) and \
            not any(low < row <= high and x0 < x < x1 for row, x0, x1 in keepouts)

    for strict in (True, False):
        step = 0.0
        while step < 40.0:
            for x in (middle + step, middle - step):
                if partner and abs(x) < 0.8:
                    continue
                if clear(x) and (not partner or clear(-x)) and \
                        (not strict or all(abs(x - other) >= 0.45 and abs(-x - other) >= 0.45 for other in others)):
                    return round(x, 3)
            step += 0.1
    raise RuntimeError(f"no place for the trunk of {net}")


def main(argv):
    return array.write_block(argv, "clock_receiver", __doc__, draw, OUTPUT)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
