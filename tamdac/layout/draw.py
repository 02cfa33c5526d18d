# Layout drawing

import klayout.db as db

# layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "MIM": (36, 0), "prBoundary": (189, 4),
}
LABEL_LAYERS = {"Metal1": (8, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
                "TopMetal1": (126, 25), "TopMetal2": (134, 25)}

VIA = 0.19              # Via1..Via4 width
LINE = 0.21             # M1 line that holds a Via1
TRACK = 0.20            # M2 track
TRACK_PITCH = 0.41
PAD = 0.38              # M2..M4 pad under a stacked via (Mn.d)
CONT = 0.16


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABEL_LAYERS[layer])
        self.cell.shapes(index).insert(db.DText(text, x, y))

    def stack(self, x, y, low, high):
        """Vias from Metal<low> up to Metal<high> at one point, with pads between."""
        for level in range(low, high):
            self.square(f"Via{level}", x, y, VIA)
            if level > low:
                self.square(f"Metal{level}", x, y, PAD)

    def poly_contact(self, x, y):
        self.square("Cont", x, y, CONT)


def snap(value):
    return round(value / 0.005) * 0.005


