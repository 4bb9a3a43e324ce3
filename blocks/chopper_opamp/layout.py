"""Layout of the chopper op-amp `chopper_opamp` (SKY130A), drawn with klayout.db
on the project's primitives (chopflow.layout.primitives).

    python blocks/chopper_opamp/layout.py OUT.gds [--plant spacing|open_chopper_switch]

Floorplan (y up; all devices in p-tap / n-tap guard rings):

    vdd rail (met1) ................................................  +-------------+
    P  : [Mload1 | Mload2]  [Mstage2]          (pfets, n-tap rings)   |             |
    C2 : ibias mirror_gate stage1_out out pair_d1 pair_d2  (met3)     |  Cmiller    |
    N2 : [chop_out 1..4]  ||  [Mstage2_sink]   (nfets, p-tap rings)   |  50 x 50 um |
    C1 : pair_g1 pair_g2 pair_d1 pair_d2 phi1 phi2         (met3)     |  (MIM,      |
    N1 : || [chop_in 1..4] [Mpair1 | Mpair2] (room) [Mtail Mbias] ||  |   c1 tab    |
    C0 : inp inn phi1 phi2 tail ibias                      (met3)     |   on left)  |
    vss rail (met1) + vss spine on the left edge                      +-------------+

Routing scheme (one rule per layer, outside the guard rings):
  * met1: supplies only.  Sources on a supply are strapped straight into their
    guard ring (full source-bar width), the rings sit on a vss (bottom, N2) or
    vdd (top) met1 rail.
  * met2: vertical only.  A "stub" drops a via1 on a device's S/D/G met1 bar
    and runs straight to its track in the channel next to the row; a "spine"
    joins the same net's tracks in two channels (in the gaps between rings).
  * met3: horizontal tracks, one per net per channel; via2 only where a stub
    or spine lands.  Ports are met3 tracks carried to the left edge (vdd/vss:
    the met1 rails at the left edge).
  * met4: only the Miller cap top plate and its strap to the `out` track.
Devices in rows N1/N2 have S at the bottom (stubs: S down, D/G up) unless
mirrored (M0: G/D down, S up); the P row is mirrored so its sources meet the
vdd rail.  Mpair2 / Mload2 are the x-mirror images of Mpair1 / Mload1.

`build(path, plant=None)` writes the GDS and returns {cell, bbox_um, area_um2}.
"""
from __future__ import annotations

import argparse
import sys
from collections import defaultdict
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

import klayout.db as db

try:
    import chopflow  # noqa: F401
except ImportError:     # run as a script from a checkout: make the repo importable
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from chopflow.layout import rules as R  # noqa: E402
from chopflow.layout.primitives import (guard_ring, implant, label_pin,  # noqa: E402
                                        mim_cap, mos, rect)

CELL = "chopper_opamp"
PLANTS = ("spacing", "open_chopper_switch")
Box = db.Box

# ---- routing dimensions (nm) -------------------------------------------------
STUB_W = 320            # met2 stub/spine: via1 0.15 + 2*0.085, via2 0.2 + 2*0.06
TRK_W = 400             # met3 track: via2 0.2 + 2*0.1
TRK_PITCH = 800         # met3 spacing 0.4 (>= 0.3)
BAR_EXT = 160           # stub end beyond the via1 centre (covers the 0.32 bar)
TRK_EXT = 190           # stub end beyond the via2 centre (>= 0.1 + 0.085)
TRK_END = 200           # track end beyond the outermost via2 centre
CH_MARGIN = 1000        # ring outer edge to the nearest track centre
RING_SP = 1500          # ring outer to ring outer (p-tap rings)
RAIL_W = 2000           # vss/vdd met1 rail width
N2_RAIL_W = 1500
X0 = 0                  # left edge of the block

# nets of each channel, bottom -> top
CHANNELS = {
    "C0": ["inp", "inn", "phi1", "phi2", "tail", "ibias"],
    "C1": ["pair_g1", "pair_g2", "pair_d1", "pair_d2", "phi1", "phi2"],
    "C2": ["ibias", "mirror_gate", "stage1_out", "out", "pair_d1", "pair_d2"],
}


def _g(v: float) -> int:
    """snap nm to the 5 nm grid (down)."""
    return int(v) // R.GRID * R.GRID


class Router:
    """Draws net-tagged routing shapes and remembers them for a self check."""

    def __init__(self, cell: db.Cell):
        self.cell = cell
        self.shapes: Dict[str, List[Tuple[Box, str]]] = defaultdict(list)
        self.tracks: Dict[Tuple[str, str], List[int]] = defaultdict(list)  # (ch, net) -> xs
        self.track_y: Dict[Tuple[str, str], int] = {}
        self.track_extra: Dict[Tuple[str, str], List[int]] = defaultdict(list)

    def add(self, layer: str, box: Box, net: str) -> Box:
        rect(self.cell, layer, box)
        self.shapes[layer].append((box, net))
        return box

    def via1(self, x: int, y: int) -> None:
        h = R.VIA // 2
        rect(self.cell, "via", Box(x - h, y - h, x + h, y + h))

    def via2(self, x: int, y: int) -> None:
        h = R.VIA2 // 2
        rect(self.cell, "via2", Box(x - h, y - h, x + h, y + h))

    def via3(self, x: int, y: int) -> None:
        h = R.VIA3 // 2
        rect(self.cell, "via3", Box(x - h, y - h, x + h, y + h))

    def stub(self, x: int, y_bar: int, ch: str, net: str, with_via1: bool = True) -> None:
        """via1 on a met1 bar at (x, y_bar), met2 to the net's track in ch, via2."""
        yt = self.track_y[(ch, net)]
        if with_via1:
            self.via1(x, y_bar)
        h = STUB_W // 2
        if yt < y_bar:
            b = Box(x - h, yt - TRK_EXT, x + h, y_bar + BAR_EXT)
        else:
            b = Box(x - h, y_bar - BAR_EXT, x + h, yt + TRK_EXT)
        self.add("met2", b, net)
        self.via2(x, yt)
        self.tracks[(ch, net)].append(x)

    def spine(self, x: int, net: str, ch_a: str, ch_b: str) -> None:
        ya, yb = self.track_y[(ch_a, net)], self.track_y[(ch_b, net)]
        h = STUB_W // 2
        self.add("met2", Box(x - h, min(ya, yb) - TRK_EXT, x + h, max(ya, yb) + TRK_EXT), net)
        for ch, y in ((ch_a, ya), (ch_b, yb)):
            self.via2(x, y)
            self.tracks[(ch, net)].append(x)

    def draw_tracks(self) -> Dict[Tuple[str, str], Box]:
        out = {}
        h = TRK_W // 2
        for key, xs in self.tracks.items():
            xs = xs + self.track_extra.get(key, [])
            y = self.track_y[key]
            x0, x1 = min(xs) - TRK_END, max(xs) + TRK_END
            if x1 - x0 < 1000:
                x1 = x0 + 1000
            out[key] = self.add("met3", Box(x0, y - h, x1, y + h), key[1])
        return out

    def check(self) -> List[str]:
        """Different-net met2/met3 shapes closer than the layer's spacing."""
        problems = []
        for layer, sp in (("met2", R.M2_SP), ("met3", R.M3_SP)):
            per: Dict[str, db.Region] = defaultdict(db.Region)
            for b, n in self.shapes[layer]:
                per[n].insert(b)
            allr = db.Region()
            for b, _ in self.shapes[layer]:
                allr.insert(b)
            for e in allr.merged().space_check(sp).each():
                problems.append(f"{layer}: space < {sp} at {e.first} / {e.second}")
            nets = sorted(per)
            for i, a in enumerate(nets):
                ra = per[a].merged()
                for b in nets[i + 1:]:
                    grow = ra.sized(sp - 1)
                    hit = grow & per[b]
                    if not hit.is_empty():
                        problems.append(f"{layer}: {a} vs {b} at {hit.bbox()}")
        return problems


class Dev:
    """A placed mos instance: transformed terminals + placement info."""

    def __init__(self, top: db.Cell, m, x: int, y_ref: int, mirror_y: bool, mirror_x: bool,
                 ref: str = "bottom"):
        # choose the transformation: M0 mirrors y, M90 mirrors x.
        if mirror_y and mirror_x:
            rot = db.Trans.R180
        elif mirror_y:
            rot = db.Trans.M0
        elif mirror_x:
            rot = db.Trans.M90
        else:
            rot = db.Trans.R0
        t0 = db.Trans(rot, 0, 0)
        core0 = m.core.transformed(t0)
        dx = x - core0.left
        dy = (y_ref - core0.bottom) if ref == "bottom" else (y_ref - core0.top)
        self.t = db.Trans(rot, dx, dy)
        top.insert(db.CellInstArray(m.cell.cell_index(), self.t))
        self.m = m
        self.tm = m.transformed(self.t)
        self.mirror_y = mirror_y

    def lx(self, x_local: int) -> int:
        """top x of a local x (mirror_x aware)."""
        return self.t.trans(db.Point(x_local, 0)).x

    @property
    def core(self) -> Box:
        return self.tm.core

    def bar(self, term: str) -> Box:
        return self.tm.box(term)


def _union(boxes: Sequence[Box]) -> Box:
    u = Box()
    for b in boxes:
        u += b
    return u


def build(path, plant: Optional[str] = None) -> dict:
    """Draw chopper_opamp into GDS `path`; plant one of PLANTS on request."""
    if plant not in (None,) + PLANTS:
        raise ValueError(f"plant must be one of {PLANTS}")
    ly = db.Layout()
    ly.dbu = R.DBU_UM
    top = ly.create_cell(CELL)
    rt = Router(top)

    # ---- device cells ------------------------------------------------------
    c_chop = mos(ly, "nfet_w1_l0p15", "nfet_01v8", 1.0, 0.15, 1)
    c_pair = mos(ly, "nfet_w16_l1_nf4", "nfet_01v8", 16.0, 1.0, 4)
    c_tail = mos(ly, "nfet_w8_l1_nf4", "nfet_01v8", 8.0, 1.0, 4)
    c_bias = mos(ly, "nfet_w4_l1_nf2", "nfet_01v8", 4.0, 1.0, 2)
    c_sink = mos(ly, "nfet_w60_l1_nf12", "nfet_01v8", 60.0, 1.0, 12)
    c_load = mos(ly, "pfet_w16_l1_nf4", "pfet_01v8", 16.0, 1.0, 4)
    c_st2 = mos(ly, "pfet_w120_l0p5_nf12", "pfet_01v8", 120.0, 0.5, 12)

    ring_m = R.RING_GAP + R.TAP_W          # core -> ring outer edge
    CHOP_PITCH = 1700                       # chop core 0.73 + D-bar ext + gap
    CHOP_DEXT = 910                         # D bar carried right to x=0.91 (local)
    IN_GAP = 600                            # core to core inside a shared ring

    # ---- vertical plan ---------------------------------------------------------
    n_c0 = len(CHANNELS["C0"])
    y_c0 = [600 + i * TRK_PITCH for i in range(n_c0)]
    y_n1 = y_c0[-1] + CH_MARGIN + 400       # N1 ring outer bottom
    for n, y in zip(CHANNELS["C0"], y_c0):
        rt.track_y[("C0", n)] = y

    def h_ring(m, ext=0):
        return m.core.height() + 2 * ring_m

    h_n1 = max(h_ring(c_chop), h_ring(c_pair), h_ring(c_tail), h_ring(c_bias))
    y_c1_0 = y_n1 + h_n1 + CH_MARGIN
    y_c1 = [y_c1_0 + i * TRK_PITCH for i in range(len(CHANNELS["C1"]))]
    for n, y in zip(CHANNELS["C1"], y_c1):
        rt.track_y[("C1", n)] = y
    y_n2 = y_c1[-1] + CH_MARGIN + 400
    h_n2 = max(h_ring(c_chop), h_ring(c_sink))
    y_c2_0 = y_n2 + h_n2 + CH_MARGIN
    y_c2 = [y_c2_0 + i * TRK_PITCH for i in range(len(CHANNELS["C2"]))]
    for n, y in zip(CHANNELS["C2"], y_c2):
        rt.track_y[("C2", n)] = y
    h_p = max(h_ring(c_load), h_ring(c_st2))
    y_p_top = y_c2[-1] + CH_MARGIN + 400 + R.NWELL_ENC_NTAP + h_p   # P ring outer top

    # ---- horizontal plan -------------------------------------------------------
    x_ring0 = X0 + 3000                     # first ring outer left (phi spines, vss spine left)

    # N1: chop_in ring --------------------------------------------------------
    chop_in = []
    x = x_ring0 + ring_m
    for i in range(4):
        chop_in.append(Dev(top, c_chop, x, y_n1 + ring_m, mirror_y=True, mirror_x=False))
        x += CHOP_PITCH
    # pair ring
    x_pair = chop_in[-1].core.left + CHOP_DEXT + ring_m + RING_SP + ring_m
    y_pair = y_n1 + ring_m
    pair1 = Dev(top, c_pair, x_pair, y_pair, False, False)
    pair2 = Dev(top, c_pair, pair1.core.right + IN_GAP, y_pair, False, True)
    # room left free for the common-centroid rework (next issue)
    CC_ROOM = 5000
    x_tail = pair2.core.right + ring_m + CC_ROOM + RING_SP + ring_m
    tail = Dev(top, c_tail, x_tail, y_n1 + ring_m, True, False)
    bias = Dev(top, c_bias, tail.core.right + IN_GAP, y_n1 + ring_m, True, False)

    # N2: chop_out ring + sink ring ----------------------------------------------
    chop_out = []
    x = x_ring0 + ring_m
    for i in range(4):
        chop_out.append(Dev(top, c_chop, x, y_n2 + ring_m, True, False))
        x += CHOP_PITCH
    SPINE_GAP = 3000                        # room for the pair_d spines
    x_sink = chop_out[-1].core.left + CHOP_DEXT + ring_m + SPINE_GAP + ring_m
    sink = Dev(top, c_sink, x_sink, y_n2 + ring_m, False, False)

    # P row (tops aligned under the vdd rail) -------------------------------------
    y_pcore_top = y_p_top - ring_m
    x_load = x_ring0 + ring_m
    load1 = Dev(top, c_load, x_load, y_pcore_top, True, False, ref="top")
    load2 = Dev(top, c_load, load1.core.right + IN_GAP, y_pcore_top, True, True, ref="top")
    x_st2 = load2.core.right + ring_m + RING_SP + ring_m
    st2 = Dev(top, c_st2, x_st2, y_pcore_top, True, False, ref="top")

    # ---- chopper D-bar extensions (room for two stubs on an nf=1 device) --------
    for d in chop_in + chop_out:
        b = d.bar("D")
        rect(top, "met1", Box(b.right - 10, b.bottom, d.core.left + CHOP_DEXT, b.top))

    # ---- guard rings ------------------------------------------------------------
    def ring_around(devs, kind, ext_right=0):
        u = _union([d.core for d in devs])
        u = Box(u.left, u.bottom, u.right + ext_right, u.top)
        if len(devs) > 1 or ext_right:
            implant(top, "nfet" if kind == "ptap" else "pfet", u.enlarged(R.IMP_EXT, R.IMP_EXT))
        return guard_ring(ly, top, u, kind), u

    ext = CHOP_DEXT - 730
    r_chin, u_chin = ring_around(chop_in, "ptap", ext)
    r_pair, u_pair = ring_around([pair1, pair2], "ptap")
    r_tail, u_tail = ring_around([tail, bias], "ptap")
    r_chout, u_chout = ring_around(chop_out, "ptap", ext)
    r_sink, u_sink = ring_around([sink], "ptap")
    r_load, u_load = ring_around([load1, load2], "ntap")
    r_st2, u_st2 = ring_around([st2], "ntap")
    # one n-well over both p rings (they are 1.5 um apart: < nwell.2a 1.27 + 2*0.18)
    nw = _union([r_load.extra["outer"], r_st2.extra["outer"]]).enlarged(
        R.NWELL_ENC_NTAP, R.NWELL_ENC_NTAP)
    rect(top, "nwell", nw)

    n1_rings = [r_chin, r_pair, r_tail]
    n2_rings = [r_chout, r_sink]
    p_rings = [r_load, r_st2]
    for rr in n1_rings:
        assert rr.extra["outer"].bottom == y_n1, rr.extra["outer"]
    for rr in n2_rings:
        assert rr.extra["outer"].bottom == y_n2
    for rr in p_rings:
        assert rr.extra["outer"].top == y_p_top

    # ---- source straps into rings (supply sources) ---------------------------------
    def strap_src(d: Dev, ring):
        s = d.bar("S")
        ti = ring.extra["inner"]
        if s.center().y < d.core.center().y:    # S below: to the ring bottom side
            rect(top, "met1", Box(s.left, ti.bottom - 100, s.right, s.top))
        else:
            rect(top, "met1", Box(s.left, s.bottom, s.right, ti.top + 100))

    strap_src(tail, r_tail)
    strap_src(bias, r_tail)
    strap_src(sink, r_sink)
    strap_src(load1, r_load)
    strap_src(load2, r_load)
    strap_src(st2, r_st2)

    # ---- stubs -------------------------------------------------------------------
    def yb(d: Dev, term: str) -> int:
        return d.bar(term).center().y

    def S(d, term, net, ch, xs_local, with_via1=True):
        for xl in xs_local:
            rt.stub(d.lx(xl), yb(d, term), ch, net, with_via1)

    # input chopper (mirrored: G, D down to C0; S up to C1)
    chin_nets = [("inp", "phi1", "pair_g2"), ("inn", "phi1", "pair_g1"),
                 ("inp", "phi2", "pair_g1"), ("inn", "phi2", "pair_g2")]
    for i, (d, (nd, ng, ns)) in enumerate(zip(chop_in, chin_nets)):
        S(d, "G", ng, "C0", [190])
        S(d, "D", nd, "C0", [745])
        S(d, "S", ns, "C1", [365], with_via1=not (plant == "open_chopper_switch" and i == 0))
    # pair (normal: S down to C0; D, G up to C1); pair2 is the x-mirror of pair1
    for d, nd, ng in ((pair1, "pair_d1", "pair_g1"), (pair2, "pair_d2", "pair_g2")):
        S(d, "S", "tail", "C0", [2725])
        S(d, "D", nd, "C1", [1300])
        S(d, "G", ng, "C1", [4150])
    # tail / bias (mirrored: D, G down to C0)
    S(tail, "D", "tail", "C0", [1500])
    S(tail, "G", "ibias", "C0", [4000])
    S(bias, "D", "ibias", "C0", [700])
    S(bias, "G", "ibias", "C0", [2170])
    # output chopper (mirrored: G, D down to C1; S up to C2)
    chout_nets = [("pair_d1", "phi1", "mirror_gate"), ("pair_d2", "phi1", "stage1_out"),
                  ("pair_d2", "phi2", "mirror_gate"), ("pair_d1", "phi2", "stage1_out")]
    for d, (nd, ng, ns) in zip(chop_out, chout_nets):
        S(d, "G", ng, "C1", [190])
        S(d, "D", nd, "C1", [745])
        S(d, "S", ns, "C2", [365])
    # stage-2 sink (normal: D, G up to C2; S strapped to ring)
    S(sink, "D", "out", "C2", [2500, 7000, 11500])
    S(sink, "G", "ibias", "C2", [14000])
    # loads (mirrored: D, G down to C2)
    S(load1, "D", "pair_d1", "C2", [1300])
    S(load1, "G", "mirror_gate", "C2", [4300])
    S(load2, "D", "pair_d2", "C2", [1300])
    S(load2, "G", "mirror_gate", "C2", [4300])
    # stage 2 (mirrored: D, G down to C2)
    S(st2, "D", "out", "C2", [1000, 4500, 8500])
    S(st2, "G", "stage1_out", "C2", [6300])

    # ---- spines ------------------------------------------------------------------
    x_phi1, x_phi2 = X0 + 1100, X0 + 1700
    rt.spine(x_phi1, "phi1", "C0", "C1")
    rt.spine(x_phi2, "phi2", "C0", "C1")
    xs_gap = r_chout.extra["outer"].right + 700
    rt.spine(xs_gap + 900, "pair_d1", "C1", "C2")
    rt.spine(xs_gap + 1500, "pair_d2", "C1", "C2")
    x_right = max(r.bbox.right for r in n1_rings + n2_rings)
    x_ibias = _g(x_right + 800)
    rt.spine(x_ibias, "ibias", "C0", "C2")

    # ---- Miller cap --------------------------------------------------------------
    cap = mim_cap(ly, "mim_50x50", 50.0, 50.0)
    tab_left = x_ibias + STUB_W // 2 + 2500
    x_cap = tab_left - cap.pins["c1"][0][1].left
    y_cap = y_c0[0] - TRK_W // 2 - cap.bbox.bottom
    tc = db.Trans(_g(x_cap), _g(y_cap))
    top.insert(db.CellInstArray(cap.cell.cell_index(), tc))
    capt = cap.transformed(tc)
    c1 = capt.box("c1")
    c0 = capt.box("c0")
    # stage1_out track carried into the c1 tab
    rt.track_extra[("C2", "stage1_out")].append(c1.left + 300)
    # out: via3 on the out track, met4 strap to the top plate
    y_out = rt.track_y[("C2", "out")]
    x_v3 = _g(c1.left - R.CAPM_BOT_SP - 300)
    assert capt.extra["capm"].left - x_v3 > R.CAPM_M3_SP + 300
    assert c0.bottom < y_out - 300 and c0.top > y_out + 300
    rt.via3(x_v3, y_out)
    rt.track_extra[("C2", "out")].append(x_v3)
    rt.add("met4", Box(x_v3 - 200, y_out - 200, c0.left + 500, y_out + 200), "out")

    # ---- pins: tracks carried to the left edge -------------------------------------
    for ch, net in (("C0", "inp"), ("C0", "inn"), ("C0", "phi1"), ("C0", "phi2"),
                    ("C0", "ibias"), ("C2", "out")):
        rt.track_extra[(ch, net)].append(X0 + TRK_END)
    trk = rt.draw_tracks()

    # ---- supplies (met1) -------------------------------------------------------------
    # vss: rail under N1, rail under N2, spine on the left edge joining them
    n1_right = max(r.extra["outer"].right for r in n1_rings)
    n2_right = max(r.extra["outer"].right for r in n2_rings)
    vss_rail = Box(X0, y_n1 - RAIL_W, n1_right, y_n1 + 100)
    rect(top, "met1", vss_rail)
    rect(top, "met1", Box(x_ring0 - 100, y_n2 - N2_RAIL_W, n2_right, y_n2 + 100))
    rect(top, "met1", Box(X0, y_n1 - RAIL_W, X0 + 800, y_n2))
    rect(top, "met1", Box(X0, y_n2 - N2_RAIL_W, x_ring0, y_n2))
    # rings' bottoms sit on the rails; the chop_in/chop_out ring left side rests on
    # the spine's reach through the rails.
    p_right = max(r.extra["outer"].right for r in p_rings)
    vdd_rail = Box(X0, y_p_top - 100, p_right, y_p_top + RAIL_W)
    rect(top, "met1", vdd_rail)

    label_pin(top, "met1", Box(X0, vss_rail.bottom, X0 + 800, vss_rail.bottom + 800), "vss")
    label_pin(top, "met1", Box(X0, vdd_rail.top - 800, X0 + 800, vdd_rail.top), "vdd")
    for ch, net in (("C0", "inp"), ("C0", "inn"), ("C0", "phi1"), ("C0", "phi2"),
                    ("C0", "ibias"), ("C2", "out")):
        t = trk[(ch, net)]
        label_pin(top, "met3", Box(t.left, t.bottom, t.left + 600, t.top), net)

    problems = rt.check()
    if problems:
        raise RuntimeError("routing self-check: " + "; ".join(problems))

    # internal nets: text only (no pin shape, so no port) for readable netlists
    lbl = top.layout().layer(*R.LAYERS["met3.label"])
    for ch, net in (("C0", "tail"), ("C1", "pair_g1"), ("C1", "pair_g2"), ("C1", "pair_d1"),
                    ("C1", "pair_d2"), ("C2", "mirror_gate"), ("C2", "stage1_out")):
        t = trk[(ch, net)]
        top.shapes(lbl).insert(db.Text(net, db.Trans(t.left + 300, rt.track_y[(ch, net)])))

    # ---- plant ------------------------------------------------------------------------
    if plant == "spacing":
        # a met2 square 0.10 um right of the phi2 spine (m2.2 needs 0.14)
        sx = x_phi2 + STUB_W // 2 + 100
        sy = _g((rt.track_y[("C0", "phi2")] + rt.track_y[("C1", "phi2")]) // 2)
        rect(top, "met2", Box(sx, sy, sx + 400, sy + 400))

    top.flatten(-1, True)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    bb = top.bbox()
    w, h = bb.width() * R.DBU_UM, bb.height() * R.DBU_UM
    return {"cell": CELL, "gds": str(path), "plant": plant,
            "bbox_um": (bb.left * R.DBU_UM, bb.bottom * R.DBU_UM,
                        bb.right * R.DBU_UM, bb.top * R.DBU_UM),
            "width_um": round(w, 3), "height_um": round(h, 3),
            "area_um2": round(w * h, 2)}


def main(argv: Optional[List[str]] = None) -> int:
    ap = argparse.ArgumentParser(description="draw the chopper_opamp layout")
    ap.add_argument("gds")
    ap.add_argument("--plant", choices=PLANTS)
    a = ap.parse_args(argv)
    info = build(a.gds, a.plant)
    print(f"wrote {info['gds']} (cell {info['cell']}"
          + (f", planted {a.plant}" if a.plant else "") + ")")
    print(f"bbox {info['width_um']} x {info['height_um']} um = {info['area_um2']} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
