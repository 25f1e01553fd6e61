# Drawn TCAM array
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tcam_word as word  # noqa: E402
import tcam_column as column  # noqa: E402
from tcam_word import layout, pya, METAL1, VIA1, METAL2, VIA2, METAL3, NWELL  # noqa: E402

VIA3 = layout.layer(49, 0)
METAL4 = layout.layer(50, 0)
TEXT = {METAL1: layout.layer(8, 25), METAL2: layout.layer(10, 25), METAL3: layout.layer(30, 25),
        METAL4: layout.layer(50, 25)}
KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_stdcell"

# Stack frame, um
# Rows alternate in orientation, so each pair shares its VDDC rail and neighbouring pairs their
# VSS rail. Row 0 is the replica, row k + 1 is word k.
WORDS = 16
VSS_CENTRE = 0.11
VDDC_CENTRE = 4.92
PAIR = 2 * (VDDC_CENTRE - VSS_CENTRE)
BITS_END = word.BITS * word.BIT
PERIPHERY = BITS_END + 1.5
ROW_END = PERIPHERY + 12.55
CELL_HEIGHT = 3.78

# Left edge: word-line gates, then the supply straps beside the rows
GATE_X = -5.0
VDD_LEFT = -5.9
ISOB_LEFT = GATE_X + 0.975
VSS_LEFT = -1.6
VDDC_LEFT = -1.0
EDGE_LEFT = -6.6

# Bit columns below the rows: search-line and write drivers, bit i under bit i of every word
# The columns stand 0.3 um below the replica row, so that a dummy match line fits between them
COLUMN_TOP = -0.3
COLUMN_BOTTOM = COLUMN_TOP - column.HEIGHT
VSL_BUS = 1.2        # Metal4 over the columns: the sixteen SL stages draw their charge from it at once
ISOB_RUN = COLUMN_TOP - 3.0  # ISOB's Metal4 run to the left edge, below the VSL bus


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layer, name, x, y):
    cell.shapes(TEXT[layer]).insert(pya.DText(name, x, y))


def via(cell, lower, x, y, pads="both"):
    """One via from metal `lower` (1 to 3) to the metal above, with pads long enough for the
    minimum metal area. A via onto a standard cell's pin takes the pin as its lower pad, and one
    on a riser and a channel track needs no pad at all."""
    cut, bottom, top = {1: (VIA1, METAL1, METAL2), 2: (VIA2, METAL2, METAL3), 3: (VIA3, METAL3, METAL4)}[lower]
    box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if pads in ("both", "lower"):
        box(cell, bottom, x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    if pads in ("both", "upper"):
        box(cell, top, x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def vertical(cell, layer, x, y1, y2):
    box(cell, layer, x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.145)


def horizontal(cell, layer, y, x1, x2):
    box(cell, layer, min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


# Kit standard cells
_kit = {}


def kit_cell(name):
    """The kit's own layout of a standard cell, without its labels"""
    if name not in _kit:
        if "library" not in _kit:
            library = pya.Layout()
            library.read(KIT + "/gds/sg13g2_stdcell.gds")
            _kit["library"] = library
        cell = layout.create_cell(name)
        cell.copy_tree(_kit["library"].cell(name))

        # Drop the pin texts: once flattened, every copy would lend its nets the same names.
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(index).erase(shape)
        _kit[name] = cell
    return _kit[name]


def row_transform(row):
    if row % 2 == 0:
        return pya.DTrans(pya.DVector(0, (row // 2) * PAIR))
    return pya.DTrans(pya.DTrans.M0, 0, (row // 2) * PAIR + 2 * VDDC_CENTRE)


def row_y(row, y):
    return (row_transform(row) * pya.DPoint(0, y)).y


def draw_stack(top, word_cell, replica_cell, places):
    """Tile the replica and the sixteen words; return the y of each row's VSS and VDDC rail"""
    rails = {"VSS": set(), "VDDC": set()}
    for row in range(WORDS + 1):
        cell = replica_cell if row == 0 else word_cell
        top.insert(pya.DCellInstArray(cell.cell_index(), row_transform(row)))
        rails["VSS"].add(round(row_y(row, VSS_CENTRE), 3))
        rails["VDDC"].add(round(row_y(row, VDDC_CENTRE), 3))

    # LE passes through the replica row to reach word 0
    x = PERIPHERY + word.WORD_PERIPHERY["strips"]["LE"][0]
    box(top, METAL2, x - 0.1, 0.0, x + 0.1, word.HEIGHT)

    # The replica's word line is held at VSS
    box(top, METAL1, -0.58, 0.0, -0.32, 2.34)
    return {net: sorted(ys) for net, ys in rails.items()}


def draw_word_line_gates(top, places):
    """One AND gate a word at the word line's contact, its output on a Metal1 track"""
    gate = kit_cell("sg13g2_and2_1")
    for index in range(WORDS):
        row = index + 1
        mirrored = row % 2 == 1
        origin = row_y(row, VSS_CENTRE)
        trans = pya.DTrans(pya.DTrans.M0 if mirrored else pya.DTrans.R0, GATE_X, origin)
        top.insert(pya.DCellInstArray(gate.cell_index(), trans))
        sign = -1 if mirrored else 1

        # Output straight across to the contact
        wl = row_y(row, places["WL"][2])
        box(top, METAL1, GATE_X + 2.04, wl - 0.105, -0.45, wl + 0.105)

        # ISOB from the strap, WLI out on Metal3 to the left edge
        via(top, 1, ISOB_LEFT, origin + sign * 1.65, pads="upper")
        a = (GATE_X + 0.44, origin + sign * 0.68)
        via(top, 1, *a, pads="upper")
        via(top, 2, *a)
        horizontal(top, METAL3, a[1], EDGE_LEFT, a[0])
        label(top, METAL3, f"WLI_{index}", EDGE_LEFT + 0.15, a[1])

        # Gate VDD to the left strap
        vdd = origin + sign * CELL_HEIGHT
        box(top, METAL1, VDD_LEFT - 0.3, vdd - 0.22, GATE_X, vdd + 0.22)
        via(top, 1, VDD_LEFT, vdd)


def draw_left_straps(top, rails, bottom):
    """Straps beside the rows: VSS and VDDC tied to every row, VDD and ISOB to the gates"""
    top_y = row_y(WORDS, VDDC_CENTRE) + 0.5
    for y in rails["VSS"]:
        left = GATE_X + 2.4 if y > 1.0 else VSS_LEFT - 0.3
        box(top, METAL1, left, y - 0.22, 0.0, y + 0.22)
        via(top, 1, VSS_LEFT, y)
    for y in rails["VDDC"]:
        box(top, METAL1, VDDC_LEFT - 0.25, y - 0.16, 0.0, y + 0.16)
        via(top, 1, VDDC_LEFT, y)
    vertical(top, METAL2, VSS_LEFT, bottom, max(rails["VSS"]))
    vertical(top, METAL2, VDDC_LEFT, min(rails["VDDC"]), max(rails["VDDC"]))
    vertical(top, METAL2, VDD_LEFT, bottom, top_y - 0.5)
    label(top, METAL2, "VDDC", VDDC_LEFT, min(rails["VDDC"]))
    label(top, METAL2, "VSS", VSS_LEFT, min(rails["VSS"]))
    label(top, METAL2, "VDD", VDD_LEFT, top_y - 1.0)


def draw_columns(top, bottom, exits, track_y):
    """Sixteen bit columns under the rows, their supplies to the straps and their inputs to the bottom"""
    cell, pins = column.draw_column(layout)
    for index in range(word.BITS):
        x = (word.BITS - 1 - index) * word.BIT
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, COLUMN_BOTTOM)))
        # KEY, D1 and D2 down to the bottom edge on Metal2
        for pin in ("KEY", "D1", "D2"):
            _, px, py = pins[pin]
            box(top, METAL2, x + px - 0.1, bottom, x + px + 0.1, COLUMN_BOTTOM + 0.3)
            label(top, METAL2, f"{pin}_{index}", x + px, bottom + 0.2)

    def at(pin):
        return COLUMN_BOTTOM + pins[pin][2]

    # Outputs up across the gap to the replica row's Metal3
    for index in range(word.BITS):
        for name in column.OUTPUTS:
            x = (word.BITS - 1 - index) * word.BIT + pins[name][1]
            box(top, METAL3, x - 0.1, COLUMN_TOP - 0.2, x + 0.1, 0.2)

    # Supply rails to the left straps: both VSS rails to the VSS strap, both VDD rails to VDD
    for rail, strap in (("VSS0", VSS_LEFT), ("VSS2", VSS_LEFT), ("VDD1", VDD_LEFT), ("VDD3", VDD_LEFT)):
        _, low, high = getattr(column, rail)
        box(top, METAL1, strap - 0.3, COLUMN_BOTTOM + low, 0.0, COLUMN_BOTTOM + high)
        via(top, 1, strap, COLUMN_BOTTOM + (low + high) / 2)

    # SE and WE from the gate block's channel: down on Metal2, then onto the columns' Metal1 tracks
    for net, track in (("se", column.S_TRACKS["SE"]), ("we", column.W2_TRACKS["WE"])):
        x, y = exits[net], COLUMN_BOTTOM + track
        vertical(top, METAL2, x, y, track_y[net])
        via(top, 2, x, track_y[net], pads="none")
        via(top, 1, x, y)
        horizontal(top, METAL1, y, BITS_END - 0.2, x)

    # VSL: the columns' Metal2 track strapped to a Metal4 bus at every column edge but the last,
    # whose Metal3 would meet the channel
    y = at("VSL")
    box(top, METAL4, -0.5, y - VSL_BUS / 2, BITS_END - 2.0, y + VSL_BUS / 2)
    box(top, METAL2, -0.3, y - 0.15, 0.0, y + 0.15)
    for index in range(word.BITS):
        x = index * word.BIT
        via(top, 2, x, y, pads="upper")
        via(top, 3, x, y, pads="none")
    label(top, METAL4, "VSL", 0.0, y)
    return {"VSS": COLUMN_BOTTOM + column.VSS0[0], "VDD": COLUMN_BOTTOM + column.VDD3[0]}


def draw_dummy_match_line(top):
    """A Metal2 line on VSS below the replica row, where a word's neighbour across the shared VSS
    rail has its match line: the replica's line is then bordered like a word's whose neighbour
    is a missing line. It runs along the bits and joins the VSS strap."""
    low, high = 2 * VSS_CENTRE - word.ML_TRACK[1], 2 * VSS_CENTRE - word.ML_TRACK[0]
    box(top, METAL2, VSS_LEFT - 0.1, low, BITS_END, high)


def draw_right_straps(top, rails, x, bottom, places):
    """Straps past the controllers: VDD and VSS of every row, and the MLSO outputs"""
    vdd, vss = x, x + 0.6
    for y in rails["VSS"]:
        box(top, METAL1, ROW_END, y - 0.16, vss + 0.3, y + 0.16)
        via(top, 1, vss, y)
    for y in rails["VDDC"]:
        box(top, METAL1, ROW_END, y - 0.16, vdd + 0.3, y + 0.16)
        via(top, 1, vdd, y)
    vertical(top, METAL2, vdd, bottom, max(rails["VDDC"]))
    vertical(top, METAL2, vss, bottom, max(rails["VSS"]))

    # MLSO leaves each word on Metal3 through the right edge
    for index in range(WORDS):
        y = row_y(index + 1, places["MLSO"][2])
        box(top, METAL3, ROW_END - 0.2, y - 0.12, vss + 1.0, y + 0.12)
        label(top, METAL3, f"MLSO_{index}", vss + 0.85, y)
    return vss + 1.0


# Phase, isolation and window gates: (instance, cell, {pin: net}), left to right
GATES = [
    ("iso_b", "sg13g2_nor2b_1", {"A": "SLEEP", "B_N": "RST_N", "Y": "ISOB"}),
    ("iso", "sg13g2_inv_1", {"A": "ISOB", "Y": "iso"}),
    ("gle", "sg13g2_and2_2", {"A": "LEI", "B": "ISOB", "X": "le"}),
    ("gse", "sg13g2_and2_2", {"A": "SEI", "B": "ISOB", "X": "se"}),
    ("gwe", "sg13g2_and2_2", {"A": "WEI", "B": "ISOB", "X": "we"}),
    ("gmlp", "sg13g2_or2_2", {"A": "MLPI", "B": "iso", "X": "mlp"}),
    ("crossed", "sg13g2_nor2b_1", {"A": "detb", "B_N": "WIN", "Y": "crossed"}),
    ("done_b", "sg13g2_nor2_1", {"A": "crossed", "B": "done", "Y": "done_b"}),
    ("done", "sg13g2_nor2_1", {"A": "mlp", "B": "done_b", "Y": "done"}),
    ("gend", "sg13g2_nand3_1", {"A": "MLCI", "B": "ISOB", "C": "done_b", "Y": "ended"}),
    ("gmlc", "sg13g2_nor2_2", {"A": "mlp", "B": "ended", "Y": "mlc"}),
]
WIDTHS = {"sg13g2_nor2b_1": 2.4, "sg13g2_inv_1": 1.44, "sg13g2_and2_2": 2.88, "sg13g2_or2_2": 2.88,
          "sg13g2_nor2_1": 1.92, "sg13g2_nand3_1": 2.4, "sg13g2_nor2_2": 2.88, "sg13g2_and2_1": 2.4}

# Via places on each pin, chosen so that no two Metal2 risers of a cell meet
PIN_VIAS = {
    "sg13g2_nor2b_1": {"A": (1.955, 1.685), "B_N": (0.445, 1.685), "Y": (1.465, 0.96)},
    "sg13g2_inv_1": {"A": (0.47, 1.685), "Y": (0.97, 2.9)},
    "sg13g2_and2_2": {"A": (0.44, 0.68), "B": (0.975, 1.67), "X": (1.94, 2.9)},
    "sg13g2_or2_2": {"A": (1.03, 1.765), "B": (0.965, 2.6), "X": (1.92, 3.0)},
    "sg13g2_nor2_1": {"A": (0.455, 1.685), "B": (1.475, 1.685), "Y": (0.975, 0.9)},
    "sg13g2_nand3_1": {"A": (1.95, 1.695), "B": (1.03, 1.695), "C": (0.475, 1.695), "Y": (1.925, 2.9)},
    # Y has no room for a via inside the cell, so it is brought out past the right edge on Metal1.
    "sg13g2_nor2_2": {"A": (0.94, 1.685), "B": (1.96, 1.685), "Y": (3.2, 1.8)},
}
PINS_IN = ["SLEEP", "RST_N", "LEI", "SEI", "WEI", "MLPI", "WIN", "MLCI"]


def gate_risers(x0):
    """(net, x, y, going up) of every gate pin, for a row starting at x0"""
    risers, x = [], x0
    for _, cell, pins in GATES:
        for pin, net in pins.items():
            px, py = PIN_VIAS[cell][pin]
            risers.append((net, x + px, py, net not in PINS_IN))
        x += WIDTHS[cell]
    return risers


def assign_tracks(spans):
    """Left-edge channel assignment: spans {net: (x1, x2)} to track numbers"""
    tracks, ends = {}, []
    for net, (x1, x2) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if end + 0.6 < x1:
                ends[index] = x2
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(x2)
    return tracks


def draw_gate_block(top, x0, strips, exits):
    """Place the gates in one row under the controllers and wire them in a channel above it.

    `strips` are the nets that come down from the stack on Metal2 at the given x, `exits` the
    nets that leave the channel to the left (SE and WE to the drivers, ISOB to the left edge).
    Return the row's origin y, its rail y's, the channel track y of each net and its right end.
    """
    risers = gate_risers(x0)
    spans, track_y, origin = plan_channel(x0, strips, exits)

    # Cells
    x = x0
    for _, name, _ in GATES:
        top.insert(pya.DCellInstArray(kit_cell(name).cell_index(), pya.DTrans(x, origin)))
        x += WIDTHS[name]
    right = x

    # The last gate's Y pin brought out past its right edge
    box(top, METAL1, right - 0.44, origin + 1.6, right + 0.5, origin + 2.0)
    box(top, METAL1, right - 0.44, origin + 1.075, right - 0.28, origin + 2.38)

    # Tracks, and the risers to them
    for net, (x1, x2) in spans.items():
        horizontal(top, METAL3, track_y[net], x1, x2)
    for net, x, y, up in risers:
        via(top, 1, x, origin + y, pads="both" if net == "mlc" else "none")
        if up:
            vertical(top, METAL2, x, origin + y, track_y[net])
            via(top, 2, x, track_y[net], pads="none")
    for net, x in strips.items():
        vertical(top, METAL2, x, 0.0, track_y[net])
        via(top, 2, x, track_y[net], pads="none")

    # Rails past the last gate
    rails = {"VSS": origin, "VDD": origin + CELL_HEIGHT}
    return origin, rails, track_y, right + 1.0


def draw_gate_pins(top, x0, origin, bottom):
    """Inputs of the gate block down to the bottom edge on Metal2"""
    for net, x, y, up in gate_risers(x0):
        if not up:
            vertical(top, METAL2, x, bottom, origin + y)
            label(top, METAL2, net, x, bottom + 0.2)


def plan_channel(x0, strips, exits):
    """Tracks of the channel above a gate row at x0: ({net: y}, row origin)"""
    spans = {}
    for net, x in [(net, x) for net, x, _, up in gate_risers(x0) if up] + list(strips.items()) + list(exits.items()):
        left, right = spans.get(net, (x, x))
        spans[net] = (min(left, x), max(right, x))
    tracks = assign_tracks(spans)
    track_y = {net: -0.75 - 0.5 * index for net, index in tracks.items()}
    origin = min(track_y.values()) - 0.75 - CELL_HEIGHT
    return spans, track_y, origin


def risers_clear(x0, strips, exits, bottom):
    """True when no two Metal2 risers of different nets would touch"""
    _, track_y, origin = plan_channel(x0, strips, exits)
    spans = [(net, x, (origin + y, track_y[net]) if up else (bottom, origin + y))
             for net, x, y, up in gate_risers(x0)]
    spans += [(net, x, (track_y[net], 0.0)) for net, x in strips.items()]
    for first, (net, x, (low, high)) in enumerate(spans):
        for other, ox, (olow, ohigh) in spans[first + 1:]:
            if abs(x - ox) < 0.42 and low - 0.4 < ohigh and olow - 0.4 < high:
                return False
    return True


def main():
    top = layout.create_cell("tcam_array")
    word_cell, places = word.draw_word(False, labels=False)
    replica_cell, replica_places = word.draw_word(True, labels=False)
    rails = draw_stack(top, word_cell, replica_cell, places)

    # Gate block under the controllers, slid until no riser meets a strip
    strips = {"mlp": PERIPHERY + word.WORD_PERIPHERY["strips"]["MLP"][0],
              "mlc": PERIPHERY + word.WORD_PERIPHERY["strips"]["MLC"][0],
              "le": PERIPHERY + word.WORD_PERIPHERY["strips"]["LE"][0],
              "detb": PERIPHERY + word.REPLICA_PERIPHERY["strips"]["DETB"][0]}
    exits = {"se": BITS_END + 0.35, "we": BITS_END + 0.85, "ISOB": BITS_END + 1.35}
    x0 = PERIPHERY - 0.2
    while not risers_clear(x0, strips, exits, -30.0):
        x0 += 0.05
    origin, gate_rails, track_y, gates_right = draw_gate_block(top, x0, strips, exits)

    bottom = min(origin - 2.0, COLUMN_BOTTOM - 0.5)
    draw_gate_pins(top, x0, origin, bottom)
    draw_word_line_gates(top, places)
    draw_left_straps(top, rails, bottom)
    column_rails = draw_columns(top, bottom, exits, track_y)
    draw_dummy_match_line(top)
    right = draw_right_straps(top, rails, max(gates_right, ROW_END + 0.5), bottom, places)

    # Gate row rails to the right straps, and VDD across the bottom on Metal4
    vdd_right, vss_right = right - 1.0 - 0.6, right - 1.0
    box(top, METAL1, gates_right - 1.0, gate_rails["VSS"] - 0.22, vss_right + 0.3, gate_rails["VSS"] + 0.22)
    via(top, 1, vss_right, gate_rails["VSS"])
    box(top, METAL1, gates_right - 1.0, gate_rails["VDD"] - 0.22, vdd_right + 0.3, gate_rails["VDD"] + 0.22)
    via(top, 1, vdd_right, gate_rails["VDD"])
    for x in (VDD_LEFT, vdd_right):
        via(top, 2, x, bottom)
        via(top, 3, x, bottom)
    horizontal(top, METAL4, bottom, VDD_LEFT, vdd_right)

    # The columns' far ends too: their top VDD rail above the gate block, their bottom VSS rail below it
    for net, strap in (("VDD", vdd_right), ("VSS", vss_right)):
        y = column_rails[net]
        box(top, METAL1, BITS_END - 0.2, y - 0.16, strap + 0.3, y + 0.16)
        via(top, 1, strap, y)

    # ISOB down below the VSL bus and across to the left edge on Metal4, up the strap to every
    # word-line gate
    y = track_y["ISOB"]
    via(top, 3, exits["ISOB"], y, pads="none")
    vertical(top, METAL4, exits["ISOB"], ISOB_RUN, y)
    horizontal(top, METAL4, ISOB_RUN, ISOB_LEFT, exits["ISOB"])
    via(top, 3, ISOB_LEFT, ISOB_RUN)
    via(top, 2, ISOB_LEFT, ISOB_RUN)
    vertical(top, METAL2, ISOB_LEFT, ISOB_RUN, row_y(WORDS, VSS_CENTRE) + 1.65)
    label(top, METAL3, "ISOB", exits["ISOB"], y)

    os.makedirs("build/layout", exist_ok=True)
    gds = "build/layout/tcam_array.gds"
    layout.write(gds)
    frame = top.dbbox()
    print(f"wrote {gds}, {frame.width():.1f} x {frame.height():.1f} um, {frame.area():.0f} um2")
    picture(gds, "doc/tcam_array.png", frame)


def picture(gds, png, frame):
    # Render the whole array, down to its devices
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_box(frame.enlarged(1.0, 1.0))
    view.save_image(png, 1000, round(1000 * (frame.height() + 2) / (frame.width() + 2)))
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
