"""Layout primitives for SKY130A drawn with klayout.db (no kit PCell code).

Units: device sizes are given in um (``w_um``, ``l_um``); every coordinate and
box passed to or returned by this module is in database units (1 nm, ints on
the 5 nm grid) as ``klayout.db.Box`` / ints.

Returned terminal objects hold boxes in the coordinate system of the cell they
were drawn in; ``.transformed(trans)`` gives them for an instance placed with
``trans`` (a ``db.Trans``).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Dict, List, Optional, Sequence, Tuple

import klayout.db as db

from . import rules as R

Box = db.Box


# --------------------------------------------------------------------------
# small helpers
# --------------------------------------------------------------------------
def layer(layout: db.Layout, name: str) -> int:
    """Layer index for a name of rules.LAYERS (creates it if needed)."""
    ln, dt = R.LAYERS[name]
    return layout.layer(ln, dt)


def _check_grid(*vals: int) -> None:
    for v in vals:
        if int(v) % R.GRID:
            raise ValueError(f"coordinate {v} nm is off the {R.GRID} nm grid")


def rect(cell: db.Cell, layer_name: str, box: Box) -> Box:
    """Insert a rectangle (nm box, on grid) on a named layer; returns it."""
    _check_grid(box.left, box.bottom, box.right, box.top)
    cell.shapes(layer(cell.layout(), layer_name)).insert(box)
    return box


def rect_region(cell: db.Cell, layer_name: str, region: db.Region) -> None:
    cell.shapes(layer(cell.layout(), layer_name)).insert(region.merged())


def wire(cell: db.Cell, layer_name: str, points: Sequence[Tuple[int, int]],
         width: Optional[int] = None) -> db.Region:
    """Manhattan wire through ``points`` (nm) with square ends extended by
    width/2 (so segments join cleanly).  ``width`` in nm, multiple of 10
    (default rules.WIRE_W[layer]).  Returns the drawn region."""
    w = R.WIRE_W[layer_name] if width is None else int(width)
    if w % (2 * R.GRID):
        raise ValueError("wire width must be a multiple of 10 nm")
    if w < R.MIN_W[layer_name]:
        raise ValueError(f"{layer_name} wire width {w} < min {R.MIN_W[layer_name]}")
    h = w // 2
    reg = db.Region()
    pts = [(int(x), int(y)) for x, y in points]
    for x, y in pts:
        _check_grid(x, y)
    if len(pts) == 1:
        x, y = pts[0]
        reg.insert(Box(x - h, y - h, x + h, y + h))
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError("wire segments must be horizontal or vertical")
        reg.insert(Box(min(x0, x1) - h, min(y0, y1) - h,
                       max(x0, x1) + h, max(y0, y1) + h))
    reg.merge()
    rect_region(cell, layer_name, reg)
    return reg


def cut_positions(lo: int, hi: int, size: int, space: int) -> List[int]:
    """Lower edges of as many cuts (size, space) as fit in [lo, hi], centred
    on the 5 nm grid.  Empty list if none fits."""
    span = hi - lo
    if span < size:
        return []
    n = (span + space) // (size + space)
    used = n * size + (n - 1) * space
    off = ((span - used) // 2 // R.GRID) * R.GRID
    return [lo + off + i * (size + space) for i in range(n)]


def cut_array(cell: db.Cell, layer_name: str, box: Box, size: int, space: int) -> List[Box]:
    """Fill ``box`` with square cuts; returns the cuts."""
    cuts = []
    for x in cut_positions(box.left, box.right, size, space):
        for y in cut_positions(box.bottom, box.top, size, space):
            cuts.append(rect(cell, layer_name, Box(x, y, x + size, y + size)))
    return cuts


def implant(cell: db.Cell, kind: str, box: Box) -> Box:
    """Cover ``box`` with the implant of a device kind (nfet/ntap -> nsdm,
    pfet/ptap -> psdm).  Use it to merge implants of neighbouring devices
    whose own implants would otherwise sit < 0.38 um apart (nsdm.1/psdm.1)."""
    lname = "nsdm" if kind in ("nfet", "nfet_01v8", "ntap") else "psdm"
    return rect(cell, lname, box)


def label_pin(cell: db.Cell, layer_name: str, box: Box, text: str) -> Box:
    """Port for Magic/netgen: drawing shape + pin shape (datatype 16) + text
    label (datatype 5) at the box centre.  ``layer_name`` is a metal name,
    e.g. 'met1'."""
    ly = cell.layout()
    rect(cell, layer_name, box)
    rect(cell, layer_name + ".pin", box)
    c = box.center()
    cx, cy = (c.x // R.GRID) * R.GRID, (c.y // R.GRID) * R.GRID
    cell.shapes(layer(ly, layer_name + ".label")).insert(db.Text(text, db.Trans(cx, cy)))
    return box


# --------------------------------------------------------------------------
# terminal containers
# --------------------------------------------------------------------------
@dataclass
class Terminals:
    """Terminal geometry of a primitive.

    pins: terminal name -> list of (layer name, Box) in cell coordinates.
    bbox: bounding box of everything drawn (incl. implants / nwell).
    """
    cell: Optional[db.Cell]
    pins: Dict[str, List[Tuple[str, Box]]]
    bbox: Box
    extra: Dict[str, Box] = field(default_factory=dict)

    def box(self, name: str, index: int = 0) -> Box:
        return self.pins[name][index][1]

    def layer_of(self, name: str, index: int = 0) -> str:
        return self.pins[name][index][0]

    def transformed(self, t: db.Trans) -> "Terminals":
        out = type(self).__new__(type(self))
        out.__dict__.update(self.__dict__)
        out.pins = {k: [(ln, b.transformed(t)) for ln, b in v] for k, v in self.pins.items()}
        out.bbox = self.bbox.transformed(t)
        out.extra = {k: b.transformed(t) for k, b in self.extra.items()}
        return out


@dataclass
class MosDevice(Terminals):
    """pins 'S', 'D', 'G' (met1 bars).  extra: 'core' (diff/poly/li/met1
    bbox: pass it to guard_ring), 'diff'."""
    kind: str = ""
    w_um: float = 0.0
    l_um: float = 0.0
    nf: int = 1

    @property
    def S(self) -> Box:
        return self.box("S")

    @property
    def D(self) -> Box:
        return self.box("D")

    @property
    def G(self) -> Box:
        return self.box("G")

    @property
    def core(self) -> Box:
        return self.extra["core"]


@dataclass
class Ring(Terminals):
    """pins 'B': the met1 side boxes in met1_sides order (default l, r, b, t).
    extra: 'outer' / 'inner' tap edges, 'met1_outer'."""
    kind: str = ""


@dataclass
class MimCap(Terminals):
    """pins 'c0' (met4 top plate) and 'c1' (met3 tab beside the capm, where
    via2/via3 may land).  extra: 'capm' (bbox of all capm), 'capm<i>' (each
    one), 'met3' (whole bottom plate), 'met3_keepout' (no unrelated met3
    inside: capm.11 1.34 um)."""
    w_um: float = 0.0
    l_um: float = 0.0
    count: int = 1


@dataclass
class Resistor(Terminals):
    """pins 'a' / 'b': the met1 contact heads (a at the low end).  extra: 'core'
    (urpm box: what a guard ring must clear; pass it to guard_ring), 'body'
    (the poly.res marker = the extracted w x l), 'poly'."""
    model: str = ""
    w_um: float = 0.0
    l_um: float = 0.0

    @property
    def core(self) -> Box:
        return self.extra["core"]


# --------------------------------------------------------------------------
# MOSFET
# --------------------------------------------------------------------------
_KINDS = {"nfet_01v8": "n", "nfet": "n", "pfet_01v8": "p", "pfet": "p"}


def mos(layout: db.Layout, name: str, kind: str, w_um: float, l_um: float,
        nf: int = 1) -> MosDevice:
    """Draw a multi-finger nfet_01v8 / pfet_01v8 in a new cell ``name``.

    nf vertical poly fingers over one horizontal diffusion (W/nf per finger,
    >= 0.42 um), contacted S/D strips S,D,S,D... left to right, sources
    strapped by a met1 bar below the diffusion, drains by a met1 bar above it,
    gates joined by a poly bar with a licon/li1/mcon row to a met1 gate bar on
    top.  nfet gets nsdm, pfet psdm + nwell (core + 0.18).  No body contact.
    Origin: lower-left corner of the diffusion.
    """
    pol = _KINDS.get(kind)
    if pol is None:
        raise ValueError(f"unknown kind {kind!r}")
    if nf < 1:
        raise ValueError("nf >= 1")
    wf = R.snap(w_um / nf)
    if abs(wf * nf * R.DBU_UM - w_um) > 1e-6:
        raise ValueError(f"W/nf = {w_um}/{nf} is not on the 5 nm grid")
    L = R.snap(l_um)
    if wf < R.FET_MIN_W:
        raise ValueError(f"W per finger {wf} nm < {R.FET_MIN_W} (diff/tap.2, special_nfet)")
    if L < R.POLY_W:
        raise ValueError("L < 0.15 um (poly.1a)")

    cell = layout.create_cell(name)

    # ---- x plan: strip, gate, strip, ... -------------------------------
    strips: List[Tuple[int, int]] = []
    gates: List[Tuple[int, int]] = []
    x = 0
    for i in range(nf + 1):
        sw = R.SD_END_W if i in (0, nf) else R.SD_W
        strips.append((x, x + sw))
        x += sw
        if i < nf:
            gates.append((x, x + L))
            x += L
    x_end = x

    # ---- diffusion ------------------------------------------------------
    diff = rect(cell, "diff", Box(0, 0, x_end, wf))

    # ---- S/D contacts: licon / li1 / mcon / met1 per strip ------------
    ys = cut_positions(R.SD_ENC_Y, wf - R.SD_ENC_Y, R.LICON, R.LICON_SP)
    if not ys:
        raise ValueError("finger too narrow for a contact")
    li_lo = ys[0] - R.LI_ENC_LICON_1D
    li_hi = ys[-1] + R.LICON + R.LI_ENC_LICON_1D
    min_li_h = R.snap_up(R.LI_MIN_AREA / R.LI_W) + 2 * R.GRID   # margin over li.6
    if li_hi - li_lo < min_li_h:
        grow = R.snap_up((min_li_h - (li_hi - li_lo)) / 2)
        li_lo -= grow
        li_hi += grow
    ms = cut_positions(li_lo, li_hi, R.MCON, R.MCON_SP)
    m1_lo = ms[0] - R.M1_ENC_MCON_1D
    m1_hi = ms[-1] + R.MCON + R.M1_ENC_MCON_1D

    s_bar_top = m1_lo - R.M1_SP
    s_bar = Box(-R.M1_ENC_MCON + R.SD_LICON_GATE, s_bar_top - R.STRAP_W,
                x_end - R.SD_LICON_GATE + R.M1_ENC_MCON, s_bar_top)
    d_bar_bot = m1_hi + R.M1_SP
    d_bar = Box(s_bar.left, d_bar_bot, s_bar.right, d_bar_bot + R.STRAP_W)

    for i, (sx0, sx1) in enumerate(strips):
        cx0 = sx0 + R.SD_LICON_GATE            # licon x (same offset in end strips)
        for y in ys:
            rect(cell, "licon1", Box(cx0, y, cx0 + R.LICON, y + R.LICON))
        rect(cell, "li1", Box(cx0, li_lo, cx0 + R.LICON, li_hi))
        for y in ms:
            rect(cell, "mcon", Box(cx0, y, cx0 + R.MCON, y + R.MCON))
        mx0, mx1 = cx0 - R.M1_ENC_MCON, cx0 + R.MCON + R.M1_ENC_MCON
        if i % 2 == 0:   # source: down to the S bar
            rect(cell, "met1", Box(mx0, s_bar.top, mx1, m1_hi))
        else:            # drain: up to the D bar
            rect(cell, "met1", Box(mx0, m1_lo, mx1, d_bar.bottom))
    rect(cell, "met1", s_bar)
    rect(cell, "met1", d_bar)

    # ---- gate: poly fingers, poly bar, pc row, li, mcon, met1 ---------
    g_bot = d_bar.top + R.M1_SP
    g_bar_y = (g_bot, g_bot + R.STRAP_W)
    yc = g_bot + R.STRAP_W // 2
    pc_lo = yc - R.LICON // 2
    pc_lo = (pc_lo // R.GRID) * R.GRID
    pc_hi = pc_lo + R.LICON
    need = R.PC_PDIFF_SP if pol == "p" else R.PC_DIFF_SP
    assert pc_lo - wf >= need, "poly contact too close to diffusion (licon.14)"

    pb_x0, pb_x1 = gates[0][0], gates[-1][1]
    min_pb = R.LICON + 2 * R.POLY_ENC_PC_1D
    if pb_x1 - pb_x0 < min_pb:
        extra = R.snap_up((min_pb - (pb_x1 - pb_x0)) / 2)
        pb_x0 -= extra
        pb_x1 += extra
    pbar = Box(pb_x0, pc_lo - R.POLY_ENC_PC, pb_x1, pc_hi + R.POLY_ENC_PC)
    reg = db.Region(pbar)
    for gx0, gx1 in gates:
        reg.insert(Box(gx0, -R.GATE_ENDCAP, gx1, pbar.bottom))
    rect_region(cell, "poly", reg)

    pcs = cut_positions(pb_x0 + R.POLY_ENC_PC_1D, pb_x1 - R.POLY_ENC_PC_1D, R.LICON, R.LICON_SP)
    for x0 in pcs:
        rect(cell, "licon1", Box(x0, pc_lo, x0 + R.LICON, pc_hi))
    pc_box = Box(pcs[0], pc_lo, pcs[-1] + R.LICON, pc_hi)
    rect(cell, "npc", pc_box.enlarged(R.NPC_ENC_PC, R.NPC_ENC_PC))
    gli = Box(pc_box.left - R.LI_ENC_LICON_1D, pc_lo - 40,
              pc_box.right + R.LI_ENC_LICON_1D, pc_hi + 40)
    rect(cell, "li1", gli)
    gms = cut_positions(gli.left, gli.right, R.MCON, R.MCON_SP)
    for x0 in gms:
        rect(cell, "mcon", Box(x0, pc_lo, x0 + R.MCON, pc_hi))
    g_bar = Box(min(s_bar.left, gms[0] - R.M1_ENC_MCON_1D), g_bar_y[0],
                max(s_bar.right, gms[-1] + R.MCON + R.M1_ENC_MCON_1D), g_bar_y[1])
    rect(cell, "met1", g_bar)

    # ---- implant / well -------------------------------------------------
    core = cell.bbox()
    if pol == "n":
        rect(cell, "nsdm", core.enlarged(R.IMP_EXT, R.IMP_EXT))
    else:
        rect(cell, "psdm", core.enlarged(R.IMP_EXT, R.IMP_EXT))
        rect(cell, "nwell", core.enlarged(R.NWELL_EXT, R.NWELL_EXT))

    model = "nfet_01v8" if pol == "n" else "pfet_01v8"
    return MosDevice(cell=cell,
                     pins={"S": [("met1", s_bar)], "D": [("met1", d_bar)],
                           "G": [("met1", g_bar)]},
                     bbox=cell.bbox(), extra={"core": core, "diff": diff},
                     kind=model, w_um=w_um, l_um=R.um(L), nf=nf)


# --------------------------------------------------------------------------
# guard ring
# --------------------------------------------------------------------------
def _side_cuts(cell: db.Cell, lname: str, ti: Box, tw: int, size: int, space: int,
               sides: str = "lrbt") -> None:
    """Rows of cuts along the sides (l, r, b, t) of a ring of width tw outside ti."""
    k = R.RING_CORNER_KEEP
    c0 = (tw - size) // 2        # offset of the cut row inside the ring width
    c0 = (c0 // R.GRID) * R.GRID
    # bottom / top rows
    rows = [(sd, yb) for sd, yb in (("b", ti.bottom - tw + c0), ("t", ti.top + tw - c0 - size))
            if sd in sides]
    for x in cut_positions(ti.left + k, ti.right - k, size, space):
        for _, yb in rows:
            rect(cell, lname, Box(x, yb, x + size, yb + size))
    # left / right columns
    cols = [(sd, xb) for sd, xb in (("l", ti.left - tw + c0), ("r", ti.right + tw - c0 - size))
            if sd in sides]
    for y in cut_positions(ti.bottom + k, ti.top - k, size, space):
        for _, xb in cols:
            rect(cell, lname, Box(xb, y, xb + size, y + size))


def guard_ring(layout: db.Layout, cell: db.Cell, inner_box: Box, kind: str,
               gap: int = R.RING_GAP, tap_w: int = R.TAP_W,
               met1_sides: str = "lrbt") -> Ring:
    """Tap ring around ``inner_box`` (nm; normally MosDevice.core or the union
    of the cores it protects), the tap's inner edge ``gap`` outside it.

    kind 'ptap': p+ tap + psdm (NMOS bulk, VSS).  kind 'ntap': n+ tap + nsdm,
    nwell covering the ring and everything inside (PMOS bulk, VDD).
    Tap / li1 / met1 rings of width tap_w, licon and mcon rows on each side.
    The ring implant reaches inward to inner_box + gap/2, where a device
    implant drawn by mos() (core + 0.17) ends.
    met1_sides: which sides (l, r, b, t) also get mcon + met1; a closed met1
    ring traps met1 inside it, so leave a side out where met1 must pass
    (li1 stays a closed ring).  Returns pins 'B' = the met1 side boxes.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError("kind must be 'ptap' or 'ntap'")
    _check_grid(inner_box.left, inner_box.bottom, inner_box.right, inner_box.top, gap, tap_w)
    ti = inner_box.enlarged(gap, gap)
    to = ti.enlarged(tap_w, tap_w)
    ring = db.Region(to) - db.Region(ti)
    rect_region(cell, "tap", ring)
    rect_region(cell, "li1", ring)
    _side_cuts(cell, "licon1", ti, tap_w, R.LICON, R.LICON_SP)
    _side_cuts(cell, "mcon", ti, tap_w, R.MCON, R.MCON_SP, met1_sides)
    side_box = {"l": Box(to.left, to.bottom, ti.left, to.top),
                "r": Box(ti.right, to.bottom, to.right, to.top),
                "b": Box(to.left, to.bottom, to.right, ti.bottom),
                "t": Box(to.left, ti.top, to.right, to.top)}
    if not met1_sides or set(met1_sides) - set("lrbt"):
        raise ValueError("met1_sides: non-empty subset of 'lrbt'")
    m1 = db.Region()
    for sd in met1_sides:
        m1.insert(side_box[sd])
    rect_region(cell, "met1", m1)

    half = (gap // 2 // R.GRID) * R.GRID
    imp = db.Region(to.enlarged(R.IMP_EXT, R.IMP_EXT)) - db.Region(ti.enlarged(-half, -half))
    rect_region(cell, "psdm" if kind == "ptap" else "nsdm", imp)
    bb = to.enlarged(R.IMP_EXT, R.IMP_EXT)
    if kind == "ntap":
        nw = to.enlarged(R.NWELL_ENC_NTAP, R.NWELL_ENC_NTAP)
        rect(cell, "nwell", nw)
        bb = bb + nw

    sides = [("met1", side_box[sd]) for sd in met1_sides]
    return Ring(cell=cell, pins={"B": sides}, bbox=bb,
                extra={"outer": to, "inner": ti, "met1_outer": to}, kind=kind)


# --------------------------------------------------------------------------
# MIM capacitor
# --------------------------------------------------------------------------
def mim_cap(layout: db.Layout, name: str, w_um: float, l_um: float,
            tab_um: float = 1.0, nx: int = 1, ny: int = 1,
            space_um: float = 1.0) -> MimCap:
    """sky130_fd_pr__cap_mim_m3_1 in a new cell ``name``: capm w x l (origin at
    the lower-left corner of the first one), met3 bottom plate (capm + 0.14,
    plus a met3 tab of tab_um on the left for the c1 connection), via3 array
    inside capm (capm.4 0.14 enclosure) and a met4 top plate over the array.

    nx x ny > 1: that many w x l capacitors in parallel (Magic extracts one
    device each), space_um apart (>= capm.2a 0.84), on ONE met3 bottom plate
    (the met3 between them is the plate, so capm.2b / capm.11 see no unrelated
    met3) under ONE met4 top plate.
    """
    W, L = R.snap(w_um), R.snap(l_um)
    if min(W, L) < R.CAPM_W:
        raise ValueError("capm width >= 1.0 um (capm.1)")
    if nx < 1 or ny < 1:
        raise ValueError("nx, ny >= 1")
    sp = R.snap(space_um)
    if sp < R.CAPM_SP:
        raise ValueError(f"capm spacing {sp} nm < {R.CAPM_SP} (capm.2a)")
    tab = R.snap(tab_um)
    cell = layout.create_cell(name)
    capms = []
    for j in range(ny):
        for i in range(nx):
            x0, y0 = i * (W + sp), j * (L + sp)
            capms.append(rect(cell, "capm", Box(x0, y0, x0 + W, y0 + L)))
    call = Box()
    for c in capms:
        call += c
    e = R.M3_ENC_CAPM
    m3 = rect(cell, "met3", Box(call.left - e - tab, call.bottom - e, call.right + e, call.top + e))
    cb = Box()
    for c in capms:
        inner = c.enlarged(-R.CAPM_ENC_VIA3, -R.CAPM_ENC_VIA3)
        cuts = cut_array(cell, "via3", inner, R.VIA3, R.VIA3_SP)
        if not cuts:
            raise ValueError("capacitor too small for a via3")
        for k in cuts:
            cb += k
    m4 = rect(cell, "met4", cb.enlarged(R.M4_ENC_VIA3, R.M4_ENC_VIA3))
    c1 = Box(m3.left, m3.bottom, call.left - e, m3.top)
    extra = {"capm": call, "met3": m3,
             "met3_keepout": call.enlarged(R.CAPM_M3_SP, R.CAPM_M3_SP)}
    extra.update({f"capm{i}": c for i, c in enumerate(capms)})
    return MimCap(cell=cell, pins={"c0": [("met4", m4)], "c1": [("met3", c1)]},
                  bbox=cell.bbox(), extra=extra,
                  w_um=R.um(W), l_um=R.um(L), count=nx * ny)


# --------------------------------------------------------------------------
# res_xhigh_po
# --------------------------------------------------------------------------
def res_xhigh_po(layout: db.Layout, name: str, w_um: float, l_um: float,
                 head_um: Optional[float] = None) -> Resistor:
    """sky130_fd_pr__res_xhigh_po (p+ poly, 2 kOhm/sq) in a new cell ``name``,
    drawn along x: body w x l (the poly.res marker; origin at its lower-left
    corner) between two contact heads of poly outside poly.res (head_um long,
    default rules.XRES_HEAD_EXT), each with licon slots 0.19 x 2.0 along x
    (licon.1b/1c), li1 over the head, an mcon array and a met1 head (pins
    'a' left, 'b' right).  urpm over everything (+0.2, >= 1.27 wide), npc
    (+0.095) and psdm (+0.11) as Magic's own cifoutput draws them.

    Magic extracts sky130_fd_pr__res_xhigh_po_0p35 ... _5p73 for those widths,
    else the generic sky130_fd_pr__res_xhigh_po with w= and l= (l = the
    poly.res length); the third (body) terminal is the well or substrate
    under it.
    """
    W, L = R.snap(w_um), R.snap(l_um)
    if W < R.XRES_MIN_W:
        raise ValueError(f"res_xhigh_po width {W} nm < {R.XRES_MIN_W} (P+ poly.1a)")
    if L <= 0:
        raise ValueError("res_xhigh_po length > 0")
    # a guard ring around `core` (urpm) at rules.RING_GAP keeps its tap >= poly.9 away
    assert R.URPM_ENC_POLY + R.RING_GAP >= R.XRES_DIFF_SP
    H = R.XRES_HEAD_EXT if head_um is None else R.snap(head_um)
    if H < R.XRES_HEAD_EXT:
        raise ValueError(f"contact head {H} nm < {R.XRES_HEAD_EXT} (licon.1c + li.5)")
    cell = layout.create_cell(name)
    poly = rect(cell, "poly", Box(-H, 0, L + H, W))
    body = rect(cell, "poly.res", Box(0, 0, L, W))
    heads = {"a": Box(-H, 0, 0, W), "b": Box(L, 0, L + H, W)}
    e = R.XRES_POLY_ENC_LICON
    ys = cut_positions(e, W - e, R.XRES_LICON_W, R.XRES_LICON_SP)
    if not ys:
        raise ValueError("resistor too narrow for a contact slot")
    pins = {}
    for k, hb in heads.items():
        x0 = hb.left + (H - R.XRES_LICON_L) // 2 // R.GRID * R.GRID
        for y in ys:
            rect(cell, "licon1", Box(x0, y, x0 + R.XRES_LICON_L, y + R.XRES_LICON_W))
        rect(cell, "li1", hb)
        m = R.LI_ENC_LICON_1D
        cut_array(cell, "mcon", hb.enlarged(-m, -m), R.MCON, R.MCON_SP)
        pins[k] = [("met1", rect(cell, "met1", hb))]
    rect(cell, "npc", poly.enlarged(R.XRES_NPC_ENC, R.XRES_NPC_ENC))
    rect(cell, "psdm", poly.enlarged(R.XRES_PSDM_ENC, R.XRES_PSDM_ENC))
    ur = poly.enlarged(R.URPM_ENC_POLY, R.URPM_ENC_POLY)
    if ur.height() < R.URPM_W:
        grow = R.snap_up((R.URPM_W - ur.height()) / 2)
        ur = ur.enlarged(0, grow)
    rect(cell, "urpm", ur)
    std = {w: f"_{w // 1000}p{w % 1000 // 10:02d}" for w in R.XRES_STD_W}
    model = "sky130_fd_pr__res_xhigh_po" + std.get(W, "")
    return Resistor(cell=cell, pins=pins, bbox=cell.bbox(),
                    extra={"core": ur, "body": body, "poly": poly},
                    model=model, w_um=R.um(W), l_um=R.um(L))


# --------------------------------------------------------------------------
# via stack
# --------------------------------------------------------------------------
def via_stack(cell: db.Cell, x: int, y: int, from_layer: str, to_layer: str) -> Dict[str, Box]:
    """Stacked vias centred at (x, y) nm from ``from_layer`` up to
    ``to_layer`` (li1 -> met1 -> met2 -> met3 -> met4), one cut per level,
    square landing pads rules.PAD on every metal in between (min-area and
    enclosure clean).  Returns {metal: pad box}."""
    _check_grid(x, y)
    i0, i1 = R.METALS.index(from_layer), R.METALS.index(to_layer)
    if i1 <= i0:
        raise ValueError("to_layer must be above from_layer")
    pads: Dict[str, Box] = {}
    for m in R.METALS[i0:i1 + 1]:
        h = R.PAD[m] // 2
        pads[m] = rect(cell, m, Box(x - h, y - h, x + h, y + h))
    for a, b in zip(R.METALS[i0:i1], R.METALS[i0 + 1:i1 + 1]):
        cut = R.CUT_BETWEEN[(a, b)]
        h = R.CUT[cut] // 2
        rect(cell, cut, Box(x - h, y - h, x + h, y + h))
    return pads
