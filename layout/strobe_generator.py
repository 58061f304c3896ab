#!/usr/bin/env python3
"""SUMAC-STROBE strobe generator: 32 ring stages under the sample array's cells, drawn with klayout.db."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sample_array as array  # noqa: E402

OUTPUT = "build/layout/strobe_generator.gds"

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
VIA4 = (71, 44)
MET5 = (72, 20)
TEXT = array.TEXT

STRIP = array.STRIP
CONTACT = array.CONTACT
PAD = array.PAD_OFFSET + array.CONTACT / 2     # gate contact centre beyond the diffusion

box = array.box
square = array.square
row_positions = array.row_positions


def via1(cell, x, y, upright=True):
    """Via1 with its met1 and met2 landings, long in y (upright) or in x."""
    dx, dy = (0.13, 0.16) if upright else (0.16, 0.13)
    square(cell, VIA1, x, y, 0.15)
    box(cell, MET1, x - dx, y - dy, x + dx, y + dy)
    box(cell, MET2, x - dx, y - dy, x + dx, y + dy)


def via2(cell, x, y):
    """Via2 with its met2 and met3 landings."""
    square(cell, VIA2, x, y, 0.2)
    box(cell, MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    box(cell, MET3, x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def via3(cell, x, y):
    """Via3 with its met3 and met4 landings."""
    square(cell, VIA3, x, y, 0.2)
    box(cell, MET3, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    box(cell, MET4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def contact(cell, x, y, upright=False):
    """li to met1 on a strip (long in x) or a gate pad (upright)."""
    dx, dy = (0.115, 0.145) if upright else (0.145, 0.115)
    square(cell, MCON, x, y, CONTACT)
    box(cell, MET1, x - dx, y - dy, x + dx, y + dy)


def vertical(cell, layer, x, y0, y1, width=0.26):
    box(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def horizontal(cell, layer, y, x0, x1, width=0.26):
    box(cell, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def gate_pad(cell, x, y, npc=True):
    """A poly contact up to met1; returns its nitride cut, which is drawn here unless npc is False."""
    cut = (x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, POLY, x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    square(cell, LICON, x, y, CONTACT)
    box(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    contact(cell, x, y, True)
    if npc:
        box(cell, NPC, *cut)
    return cut


class Device:
    """A MOSFET stack with horizontal gates, drawn from its lowest strip upwards.

    gates holds (length, pad) for each gate from the bottom, pad being "left", "right" or
    None. Every strip but the internal node of a series pair
    carries contacts and li. strips and pads give the centres that the wiring uses."""

    def __init__(self, cell, x, y, width, kind, gates, inner=()):
        self.x0, self.x1 = x, x + width
        implant = NSDM if kind == "n" else PSDM
        self.strips, self.pads = [], []
        self.npc = {"left": [], "right": []}
        top = y
        for index in range(len(gates) + 1):
            self.strips.append((top + STRIP / 2))
            if index not in inner:
                centres = row_positions(x, x + width, CONTACT, array.CONTACT_PITCH, 0.06)
                for cx in centres:
                    square(cell, LICON, cx, top + STRIP / 2, CONTACT)
                box(cell, LI, centres[0] - 0.165, top + 0.06, centres[-1] + 0.165, top + STRIP - 0.06)
            top += STRIP
            if index == len(gates):
                break
            length, pad = gates[index]
            self._gate(cell, top, length, pad)
            top += length
        self.y0, self.y1 = y, top
        for boxes in self.npc.values():
            if boxes:
                box(cell, NPC, min(b[0] for b in boxes), min(b[1] for b in boxes),
                    max(b[2] for b in boxes), max(b[3] for b in boxes))
        box(cell, DIFF, x, y, x + width, top)
        box(cell, implant, x - 0.125, y - 0.125, x + width + 0.125, top + 0.125)

    def _gate(self, cell, y, length, pad):
        x0, x1 = self.x0 - 0.13, self.x1 + 0.13
        if pad is None:
            self.pads.append(None)
            box(cell, POLY, x0, y, x1, y + length)
            return
        left = pad == "left"
        px = self.x0 - PAD if left else self.x1 + PAD
        py = y + length / 2
        box(cell, POLY, min(x0, px - 0.165), y, max(x1, px + 0.165), y + length)
        self.npc["left" if left else "right"].append(gate_pad(cell, px, py, False))
        self.pads.append((px, py))

    def li_out(self, cell, index, x):
        """li from one strip sideways to x, where it joins a supply column's tie."""
        y = self.strips[index]
        box(cell, LI, min(x, self.x0), y - 0.085, max(x, self.x1), y + 0.085)

    def strip_contact(self, cell, index, x=None):
        """mcon and met1 on one strip, at x or at the middle; returns the point."""
        y = self.strips[index]
        x = (self.x0 + self.x1) / 2 if x is None else x
        contact(cell, x, y)
        box(cell, LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)
        return x, y

    def strip_metal(self, cell, index):
        """mcons and met1 along a whole strip, for a supply."""
        y = self.strips[index]
        for cx in row_positions(self.x0, self.x1, CONTACT, array.CONTACT_PITCH, 0.06):
            square(cell, MCON, cx, y, CONTACT)
        box(cell, MET1, self.x0 + 0.015, y - 0.13, self.x1 - 0.015, y + 0.13)
        return y


# floorplan of a stage, in um from its left edge (the cell's)
PITCH = array.PITCH
VSS_COLUMN = (0.10, 0.50)
VDD_COLUMN = (9.30, 9.70)
WELL = (4.35, 9.85)
N_IMPLANT = (0.60, 4.16)
P_IMPLANT = (4.40, 9.20)
CK_COLUMN = 4.31                # met3
CKN_COLUMN = 3.40               # met4
Q_COLUMN = 6.90                 # met3
DB_TRACK = -0.45                # met2, joins the master's two input gates below the flip-flop
QB_LANE = 1.90                  # met3, in end-block slots
N_EDGE = 3.675                  # n devices of the end block's gates end here
P_EDGE = 4.77                   # and p devices start here

# Clock spines on met5, 2 um wide, in two bands along the row: above the flip-flops
# ring A's CK and ring B's CKN, below them ring B's CK and ring A's CKN. The two
# spines of a band switch in phase, so the coupling between them draws no charge,
# and the bands lie 8 um apart, out of each other's reach. A stage's clock columns
# then run only from its flip-flop's gates out to the band.
SPINE_WIDTH = 2.0
SPINE_GAP = 4.0                 # between the spines of a band
UPPER_NEAR = 8.7                # ring A's CK, clear of the flip-flop's CKN met4 at 4.28
LOWER_NEAR = -1.5               # ring B's CK, clear of the flip-flop's CKN met4 at 0.64

# floorplan of the row, in um below the top edge, where the sample array abuts
CELLS = 32
VDD_LINE = (-0.5, 0.0)          # met2, shared with the array's bottom rail
_far = SPINE_WIDTH + SPINE_GAP
STAGE_Y = -(UPPER_NEAR + _far + SPINE_WIDTH / 2 + 0.9)     # the stage's own origin, from the top edge
SPINES = [("cka_p", STAGE_Y + UPPER_NEAR), ("ckb_n", STAGE_Y + UPPER_NEAR + _far),
          ("ckb_p", STAGE_Y + LOWER_NEAR), ("cka_n", STAGE_Y + LOWER_NEAR - _far)]
SPINES = [(name, y - SPINE_WIDTH / 2, y + SPINE_WIDTH / 2) for name, y in SPINES]
LOW = min(y0 for name, y0, y1 in SPINES) - 0.3
VSS_LINE = (LOW - 0.8, LOW)     # met2
# Tracks along the row on met2. The wrap from A15 to A0 runs 1.2 um clear of the
# others, so that its length of coupling does not slow A15's Q.
TRACKS = dict(runa=LOW - 1.3, runb=LOW - 1.8, link_a=LOW - 2.3, link_b=LOW - 2.8, wrap=LOW - 4.3)
PIN_BOTTOM = LOW - 4.5
UPPER = dict(ck=-1.40, ckn=-0.95)  # met2, gated clocks from the logic slots to the RUN registers
LEFT_LANE = 0.80
END_LEFT = -15 * PITCH          # left edge of the block
END_RIGHT = (CELLS + 1) * PITCH  # right edge
# Extra spine length that balances the rings' extracted clock wiring, at the spine's
# left end for ring B and its right end for ring A. Ring A's CKN spine lies over the
# stages' input stubs, and ring B's over the open tap zone.
TRIM = dict(cka_p=(40.0, 23.0), cka_n=(0.0, 23.0))
BOTTOM = PIN_BOTTOM


def rail(cell, device, kind):
    """The lowest strip of a device on its row's supply line (met2)."""
    y = device.strip_metal(cell, 0)
    for x in row_positions(device.x0, device.x1, 0.15, 0.36, 0.1):
        via1(cell, x, y, False)
    if kind == "n":
        horizontal(cell, MET2, y, VSS_COLUMN[0], device.x1 - 0.015)
    else:
        horizontal(cell, MET2, y, device.x0 + 0.015, VDD_COLUMN[1])
    column = VSS_COLUMN if kind == "n" else VDD_COLUMN
    via1(cell, sum(column) / 2, y, False)


def stub(cell, x, y0, y1, via_at=()):
    """A met1 stub, with via1 up to met2 at the heights listed."""
    vertical(cell, MET1, x, y0, y1)
    for y in via_at:
        via1(cell, x, y)


def stack(cell, x, y, met3=False):
    """Via1 and via2 on one spot, met1 to met3, with a met3 landing big enough to
    stand alone if met3 is set."""
    via1(cell, x, y)
    via2(cell, x, y)
    box(cell, MET2, x - 0.185, y - 0.16, x + 0.185, y + 0.16)
    if met3:
        box(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def clock_stack(cell, pad, metal):
    """Gate contact up to the clock's own metal: met3 for CK, met4 for CKN."""
    x, y = pad
    stack(cell, x, y)
    if metal == MET4:
        via3(cell, x, y)
        box(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def supplies(cell, y0, y1):
    """Supply columns with their substrate and well ties, the n-well and the implants, from y0 to y1."""
    box(cell, MET1, VSS_COLUMN[0], y0, VSS_COLUMN[1], y1)
    box(cell, MET1, VDD_COLUMN[0], y0, VDD_COLUMN[1], y1)
    array.tap(cell, VSS_COLUMN[0] + 0.05, VSS_COLUMN[1] - 0.05, y0 + 0.2, y1 - 0.2, PSDM)
    array.tap(cell, VDD_COLUMN[0] + 0.05, VDD_COLUMN[1] - 0.05, y0 + 0.2, y1 - 0.2, NSDM)
    box(cell, NWELL, WELL[0], y0, WELL[1], y1)
    box(cell, NSDM, N_IMPLANT[0], y0, N_IMPLANT[1], y1)
    box(cell, PSDM, P_IMPLANT[0], y0, P_IMPLANT[1], y1)


def close_gaps(cell, layer, gap):
    """Joins shapes of one layer closer than gap by their bounding box, as the nitride-cut rule asks."""
    index = cell.layout().layer(*layer)
    limit = gap / cell.layout().dbu
    boxes = [polygon.bbox() for polygon in db.Region(cell.shapes(index)).each_merged()]
    joined = True
    while joined:
        joined = False
        for first in range(len(boxes)):
            for second in range(first + 1, len(boxes)):
                a, b = boxes[first], boxes[second]
                dx = max(0, b.left - a.right, a.left - b.right)
                dy = max(0, b.bottom - a.top, a.bottom - b.top)
                if 0 < (dx * dx + dy * dy) ** 0.5 < limit or (dx == 0 and dy == 0):
                    boxes[first] = a + b
                    del boxes[second]
                    joined = True
                    break
            if joined:
                break
    cell.shapes(index).clear()
    for merged in boxes:
        cell.shapes(index).insert(merged)


def draw_flop(layout):
    """The ring's master-slave flip-flop, rows from the master input (bottom) to the slave output."""
    cell = layout.create_cell("strobe_flop")

    # Master input and keeper, m1 on the top strips. The keeper's CK gate and the
    # master PMOS's are one poly line with its contact between them.
    master_n = Device(cell, 1.10, 0.0, 1.0, "n", [(0.15, "right"), (0.15, "left")], inner=(1,))
    keeper_n = Device(cell, 3.30, 0.0, 0.42, "n", [(0.15, "left"), (0.15, None)], inner=(1,))
    master_p = Device(cell, 4.90, 0.0, 2.0, "p", [(0.15, "right"), (0.15, None)], inner=(1,))
    keeper_p = Device(cell, 8.01, 0.0, 0.42, "p", [(0.15, "right"), (0.15, "left")], inner=(1,))
    for device, kind in ((master_n, "n"), (keeper_n, "n"), (master_p, "p"), (keeper_p, "p")):
        rail(cell, device, kind)
    gate_y = keeper_n.strips[1] + 0.22
    box(cell, POLY, keeper_n.x1, gate_y - 0.075, master_p.x0, gate_y + 0.075)
    shared_ck = (CK_COLUMN, gate_y)
    gate_pad(cell, *shared_ck)

    m1_track, m2_track = 1.55, 2.0
    for device in (master_n, keeper_n, master_p, keeper_p):
        x, y = device.strip_contact(cell, 2)
        stub(cell, x, y, m1_track, [m1_track])
    horizontal(cell, MET2, m1_track, (master_n.x0 + master_n.x1) / 2, (keeper_p.x0 + keeper_p.x1) / 2)

    # master inverter, m2 on the top strips
    row = 2.40
    inverter_n = Device(cell, 1.20, row, 0.84, "n", [(0.15, "right")])
    inverter_p = Device(cell, 5.60, row, 3.0, "p", [(0.15, "left")])
    rail(cell, inverter_n, "n")
    rail(cell, inverter_p, "p")
    for pad in (inverter_n.pads[0], inverter_p.pads[0]):
        stub(cell, pad[0], pad[1], m1_track, [m1_track])

    # m2 down to the keeper gates
    m2_up = 3.45
    stub(cell, keeper_n.pads[0][0], keeper_n.pads[0][1], m2_up, [m2_track, m2_up])
    stub(cell, keeper_p.pads[0][0], keeper_p.pads[0][1], m2_track, [m2_track])
    horizontal(cell, MET2, m2_track, keeper_n.pads[0][0], keeper_p.pads[0][0])

    # slave transmission gate, m2 below and QB above
    row = 3.75
    pass_n = Device(cell, 1.00, row, 1.5, "n", [(0.15, "right")])
    pass_p = Device(cell, 5.60, row, 3.0, "p", [(0.15, "left")])
    for lower, upper, x in ((inverter_n, pass_n, 1.62), (inverter_p, pass_p, 7.10)):
        lower.strip_contact(cell, 1, x)
        upper.strip_contact(cell, 0, x)
        stub(cell, x, lower.strips[1], upper.strips[0], [m2_up])
    horizontal(cell, MET2, m2_up, 1.62, 7.10)

    # slave inverter (Q) and keeper (QB)
    row = 5.30
    output_n = Device(cell, 1.10, row, 0.84, "n", [(0.15, "left")])
    hold_n = Device(cell, 2.80, row, 0.42, "n", [(0.15, "left"), (0.15, "right")], inner=(1,))
    hold_p = Device(cell, 5.10, row, 0.42, "p", [(0.15, "right"), (0.15, "left")], inner=(1,))
    output_p = Device(cell, 6.50, row, 0.84, "p", [(0.15, "right")])
    for device, kind in ((output_n, "n"), (hold_n, "n"), (hold_p, "p"), (output_p, "p")):
        rail(cell, device, kind)

    qb_below, qb_above, q_track = 4.95, 6.85, 7.40
    for device, x in ((pass_n, 1.75), (pass_p, 6.50)):
        device.strip_contact(cell, 1, x)
        stub(cell, x, device.strips[1], qb_below, [qb_below])
    for pad in (output_n.pads[0], output_p.pads[0]):
        stub(cell, pad[0], pad[1], qb_below, [qb_below])
    horizontal(cell, MET2, qb_below, output_n.pads[0][0], output_p.pads[0][0])
    lane = 4.30
    stub(cell, lane, qb_below, qb_above, [qb_below, qb_above])
    for device in (hold_n, hold_p):
        x, y = device.strip_contact(cell, 2)
        stub(cell, x, y, qb_above, [qb_above])
    horizontal(cell, MET2, qb_above, (hold_n.x0 + hold_n.x1) / 2, (hold_p.x0 + hold_p.x1) / 2)

    # Q from each inverter to its keeper's lower gate and up to the Q track
    q_x = []
    for output, hold in ((output_n, hold_n), (output_p, hold_p)):
        x, y = output.strip_contact(cell, 1)
        pad = hold.pads[0]
        horizontal(cell, MET1, y, x, pad[0])
        vertical(cell, MET1, pad[0], pad[1], y)
        stub(cell, x, y, q_track, [q_track])
        q_x.append(x)
    horizontal(cell, MET2, q_track, *q_x)

    # clocks: CK on met3, CKN on met4, each column from its lowest gate to its highest
    bottom = -0.6
    clock_stack(cell, shared_ck, MET3)
    for pad in (pass_n.pads[0], hold_p.pads[1]):
        clock_stack(cell, pad, MET3)
        horizontal(cell, MET3, pad[1], pad[0], CK_COLUMN, 0.37)
    ck_low = shared_ck[1] - 0.185
    vertical(cell, MET3, CK_COLUMN, ck_low, hold_p.pads[1][1] + 0.185, 0.37)
    for pad in (master_n.pads[1], keeper_p.pads[1], pass_p.pads[0], hold_n.pads[1]):
        clock_stack(cell, pad, MET4)
        horizontal(cell, MET4, pad[1], pad[0], CKN_COLUMN, 0.33)
    ckn_low = master_n.pads[1][1] - 0.165
    vertical(cell, MET4, CKN_COLUMN, ckn_low, hold_n.pads[1][1] + 0.165, 0.33)

    # inputs down to the row below
    for pad in (master_n.pads[0], master_p.pads[0]):
        stub(cell, pad[0], pad[1], bottom)

    return cell, dict(db=(master_n.pads[0][0], master_p.pads[0][0]), q=q_x, q_track=q_track,
                      qb_track=qb_above, qb_lane=lane, qb_left=(hold_n.x0 + hold_n.x1) / 2,
                      bottom=bottom, top_clock=hold_p.pads[1][1], ck_low=ck_low, ckn_low=ckn_low,
                      ckn_top=hold_n.pads[1][1] + 0.165, ckn_down=master_n.pads[1][0], ck_exit=hold_p.pads[1])


def draw_stage(layout, flop, pins):
    """One ring stage: run gate, dummy load and flip-flop below, tap drivers above.

    Returns the cell and the x of its input pins (P, I, RUN, L) and taps, the height of
    its top edge and of its DB line."""
    cell = layout.create_cell("strobe_stage")
    cell.insert(db.DCellInstArray(flop.cell_index(), db.DTrans()))
    vss_x, vdd_x = sum(VSS_COLUMN) / 2, sum(VDD_COLUMN) / 2

    # dummy load on Q, one poly line across with its contact between the pair
    row = -1.60
    load_n = Device(cell, 1.00, row, 0.84, "n", [(0.15, None)])
    load_p = Device(cell, 8.00, row, 0.84, "p", [(0.15, None)])
    rail(cell, load_n, "n")
    rail(cell, load_p, "p")
    load_n.li_out(cell, 1, vss_x)
    load_p.li_out(cell, 1, vdd_x)
    gate_y = load_n.strips[0] + 0.22
    box(cell, POLY, load_n.x1, gate_y - 0.075, load_p.x0, gate_y + 0.075)
    load_pad = (5.20, gate_y)
    gate_pad(cell, *load_pad)

    # Run gate, DB = not((P or I) and RUN), its three gates shared by both halves:
    # n: gn | I | VSS | P | gn | RUN | DB, p: VDD | I | gp | P | DB | RUN | VDD
    row = -3.50
    gate_n = Device(cell, 2.00, row, 0.84, "n", [(0.15, None)] * 3)
    gate_p = Device(cell, 6.80, row, 0.84, "p", [(0.15, None)] * 3, inner=(1,))
    rail(cell, gate_p, "p")
    gate_n.li_out(cell, 1, vss_x)
    gate_p.li_out(cell, 3, vdd_x)
    for index in (0, 2):
        gate_n.strip_contact(cell, index, 2.20)
    vertical(cell, MET1, 2.20, gate_n.strips[0], gate_n.strips[2])
    gate_pads = []
    for index, x in enumerate((3.16, 3.63, 4.10)):
        y = gate_n.strips[index] + 0.22
        box(cell, POLY, gate_n.x1, y - 0.075, gate_p.x0, y + 0.075)
        gate_pad(cell, x, y)
        gate_pads.append((x, y))

    # DB up to the master's two input gates
    gate_n.strip_contact(cell, 3, pins["db"][0])
    gate_p.strip_contact(cell, 2, pins["db"][1])
    for x, y in ((pins["db"][0], gate_n.strips[3]), (pins["db"][1], gate_p.strips[2])):
        vertical(cell, MET1, x, y, pins["bottom"])
        via1(cell, x, DB_TRACK)
    horizontal(cell, MET2, DB_TRACK, *pins["db"])

    # tap drivers: STROBEB on the lower row, STROBE on the upper one
    row = 7.85
    lower_n = Device(cell, 3.20, row, 0.5, "n", [(0.15, None)])
    lower_p = Device(cell, 4.74, row, 2.0, "p", [(0.15, None)])
    rail(cell, lower_n, "n")
    rail(cell, lower_p, "p")
    gate_y = lower_n.strips[0] + 0.22
    box(cell, POLY, lower_n.x1, gate_y - 0.075, lower_p.x0, gate_y + 0.075)
    q_pad = (4.22, gate_y)
    gate_pad(cell, *q_pad)
    stub(cell, q_pad[0], q_pad[1], pins["q_track"], [pins["q_track"]])
    horizontal(cell, MET2, pins["q_track"], pins["q"][0], q_pad[0])

    row = 9.00
    upper_n = Device(cell, 0.75, row, 3.0, "n", [(0.15, "right")])
    upper_p = Device(cell, 5.80, row, 3.1, "p", [(0.15, "left")])
    rail(cell, upper_n, "n")
    rail(cell, upper_p, "p")
    for pad in (upper_n.pads[0], upper_p.pads[0]):
        stack(cell, *pad)
    horizontal(cell, MET3, upper_n.pads[0][1], upper_n.pads[0][0], upper_p.pads[0][0], 0.37)
    via2(cell, pins["qb_lane"], pins["qb_track"])
    vertical(cell, MET3, pins["qb_lane"], pins["qb_track"], upper_n.pads[0][1], 0.37)

    # STROBEB up from the lower row, STROBE up from the upper one
    strobe_x, strobeb_x = tap_x()
    top = 10.80
    strobe_track = upper_n.y1 + 0.45
    lower_p.strip_contact(cell, 1, strobeb_x)
    x, y = lower_n.strip_contact(cell, 1)
    via1(cell, x, y, False)
    via1(cell, strobeb_x, y, False)
    horizontal(cell, MET2, y, x, strobeb_x)
    vertical(cell, MET1, strobeb_x, y, top, 0.3)
    upper_n.strip_contact(cell, 1, strobe_x)
    vertical(cell, MET1, strobe_x, upper_n.strips[1], top, 0.3)
    x, y = upper_p.strip_contact(cell, 1, 7.05)
    stub(cell, x, y, strobe_track, [strobe_track])
    via1(cell, strobe_x, strobe_track)
    horizontal(cell, MET2, strobe_track, strobe_x, x)

    # pins down through the supply line and the tracks, clocks on to the spines
    for x, y in gate_pads + [load_pad]:
        vertical(cell, MET1, x, y, local(PIN_BOTTOM))
    via2(cell, Q_COLUMN, pins["q_track"])
    vertical(cell, MET3, Q_COLUMN, pins["q_track"], local(PIN_BOTTOM), 0.37)

    supplies(cell, local(VSS_LINE[0]), top)
    return cell, dict(p=gate_pads[1][0], i=gate_pads[0][0], run=gate_pads[2][0], l=load_pad[0],
                      top=top, strobe=strobe_x, strobeb=strobeb_x, db=DB_TRACK, ck_low=pins["ck_low"],
                      top_clock=pins["top_clock"])


def local(y):
    """A height of the row in a stage's or slot's own coordinates."""
    return y - STAGE_Y


def inverter(cell, y, n_width, p_width, pad_x, length=0.15):
    """An inverter across a slot, n half and p half on one poly line; its output
    joins on met2 along the top strips. Returns the input contact, the output's
    height and its ends."""
    n = Device(cell, N_EDGE - n_width, y, n_width, "n", [(length, None)])
    p = Device(cell, P_EDGE, y, p_width, "p", [(length, None)])
    rail(cell, n, "n")
    rail(cell, p, "p")
    gate_y = n.strips[0] + STRIP / 2 + length / 2
    box(cell, POLY, n.x1, gate_y - length / 2, p.x0, gate_y + length / 2)
    gate_pad(cell, pad_x, gate_y)
    out_y = n.strips[1]
    ends = (n.x1 - 0.2, p.x0 + 0.2)
    for x in ends:
        (n if x < pad_x else p).strip_contact(cell, 1, x)
        via1(cell, x, out_y, False)
    horizontal(cell, MET2, out_y, *ends)
    return (pad_x, gate_y), out_y, ends


def nand(cell, y, n_width, p_width, lower_x=4.45, upper_x=3.95):
    """A two-input NAND across a slot: n stack VSS | lower | upper | out, p pair
    out | lower | VDD | upper | out. upper_x None puts the upper input's contact left
    of the n stack, clear of the output line. Returns both input contacts, the
    output's height and its ends."""
    n = Device(cell, N_EDGE - n_width, y, n_width, "n", [(0.15, None), (0.15, None)], inner=(1,))
    p = Device(cell, P_EDGE, y, p_width, "p", [(0.15, None), (0.15, None)])
    rail(cell, n, "n")
    p.li_out(cell, 1, sum(VDD_COLUMN) / 2)
    pads = []
    for index, x in ((0, lower_x), (1, upper_x)):
        gate_y = n.strips[index] + 0.22
        x = n.x0 - PAD if x is None else x
        box(cell, POLY, min(x + 0.165, n.x1), gate_y - 0.075, p.x0, gate_y + 0.075)
        gate_pad(cell, x, gate_y)
        pads.append((x, gate_y))
    jumper = p.x1 - 0.15
    for index in (0, 2):
        p.strip_contact(cell, index, jumper)
    vertical(cell, MET1, jumper, p.strips[0], p.strips[2])
    out_y = n.strips[2]
    ends = (n.x1 - 0.2, p.x0 + 0.2)
    n.strip_contact(cell, 2, ends[0])
    p.strip_contact(cell, 2, ends[1])
    for x in ends:
        via1(cell, x, out_y, False)
    horizontal(cell, MET2, out_y, *ends)
    return pads, out_y, ends, p


def pin_down(cell, x, y, target):
    """A met1 stub from (x, y) down to a track or the lower supply line, with its via."""
    end = local(TRACKS[target]) if target in TRACKS else local(sum(VSS_LINE) / 2)
    vertical(cell, MET1, x, y, end)
    via1(cell, x, end)


def column_down(cell, x, y, target):
    """A met3 column from a met2 point at (x, y) down to a track, via2 at both ends."""
    end = local(TRACKS[target])
    via2(cell, x, y)
    vertical(cell, MET3, x, y, end, 0.37)
    via2(cell, x, end)


def slot_supplies(cell):
    """Supply columns of an end-block slot, tied to both supply lines."""
    supplies(cell, local(VSS_LINE[0]), local(VDD_LINE[1]))
    via1(cell, sum(VSS_COLUMN) / 2, local(sum(VSS_LINE) / 2), False)
    via1(cell, sum(VDD_COLUMN) / 2, local(sum(VDD_LINE) / 2), False)


def spine_y(name):
    """The centre of a spine in a stage's or slot's own coordinates."""
    return next(local((y0 + y1) / 2) for spine, y0, y1 in SPINES if spine == name)


def upper(name):
    return spine_y(name) > 0


def spine_via(cell, x, y, from_met3):
    """From a column up to a met5 spine, through a met4 landing wide enough for via4."""
    if from_met3:
        via3(cell, x, y)
    box(cell, MET4, x - 0.59, y - 0.59, x + 0.59, y + 0.59)
    square(cell, VIA4, x, y, 0.8)


def clock_wiring(cell, pins, ck, ckn):
    """A flip-flop's CK and CKN out to the named spines, which lie in opposite bands.
    CK leaves upwards on met4 from the slave keeper's gate, or downwards on its met3
    column. CKN goes on up its met4 column, or down from the master's CKN gate at the
    stage's left edge, clear of the run gate's input stubs."""
    y = spine_y(ck)
    if upper(ck):
        x, start = pins["ck_exit"]
        square(cell, VIA3, x, start, 0.2)
        box(cell, MET3, x - 0.185, start - 0.185, x + 0.19, start + 0.19)
        vertical(cell, MET4, x, start - 0.165, y, 0.33)
        spine_via(cell, x, y, False)
    else:
        vertical(cell, MET3, CK_COLUMN, pins["ck_low"], y, 0.37)
        spine_via(cell, CK_COLUMN, y, True)
    y = spine_y(ckn)
    x = CKN_COLUMN if upper(ckn) else pins["ckn_down"]
    vertical(cell, MET4, x, pins["ckn_top"] if upper(ckn) else pins["ckn_low"], y, 0.33)
    spine_via(cell, x, y, False)


def draw_clocks(layout, pins, ring):
    """A ring stage's clock columns and spine vias, placed with every stage of the ring."""
    cell = layout.create_cell(f"strobe_clocks_{ring}")
    clock_wiring(cell, pins, f"ck{ring}_p", f"ck{ring}_n")
    return cell


def draw_flop_slot(layout, flop, pins, name, clocks, db=None, q=None, qb=None):
    """An end-block slot holding one flip-flop. clocks names its CK and CKN spines, or
    is None for clocks that come down the upper channel; db, q and qb name the track
    of each pin, "vss" ties DB off, and None leaves a pin to the slot's own gates."""
    cell = layout.create_cell(f"strobe_{name}")
    cell.insert(db_inst(flop))
    slot_supplies(cell)
    for x in pins["db"]:
        via1(cell, x, DB_TRACK)
    horizontal(cell, MET2, DB_TRACK, *pins["db"])
    if db is not None:
        pin_down(cell, pins["db"][0], DB_TRACK, db)
    if clocks:
        clock_wiring(cell, pins, *clocks)
    else:
        for x, metal, track in ((CK_COLUMN, MET3, UPPER["ck"]), (CKN_COLUMN, MET4, UPPER["ckn"])):
            y = local(track)
            vertical(cell, metal, x, pins["top_clock"], y, 0.37 if metal == MET3 else 0.33)
            if metal == MET4:
                via3(cell, x, y)
                box(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            via2(cell, x, y)
    if q:
        column_down(cell, Q_COLUMN, pins["q_track"], q)
    if qb:
        horizontal(cell, MET2, pins["qb_track"], QB_LANE, pins["qb_left"])
        column_down(cell, QB_LANE, pins["qb_track"], qb)
    return cell


def db_inst(cell, x=0.0, y=0.0):
    return db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y)))


def output_up(cell, out_y, ends, x, y):
    """An output's met2 line out to x and a met1 stub up to a met2 line at y."""
    horizontal(cell, MET2, out_y, x, ends[1])
    via1(cell, x, out_y)
    vertical(cell, MET1, x, out_y, y)
    via1(cell, x, y)


def output_down(cell, out_y, ends, target):
    """An output's met2 line out to the slot's left lane and a stub down to a track."""
    horizontal(cell, MET2, out_y, LEFT_LANE, ends[1])
    via1(cell, LEFT_LANE, out_y)
    pin_down(cell, LEFT_LANE, out_y, target)


def draw_logic(layout, name, enable):
    """A gated clock, its delay chain and the RUN register's output buffer in one slot.

    The NAND takes the ring's clock phase from its spine and, for ring A, the enable from
    a track; ring B's second input is tied to VDD, so both chains are alike."""
    ring = name[-1]
    cell = layout.create_cell(f"strobe_{name}")
    slot_supplies(cell)

    # RUN register's buffer, 2/4 um: QB in from a track, RUN_A or RUN_B out on its track
    pad, out_y, ends = inverter(cell, -3.60, 2.0, 4.0, 3.95)
    pin_down(cell, pad[0], pad[1], "link_a" if ring == "a" else "wrap")
    output_down(cell, out_y, ends, "run" + ring)

    # gated clock: lower input the enable (or VDD), upper input the spine
    pads, out_y, ends, p = nand(cell, -2.30, 1.0, 1.0, upper_x=None)
    if enable:
        pin_down(cell, pads[0][0], pads[0][1], "runb")
    else:
        x, y = p.strip_contact(cell, 1, p.x0 + 0.2)
        horizontal(cell, MET1, y, pads[0][0], x)
        vertical(cell, MET1, pads[0][0], pads[0][1], y)
    stack(cell, *pads[1], True)
    vertical(cell, MET3, pads[1][0], pads[1][1], spine_y(f"ck{ring}_p"), 0.37)
    spine_via(cell, pads[1][0], spine_y(f"ck{ring}_p"), True)

    # delay chain, 0.3 ns at ss_cold: two long inverters, then CK and CKN
    previous = out_y
    for row, (n_width, p_width, length, pad_x) in enumerate(
            ((0.42, 0.84, 0.25, 4.45), (0.42, 0.84, 0.25, 3.95), (0.84, 1.68, 0.15, 4.45), (0.84, 1.68, 0.15, 3.95))):
        pad, out_y, ends = inverter(cell, -0.70 + 1.25 * row, n_width, p_width, pad_x, length)
        vertical(cell, MET1, pad[0], pad[1], previous)
        via1(cell, pad[0], previous)
        previous = out_y
        if row >= 2:
            lane, track = (7.40, UPPER["ck"]) if row == 2 else (8.10, UPPER["ckn"])
            horizontal(cell, MET2, out_y, ends[1], lane)
            via2(cell, lane, out_y)
            vertical(cell, MET3, lane, out_y, local(track), 0.37)
            via2(cell, lane, local(track))
    return cell


def draw_buffers(layout, ring):
    """A ring's two clock buffers in one slot, the first (12/24 um) and the second
    (8/16 um) each a column of fingers on shared poly lines, with the buffer of each
    output on the side of its spine's band. met3 straps take the outputs to the
    spines. The input comes up from the block's lower edge on met4 and enters the
    first buffer between the same two finger places in both rings' slots, so that
    CKA and CKB carry equal wires."""
    cell = layout.create_cell(f"strobe_clock_{ring}")
    slot_supplies(cell)
    pad_x, input_x = 4.07, 8.60
    first = [(3.0, 3.0)] * 4 + [(None, 3.0)] * 4
    second = [(2.66, 3.2), (2.67, 3.2), (2.67, 3.2), (None, 3.2), (None, 3.2)]
    order = [(1, second, 2.40, 6.00), (0, first, 1.30, 7.00)]
    if not upper(f"ck{ring}_p"):
        order.reverse()
    straps = {}
    y = 11.80
    for stage, fingers, strap_n, strap_p in order:
        pads, outputs = [], []
        for n_width, p_width in fingers:
            p = Device(cell, 4.60, y, p_width, "p", [(0.15, None)])
            rail(cell, p, "p")
            gate_y = p.strips[0] + 0.22
            left = p.x0
            p.strip_contact(cell, 1, strap_p)
            stack(cell, strap_p, p.strips[1])
            outputs.append(p.strips[1])
            if n_width:
                n = Device(cell, 3.75 - n_width, y, n_width, "n", [(0.15, None)])
                rail(cell, n, "n")
                left = n.x1
                n.strip_contact(cell, 1, strap_n)
                stack(cell, strap_n, n.strips[1])
            box(cell, POLY, min(left, pad_x - 0.165), gate_y - 0.075, p.x0, gate_y + 0.075)
            gate_pad(cell, pad_x, gate_y)
            pads.append(gate_y)
            y -= 1.23
        vertical(cell, MET1, pad_x, pads[-1], pads[0])
        straps[stage] = (strap_n, strap_p, outputs, pads)

    # The first buffer's output into the second one's input line, over the second
    # one's straps on met4.
    first_pads, second_pads = straps[0][3], straps[1][3]
    near = min(second_pads, key=lambda pad: min(abs(pad - first_pads[0]), abs(pad - first_pads[-1])))
    join = (near + min((first_pads[0], first_pads[-1]), key=lambda pad: abs(pad - near))) / 2
    for stage in (0, 1):
        strap_n, strap_p, outputs, _ = straps[stage]
        net = spine_y(f"ck{ring}_n" if stage == 0 else f"ck{ring}_p")
        for x in (strap_n, strap_p):
            reach = [net, outputs[0] + 0.185, outputs[-1] - 0.185]
            if stage == 0 and x == strap_p:
                reach += [join - 0.19, join + 0.19]
            vertical(cell, MET3, x, min(reach), max(reach), 0.6)
            spine_via(cell, x, net, True)
    via3(cell, straps[0][1], join)
    horizontal(cell, MET4, join, pad_x, straps[0][1], 0.33)
    stack(cell, pad_x, join, True)
    via3(cell, pad_x, join)
    vertical(cell, MET1, pad_x, join, near)

    # input from the block's lower edge, into the gap between the fingers at 4.42 and 5.65
    entry = 5.40
    assert min(first_pads) < entry < max(first_pads)
    vertical(cell, MET4, input_x, local(BOTTOM), entry, 0.33)
    horizontal(cell, MET4, entry, pad_x, input_x + 0.165, 0.33)
    stack(cell, pad_x, entry, True)
    via3(cell, pad_x, entry)
    return cell, input_x


def draw_end(layout, top, flop, pins):
    """The block at the cell 0 end: clock buffers, dummy flip-flops, divider, RUN
    retiming and gating, from the left edge to the start dummy."""
    slots = {}

    def place(cell, x):
        top.insert(db_inst(cell, x, STAGE_Y))
        slots[cell.name] = x

    # clock buffers beside the start dummy, ring B nearer
    x = {name: -(index + 2) * PITCH for index, name in enumerate(
        ("clock_b", "clock_a", "runad", "logic_b", "runb", "logic_a", "runa", "enable", "div1", "div0"))}
    for ring in ("a", "b"):
        cell, pad_x = draw_buffers(layout, ring)
        place(cell, x["clock_" + ring])
        edge = x["clock_" + ring] + pad_x
        label(top, MET4, f"CK{ring.upper()}", edge - 0.165, BOTTOM, edge + 0.165, BOTTOM + 0.33)

    # Dummy loads on ring B's spines for the flip-flops on ring A's, one of them on
    # the inverted phase as the enable register is. They sit on the far side of the
    # buffers from the row, as ring A's do, so that no end-block load adds to the
    # spines' delay along the row.
    for index in range(4):
        clocks = ("ckb_n", "ckb_p") if index == 3 else ("ckb_p", "ckb_n")
        place(draw_flop_slot(layout, flop, pins, f"dummy{index}", clocks, db="vss"), END_LEFT + index * PITCH)

    # divider, enable, RUN registers
    place(draw_flop_slot(layout, flop, pins, "div0", ("cka_p", "cka_n"), db="runa", qb="link_a"), x["div0"])
    div1 = draw_flop_slot(layout, flop, pins, "div1", ("cka_p", "cka_n"), db="link_a", q="runa")
    pad, out_y, ends = inverter(div1, -2.30, 1.0, 2.0, 3.95)
    horizontal(div1, MET2, pins["qb_track"], QB_LANE, pins["qb_left"])
    via2(div1, QB_LANE, pins["qb_track"])
    vertical(div1, MET3, QB_LANE, pins["qb_track"], -1.05, 0.37)
    via2(div1, QB_LANE, -1.05)
    horizontal(div1, MET2, -1.05, QB_LANE, pad[0])
    via1(div1, pad[0], -1.05)
    vertical(div1, MET1, pad[0], -1.05, pad[1])
    output_down(div1, out_y, ends, "wrap")
    place(div1, x["div1"])

    enable = draw_flop_slot(layout, flop, pins, "enable", ("cka_n", "cka_p"), q="runb")
    pads, out_y, ends, _ = nand(enable, -2.30, 0.84, 0.84)
    pin_down(enable, pads[0][0], pads[0][1], "runa")
    pin_down(enable, pads[1][0], pads[1][1], "link_a")
    output_up(enable, out_y, ends, pins["db"][0], DB_TRACK)
    place(enable, x["enable"])

    runa = draw_flop_slot(layout, flop, pins, "runa", None, qb="link_a")
    pad, out_y, ends = inverter(runa, -1.60, 0.84, 1.68, 3.95)
    pin_down(runa, pad[0], pad[1], "link_b")
    output_up(runa, out_y, ends, pins["db"][0], DB_TRACK)
    place(runa, x["runa"])
    place(draw_flop_slot(layout, flop, pins, "runb", None, db="link_a", qb="wrap"), x["runb"])
    place(draw_flop_slot(layout, flop, pins, "runad", ("cka_p", "cka_n"), db="link_a", qb="link_b"), x["runad"])
    place(draw_logic(layout, "logic_a", True), x["logic_a"])
    place(draw_logic(layout, "logic_b", False), x["logic_b"])


    # track pieces between the slots
    def piece(track, left, right):
        y = TRACKS[track] if track in TRACKS else UPPER[track]
        horizontal(top, MET2, y, left, right, 0.3)

    piece("runa", x["div0"] + pins["db"][0], x["enable"] + 4.45)               # q1
    piece("runb", x["enable"] + Q_COLUMN, x["logic_a"] + 4.45)                 # enable
    piece("link_a", x["div0"] + QB_LANE, x["enable"] + 3.95)                   # q0b
    piece("link_a", x["runa"] + QB_LANE, x["runad"] + pins["db"][0])           # runa_qb
    piece("link_b", END_LEFT, x["runa"] + 3.95)                                # RUN
    piece("link_b", x["runad"] + QB_LANE, PITCH * 0 + 3.16)                    # inject
    piece("wrap", END_LEFT, x["div1"] + LEFT_LANE)                             # CLK125
    piece("wrap", x["logic_b"] + 3.95, x["runb"] + QB_LANE)                    # runb_qb
    for ring in ("a", "b"):
        logic, register = x["logic_" + ring], x["run" + ring]
        piece("ck", logic + 7.40, register + CK_COLUMN)
        piece("ckn", logic + 8.10, register + CKN_COLUMN)
    label(top, MET2, "RUN", END_LEFT, TRACKS["link_b"] - 0.15, END_LEFT + 0.3, TRACKS["link_b"] + 0.15)
    label(top, MET2, "CLK125", END_LEFT, TRACKS["wrap"] - 0.15, END_LEFT + 0.3, TRACKS["wrap"] + 0.15)

    # The divider's nets keep their names under a layout fault, for the benches
    # that set its power-up state.
    for name, slot, y in (("q0", "div0", pins["q_track"]), ("q1", "div1", pins["q_track"]),
                          ("q0b", "div0", pins["qb_track"]), ("q1b", "div1", pins["qb_track"])):
        text = db.DText(name, db.DTrans(db.DVector(x[slot] + 3.5, STAGE_Y + y)))
        top.shapes(layout.layer(MET2[0], TEXT)).insert(text)
    return dict(runa=x["logic_a"] + LEFT_LANE, runb=x["logic_b"] + LEFT_LANE,
                a=(x["div0"], (CELLS - 2) * PITCH), b=(END_LEFT, (CELLS - 1) * PITCH))


def tap_x():
    """The x of the array's STROBE and STROBEB gate contacts in a cell, which the taps meet."""
    layout = db.Layout()
    _, nmos_gate, pmos_gate, _ = array.draw_cell(layout)
    return nmos_gate[0], pmos_gate[0]


label = array.label


def draw():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("strobe_generator")
    flop, pins = draw_flop(layout)
    stage, spins = draw_stage(layout, flop, pins)
    clocks = {ring: draw_clocks(layout, pins, ring) for ring in "ab"}
    starts = draw_end(layout, top, flop, pins)
    draw_row(top, stage, spins, clocks, starts)
    for cell in layout.each_cell():
        close_gaps(cell, NPC, 0.27)
    return layout


def draw_row(top, stage, spins, clocks, starts):
    """The 32 stages and the two end dummies, their tracks, spines and taps; starts
    holds where the end block's run lines and each ring's spines begin."""
    spine = {name: (y0 + y1) / 2 for name, y0, y1 in SPINES}

    # supply lines and spines, each spine from its ring's first slot to its last
    horizontal(top, MET2, sum(VDD_LINE) / 2, END_LEFT, END_RIGHT, VDD_LINE[1] - VDD_LINE[0])
    horizontal(top, MET2, sum(VSS_LINE) / 2, END_LEFT, END_RIGHT, VSS_LINE[1] - VSS_LINE[0])
    for name, y0, y1 in SPINES:
        first, last = starts[name[2]]
        left, right = TRIM.get(name, (0.0, 0.0))
        box(top, MET5, max(first - left, END_LEFT), y0, min(last + 7.0 + right, END_RIGHT), y1)

    def pin_via(x, track):
        via1(top, x, TRACKS[track] if track in TRACKS else sum(VSS_LINE) / 2)

    for index in range(-1, CELLS + 1):
        x0 = index * PITCH
        top.insert(db.DCellInstArray(stage.cell_index(), db.DTrans(db.DVector(x0, STAGE_Y))))
        dummy = index in (-1, CELLS)
        ring = "a" if index % 2 == 0 else "b"

        # supplies: VSS column on the lower line, VDD column up through the tap zone
        via1(top, x0 + sum(VSS_COLUMN) / 2, sum(VSS_LINE) / 2)
        box(top, MET1, x0 + VDD_COLUMN[0], STAGE_Y + spins["top"], x0 + VDD_COLUMN[1], VDD_LINE[1])
        via1(top, x0 + sum(VDD_COLUMN) / 2, sum(VDD_LINE) / 2)

        # Clocks from the ring's spines. The dummies hold CK low and CKN high, so that
        # their latches keep a full-swing state and load no spine: the flip-flop's CK
        # column goes on down to the VSS line and its CKN column up to the VDD line.
        if dummy:
            y = sum(VSS_LINE) / 2
            vertical(top, MET3, x0 + CK_COLUMN, STAGE_Y + spins["ck_low"], y, 0.37)
            via2(top, x0 + CK_COLUMN, y)
            y = sum(VDD_LINE) / 2
            vertical(top, MET4, x0 + CKN_COLUMN, STAGE_Y + spins["top_clock"], y, 0.33)
            via3(top, x0 + CKN_COLUMN, y)
            via2(top, x0 + CKN_COLUMN, y)
            box(top, MET3, x0 + CKN_COLUMN - 0.25, y - 0.25, x0 + CKN_COLUMN + 0.25, y + 0.25)
        else:
            top.insert(db_inst(clocks[ring], x0, STAGE_Y))

        # Inputs. The dummies' inputs are tied to VSS, and the stage after B15
        # loads qb15 with its dummy pair as the wrap would.
        if dummy:
            for key in ("p", "i", "run"):
                pin_via(x0 + spins[key], "vss")
            pin_via(x0 + spins["l"], "link_b" if index == CELLS else "vss")
            continue
        pin_via(x0 + spins["run"], "run" + ring)
        pin_via(x0 + spins["i"], "link_b" if index == 0 else "vss")

        # Q onwards: A stage k to A stage k+1 and A15 back to A0 on its own track;
        # B stage k to B stage k+1; A0 also to B0. Each Q track piece starts at the
        # stage's own load gate, except A0's, whose dummy pair is tied off.
        q = x0 + Q_COLUMN
        if index == 0:
            pin_via(x0 + spins["l"], "vss")
            start = q
        else:
            start = x0 + spins["l"]
            pin_via(start, "wrap" if index == CELLS - 2 else "link_" + ring)
        if index == CELLS - 2:
            track, end = "wrap", spins["p"]
        elif index == CELLS - 1:
            track, end = "link_b", (index + 1) * PITCH + spins["l"]
        else:
            track, end = "link_" + ring, (index + 2) * PITCH + spins["p"]
            pin_via(end, track)
        horizontal(top, MET2, TRACKS[track], min(start, end), max(q, end), 0.3)
        via2(top, q, TRACKS[track])
        if index == 0:
            horizontal(top, MET2, TRACKS["link_b"], q, PITCH + spins["p"], 0.3)
            via2(top, q, TRACKS["link_b"])
            pin_via(PITCH + spins["p"], "link_b")
        if index == CELLS - 2:
            pin_via(spins["p"], "wrap")

        # taps, straight up through the tap zone to the array's gate contacts
        for name, x in (("STROBE", spins["strobe"]), ("STROBEB", spins["strobeb"])):
            vertical(top, MET1, x0 + x, STAGE_Y + spins["top"], 0.0, 0.3)
            label(top, MET1, f"{name}{index}", x0 + x - 0.15, -0.3, x0 + x + 0.15, 0.0)

    # run lines
    for ring, last in (("a", CELLS - 2), ("b", CELLS - 1)):
        horizontal(top, MET2, TRACKS["run" + ring], starts["run" + ring], last * PITCH + spins["run"] + 0.2, 0.3)
    label(top, MET2, "VDD", END_LEFT, VDD_LINE[0], END_LEFT + 0.3, VDD_LINE[1])
    label(top, MET2, "VSS", END_LEFT, VSS_LINE[0], END_LEFT + 0.3, VSS_LINE[1])

    # The nets that the block's bench times keep their names under a layout fault:
    # the DB inputs of A0 (from the wrap) and A1, the wrap itself and ring A's CK.
    for name, layer, x, y in (("xa0_db", MET2, 4.8, STAGE_Y + spins["db"]),
                              ("xa1_db", MET2, 2 * PITCH + 4.8, STAGE_Y + spins["db"]),
                              ("qa15", MET2, 15 * PITCH, TRACKS["wrap"]),
                              ("cka_p", MET5, 15 * PITCH, spine["cka_p"])):
        top.shapes(top.layout().layer(layer[0], TEXT)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def main(argv):
    return array.write_block(argv, "strobe_generator", __doc__, draw, OUTPUT)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
