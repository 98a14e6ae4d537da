"""Transistors of both photoreceptors, pixel A on the left and its mirror image, pixel B, on the right."""

import klayout.db as db

from kit import DBU, um

# Outline and bands, in um from the cell's lower left corner
CENTRE = 22.75
WIDTH = 2 * CENTRE
TOP = 39.0
BAND_B = 3.0
BAND_M = 16.5
BAND_T = 30.2

# Spines, the vertical Metal3 of each net, as distances from the centre line
SPINE = {
    "vfd": 0.0,
    "vbp": 1.6,
    "vbe": 1.6,
    "fb": 3.2,
    "pix": 4.8,
    "vga": 5.5,
    "fd": 7.0,
    "vdd": 8.0,
    "vss": 8.0,
    "src": 10.3,
    "pd": 12.2,
}

WIRE = 0.3
PIN_DEPTH = 1.0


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


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def pad_u(box):
    return abs(centre(box)[0] - CENTRE)


def draw(kit):
    cell = kit.cell("amplifiers")
    d = Drawer(kit, cell)
    both = (-1, 1)

    # Mn stacks, common centroid: mn1 A, mn2 B, mn1 B, mn2 A from left to right
    mn = {}
    for side in both:
        mn[(side, "outer")] = d.mos(side, "nmos", 0.15, 10, 2.85, BAND_B)
        mn[(side, "inner")] = d.mos(side, "nmos", 0.15, 10, 0.85, BAND_B)
    pd_a_tabs = [d.tab(side, mn[(side, "outer")], 9.4) for side in both]
    pd_b_tabs = [d.tab(side, mn[(side, "inner")], 7.4) for side in both]
    d.hwire("Metal1", -1, pd_a_tabs[0], -pd_a_tabs[1], 9.4)
    d.hwire("Metal1", -1, pd_b_tabs[0], -pd_b_tabs[1], 7.4)

    # Mn nodes: B's across the inner pair, A's looped below it
    y_pad = centre(mn[(-1, "inner")]["pads"][0])[1]
    inner = pad_u(mn[(-1, "inner")]["pads"][0])
    d.box("Metal1", -1, inner, y_pad - 0.08, -inner, y_pad + 0.08)
    for side in both:
        d.vwire("Metal1", side, pad_u(mn[(side, "outer")]["pads"][0]), y_pad, 2.4, 0.26)
    d.hwire("Metal1", -1, 3.0, -3.0, 2.4)

    # Mn tops: out of A at the left outer device, out of B at the right inner one, vss at the others
    top_y = centre(mn[(-1, "outer")]["pads"][1])[1]
    d.via(-1, "Metal1", "Metal2", 3.0, top_y)
    d.hwire("Metal2", -1, 3.0, SPINE["pix"], top_y)
    d.via(1, "Metal1", "Metal2", 1.0, top_y)
    d.hwire("Metal2", 1, 1.0, SPINE["pix"], top_y)
    for side in both:
        d.via(side, "Metal2", "Metal3", SPINE["pix"], top_y)
    for side, key in ((-1, "inner"), (1, "outer")):
        d.vwire("Metal1", side, pad_u(mn[(side, key)]["pads"][1]), top_y, 14.6, 0.26)

    # pd to its spines
    d.via(-1, "Metal1", "Metal2", pd_a_tabs[0], 9.4)
    d.hwire("Metal2", -1, pd_a_tabs[0], SPINE["pd"], 9.4)
    d.via(-1, "Metal2", "Metal3", SPINE["pd"], 9.4)
    d.via(1, "Metal1", "Metal2", pd_b_tabs[1], 7.4)
    d.hwire("Metal2", 1, pd_b_tabs[1], SPINE["pd"], 7.4)
    d.via(1, "Metal2", "Metal3", SPINE["pd"], 7.4)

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
    d.tie("n", -1, -5.6, 27.8, 5.6, 28.2)
    for side in both:
        me = d.mos(side, "pmos", 0.15, 10, 0.45, BAND_M)
        ml = d.mos(side, "pmos", 1, 4, 2.0, BAND_M)
        mfs = d.mos(side, "pmos", 0.3, 10, 5.35, BAND_M)
        vbp_y = centre(ml["pads"][0])[1] + (centre(ml["pads"][1])[1] - centre(ml["pads"][0])[1]) / 2
        vbp_y = round(vbp_y / 0.005) * 0.005
        d.tab(side, ml, vbp_y, inward=False)
        mfs_tab = d.tab(side, mfs, vbp_y)
        if side < 0:
            d.hwire("Metal1", side, mfs_tab, -mfs_tab, vbp_y)
            d.via(side, "Metal1", "Metal3", SPINE["vbp"], vbp_y)

        # out at the bottom of the element and the load
        low_y = centre(me["pads"][0])[1]
        for device in (me, ml):
            d.via(side, "Metal1", "Metal2", pad_u(device["pads"][0]), low_y)
        d.hwire("Metal2", side, pad_u(me["pads"][0]), SPINE["pix"], low_y)
        d.via(side, "Metal2", "Metal3", SPINE["pix"], low_y)

        # vdd at the tops of the load and the follower's source
        for device in (ml, mfs):
            top = device["pads"][1]
            d.vwire("Metal1", side, pad_u(top), centre(top)[1], 28.0, 0.3)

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
        d.via(side, "Metal1", "Metal2", 14.0, BAND_M - 0.8)
        d.hwire("Metal2", side, 14.0, SPINE["pix"], BAND_M - 0.8)
        d.via(side, "Metal2", "Metal3", SPINE["pix"], BAND_M - 0.8)
        d.via(side, "Metal1", "Metal2", 14.6, top + 0.37)
        d.hwire("Metal2", side, 14.6, SPINE["vga"], top + 0.37)
        d.via(side, "Metal2", "Metal3", SPINE["vga"], top + 0.37)

    # vdd to its pin
    d.via(-1, "Metal1", "Metal2", 5.3, 28.0)
    d.hwire("Metal2", -1, 5.3, SPINE["vdd"], 28.0)
    d.via(-1, "Metal2", "Metal3", SPINE["vdd"], 28.0)

    # Upper nMOS band: feedback followers as a pair at the centre, injectors beside them
    d.tie("p", -1, -10.9, 29.0, 10.9, 29.4)
    d.tie("p", -1, -10.9, 36.6, 10.9, 37.0)
    mfb = {side: d.mos(side, "nmos", 0.6, 5, 0.3, BAND_T) for side in both}
    vfd_y = centre(mfb[-1]["pads"][1])[1]
    d.box("Metal1", -1, 0.9, mfb[-1]["pads"][1][1], -0.9, mfb[-1]["pads"][1][3])
    d.via(-1, "Metal1", "Metal3", SPINE["vfd"], vfd_y)
    fb_y = 33.04
    for side in both:
        fb_tab = d.tab(side, mfb[side], fb_y, inward=False)
        # Injector, its gate joined in poly to the follower's gate contact
        mi = d.mos(side, "nmos", 5, 0.13, 1.58, fb_y - 0.405)
        d.box("GatPoly", side, 1.45, fb_y - 0.065, fb_tab, fb_y + 0.065)
        d.via(side, "Metal1", "Metal2", fb_tab, fb_y)
        d.hwire("Metal2", side, fb_tab, SPINE["fb"], fb_y)
        d.via(side, "Metal2", "Metal3", SPINE["fb"], fb_y)
        for strip in mi["pads"]:
            d.box("Metal1", side, 6.5, strip[1], 6.95, strip[3])
        d.box("Metal1", side, 6.75, mi["pads"][0][1], 6.95, mi["pads"][-1][3])
        d.via(side, "Metal1", "Metal3", SPINE["fd"], fb_y)
        src_y = centre(mfb[side]["pads"][0])[1]
        d.via(side, "Metal1", "Metal2", 0.6, src_y)
        d.hwire("Metal2", side, 0.6, SPINE["src"], src_y)
        d.via(side, "Metal2", "Metal3", SPINE["src"], src_y)

    # vss from every tie strip to its pin
    for y in (1.7, 14.6, 29.2, 36.8):
        d.via(1, "Metal1", "Metal3", SPINE["vss"], y)

    # Spines and pins
    spines = [
        (-1, "vbp", 18.84, "vbp"),
        (1, "vbe", 8.4, "vbe"),
        (-1, "vfd", vfd_y, "vfd"),
        (-1, "vdd", 28.0, "vdd"),
        (1, "vss", 1.7, "vss"),
    ]
    for side, pixel in ((-1, "a"), (1, "b")):
        spines += [
            (side, "fb", fb_top, f"fb_{pixel}"),
            (side, "pix", top_y, f"pix_{pixel}"),
            (side, "src", src_y, f"src_{pixel}"),
            (side, "pd", 7.4 if side > 0 else 9.4, f"pd_{pixel}"),
        ]
    for side, net, bottom, name in spines:
        u = SPINE[net]
        supply = name in ("vdd", "vss")
        width = 0.6 if supply else WIRE
        d.vwire("Metal3", side, u, bottom, TOP - width / 2, width)
        half = 1.0 if supply else 0.3
        x = d.x(side, u)
        kit.pin(cell, "Metal3", name, x - half, TOP - PIN_DEPTH, x + half, TOP)
    for side in both:
        d.vwire("Metal3", side, SPINE["vga"], vga_y, BAND_M + 10.37)
        d.vwire("Metal3", side, SPINE["fd"], BAND_M + 0.15, fb_y)

    # Outline, which keeps wells and diffusion 1.5 um inside the cell
    kit.outline(cell, 0, 0, WIDTH, TOP)
    return cell
