"""Transistors of both photoreceptors, pixel A on the left and its mirror image, pixel B, on the right."""

import math

import klayout.db as db

from kit import DBU, um

# Outline and bands, in um from the cell's lower left corner
CENTRE = 22.75
WIDTH = 2 * CENTRE
TOP = 39.0
BAND_B = 3.0
BAND_M = 16.5
BAND_T = 30.2

# Level-shifting follower and its sink, each a chain of devices in series, as in circuits/photoreceptor.spice
FOLLOWERS = 2
FOLLOWER_W = 0.2
FOLLOWER_L = 10
SINK_W = 1
SINK_L = 10

# Spines, the vertical Metal3 of each net, as distances from the centre line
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
    "vbf": 13.2,
}

# The level-shifting followers and their sinks lie along the cell from here outwards, inside the
# ties of the upper band
FOLLOWER_U = 10.5
TIE_U = CENTRE - 1.5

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


def node(chain, device, k):
    """The pad of a device in a series chain where node k lies, node k joining devices k - 1 and k.

    Nodes alternate between the chain's ends, and the last one is at the outer end."""
    return chain[device]["pads"][1 - (len(chain) - k) % 2]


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

    # Mn tops: amp of A at the left outer device, amp of B at the right inner one, vss at the others
    top_y = centre(mn[(-1, "outer")]["pads"][1])[1]
    d.via(-1, "Metal1", "Metal2", 3.0, top_y)
    d.hwire("Metal2", -1, 3.0, SPINE["amp"], top_y)
    d.via(1, "Metal1", "Metal2", 1.0, top_y)
    d.hwire("Metal2", 1, 1.0, SPINE["amp"], top_y)
    for side in both:
        d.via(side, "Metal2", "Metal3", SPINE["amp"], top_y)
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
    d.tie("n", -1, -5.6, VDD_Y - 0.2, 5.6, VDD_Y + 0.2)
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

    # Upper nMOS band: feedback followers as a pair at the centre, injectors beside them, and beyond
    # them each pixel's sink and level-shifting follower, lying along the cell as one series chain
    # from vss at the bottom to vdd at the top
    sink = lying(kit, SINK_W, SINK_L)
    follower = lying(kit, FOLLOWER_W, FOLLOWER_L)
    rows = [29.9]
    rows.append(above(rows[-1], sink, sink, BRIDGE_ROOM))
    rows.append(above(rows[-1], sink, follower))
    for _ in range(FOLLOWERS - 1):
        rows.append(above(rows[-1], follower, follower))
    amp_contact_y = rows[-1] + follower[0] + follower[2] + 0.05
    amp_y = amp_contact_y + 0.55
    upper_tie = max(36.6, snap(amp_y + 0.6))
    cell_top = max(TOP, upper_tie + 2.4)
    d.tie("p", -1, -TIE_U, 29.0, TIE_U, 29.4)
    d.tie("p", -1, -TIE_U, upper_tie, TIE_U, upper_tie + 0.4)
    mfb = {side: d.mos(side, "nmos", 0.6, 5, 0.3, BAND_T) for side in both}
    vfd_y = centre(mfb[-1]["pads"][1])[1]
    for side in both:
        d.via(side, "Metal1", "Metal3", SPINE["vfd"], vfd_y)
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

    for side in both:
        chain = [d.mos(side, "nmos", SINK_W, SINK_L, FOLLOWER_U, y, vertical=False) for y in rows[:2]]
        chain += [d.mos(side, "nmos", FOLLOWER_W, FOLLOWER_L, FOLLOWER_U, y, vertical=False) for y in rows[2:]]

        # vss from the lower sink to the ties, then fk, out and the followers' inner nodes
        bottom = node(chain, 0, 0)
        d.vwire("Metal1", side, pad_u(bottom), centre(bottom)[1], 29.2)
        for k in range(1, len(chain)):
            below, upper = node(chain, k - 1, k), node(chain, k, k)
            d.vwire("Metal1", side, pad_u(below), centre(below)[1], centre(upper)[1], 0.26)

        # out to its spine, above fd's via if the sinks grow up to it
        out = node(chain, 1, 2)
        out_u, out_y = pad_u(out), centre(out)[1]
        if abs(out_y - fb_y) < VIA_CLEARANCE:
            out_y = fb_y + VIA_CLEARANCE
        d.via(side, "Metal1", "Metal2", out_u, out_y)
        d.hwire("Metal2", side, out_u, SPINE["pix"], out_y)
        d.via(side, "Metal2", "Metal3", SPINE["pix"], out_y)

        # vbf on a poly bridge between the sinks' gates, to its spine on pixel B's side
        vbf_y = bridge(d, side, chain[0], chain[1], SPINE["vbf"])
        kit.poly_contact(cell, d.x(side, SPINE["vbf"]), vbf_y)
        d.via(side, "Metal1", "Metal3" if side > 0 else "Metal2", SPINE["vbf"], vbf_y)

        # amp on bridges between the followers' gates, contacted above the top one near its inner end
        amp_u = FOLLOWER_U + 0.7
        for lower, upper in zip(chain[2:], chain[3:]):
            bridge(d, side, lower, upper, amp_u)
        kit.poly_contact(cell, d.x(side, amp_u), amp_contact_y)
        d.vwire("Metal1", side, amp_u, amp_contact_y, amp_y)
        d.via(side, "Metal1", "Metal2", amp_u, amp_y)
        d.hwire("Metal2", side, amp_u, SPINE["amp"], amp_y)
        d.via(side, "Metal2", "Metal3", SPINE["amp"], amp_y)

        # vdd from the well ties' line, up beyond the chain's outer end
        drain = node(chain, len(chain) - 1, len(chain))
        drain_u, drain_y = pad_u(drain), centre(drain)[1]
        vdd_u = drain_u + 0.55
        d.via(side, "Metal1", "Metal2", drain_u, drain_y)
        d.hwire("Metal2", side, drain_u, vdd_u, drain_y)
        d.vwire("Metal2", side, vdd_u, VDD_Y, drain_y)
        d.via(side, "Metal1", "Metal2", 5.3, VDD_Y)
        d.hwire("Metal2", side, 5.3, vdd_u, VDD_Y)
    d.hwire("Metal2", 1, SPINE["vbf"], -SPINE["vbf"], vbf_y)
    d.via(-1, "Metal2", "Metal3", SPINE["vdd"], VDD_Y)

    # vss from every tie strip to its pin
    for y in (1.7, 14.6, 29.2, upper_tie + 0.2):
        d.via(1, "Metal1", "Metal3", SPINE["vss"], y)

    # Spines and pins
    spines = [
        (-1, "vbp", 18.84, "vbp"),
        (1, "vbe", 8.4, "vbe"),
        (1, "vbf", vbf_y, "vbf"),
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
