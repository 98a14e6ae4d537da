"""Compensation capacitor of one pixel, one MIM device from amp (top plate) to vss (bottom plate)."""

# C_comp is one SIDE x SIDE um cap_cmim, as in circuits/photoreceptor.spice
SIDE = 36

# The PCell's bottom plate reaches this far beyond the MIM, and a strip on each side holds a via
PLATE = 0.6
STRIP = 2.5
PIN_DEPTH = 1.0


def draw(kit):
    """The capacitor with vss beside its left edge and amp beside its right edge, both as pins on the top edge."""
    cell = kit.cell("compensation")
    device = kit.pcell("cmim", w=f"{SIDE}u", l=f"{SIDE}u")
    kit.place(cell, device, PLATE, PLATE)
    plate = SIDE + 2 * PLATE
    top_plate = device.dbbox_per_layer(kit.layer("TopMetal1")).moved(PLATE, PLATE)
    y = top_plate.top - 1.0

    # Bottom plate to vss through a Metal5 tab on the left, outside the MIM
    vss_x = -STRIP / 2
    kit.box(cell, "Metal5", -STRIP + 0.3, y - 0.8, 0.0, y + 0.8)
    kit.via(cell, "Metal3", "Metal5", vss_x, y)

    # Top plate to amp over the bottom plate's edge on TopMetal1, down to Metal3 beyond it
    amp_x = plate + STRIP / 2
    kit.box(cell, "TopMetal1", top_plate.right - 2.0, y - 1.0, amp_x + 0.9, y + 1.0)
    kit.via(cell, "Metal3", "TopMetal1", amp_x, y)

    for name, x in (("vss", vss_x), ("amp", amp_x)):
        kit.box(cell, "Metal3", x - 0.3, y - 0.3, x + 0.3, plate)
        kit.pin(cell, "Metal3", name, x - 0.3, plate - PIN_DEPTH, x + 0.3, plate)

    kit.outline(cell, -STRIP, 0, plate + STRIP, plate)
    return cell
