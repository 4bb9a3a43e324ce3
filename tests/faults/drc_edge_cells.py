"""Deliberate test bug helpers, tests only: violations drawn in a test GDS of their own (no copy of the product).

DRC edge cells: five of the sign-off rules (below), each drawn exactly at its limit and
one grid step past it, so that a test proves each deck that has the rule passes the one
and flags the other. Drawn by the tests alone: the layout package knows how to draw clean
shapes, never a violation; the product's GDS is neither read nor written here.

One GDS with one flat cell per case and side (`<case>_at`, `<case>_past`) and
flat cells holding every case side by side, PITCH apart:
  `edges_at`           every case at its limit: clean in both decks;
  `edges_past_<case>`  that case one grid step past its limit, every other case
                       still at its limit: each deck must flag that case's rule
                       and no other (a rule the deck has no check for: nothing).
One run per deck and cell: len(CASES) + 1 runs of each deck.

Cases (numbers from chopflow.layout.rules, read from the kit decks):
  met1_width  one met1 bar R.M1_W wide                      m1.1 / met1.1
  met1_space  two met1 bars R.M1_SP apart                   m1.2 / met1.2
  met2_width  one met2 bar R.M2_W wide                      m2.1 / met2.1
  met2_space  two met2 bars R.M2_SP apart                   m2.2 / met2.2
  poly_diff   a field poly strip R.POLY_DIFF_SP beside the  - / poly.4
              diff of an nfet (own p-tap ring, implants):
              sky130A_mr.drc has no poly.4 check, Magic alone sees it
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Dict, List, Optional

import klayout.db as db

from chopflow.layout import rules as R
from chopflow.layout.primitives import guard_ring, mos, rect

Box = db.Box

# one manufacturing-grid step (x.1b): the smallest miss a drawn layout can make
EDGE_STEP = R.GRID
PITCH = 10000           # case to case in the combined cells: far beyond every rule's reach
CELL_AT = "edges_at"


@dataclass(frozen=True)
class Case:
    name: str
    rule_nm: int                  # the limit (rules.py)
    klayout: Optional[str]        # category in sky130A_mr.drc; None: the deck has no such check
    magic: str                    # rule tag at the end of Magic's text, e.g. "met2.2"
    draw: Callable[[db.Layout, db.Cell, int], None]


def _bars_apart(layer: str) -> Callable[[db.Layout, db.Cell, int], None]:
    def draw(ly: db.Layout, cell: db.Cell, space: int) -> None:
        # 1.0 x 0.5 um bars: area 0.5 um^2 >> m1.6 / m2.6, width >> m1.1 / m2.1;
        # only the gap is at stake
        rect(cell, layer, Box(0, 0, 1000, 500))
        rect(cell, layer, Box(1000 + space, 0, 2000 + space, 500))
    return draw


def _bar_wide(layer: str) -> Callable[[db.Layout, db.Cell, int], None]:
    def draw(ly: db.Layout, cell: db.Cell, width: int) -> None:
        # 2 um long: 0.135 x 2 = 0.27 um^2 stays above m1.6 (0.083) and m2.6 (0.0676)
        # on both sides of the edge
        rect(cell, layer, Box(0, 0, width, 2000))
    return draw


_NFET = "edge_nfet_w0p42_l0p15"


def _poly_diff(ly: db.Layout, cell: db.Cell, space: int) -> None:
    # the project's own minimum nfet in a p-tap ring (clean in both decks by
    # test_layout_primitives), so the field poly is the only thing near its limit
    m = mos(ly, _NFET, "nfet_01v8", 0.42, 0.15, 1)
    cell.insert(db.CellInstArray(m.cell.cell_index(), db.Trans(0, 0)))
    guard_ring(ly, cell, m.core, "ptap")
    diff = m.extra["diff"]
    # the strip runs along the diff's left (source) edge, the full W, 0.15 wide
    # (poly.1a); the ring's tap is R.RING_GAP - space - R.POLY_W >= 0.115 away
    # (poly.5 0.055) and the nfet's gate-contact poly bar >= 0.27 (poly.2 0.21)
    assert m.core.left == diff.left, "the field poly would meet the nfet's other shapes first"
    x1 = diff.left - space
    rect(cell, "poly", Box(x1 - R.POLY_W, diff.bottom, x1, diff.top))


CASES: List[Case] = [
    Case("met2_space", R.M2_SP, "m2.2", "met2.2", _bars_apart("met2")),
    Case("met1_width", R.M1_W, "m1.1", "met1.1", _bar_wide("met1")),
    Case("poly_diff", R.POLY_DIFF_SP, None, "poly.4", _poly_diff),
    Case("met1_space", R.M1_SP, "m1.2", "met1.2", _bars_apart("met1")),
    Case("met2_width", R.M2_W, "m2.1", "met2.1", _bar_wide("met2")),
]


def value(case: Case, side: str) -> int:
    """The drawn dimension (nm): the limit itself ('at') or one grid step inside
    the forbidden side ('past')."""
    if side not in ("at", "past"):
        raise ValueError("side is 'at' or 'past'")
    return case.rule_nm - (EDGE_STEP if side == "past" else 0)


def past_cell(case: Case) -> str:
    """The combined cell in which `case` alone is past its limit."""
    return f"edges_past_{case.name}"


def cells() -> Dict[str, Optional[Case]]:
    """Every combined cell -> the case drawn past its limit in it (None: none)."""
    return {CELL_AT: None, **{past_cell(c): c for c in CASES}}


def build(gds_path) -> Dict[str, object]:
    """Write every edge cell into gds_path; returns {cell: what it holds}:
    per case cell its rule and drawn value, per combined cell {case: side}."""
    ly = db.Layout()
    ly.dbu = R.DBU_UM
    info: Dict[str, object] = {}
    own: Dict[tuple, db.Cell] = {}
    for case in CASES:
        for side in ("at", "past"):
            # each case in a layout of its own: the nfet cell is created per drawing
            sub = db.Layout()
            sub.dbu = R.DBU_UM
            c = sub.create_cell(f"{case.name}_{side}")
            case.draw(sub, c, value(case, side))
            c.flatten(-1, True)
            own[case.name, side] = ly.create_cell(c.name)
            own[case.name, side].copy_tree(c)
            info[c.name] = {"rule": case.name, "nm": value(case, side)}
    for combined, past in cells().items():
        top = ly.create_cell(combined)
        sides = {c.name: ("past" if c is past else "at") for c in CASES}
        for i, case in enumerate(CASES):
            top.insert(db.CellInstArray(own[case.name, sides[case.name]].cell_index(),
                                        db.Trans(i * PITCH, 0)))
        top.flatten(-1, False)      # the case cells stay, as tops of their own
        info[combined] = sides
    path = Path(gds_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return info
