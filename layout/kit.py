"""Drawing helpers on the kit's layers and PCells, in micrometres."""

import os
import sys

import klayout.db as db

_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(_KLAYOUT, "python"))
sys.path.append(os.path.join(_KLAYOUT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

DBU = 0.001

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "prBoundary": (189, 4),
}

# Pin shapes and their text go on purpose 2 (pin) and 25 (text) of the same metal
PIN_PURPOSE = 2
TEXT_PURPOSE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


GRID = 5


def um(value):
    """Micrometres to database units, on the kit's 5 nm manufacturing grid."""
    return GRID * int(round(value / DBU / GRID))


class Kit:
    def __init__(self, layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = DBU
        self._cells = {}

    def layer(self, name, purpose=0):
        number = LAYERS[name][0]
        return self.layout.layer(number, purpose)

    def cell(self, name):
        return self.layout.create_cell(name)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self._cells:
            cell = self.layout.create_cell(name, "SG13_dev", {k: v if isinstance(v, int) else str(v) for k, v in params.items()})
            if cell is None:
                raise ValueError(f"no PCell {name} with {params}")
            self._cells[key] = cell
        return self._cells[key]

    def place(self, parent, child, x=0.0, y=0.0, rotation=0, mirror=False):
        trans = db.Trans(rotation // 90, mirror, um(x), um(y))
        return parent.insert(db.CellInstArray(child.cell_index(), trans))

    def box(self, cell, layer, x1, y1, x2, y2, purpose=0):
        shape = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        cell.shapes(self.layer(layer, purpose)).insert(shape)
        return shape

    def pin(self, cell, layer, name, x1, y1, x2, y2):
        """A labelled port: the metal, its pin shape and the text at its centre."""
        self.box(cell, layer, x1, y1, x2, y2)
        self.box(cell, layer, x1, y1, x2, y2, PIN_PURPOSE)
        centre = db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))
        cell.shapes(self.layer(layer, TEXT_PURPOSE)).insert(db.Text(name, centre))
        cell.shapes(self.layer(layer, PIN_PURPOSE)).insert(db.Text(name, centre))

    def via(self, cell, bottom, top, x, y, columns=1, rows=1):
        """A via stack from one metal to another, centred on (x, y).

        The kit's stack draws its inner metals below their minimum area, so each gets a pad."""
        stack = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
        self.place(cell, stack, x, y)
        for metal in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            if metal in ("Metal2", "Metal3", "Metal4"):
                self.box(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        return stack

    def outline(self, cell, x1, y1, x2, y2):
        self.box(cell, "prBoundary", x1, y1, x2, y2)

    def poly_contact(self, cell, x, y):
        """One contact on gate poly, centred on (x, y), with its Metal1 pad."""
        self.box(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(cell, "Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)

    def tap(self, cell, kind, x1, y1, x2, y2):
        """A substrate (kind "p") or well (kind "n") tie filling the box with contacts.

        An n tie needs NWell around it, at least 0.31 um beyond the box, drawn by the caller."""
        self.box(cell, "Activ", x1, y1, x2, y2)
        if kind == "p":
            self.box(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        size, space, margin = 0.16, 0.2, 0.07
        columns = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
        rows = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
        left = (x1 + x2) / 2 - (columns * (size + space) - space) / 2
        bottom = (y1 + y2) / 2 - (rows * (size + space) - space) / 2
        for column in range(columns):
            for row in range(rows):
                cx = left + column * (size + space)
                cy = bottom + row * (size + space)
                self.box(cell, "Cont", cx, cy, cx + size, cy + size)
        self.box(cell, "Metal1", x1, y1, x2, y2)

    def bbox(self, cell):
        box = cell.bbox()
        return box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU

    def write(self, path, top):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        options = db.SaveLayoutOptions()
        options.add_cell(top.cell_index())
        self.layout.write(path, options)
