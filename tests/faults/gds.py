"""Deliberate test bug helpers, tests only: a fault drawn into a copy of a healthy GDS, never into the product.

A planted fault drawn into the copy with klayout.db.

The block's generator draws only the healthy layout; a test reads that GDS into a `Copy`,
damages it with one of the edits below and writes it elsewhere. Each edit finds its place
in the GDS itself (a layer's shapes, the pin labels) or in a box the caller takes from the
layout build's own description of what it drew (its terminal boxes), never by drawing
the layout again. `changes` then tells every layer the copy differs in from the healthy
GDS, so that the test can check the damage is only where it meant it.

Layers are named as in chopflow.layout.rules.LAYERS; coordinates are database units
unless a name says um.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Sequence

import klayout.db as db

from chopflow.layout import rules as R

_NAMES = {v: k for k, v in R.LAYERS.items()}


class Copy:
    """A healthy GDS read for damage, its top cell flattened so that every shape is the
    cell's own (what each edit finds and changes); write() saves the damaged copy."""

    def __init__(self, healthy, cell: str):
        self.healthy = Path(healthy)
        self.layout = db.Layout(True)           # editable: shapes can be erased
        self.layout.read(str(self.healthy))
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise ValueError(f"{healthy} holds no cell {cell}")
        self.top.flatten(-1, True)

    def shapes(self, name: str) -> db.Shapes:
        return self.top.shapes(self.layout.layer(*R.LAYERS[name]))

    def region(self, name: str) -> db.Region:
        return db.Region(self.shapes(name))

    def box(self, box_um: Sequence[float]) -> db.Box:
        """A box given in um (left, bottom, right, top) in database units."""
        return db.DBox(*box_um).to_itype(self.layout.dbu)

    def write(self, path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def delete_cuts(copy: Copy, layer: str, within: db.Box) -> List[db.Box]:
    """Erase every shape of the cut layer lying wholly inside `within`; returns their boxes."""
    shapes = copy.shapes(layer)
    hits = [s for s in shapes.each_overlapping(within) if s.bbox().inside(within)]
    boxes = [s.bbox() for s in hits]
    for s in hits:
        shapes.erase(s)
    return boxes


def cut_spacing(copy: Copy, layer: str, gap: int, size: int, clear: int) -> db.Box:
    """Add a floating `size` square `gap` to the left of a rectangle of `layer`: the first
    rectangle (left to right, then bottom to top) whose left side has room, meaning that
    within `clear` of the square the layer holds that rectangle alone. The gap is then
    the only spacing the square breaks. Returns the square."""
    merged = copy.region(layer).merged()
    for poly in sorted(merged.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        b = poly.bbox()
        if not poly.is_box() or b.height() < size:
            continue
        y0 = (b.center().y - size // 2) // R.GRID * R.GRID
        square = db.Box(b.left - gap - size, y0, b.left - gap, y0 + size)
        if merged.interacting(db.Region(square.enlarged(clear, clear))).count() == 1:
            copy.shapes(layer).insert(square)
            return square
    raise ValueError(f"no {layer} rectangle with {clear} nm free on its left")


def labelled_shape(copy: Copy, layer: str, text: str) -> db.Polygon:
    """The merged shape of `layer` under the one label `text` on the layer's label purpose."""
    spots = [s.text_trans.disp for s in copy.shapes(layer + ".label").each()
             if s.is_text() and s.text_string == text]
    if len(spots) != 1:
        raise ValueError(f"{len(spots)} labels {text!r} on {layer}, one expected")
    hits = [p for p in copy.region(layer).merged().each() if p.inside(spots[0])]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} {layer} shapes under the label {text!r}, one expected")
    return hits[0]


def bridge(copy: Copy, layer: str, a: str, b: str, width: int) -> db.Box:
    """Join the shapes labelled a and b (one above the other) with a `width` strip of the
    same layer, at the first place from the left where a strip across the gap between them
    (reaching 1 nm into each) touches those two shapes alone and no pin shape. The strip
    drawn there runs on over both shapes' full height, within the x span they share (on a
    shape that is not a rectangle it may cross more of the layer, which the test sees in
    `changes`). Returns the strip drawn."""
    sa, sb = labelled_shape(copy, layer, a), labelled_shape(copy, layer, b)
    lo, hi = sorted((sa.bbox(), sb.bbox()), key=lambda x: x.bottom)
    if lo.top >= hi.bottom:
        raise ValueError(f"{a} and {b} do not lie one above the other on {layer}")
    merged = copy.region(layer).merged()
    pins = copy.region(layer + ".pin")
    ends = db.Region(sa) + db.Region(sb)
    for x in range(max(lo.left, hi.left), min(lo.right, hi.right) - width + 1, width):
        strip = db.Box(x, lo.top - 1, x + width, hi.bottom + 1)
        touched = merged.interacting(db.Region(strip))
        if touched.count() == 2 and (touched ^ ends).is_empty() and pins.interacting(db.Region(strip)).is_empty():
            strip = db.Box(x, lo.bottom, x + width, hi.top)
            copy.shapes(layer).insert(strip)
            return strip
    raise ValueError(f"no place where a {layer} strip joins {a} and {b} alone")


@dataclass
class Change:
    """What one layer of the damaged copy lost and gained against the healthy GDS."""
    removed: db.Region
    added: db.Region
    texts_removed: set = field(default_factory=set)
    texts_added: set = field(default_factory=set)


def _layers(path, cell: str) -> Dict[tuple, tuple]:
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{path} holds no cell {cell}")
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        texts = {(t.string, t.x, t.y) for t in db.Texts(top.begin_shapes_rec(li)).each()}
        out[(info.layer, info.datatype)] = (db.Region(top.begin_shapes_rec(li)).merged(), texts)
    return out


def changes(healthy, damaged, cell: str) -> Dict[str, Change]:
    """Every layer whose shapes or labels differ between the two GDS files (flattened),
    by its LAYERS name (else 'layer/datatype')."""
    a, b = _layers(healthy, cell), _layers(damaged, cell)
    empty = (db.Region(), set())
    out = {}
    for key in sorted(set(a) | set(b)):
        (ra, ta), (rb, tb) = a.get(key, empty), b.get(key, empty)
        ch = Change(ra - rb, rb - ra, ta - tb, tb - ta)
        if not (ch.removed.is_empty() and ch.added.is_empty() and not ch.texts_removed and not ch.texts_added):
            out[_NAMES.get(key, f"{key[0]}/{key[1]}")] = ch
    return out


def same_area(region: db.Region, boxes: Sequence[db.Box]) -> bool:
    """The region covers exactly the union of the boxes."""
    want = db.Region()
    for b in boxes:
        want.insert(b)
    return (region ^ want).is_empty()
