"""Capacitor array of both pixels: C_c and C_g units interdigitated, with a ring of dummies."""

UNIT = 10.0
PITCH = 12.0
COLUMNS = 24
ROWS = 27
COUPLING_ROWS = (12, 13, 14)

# Columns run A B B A so that both pixels share one centroid, and neighbours of one pixel share
# a bottom plate.
PATTERN = "ABBA" * (COLUMNS // 4)

# The bottom dummy row sits one micrometre further out than the others, to leave room for the
# vias that take each bottom plate (fb) down to Metal4.
BOTTOM_GAP = 3.0
FB_BAR_B = -20.0
FB_BAR_A = -24.0
PLATE = 0.6
TOP_PLATE = 0.04


def _x(column):
    return column * PITCH


def _y(row):
    if row < 0:
        return -UNIT - BOTTOM_GAP
    return row * PITCH


def _groups():
    """Runs of neighbouring columns of one pixel, which share one Metal5 plate."""
    groups = []
    start = 0
    for column in range(1, COLUMNS + 1):
        if column == COLUMNS or PATTERN[column] != PATTERN[start]:
            groups.append((PATTERN[start], start, column - 1))
            start = column
    return groups


def draw(kit):
    cell = kit.cell("capacitors")
    unit = kit.pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    top = _y(ROWS - 1) + UNIT
    dummy_top = ROWS * PITCH

    # Units
    for column in range(-1, COLUMNS + 1):
        for row in range(-1, ROWS + 1):
            kit.place(cell, unit, _x(column), _y(row))

    # Bottom plates of the active units, one per run of columns
    for pixel, first, last in _groups():
        kit.box(cell, "Metal5", _x(first) - PLATE, -1.6, _x(last) + UNIT + PLATE, top + PLATE)

    # Dummy ring, both plates joined and on vss
    left, right = _x(-1), _x(COLUMNS)
    bottom = _y(-1)
    kit.box(cell, "Metal5", left - PLATE, bottom - PLATE, right + UNIT + PLATE, bottom + UNIT + PLATE)
    kit.box(cell, "Metal5", left - PLATE, dummy_top - PLATE, right + UNIT + PLATE, dummy_top + UNIT + PLATE)
    for x in (left, right):
        kit.box(cell, "Metal5", x - PLATE, bottom - PLATE, x + UNIT + PLATE, dummy_top + UNIT + PLATE)
    kit.box(cell, "TopMetal1", left - TOP_PLATE, bottom - TOP_PLATE, right + UNIT + TOP_PLATE, bottom + UNIT + TOP_PLATE)
    kit.box(cell, "TopMetal1", left - TOP_PLATE, dummy_top - TOP_PLATE, right + UNIT + TOP_PLATE, dummy_top + UNIT + TOP_PLATE)
    for x in (left, right):
        kit.box(cell, "TopMetal1", x - TOP_PLATE, bottom - TOP_PLATE, x + UNIT + TOP_PLATE, dummy_top + UNIT + TOP_PLATE)

    # Dummy bottom plates to the ring's top metal, by tabs outside the units
    for x in (left - PLATE - 1.5, right + UNIT + PLATE + 1.5):
        for y in (bottom + UNIT / 2, dummy_top + UNIT / 2):
            kit.box(cell, "Metal5", x - 1.5, y - 1.5, x + 1.5, y + 1.5)
            kit.box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            ring = left + 1.0 if x < left else right + UNIT - 1.0
            kit.box(cell, "TopMetal1", min(x - 1.5, ring), y - 1.5, max(x + 1.5, ring), y + 1.5)

    # Top plates, C_g to the ring, C_c to its pixel's output line
    low, high = COUPLING_ROWS[0], COUPLING_ROWS[-1]
    for column in range(COLUMNS):
        x = _x(column)
        kit.box(cell, "TopMetal1", x - TOP_PLATE, bottom + UNIT, x + UNIT + TOP_PLATE, _y(low - 1) + UNIT + TOP_PLATE)
        kit.box(cell, "TopMetal1", x - TOP_PLATE, _y(low) - TOP_PLATE, x + UNIT + TOP_PLATE, _y(high) + UNIT + TOP_PLATE)
        kit.box(cell, "TopMetal1", x - TOP_PLATE, _y(high + 1) - TOP_PLATE, x + UNIT + TOP_PLATE, dummy_top)

    # Output lines on TopMetal2 across the coupling rows, A leaving on the left and B on the right
    lines = {"A": _y(low) + UNIT / 2, "B": _y(high) + UNIT / 2}
    width = 4.0
    a_columns = [c for c in range(COLUMNS) if PATTERN[c] == "A"]
    b_columns = [c for c in range(COLUMNS) if PATTERN[c] == "B"]
    edge = 14.0
    kit.box(cell, "TopMetal2", left - edge, lines["A"] - width / 2, _x(a_columns[-1]) + UNIT, lines["A"] + width / 2)
    kit.box(cell, "TopMetal2", _x(b_columns[0]), lines["B"] - width / 2, right + UNIT + edge, lines["B"] + width / 2)
    for column in range(COLUMNS):
        y = lines[PATTERN[column]]
        x = _x(column) + UNIT / 2
        for dx in (-1.5, 1.5):
            kit.box(cell, "TopVia2", x + dx - 0.45, y - 0.45, x + dx + 0.45, y + 0.45)

    # Bottom plates down to the fb bars, A on Metal3 and B on Metal4
    for pixel, first, last in _groups():
        centre = (_x(first) + _x(last) + UNIT) / 2
        for offset in ((-3.0, 3.0) if first != last else (0.0,)):
            x = centre + offset
            kit.box(cell, "Metal4", x - 0.6, -1.6, x + 0.6, -0.9)
            for dx in (-0.25, 0.25):
                for y in (-1.55, -1.14):
                    kit.box(cell, "Via4", x + dx - 0.095, y, x + dx + 0.095, y + 0.19)
            if pixel == "B":
                kit.box(cell, "Metal4", x - 0.6, FB_BAR_B - 0.6, x + 0.6, -0.9)
            else:
                kit.box(cell, "Metal4", x - 0.6, -6.0, x + 0.6, -0.9)
                kit.via(cell, "Metal3", "Metal4", x, -5.6, 1, 2)
                kit.box(cell, "Metal3", x - 0.6, FB_BAR_A - 0.6, x + 0.6, -5.2)
    kit.box(cell, "Metal4", _x(0), FB_BAR_B - 0.6, _x(COLUMNS - 1) + UNIT, FB_BAR_B + 0.6)
    kit.box(cell, "Metal3", _x(0) - 2.0, FB_BAR_A - 0.6, _x(COLUMNS - 1) + UNIT + 2.0, FB_BAR_A + 0.6)

    cell.ports = {
        "fb_a": (_x(COLUMNS // 2) - 3.0, FB_BAR_A),
        "fb_b": (_x(COLUMNS // 2) - 3.0, FB_BAR_B),
        "pix_a": (left - edge + width / 2, lines["A"]),
        "pix_b": (right + UNIT + edge - width / 2, lines["B"]),
    }
    return cell
