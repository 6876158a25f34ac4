"""Cell frame (boundary, rails, wells, taps), shapes, labels and the GDS writer."""

import datetime
import math
from dataclasses import dataclass, field

import gdstk

from . import tech
from .tech import snap

STAMP = datetime.datetime(2000, 1, 1)


@dataclass
class Drawing:
    name: str
    width: float
    height: float
    shapes: dict = field(default_factory=dict)    # layer -> [(x0, y0, x1, y1)]
    labels: list = field(default_factory=list)    # (layer, text, x, y)
    nets: dict = field(default_factory=dict)      # layer -> [(rect, net)] for Metal1 and Metal2

    def rect(self, layer, x0, y0, x1, y1, net=None):
        if layer not in tech.LAYERS:
            raise KeyError(f"unknown layer {layer}")
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if box[2] - box[0] <= 0 or box[3] - box[1] <= 0:
            raise ValueError(f"{self.name}: empty {layer} shape {box}")
        self.shapes.setdefault(layer, []).append(box)
        if net is not None:
            self.nets.setdefault(layer, []).append((box, net))
        return box

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y)))


def site_width(template):
    return template["site"]["width"]


def cell_width(template, columns_span):
    """Round an x extent up to whole sites."""
    site = site_width(template)
    return snap(math.ceil(columns_span / site - 1e-6) * site)


def draw_frame(drawing, template):
    width, height = drawing.width, drawing.height
    rails = template["rails"]
    half = rails["width"] / 2
    drawing.rect("prBoundary", 0, 0, width, height)

    # rails
    drawing.rect("Metal1", 0, rails["vss_y"] - half, width, rails["vss_y"] + half, net="VSS")
    drawing.rect("Metal1", 0, rails["vdd_y"] - half, width, rails["vdd_y"] + half, net="VDD")

    # wells and implant
    nwell = template["nwell"]
    drawing.rect("NWell", -nwell["overhang"], nwell["y0"], width + nwell["overhang"], nwell["y1"])
    for part in ("tap", "pmos"):
        psd = template["psd"][part]
        drawing.rect("pSD", -psd["overhang"], psd["y0"], width + psd["overhang"], psd["y1"])

    # substrate and well taps
    taps = template["taps"]
    for row in ("vss", "vdd"):
        drawing.rect("Activ", 0, taps[row]["y0"], width, taps[row]["y1"])
    contacts = taps["contacts"]
    size = contacts["size"]
    x = contacts["x_offset"]
    while x + size <= width + 1e-9:
        for y in (contacts["vss_y"], contacts["vdd_y"]):
            drawing.rect("Cont", x, y - size / 2, x + size, y + size / 2)
        x = snap(x + contacts["pitch"])


def write_gds(drawing, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(drawing.name)
    for layer, boxes in drawing.shapes.items():
        number, datatype = tech.LAYERS[layer]
        merged = gdstk.boolean([gdstk.rectangle((b[0], b[1]), (b[2], b[3])) for b in boxes], [],
                               "or", layer=number, datatype=datatype)
        cell.add(*merged)
    for layer, text, x, y in drawing.labels:
        number, datatype = tech.LAYERS[layer]
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
    # gdstk stamps the clock by default, so the same drawing would give a different file each run
    library.write_gds(path, timestamp=STAMP)
    return path
