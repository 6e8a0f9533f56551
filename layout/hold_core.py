import os
import sys
from pathlib import Path

KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KLAYOUT), str(KLAYOUT / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "SG13_dev"

# LAYERS
GATPOLY = (5, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
NAMES = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1", 0: "GatPoly"}
LABEL = 25


# HELPERS
def layer(layout, pair):
    return layout.layer(*pair)


def place(layout, cell, device, params, x, y, rotation=0):
    """Place one PCell of the kit with its origin at (x, y) um, turned by rotation quarter turns."""
    variant = layout.create_cell(device, LIBRARY, params)
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(rotation, False, x, y)))
    return variant


def box(layout, cell, pair, x1, y1, x2, y2):
    cell.shapes(layer(layout, pair)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(layout, cell, metal, points, width):
    """A Manhattan wire through points, square ends half a width past the first and last."""
    path = pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    cell.shapes(layer(layout, METAL[metal])).insert(path.polygon())


def via(layout, cell, bottom, top, x, y, columns=1, rows=1):
    """The kit's via stack from metal bottom to metal top centred at (x, y); 0 is GatPoly."""
    params = {"b_layer": NAMES[bottom], "t_layer": NAMES[top], "vn_columns": columns, "vn_rows": rows}
    place(layout, cell, "via_stack", params, x, y)


def label(layout, cell, metal, text, x, y):
    cell.shapes(layout.layer(METAL[metal][0], LABEL)).insert(pya.DText(text, x, y))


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
    # boost reference and guard pull-up in the VDDA well
    ("bias", "pmosHV", 2.0, 4.0, 0.7, "vdda", "bias", "bias"),
    ("copy", "pmosHV", 2.0, 4.0, 6.2, "vdda", "bias", "boost"),
    ("guard_p", "pmosHV", 0.5, 2.0, 11.7, "vdda", "gate", "guard"),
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
]
RAILS = {"vdda": (0.08, 14.9), "vss": (15.35, 36.9), "top": (37.9, 41.3)}


def strip(name, side):
    """Centre x of a device's left or right source-drain strip."""
    _, _, w, l, x, *_ = next(device for device in DEVICES if device[0] == name)
    return x + 0.15 if side == "left" else x + l + 0.53


def gate_of(name):
    _, _, w, l, x, *_ = next(device for device in DEVICES if device[0] == name)
    return x + 0.34 + l / 2


def draw_hold_switch(layout):
    cell = layout.create_cell("hold_switch")
    points = {}

    def reach(net, x, metal=1):
        points.setdefault(net, []).append((x, metal))

    # DEVICES
    for name, device, w, l, x, left, gate, right in DEVICES:
        place(layout, cell, device, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, Y_TOP - w)
        strips = {strip(name, "left"): left, strip(name, "right"): right}
        gate_x = gate_of(name)
        # gate contact above the active
        box(layout, cell, GATPOLY, x + 0.34, Y_TOP, x + 0.34 + l, Y_PAD + 0.15)
        via(layout, cell, 0, 1, gate_x, Y_PAD)
        for strip_x, net in strips.items():
            if net in RAILS:
                wire(layout, cell, 1, [(strip_x, Y_TOP - w + 0.1), (strip_x, Y_RAIL)], STUB)
            elif net in TRACK:
                wire(layout, cell, 1, [(strip_x, Y_TOP - 0.1), (strip_x, TRACK[net])], STUB)
                reach(net, strip_x)
            if net == gate:
                # diode
                wire(layout, cell, 1, [(strip_x, Y_PAD), (gate_x, Y_PAD)], STUB)
        if gate in TRACK and gate not in strips.values():
            wire(layout, cell, 1, [(gate_x, Y_PAD), (gate_x, TRACK[gate])], STUB)
            reach(gate, gate_x)

    # STACK LINK
    # diode stack: top source, bottom drain and gate at the gate contacts' height
    source, drain = strip("stack_top", "right"), strip("stack_bottom", "left")
    wire(layout, cell, 1, [(source, Y_PAD), (gate_of("stack_bottom"), Y_PAD)], STUB)
    for x in (source, drain):
        wire(layout, cell, 1, [(x, Y_TOP - 0.1), (x, Y_PAD)], STUB)

    # NODE AND HELD
    # Both leave through the bottom edge on Metal2, away from the gate and its track.
    node_left, node_right, held_x = strip("bottom_node", "right"), strip("switch", "left"), strip("switch", "right")
    for strip_x, w in ((node_left, 0.5), (node_right, 1.0), (held_x, 1.0)):
        wire(layout, cell, 1, [(strip_x, Y_TOP - w + 0.1), (strip_x, 2.5)], STUB)
    wire(layout, cell, 1, [(node_left, 2.5), (node_right, 2.5)], 0.2)
    node_x = (node_left + node_right) / 2
    for x, net in ((node_x, "node"), (held_x, "held")):
        via(layout, cell, 1, 2, x, 2.5)
        wire(layout, cell, 2, [(x, 2.5), (x, 0.12)], TRACK_WIDTH)
        label(layout, cell, 2, net, x, 0.3)

    # RAILS AND TAPS
    for net, (x1, x2) in RAILS.items():
        box(layout, cell, METAL[1], x1, Y_RAIL - RAIL / 2, x2, Y_RAIL + RAIL / 2)
    for x in (12.0, 38.3):
        place(layout, cell, "ntap1", {"w": "1u", "l": "0.78u"}, x, Y_RAIL - 0.39)
    for x in (16.3, 36.1):
        place(layout, cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, x, Y_RAIL - 0.39)
    # one well for each body net, kept apart
    box(layout, cell, NWELL, 0.08, 0.09, 15.0, Y_TOP + 0.62)
    box(layout, cell, NWELL, 37.58, 0.09, 41.9, Y_TOP + 0.62)
    box(layout, cell, THICKGATEOX, 0.08, 0.09, 41.9, Y_TOP + 0.62)
    label(layout, cell, 1, "vdda", 0.4, Y_RAIL)
    label(layout, cell, 1, "vss", 20.0, Y_RAIL)

    # CAPACITORS
    # The column of small capacitors has its bottom plates on VSS, merged in Metal5.
    for name, size, x, y in (("trackb", 11.3, 0.6, 9.6), ("track", 8.0, 0.6, 22.4),
                             ("guard", 6.0, 0.6, 31.4), ("boost", 25.8, 15.5, 9.6)):
        place(layout, cell, "cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
    # The small capacitors keep 1.5 um apart, since the kit's top plates come within 0.22 um
    # of the MIM edge (TM1.b). This strip joins the bottom plates across the gap.
    box(layout, cell, METAL[5], 0.0, 21.4, 9.2, 21.9)
    # top plates down to their tracks
    for x, y, tab, net in ((10.9, 23.0, (10.08, 20.0, 11.72, 23.0), "trackb_slow"),
                           (12.0, 27.0, (8.0, 26.18, 12.0, 27.82), "track_slow"),
                           (8.9, 34.3, (6.0, 33.48, 8.9, 35.12), "guard")):
        box(layout, cell, METAL[6], *tab)
        via(layout, cell, 3, 6, x, y, 2, 2)
        wire(layout, cell, 3, [(x, y), (x, TRACK[net])], LINE)
        via(layout, cell, 2, 3, x, TRACK[net])
        reach(net, x, 3)
    # column bottom plates to the VSS rail
    via(layout, cell, 4, 5, 6.0, 9.4, 2, 2)
    wire(layout, cell, 4, [(6.0, 9.4), (15.7, 9.4), (15.7, Y_RAIL)], 0.6)
    via(layout, cell, 1, 4, 15.7, Y_RAIL, 2, 2)
    # boost capacitor: bottom plate up from its track, top plate down to the top rail
    bottom_x = (strip("bottom_clear", "right") + strip("bottom_node", "left")) / 2
    via(layout, cell, 2, 3, bottom_x, TRACK["bottom"])
    wire(layout, cell, 3, [(bottom_x, TRACK["bottom"]), (bottom_x, 9.4)], LINE)
    via(layout, cell, 3, 5, bottom_x, 9.4, 2, 2)
    box(layout, cell, METAL[6], 39.36, 0.28, 41.0, 10.5)
    via(layout, cell, 1, 6, 40.18, Y_RAIL, 2, 2)

    # RESISTORS
    # Turned to run along x, inputs at the left edge under the VSS plates.
    for name, y in (("track", 11.0), ("trackb", 13.0)):
        place(layout, cell, "rppd", {"w": "0.5u", "l": "40u", "b": "0"}, 40.8, y - 0.25, 1)
        label(layout, cell, 1, name, 0.52, y)
    via(layout, cell, 1, 3, 41.08, 13.0)
    box(layout, cell, METAL[2], 40.93, 12.75, 41.23, 13.25)
    wire(layout, cell, 3, [(41.08, 13.0), (41.08, TRACK["trackb_slow"])], LINE)
    via(layout, cell, 2, 3, 41.08, TRACK["trackb_slow"])
    reach("trackb_slow", 41.08, 3)
    via(layout, cell, 1, 2, 41.08, 11.0)
    wire(layout, cell, 2, [(41.08, 11.0), (40.0, 11.0)], TRACK_WIDTH)
    via(layout, cell, 2, 3, 40.0, 11.0)
    wire(layout, cell, 3, [(40.0, 11.0), (40.0, TRACK["track_slow"])], LINE)
    via(layout, cell, 2, 3, 40.0, TRACK["track_slow"])
    reach("track_slow", 40.0, 3)

    # TRACKS
    reach("bias", 0.12, 2)
    label(layout, cell, 2, "bias", 0.3, TRACK["bias"])
    for net, ends in points.items():
        for x, metal in ends:
            if metal == 1:
                via(layout, cell, 1, 2, x, TRACK[net])
        xs = [x for x, _ in ends]
        wire(layout, cell, 2, [(min(xs), TRACK[net]), (max(xs), TRACK[net])], TRACK_WIDTH)
    return cell


# MAIN
def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = draw_hold_switch(layout)
    folder = ROOT / "build/gds"
    folder.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.add_cell(cell.cell_index())
    layout.write(str(folder / "hold_switch.gds"), options)


if __name__ == "__main__":
    main()
