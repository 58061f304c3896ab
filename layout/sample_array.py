#!/usr/bin/env python3
"""SUMAC-STROBE sample array: 32 track-and-hold cells between two dummies, drawn with klayout.db."""

import argparse
import os
import sys

import klayout.db as db

OUTPUT = "build/layout/sample_array.gds"

# layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
TEXT = 5
PIN = 16

# devices
TRACK_NMOS_WIDTH = 1.5  # 1 kohm at ss_cold with the PMOS
TRACK_PMOS_WIDTH = 1.0  # offsets the NMOS charge injection
READ_WIDTH = 0.7        # narrow to keep the bus junctions small
HOLD_SIDE = 8.5         # 150 fF of cap_mim_m3_1

# floorplan
CELLS = 32
PITCH = 10.0            # 1.5 um between hold capacitors, room for a strobe generator stage below
HEIGHT = 16.9
VDD_RAIL = (0.0, 0.5)   # shared with the strobe generator row below
VSS_RAIL = (0.8, 1.3)
INPUT_BUS = (1.4, 2.6)  # met3, 13 ohm end to end
TRACK_Y = 3.5
PLATE_Y = 3.0           # the VSS bottom plate reaches down to 0.4 um from the input bus
HOLD_Y = 4.6            # 2 um above the input bus (capm.11 asks 1.34 um)
READ_Y = 13.6
LANDING = (14.5, 15.0)  # met3 landing of the top plate, 1.4 um above the capacitor
READ_BUS = (15.5, 16.0)  # met2, 0.5 um
TOP_RAIL = (16.4, 16.9)
HOLD_X = 1.0
VSS_COLUMN = (0.2, 0.5)
HOLD_COLUMN = (3.0, 3.3)
NMOS_X = 1.3
PMOS_X = 3.7
WELL_TAP = (5.45, 5.75)
READ_X = 3.7

# Transistor sections, bottom to top: strip, gate, strip. A strip of 0.29 um
# gives the 0.06 um diffusion margin and the 0.055 um gate spacing around a
# contact, and matches the junction areas of the schematic.
STRIP = 0.29
GATE = 0.15
CONTACT = 0.17
CONTACT_PITCH = 0.36    # mcon spacing 0.19
PAD_OFFSET = 0.235      # poly contact to p+ diffusion (licon.9 with psdm.5a)


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def row_positions(x0, x1, size, pitch, margin):
    """Centres of as many contacts as fit between x0 and x1, centred."""
    count = max(1, int((x1 - x0 - 2 * margin + pitch - size) / pitch + 1e-9))
    span = (count - 1) * pitch
    middle = (x0 + x1) / 2
    return [round(middle - span / 2 + k * pitch, 3) for k in range(count)]


def strip_contacts(cell, x0, x1, y0, metal):
    """Contacts and li along one 0.29 um strip, and met1 over it if metal; returns the x extent."""
    yc = y0 + STRIP / 2
    centres = row_positions(x0, x1, CONTACT, CONTACT_PITCH, 0.06)
    half = CONTACT / 2
    for x in centres:
        square(cell, LICON, x, yc, CONTACT)
    box(cell, LI, centres[0] - half - 0.08, yc - half, centres[-1] + half + 0.08, yc + half)
    if not metal:
        return centres[0] - half - 0.08, centres[-1] + half + 0.08
    for x in centres:
        square(cell, MCON, x, yc, CONTACT)
    left, right = centres[0] - half - 0.06, centres[-1] + half + 0.06
    box(cell, MET1, left, yc - half - 0.03, right, yc + half + 0.03)
    return left, right


def transistor(cell, x, y, width, implant, pad_right, metal=True):
    """Horizontal-gate MOSFET; returns the x extents of both strips and the gate contact centre."""
    top = y + 2 * STRIP + GATE
    box(cell, DIFF, x, y, x + width, top)
    box(cell, implant, x - 0.125, y - 0.125, x + width + 0.125, top + 0.125)

    gate_y = y + STRIP
    pad_x = x + width + PAD_OFFSET + CONTACT / 2 if pad_right else x - PAD_OFFSET - CONTACT / 2
    pad_y = gate_y + GATE / 2
    box(cell, POLY, min(x - 0.13, pad_x - 0.165), gate_y, max(x + width + 0.13, pad_x + 0.165), gate_y + GATE)
    box(cell, POLY, pad_x - 0.165, pad_y - 0.135, pad_x + 0.165, pad_y + 0.135)
    square(cell, LICON, pad_x, pad_y, CONTACT)
    box(cell, NPC, pad_x - 0.185, pad_y - 0.185, pad_x + 0.185, pad_y + 0.185)
    box(cell, LI, pad_x - 0.085, pad_y - 0.165, pad_x + 0.085, pad_y + 0.165)
    square(cell, MCON, pad_x, pad_y, CONTACT)

    bottom = strip_contacts(cell, x, x + width, y, metal)
    upper = strip_contacts(cell, x, x + width, y + STRIP + GATE, metal)
    return bottom, upper, (pad_x, pad_y)


def tap(cell, x0, x1, y0, y1, implant):
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    for y in row_positions(y0, y1, CONTACT, CONTACT_PITCH, 0.12):
        square(cell, LICON, (x0 + x1) / 2, y, CONTACT)
        square(cell, MCON, (x0 + x1) / 2, y, CONTACT)
    box(cell, LI, x0 + 0.04, y0 + 0.02, x1 - 0.04, y1 - 0.02)


def via_stack(cell, x0, x1, y, vias):
    """Vias centred at height y between x0 and x1, each entry (cut layer, size, space)."""
    for layer, size, pitch in vias:
        for x in row_positions(x0, x1, size, pitch, 0.085):
            square(cell, layer, x, y, size)


def tap_wire(cell, pad, top):
    """A tap: one straight met1 wire from the bottom or top edge to the gate contact."""
    x, y = pad
    if top:
        box(cell, MET1, x - 0.15, y - 0.145, x + 0.15, HEIGHT)
    else:
        box(cell, MET1, x - 0.15, 0.0, x + 0.15, y + 0.145)


def draw_cell(layout):
    cell = layout.create_cell("sample_array_cell")

    # rails and buses, abutting from cell to cell
    box(cell, MET2, 0, VDD_RAIL[0], PITCH, VDD_RAIL[1])
    box(cell, MET2, 0, VSS_RAIL[0], PITCH, VSS_RAIL[1])
    box(cell, MET3, 0, INPUT_BUS[0], PITCH, INPUT_BUS[1])
    box(cell, MET2, 0, READ_BUS[0], PITCH, READ_BUS[1])
    box(cell, MET2, 0, TOP_RAIL[0], PITCH, TOP_RAIL[1])

    # track switches
    nmos_in, nmos_hold, nmos_gate = transistor(cell, NMOS_X, TRACK_Y, TRACK_NMOS_WIDTH, NSDM, False, False)
    pmos_in, pmos_hold, pmos_gate = transistor(cell, PMOS_X, TRACK_Y, TRACK_PMOS_WIDTH, PSDM, True, False)
    box(cell, NWELL, PMOS_X - 0.18, TRACK_Y - 0.18, WELL_TAP[1] + 0.18, TRACK_Y + 2 * STRIP + GATE + 0.18)
    tap_wire(cell, nmos_gate, False)
    tap_wire(cell, pmos_gate, False)

    # Input bus down onto both switches. The sources, too, stay in li next to
    # the gate and reach met1 below the diffusion.
    for left, right in (nmos_in, pmos_in):
        box(cell, LI, left, TRACK_Y - 0.45, right, TRACK_Y + 0.23)
        for x in row_positions(left, right, CONTACT, CONTACT_PITCH, 0.0):
            square(cell, MCON, x, TRACK_Y - 0.25, CONTACT)
        left, right = left + 0.02, right - 0.02
        bus = INPUT_BUS[1]
        box(cell, MET1, left, bus - 0.75, right, TRACK_Y - 0.105)
        box(cell, MET2, left, bus - 0.75, right, bus - 0.05)
        via_stack(cell, left, right, bus - 0.55, [(VIA1, 0.15, 0.32)])
        via_stack(cell, left, right, bus - 0.25, [(VIA2, 0.2, 0.4)])

    # Hold node up to the read switch and the top plate. The drains are joined
    # in li and meet met1 only at the hold column, so that no met1 of the hold
    # node runs beside the input strips (0.14 fF more coupling to VIN otherwise).
    drain = TRACK_Y + STRIP + GATE + 0.06
    box(cell, LI, nmos_hold[0], drain, pmos_hold[1], drain + 0.65)
    middle = (HOLD_COLUMN[0] + HOLD_COLUMN[1]) / 2
    for y in (drain + 0.2, drain + 0.56):
        square(cell, MCON, middle, y, CONTACT)
    box(cell, MET1, HOLD_COLUMN[0], drain + 0.055, HOLD_COLUMN[1], LANDING[0] - 0.05)

    # hold capacitor: met3 bottom plate on VSS, met4 top plate
    box(cell, MET3, 0, PLATE_Y, PITCH, HOLD_Y + HOLD_SIDE + 0.14)
    box(cell, CAPM, HOLD_X, HOLD_Y, HOLD_X + HOLD_SIDE, HOLD_Y + HOLD_SIDE)
    box(cell, MET4, HOLD_X, HOLD_Y, HOLD_X + HOLD_SIDE, HOLD_Y + HOLD_SIDE)
    for x in row_positions(HOLD_X, HOLD_X + HOLD_SIDE, 0.2, 1.6, 0.14):
        for y in row_positions(HOLD_Y, HOLD_Y + HOLD_SIDE, 0.2, 1.6, 0.14):
            square(cell, VIA3, x, y, 0.2)

    # Met4 VSS guards between neighbouring top plates and between the top
    # plates and the input bus. Without them a top plate couples 0.4 fF to its
    # neighbour and 0.05 fF to VIN.
    box(cell, MET4, 0.0, HOLD_Y, 0.5, HOLD_Y + HOLD_SIDE)
    for y in row_positions(HOLD_Y, HOLD_Y + HOLD_SIDE, 0.2, 1.6, 0.14):
        square(cell, VIA3, 0.25, y, 0.2)
    box(cell, MET4, 0.0, HOLD_Y - 0.9, PITCH, HOLD_Y - 0.4)
    for x in row_positions(0, PITCH, 0.2, 1.6, 0.2):
        square(cell, VIA3, x, HOLD_Y - 0.65, 0.2)

    # top plate down to the hold column
    landing = (LANDING[0] + LANDING[1]) / 2
    box(cell, MET4, middle - 0.25, HOLD_Y + HOLD_SIDE, middle + 0.25, LANDING[1])
    box(cell, MET3, middle - 0.25, LANDING[0], middle + 0.25, LANDING[1])
    square(cell, VIA3, middle, landing, 0.2)
    square(cell, VIA2, middle, landing, 0.2)
    box(cell, MET2, middle - 0.2, LANDING[0] - 0.4, middle + 0.2, LANDING[1] - 0.05)
    square(cell, VIA1, middle, LANDING[0] - 0.225, 0.15)

    # read switch
    read_hold, read_bus, read_gate = transistor(cell, READ_X, READ_Y, READ_WIDTH, NSDM, True)
    box(cell, MET1, HOLD_COLUMN[0], READ_Y + 0.03, read_hold[1], READ_Y + 0.26)
    box(cell, MET1, read_bus[0], READ_Y + 0.47, read_bus[1], READ_BUS[1] - 0.05)
    via_stack(cell, read_bus[0], read_bus[1], READ_BUS[1] - 0.225, [(VIA1, 0.15, 0.32)])
    tap_wire(cell, read_gate, True)

    # substrate and well ties
    tap(cell, VSS_COLUMN[0], VSS_COLUMN[1], TRACK_Y, TRACK_Y + 0.73, PSDM)
    tap(cell, VSS_COLUMN[0], VSS_COLUMN[1], READ_Y, READ_Y + 0.73, PSDM)
    tap(cell, WELL_TAP[0], WELL_TAP[1], TRACK_Y, TRACK_Y + 0.73, NSDM)

    # VSS: one met1 column from rail to rail, tied to the bottom plate at both ends
    box(cell, MET1, VSS_COLUMN[0], VSS_RAIL[0], VSS_COLUMN[1], TOP_RAIL[1])
    square(cell, VIA1, sum(VSS_COLUMN) / 2, sum(VSS_RAIL) / 2, 0.15)
    square(cell, VIA1, sum(VSS_COLUMN) / 2, sum(TOP_RAIL) / 2, 0.15)
    for y in (HOLD_Y + 0.3, HOLD_Y + HOLD_SIDE - 0.3):
        box(cell, MET2, VSS_COLUMN[0] - 0.1, y - 0.3, VSS_COLUMN[1] + 0.1, y + 0.3)
        square(cell, VIA1, sum(VSS_COLUMN) / 2, y - 0.15, 0.15)
        square(cell, VIA2, sum(VSS_COLUMN) / 2, y + 0.1, 0.2)

    # VDD to the n-well tap
    box(cell, MET1, WELL_TAP[0], VDD_RAIL[0], WELL_TAP[1], TRACK_Y + 0.73)
    square(cell, VIA1, sum(WELL_TAP) / 2, sum(VDD_RAIL) / 2, 0.15)

    return cell, nmos_gate, pmos_gate, read_gate


def label(cell, layer, text, x0, y0, x1, y1):
    """A port: pin shape and label on the metal, at the top cell's edge."""
    box(cell, (layer[0], PIN), x0, y0, x1, y1)
    cell.shapes(cell.layout().layer(layer[0], PIN)).insert(db.DText(text, db.DTrans(db.DVector((x0 + x1) / 2, (y0 + y1) / 2))))


def draw():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sample_array")
    cell, nmos_gate, pmos_gate, read_gate = draw_cell(layout)

    # cells 0 to 31, with a dummy at each end (index -1 and 32)
    for index in range(-1, CELLS + 1):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(index * PITCH, 0))))

    # dummy gates tied off: STROBE and RSEL to VSS, STROBE_B to VDD
    for index in (-1, CELLS):
        offset = index * PITCH
        square(top, VIA1, offset + nmos_gate[0], sum(VSS_RAIL) / 2, 0.15)
        square(top, VIA1, offset + pmos_gate[0], sum(VDD_RAIL) / 2, 0.15)
        square(top, VIA1, offset + read_gate[0], sum(TOP_RAIL) / 2, 0.15)

    # ports: buses and supplies at the cell 0 end, taps at the bottom and top edges
    edge = -PITCH
    label(top, MET3, "VIN", edge, INPUT_BUS[0], edge + 0.5, INPUT_BUS[1])
    label(top, MET2, "BUS", edge, READ_BUS[0], edge + 0.5, READ_BUS[1])
    label(top, MET2, "VDD", edge, VDD_RAIL[0], edge + 0.5, VDD_RAIL[1])
    label(top, MET2, "VSS", edge, VSS_RAIL[0], edge + 0.5, VSS_RAIL[1])
    for index in range(CELLS):
        offset = index * PITCH
        for name, gate, top_edge in (("STROBE", nmos_gate, False), ("STROBEB", pmos_gate, False),
                                     ("RSEL", read_gate, True)):
            x = offset + gate[0]
            y0 = HEIGHT - 0.3 if top_edge else 0.0
            label(top, MET1, f"{name}{index}", x - 0.15, y0, x + 0.15, y0 + 0.3)

    # The hold nodes keep the schematic's names under a layout fault, so that
    # the bandwidth bench can still probe them when LVS fails.
    for index in range(CELLS):
        x = index * PITCH + HOLD_X + HOLD_SIDE / 2
        text = db.DText(f"xcell{index}_cs", db.DTrans(db.DVector(x, HOLD_Y + HOLD_SIDE / 2)))
        top.shapes(layout.layer(MET4[0], TEXT)).insert(text)

    return layout


def write_block(argv, name, description, draw_block, default):
    """The command line of a drawing script: draw the block and write its GDS."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("output", nargs="?", default=default, metavar="GDS")
    output = parser.parse_args(argv[1:]).output
    try:
        os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
        draw_block().write(output)
    except (OSError, RuntimeError) as error:
        print(f"{name}: cannot write {output}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {output}")
    return 0


def main(argv):
    return write_block(argv, "sample_array", __doc__, draw, OUTPUT)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
