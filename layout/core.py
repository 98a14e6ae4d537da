"""Matched core: both photoreceptors and both buffers, drawn with the kit's PCells."""

import sys

import amplifiers
import buffer
import capacitors
import compensation
import kit as kit_module

TRACK_WIDTH = 0.6
TRACK_PITCH = 1.4
SUPPLY_WIDTH = 2.0
CELL_GAP = 6.0
JOG_WIDTH = 0.5

# Channel tracks from the top down, each a pixel A net and its pixel B twin on one line.
# The photodiode nets run below the supplies, away from the outputs and amp. Next to a pixel
# output the amplifier's gain multiplies their coupling, which cut the bandwidth by a fifth when
# they were neighbours, and amp carries the same gain.
TRACKS = [
    ("pix_a", "pix_b"),
    ("amp_a", "amp_b"),
    ("out_a", "out_b"),
    ("fbk_a", "fbk_b"),
    ("tapd_a", "tapd_b"),
    ("vbp",),
    ("vfd_a",),
    ("vfd_b",),
    ("vbe",),
    ("vbf",),
    ("vbx",),
    ("vdd",),
    ("vss",),
    ("src_a", "src_b"),
    ("pd_a", "pd_b"),
]

CORE_PORTS = ["vdd", "vss", "pd_a", "pd_b", "src_a", "src_b", "out_a", "out_b", "fbk_a", "fbk_b",
              "tapd_a", "tapd_b", "vbp", "vfd_a", "vfd_b", "vbe", "vbf", "vbx"]


def pins(kit, cell):
    """Port names and centres of a cell, read from its Metal3 pin texts."""
    found = {}
    layer = kit.layer("Metal3", kit_module.TEXT_PURPOSE)
    for shape in cell.shapes(layer).each():
        if shape.is_text():
            position = shape.text_pos
            found[shape.text_string] = (position.x * kit_module.DBU, position.y * kit_module.DBU)
    return found


def placed_pins(kit, cell, x, y, mirror, rename):
    """A placed cell's pins in core coordinates, under the core's net names."""
    result = {}
    box = cell.bbox()
    for name, (px, py) in pins(kit, cell).items():
        if mirror:
            px = box.right * kit_module.DBU - (px - box.left * kit_module.DBU)
        result.setdefault(rename.get(name, name), []).append((x + px, y + py))
    return result


def place_cell(kit, core, cell, x, y, mirror=False):
    """Places a cell with its bounding box's lower left corner at (x, y), mirrored about its axis."""
    box = cell.bbox()
    left, bottom, right = box.left * kit_module.DBU, box.bottom * kit_module.DBU, box.right * kit_module.DBU
    if mirror:
        kit.place(core, cell, x + right, y - bottom, rotation=180, mirror=True)
    else:
        kit.place(core, cell, x - left, y - bottom)
    return x - left, y - bottom


def draw(kit):
    core = kit.cell("core")
    amplifier_cell = amplifiers.draw(kit)
    buffer_cell = buffer.draw(kit)
    compensation_cell = compensation.draw(kit)
    capacitor_cell = capacitors.draw(kit)

    # Row of cells: the amplifiers under the centre of the array, the compensation capacitors
    # beside them and the buffers outside those, pixel B's cells mirrored
    amp_box = amplifier_cell.bbox()
    buf_box = buffer_cell.bbox()
    comp_box = compensation_cell.bbox()
    amp_width = amp_box.width() * kit_module.DBU
    buf_width = buf_box.width() * kit_module.DBU
    comp_width = comp_box.width() * kit_module.DBU
    array_centre = capacitors._x(capacitors.COLUMNS) / 2 - (capacitors.PITCH - capacitors.UNIT) / 2
    amp_x = array_centre - amp_width / 2
    comp_a_x = amp_x - CELL_GAP - comp_width
    comp_b_x = amp_x + amp_width + CELL_GAP
    buffer_a_x = comp_a_x - CELL_GAP - buf_width
    buffer_b_x = comp_b_x + comp_width + CELL_GAP

    # Channel between the row and the array
    supplies = {"vdd", "vss"}
    track_y = []
    channel_top = capacitors.FB_BAR_A - 4.0
    y = channel_top
    for nets in TRACKS:
        width = SUPPLY_WIDTH if nets[0] in supplies else TRACK_WIDTH
        y -= TRACK_PITCH - TRACK_WIDTH + width
        track_y.append((nets, y + width / 2, width))
    row_top = y - 2.0

    # Cells, buffer B mirrored, and their pins under the core's net names
    at = {}
    ox, oy = place_cell(kit, core, amplifier_cell, amp_x, row_top - amp_box.height() * kit_module.DBU)
    at.update(placed_pins(kit, amplifier_cell, ox, oy, False, {}))
    for pixel, x, mirror in (("a", buffer_a_x, False), ("b", buffer_b_x, True)):
        ox, oy = place_cell(kit, core, buffer_cell, x, row_top - buf_box.height() * kit_module.DBU, mirror)
        rename = {"in": f"pix_{pixel}", "out": f"out_{pixel}", "fbk": f"fbk_{pixel}", "tapd": f"tapd_{pixel}"}
        for name, points in placed_pins(kit, buffer_cell, ox, oy, mirror, rename).items():
            at.setdefault(name, []).extend(points)
    for pixel, x, mirror in (("a", comp_a_x, False), ("b", comp_b_x, True)):
        ox, oy = place_cell(kit, core, compensation_cell, x, row_top - comp_box.height() * kit_module.DBU, mirror)
        for name, points in placed_pins(kit, compensation_cell, ox, oy, mirror, {"amp": f"amp_{pixel}"}).items():
            at.setdefault(name, []).extend(points)
    kit.place(core, capacitor_cell, 0, 0)

    left_edge = min(buffer_a_x, -30.0) - 4.0
    right_edge = max(buffer_b_x + buf_width, capacitors._x(capacitors.COLUMNS) + capacitors.UNIT + 18.0) + 4.0

    # Tracks, A nets from the left edge and B nets to the right edge
    lines = {}
    for nets, centre, width in track_y:
        for net in nets:
            xs = [p[0] for p in at.get(net, [])]
            if net.startswith("amp"):
                # amp only joins the amplifiers to the capacitor beside them
                x1, x2 = min(xs) - 1.0, max(xs) + 1.0
            elif len(nets) == 2 and net.endswith("_a"):
                x1, x2 = left_edge, max(xs) + 1.0
            elif len(nets) == 2:
                x1, x2 = min(xs) - 1.0, right_edge
            else:
                x1, x2 = left_edge, right_edge
            if net.startswith("pix"):
                x1 = min(x1, capacitor_cell.ports[net][0] - 2.0) if net.endswith("_a") else x1
                x2 = max(x2, capacitor_cell.ports[net][0] + 2.0) if net.endswith("_b") else x2
            kit.box(core, "Metal4", x1, centre - width / 2, x2, centre + width / 2)
            lines[net] = (centre, width, x1, x2)

    # Jogs from each pin up to its track
    for net, points in at.items():
        if net in ("fb_a", "fb_b"):
            continue
        centre, width, _, _ = lines[net]
        for px, py in points:
            kit.box(core, "Metal3", px - JOG_WIDTH / 2, py - 0.3, px + JOG_WIDTH / 2, centre + 0.3)
            kit.via(core, "Metal3", "Metal4", px, centre, 1, 1 if width < 1.0 else 2)

    # Adaptive nodes straight down from the array's bars
    for net in ("fb_a", "fb_b"):
        for px, py in at[net]:
            if net == "fb_a":
                kit.box(core, "Metal3", px - JOG_WIDTH / 2, py - 0.3, px + JOG_WIDTH / 2, capacitors.FB_BAR_A + 0.6)
            else:
                kit.box(core, "Metal4", px - JOG_WIDTH / 2, capacitors.FB_BAR_A - 2.8, px + JOG_WIDTH / 2, capacitors.FB_BAR_B)
                kit.via(core, "Metal3", "Metal4", px, capacitors.FB_BAR_A - 2.4, 1, 1)
                kit.box(core, "Metal3", px - JOG_WIDTH / 2, py - 0.3, px + JOG_WIDTH / 2, capacitors.FB_BAR_A - 2.0)

    # Pixel outputs down each side of the array on TopMetal2
    for net in ("pix_a", "pix_b"):
        px, py = capacitor_cell.ports[net]
        centre = lines[net][0]
        kit.box(core, "TopMetal2", px - 2.0, centre - 2.0, px + 2.0, py + 2.0)
        kit.via(core, "Metal4", "TopMetal2", px, centre, 2, 1)

    # Array's ring to vss, on Metal3 across the channel's tracks
    ring_x = capacitors._x(-1) - capacitors.PLATE - 1.5
    ring_y = capacitors._y(-1) + capacitors.UNIT / 2
    kit.via(core, "Metal3", "Metal5", ring_x, ring_y, 2, 2)
    kit.box(core, "Metal3", ring_x - 0.6, lines["vss"][0], ring_x + 0.6, ring_y + 0.6)
    kit.via(core, "Metal3", "Metal4", ring_x, lines["vss"][0], 1, 2)

    # Ports on the core's edges
    for net in CORE_PORTS:
        centre, width, x1, x2 = lines[net]
        x = x1 if x1 == left_edge else x2 - 1.0
        kit.pin(core, "Metal4", net, x, centre - width / 2, x + 1.0, centre + width / 2)
    return core


def main(path):
    kit = kit_module.Kit()
    core = draw(kit)
    kit.write(path, core)


if __name__ == "__main__":
    main(sys.argv[1])
