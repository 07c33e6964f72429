"""Cell layout in klayout.db: the row template around whatever the cell's kind places inside it."""

from pathlib import Path

import klayout.db as db

from . import BuildError
from .template import Template

# GDS numbers from the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "NWell": (31, 0),
    "pSD": (14, 0),
    "prBoundary": (189, 4),
}


class Drawing:
    """Regions by layer name, and labels, of one cell under construction."""

    def __init__(self, name, rules, template):
        self.name = name
        self.rules = rules
        self.template = template
        self.regions = {layer: db.Region() for layer in LAYERS}
        self.labels = []

    def add(self, layer, shape):
        self.regions[layer].insert(shape)

    def label(self, text, layer, point):
        self.labels.append((text, layer, point))

    def contact(self, x, y):
        half = self.rules.nm("Cnt.a") // 2
        self.add("Cont", db.Box(x - half, y - half, x + half, y + half))

    def contact_line(self, start, end):
        """Metal1 over a straight run of contacts, with the endcap enclosure on every side."""
        half = self.rules.nm("Cnt.a") // 2 + self.rules.nm("M1.c1")
        box = db.Box(min(start[0], end[0]) - half, min(start[1], end[1]) - half,
                     max(start[0], end[0]) + half, max(start[1], end[1]) + half)
        self.add("Metal1", box)

    def to_layout(self):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)
        for name, region in self.regions.items():
            if not region.is_empty():
                cell.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
        for text, layer, point in self.labels:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(point)))
        return layout


def draw_ring(drawing, ring, solid):
    """Activ, contacts and Metal1 of one guard ring; solid fills the ring's hole with tap."""
    template = drawing.template
    activ = db.Region(ring.outer)
    if not solid:
        activ -= db.Region(ring.inner)
    drawing.regions["Activ"] += activ

    columns = template.contact_columns()
    for y in (ring.bottom, ring.top):
        for x in columns:
            drawing.contact(x, y)
        drawing.contact_line((columns[0], y), (columns[-1], y))
    for x in (columns[0], columns[-1]):
        for y in template.contact_rows(ring.bottom, ring.top)[1:-1]:
            drawing.contact(x, y)
        drawing.contact_line((x, ring.bottom), (x, ring.top))
    return activ


def draw_template(drawing, solid=False):
    """Rails, both rings, NWell, pSD, boundary and the supply labels."""
    template, rules = drawing.template, drawing.rules
    solid = solid or not template.hollow()

    # substrate ring and its implant
    ptap = template.ptap()
    activ = draw_ring(drawing, ptap, solid)
    drawing.regions["pSD"] += activ.sized(rules.nm("pSD.c1"))

    # NWell ring
    draw_ring(drawing, template.ntap(), solid)
    drawing.add("NWell", template.nwell())

    # rails
    for net, y in (("VSS", 0), ("VDD", template.height)):
        rail = template.rail(y)
        drawing.add("Metal1", rail)
        drawing.add("Metal1.pin", rail)
        drawing.label(net, "Metal1.text", rail.center())

    drawing.add("prBoundary", db.Box(0, 0, template.width, template.height))


def build(spec, rules):
    """The layout of one cell from its spec."""
    template = Template(rules, spec.sites)
    drawing = Drawing(spec.name, rules, template)
    if spec.kind == "tap":
        draw_template(drawing)
    elif spec.kind == "fill":
        draw_template(drawing, solid=True)
    else:
        raise BuildError(f"{spec.name}: the generator draws no cell of kind {spec.kind} yet")
    return drawing.to_layout()


def write(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path
