import json

import klayout.db as db

from . import tech


def um(value):
    return round(value * tech.DBU, 3)


class Drawing:
    """A cell being drawn: klayout.db shapes in database units, each conductor recorded with its net."""

    def __init__(self, name, notes=("regions", "fingers", "dummies", "pins")):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.record = []
        self.notes = {kind: [] for kind in notes}

    def index(self, name):
        number, datatype = tech.layer(name)
        return self.layout.layer(number, datatype)

    def rect(self, layer, x1, y1, x2, y2, net=None, track=None, shield=False):
        """A rectangle; every coordinate must lie on the manufacturing grid."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        for value in (x1, y1, x2, y2):
            if value % tech.GRID:
                raise AssertionError(f"{self.name}: {layer} at {value} nm is off the {tech.GRID} nm grid")
        if x2 <= x1 or y2 <= y1:
            raise AssertionError(f"{self.name}: empty {layer} rectangle {x1},{y1} {x2},{y2}")
        self.cell.shapes(self.index(layer)).insert(db.Box(x1, y1, x2, y2))
        if net is not None:
            self.record.append({"net": net, "layer": layer, "track": track, "shield": shield,
                                "points": [[um(x1), um(y1)], [um(x2), um(y1)], [um(x2), um(y2)], [um(x1), um(y2)]]})

    def note(self, kind, entry):
        self.notes.setdefault(kind, []).append(entry)

    def place(self, child, x=0, y=0, turned=False):
        """An instance of the Cell child with its origin at (x, y), turned by 180 degrees if asked.

        The child's tree is copied into this layout once, under its own name, and every
        further placement refers to that copy.
        """
        target = self.layout.cell(child.name)
        if target is None:
            target = self.layout.create_cell(child.name)
            target.copy_tree(child.top)
        for value in (x, y):
            if value % tech.GRID:
                raise AssertionError(f"{self.name}: {child.name} placed at {value} nm, off the {tech.GRID} nm grid")
        rotation = 2 if turned else 0         # quarter turns
        self.cell.insert(db.CellInstArray(target.cell_index(), db.Trans(rotation, False, x, y)))
        return target

    def polygons(self, layer, region, net=None, shield=False):
        """Every merged polygon of a klayout Region, holes kept; each recorded with its net."""
        for polygon in region.merged().each():
            for point in list(polygon.each_point_hull()) + [p for h in range(polygon.holes()) for p in polygon.each_point_hole(h)]:
                if point.x % tech.GRID or point.y % tech.GRID:
                    raise AssertionError(f"{self.name}: {layer} at {point} is off the {tech.GRID} nm grid")
            self.cell.shapes(self.index(layer)).insert(polygon)
            if net is not None:
                self.record.append({"net": net, "layer": layer, "track": None, "shield": shield,
                                    "points": [[um(p.x), um(p.y)] for p in polygon.each_point_hull()],
                                    "holes": [[[um(p.x), um(p.y)] for p in polygon.each_point_hole(h)]
                                              for h in range(polygon.holes())]})

    def account(self, layer, box, net, track=None, shield=False):
        """Record a conductor that a placed cell draws, so the net record holds it too."""
        x1, y1, x2, y2 = box
        self.record.append({"net": net, "layer": layer, "track": track, "shield": shield,
                            "points": [[um(x1), um(y1)], [um(x2), um(y1)], [um(x2), um(y2)], [um(x1), um(y2)]]})

    def label(self, metal, text, x, y, box):
        """A port: its name on the metal's label layer and the metal's pin shape, in the top cell."""
        self.cell.shapes(self.index(f"{metal}.label")).insert(db.Text(text, db.Trans(x, y)))
        self.rect(f"{metal}.pin", *box)
        self.note("pins", {"net": text, "layer": f"{metal}.pin", "at": [um(x), um(y)], "box": [um(v) for v in box]})

    def gds(self):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        return self.layout.write_bytes(options)

    def nets(self, **more):
        record = {"cell": self.name, "unit": "um",
                  "segments": sorted(self.record, key=lambda r: (r["net"], r["layer"], r["points"]))}
        record.update(self.notes)
        record.update(more)
        return json.dumps(record, indent=1) + "\n"

    @classmethod
    def loaded(cls, layout, cell, record):
        """A finished drawing read back from its files: the layout, its top cell and the net record."""
        drawing = cls.__new__(cls)
        drawing.layout, drawing.cell, drawing.name = layout, cell, cell.name
        drawing.record = list(record.get("segments", []))
        drawing.notes = {key: value for key, value in record.items()
                         if key not in ("cell", "unit", "segments", "ports", "substrate", "well")}
        return drawing
