# Drawn match-line word and replica line
import argparse
import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Row frame, um
# Every half bit is mirrored about both of its sides, so each side holds supply
# contacts that the neighbour shares.
BITS = 16
HALF = 3.2
BIT = 2 * HALF
HEIGHT = 5.1
VSS_RAIL = (0.0, 0.32)
VDD_RAIL = (4.74, 5.06)
ML_TRACK = (0.7, 0.9)
WL_POLY = (2.09, 2.22)

layout = pya.Layout()
layout.dbu = 0.001
ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
PSD = layout.layer(14, 0)
NWELL = layout.layer(31, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
LABELS = {METAL1: layout.layer(8, 25), METAL2: layout.layer(10, 25), METAL3: layout.layer(30, 25)}

devices = {}


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def device(kind, width, length="0.13u"):
    # Create each PCell variant once; the kit's PCells are run one at a time
    key = (kind, width, length)
    if key not in devices:
        devices[key] = layout.create_cell(kind, "SG13_dev", {"w": width, "l": length, "ng": "1"})
    return devices[key]


def place(cell, kind, width, x, y, mirror=False, rotate=False):
    # Put the device's Activ with its lower left corner at (x, y)
    pcell = device(kind, width)
    active = pya.Region(pcell.begin_shapes_rec(ACTIV)).bbox().to_dtype(layout.dbu)
    if rotate:
        transform = pya.DTrans(pya.DTrans.R90, x + active.height(), y)
    elif mirror:
        transform = pya.DTrans(pya.DTrans.M90, x + active.width(), y)
    else:
        transform = pya.DTrans(x, y)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), transform))


def contact(cell, x, y):
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def via1(cell, x, y, shift=0.0, pad=True):
    # Pads large enough for the minimum areas of Metal1 and Metal2
    box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL1, x - 0.13, y - 0.18, x + 0.13, y + 0.18)
    if pad:
        box(cell, METAL2, x - 0.15 + shift, y - 0.24, x + 0.15 + shift, y + 0.24)


def via2(cell, x, y):
    box(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    box(cell, METAL3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def poly_contact(cell, x, y):
    box(cell, POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    contact(cell, x, y)


# Periphery frame
NMOS_Y = 0.70
PMOS_TOP = 4.40
NWELL_Y = 3.55
ML_Y = sum(ML_TRACK) / 2
TRACKS = [1.6, 2.1, 2.6, 3.1, 3.6]

# Columns: x, nmos and pmos as (w, l, left pad, (gate, track), right pad), pmos shift
COLUMNS = [
    # M3, M4
    (1.00, ("0.3", "0.13", "VSS", ("ML", 2), "inv"), ("0.15", "0.5", "VDD", ("ML", 2), "inv"), 0.0),
    # M1, M2
    (2.65, ("0.5", "0.13", "VSS", ("MLP", 0), "ML"), ("0.45", "0.3", "VDD", ("g", 3), "ML"), -0.17),
    # M7, M5
    (3.70, ("0.15", "0.13", "inv", ("MLP", 0), "g"), ("0.15", "0.13", "inv", ("MLC", 4), "g"), 0.0),
    # M6
    (4.80, ("0.3", "0.13", "g", ("MLC", 4), "VSS"), None, 0.0),
    # MSN, MSP
    (5.85, ("0.15", "0.13", "VSS", ("ML", 0), "sense"), ("0.3", "0.13", "VDD", ("ML", 0), "sense"), 0.06),
    # MTN, MTP
    (6.95, ("0.15", "0.13", "sense", ("LE", 0), "latch"), ("0.15", "0.13", "sense", ("le_b", 2), "latch"), 0.0),
    # MEN, MEP
    (8.05, ("0.15", "0.13", "VSS", ("LE", 0), "le_b"), ("0.3", "0.13", "VDD", ("LE", 0), "le_b"), 0.06),
    # MFN2, MFP2
    (9.15, ("0.15", "0.13", "latch", ("le_b", 2), "hold_n"), ("0.15", "0.13", "latch", ("LE", 4), "hold_p"), 0.0),
    # MFN1, MFP1
    (10.25, ("0.15", "0.13", "hold_n", ("MLSO", 0), "VSS"), ("0.15", "0.13", "hold_p", ("MLSO", 0), "VDD"), 0.0),
    # MON, MOP
    (11.35, ("0.3", "0.13", "VSS", ("latch", 3), "MLSO"), ("0.45", "0.13", "VDD", ("latch", 3), "MLSO"), 0.0),
]
PAD_TRACK = {"inv": 1, "g": 3, "ML": 2, "sense": 1, "le_b": 2, "latch": 3, "MLSO": 0}
WORD_PERIPHERY = {
    "columns": COLUMNS,
    "pad_track": PAD_TRACK,
    "strips": {"MLP": (2.65 + 0.15, [0]), "MLC": (4.80 + 0.66, [4]), "LE": (8.05 + 0.15, [0, 4]),
               "MLSO": (11.35 + 0.66, [0], (1.3, 2.2))},
    "outputs": {"MLSO": 2.0},
    "width": 12.55,
    "charger": 2.65 + 0.66,
    "sense": 5.85 + 0.15,
}

# Replica controller on the word's frame: its charger, MLP and MLC strips sit where a word has
# them, and DETB leaves through the bottom edge only.
REPLICA_PERIPHERY = {
    "columns": [
        # M1, M2
        (2.65, ("0.5", "0.13", "VSS", ("MLP", 0), "ML"), ("0.45", "0.3", "VDD", ("g", 3), "ML"), -0.17),
        # M6, M5
        (5.31, ("0.3", "0.13", "VSS", ("MLC", 4), "g"), ("0.15", "0.13", "VDD", ("MLC", 4), "g"), -0.06),
        # MDN, MDP
        (8.75, ("0.6", "0.26", "VSS", ("ML", 2), "DETB"), ("0.3", "1.0", "VDD", ("ML", 2), "DETB"), 0.0),
    ],
    "pad_track": {"ML": 2, "g": 3, "DETB": 1},
    "strips": {"MLP": (2.65 + 0.15, [0]), "MLC": (5.31 + 0.15, [4]),
               "DETB": (8.75 + 1.53, [1], (0.0, TRACKS[1] + 0.3))},
    "outputs": {},
    "width": 12.55,
    "charger": 2.65 + 0.66,
    "sense": None,
}


def draw_periphery(layout, cell, x0, plan):
    """Draw the controller end of the row from `plan` into `cell`, in x >= x0; return (x_right, ports)"""
    segments = {}
    holds = {}

    def box(layer, left, bottom, right, top):
        cell.shapes(layer).insert(pya.DBox(left, bottom, right, top))

    def via1(x, y, tall=True):
        box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if tall:
            box(METAL1, x - 0.145, y - 0.18, x + 0.145, y + 0.18)
        else:
            box(METAL1, x - 0.145, y - 0.105, x + 0.145, y + 0.105)

    def via2(x, y):
        box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(METAL3, x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def metal2(x, bottom, top):
        box(METAL2, x - 0.1, bottom - 0.145, x + 0.1, top + 0.145)

    def gate_contact(x, y):
        box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def join(net, track, x):
        segments.setdefault((net, track), []).append(x)

    def bbox(variant, layer):
        return pya.Region(variant.begin_shapes_rec(layer)).bbox().to_dtype(layout.dbu)

    # Place one device
    def place(kind, w, l, x, top):
        variant = device(kind, w + "u", l + "u")
        activ = bbox(variant, ACTIV)
        y = NMOS_Y if top is None else top - activ.height()
        cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y)))
        pads = [p.bbox().to_dtype(layout.dbu).moved(x, y)
                for p in pya.Region(variant.begin_shapes_rec(METAL1)).each_merged()]
        pads.sort(key=lambda pad: pad.left)
        return bbox(variant, POLY).moved(x, y), pads, y, activ.height()

    # Connect one pad to a rail or to its track
    def pad(net, pad_box, via_y, nmos):
        if net in ("VSS", "VDD"):
            if nmos:
                box(METAL1, pad_box.left, 0.0, pad_box.right, pad_box.top)
            else:
                box(METAL1, pad_box.left, pad_box.bottom, pad_box.right, HEIGHT - 0.04)
            return
        if net.startswith("hold"):
            holds.setdefault(net, []).append(pad_box)
            return
        x = pad_box.center().x
        via1(x, via_y)
        track = TRACKS[plan["pad_track"][net]]
        metal2(x, min(via_y, track), max(via_y, track))
        via1(x, track, tall=False)
        join(net, plan["pad_track"][net], x)

    # Draw the devices and their local wiring
    for offset, nmos, pmos, shift in plan["columns"]:
        x = x0 + offset
        gates = {}
        for spec, top in ((nmos, None), (pmos, PMOS_TOP)):
            if spec is None:
                continue
            w, l, left, gate, right = spec
            kind = "nmos" if top is None else "pmos"
            poly, pads, y, height = place(kind, w, l, x + (0.0 if top is None else shift), top)

            # Keep nmos pad vias at the top of the pad, clear of the Via2 under the charger drain.
            via_y = y + height - 0.15 if top is None else y + 0.15
            pad(left, pads[0], via_y, top is None)
            pad(right, pads[1], via_y, top is None)
            gates[kind] = (gate, poly)

        # Tie the gates to their track contacts
        nmos_gate, pmos_gate = gates.get("nmos"), gates.get("pmos")
        if pmos_gate and nmos_gate[0] == pmos_gate[0]:
            (net, track), lower = nmos_gate
            upper = pmos_gate[1]
            box(POLY, min(lower.left, upper.left), lower.top, max(lower.right, upper.right), upper.bottom)
            gate_contact(lower.center().x, TRACKS[track])
            join(net, track, lower.center().x)
            continue
        for kind, gate in gates.items():
            (net, track), poly = gate
            y = TRACKS[track]
            if kind == "nmos":
                box(POLY, poly.left, poly.top, poly.right, y)
            else:
                box(POLY, poly.left, y, poly.right, poly.bottom)
            gate_contact(poly.center().x, y)
            join(net, track, poly.center().x)

    # Bridge the feedback stacks at pad level
    for first, second in holds.values():
        box(METAL1, first.left, first.bottom, second.right, first.top)

    # Port strips, full height unless limited
    ports = {}
    x_right = x0 + plan["width"]
    for net, (offset, tracks, *extent) in plan["strips"].items():
        x = x0 + offset
        bottom, top = extent[0] if extent else (0.0, HEIGHT)
        box(METAL2, x - 0.1, bottom, x + 0.1, top)
        for track in tracks:
            via1(x, TRACKS[track], tall=False)
            join(net, track, x)
        ports[net] = (METAL2, round(x, 3), round((bottom + top) / 2 if extent else HEIGHT - 0.3, 3))

    # Outputs leave on Metal3 through the right edge
    for net, y in plan["outputs"].items():
        x = x0 + plan["strips"][net][0]
        box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(METAL3, x - 0.145, y - 0.12, x_right, y + 0.12)
        ports[net] = (METAL3, round(x_right - 0.1, 3), y)

    # Match line on Metal3, dropping to the charger drains and, in a word, the sense inverter
    charger = x0 + plan["charger"]
    end = charger if plan["sense"] is None else x0 + plan["sense"]
    box(METAL3, x0, ML_Y - 0.1, end + 0.145, ML_Y + 0.1)
    via2(charger, ML_Y)
    metal2(charger, ML_Y, NMOS_Y + 0.35)
    if plan["sense"] is not None:
        via2(end, ML_Y)
        metal2(end, ML_Y, TRACKS[0])
        via1(end, TRACKS[0], tall=False)
        join("ML", 0, end)
    ports["ML"] = (METAL3, x0 + 0.2, ML_Y)

    # Horizontal tracks on Metal1
    for (net, track), xs in segments.items():
        y = TRACKS[track]
        box(METAL1, min(xs) - 0.145, y - 0.105, max(xs) + 0.145, y + 0.105)

    # Rails and well ties
    box(METAL1, x0, 0.0, x_right, 0.32)
    box(METAL1, x0, HEIGHT - 0.36, x_right, HEIGHT - 0.04)

    # The ties sit on the same centre lines as the cells' own (0.11 and 4.92 um), so that rows
    # mirrored about those lines overlay their ties exactly.
    box(NWELL, x0 + 0.65, NWELL_Y, x_right, 5.32)
    box(ACTIV, x0 + 0.6, -0.04, x_right - 0.1, 0.26)
    box(PSD, x0 + 0.57, -0.07, x_right - 0.07, 0.29)
    box(ACTIV, x0 + 0.89, 4.77, x_right - 0.24, 5.07)
    x = x0 + 0.7
    while x + 0.33 < x_right:
        box(CONT, x, 0.03, x + 0.16, 0.19)
        if x > x0 + 0.95 and x + 0.47 < x_right:
            box(CONT, x, 4.84, x + 0.16, 5.0)
        x += 0.4
    ports["VSS"] = (METAL1, x0 + 0.2, 0.16)
    ports["VDD"] = (METAL1, x0 + 0.2, round(HEIGHT - 0.2, 3))
    return x_right, ports



def draw_half(name, replica):
    # One SRAM bit and its compare stack, the true node on the left
    half = layout.create_cell(name + "_half")

    # Cross-coupled inverters, sources on the cell sides
    left, right = 0.11, HALF - 0.11 - 0.87
    place(half, "pmos", "0.15u", left, 4.07)
    place(half, "nmos", "0.2u", left, 2.85)
    place(half, "pmos", "0.15u", right, 4.07, mirror=True)
    place(half, "nmos", "0.2u", right, 2.85, mirror=True)
    box(half, POLY, left + 0.37, 3.28, left + 0.5, 3.965)
    box(half, POLY, right + 0.37, 3.28, right + 0.5, 3.965)

    # Cross-couple in the gap: each gate runs under the other's drain strap
    box(half, POLY, left + 0.37, 3.22, 1.93, 3.52)
    contact(half, 1.78, 3.37)
    box(half, METAL1, 1.65, 3.29, right + 0.23, 3.45)
    box(half, POLY, 1.27, 3.70, right + 0.5, 4.00)
    contact(half, 1.42, 3.85)
    box(half, METAL1, left + 0.64, 3.77, 1.55, 3.93)

    # Drain straps; in a word the true node runs on down to the compare gate
    box(half, METAL1, left + 0.64, 2.33 if replica else 1.20, left + 0.80, 4.35)
    box(half, METAL1, right + 0.07, 2.33, right + 0.23, 4.35)

    # Supply straps on the sides
    box(half, METAL1, 0.0, VSS_RAIL[0], 0.34, 3.13)
    box(half, METAL1, 0.0, 4.09, 0.34, VDD_RAIL[1])
    box(half, METAL1, HALF - 0.34, VSS_RAIL[0], HALF, 3.13)
    box(half, METAL1, HALF - 0.34, 4.09, HALF, VDD_RAIL[1])

    # Access devices on the word-line poly
    access_true, access_false = 1.10, right
    place(half, "nmos", "0.3u", access_true, 1.75, rotate=True)
    place(half, "nmos", "0.3u", access_false, 1.75, rotate=True)
    box(half, POLY, 0.0, WL_POLY[0], HALF, WL_POLY[1])
    box(half, METAL1, left + 0.64, 2.33, access_true + 0.3, 2.49)
    box(half, METAL1, access_true, 1.78, access_true + 0.3, 2.02)
    box(half, METAL1, access_false, 1.78, access_false + 0.3, 2.02)

    # Compare stack: data device to VSS, search device to the match line
    data, search = 0.45, 1.47
    place(half, "nmos", "0.4u", data, 0.6)
    place(half, "nmos", "0.4u", search, 0.6)
    box(half, METAL1, data + 0.07, VSS_RAIL[1] - 0.01, data + 0.23, 1.0)
    box(half, METAL1, data + 0.58, 0.72, search + 0.23, 0.88)
    box(half, POLY, data + 0.34, 1.0, data + 0.47, 1.18)
    poly_contact(half, left + 0.72, 1.33)
    box(half, POLY, data + 0.34, 1.18, left + 0.87, 1.48)
    if replica:
        # Tie the data gate across to the VSS side strap. A tie down the source pad would run
        # for over 1 um at 0.18 um beside the wide strap, against 0.22 um (M1.e).
        box(half, METAL1, 0.0, 1.20, left + 0.80, 1.46)
    box(half, POLY, search + 0.34, 1.0, search + 0.47, 1.18)
    poly_contact(half, search + 0.405, 1.33)
    box(half, METAL1, search + 0.275, 1.20, search + 0.535, 1.56)
    box(half, METAL1, search + 0.555, 0.6, search + 0.765, 1.0)

    # Columns: bitlines and search line on Metal3, match line on Metal2
    columns = {"BL": access_true + 0.15, "SL": search + 0.405, "BLB": access_false + 0.15}
    for name, x in columns.items():
        y = 1.9 if name != "SL" else 1.40
        via1(half, x, y, shift=-0.05 if name == "SL" else 0.0)
        via2(half, x, y)
        box(half, METAL3, x - 0.1, 0.0, x + 0.1, HEIGHT)
    via1(half, search + 0.66, 0.8, pad=False)
    box(half, METAL2, 0.0, ML_TRACK[0], HALF, ML_TRACK[1])
    return half, columns


def draw_bit(half, name):
    # Two halves, the second mirrored: the compare stacks are drawn alike
    bit = layout.create_cell(name + "_bit")
    bit.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(0, 0)))
    bit.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90, BIT, 0)))
    return bit


def draw_row(top, length):
    # Rails, ties and wells along the row
    box(top, METAL1, 0.0, VSS_RAIL[0], length, VSS_RAIL[1])
    box(top, METAL1, 0.0, VDD_RAIL[0], length, VDD_RAIL[1])
    box(top, ACTIV, 0.0, -0.04, length, 0.26)
    box(top, PSD, -0.03, -0.07, length + 0.03, 0.29)
    box(top, ACTIV, 0.0, 4.77, length, 5.07)
    box(top, NWELL, -0.31, 3.76, length + 0.31, 5.32)
    pitch = 0.4
    for index in range(int((length - 0.2) / pitch) + 1):
        contact(top, 0.18 + index * pitch, 0.11)
        contact(top, 0.18 + index * pitch, 4.92)


def label(top, layer, name, x, y):
    top.shapes(LABELS[layer]).insert(pya.DText(name, x, y))


def draw_word(replica, labels=True):
    """Draw the word, or the replica line, as a cell; return it with its pin places"""
    name = "tcam_replica" if replica else "tcam_word"
    plan = REPLICA_PERIPHERY if replica else WORD_PERIPHERY
    pins = ["WL", "VDDC", "VSS", "VDD", "MLP", "MLC"] + (["DETB"] if replica else ["LE", "MLSO"])

    half, columns = draw_half(name, replica)
    bit = draw_bit(half, name)
    top = layout.create_cell(name)
    places = {}

    # Bit 0 next to the controller, on the right
    for index in range(BITS):
        x = (BITS - 1 - index) * BIT
        top.insert(pya.DCellInstArray(bit.cell_index(), pya.DTrans(x, 0)))
        places[f"SL_{index}"] = (METAL3, x + columns["SL"], 2.6)
        places[f"SLB_{index}"] = (METAL3, x + BIT - columns["SL"], 2.6)
        places[f"BL1_{index}"] = (METAL3, x + columns["BL"], 2.6)
        places[f"BL1B_{index}"] = (METAL3, x + columns["BLB"], 2.6)
        places[f"BL2_{index}"] = (METAL3, x + BIT - columns["BL"], 2.6)
        places[f"BL2B_{index}"] = (METAL3, x + BIT - columns["BLB"], 2.6)
    length = BITS * BIT
    draw_row(top, length)

    # Word-line poly contacted to Metal1 past bit 15
    box(top, POLY, -0.6, WL_POLY[0], 0.0, WL_POLY[1])
    poly_contact(top, -0.45, 2.155)
    box(top, METAL1, -0.58, 1.97, -0.32, 2.34)
    places["WL"] = (METAL1, -0.45, 2.155)
    places["VDDC"] = (METAL1, 1.0, 4.9)
    places["VSS"] = (METAL1, 1.0, 0.16)

    # Controller and sense amplifier past bit 0, the match line climbing to Metal3 at the gap.
    # The cells' well is on VDDC and the controller's on VDD, so the two wells stand 1.8 um apart (NW.b1).
    start = length + 1.5
    box(top, METAL1, length, VSS_RAIL[0], start, VSS_RAIL[1])
    box(top, METAL2, length, ML_TRACK[0], start + 0.35, ML_TRACK[1])
    via2(top, start + 0.2, sum(ML_TRACK) / 2)
    _, ports = draw_periphery(layout, top, start, plan)
    places.update({pin: ports[pin] for pin in pins if pin in ports})

    if labels:
        for pin in [name for name in places if name.startswith(("SL", "BL"))] + pins:
            label(top, *places[pin][:1], pin, *places[pin][1:])
    return top, places


def main():
    parser = argparse.ArgumentParser(description="Draw the match-line word, or its replica line")
    parser.add_argument("--replica", action="store_true",
                        help="data gates on VSS and the replica controller, into tcam_replica.gds")
    replica = parser.parse_args().replica
    top, _ = draw_word(replica)

    os.makedirs("build/layout", exist_ok=True)
    gds = f"build/layout/{top.name}.gds"
    layout.write(gds)
    print(f"wrote {gds}")
    if not replica:
        picture(gds, "doc/tcam_word.png", top.dbbox())


def picture(gds, png, frame):
    # Render the controller end of the row: bits 1 and 0, controller and sense amplifier
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_box(pya.DBox((BITS - 2) * BIT, frame.bottom - 0.3, frame.right + 0.3, frame.top + 0.3))
    view.save_image(png, 1400, 420)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
