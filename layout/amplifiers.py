"""Transistors of both photoreceptors, pixel A on the left and its mirror image, pixel B, on the right."""

import math

import klayout.db as db

from kit import DBU, um

# Outline and bands, in um from the cell's lower left corner. The width follows from the upper
# band below.
TOP = 39.0
BAND_B = 3.0
BAND_M = 16.5
BAND_T = 30.2

# Device sizes, as in circuits/photoreceptor.spice
MN_W = 0.15
MN_L = 10
LOAD_W = 2
LOAD_L = 8
MFB_W = 0.6
MFB_L = 5
INJECTOR_W = 7.5
INJECTOR_L = 0.13
FOLLOWER_W = 0.6
FOLLOWER_L = 10
SINK_W = 1
SINK_L = 10
SINK_X_W = 0.45
SINK_X_L = 10
MILLER_SIDE = 4

# Upper band from the centre line outwards: Mfb, the injector, the two follower sinks lying along
# the cell, their ties, and the level-shifting follower in its isolated well
# A lying device's diffusion reaches at most 0.74 um beyond its gate length, with its contacts.
ENDS = 0.74
INJECTOR_U = 0.3 + MFB_W + 0.68
SINK_U = INJECTOR_U + INJECTOR_W + 1.0
SINK_END = SINK_U + max(SINK_L, SINK_X_L) + ENDS
TIE_U = SINK_END + 0.4

# Isolated well of the follower, the kit's isolbox. Its NWell ring is 1.05 um wide, and the well's
# diffusion must stay at least 0.59 um inside the ring, since the PCell draws nBuLay 0.4 um inside
# the ring's outer edge and nBuLay must enclose that diffusion by 1.24 um (nmosi.b).
ISO_RING = 1.05
ISO_MARGIN = 0.65
ISO_U = TIE_U + 1.0
ISO_L = math.ceil((FOLLOWER_L + ENDS + 2 * ISO_MARGIN + 2 * ISO_RING) * 10 - 1e-6) / 10
CENTRE = ISO_U + ISO_L + 1.5
WIDTH = 2 * CENTRE

# Spines, the vertical Metal3 of each net, as distances from the centre line. vbf has its spine on
# pixel B's side and vbx on pixel A's, both well clear of pd's, since both pixels' sinks hang on them.
SPINE = {
    "vfd": 0.6,
    "vbp": 1.6,
    "vbe": 1.6,
    "fb": 3.2,
    "amp": 4.8,
    "vga": 5.5,
    "pix": 6.25,
    "fd": 7.0,
    "vdd": 8.0,
    "vss": 8.0,
    "src": 10.3,
    "pd": 12.2,
    "vbf": SINK_U + 4.5,
    "vbx": SINK_U + 4.5,
}

# Mn devices of both pixels, from the centre line outwards on each side. Both pixels have their
# centroid on the centre line, and the cell stays mirror-symmetric.
MN_U = [0.55, 1.75, 2.95, 4.15]
MN_ORDER = {-1: ["a2", "b3", "b4", "a1"], 1: ["a3", "b2", "b1", "a4"]}

# Miller capacitor's MIM, its outer edge 1.4 um inside pd's spine and its top above amp's start
MILLER_U = SPINE["pd"] - 1.4 - MILLER_SIDE
MILLER_Y = 10.6

# The line of the vdd well's ties, where vdd meets Metal2
VDD_Y = 28.0

# Gate spacing, the gap between the sinks that leaves their poly bridge room for a contact, and
# the distance between a Metal2 wire and a via of another net at its side
POLY_SPACE = 0.18
BRIDGE_ROOM = 0.7
VIA_CLEARANCE = 0.65

WIRE = 0.3
PIN_DEPTH = 1.0

# The element's and the replica's out on Metal2, between the lower band's ties and the vdd well
OUT_Y = BAND_M - 0.8


class Drawer:
    """Draws on one side of the centre line: side -1 is pixel A, side +1 pixel B.

    Positions across the cell are given as u, the distance from the centre line."""

    def __init__(self, kit, cell):
        self.kit = kit
        self.cell = cell

    def x(self, side, u):
        return CENTRE + side * u

    def box(self, layer, side, u1, y1, u2, y2, purpose=0):
        self.kit.box(self.cell, layer, self.x(side, u1), y1, self.x(side, u2), y2, purpose)

    def mos(self, side, kind, w, l, u, y, ng=1, vertical=True):
        """A transistor whose diffusion starts u from the centre line and y from the bottom.

        A vertical device has its channel running up the cell. Returns its Metal1 pads
        (strips for several fingers) ordered by y, or by u when it is not vertical, and its gate poly."""
        device = self.kit.pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        trans = db.Trans(db.Trans.R90 if vertical else db.Trans.R0)
        if side > 0:
            trans = db.Trans(db.Trans.M90) * trans
        active = db.Region(device.shapes(self.kit.layer("Activ"))).bbox().transformed(trans)
        width = active.width() * DBU
        left = self.x(side, u) if side > 0 else self.x(side, u + width)
        trans = db.Trans(um(left) - active.left, um(y) - active.bottom) * trans
        self.cell.insert(db.CellInstArray(device.cell_index(), trans))

        def boxes(layer):
            found = [shape.box.transformed(trans) for shape in device.shapes(self.kit.layer(layer)).each()]
            return [(b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU) for b in set(found)]

        metal = boxes("Metal1")
        if vertical:
            metal.sort(key=lambda b: b[1])
        else:
            metal.sort(key=lambda b: abs((b[0] + b[2]) / 2 - CENTRE))
        poly = boxes("GatPoly")
        poly.sort(key=lambda b: abs((b[0] + b[2]) / 2 - CENTRE))
        return {"pads": metal, "poly": poly}

    def tab(self, side, device, y, inward=True):
        """A poly contact beside a vertical gate at height y; returns its centre as u."""
        x1, _, x2, _ = device["poly"][0]
        inner = (x2 + 0.05) if side < 0 else (x1 - 0.05)
        outer = (x1 - 0.05) if side < 0 else (x2 + 0.05)
        x = inner if inward else outer
        self.kit.poly_contact(self.cell, x, y)
        return abs(x - CENTRE)

    def via(self, side, bottom, top, u, y):
        """A via stack with landing metal enough for the minimum areas of Metal1 and Metal2."""
        self.kit.via(self.cell, bottom, top, self.x(side, u), y)
        if bottom == "Metal1":
            self.box("Metal1", side, u - 0.15, y - 0.17, u + 0.15, y + 0.17)
            if top == "Metal3":
                self.box("Metal2", side, u - 0.15, y - 0.26, u + 0.15, y + 0.26)

    def hwire(self, layer, side, u1, u2, y, width=WIRE):
        self.box(layer, side, min(u1, u2) - width / 2, y - width / 2, max(u1, u2) + width / 2, y + width / 2)

    def vwire(self, layer, side, u, y1, y2, width=WIRE):
        self.box(layer, side, u - width / 2, min(y1, y2) - width / 2, u + width / 2, max(y1, y2) + width / 2)

    def tie(self, kind, side, u1, y1, u2, y2):
        x1, x2 = self.x(side, u1), self.x(side, u2)
        self.kit.tap(self.cell, kind, min(x1, x2), y1, max(x1, x2), y2)


def lying(kit, w, l):
    """Diffusion height of an nMOS lying along the cell, and its gate's overhang below and above it."""
    device = kit.pcell("nmos", w=f"{w}u", l=f"{l}u", ng=1)
    active = db.Region(device.shapes(kit.layer("Activ"))).bbox()
    poly = db.Region(device.shapes(kit.layer("GatPoly"))).bbox()
    return active.height() * DBU, (active.bottom - poly.bottom) * DBU, (poly.top - active.top) * DBU


def snap(value, step=0.05):
    return math.ceil(round(value / step, 6)) * step


def above(y, lower, upper, room=0.0):
    """Where a device lying along the cell goes above another at y, its gate clear of the other's.

    lower and upper are the devices' sizes from lying()."""
    height, _, over = lower
    _, under, _ = upper
    return snap(y + height + max(room, over + POLY_SPACE + under))


def bridge(d, side, lower, upper, u):
    """Joins two gates lying one above the other with poly at u; returns the bridge's middle."""
    y1, y2 = lower["poly"][0][3], upper["poly"][0][1]
    d.box("GatPoly", side, u - 0.3, y1, u + 0.3, y2)
    return (y1 + y2) / 2


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def pad_u(box):
    return abs(centre(box)[0] - CENTRE)


def draw(kit):
    cell = kit.cell("amplifiers")
    d = Drawer(kit, cell)
    both = (-1, 1)

    # Mn stacks, common centroid: A1 B4 B3 A2 A3 B2 B1 A4 from left to right
    mn = {}
    for side in both:
        for u, name in zip(MN_U, MN_ORDER[side]):
            mn[name] = (side, d.mos(side, "nmos", MN_W, MN_L, u, BAND_B))
    pd_tabs = {name: d.tab(side, device, 9.4 if name[0] == "a" else 7.4) for name, (side, device) in mn.items()}
    d.hwire("Metal1", -1, pd_tabs["a1"], -pd_tabs["a4"], 9.4)
    d.hwire("Metal1", -1, pd_tabs["b4"], -pd_tabs["b1"], 7.4)

    def pad(name, end):
        side, device = mn[name]
        box = device["pads"][end]
        return side, pad_u(box), centre(box)[1]

    # Stack nodes. At the bottom B's pairs are neighbours and A's loop below them, at the top
    # A's pair meets across the centre and B's loops above it.
    for first, second in (("b4", "b3"), ("b2", "b1")):
        side, u1, y = pad(first, 0)
        _, u2, _ = pad(second, 0)
        d.box("Metal1", side, u1, y - 0.08, u2, y + 0.08)
    for first, second in (("a1", "a2"), ("a3", "a4")):
        side, u1, y = pad(first, 0)
        _, u2, _ = pad(second, 0)
        d.vwire("Metal1", side, u1, y, 2.4, 0.26)
        d.vwire("Metal1", side, u2, y, 2.4, 0.26)
        d.hwire("Metal1", side, u1, u2, 2.4)
    _, u, top_y = pad("a2", 1)
    d.box("Metal1", -1, u, top_y - 0.08, -u, top_y + 0.08)
    _, u, _ = pad("b3", 1)
    for side in both:
        d.vwire("Metal1", side, u, top_y, 14.0, 0.26)
    d.hwire("Metal1", -1, u, -u, 14.0, 0.26)

    # Stack ends: amp at A1 and B1, vss at A4 and B4
    for name in ("a1", "b1"):
        side, u, _ = pad(name, 1)
        d.via(side, "Metal1", "Metal2", u, top_y)
        d.hwire("Metal2", side, u, SPINE["amp"], top_y)
        d.via(side, "Metal2", "Metal3", SPINE["amp"], top_y)
    for name in ("a4", "b4"):
        side, u, _ = pad(name, 1)
        d.vwire("Metal1", side, u, top_y, 14.6, 0.26)

    # pd to its spines
    d.via(-1, "Metal1", "Metal2", pd_tabs["a1"], 9.4)
    d.hwire("Metal2", -1, pd_tabs["a1"], SPINE["pd"], 9.4)
    d.via(-1, "Metal2", "Metal3", SPINE["pd"], 9.4)
    d.via(1, "Metal1", "Metal2", pd_tabs["b1"], 7.4)
    d.hwire("Metal2", 1, pd_tabs["b1"], SPINE["pd"], 7.4)
    d.via(1, "Metal2", "Metal3", SPINE["pd"], 7.4)

    # Miller capacitor over the Mn stacks, between the amp and pd spines. Its top plate goes on pd
    # and its bottom plate on amp. The bottom plate carries the MIM's stray capacitance to the
    # substrate and the spines below it, which is nothing beside amp's C_comp, and screens pd from
    # those spines, so pd keeps only the MIM and a short TopMetal1 tab.
    miller = kit.pcell("cmim", w=f"{MILLER_SIDE}u", l=f"{MILLER_SIDE}u")
    for side in both:
        left = d.x(side, MILLER_U) if side > 0 else d.x(side, MILLER_U + MILLER_SIDE)
        kit.place(cell, miller, left, MILLER_Y)
        amp_tab_y = MILLER_Y + MILLER_SIDE - 0.2
        d.box("Metal5", side, SPINE["amp"] - 0.4, amp_tab_y - 0.4, MILLER_U, amp_tab_y + 0.4)
        d.via(side, "Metal3", "Metal5", SPINE["amp"], amp_tab_y)
        pd_y = MILLER_Y + 1.0
        d.box("TopMetal1", side, MILLER_U + MILLER_SIDE - 1.0, pd_y - 1.0, SPINE["pd"] + 0.9, pd_y + 1.0)
        d.via(side, "Metal3", "TopMetal1", SPINE["pd"], pd_y)

    # Element bias sinks, four long devices in series
    for side in both:
        stack = [d.mos(side, "nmos", 0.3, 10, 5.35 + 2 * i, BAND_B) for i in range(4)]
        tabs = [d.tab(side, device, 8.4) for device in stack]
        d.hwire("Metal1", side, tabs[0], tabs[-1], 8.4)
        for i, end in ((0, 0), (1, 1), (2, 0)):
            a, b = stack[i]["pads"][end], stack[i + 1]["pads"][end]
            d.box("Metal1", side, pad_u(a), a[1], pad_u(b), a[3])
        vga_y = centre(stack[0]["pads"][1])[1]
        d.via(side, "Metal1", "Metal3", SPINE["vga"], vga_y)
        d.vwire("Metal1", side, pad_u(stack[3]["pads"][1]), vga_y, 14.6, 0.3)
        d.via(side, "Metal1", "Metal2", tabs[0], 8.4)
    d.hwire("Metal2", -1, 5.12, -5.12, 8.4)
    d.via(1, "Metal2", "Metal3", SPINE["vbe"], 8.4)

    # Substrate ties around the lower nMOS band
    d.tie("p", -1, -12.9, 1.5, 12.9, 1.9)
    d.tie("p", -1, -12.9, 14.4, 12.9, 14.8)
    for side in both:
        d.tie("p", side, 12.5, 1.9, 12.9, 14.4)

    # pMOS band
    vdd_well_u = 5.96
    d.box("NWell", -1, -vdd_well_u, BAND_M - 0.31, vdd_well_u, 28.51)
    d.tie("n", -1, -5.6, VDD_Y - 0.2, 5.6, VDD_Y + 0.2)
    for side in both:
        me = d.mos(side, "pmos", 0.15, 10, 0.45, BAND_M)
        ml = d.mos(side, "pmos", LOAD_W, LOAD_L, 2.0, BAND_M)
        mfs = d.mos(side, "pmos", 0.3, 10, 5.35, BAND_M)
        vbp_y = centre(ml["pads"][0])[1] + (centre(ml["pads"][1])[1] - centre(ml["pads"][0])[1]) / 2
        vbp_y = round(vbp_y / 0.005) * 0.005
        d.tab(side, ml, vbp_y, inward=False)
        mfs_tab = d.tab(side, mfs, vbp_y)
        if side < 0:
            d.hwire("Metal1", side, mfs_tab, -mfs_tab, vbp_y)
            d.via(side, "Metal1", "Metal3", SPINE["vbp"], vbp_y)

        # amp at the bottom of the load
        low_y = centre(me["pads"][0])[1]
        d.via(side, "Metal1", "Metal2", pad_u(ml["pads"][0]), low_y)
        d.hwire("Metal2", side, pad_u(ml["pads"][0]), SPINE["amp"], low_y)
        d.via(side, "Metal2", "Metal3", SPINE["amp"], low_y)

        # out at the bottom of the element, below the well to pass under the load's amp pad
        me_u = pad_u(me["pads"][0])
        d.vwire("Metal1", side, me_u, low_y, OUT_Y, 0.2)
        d.via(side, "Metal1", "Metal2", me_u, OUT_Y)
        d.hwire("Metal2", side, me_u, SPINE["pix"], OUT_Y)

        # vdd at the tops of the load and the follower's source
        for device in (ml, mfs):
            top = device["pads"][1]
            d.vwire("Metal1", side, pad_u(top), centre(top)[1], VDD_Y, 0.3)

        # fb at the top of the element, vga on its gate
        fb_top = centre(me["pads"][1])[1]
        d.via(side, "Metal1", "Metal2", pad_u(me["pads"][1]), fb_top)
        d.hwire("Metal2", side, pad_u(me["pads"][1]), SPINE["fb"], fb_top)
        d.via(side, "Metal2", "Metal3", SPINE["fb"], fb_top)
        me_tab = d.tab(side, me, 23.5, inward=False)
        d.via(side, "Metal1", "Metal2", me_tab, 23.5)
        d.hwire("Metal2", side, me_tab, SPINE["vga"], 23.5)
        d.via(side, "Metal2", "Metal3", SPINE["vga"], 23.5)

        # fd from the follower's drain to its own well
        d.via(side, "Metal1", "Metal2", pad_u(mfs["pads"][0]), low_y)
        mff = d.mos(side, "pmos", 2, 2, 8.07, BAND_M)
        fd_u = pad_u(mff["pads"][0])
        d.hwire("Metal2", side, pad_u(mfs["pads"][0]), fd_u, low_y)
        d.via(side, "Metal1", "Metal2", fd_u, low_y)
        d.via(side, "Metal2", "Metal3", SPINE["fd"], low_y)
        d.tie("n", side, 10.67, BAND_M, 11.07, BAND_M + 2.68)
        d.box("Metal1", side, 10.0, low_y - 0.08, 10.67, low_y + 0.08)
        d.box("NWell", side, 7.76, BAND_M - 0.31, 11.38, BAND_M + 2.99)
        mff_y = BAND_M + 1.34
        mff_tab = d.tab(side, mff, mff_y)
        d.via(side, "Metal1", "Metal2", mff_tab, mff_y)
        d.hwire("Metal2", side, mff_tab, SPINE["pix"], mff_y)
        d.via(side, "Metal2", "Metal3", SPINE["pix"], mff_y)
        vss_top = mff["pads"][1]
        d.vwire("Metal1", side, pad_u(vss_top), centre(vss_top)[1], 29.2, 0.3)

        # Replica, five fingers in a well on out, gates joined by a poly bar above them
        mr = d.mos(side, "pmos", 50, 1, 13.7, BAND_M, ng=5, vertical=False)
        strips = mr["pads"]
        fingers = mr["poly"]
        top = BAND_M + 10.0
        d.box("GatPoly", side, 13.7 + 0.34, top + 0.18, 13.7 + 6.86, top + 0.55)
        for finger in fingers:
            u = pad_u(finger)
            d.box("Cont", side, u - 0.08, top + 0.27, u + 0.08, top + 0.43)
        d.box("Metal1", side, pad_u(strips[0]) + 0.3, top + 0.22, pad_u(strips[-1]) + 0.08, top + 0.52)
        for i, strip in enumerate(strips):
            u = pad_u(strip)
            if i % 2:
                d.box("Metal1", side, u - 0.08, top - 0.1, u + 0.08, top + 0.52)
            else:
                d.box("Metal1", side, u - 0.08, BAND_M - 1.0, u + 0.08, BAND_M + 0.1)
        d.tie("n", side, 13.7, BAND_M - 1.0, 20.9, BAND_M - 0.6)
        d.box("NWell", side, 13.39, BAND_M - 1.31, 21.21, top + 0.31)
        d.via(side, "Metal1", "Metal2", 14.0, OUT_Y)
        d.hwire("Metal2", side, 14.0, SPINE["pix"], OUT_Y)
        d.via(side, "Metal2", "Metal3", SPINE["pix"], OUT_Y)
        d.via(side, "Metal1", "Metal2", 14.6, top + 0.37)
        d.hwire("Metal2", side, 14.6, SPINE["vga"], top + 0.37)
        d.via(side, "Metal2", "Metal3", SPINE["vga"], top + 0.37)

    # Upper nMOS band: feedback followers as a pair at the centre, the injectors beside them, then
    # each pixel's two follower sinks lying along the cell, and outermost its level-shifting
    # follower in an isolated well
    sink = lying(kit, SINK_W, SINK_L)
    extra = lying(kit, SINK_X_W, SINK_X_L)
    follower = lying(kit, FOLLOWER_W, FOLLOWER_L)
    rows = [29.9]
    rows.append(above(rows[-1], sink, sink, BRIDGE_ROOM))
    rows.append(above(rows[-1], sink, extra))
    rows.append(above(rows[-1], extra, extra, BRIDGE_ROOM))
    fb_y = 33.04

    # out joins the sinks between the two chains, on Metal2 clear of fd's and fb's vias
    out_y = (rows[1] + sink[0] / 2 + rows[2] + extra[0] / 2) / 2
    if abs(out_y - fb_y) < VIA_CLEARANCE:
        out_y = fb_y - VIA_CLEARANCE if fb_y - VIA_CLEARANCE > rows[1] + sink[0] / 2 else fb_y + VIA_CLEARANCE

    # The isolated well's tap lies on out's line, and the follower above it. amp leaves the
    # follower's gate above the vbx line that crosses the cell.
    hole_u = ISO_U + ISO_RING
    hole_y = out_y - ISO_MARGIN - 0.18
    tap_y = (hole_y + ISO_MARGIN, hole_y + ISO_MARGIN + 0.36)
    follower_y = snap(tap_y[1] + 0.5)
    follower_top = follower_y + follower[0]
    amp_contact_y = follower_top + max(follower[2] + 0.05, 0.18)
    vbx_y = (rows[2] + extra[0] + extra[2] + rows[3] - extra[1]) / 2
    amp_y = max(amp_contact_y + 0.55, vbx_y + VIA_CLEARANCE)
    hole_top = max(follower_top + ISO_MARGIN, amp_y + 0.17 + POLY_SPACE - 0.4)
    iso_w = math.ceil((hole_top - hole_y + 2 * ISO_RING) * 10 - 1e-6) / 10

    mfb = {side: d.mos(side, "nmos", MFB_W, MFB_L, 0.3, BAND_T) for side in both}
    vfd_y = centre(mfb[-1]["pads"][1])[1]
    upper_tie = max(snap(amp_y + 0.6), snap(mfb[-1]["pads"][1][3] + 0.8))
    cell_top = max(TOP, upper_tie + 2.4, hole_y - ISO_RING + iso_w + 1.5)
    d.tie("p", -1, -TIE_U, 29.0, TIE_U, 29.4)
    d.tie("p", -1, -TIE_U, upper_tie, TIE_U, upper_tie + 0.4)
    for side in both:
        d.via(side, "Metal1", "Metal3", SPINE["vfd"], vfd_y)
    for side in both:
        fb_tab = d.tab(side, mfb[side], fb_y, inward=False)

        # Injector, its gate joined in poly to the follower's gate contact, and its two strips
        # joined across the gate under fd's via
        mi = d.mos(side, "nmos", INJECTOR_W, INJECTOR_L, INJECTOR_U, fb_y - 0.405)
        d.box("GatPoly", side, INJECTOR_U - 0.13, fb_y - 0.065, fb_tab, fb_y + 0.065)
        d.via(side, "Metal1", "Metal2", fb_tab, fb_y)
        d.hwire("Metal2", side, fb_tab, SPINE["fb"], fb_y)
        d.via(side, "Metal2", "Metal3", SPINE["fb"], fb_y)
        d.box("Metal1", side, SPINE["fd"] - 0.15, mi["pads"][0][1], SPINE["fd"] + 0.15, mi["pads"][-1][3])
        d.via(side, "Metal1", "Metal3", SPINE["fd"], fb_y)
        src_y = centre(mfb[side]["pads"][0])[1]
        d.via(side, "Metal1", "Metal2", 0.6, src_y)
        d.hwire("Metal2", side, 0.6, SPINE["src"], src_y)
        d.via(side, "Metal2", "Metal3", SPINE["src"], src_y)

    for side in both:
        # Sinks from the bottom: the vbf pair from vss to out, then the vbx pair from out back to vss
        chain = [d.mos(side, "nmos", SINK_W, SINK_L, SINK_U, y, vertical=False) for y in rows[:2]]
        chain += [d.mos(side, "nmos", SINK_X_W, SINK_X_L, SINK_U, y, vertical=False) for y in rows[2:]]
        inner = [device["pads"][0] for device in chain]
        outer = [device["pads"][1] for device in chain]
        d.vwire("Metal1", side, pad_u(outer[0]), centre(outer[0])[1], 29.2)
        d.vwire("Metal1", side, pad_u(outer[3]), centre(outer[3])[1], upper_tie + 0.2)
        for a, b in ((inner[0], inner[1]), (outer[1], outer[2]), (inner[2], inner[3])):
            d.vwire("Metal1", side, pad_u(a), centre(a)[1], centre(b)[1], 0.26)

        # vbf and vbx on poly bridges between each pair's gates. vbf reaches its spine on pixel B's
        # side and vbx on pixel A's, and each crosses the cell on Metal2.
        vbf_y = bridge(d, side, chain[0], chain[1], SPINE["vbf"])
        kit.poly_contact(cell, d.x(side, SPINE["vbf"]), vbf_y)
        d.via(side, "Metal1", "Metal3" if side > 0 else "Metal2", SPINE["vbf"], vbf_y)
        vbx_y = bridge(d, side, chain[2], chain[3], SPINE["vbx"])
        kit.poly_contact(cell, d.x(side, SPINE["vbx"]), vbx_y)
        d.via(side, "Metal1", "Metal3" if side < 0 else "Metal2", SPINE["vbx"], vbx_y)

        # Follower with its source on out at the inner end and its drain on the ring at the outer
        # end. The p tap holds the well on out, and the ring is on vdd.
        iso = kit.pcell("isolbox", w=f"{round(iso_w, 3)}u", l=f"{round(ISO_L, 3)}u", cont_ring="O")
        hole_x = d.x(side, hole_u) if side > 0 else d.x(side, ISO_U + ISO_L - ISO_RING)
        kit.place(cell, iso, hole_x, hole_y)
        d.tie("p", side, hole_u + ISO_MARGIN, tap_y[0], ISO_U + ISO_L - ISO_RING - ISO_MARGIN, tap_y[1])
        mf = d.mos(side, "nmos", FOLLOWER_W, FOLLOWER_L, hole_u + ISO_MARGIN, follower_y, vertical=False)
        source, drain = mf["pads"]
        d.vwire("Metal1", side, pad_u(source), centre(source)[1], sum(tap_y) / 2, 0.26)
        d.box("Metal1", side, pad_u(drain), drain[1], ISO_U + ISO_L - 0.5, drain[3])

        # out from the tap through the sinks to its spine
        tap_u = hole_u + ISO_MARGIN + 0.5
        d.via(side, "Metal1", "Metal2", tap_u, out_y)
        d.via(side, "Metal1", "Metal2", pad_u(outer[1]), out_y)
        d.hwire("Metal2", side, tap_u, SPINE["pix"], out_y)
        d.via(side, "Metal2", "Metal3", SPINE["pix"], out_y)

        # amp on the follower's gate, contacted above it
        amp_u = hole_u + ISO_MARGIN + 1.2
        kit.poly_contact(cell, d.x(side, amp_u), amp_contact_y)
        d.vwire("Metal1", side, amp_u, amp_contact_y, amp_y)
        d.via(side, "Metal1", "Metal2", amp_u, amp_y)
        d.hwire("Metal2", side, amp_u, SPINE["amp"], amp_y)
        d.via(side, "Metal2", "Metal3", SPINE["amp"], amp_y)

        # vdd from the well ties' line to the ring's lower side
        ring_y = hole_y - ISO_RING + 0.51
        vdd_u = ISO_U + 1.5
        d.via(side, "Metal1", "Metal2", vdd_u, ring_y)
        d.vwire("Metal2", side, vdd_u, VDD_Y, ring_y)
        d.via(side, "Metal1", "Metal2", 5.3, VDD_Y)
        d.hwire("Metal2", side, 5.3, vdd_u, VDD_Y)
    d.hwire("Metal2", 1, SPINE["vbf"], -SPINE["vbf"], vbf_y)
    d.hwire("Metal2", 1, SPINE["vbx"], -SPINE["vbx"], vbx_y)
    d.via(-1, "Metal2", "Metal3", SPINE["vdd"], VDD_Y)

    # vss from every tie strip to its pin
    for y in (1.7, 14.6, 29.2, upper_tie + 0.2):
        d.via(1, "Metal1", "Metal3", SPINE["vss"], y)

    # Spines and pins
    spines = [
        (-1, "vbp", 18.84, "vbp"),
        (1, "vbe", 8.4, "vbe"),
        (1, "vbf", vbf_y, "vbf"),
        (-1, "vbx", vbx_y, "vbx"),
        (-1, "vdd", VDD_Y, "vdd"),
        (1, "vss", 1.7, "vss"),
    ]
    for side, pixel in ((-1, "a"), (1, "b")):
        spines += [
            (side, "fb", fb_top, f"fb_{pixel}"),
            (side, "amp", top_y, f"amp_{pixel}"),
            (side, "pix", OUT_Y, f"pix_{pixel}"),
            (side, "src", src_y, f"src_{pixel}"),
            (side, "vfd", vfd_y, f"vfd_{pixel}"),
            (side, "pd", 7.4 if side > 0 else 9.4, f"pd_{pixel}"),
        ]
    for side, net, bottom, name in spines:
        u = SPINE[net]
        supply = name in ("vdd", "vss")
        width = 0.6 if supply else WIRE
        d.vwire("Metal3", side, u, bottom, cell_top - width / 2, width)
        half = 1.0 if supply else 0.3
        x = d.x(side, u)
        kit.pin(cell, "Metal3", name, x - half, cell_top - PIN_DEPTH, x + half, cell_top)
    for side in both:
        d.vwire("Metal3", side, SPINE["vga"], vga_y, BAND_M + 10.37)
        d.vwire("Metal3", side, SPINE["fd"], BAND_M + 0.15, fb_y)

    # Outline, which keeps wells and diffusion 1.5 um inside the cell
    kit.outline(cell, 0, 0, WIDTH, cell_top)
    return cell
