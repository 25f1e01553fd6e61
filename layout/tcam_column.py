# Drawn bit column: search-line driver and write driver of one bit, below the array's rows,
# 6.4 by 13.1 um
import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Column frame, um. The left half holds bit 1's write driver and the SL stage; the right half
# is its mirror image (bit 2 and SLB), so both edges meet a mirrored copy of themselves.
WIDTH = 6.4
HEIGHT = 13.1
CENTRE = WIDTH / 2

# Outputs on Metal3, climbing to the top edge at the rows' own x
OUTPUTS = {"BL1": 1.25, "SL": 1.875, "BL1B": 2.37, "BL2B": 4.03, "SLB": 4.525, "BL2": 5.15}

# Rows, bottom to top: write NANDs, tristate bitline drivers (flipped), search-line driver.
# Each rail is (centre of its tie, Metal1 bottom, Metal1 top).
VSS0 = (0.18, 0.0, 0.32)
W1_N, W1_P = 0.70, 2.90
W1_TRACKS = {"D": 1.35, "WE": 1.75, "X": 2.15, "Y": 2.55}
VDD1 = (3.71, 3.55, 3.87)
WEB_P = 4.05
W2_P, W2_N = 4.56, 7.06
W2_TRACKS = {"WEB": 5.51, "X": 5.91, "Y": 6.31, "WE": 6.71}
VSS2 = (8.06, 7.90, 8.22)
S_N, S_P = 8.56, 10.56
S_TRACKS = {"SE": 9.41, "N1": 9.81, "KEY": 10.21}
VSL_Y = 11.31
VDD3 = (12.17, 12.01, 12.33)
NWELLS = [(2.59, 5.47), (10.25, 12.60)]

# Vertical Metal2 and Metal3 columns of the left half
D_X = 1.09
X_UP = 1.03
WE_LINK = 1.55
Y_UP = 2.0
KEY_X = 2.78
VSS_STRAP = 3.19
VDD_STRAP = 3.60
WEB_X = 3.455

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
          "boundary": (189, 0)}
LABELS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}


class Pen:
    """Draws into one cell in the left half's coordinates, mirrored about the centre line if asked"""

    def __init__(self, layout, cell, devices, mirror=False):
        self.layout, self.cell, self.devices, self.mirror = layout, cell, devices, mirror
        self.layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def x(self, x):
        return WIDTH - x if self.mirror else x

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((self.x(x1), self.x(x2)))
        self.cell.shapes(self.layers[layer]).insert(pya.DBox(x1, y1, x2, y2))

    def variant(self, kind, w, l):
        # Create each PCell variant once; the kit's PCells are run one at a time
        key = (kind, w, l)
        if key not in self.devices:
            self.devices[key] = self.layout.create_cell(kind, "SG13_dev", {"w": w + "u", "l": l + "u", "ng": "1"})
        return self.devices[key]

    def place(self, variant, x, y):
        # Lower left corner of the device's Activ at (x, y)
        if self.mirror:
            trans = pya.DTrans(pya.DTrans.M90, WIDTH - x, y)
        else:
            trans = pya.DTrans(x, y)
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), trans))

    def extent(self, variant, layer):
        shapes = variant.begin_shapes_rec(self.layers[layer])
        return pya.Region(shapes).bbox().to_dtype(self.layout.dbu)

    # Wiring
    def contact(self, x, y):
        self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def pad_via(self, x, y):
        # Via1 on a device's source or drain, with Metal1 large enough for its minimum area
        self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
        self.box("metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def track_via(self, x, y):
        # Via1 on a horizontal Metal1 track
        self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        self.box("metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def via2(self, x, y):
        self.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        self.box("metal3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def metal2(self, x, y1, y2):
        self.box("metal2", x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.145)

    def track(self, y, x1, x2):
        # Track segment from the first to the last point it joins
        self.box("metal1", min(x1, x2) - 0.145, y - 0.105, max(x1, x2) + 0.145, y + 0.105)

    def strap(self, x, y1, y2):
        # Source pad to its rail
        self.box("metal1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))

    def gate(self, parts, y):
        """Run gate poly from each (left, right, Activ edge) to a contact on track y; return its x"""
        left = min(part[0] for part in parts)
        right = max(part[1] for part in parts)
        x = (left + right) / 2
        for x1, x2, edge in parts:
            self.box("poly", x1, min(edge, y), x2, max(edge, y))
        self.box("poly", min(left, x - 0.15), y - 0.15, max(right, x + 0.15), y + 0.15)
        self.contact(x, y)
        return x


class Strip:
    """Devices of one size in a row, each sharing its inner contacts with the next"""

    def __init__(self, pen, kind, w, l, x, y, count):
        variant = pen.variant(kind, w, l)
        activ = pen.extent(variant, "activ")
        poly = pen.extent(variant, "poly")
        pitch = round(activ.width() - 0.30, 3)
        for index in range(count):
            pen.place(variant, x + index * pitch, y)
        self.contacts = [round(x + 0.15 + index * pitch, 3) for index in range(count + 1)]
        self.polys = [(x + poly.left + index * pitch, x + poly.right + index * pitch) for index in range(count)]
        self.bottom, self.top = y, y + activ.height()
        self.pen = pen

    def gate(self, index, track):
        # Poly of one gate toward a track, as the part list of Pen.gate
        x1, x2 = self.polys[index]
        return (x1, x2, self.top if track > self.top else self.bottom)

    def via(self, index, near):
        # Via1 on a contact pad, at the end of the pad nearer y = near
        y = self.top - 0.15 if near > self.top else self.bottom + 0.15
        self.pen.pad_via(self.contacts[index], y)
        return y

    def widen(self, index, width):
        # Internal node of a stack: give its pad the minimum Metal1 area
        x = self.contacts[index]
        self.pen.box("metal1", x - width / 2, self.bottom, x + width / 2, self.top)

    def strap(self, index, rail):
        # Contact pad to the rail on the far side of the device
        y = rail[2] if rail[0] < self.bottom else rail[1]
        self.pen.strap(self.contacts[index], y, (self.bottom + self.top) / 2)


def draw_nands(pen):
    """Write-data NANDs of one bit: X = !(D & WE), Y = !(X & WE), one N and one P strip"""
    t = W1_TRACKS
    n = Strip(pen, "nmos", "0.3", "0.13", 0.43, W1_N, 4)   # X | D | S | WE | VSS | WE | R | X | Y
    p = Strip(pen, "pmos", "0.15", "0.13", 0.31, W1_P, 4)  # VDD | D | X | WE | VDD | WE | Y | X | VDD
    n.strap(2, VSS0)
    n.widen(1, 0.3)
    n.widen(3, 0.3)
    for index in (0, 2, 4):
        p.strap(index, VDD1)

    # Data input from the bottom edge
    d = pen.gate([n.gate(0, t["D"]), p.gate(0, t["D"])], t["D"])
    pen.box("metal2", D_X - 0.1, 0.0, D_X + 0.1, t["D"] + 0.145)
    pen.track_via(D_X, t["D"])
    pen.track(t["D"], d, D_X)

    # Enable gates on the full-width WE track
    for index in (1, 2):
        pen.gate([n.gate(index, t["WE"]), p.gate(index, t["WE"])], t["WE"])
    pen.track_via(WE_LINK, t["WE"])

    # X: N drain, P drain and the second NAND's gate; it climbs to the tristates on X_UP
    x_gate = pen.gate([n.gate(3, t["X"]), p.gate(3, t["X"])], t["X"])
    pen.metal2(n.contacts[0], n.via(0, t["X"]), t["X"])
    pen.metal2(X_UP, p.via(1, t["X"]), t["X"])
    pen.track_via(n.contacts[0], t["X"])
    pen.track_via(X_UP, t["X"])
    pen.track(t["X"], n.contacts[0], x_gate)

    # Y: N drain and P drain; it climbs past the rail and steps in to Y_UP
    pen.metal2(n.contacts[4], n.via(4, t["Y"]), t["Y"])
    y_pad = p.contacts[3]
    pen.metal2(y_pad, p.via(3, t["Y"]), t["Y"])
    pen.track_via(n.contacts[4], t["Y"])
    pen.track_via(y_pad, t["Y"])
    pen.track(t["Y"], y_pad, n.contacts[4])
    step = VDD1[0] - 0.01
    pen.box("metal2", y_pad - 0.1, t["Y"], y_pad + 0.1, step + 0.1)
    pen.box("metal2", Y_UP - 0.1, step - 0.1, y_pad + 0.1, step + 0.1)


def draw_tristates(pen):
    """Bitline drivers of one bit, N strip above P strip, sharing VSS and VDD in the middle"""
    t = W2_TRACKS
    p = Strip(pen, "pmos", "0.6", "0.13", 0.31, W2_P, 4)  # BL | X | U | WEB | VDD | WEB | U | Y | BLB
    n = Strip(pen, "nmos", "0.5", "0.13", 0.11, W2_N, 4)  # BL | X | T | WE | VSS | WE | T | Y | BLB
    p.strap(2, VDD1)
    n.strap(2, VSS2)
    n.widen(1, 0.2)
    n.widen(3, 0.2)

    # Gates: X and Y shared, the stacks' enables split between WE (N) and WEB (P)
    x_gate = pen.gate([n.gate(0, t["X"]), p.gate(0, t["X"])], t["X"])
    y_gate = pen.gate([n.gate(3, t["Y"]), p.gate(3, t["Y"])], t["Y"])
    for index in (1, 2):
        pen.gate([n.gate(index, t["WE"])], t["WE"])
        pen.gate([p.gate(index, t["WEB"])], t["WEB"])

    # X, Y and WE arrive from the NAND row
    pen.metal2(X_UP, W1_TRACKS["X"], t["X"])
    pen.track_via(X_UP, t["X"])
    pen.track(t["X"], x_gate, X_UP)
    pen.metal2(Y_UP, VDD1[0] - 0.01, t["Y"])
    pen.track_via(Y_UP, t["Y"])
    pen.track(t["Y"], Y_UP, y_gate)
    pen.metal2(WE_LINK, W1_TRACKS["WE"], t["WE"])
    pen.track_via(WE_LINK, t["WE"])

    # BL: one wide Metal2 strap from drain to drain, then Metal3 across to its column
    p.via(0, t["X"])
    n.via(0, t["X"])
    bl_x = (p.contacts[0] + n.contacts[0]) / 2
    pen.box("metal2", bl_x - 0.2, p.top - 0.295, bl_x + 0.2, n.bottom + 0.295)
    bl_y = (t["X"] + t["Y"]) / 2
    pen.via2(bl_x, bl_y)
    pen.box("metal3", bl_x - 0.15, bl_y - 0.1, OUTPUTS["BL1"] + 0.1, bl_y + 0.1)
    pen.box("metal3", OUTPUTS["BL1"] - 0.1, bl_y - 0.1, OUTPUTS["BL1"] + 0.1, HEIGHT)

    # BLB: up from the P drain, across between the WE track and the N strip, up to the N drain
    p.via(4, t["X"])
    n.via(4, t["X"])
    low, high = p.contacts[4], n.contacts[4]
    jog = (t["WE"] + n.bottom) / 2 + 0.065
    pen.box("metal2", low - 0.1, p.top - 0.295, low + 0.1, jog + 0.15)
    pen.box("metal2", high - 0.1, jog - 0.15, low + 0.1, jog + 0.15)
    pen.box("metal2", high - 0.1, jog - 0.15, high + 0.1, n.bottom + 0.295)
    blb = OUTPUTS["BL1B"]
    pen.box("via2", blb - 0.095, jog - 0.095, blb + 0.095, jog + 0.095)
    pen.box("metal3", blb - 0.1, jog - 0.145, blb + 0.1, HEIGHT)


def draw_search_half(pen, key_side):
    """NAND and output stage of one search line; SL on the key side, SLB on the other"""
    t = S_TRACKS
    nand_n = Strip(pen, "nmos", "0.3", "0.13", 0.31, S_N, 2)  # out | in | A | SE | VSS
    nand_p = Strip(pen, "pmos", "0.3", "0.13", 0.31, S_P, 2)  # VDD | in | out | SE | VDD
    out_n = Strip(pen, "nmos", "0.5", "0.13", 1.84, S_N, 1)   # SL | gate | VSS
    out_p = Strip(pen, "pmos", "1.1", "0.18", 1.84, S_P, 1)   # SL | gate | VSL
    nand_n.strap(2, VSS2)
    out_n.strap(1, VSS2)
    nand_n.widen(1, 0.3)
    for index in (0, 2):
        nand_p.strap(index, VDD3)
    pen.gate([nand_n.gate(1, t["SE"]), nand_p.gate(1, t["SE"])], t["SE"])

    # The key side's NAND takes KEY and drives N1; the other takes N1 and drives N2
    inner, outer = (t["KEY"], t["N1"]) if key_side else (t["N1"], t["KEY"])
    points = [pen.gate([nand_n.gate(0, inner), nand_p.gate(0, inner)], inner)]
    points.append(pen.gate([out_n.gate(0, outer), out_p.gate(0, outer)], outer))
    pen.metal2(nand_n.contacts[0], nand_n.via(0, outer), outer)
    pen.metal2(nand_p.contacts[1], nand_p.via(1, outer), outer)
    pen.track_via(nand_n.contacts[0], outer)
    pen.track_via(nand_p.contacts[1], outer)

    # Output to its Metal3 column
    x = out_n.contacts[0]
    pen.metal2(x, out_n.via(0, t["SE"]), out_p.via(0, t["SE"]))
    column = OUTPUTS["SL"]
    y = (t["SE"] + t["N1"]) / 2
    pen.box("metal2", column - 0.1, y - 0.145, x + 0.1, y + 0.145)
    pen.box("via2", column - 0.095, y - 0.095, column + 0.095, y + 0.095)
    pen.box("metal3", column - 0.1, y - 0.145, column + 0.1, HEIGHT)

    # Output stage source on the VSL track
    pen.box("via1", out_p.contacts[1] - 0.095, VSL_Y - 0.095, out_p.contacts[1] + 0.095, VSL_Y + 0.095)
    pen.box("metal1", out_p.contacts[1] - 0.105, VSL_Y - 0.145, out_p.contacts[1] + 0.105, VSL_Y + 0.145)
    return points


def draw_rail(pen, rail, p_tie, gaps=()):
    # Full-width Metal1 rail on a tie. The tie stops short of the edges: an NWell tie by the
    # well's enclosure (NW.e), a substrate tie by half the Activ spacing of two columns.
    centre, bottom, top = rail
    pen.box("metal1", 0.0, bottom, WIDTH, top)
    inset = 0.11 if p_tie else 0.24
    spans, left = [], inset
    for gap_left, gap_right in gaps:
        spans.append((left, gap_left))
        left = gap_right
    spans.append((left, WIDTH - inset))
    for left, right in spans:
        pen.box("activ", left, centre - 0.15, right, centre + 0.15)
        for index in range(1, 16):
            x = 0.4 * index
            if left + 0.15 <= x <= right - 0.15:
                pen.contact(x, centre)
    if p_tie:
        pen.box("psd", 0.0, max(centre - 0.18, 0.0), WIDTH, centre + 0.18)


def draw_web_inverter(pen):
    """WE inverter at the centre: N in the tristates' N row, P below their P row"""
    n = Strip(pen, "nmos", "0.3", "0.13", CENTRE - 0.405, W2_N, 1)  # VSS | WE | WEB
    p = Strip(pen, "pmos", "0.3", "0.13", CENTRE - 0.405, WEB_P, 1)  # VDD | WE | WEB
    n.strap(0, VSS2)
    p.strap(0, VDD1)
    pen.gate([n.gate(0, W2_TRACKS["WE"]), p.gate(0, W2_TRACKS["WE"])], W2_TRACKS["WE"])
    pen.pad_via(WEB_X, p.top - 0.1)
    pen.pad_via(WEB_X, n.bottom + 0.15)
    pen.metal2(WEB_X, p.top - 0.1, n.bottom + 0.15)
    pen.track_via(WEB_X, W2_TRACKS["WEB"])


def draw_supply_strap(pen, x, ends):
    # Rail to rail on Metal3, with a Via1 and Via2 stack at each end on a Metal2 pad of
    # the minimum area, given as (y, pad left, pad bottom, pad right, pad top)
    for y, left, bottom, right, top in ends:
        pen.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        pen.via2(x, y)
        pen.box("metal2", left, bottom, right, top)
    pen.box("metal3", x - 0.1, ends[0][0] - 0.145, x + 0.1, ends[-1][0] + 0.145)


def draw_column(layout, devices=None):
    """Draw tcam_column into `layout` (dbu 0.001); return the cell and its pins as {name: (layer, x, y)}"""
    cell = layout.create_cell("tcam_column")
    devices = {} if devices is None else devices
    pen = Pen(layout, cell, devices)
    halves = [pen, Pen(layout, cell, devices, mirror=True)]

    # Rails, ties, wells and implants
    draw_rail(pen, VSS0, p_tie=True)
    draw_rail(pen, VDD1, p_tie=False, gaps=[(2.40, 4.00)])
    draw_rail(pen, VSS2, p_tie=True)
    draw_rail(pen, VDD3, p_tie=False)
    for bottom, top in NWELLS:
        pen.box("nwell", 0.0, bottom, WIDTH, top)
    pen.box("psd", 0.0, W1_P - 0.3, WIDTH, W1_P + 0.6)
    pen.box("psd", 0.0, W2_P - 0.3, WIDTH, W2_P + 0.9)
    pen.box("psd", CENTRE - 0.6, W1_P + 0.5, CENTRE + 0.6, W2_P)
    pen.box("psd", 0.0, S_P - 0.3, WIDTH, S_P + 1.4)

    # Full-width tracks
    pen.track(W1_TRACKS["WE"], 0.145, WIDTH - 0.145)
    pen.track(W2_TRACKS["WE"], 0.145, WIDTH - 0.145)
    pen.track(S_TRACKS["SE"], 0.145, WIDTH - 0.145)
    pen.box("metal2", 0.0, VSL_Y - 0.15, WIDTH, VSL_Y + 0.15)

    # Write driver, one bit a half
    for half in halves:
        draw_nands(half)
        draw_tristates(half)
    draw_web_inverter(pen)
    # WEB joins the tristates' enable gates of both bits (their contacts at 1.225 and 1.735)
    web = [1.225, 1.735, WIDTH - 1.735, WIDTH - 1.225]
    pen.track(W2_TRACKS["WEB"], web[0], web[-1])

    # Search-line driver: KEY climbs on Metal3 and N1 crosses to the SLB half on its track
    sl_points = draw_search_half(halves[0], key_side=True)
    slb_points = draw_search_half(halves[1], key_side=False)
    key = sl_points[0]
    n1_far, n2_gate = (WIDTH - x for x in slb_points)
    pen.track(S_TRACKS["N1"], 0.46, n1_far)
    pen.track(S_TRACKS["KEY"], key, KEY_X)
    pen.track(S_TRACKS["KEY"], n2_gate, WIDTH - 0.46)
    pen.box("metal2", KEY_X - 0.1, 0.0, KEY_X + 0.1, 0.45)
    pen.box("metal2", KEY_X - 0.4, 0.0, KEY_X + 0.1, 0.3)
    pen.via2(KEY_X, 0.25)
    pen.track_via(KEY_X, S_TRACKS["KEY"])
    pen.via2(KEY_X, S_TRACKS["KEY"])
    pen.box("metal2", KEY_X - 0.1, S_TRACKS["KEY"] - 0.36, KEY_X + 0.1, S_TRACKS["KEY"] + 0.36)
    pen.box("metal3", KEY_X - 0.1, 0.105, KEY_X + 0.1, S_TRACKS["KEY"] + 0.145)

    # Both VSS rails and both VDD rails joined over the middle
    x = VSS_STRAP
    draw_supply_strap(pen, x, [(VSS0[0], x - 0.1, 0.0, x + 0.1, 0.74),
                               (VSS2[0], x - 0.1, VSS2[0] - 0.36, x + 0.1, VSS2[0] + 0.36)])
    x = VDD_STRAP
    draw_supply_strap(pen, x, [(VDD1[0], x - 0.15, VDD1[0] - 0.35, x + 0.15, VDD1[0] + 0.145),
                               (VDD3[0], x - 0.1, VDD3[0] - 0.5, x + 0.1, VDD3[0] + 0.22)])
    pen.box("boundary", 0.0, 0.0, WIDTH, HEIGHT)

    pins = {name: ("metal3", x, round(HEIGHT - 0.25, 3)) for name, x in OUTPUTS.items()}
    pins.update({
        "KEY": ("metal2", KEY_X, 0.2), "D1": ("metal2", D_X, 0.2), "D2": ("metal2", WIDTH - D_X, 0.2),
        "SE": ("metal1", 0.5, S_TRACKS["SE"]), "WE": ("metal1", 0.5, W1_TRACKS["WE"]),
        "VSS": ("metal1", 0.5, VSS0[0]), "VDD": ("metal1", 0.5, VDD3[0]), "VSL": ("metal2", 0.5, VSL_Y),
    })
    return cell, pins


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    cell, pins = draw_column(layout)
    for name, (layer, x, y) in pins.items():
        cell.shapes(layout.layer(*LABELS[layer])).insert(pya.DText(name, x, y))
    os.makedirs("build/layout", exist_ok=True)
    gds = "build/layout/tcam_column.gds"
    layout.write(gds)
    print(f"wrote {gds}")


if __name__ == "__main__":
    main()
