import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KLAYOUT, "python"),
                os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")

# LAYERS
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
    "Via2": 29, "Metal3": 30, "NWell": 31, "ThickGateOx": 44, "Via3": 49, "Metal4": 50, "Via4": 66,
    "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
PIN = 2


# HELPERS
def layer(layout, name, purpose=0):
    return layout.layer(LAYERS[name], purpose)


def device(layout, name, **params):
    """One PCell variant of SG13_dev, sizes as strings such as '4u'."""
    cell = layout.create_cell(name, "SG13_dev", params)
    # A PCell that fails to draw still returns a cell, an empty one.
    if cell is None or cell.bbox().empty():
        raise RuntimeError(f"{name} {params} drew nothing")
    return cell


def place(cell, master, x, y, rotation=0, mirror=False):
    """Place a cell and return its bounding box in um."""
    trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    instance = cell.insert(pya.DCellInstArray(master.cell_index(), trans))
    return instance.dbbox()


def rect(cell, name, x1, y1, x2, y2):
    """A box on one layer: a wire, a pad or a well."""
    cell.shapes(layer(cell.layout(), name)).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def via(cell, bottom, top, x, y, columns=1, rows=1):
    """A kit via stack centred on (x, y), with pads of the least area on the metals between."""
    master = device(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                    vn_columns=columns, vn_rows=rows)
    low = METALS.index(bottom) + 1 if bottom in METALS else 0
    for metal in METALS[low:METALS.index(top)]:
        if metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
            rect(cell, metal, x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    return place(cell, master, x, y)


def wire(cell, name, points, width):
    """A Manhattan wire through points, with square ends half a width past the first and last."""
    path = pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    cell.shapes(layer(cell.layout(), name)).insert(path.polygon())


def port(cell, name, metal, x1, y1, x2, y2):
    """A port: metal, its pin shape and the label."""
    rect(cell, metal, x1, y1, x2, y2)
    layout = cell.layout()
    cell.shapes(layout.layer(LAYERS[metal], PIN)).insert(pya.DBox(x1, y1, x2, y2))
    cell.shapes(layout.layer(LAYERS[metal], PIN)).insert(
        pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# RESET SWITCH
def draw_reset_switch(layout):
    cell = layout.create_cell("reset_switch")
    place(cell, device(layout, "nmosHV", w="1.5u", l="0.45u"), 0, 0)
    place(cell, device(layout, "ptap1", w="1u", l="1u"), 1.8, 0.25)

    # GATE CONTACT
    via(cell, "GatPoly", "Metal1", 0.565, 1.83)

    # WIRES
    rect(cell, "Metal1", 0.07, -0.8, 0.23, 0.0)
    rect(cell, "Metal1", 0.9, 0.35, 1.88, 1.15)

    # PORTS
    port(cell, "held", "Metal1", -0.2, -1.3, 0.5, -0.8)
    port(cell, "rst", "Metal1", 0.365, 1.70, 0.765, 2.4)
    port(cell, "vss", "Metal1", 1.88, 0.28, 2.72, 1.22)
    return cell


# RAMP SOURCE
# The mirror row from left to right: d a dummy, A to E the halves of the input units, O the
# output unit's halves. Each half is a two-finger device of 6 um by 12 um turned a quarter, so
# its gates lie across the row: sources on the outer strips, the drain on the middle one. Well
# ties run below and above the row, the mirror's lines above the upper tie, the cascodes above
# those.
MIRROR_ROW = "dABCDEOOEDCBAd"
HALF_PITCH = 4.0  # 3 um fingers and 1 um gaps for the gate contacts
HALF_WIDTH = 3.0
HALF_GAP = HALF_PITCH - HALF_WIDTH
DRAIN_STRIP = 12.53  # the middle strip, between the two 12 um gates
ROW_TOP = 25.06
BUSES = ROW_TOP + 1.8
CASCODE = BUSES + 3.2
INPUT_CASCODE = 2.5
OUTPUT_CASCODE = 51.2
STEERING = 66.2
PARK = 66.0


def draw_ramp_source(layout):
    cell = layout.create_cell("ramp_source")

    # MIRROR ROW
    # One drawn well, implant and thick-oxide area over the row and its ties, so no notch is
    # left between the PCells' own.
    right = (len(MIRROR_ROW) - 1) * HALF_PITCH + HALF_WIDTH
    rect(cell, "NWell", -1.0, -2.42, right + 1.0, ROW_TOP + 2.42)
    rect(cell, "ThickGateOx", -1.0, -2.45, right + 1.0, ROW_TOP + 2.45)
    rect(cell, "pSD", -0.4, -0.18, right + 0.4, ROW_TOP + 0.18)
    # A tie below and above, since no P+ may lie 20 um from one (LU.a).
    tie = device(layout, "ntap1", w="54.9u", l="1u")
    place(cell, tie, 0.04, -1.8)
    place(cell, tie, 0.04, ROW_TOP + 0.8)
    half = device(layout, "pmosHV", w="6u", l="12u", ng="2")  # half of a 12 um square unit
    for index in range(len(MIRROR_ROW)):
        place(cell, half, index * HALF_PITCH + HALF_WIDTH, 0, rotation=90)

    # SOURCES
    # A plate over the outer strips on each side to its tie, and a column at each end.
    rect(cell, "Metal1", -0.67, -1.2, right + 0.67, 0.23)
    rect(cell, "Metal1", -0.67, ROW_TOP - 0.23, right + 0.67, ROW_TOP + 1.2)
    for x in (-0.52, right + 0.52):
        rect(cell, "Metal1", x - 0.15, -1.2, x + 0.15, ROW_TOP + 1.2)

    # GATES
    # Poly joins the gates of neighbouring halves across each gap. A contact in every gap
    # beside an input half ties the gates to that half's drain.
    for index in range(len(MIRROR_ROW) - 1):
        pair = MIRROR_ROW[index:index + 2]
        if "d" in pair:
            continue
        x = index * HALF_PITCH + HALF_WIDTH + HALF_GAP / 2
        rect(cell, "GatPoly", x - HALF_GAP / 2 + 0.18, 0.34, x + HALF_GAP / 2 - 0.18,
             ROW_TOP - 0.34)
        if pair != "OO":
            via(cell, "GatPoly", "Metal1", x, DRAIN_STRIP)

    # DRAINS
    drains = []
    for index, unit in enumerate(MIRROR_ROW):
        x = index * HALF_PITCH
        centre = x + HALF_WIDTH / 2
        if unit == "d":
            # dummy gates and drain out to the end column
            end = -0.52 if index == 0 else right + 0.52
            rect(cell, "GatPoly", end - 0.34, 0.34, end + 0.34, ROW_TOP - 0.34)
            via(cell, "GatPoly", "Metal1", end, DRAIN_STRIP)
            rect(cell, "Metal1", min(end, x), DRAIN_STRIP - 0.08, max(end, x + HALF_WIDTH),
                 DRAIN_STRIP + 0.08)
        elif unit == "O":
            # output drain up to the output line, over the gate line
            via(cell, "Metal1", "Metal3", centre, DRAIN_STRIP)
            rect(cell, "Metal3", centre - 0.145, DRAIN_STRIP, centre + 0.145, BUSES + 1.225)
            via(cell, "Metal2", "Metal3", centre, BUSES + 1.225)
            drains.append(centre)
        else:
            # input drain to the gate contacts beside it and up to the gate line
            left = x - HALF_GAP / 2 if MIRROR_ROW[index - 1] != "d" else x
            reach = x + HALF_WIDTH + (HALF_GAP / 2 if MIRROR_ROW[index + 1] != "d" else 0)
            rect(cell, "Metal1", left, DRAIN_STRIP - 0.08, reach, DRAIN_STRIP + 0.08)
            via(cell, "Metal1", "Metal2", centre, DRAIN_STRIP)
            rect(cell, "Metal2", centre - 0.145, DRAIN_STRIP, centre + 0.145, BUSES + 0.5)

    # MIRROR BUSES
    # The gate line above the row, the output line above it and the input cascodes' sources
    # above that; the first input half's line climbs on to the sources.
    inputs = [index * HALF_PITCH + HALF_WIDTH / 2 for index, unit in enumerate(MIRROR_ROW)
              if unit not in "dO"]
    rect(cell, "Metal2", min(inputs) - 0.145, BUSES + 0.15, max(inputs) + 0.145, BUSES + 0.5)
    rect(cell, "Metal2", min(drains) - 0.15, BUSES + 1.0, OUTPUT_CASCODE + 9.06, BUSES + 1.45)
    rect(cell, "Metal2", INPUT_CASCODE, BUSES + 1.9, INPUT_CASCODE + 43.95 + 0.15, BUSES + 2.25)
    rect(cell, "Metal2", min(inputs) - 0.145, BUSES + 0.5, min(inputs) + 0.145, BUSES + 2.25)

    # CASCODE WELLS
    top = CASCODE + 4.52
    rect(cell, "ThickGateOx", INPUT_CASCODE - 0.62, CASCODE - 0.62, STEERING + 4.3, top)
    rect(cell, "NWell", INPUT_CASCODE - 0.62, CASCODE - 0.62, INPUT_CASCODE + 44.72, top)
    rect(cell, "NWell", OUTPUT_CASCODE - 0.62, CASCODE - 0.62, OUTPUT_CASCODE + 11.0,
         CASCODE + 2.62)
    rect(cell, "NWell", STEERING - 0.62, CASCODE - 0.62, STEERING + 4.3, CASCODE + 2.62)

    # INPUT CASCODES
    x0 = INPUT_CASCODE
    place(cell, device(layout, "pmosHV", w="20u", l="4u", ng="10"), x0, CASCODE)
    place(cell, device(layout, "ntap1", w="44u", l="1u"), x0, CASCODE + 2.9)
    via(cell, "Metal1", "Metal3", x0 + 0.5, CASCODE + 3.4)
    rect(cell, "Metal3", x0 + 0.355, BUSES + 2.075, x0 + 0.645, CASCODE + 3.4)
    via(cell, "Metal2", "Metal3", x0 + 0.5, BUSES + 2.075)
    for strip in range(11):
        x = x0 + strip * 4.38 + 0.15
        if strip % 2 == 0:
            rect(cell, "Metal1", x - 0.15, BUSES + 1.85, x + 0.15, CASCODE)
            via(cell, "Metal1", "Metal2", x, BUSES + 2.075)
        else:
            rect(cell, "Metal1", x - 0.15, CASCODE + 2.0, x + 0.15, CASCODE + 2.5)
            via(cell, "Metal1", "Metal2", x, CASCODE + 2.325)
    for gate in range(10):
        x = x0 + gate * 4.38 + 2.34
        via(cell, "GatPoly", "Metal1", x, CASCODE + 2.3, columns=8)
        via(cell, "Metal1", "Metal2", x, CASCODE + 2.325)
    rect(cell, "Metal2", x0, CASCODE + 2.15, OUTPUT_CASCODE + 8.76, CASCODE + 2.5)

    # OUTPUT CASCODE
    x0 = OUTPUT_CASCODE
    place(cell, device(layout, "pmosHV", w="4u", l="4u", ng="2"), x0, CASCODE)
    place(cell, device(layout, "ntap1", w="1u", l="2u"), x0 + 9.36, CASCODE)
    rect(cell, "Metal1", x0 + 8.83, CASCODE + 0.8, x0 + 9.6, CASCODE + 1.2)
    for strip in (0, 2):
        x = x0 + strip * 4.38 + 0.15
        rect(cell, "Metal1", x - 0.15, BUSES + 1.0, x + 0.15, CASCODE)
        via(cell, "Metal1", "Metal2", x, BUSES + 1.225)
    rect(cell, "Metal1", x0 + 4.38, BUSES + 2.25, x0 + 4.68, CASCODE)
    via(cell, "Metal1", "Metal2", x0 + 4.53, BUSES + 2.45)
    for gate in range(2):
        x = x0 + gate * 4.38 + 2.34
        via(cell, "GatPoly", "Metal1", x, CASCODE + 2.3, columns=8)
        via(cell, "Metal1", "Metal2", x, CASCODE + 2.325)

    # STEERING PAIR
    x0 = STEERING
    place(cell, device(layout, "pmosHV", w="4u", l="0.5u", ng="2"), x0, CASCODE)
    place(cell, device(layout, "ntap1", w="1u", l="2u"), x0 + 2.66, CASCODE)
    rect(cell, "Metal1", x0 + 2.9, BUSES + 2.3, x0 + 3.4, CASCODE + 0.5)
    via(cell, "Metal1", "Metal2", x0 + 3.15, BUSES + 2.45)
    rect(cell, "Metal1", x0, BUSES + 1.55, x0 + 0.3, CASCODE)
    via(cell, "Metal1", "Metal3", x0 + 0.15, BUSES + 1.7)
    rect(cell, "Metal1", x0 + 0.88, BUSES + 2.25, x0 + 1.18, CASCODE)
    via(cell, "Metal1", "Metal2", x0 + 1.03, BUSES + 2.45)
    rect(cell, "Metal1", x0 + 1.76, BUSES + 0.85, x0 + 2.06, CASCODE)
    via(cell, "Metal1", "Metal3", x0 + 1.91, BUSES + 1.0)
    rect(cell, "Metal2", OUTPUT_CASCODE + 4.38, BUSES + 2.3, x0 + 3.4, BUSES + 2.6)
    for x in (x0 + 0.59, x0 + 1.47):
        via(cell, "GatPoly", "Metal2", x, CASCODE + 2.3)
        rect(cell, "Metal2", x - 0.145, CASCODE + 2.2, x + 0.145, CASCODE + 4.0)

    # NODE AND VSS LINES
    rect(cell, "Metal3", x0 + 0.0, BUSES + 1.55, 73.95, BUSES + 1.85)
    rect(cell, "Metal3", 73.65, -8.65, 73.95, BUSES + 1.85)
    rect(cell, "Metal3", x0 + 1.76, BUSES + 0.85, 72.75, BUSES + 1.15)
    rect(cell, "Metal3", 72.45, -10.15, 72.75, BUSES + 1.15)
    # PARK RC
    rppd = device(layout, "rppd", w="0.5u", l="40u", b="0")
    place(cell, rppd, 1.0, -3.4, rotation=270)
    place(cell, rppd, 1.0, -5.4, rotation=270)
    capacitor = device(layout, "cmim", w="8u", l="8u")
    place(cell, capacitor, 45.0, -13.0)
    place(cell, capacitor, 56.0, -13.0)
    rect(cell, "Metal5", 44.4, -13.6, 64.6, -4.4)
    via(cell, "Metal1", "Metal5", 54.5, -9.0, columns=2, rows=2)
    rect(cell, "Metal3", 54.5, -9.15, 72.75, -8.85)
    for x in (49.0, 60.0):
        rect(cell, "TopMetal1", x - 0.82, -5.5, x + 0.82, -2.08)
    via(cell, "Metal1", "TopMetal1", 49.0, -2.9)
    via(cell, "Metal2", "TopMetal1", 60.0, -2.9)
    rect(cell, "Metal1", 41.13, -3.88, 41.43, -2.8)
    rect(cell, "Metal1", 41.13, -3.0, 49.145, -2.8)
    via(cell, "Metal1", "Metal2", 41.28, -5.65)
    rect(cell, "Metal2", 41.135, -5.65, 41.425, -1.95)
    rect(cell, "Metal2", 41.135, -2.25, PARK + 0.735, -1.95)
    rect(cell, "Metal2", 59.855, -2.9, 60.145, -1.95)

    # PARK SWITCH
    # The PMOS has a well of its own on VSW, below the mirror row's well by the least p-well
    # width between wells on different nets.
    rect(cell, "ThickGateOx", PARK - 0.62, -11.12, PARK + 3.2, -5.78)
    rect(cell, "NWell", PARK - 0.62, -8.02, PARK + 3.52, -5.78)
    place(cell, device(layout, "pmosHV", w="1u", l="0.5u"), PARK, -7.4)
    place(cell, device(layout, "ntap1", w="1u", l="1u"), PARK + 1.9, -7.4)
    place(cell, device(layout, "nmosHV", w="1u", l="0.5u"), PARK, -10.5)
    place(cell, device(layout, "ptap1", w="1u", l="1u"), PARK + 1.9, -10.5)
    via(cell, "GatPoly", "Metal2", PARK + 0.59, -7.7)
    rect(cell, "Metal2", PARK + 0.445, -7.7, PARK + 0.735, -1.95)
    via(cell, "GatPoly", "Metal2", PARK + 0.59, -10.8)
    rect(cell, "Metal2", PARK + 0.445, -11.55, PARK + 0.735, -10.8)
    rect(cell, "Metal2", 48.855, -11.55, PARK + 0.735, -11.25)
    rect(cell, "Metal2", 48.855, -11.55, 49.145, -2.9)
    rect(cell, "Metal1", PARK - 0.07, -10.5, PARK + 0.23, -6.4)
    via(cell, "Metal1", "Metal2", PARK + 0.08, -8.5)
    rect(cell, "Metal2", PARK + 0.08, -8.65, 73.95, -8.35)
    via(cell, "Metal2", "Metal3", 73.8, -8.5)
    rect(cell, "Metal1", PARK + 0.95, -10.5, PARK + 1.25, -6.4)
    via(cell, "Metal1", "Metal3", PARK + 2.4, -10.0)
    rect(cell, "Metal3", PARK + 2.25, -10.15, 72.75, -9.85)

    # PORTS
    port(cell, "ref", "Metal2", INPUT_CASCODE, CASCODE + 2.15, INPUT_CASCODE + 1.0, CASCODE + 2.5)
    port(cell, "rampb", "Metal2", STEERING + 0.445, CASCODE + 3.5, STEERING + 0.735, CASCODE + 4.0)
    port(cell, "ramp", "Metal2", STEERING + 1.325, CASCODE + 3.5, STEERING + 1.615, CASCODE + 4.0)
    port(cell, "park", "Metal1", -0.5, -3.88, 0.87, -3.42)
    port(cell, "parkb", "Metal1", -0.5, -5.88, 0.87, -5.42)
    port(cell, "node", "Metal3", 73.65, -2.0, 73.95, -1.0)
    port(cell, "sense", "Metal1", PARK + 0.95, -8.9, PARK + 1.25, -7.7)
    port(cell, "vdda", "Metal1", 0.2, -1.77, 1.0, -0.83)
    port(cell, "vsw", "Metal1", PARK + 2.0, -7.2, PARK + 2.8, -6.6)
    port(cell, "vss", "Metal3", 72.45, -2.0, 72.75, -1.0)
    return cell


# HOLD CAPACITOR
UNIT = 28.38
PITCH = 30.0
MARGIN = 4.0


def draw_hold_capacitor(layout):
    cell = layout.create_cell("hold_capacitor")
    unit = device(layout, "cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    size = 5 * PITCH + UNIT

    # UNITS
    for row in range(6):
        for column in range(6):
            place(cell, unit, column * PITCH, row * PITCH)

    # BOTTOM PLATES
    rect(cell, "Metal5", -MARGIN, -MARGIN, size + MARGIN, size + MARGIN)

    # DUMMY TOP PLATES
    # Each ring unit's top plate reaches out over the bare bottom plane and drops to it.
    for row in range(6):
        for column in range(6):
            centre_x, centre_y = column * PITCH + UNIT / 2, row * PITCH + UNIT / 2
            sides = [(0, -1)] * (row == 0) + [(0, 1)] * (row == 5)
            sides += [(-1, 0)] * (column == 0) + [(1, 0)] * (column == 5)
            for out_x, out_y in sides:
                edge_x, edge_y = centre_x + out_x * UNIT / 2, centre_y + out_y * UNIT / 2
                along_x, along_y = abs(out_y), abs(out_x)
                rect(cell, "TopMetal1", edge_x - out_x * 1.0 - along_x * 2.0,
                     edge_y - out_y * 1.0 - along_y * 2.0, edge_x + out_x * 2.5 + along_x * 2.0,
                     edge_y + out_y * 2.5 + along_y * 2.0)
                for offset in (-0.9, 0.9):
                    x = edge_x + out_x * 1.8 + along_x * offset
                    y = edge_y + out_y * 1.8 + along_y * offset
                    rect(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)

    # TOP PLATES
    # One strap a column of active units, joined along the top edge.
    for column in range(1, 5):
        centre = column * PITCH + UNIT / 2
        rect(cell, "TopMetal2", centre - 3.0, PITCH + 2.0, centre + 3.0, size + MARGIN + 6.0)
        for row in range(1, 5):
            for dx in (-2.0, 0.0, 2.0):
                for dy in (-2.0, 0.0, 2.0):
                    x, y = centre + dx, row * PITCH + UNIT / 2 + dy
                    rect(cell, "TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    port(cell, "top", "TopMetal2", PITCH + UNIT / 2 - 3.0, size + MARGIN + 1.0,
         4 * PITCH + UNIT / 2 + 3.0, size + MARGIN + 6.0)
    port(cell, "vss", "Metal5", -MARGIN, -MARGIN, size + MARGIN, -MARGIN + 2.0)
    return cell


# HOLD SWITCH
# One row of devices with their active tops on Y_TOP, rails below it and a channel of Metal2
# tracks above it. Every terminal that leaves its device goes down to a rail or up to its track
# on Metal1. The capacitors sit above the channel, the poly resistors under them.
Y_TOP = 4.2
Y_RAIL = 1.1
RAIL = 0.7
Y_PAD = Y_TOP + 0.45
TRACK = {"gate": 5.3, "guard": 5.8, "boost": 6.3, "track_slow": 6.8, "trackb_slow": 7.3, "bias": 7.8, "bottom": 7.8}
TRACK_WIDTH = 0.24
STUB = 0.16
LINE = 0.3

# name, PCell, w, l, left of active, nets of left strip, gate and right strip
DEVICES = [
    # boost reference in the VDDA well
    ("bias", "pmosHV", 2.0, 4.0, 0.7, "vdda", "bias", "bias"),
    ("copy", "pmosHV", 2.0, 4.0, 6.2, "vdda", "bias", "boost"),
    # diode stack, clears and the switch on VSS
    ("stack_top", "nmosHV", 1.5, 3.0, 17.8, "boost", "boost", "stack"),
    ("stack_bottom", "nmosHV", 1.5, 3.0, 22.2, "stack", "stack", "vss"),
    ("gate_clear", "nmosHV", 1.0, 0.5, 26.6, "vss", "trackb_slow", "gate"),
    ("guard_n", "nmosHV", 0.5, 0.45, 28.5, "vss", "gate", "guard"),
    ("bottom_clear", "nmosHV", 0.5, 0.45, 30.4, "vss", "guard", "bottom"),
    ("bottom_node", "nmosHV", 0.5, 0.45, 32.3, "bottom", "track_slow", "node"),
    ("switch", "nmosHV", 1.0, 0.5, 34.2, "node", "gate", "held"),
    # charge device and gate connect in the well on the top plate
    ("gate_connect", "pmosHV", 1.0, 0.5, 38.2, "top", "trackb_slow", "gate"),
    ("charge", "pmosHV", 1.0, 0.5, 40.1, "top", "track_slow", "boost"),
    # guard pull-up in the VSW well
    ("guard_p", "pmosHV", 0.5, 2.0, 44.5, "vsw", "gate", "guard"),
]
RAILS = {"vdda": (0.08, 14.9), "vss": (15.35, 36.9), "top": (37.9, 41.3), "vsw": (44.1, 47.6)}


def strip(name, side):
    """Centre x of a device's left or right source-drain strip."""
    _, _, w, l, x, *_ = next(entry for entry in DEVICES if entry[0] == name)
    return x + 0.15 if side == "left" else x + l + 0.53


def gate_of(name):
    _, _, w, l, x, *_ = next(entry for entry in DEVICES if entry[0] == name)
    return x + 0.34 + l / 2


def draw_hold_switch(layout):
    cell = layout.create_cell("hold_switch")
    points = {}

    def reach(net, x, metal=1):
        points.setdefault(net, []).append((x, metal))

    # DEVICES
    for name, kind, w, l, x, left, gate, right in DEVICES:
        place(cell, device(layout, kind, w=f"{w}u", l=f"{l}u", ng="1"), x, Y_TOP - w)
        strips = {strip(name, "left"): left, strip(name, "right"): right}
        gate_x = gate_of(name)
        # gate contact above the active
        rect(cell, "GatPoly", x + 0.34, Y_TOP, x + 0.34 + l, Y_PAD + 0.15)
        via(cell, "GatPoly", "Metal1", gate_x, Y_PAD)
        for strip_x, net in strips.items():
            if net in RAILS:
                wire(cell, "Metal1", [(strip_x, Y_TOP - w + 0.1), (strip_x, Y_RAIL)], STUB)
            elif net in TRACK:
                wire(cell, "Metal1", [(strip_x, Y_TOP - 0.1), (strip_x, TRACK[net])], STUB)
                reach(net, strip_x)
            if net == gate:
                # diode
                wire(cell, "Metal1", [(strip_x, Y_PAD), (gate_x, Y_PAD)], STUB)
        if gate in TRACK and gate not in strips.values():
            wire(cell, "Metal1", [(gate_x, Y_PAD), (gate_x, TRACK[gate])], STUB)
            reach(gate, gate_x)

    # STACK LINK
    # diode stack: top source, bottom drain and gate at the gate contacts' height
    source, drain = strip("stack_top", "right"), strip("stack_bottom", "left")
    wire(cell, "Metal1", [(source, Y_PAD), (gate_of("stack_bottom"), Y_PAD)], STUB)
    for x in (source, drain):
        wire(cell, "Metal1", [(x, Y_TOP - 0.1), (x, Y_PAD)], STUB)

    # NODE AND HELD
    # Both leave through the bottom edge on Metal2, away from the gate and its track.
    node_left, node_right, held_x = strip("bottom_node", "right"), strip("switch", "left"), strip("switch", "right")
    for strip_x, w in ((node_left, 0.5), (node_right, 1.0), (held_x, 1.0)):
        wire(cell, "Metal1", [(strip_x, Y_TOP - w + 0.1), (strip_x, 2.5)], STUB)
    wire(cell, "Metal1", [(node_left, 2.5), (node_right, 2.5)], 0.2)
    node_x = (node_left + node_right) / 2
    for x, net in ((node_x, "node"), (held_x, "held")):
        via(cell, "Metal1", "Metal2", x, 2.5)
        wire(cell, "Metal2", [(x, 2.5), (x, 0.12)], TRACK_WIDTH)
        port(cell, net, "Metal2", x - 0.12, 0.0, x + 0.12, 0.6)

    # RAILS AND TAPS
    for net, (x1, x2) in RAILS.items():
        rect(cell, "Metal1", x1, Y_RAIL - RAIL / 2, x2, Y_RAIL + RAIL / 2)
    for x in (12.0, 38.3, 45.9):
        place(cell, device(layout, "ntap1", w="1u", l="0.78u"), x, Y_RAIL - 0.39)
    for x in (16.3, 36.1):
        place(cell, device(layout, "ptap1", w="0.78u", l="0.78u"), x, Y_RAIL - 0.39)
    # one well for each body net, kept apart
    rect(cell, "NWell", 0.08, 0.09, 15.0, Y_TOP + 0.62)
    rect(cell, "NWell", 37.58, 0.09, 41.9, Y_TOP + 0.62)
    rect(cell, "NWell", 43.88, 0.09, 48.0, Y_TOP + 0.62)
    rect(cell, "ThickGateOx", 0.08, 0.09, 48.0, Y_TOP + 0.62)
    port(cell, "vdda", "Metal1", 0.08, Y_RAIL - RAIL / 2, 0.9, Y_RAIL + RAIL / 2)
    port(cell, "vss", "Metal1", 19.6, Y_RAIL - RAIL / 2, 20.4, Y_RAIL + RAIL / 2)
    port(cell, "vsw", "Metal1", 46.9, Y_RAIL - RAIL / 2, 47.6, Y_RAIL + RAIL / 2)

    # CAPACITORS
    # The column of small capacitors has its bottom plates on VSS, merged in Metal5.
    for name, size, x, y in (("trackb", 11.3, 0.6, 9.6), ("track", 8.0, 0.6, 22.4),
                             ("guard", 6.0, 0.6, 31.4), ("boost", 25.8, 15.5, 9.6)):
        place(cell, device(layout, "cmim", w=f"{size}u", l=f"{size}u"), x, y)
    # The small capacitors keep 1.5 um apart, since the kit's top plates come within 0.22 um
    # of the MIM edge (TM1.b). This strip joins the bottom plates across the gap.
    rect(cell, "Metal5", 0.0, 21.4, 9.2, 21.9)
    # top plates down to their tracks
    for x, y, tab, net in ((10.9, 23.0, (10.08, 20.0, 11.72, 23.0), "trackb_slow"),
                           (12.0, 27.0, (8.0, 26.18, 12.0, 27.82), "track_slow"),
                           (8.9, 34.3, (6.0, 33.48, 8.9, 35.12), "guard")):
        rect(cell, "TopMetal1", *tab)
        via(cell, "Metal3", "TopMetal1", x, y, 2, 2)
        wire(cell, "Metal3", [(x, y), (x, TRACK[net])], LINE)
        via(cell, "Metal2", "Metal3", x, TRACK[net])
        reach(net, x, 3)
    # column bottom plates to the VSS rail
    via(cell, "Metal4", "Metal5", 6.0, 9.4, 2, 2)
    wire(cell, "Metal4", [(6.0, 9.4), (15.7, 9.4), (15.7, Y_RAIL)], 0.6)
    via(cell, "Metal1", "Metal4", 15.7, Y_RAIL, 2, 2)
    # boost capacitor: bottom plate up from its track, top plate down to the top rail
    bottom_x = (strip("bottom_clear", "right") + strip("bottom_node", "left")) / 2
    via(cell, "Metal2", "Metal3", bottom_x, TRACK["bottom"])
    wire(cell, "Metal3", [(bottom_x, TRACK["bottom"]), (bottom_x, 9.4)], LINE)
    via(cell, "Metal3", "Metal5", bottom_x, 9.4, 2, 2)
    rect(cell, "TopMetal1", 39.36, 0.28, 41.0, 10.5)
    via(cell, "Metal1", "TopMetal1", 40.18, Y_RAIL, 2, 2)

    # RESISTORS
    # Turned to run along x, inputs at the left edge under the VSS plates.
    for name, y in (("track", 11.0), ("trackb", 13.0)):
        place(cell, device(layout, "rppd", w="0.5u", l="40u", b="0"), 40.8, y - 0.25, 90)
        port(cell, name, "Metal1", 0.37, y - 0.23, 0.67, y + 0.23)
    via(cell, "Metal1", "Metal3", 41.08, 13.0)
    rect(cell, "Metal2", 40.93, 12.75, 41.23, 13.25)
    wire(cell, "Metal3", [(41.08, 13.0), (41.08, TRACK["trackb_slow"])], LINE)
    via(cell, "Metal2", "Metal3", 41.08, TRACK["trackb_slow"])
    reach("trackb_slow", 41.08, 3)
    via(cell, "Metal1", "Metal2", 41.08, 11.0)
    wire(cell, "Metal2", [(41.08, 11.0), (40.0, 11.0)], TRACK_WIDTH)
    via(cell, "Metal2", "Metal3", 40.0, 11.0)
    wire(cell, "Metal3", [(40.0, 11.0), (40.0, TRACK["track_slow"])], LINE)
    via(cell, "Metal2", "Metal3", 40.0, TRACK["track_slow"])
    reach("track_slow", 40.0, 3)

    # TRACKS
    reach("bias", 0.12, 2)
    port(cell, "bias", "Metal2", 0.0, TRACK["bias"] - TRACK_WIDTH / 2, 0.6, TRACK["bias"] + TRACK_WIDTH / 2)
    for net, ends in points.items():
        for x, metal in ends:
            if metal == 1:
                via(cell, "Metal1", "Metal2", x, TRACK[net])
        xs = [x for x, _ in ends]
        wire(cell, "Metal2", [(min(xs), TRACK[net]), (max(xs), TRACK[net])], TRACK_WIDTH)
    return cell


# MAIN
def main():
    os.makedirs(OUT, exist_ok=True)
    for draw in (draw_ramp_source, draw_hold_switch, draw_reset_switch, draw_hold_capacitor):
        layout = pya.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        cell.flatten(True)
        layout.write(os.path.join(OUT, cell.name + ".gds"))


if __name__ == "__main__":
    main()
