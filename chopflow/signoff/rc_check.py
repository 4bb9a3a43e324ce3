"""Two checks of Magic's RC netlist (extresist) against the GDS it was extracted from.

Why: the RC view has about 21,700 resistors ("SKY130 sign-off chain: facts measured on this
kind of machine", section "Extraction (Magic, batch)"), too many to read, and nothing else in the flow looks at their values or
their number. A netlist written with the resistors missing (extresist not run, the C-only
netlist under the RC name), scaled (wrong sheet resistance, a unit slip) or without one
layer's pieces would simulate and pass LVS. Both checks take the three files of the
extraction (GDS, `<cell>.rc.magic.spice`, `<cell>.res.ext`) and the kit's Magic technology
file, and return a list of problems (empty = pass).

1. Wire resistance (`cross_check`). A few wires that are simple paths (`WIRES`) are measured
   twice: from the GDS alone (`wire_resistance_gds`: length over width of each straight
   piece, times the layer's sheet resistance, plus each via crossed) and from the netlist
   (`network_resistance`: nodal analysis of every R card of the wire's net between the two
   nodes nearest the path's ends, positions from the .res.ext). They must agree within
   `WIRE_TOLERANCE_REL`.
   - `inp`: its met3 track from the pin at the left edge to the first via2 where it drops
     (Magic's node `inp.n0` sits on the track at that via2's centre). met3 alone: this wire
     catches a met3 sheet resistance or met3 pieces gone.
   - `ibias`: its met3 track from the pin to the last via2, down that via2, the met2 stub
     and the via at its foot (Magic's node `ibias.n7`, a branch point on met1 below the
     via). 68 % of it is the two vias, 21 % met2, 11 % met3: it catches vias gone or
     miscounted; its met3 resistors gone move it by 8 % only (the inp wire catches that).
   The tracks are found by their pin labels, the drops by their via2 cuts along the track,
   the foot by the via at the met2 stub's other end: no coordinates are written here.
2. Resistor count (`count_check`): the netlist must hold at least `resistor_bound` R cards.
   The bound counts, from the GDS, the nodes Magic keeps apart (every terminal of every MOS
   finger, every port) less the number of nets; see `resistor_bound` for why one resistor per
   wire is not a bound (`count_wires` counts the wires as well, for the record).

Sheet and via resistances come from the kit's Magic technology file, extract section, the
first style's default variant `()` (the one Magic extracts with): `resist (allm3)/metal3 47`
is 47 mOhm per square (the section's comment: "Resistances are in milliohms per square");
the `contact` lines carry no unit comment (a via has no squares: current crosses it) and
Magic uses them as mOhm per contact cut: `contact m3c 3410` is 3.41 Ohm for one via2 cut
(on the op-amp, Magic's resistor from `ibias.n8` down to `ibias.n7` is 10.673 Ohm = 0.367
met3 + 3.41 via2 + 2.397 met2 + 4.50 via, one cut each: no area scaling). Cuts in parallel divide it: a cut array is one contact region in Magic
(its cifinput rules grow and shrink each via layer by half the cut spacing, merging an
array), and here its cuts are counted as drawn.

Coordinates of the .res.ext: its first line is `scale 1000 1 500000`; its rnode positions
are in Magic's internal grid, calibrated (`res_ext_unit_um`) against the GDS: every port
node lies at its pin box's lower-left corner (inp: y = 4555 units against 22.775 um), which
gives 0.005 um on the op-amp, every pin agreeing.

Layers (GDS layer/datatype): "SKY130 sign-off chain: facts measured on this kind of
machine", section "GDS layers".
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Optional, Sequence

import numpy as np

from chopflow import deck_check

# ---------------------------------------------------------------- layers
WIRE_LAYERS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71}
DRAWING, PIN, LABEL = 20, 16, 5
CUT_LAYERS = {"licon": (66, 44), "mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44)}
CAPM = (89, 44)
POLY = (66, 20)
DIFF = (65, 20)
# the wire layers each cut joins (licon's lower side is diff, tap or poly: no wire layer)
CUT_JOINS = {"licon": (None, "li1"), "mcon": ("li1", "met1"), "via": ("met1", "met2"),
             "via2": ("met2", "met3"), "via3": ("met3", "met4")}
# cuts of one layer whose gap is at most the layer's minimum cut spacing are one contact, as
# Magic reads them (technology file, cifinput section: each via layer grown and shrunk by
# half of it)
CUT_MERGE_GAP_UM = {"licon": 0.17, "mcon": 0.19, "via": 0.17, "via2": 0.20, "via3": 0.20}
# names of the layers and cuts in Magic's technology file
TECH_WIRE = {"li1": "allli", "met1": "allm1", "met2": "allm2", "met3": "allm3", "met4": "allm4"}
TECH_CUT = {"mcon": "mcon", "via": "m2c", "via2": "m3c", "via3": "via3"}

# |R_netlist / R_gds - 1| allowed. On the op-amp's two wires, straight pieces joined at
# single-cut vias, the two agree within 0.02 % (inp 5.9890 against 5.9895 Ohm, ibias 11.551
# against 11.552 Ohm). What differs in general is where the current turns: Magic cuts each
# conductor into rectangular tiles (maximal horizontal strips) and gives each tile a
# resistance along one direction, between the points where it meets its neighbours, so the
# square where a wire bends (an L or T corner) is counted with one tile's length: between
# about half a square and a whole one, depending on how the tiles fall, where the centre-line
# sum here counts one square (a 2-D field solution gives about 0.56). That is up to one
# square per bend; 25 % holds a path of 20 squares with 5 bends. (Via arrays: Magic derives
# the cut count from the merged contact area, counted here as drawn; both wires have single
# cuts.) A factor 2 either way (-50 %, +100 %) misses by 25 points or more.
WIRE_TOLERANCE_REL = 0.25
# the node taken for a path end must lie this close to it (the port nodes sit on the pin
# box's corner, 0.2 um off the track's centre line)
NODE_DISTANCE_MAX_UM = 1.0


# ---------------------------------------------------------------- technology file
@dataclass(frozen=True)
class TechResistances:
    sheet_ohm_per_sq: dict   # wire layer -> Ohm per square
    via_ohm_per_cut: dict    # cut layer -> Ohm per cut


def tech_resistances(tech_path) -> TechResistances:
    """Sheet and via resistances Magic extracts with: the kit's Magic technology file, extract
    section, first style, lines under a `variants` list holding the default variant `()`
    (the corner variants (hrhc) ... follow with other figures and are skipped)."""
    text = Path(tech_path).read_text(errors="replace")
    resist, contact = {}, {}
    in_extract, styles, active = False, 0, True
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if not in_extract:
            in_extract = raw.startswith("extract")
            continue
        if raw.startswith("end"):
            break
        if words[0] == "style":
            styles += 1
            if styles > 1:
                break
            active = True
            continue
        if words[0] == "variants":
            names = "".join(words[1:]).split(",")
            active = "*" in names or "()" in names
            continue
        if not active or len(words) < 3 or words[0] not in ("resist", "contact"):
            continue
        try:
            milliohm = float(words[2])
        except ValueError:   # `resist blocktypes None`: no resistance
            continue
        if words[0] == "resist":
            types = words[1].split("/")[0].strip("()")
            for t in types.split(","):
                resist.setdefault(t, milliohm / 1000.0)
        elif words[0] == "contact":
            for t in words[1].split(","):
                contact.setdefault(t, milliohm / 1000.0)
    missing = [TECH_WIRE[k] for k in TECH_WIRE if TECH_WIRE[k] not in resist] + \
              [TECH_CUT[k] for k in TECH_CUT if TECH_CUT[k] not in contact]
    if missing:
        raise ValueError(f"{tech_path}: no default-variant resist/contact line for {' '.join(missing)}")
    return TechResistances({k: resist[v] for k, v in TECH_WIRE.items()},
                           {k: contact[v] for k, v in TECH_CUT.items()})


# ---------------------------------------------------------------- GDS helpers
def _layout(gds, cell: str):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise ValueError(f"{gds}: no cell {cell}")
    return db, ly, c


def _region(db, ly, c, ld):
    li = ly.find_layer(*ld)
    return db.Region() if li is None else db.Region(c.begin_shapes_rec(li))


def _wire_region(db, ly, c, layer: str):
    g = WIRE_LAYERS[layer]
    return (_region(db, ly, c, (g, DRAWING)) + _region(db, ly, c, (g, PIN))).merged()


def _clusters(db, cuts, cut: str, dbu: float):
    """One polygon per contact: cuts closer than the layer's cut spacing merged."""
    grow = int(round(CUT_MERGE_GAP_UM[cut] / 2 / dbu)) + 1
    return cuts.sized(grow).merged()


def _texts(db, ly, c, layer: str) -> list:
    """(text, x_dbu, y_dbu) of every label on the layer's label and pin purposes."""
    out = []
    for purpose in (LABEL, PIN):
        li = ly.find_layer(WIRE_LAYERS[layer], purpose)
        if li is None:
            continue
        it = c.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.append((t.string, t.x, t.y))
            it.next()
    return out


def _centre(box):
    return ((box.left + box.right) / 2.0, (box.bottom + box.top) / 2.0)


# ---------------------------------------------------------------- 1. wire resistance
@dataclass(frozen=True)
class WireSpec:
    """A simple path: the met3 track holding pin label `label`, from its pin end along the
    track to its via2 number `drop` counted from the pin (0 the first, -1 the last), ending
    there on the track; with `descend`, on through that via2, along the met2 stub under it
    and through the via at the stub's far end (the path ends below that via)."""
    label: str
    drop: int = 0
    descend: bool = False


WIRES = (WireSpec("inp", drop=0), WireSpec("ibias", drop=-1, descend=True))


@dataclass
class Piece:
    layer: str
    box_um: tuple           # the part of the shape the path runs along (x1, y1, x2, y2)
    length_um: float        # centre to centre along the piece
    width_um: float
    squares: float
    ohm: float


@dataclass
class ViaCrossing:
    layer: str
    cuts: int
    ohm: float
    centre_um: tuple


@dataclass
class WirePath:
    label: str
    start_um: tuple
    end_um: tuple
    pieces: list = field(default_factory=list)
    vias: list = field(default_factory=list)

    @property
    def ohm(self) -> float:
        return sum(p.ohm for p in self.pieces) + sum(v.ohm for v in self.vias)


def _straight(poly, what: str):
    if not poly.is_box():
        raise ValueError(f"{what} is not one straight rectangle ({poly.num_points()} points)")
    return poly.bbox()


def wire_resistance_gds(gds, cell: str, spec: WireSpec, sheet: TechResistances) -> WirePath:
    """The path `spec` measured on the GDS: each straight piece's centre-line length over its
    width times the layer's sheet resistance, each via crossed as its cut resistance over
    the number of cuts. Raises ValueError when the path is not there or not simple."""
    db, ly, c = _layout(gds, cell)
    um = ly.dbu
    track_layer = "met3"
    hits = [(x, y) for s, x, y in _texts(db, ly, c, track_layer) if s == spec.label]
    if not hits:
        raise ValueError(f"{spec.label}: no {track_layer} label")
    x, y = hits[0]
    m3 = _wire_region(db, ly, c, track_layer)
    probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
    tracks = list(m3.interacting(probe).each())
    if len(tracks) != 1:
        raise ValueError(f"{spec.label}: label on {len(tracks)} {track_layer} shapes")
    track = _straight(tracks[0], f"{spec.label}'s {track_layer} track")
    horizontal = track.width() >= track.height()
    # the pin end: the track end nearest the pin shape holding the label (else the label)
    pins = _region(db, ly, c, (WIRE_LAYERS[track_layer], PIN)).interacting(probe)
    px, py = _centre(pins.bbox()) if not pins.is_empty() else (x, y)
    if horizontal:
        along = lambda p: p[0]  # noqa: E731
        start = track.left if abs(px - track.left) <= abs(px - track.right) else track.right
        start_pt = (start, (track.bottom + track.top) / 2.0)
        width = track.height()
    else:
        along = lambda p: p[1]  # noqa: E731
        start = track.bottom if abs(py - track.bottom) <= abs(py - track.top) else track.top
        start_pt = ((track.left + track.right) / 2.0, start)
        width = track.width()
    v2cuts = _region(db, ly, c, CUT_LAYERS["via2"]) & db.Region(track)
    drops = sorted((cl for cl in _clusters(db, v2cuts, "via2", um).each()),
                   key=lambda cl: abs(along(_centre(cl.bbox())) - start))
    if not drops:
        raise ValueError(f"{spec.label}: no via2 on its {track_layer} track")
    try:
        drop = drops[spec.drop]
    except IndexError:
        raise ValueError(f"{spec.label}: via2 number {spec.drop} asked, the track has {len(drops)}")
    dc = _centre(drop.bbox())
    length = abs(along(dc) - start)
    lo, hi = sorted((start, along(dc)))
    box = (lo, track.bottom, hi, track.top) if horizontal else (track.left, lo, track.right, hi)
    path = WirePath(spec.label, _um(start_pt, um), _um(dc, um))
    path.pieces.append(_piece(track_layer, box, length, width, sheet, um))
    if not spec.descend:
        return path
    # down the via2 into the met2 stub, along it to the via at its far end
    dcuts = v2cuts & db.Region(drop)
    n2 = dcuts.count()
    path.vias.append(ViaCrossing("via2", n2, sheet.via_ohm_per_cut["via2"] / n2, _um(dc, um)))
    stubs = list(_wire_region(db, ly, c, "met2").interacting(dcuts).each())
    if len(stubs) != 1:
        raise ValueError(f"{spec.label}: its via2 lands on {len(stubs)} met2 shapes")
    stub = _straight(stubs[0], f"{spec.label}'s met2 stub")
    vertical = stub.height() >= stub.width()
    s_along = (lambda p: p[1]) if vertical else (lambda p: p[0])
    s_across = (lambda p: p[0]) if vertical else (lambda p: p[1])
    s_width = stub.width() if vertical else stub.height()
    vcuts = _region(db, ly, c, CUT_LAYERS["via"]) & db.Region(stub)
    feet = list(_clusters(db, vcuts, "via", um).each())
    if not feet:
        raise ValueError(f"{spec.label}: no via on its met2 stub")
    foot = max(feet, key=lambda cl: abs(s_along(_centre(cl.bbox())) - s_along(dc)))
    fc = _centre(foot.bbox())
    if abs(s_across(fc) - s_across(dc)) > s_width / 2:
        raise ValueError(f"{spec.label}: the via2 and the via are not on one straight met2 run")
    lo, hi = sorted((s_along(dc), s_along(fc)))
    box = (stub.left, lo, stub.right, hi) if vertical else (lo, stub.bottom, hi, stub.top)
    path.pieces.append(_piece("met2", box, hi - lo, s_width, sheet, um))
    n1 = (vcuts & db.Region(foot)).count()
    path.vias.append(ViaCrossing("via", n1, sheet.via_ohm_per_cut["via"] / n1, _um(fc, um)))
    path.end_um = _um(fc, um)
    return path


def _um(p, um):
    return (round(p[0] * um, 4), round(p[1] * um, 4))


def _piece(layer, box, length, width, sheet, um) -> Piece:
    sq = length / width
    return Piece(layer, tuple(round(v * um, 4) for v in box), round(length * um, 4),
                 round(width * um, 4), sq, sq * sheet.sheet_ohm_per_sq[layer])


# ---------------------------------------------------------------- netlist side
def _value(s: str) -> float:
    try:
        return deck_check.spice_number(s)
    except ValueError:
        raise ValueError(f"resistor value {s!r}") from None


def union_find() -> tuple:
    """(parent, find): a disjoint-set forest; parent[x] = y joins x's set under y's root."""
    parent = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n
    return parent, find


def net_of(node: str) -> str:
    """The base net of a Magic node: the part before the first '.' (`inp.n0` -> `inp`)."""
    return node.split(".", 1)[0]


def resistor_cards(netlist_text: str) -> list:
    """(name, node_a, node_b, ohm) of every R card."""
    out = []
    for line in netlist_text.splitlines():
        if line[:1] in ("R", "r"):
            f = line.split()
            if len(f) < 4:
                raise ValueError(f"R card without a value: {line!r}")
            out.append((f[0], f[1], f[2], _value(f[3])))
    return out


def network_resistance(netlist_text: str, node_a: str, node_b: str) -> float:
    """Resistance in Ohm between two nodes of one net: nodal analysis (the Laplacian of every
    R card of that base net, node_b grounded, one ampere into node_a). A 0-Ohm card joins its
    nodes. Raises ValueError when a node has no resistor or the two are not connected."""
    from scipy.sparse import coo_matrix
    from scipy.sparse.csgraph import connected_components
    from scipy.sparse.linalg import spsolve

    net = net_of(node_a)
    if net_of(node_b) != net:
        raise ValueError(f"{node_a} and {node_b} are on different nets")
    cards = [r for r in resistor_cards(netlist_text) if net_of(r[1]) == net and net_of(r[2]) == net]
    parent, find = union_find()

    edges = []
    for name, a, b, ohm in cards:
        if ohm < 0 or math.isnan(ohm):
            raise ValueError(f"{name}: {ohm} Ohm")
        if ohm == 0:
            parent[find(a)] = find(b)
        else:
            edges.append((a, b, ohm))
        find(a), find(b)
    for n in (node_a, node_b):
        if n not in parent:
            raise ValueError(f"node {n}: no R card of net {net} holds it")
    a, b = find(node_a), find(node_b)
    if a == b:
        return 0.0
    index = {}
    for n in list(parent):
        index.setdefault(find(n), len(index))
    rows, cols, vals = [], [], []
    for p, q, ohm in edges:
        i, j = index[find(p)], index[find(q)]
        if i == j:
            continue
        g = 1.0 / ohm
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        vals += [g, g, -g, -g]
    n = len(index)
    lap = coo_matrix((vals, (rows, cols)), shape=(n, n)).tocsr()
    _, comp = connected_components(lap, directed=False)
    ia, ib = index[a], index[b]
    if comp[ia] != comp[ib]:
        raise ValueError(f"{node_a} and {node_b} are not connected by R cards")
    keep = np.flatnonzero((comp == comp[ia]) & (np.arange(n) != ib))
    sub = lap[keep][:, keep].tocsc()
    rhs = np.zeros(len(keep))
    pos = int(np.flatnonzero(keep == ia)[0])
    rhs[pos] = 1.0
    v = spsolve(sub, rhs)
    return float(np.atleast_1d(v)[pos])


def res_ext_nodes(res_ext_text: str) -> dict:
    """name -> (x, y) in the .res.ext's own units, from its `rnode "name" R C x y 0` lines."""
    out = {}
    for line in res_ext_text.splitlines():
        if line.startswith("rnode"):
            f = line.split()
            out[f[1].strip('"')] = (int(f[4]), int(f[5]))
    return out


def res_ext_unit_um(gds, cell: str, res_ext_text: str) -> float:
    """The .res.ext's coordinate unit in um, calibrated on the pins: every port node lies at
    its pin box's lower-left corner. Raises ValueError when the pins disagree."""
    db, ly, c = _layout(gds, cell)
    nodes = res_ext_nodes(res_ext_text)
    ratios, checks = [], []
    for layer, g in WIRE_LAYERS.items():
        pins = _region(db, ly, c, (g, PIN))
        for s, x, y in _texts(db, ly, c, layer):
            if s not in nodes:
                continue
            hit = pins.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
            if hit.is_empty():
                continue
            ll = (hit.bbox().left * ly.dbu, hit.bbox().bottom * ly.dbu)
            checks.append((s, ll, nodes[s]))
            ratios += [ll[k] / nodes[s][k] for k in (0, 1) if nodes[s][k] != 0]
    if not ratios:
        raise ValueError("no pin with a port node off the origin: the .res.ext unit cannot be calibrated")
    unit = float(np.median(ratios))
    bad = [f"{s} pin corner {ll} um, node {xy}" for s, ll, xy in checks
           if any(abs(xy[k] * unit - ll[k]) > unit for k in (0, 1))]
    if bad:
        raise ValueError(f"port nodes off their pin corners at {unit} um per unit: {'; '.join(bad)}")
    return unit


def nearest_node(nodes_um: dict, net: str, xy_um) -> tuple:
    """(name, distance_um) of net's node nearest xy_um."""
    best = None
    for name, (x, y) in nodes_um.items():
        if net_of(name) != net:
            continue
        d = math.hypot(x - xy_um[0], y - xy_um[1])
        if best is None or d < best[1]:
            best = (name, d)
    if best is None:
        raise ValueError(f"net {net}: no node in the .res.ext")
    return best


def compare_wires(gds, cell: str, rc_netlist, res_ext, tech, *,
                  wires: Sequence[WireSpec] = WIRES,
                  tolerance_rel: float = WIRE_TOLERANCE_REL) -> tuple:
    """(rows, problems): for each wire, the GDS figure and the netlist figure in Ohm."""
    problems, rows = [], []
    try:
        sheet = tech_resistances(tech)
        res_text = Path(res_ext).read_text(errors="replace")
        net_text = Path(rc_netlist).read_text(errors="replace")
        unit = res_ext_unit_um(gds, cell, res_text)
    except (OSError, ValueError) as e:
        return rows, [f"wire check: {e}"]
    nodes_um = {k: (x * unit, y * unit) for k, (x, y) in res_ext_nodes(res_text).items()}
    for spec in wires:
        try:
            path = wire_resistance_gds(gds, cell, spec, sheet)
            ends = [nearest_node(nodes_um, spec.label, p) for p in (path.start_um, path.end_um)]
        except ValueError as e:
            problems.append(f"wire {spec.label}: {e}")
            continue
        row = {"wire": spec.label, "gds_ohm": path.ohm, "path": path,
               "node_a": ends[0][0], "node_b": ends[1][0],
               "node_distance_um": [round(d, 4) for _, d in ends]}
        rows.append(row)
        far = [f"{n} {d:.2f} um from {p}" for (n, d), p in zip(ends, (path.start_um, path.end_um))
               if d > NODE_DISTANCE_MAX_UM]
        if far:
            problems.append(f"wire {spec.label}: no node near the path's end ({'; '.join(far)})")
            continue
        try:
            r = network_resistance(net_text, ends[0][0], ends[1][0])
        except ValueError as e:
            problems.append(f"wire {spec.label}: netlist: {e}")
            continue
        rel = r / path.ohm - 1.0
        row.update(netlist_ohm=r, difference_rel=rel)
        if not abs(rel) <= tolerance_rel:
            problems.append(f"wire {spec.label} {ends[0][0]} -> {ends[1][0]}: netlist {r:.4g} Ohm, "
                            f"GDS {path.ohm:.4g} Ohm ({rel:+.1%}, allowed +-{tolerance_rel:.0%})")
    return rows, problems


def cross_check(gds, cell: str, rc_netlist, res_ext, tech, *,
                wires: Sequence[WireSpec] = WIRES,
                tolerance_rel: float = WIRE_TOLERANCE_REL) -> list:
    """Problems of the wire-resistance cross-check (empty = pass)."""
    return compare_wires(gds, cell, rc_netlist, res_ext, tech, wires=wires,
                         tolerance_rel=tolerance_rel)[1]


# ---------------------------------------------------------------- 2. resistor count
@dataclass
class WireCount:
    wires_by_layer: dict      # layer -> wires on it
    wires_by_net: dict        # label of the conductor group -> wires in it ('?' unlabelled)
    conductor_groups: int     # li1..met4 shapes joined by mcon/via/via2/via3: >= the nets
    mos_gates: int            # poly over diff, one per MOS finger (one device card each)
    ports: int                # pin shapes holding a label

    @property
    def wires(self) -> int:
        return sum(self.wires_by_layer.values())


def count_wires(gds, cell: str) -> WireCount:
    """The GDS's wires and the figures of `resistor_bound`.

    A wire is one merged polygon of li1, met1, met2, met3 or met4 (drawing and pin purposes)
    that touches two or more contact points: a contact point is one contact of a cut layer
    joining it to the layer below or above (licon, mcon, via, via2, via3; the cuts of one layer
    closer than that layer's cut spacing are one contact, as in Magic; a via3 over capm lands
    on the capacitor's plate, not on met3, so it counts for met4 only) or a pin shape. Such a
    polygon can carry current between two points; one with fewer is a stub or a plate."""
    import klayout.db as db
    _, ly, c = _layout(gds, cell)
    um = ly.dbu
    capm = _region(db, ly, c, CAPM)
    cuts = {k: _region(db, ly, c, ld) for k, ld in CUT_LAYERS.items()}
    cuts_for = {}    # (cut, wire layer) -> the cuts that join that wire layer
    for cut, (lo, hi) in CUT_JOINS.items():
        for layer in (lo, hi):
            if layer is None:
                continue
            r = cuts[cut]
            if cut == "via3" and layer == "met3":
                r = r.outside(capm)
            cuts_for[(cut, layer)] = r
    clusters = {k: _clusters(db, r, k, um) for k, r in cuts.items()}
    parent, find = union_find()

    by_layer, wire_keys, labels = {}, [], {}
    for layer, g in WIRE_LAYERS.items():
        shapes = _wire_region(db, ly, c, layer)
        pins = _region(db, ly, c, (g, PIN))
        texts = _texts(db, ly, c, layer)
        n = 0
        for i, poly in enumerate(shapes.each()):
            key = (layer, i)
            find(key)
            pr = db.Region(poly)
            points = pins.interacting(pr).count()
            for (cut, wl), landing in cuts_for.items():
                if wl != layer:
                    continue
                for hit in clusters[cut].interacting(landing & pr).each():
                    points += 1
                    if cut != "licon":   # licon leads to diff/poly: outside the wire graph
                        b = hit.bbox()
                        parent[find(key)] = find((cut, b.left, b.bottom, b.right, b.top))
            if points >= 2:
                n += 1
                wire_keys.append(key)
            for s, x, y in texts:
                if poly.inside(db.Point(x, y)):
                    labels.setdefault(key, s)
        by_layer[layer] = n
    groups = {find(k) for k in parent if k[0] in WIRE_LAYERS}
    names = {}
    for key, s in labels.items():
        names.setdefault(find(key), s)
    by_net = {}
    for key in wire_keys:
        s = names.get(find(key), "?")
        by_net[s] = by_net.get(s, 0) + 1
    gates = (_region(db, ly, c, POLY) & _region(db, ly, c, DIFF)).merged().count()
    ports = 0
    for layer, g in WIRE_LAYERS.items():
        texts = _texts(db, ly, c, layer)
        for poly in _region(db, ly, c, (g, PIN)).merged().each():
            if any(poly.inside(db.Point(x, y)) for _, x, y in texts):
                ports += 1
    return WireCount(by_layer, dict(sorted(by_net.items())), len(groups), gates, ports)


def resistor_bound(count: WireCount) -> int:
    """The fewest R cards Magic's RC netlist of this GDS can hold: 4 x MOS gates + ports -
    conductor groups.

    One resistor per wire is no bound: extresist joins resistors in series through nodes
    that hold nothing but two resistors, across layers, so a chain of wires from a pin to one
    device terminal is one resistor (on the op-amp, `inp.n0` -> `inp.t0`, 92.7 Ohm, runs
    through a met2, a met1 and a li1 wire; net inp has 7 wires and 3 R cards, and 6 of the 24
    nets hold fewer R cards than wires: the total only clears the wire count, 21,716 against
    344, because the supply meshes hold thousands). What it keeps is every node that is not
    such a pass-through: each terminal of each device card is a node of its own (`<net>.t<k>`; on the op-amp all 452 MOS terminals, 113 cards x 4,
    are distinct and every one is on an R card) and each port is one (the bare net name).
    Each net's resistors connect its nodes (a terminal left off would float), and a connected
    network of n nodes has at least n - 1 resistors; summed over the nets, R cards >=
    terminals + ports - nets. Terminals are counted as 4 per MOS gate only (resistor and
    capacitor terminals left out), and nets are bounded above by the conductor groups of the
    metal alone (diffusion and poly can only join groups), so the bound stays low. It holds
    while extresist writes every net resistive (chopflow.signoff.extract's
    EXTRESIST_TOLERANCE: on the op-amp every net at tolerances 1 to 1000)."""
    return 4 * count.mos_gates + count.ports - count.conductor_groups


def count_check(gds, cell: str, rc_netlist, *, wires: Optional[WireCount] = None) -> list:
    """Problems of the resistor-count gate (empty = pass). `wires`: count_wires(gds, cell),
    when the caller has it already."""
    try:
        count = wires if wires is not None else count_wires(gds, cell)
        n = len(resistor_cards(Path(rc_netlist).read_text(errors="replace")))
    except (OSError, ValueError) as e:
        return [f"resistor count: {e}"]
    bound = resistor_bound(count)
    if n < bound:
        return [f"resistor count: {n} R cards, fewer than the {bound} the GDS needs "
                f"(4 x {count.mos_gates} MOS gates + {count.ports} ports - "
                f"{count.conductor_groups} conductor groups; {count.wires} wires)"]
    return []
