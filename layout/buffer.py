"""Unity-gain buffer of one pixel, drawn from the kit's PCells."""

import klayout.db as db

WIDTH = 32.0
HEIGHT = 30.0
CENTRE = WIDTH / 2

# Pin columns on Metal3, by centre; each runs from the top edge down to its net
PIN_HEIGHT = 1.0
SIGNAL_WIDTH = 0.6
SUPPLY_WIDTH = 2.0

class Mos:
    """A kit transistor placed with its diffusion's lower left corner at (x, y)."""

    def __init__(self, kit, parent, kind, w, l, ng, x, y):
        cell = kit.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        kit.place(parent, cell, x, y)

        # The PCell's finger pitch is the gate length, a 0.3 um contact strip and 0.04 um each side
        pitch = l + 0.38
        self.strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
        self.gates = [(x + 0.34 + i * pitch, x + 0.34 + i * pitch + l) for i in range(ng)]
        self.left = x
        self.right = x + ng * pitch + 0.3
        self.bottom = y
        self.top = y + w / ng
        activ = cell.dbbox_per_layer(kit.layer("Activ"))
        assert abs(activ.width() - (self.right - x)) < 1e-6 and abs(activ.height() - w / ng) < 1e-6, activ


def hline(kit, cell, layer, x1, x2, y, width):
    kit.box(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vline(kit, cell, layer, x, y1, y2, width):
    kit.box(cell, layer, x - width / 2, y1, x + width / 2, y2)


def ring(kit, cell, kind, x1, y1, x2, y2, width, sides="lrbt"):
    """Tie strips along the named sides of a box, joined at the corners.

    The side strips get their contacts inset from the corners, since contacts of two
    abutting tap boxes can fall closer than the contact spacing."""
    inset = width + 0.3
    if "b" in sides:
        kit.tap(cell, kind, x1, y1, x2, y1 + width)
    if "t" in sides:
        kit.tap(cell, kind, x1, y2 - width, x2, y2)
    for side, x in (("l", x1), ("r", x2 - width)):
        if side not in sides:
            continue
        kit.tap(cell, kind, x, y1 + inset, x + width, y2 - inset)
        kit.box(cell, "Activ", x, y1, x + width, y2)
        kit.box(cell, "Metal1", x, y1, x + width, y2)
        if kind == "p":
            kit.box(cell, "pSD", x - 0.03, y1 - 0.03, x + width + 0.03, y2 + 0.03)


def mirror_half(kit, cell, x, y):
    """One self-cascoded side of the mirror, lower device at the bottom.

    All three gates are one poly shape, contacted above the cascode. Returns the
    cascode's drain strips and the gate contact positions."""
    lower = Mos(kit, cell, "nmos", 1, 10, 1, x, y)
    middle = Mos(kit, cell, "nmos", 1, 10, 1, x, y + 1.6)
    cascode = Mos(kit, cell, "nmos", 10, 1, 4, x, y + 3.6)

    # Shared gate poly
    gate_left, gate_right = lower.gates[0]
    kit.box(cell, "GatPoly", gate_left, lower.top, gate_right, middle.bottom)
    kit.box(cell, "GatPoly", gate_left, middle.top, gate_right, cascode.bottom - 0.18)
    contact_y = cascode.top + 0.45
    kit.box(cell, "GatPoly", cascode.gates[0][0], cascode.top + 0.18, cascode.gates[-1][1], contact_y + 0.15)
    contacts = [sum(cascode.gates[1]) / 2, sum(cascode.gates[2]) / 2]
    for cx in contacts:
        kit.poly_contact(cell, cx, contact_y)
    hline(kit, cell, "Metal1", contacts[0], contacts[1], contact_y, 0.31)

    # Internal nodes: xds on the right, xd from the middle device to the cascode sources
    vline(kit, cell, "Metal1", lower.strips[1], lower.bottom, middle.top, 0.16)
    vline(kit, cell, "Metal1", middle.strips[0], middle.bottom, cascode.bottom, 0.16)
    join_y = cascode.bottom - 0.45
    hline(kit, cell, "Metal1", cascode.strips[0] - 0.08, cascode.strips[4] + 0.08, join_y, 0.3)
    for sx in cascode.strips[0::2]:
        vline(kit, cell, "Metal1", sx, join_y, cascode.bottom, 0.16)

    # Cascode drains on Metal2
    drain_y = cascode.top - 0.6
    for sx in cascode.strips[1::2]:
        kit.via(cell, "Metal1", "Metal2", sx, drain_y)
    hline(kit, cell, "Metal2", cascode.strips[1] - 0.145, cascode.strips[3] + 0.145, drain_y, 0.2)

    return {
        "source": lower.strips[0],
        "bottom": lower.bottom,
        "drains": cascode.strips[1::2],
        "drain_y": drain_y,
        "contacts": contacts,
        "contact_y": contact_y,
    }


def draw(kit) -> db.Cell:
    cell = kit.cell("buffer")

    # Outline on prBoundary
    kit.outline(cell, 0, 0, WIDTH, HEIGHT)

    # Mirror, diode side on the left
    half_width = 10.68
    half_gap = 0.84
    mirror_y = 2.8
    diode_x = CENTRE - half_width - half_gap / 2
    output_x = CENTRE + half_gap / 2
    diode = mirror_half(kit, cell, diode_x, mirror_y)
    output = mirror_half(kit, cell, output_x, mirror_y)

    # Substrate ties around the mirror
    tie_width = 0.5
    ptap_left, ptap_right = diode_x - 1.5, output_x + half_width + 1.0
    ptap_bottom, ptap_top = 1.5, 10.7
    ring(kit, cell, "p", ptap_left, ptap_bottom, ptap_right, ptap_top, tie_width)
    for half in (diode, output):
        vline(kit, cell, "Metal1", half["source"], ptap_bottom + tie_width / 2, half["bottom"], 0.16)

    # Input pair, fingers dummy fbk in in fbk dummy on one diffusion
    pair = Mos(kit, cell, "pmos", 36, 3, 6, CENTRE - 10.29, 12.3)
    fbk_y = pair.bottom - 0.45
    fbk_x = [sum(pair.gates[1]) / 2, sum(pair.gates[4]) / 2]
    for gate, cx in zip((pair.gates[1], pair.gates[4]), fbk_x):
        kit.box(cell, "GatPoly", gate[0], fbk_y - 0.15, gate[1], pair.bottom)
        kit.poly_contact(cell, cx, fbk_y)
    hline(kit, cell, "Metal1", fbk_x[0], fbk_x[1], fbk_y, 0.31)

    in_y = pair.top + 0.45
    kit.box(cell, "GatPoly", pair.gates[2][0], pair.top + 0.18, pair.gates[3][1], in_y + 0.15)
    in_x = [sum(pair.gates[2]) / 2, sum(pair.gates[3]) / 2]
    for cx in in_x:
        kit.poly_contact(cell, cx, in_y)
    hline(kit, cell, "Metal1", in_x[0], in_x[1], in_y, 0.31)

    # Dummies shorted to out, which already carries the load capacitor
    for gate, strip in ((pair.gates[0], pair.strips[0]), (pair.gates[5], pair.strips[6])):
        cx = sum(gate) / 2
        kit.box(cell, "GatPoly", gate[0], fbk_y - 0.15, gate[1], pair.bottom)
        kit.poly_contact(cell, cx, fbk_y)
        hline(kit, cell, "Metal1", min(cx, strip - 0.08), max(cx, strip + 0.08), fbk_y, 0.31)
        vline(kit, cell, "Metal1", strip, fbk_y, pair.bottom, 0.16)

    # Tail above the pair
    tail = Mos(kit, cell, "pmos", 2, 4, 2, CENTRE - 4.53, 19.6)
    vbp_y = tail.top + 0.45
    kit.box(cell, "GatPoly", tail.gates[0][0], tail.top + 0.18, tail.gates[1][1], vbp_y + 0.15)
    vbp_x = [tail.gates[0][0] + 0.8, tail.gates[1][1] - 0.8]
    for cx in vbp_x:
        kit.poly_contact(cell, cx, vbp_y)
    hline(kit, cell, "Metal1", vbp_x[0], vbp_x[1], vbp_y, 0.31)

    # Well and its ties
    ntap_left, ntap_right = pair.left - 1.19, pair.right + 1.19
    ntap_bottom, ntap_top = pair.bottom, tail.top + 1.6
    ring(kit, cell, "n", ntap_left, ntap_bottom, ntap_right, ntap_top, tie_width, sides="lrt")
    kit.box(cell, "NWell", ntap_left - 0.4, pair.bottom - 1.0, ntap_right + 0.4, ntap_top + 0.4)
    for sx in (tail.strips[0], tail.strips[2]):
        vline(kit, cell, "Metal1", sx, tail.top, ntap_top - tie_width, 0.16)

    # Pair drains and sources on Metal2
    tapd_y, out_y, tail_y = pair.bottom + 1.0, pair.bottom + 3.0, pair.bottom + 5.0
    tail_mid = (tail.bottom + tail.top) / 2
    for sx, y in ((pair.strips[3], tapd_y), (pair.strips[2], tail_y), (pair.strips[4], tail_y),
                  (tail.strips[1], tail_mid)):
        kit.via(cell, "Metal1", "Metal2", sx, y)
    for sx in pair.strips[0:2] + pair.strips[5:7]:
        kit.via(cell, "Metal1", "Metal2", sx, out_y)
    hline(kit, cell, "Metal2", pair.strips[0] - 0.145, pair.strips[6] + 0.145, out_y, 0.2)
    hline(kit, cell, "Metal2", pair.strips[2] - 0.145, pair.strips[4] + 0.145, tail_y, 0.2)
    vline(kit, cell, "Metal2", tail.strips[1], tail_y - 0.1, tail_mid, 0.29)

    # Pin columns
    top = HEIGHT - PIN_HEIGHT
    columns = {
        "vss": ptap_left + tie_width / 2 + 0.25 - SUPPLY_WIDTH / 2,
        "fbk": fbk_x[0],
        "vbp": vbp_x[0],
        "in": in_x[0],
        "out": in_x[1],
        "tapd": fbk_x[1],
        "vdd": ntap_right - 0.5 + SUPPLY_WIDTH / 2,
    }
    for name, x in columns.items():
        width = SUPPLY_WIDTH if name in ("vdd", "vss") else SIGNAL_WIDTH
        kit.pin(cell, "Metal3", name, x - width / 2, top, x + width / 2, HEIGHT)

    # vss column to the ties and the capacitor's bottom plate
    vss_x = columns["vss"]
    vss_bottom = 5.0
    vline(kit, cell, "Metal3", vss_x, vss_bottom, top, SUPPLY_WIDTH)
    for y in (5.5, 6.5, 7.5):
        kit.via(cell, "Metal1", "Metal3", ptap_left + tie_width / 2, y)

    # in, vbp and fbk columns
    for name, y in (("fbk", fbk_y), ("vbp", vbp_y), ("in", in_y)):
        vline(kit, cell, "Metal3", columns[name], y - 0.1, top, SIGNAL_WIDTH)
        kit.via(cell, "Metal1", "Metal3", columns[name], y)

    # vdd column to the well ties
    vdd_y = ntap_top - tie_width / 2
    vline(kit, cell, "Metal3", columns["vdd"], vdd_y - 0.1, top, SUPPLY_WIDTH)
    kit.via(cell, "Metal1", "Metal3", ntap_right - tie_width / 2, vdd_y)

    # out column to the pair, the output cascode and the capacitor
    out_x = columns["out"]
    vline(kit, cell, "Metal3", out_x, output["drain_y"] - 0.1, top, SIGNAL_WIDTH)
    kit.via(cell, "Metal2", "Metal3", out_x, out_y)
    hline(kit, cell, "Metal2", out_x - 0.145, output["drains"][0], output["drain_y"], 0.2)
    kit.via(cell, "Metal2", "Metal3", out_x, output["drain_y"])

    # tapd column to the pair, the diode cascode and all mirror gates
    tapd_x = columns["tapd"]
    gate_y = diode["contact_y"]
    vline(kit, cell, "Metal3", tapd_x, gate_y - 0.1, top, SIGNAL_WIDTH)
    kit.via(cell, "Metal2", "Metal3", tapd_x, tapd_y)
    hline(kit, cell, "Metal2", pair.strips[3] - 0.145, tapd_x + 0.145, tapd_y, 0.2)
    kit.via(cell, "Metal2", "Metal3", tapd_x, gate_y)
    for half in (diode, output):
        kit.via(cell, "Metal1", "Metal2", half["contacts"][0], gate_y)
    hline(kit, cell, "Metal2", diode["contacts"][0] - 0.145, tapd_x + 0.145, gate_y, 0.2)
    vline(kit, cell, "Metal2", diode["drains"][1], diode["drain_y"], gate_y, 0.2)

    # Load capacitor over the whole cell, top plate out, bottom plate vss
    mim_x, mim_y = 3.0, 1.2
    kit.place(cell, kit.pcell("cmim", w="26u", l="26u"), mim_x, mim_y)
    island_y = HEIGHT - 1.4
    kit.box(cell, "TopMetal1", out_x - 1.0, mim_y + 25.6 - 0.8, out_x + 1.0, island_y + 0.8)
    kit.via(cell, "Metal3", "TopMetal1", out_x, island_y)
    for y in (14.0, 16.0, 18.0, 20.0):
        kit.via(cell, "Metal3", "Metal5", mim_x - 0.3, y)

    return cell
