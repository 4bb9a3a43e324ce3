"""Layout of the chopper op-amp `chopper_opamp` (SKY130A, the redesign), drawn
with klayout.db on the project's primitives (chopflow.layout.primitives).

    python blocks/chopper_opamp/layout.py OUT.gds

Every device size is in the table below (DEVICES: schematic name -> kind, W, L, nf
or m, nets); placement reads the device cells' own sizes, and build() checks the
table against the LVS reference netlist (or, without one, the schematic) before it
draws.

Floorplan (y up, um as drawn today; every device group in its own guard ring;
x_c = 53.2, the pair's axis; the capacitor's 2 x 2 on one met3 plate, c1 tab on its left):

  y 79-81  vdd rail (met1) .................................   | x 107-210, y 0-101:
  y 61-79  P : [Mbias_pref|Mcasc_bias_src|Mtail|Mstage2_load]  |  +---------+---------+
               vdd n-well, n-tap ring, S strapped up into it   |  | Cmiller | Cmiller |
  y 56-60  CA: pbias ncas out tail (met3)                      |  | 50 x 50 | 50 x 50 |
  y 43-55  T : [Mpcasc1 (room) Mpair1 | Mpair2 (room) Mpcasc2] |  +---------+---------+
               own n-well, n-tap ring = tail                   |  | Cmiller | Cmiller |
  y 38-42  CB: pair_g1|pair_g2 casc_d1|casc_d2 ncas pbias ibias|  | 50 x 50 | 50 x 50 |
  y 27-37  N1: [bias][ncasc1][out1 out4][in3 in2|in1 in4][out2 out3][ncasc2]  [Rnull] |
  y 17-26  CC: phi1 phi2 vss inp inn vss miller_mid stage1_out mirror_gate vdd out    |
  y  2-16  N2:         [degen1 Mload1] | [Mload2 degen2] [Mstage2]                     |
  y  0- 2  vss rails (met1): the loads' rail and stage 2's, each joined only at one point (the
           loads' at x_c, a star) to the return below them (y -2.4-0); the return and the N1
           vss rail meet at the met1 spine on the left edge, where the vss pin is
  left column (x 0-3): met1 vss spine, met2 spines pbias, ncas (CA -> CB), vss shields
  right column (x 104-106): met2 spines vdd (rail -> CC), out (CA -> CC); out via3 +
  met4 strap to the top plate; miller_mid (CC) runs into the c1 tab.

The differential path is mirror-symmetric about x_c: the right-hand devices are the
x-mirror images of the left-hand ones, the input chopper sits centred under the pair
(pair_g1 and pair_g2 are the two halves of one track, of equal length) and the output
chopper is split into two rings, one beside each side of it; inp and inn run between
two vss shield tracks, and the ncas track under casc_d1/casc_d2 is drawn symmetric.
The pfet cascodes' gates (vss) and the nfet cascodes' sources (onto the loads' drains)
are met2 jumpers straight down to the ring / device below.

Routing scheme (one rule per layer):
  * met1: supplies, in-device bars and short bridges inside a ring.  Sources on a
    supply (or, for the pair, on `tail`) are strapped straight into their guard ring;
    ring bottoms sit on a vss rail (N1, N2), the P ring top on the vdd rail.
  * met2: vertical only.  A "stub" drops a via1 on a device bar and runs to its
    net's track in the channel beside the row (it may cross the device's other bars);
    a "jumper" joins two bars (or a bar and a ring) straight; a "spine" joins the same
    net's tracks in two channels (left / right columns).
  * met3: horizontal tracks, one per net per channel (a split track holds the two
    sides of a differential pair); via2 only where a stub or spine lands.  Ports are
    met3 tracks carried to the left edge (vdd/vss: the met1 rails at the left edge).
  * met4: only the Miller capacitor top plate and its strap to the `out` track.

`build(path)` writes the GDS and returns {cell, gds, bbox_um, width_um, height_um,
area_um2, terminals}; terminals describes what it drew: every device's terminal shapes
(MOS S/D/G bars, resistor heads a/b, the capacitor's c0/c1 plates) with layer, net and
box in um, for whoever reads the GDS by device.  It checks the table against the
reference and its own met1/met2/met3 spacing and net shorts before it writes.
"""
from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

import klayout.db as db

try:
    import chopflow  # noqa: F401
except ImportError:     # run as a script from a checkout: make the repo importable
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from chopflow import ngspice  # noqa: E402
from chopflow.layout import rules as R  # noqa: E402
from chopflow.layout.primitives import (guard_ring, implant, label_pin,  # noqa: E402
                                        mim_cap, mos, rect, res_xhigh_po)

CELL = "chopper_opamp"
HERE = Path(__file__).resolve().parent
SCHEMATIC = HERE / f"{CELL}.sch"
REF_NETLIST = HERE.parents[1] / "build" / CELL / "netlist" / "lvs" / f"{CELL}.spice"
Box = db.Box

# =====================================================================================
# THE device table (the one place for sizes).  W = total width (um), L (um), nf fingers
# (MIM: m capacitors of W x L in parallel); nets in the kit symbol's pin order:
# MOS (D, G, S, B), MIM (c0 = met4 top, c1 = met3 bottom), resistor (P, M, body).
# =====================================================================================
DEVICES: Dict[str, tuple] = {
    # bias: 10 uA into ibias, pbias for every vdd pfet, ncas for the nfet cascodes
    "Mbias_diode":      ("nfet", 4, 4, 1, ("ibias", "ibias", "vss", "vss")),
    "Mbias_copy":       ("nfet", 4, 4, 1, ("pbias", "ibias", "vss", "vss")),
    "Mbias_pref":       ("pfet", 32, 2, 2, ("pbias", "pbias", "vdd", "vdd")),
    "Mcasc_bias_src":   ("pfet", 16, 2, 1, ("ncas", "pbias", "vdd", "vdd")),
    "Mcasc_bias_diode": ("nfet", 1, 10, 1, ("ncas", "ncas", "vss", "vss")),
    # first stage: pfet pair on a pfet tail, pfet and nfet cascodes, degenerated nfet mirror
    "Mtail":            ("pfet", 192, 2, 12, ("tail", "pbias", "vdd", "vdd")),
    "Mpair1":           ("pfet", 240, 1.5, 24, ("pair_d1", "pair_g1", "tail", "tail")),
    "Mpair2":           ("pfet", 240, 1.5, 24, ("pair_d2", "pair_g2", "tail", "tail")),
    "Mpcasc1":          ("pfet", 20, 0.5, 2, ("casc_d1", "vss", "pair_d1", "tail")),
    "Mpcasc2":          ("pfet", 20, 0.5, 2, ("casc_d2", "vss", "pair_d2", "tail")),
    "Mncasc1":          ("nfet", 16, 1, 2, ("casc_d1", "ncas", "load_d1", "vss")),
    "Mncasc2":          ("nfet", 16, 1, 2, ("casc_d2", "ncas", "load_d2", "vss")),
    "Mload1":           ("nfet", 36, 6, 3, ("load_d1", "mirror_gate", "load_s1", "vss")),
    "Mload2":           ("nfet", 36, 6, 3, ("load_d2", "mirror_gate", "load_s2", "vss")),
    "Mdegen1":          ("nfet", 4, 5.5, 1, ("load_s1", "vdd", "vss", "vss")),
    "Mdegen2":          ("nfet", 4, 5.5, 1, ("load_s2", "vdd", "vss", "vss")),
    # input chopper (inp/inn onto the pair gates) and output chopper (at the cascode drains)
    "Mchop_in1":        ("nfet", 1, 0.15, 1, ("inp", "phi1", "pair_g2", "vss")),
    "Mchop_in2":        ("nfet", 1, 0.15, 1, ("inn", "phi1", "pair_g1", "vss")),
    "Mchop_in3":        ("nfet", 1, 0.15, 1, ("inp", "phi2", "pair_g1", "vss")),
    "Mchop_in4":        ("nfet", 1, 0.15, 1, ("inn", "phi2", "pair_g2", "vss")),
    "Mchop_out1":       ("nfet", 4, 0.15, 1, ("casc_d1", "phi1", "mirror_gate", "vss")),
    "Mchop_out2":       ("nfet", 4, 0.15, 1, ("casc_d2", "phi1", "stage1_out", "vss")),
    "Mchop_out3":       ("nfet", 4, 0.15, 1, ("casc_d2", "phi2", "mirror_gate", "vss")),
    "Mchop_out4":       ("nfet", 4, 0.15, 1, ("casc_d1", "phi2", "stage1_out", "vss")),
    # second stage, Miller capacitor with its nulling resistor
    "Mstage2":          ("nfet", 36, 6, 3, ("out", "stage1_out", "vss", "vss")),
    "Mstage2_load":     ("pfet", 320, 2, 20, ("out", "pbias", "vdd", "vdd")),
    "Cmiller":          ("cap_mim_m3_1", 50, 50, 4, ("out", "miller_mid")),
    "Rnull":            ("res_xhigh_po", 2, 3.5, 1, ("stage1_out", "miller_mid", "vss")),
}
PINS = ("inp", "inn", "ibias", "phi1", "phi2", "out", "vdd", "vss")
KIT_MODEL = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
             "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
             "res_xhigh_po": "sky130_fd_pr__res_xhigh_po"}

# ---- routing dimensions (nm) -------------------------------------------------------
STUB_W = 320            # met2 stub/spine: via1 0.15 + 2*0.085, via2 0.2 + 2*0.06
TRK_W = 400             # met3 track: via2 0.2 + 2*0.1
TRK_PITCH = 800         # met3 spacing 0.4 (>= 0.3)
BAR_EXT = 160           # stub end beyond the via1 centre (covers the 0.32 bar)
TRK_EXT = 190           # stub end beyond the via2 centre (>= 0.1 + 0.085)
TRK_END = 200           # track end beyond the outermost via2 centre
CH_MARGIN = 1000        # ring outer edge (or n-well) to the nearest track centre, below
CH_MARGIN_TOP = 1400    # last track centre to the ring above
RING_SP = 1500          # ring outer to ring outer
RAIL_W = 2000           # vss/vdd met1 rail width
N1_RAIL_W = 1500        # the vss rail under the N1 rings
RAIL_GAP = 400          # between N2's rail pieces and the return below them (met1 spacing m1.2, 0.14)
STAR_W = 800            # the star point's met1 (loads' rail to the return) and stage 2's drop
SPINE_W = 800           # the met1 vss spine on the left edge
IN_GAP = 600            # core to core inside a shared ring
DEGEN_GAP = 1000        # degeneration device to its load (room for the met1 bridge)
DUMMY_ROOM = 4000       # free, in the tail well, at each end of the pair (later dummies)
PAIR_GAP = 600          # core to core between the two pair devices
CHOP_DEXT = 910         # chopper D bar carried out to local x 0.91 (room for two stubs)
CHOP_PITCH = 1700       # chopper switch pitch inside a ring
LEFT_COL = 3000         # left column (vss met1 spine, pbias/ncas met2 spines)
SPINE_PITCH = 700
CAP_CLEAR = 1500        # last unrelated met3 to the capacitor plate (>= capm.2b 1.2 / capm.11)
X0 = 0
RING_M = R.RING_GAP + R.TAP_W           # core -> ring outer edge


def _g(v: float) -> int:
    """snap nm to the 5 nm grid (down)."""
    return int(v) // R.GRID * R.GRID


def _terminal(terms, pin: str, net: str) -> dict:
    """One terminal as build() reports it: its net, layer and box (um) in the top cell."""
    b = terms.box(pin)
    return {"net": net, "layer": terms.layer_of(pin),
            "box_um": [round(v * R.DBU_UM, 3) for v in (b.left, b.bottom, b.right, b.top)]}


def _union(boxes: Sequence[Box]) -> Box:
    u = Box()
    for b in boxes:
        u += b
    return u


# =====================================================================================
# the table against the reference
# =====================================================================================
def _num(v: str) -> float:
    return float(v.strip("'\""))


def reference_devices(netlist: Path) -> Dict[str, tuple]:
    """{name: (kind, W, L, nf_or_m, nets)} from xschem's LVS netlist."""
    lines = ngspice.cards(Path(netlist).read_text())
    out = {}
    for ln in lines:
        toks = ln.split()
        if not toks or not toks[0].startswith("X"):
            continue
        par = {k.lower(): v for k, v in (t.split("=", 1) for t in toks if "=" in t)}
        pos = [t for t in toks[1:] if "=" not in t]
        model, nets = pos[-1], tuple(pos[:-1])
        kind = next((k for k, m in KIT_MODEL.items() if m == model), model)
        mult = _num(par.get("nf", "1")) if kind in ("nfet", "pfet") else \
            _num(par.get("m", "1")) * _num(par.get("mult", "1"))
        out[toks[0][1:]] = (kind, _num(par["w"]), _num(par["l"]), int(mult), nets)
    return out


def schematic_devices(sch: Path) -> Dict[str, tuple]:
    """{name: (kind, W, L, nf_or_m, None)} from the xschem schematic (no nets)."""
    text = Path(sch).read_text()
    out = {}
    for m in re.finditer(r"^C \{sky130_fd_pr/(\w+)\.sym\}[^{]*\{([^}]*)\}", text, re.M):
        sym, body = m.groups()
        a = dict(re.findall(r"(\w+)=(\"[^\"]*\"|\S+)", body))
        kind = {"nfet_01v8": "nfet", "pfet_01v8": "pfet"}.get(sym, sym)
        mult = _num(a.get("nf", "1")) if kind in ("nfet", "pfet") else \
            _num(a.get("MF", a.get("m", "1"))) * _num(a.get("mult", "1"))
        out[a["name"]] = (kind, _num(a["W"]), _num(a["L"]), int(mult), None)
    return out


def check_table(reference: Optional[Path] = None) -> str:
    """Raise ValueError when DEVICES differs from the reference: the LVS netlist (sizes
    and nets) when it is there and not older than the schematic, else the schematic
    itself (sizes).  Returns what it compared against."""
    if reference is None:
        fresh = (REF_NETLIST.is_file() and (not SCHEMATIC.is_file()
                 or REF_NETLIST.stat().st_mtime >= SCHEMATIC.stat().st_mtime))
        reference = REF_NETLIST if fresh else SCHEMATIC
    reference = Path(reference)
    if not reference.is_file():
        return "nothing (no reference found)"
    ref = (schematic_devices(reference) if reference.suffix == ".sch"
           else reference_devices(reference))
    diffs = []
    for name in sorted(set(ref) | set(DEVICES)):
        if name not in ref or name not in DEVICES:
            diffs.append(f"{name}: {'not in the reference' if name not in ref else 'not drawn'}")
            continue
        k0, w0, l0, n0, nets0 = DEVICES[name]
        k1, w1, l1, n1, nets1 = ref[name]
        if (k0, n0) != (k1, n1) or abs(w0 - w1) > 1e-6 or abs(l0 - l1) > 1e-6:
            diffs.append(f"{name}: drawn {k0} W={w0} L={l0} nf/m={n0}, "
                         f"reference {k1} W={w1} L={l1} nf/m={n1}")
        if nets1 is not None and tuple(nets0) != tuple(nets1):
            diffs.append(f"{name}: drawn nets {nets0}, reference {nets1}")
    if diffs:
        raise ValueError(f"layout device table differs from {reference}: " + "; ".join(diffs))
    return str(reference)


# =====================================================================================
# routing
# =====================================================================================
def net_of(track: str) -> str:
    """A track name is a net, or net@k for a second track of the same net (a shield)."""
    return track.split("@")[0]


class Router:
    """Draws net-tagged routing shapes and remembers them for a self check.  Tracks are
    keyed (channel, track name); see net_of."""

    def __init__(self, cell: db.Cell):
        self.cell = cell
        self.shapes: Dict[str, List[Tuple[Box, str]]] = defaultdict(list)
        self.tracks: Dict[Tuple[str, str], List[int]] = defaultdict(list)  # (ch, net) -> xs
        self.track_y: Dict[Tuple[str, str], int] = {}

    def add(self, layer: str, box: Box, net: str) -> Box:
        rect(self.cell, layer, box)
        self.shapes[layer].append((box, net))
        return box

    def cut(self, layer: str, size: int, x: int, y: int) -> None:
        h = size // 2
        rect(self.cell, layer, Box(x - h, y - h, x + h, y + h))

    def via1(self, x: int, y: int, net: str) -> None:
        """via1 with a met1 pad (0.32 square: via.5a on a 0.29 ring side too)."""
        self.cut("via", R.VIA, x, y)
        h = R.PAD["met1"] // 2
        self.add("met1", Box(x - h, y - h, x + h, y + h), net)

    def track(self, ch: str, net: str) -> int:
        try:
            return self.track_y[(ch, net)]
        except KeyError:
            raise KeyError(f"net {net} has no track in channel {ch}") from None

    def stub(self, x: int, y_bar: int, ch: str, name: str) -> None:
        """via1 on a met1 bar at (x, y_bar), met2 to the track `name` in ch, via2."""
        yt = self.track(ch, name)
        net = net_of(name)
        self.via1(x, y_bar, net)
        h = STUB_W // 2
        lo, hi = (yt - TRK_EXT, y_bar + BAR_EXT) if yt < y_bar else (y_bar - BAR_EXT, yt + TRK_EXT)
        self.add("met2", Box(x - h, lo, x + h, hi), net)
        self.cut("via2", R.VIA2, x, yt)
        self.tracks[(ch, name)].append(x)

    def jumper(self, x: int, y_a: int, y_b: int, net: str) -> None:
        """met2 straight from a bar at y_a to a bar (or ring side) at y_b, via1 at both."""
        for y in (y_a, y_b):
            self.via1(x, y, net)
        h = STUB_W // 2
        self.add("met2", Box(x - h, min(y_a, y_b) - BAR_EXT, x + h, max(y_a, y_b) + BAR_EXT), net)

    def spine(self, x: int, net: str, ch_a: str, ch_b: str) -> None:
        ya, yb = self.track(ch_a, net), self.track(ch_b, net)
        h = STUB_W // 2
        self.add("met2", Box(x - h, min(ya, yb) - TRK_EXT, x + h, max(ya, yb) + TRK_EXT), net)
        for ch, y in ((ch_a, ya), (ch_b, yb)):
            self.cut("via2", R.VIA2, x, y)
            self.tracks[(ch, net)].append(x)

    def draw_tracks(self, extra: Dict[Tuple[str, str], List[int]]) -> Dict[Tuple[str, str], Box]:
        out = {}
        h = TRK_W // 2
        for key in sorted(set(self.tracks) | set(extra)):
            xs = self.tracks.get(key, []) + extra.get(key, [])
            y = self.track_y[key]
            x0, x1 = min(xs) - TRK_END, max(xs) + TRK_END
            if x1 - x0 < 1000:
                x1 = x0 + 1000
            out[key] = self.add("met3", Box(x0, y - h, x1, y + h), net_of(key[1]))
        return out

    def check(self) -> List[str]:
        """Different-net met1 (own shapes), met2 and met3 shapes closer than the layer's
        spacing, and same-layer overlaps of different nets (shorts)."""
        problems = []
        for layer, sp in (("met1", R.M1_SP), ("met2", R.M2_SP), ("met3", R.M3_SP)):
            per: Dict[str, db.Region] = defaultdict(db.Region)
            for b, n in self.shapes[layer]:
                per[n].insert(b)
            if layer != "met1":
                allr = db.Region()
                for b, _ in self.shapes[layer]:
                    allr.insert(b)
                for e in allr.merged().space_check(sp).each():
                    problems.append(f"{layer}: space < {sp} at {e.first} / {e.second}")
            nets = sorted(per)
            for i, a in enumerate(nets):
                grow = per[a].merged().sized(sp - 1)
                for b in nets[i + 1:]:
                    hit = grow & per[b]
                    if not hit.is_empty():
                        problems.append(f"{layer}: {a} vs {b} at {hit.bbox()}")
        return problems


class Dev:
    """A placed device instance: transformed terminals + the nets of its bars."""

    def __init__(self, top: db.Cell, name: str, m, x: int, y_ref: int, mirror_y: bool,
                 mirror_x: bool, ref: str = "bottom", swap_sd: bool = False):
        rot = {(False, False): db.Trans.R0, (True, False): db.Trans.M0,
               (False, True): db.Trans.M90, (True, True): db.Trans.R180}[(mirror_y, mirror_x)]
        core0 = m.extra["core"].transformed(db.Trans(rot, 0, 0))
        dx = x - core0.left
        dy = (y_ref - core0.bottom) if ref == "bottom" else (y_ref - core0.top)
        self.t = db.Trans(rot, dx, dy)
        top.insert(db.CellInstArray(m.cell.cell_index(), self.t))
        self.name, self.m = name, m
        self.tm = m.transformed(self.t)
        kind, *_, nets = DEVICES[name]
        if kind in ("nfet", "pfet"):
            d, g, s, _b = nets
            # a MOS is symmetric: swap_sd puts the schematic drain on the primitive's S bar
            self.nets = {"S": d, "D": s, "G": g} if swap_sd else {"S": s, "D": d, "G": g}
        else:
            self.nets = dict(zip(("a", "b"), nets))

    def lx(self, x_local: int) -> int:
        """top x of a local x (mirror aware)."""
        return self.t.trans(db.Point(x_local, 0)).x

    def at(self, frac: float) -> int:
        """top x at a fraction of the core width, measured in the cell's own x."""
        c = self.m.extra["core"]
        return self.lx(_g(c.left + frac * c.width()))

    @property
    def core(self) -> Box:
        return self.tm.extra["core"]

    def bar(self, term: str) -> Box:
        return self.tm.box(term)

    def y(self, term: str) -> int:
        return self.bar(term).center().y


# =====================================================================================
# build
# =====================================================================================
def build(path, reference: Optional[Path] = None) -> dict:
    """Draw chopper_opamp into GDS `path`.  The device table is first checked against
    `reference` (default: the LVS netlist under build/, else the schematic): a
    difference raises ValueError."""
    check_table(reference)
    ly = db.Layout()
    ly.dbu = R.DBU_UM
    top = ly.create_cell(CELL)
    rt = Router(top)

    # ---- device cells (one per distinct size) --------------------------------------
    cells: Dict[tuple, object] = {}

    def cell_of(name: str):
        kind, w, l, nf, _ = DEVICES[name]
        key = (kind, w, l, nf)
        if key not in cells:
            tag = f"{kind}_w{w:g}_l{l:g}_nf{nf}".replace(".", "p")
            if kind in ("nfet", "pfet"):
                cells[key] = mos(ly, tag, kind + "_01v8", w, l, nf)
            elif kind == "res_xhigh_po":
                cells[key] = res_xhigh_po(ly, tag, w, l)
            else:
                raise ValueError(kind)
        return cells[key]

    def ring_h(names: Sequence[str]) -> int:
        return max(cell_of(n).extra["core"].height() for n in names) + 2 * RING_M

    # ---- rows ---------------------------------------------------------------------------
    P_ROW = ["Mbias_pref", "Mcasc_bias_src", "Mtail", "Mstage2_load"]
    T_LEFT, T_RIGHT = ["Mpcasc1", "Mpair1"], ["Mpair2", "Mpcasc2"]
    BIAS = ["Mbias_diode", "Mbias_copy", "Mcasc_bias_diode"]
    CHIN_L, CHIN_R = ["Mchop_in3", "Mchop_in2"], ["Mchop_in1", "Mchop_in4"]   # outer -> inner
    CHOUT_L, CHOUT_R = ["Mchop_out1", "Mchop_out4"], ["Mchop_out2", "Mchop_out3"]

    # tracks of each channel, top -> bottom; "a|b" is one split track (a left, b right)
    CHANNELS = {
        "CA": ["pbias", "ncas", "out", "tail"],
        "CB": ["pair_g1|pair_g2", "casc_d1|casc_d2", "ncas", "pbias", "ibias"],
        # vss@1 / vss@2: shields, so that inp and inn see the same neighbours (no clock)
        "CC": ["phi1", "phi2", "vss@1", "inp", "inn", "vss@2", "miller_mid", "stage1_out",
               "mirror_gate", "vdd", "out"],
    }
    SYMMETRIC = [("CB", "ncas")]      # tracks drawn symmetric about x_c (casc_d1/casc_d2 see the same)

    def set_tracks(ch: str, y_bottom: int) -> int:
        """tracks from y_bottom (lowest centre) up; returns the top centre."""
        names = CHANNELS[ch]
        for i, tn in enumerate(reversed(names)):
            for name in tn.split("|"):
                rt.track_y[(ch, name)] = y_bottom + i * TRK_PITCH
        return y_bottom + (len(names) - 1) * TRK_PITCH

    # ---- vertical plan (bottom -> top) -----------------------------------------------
    y_n2 = RAIL_W - 100                                  # N2 ring outer bottom
    h_n2 = max(ring_h(["Mdegen1", "Mload1"]), ring_h(["Mstage2"]))
    y_cc_top = set_tracks("CC", y_n2 + h_n2 + CH_MARGIN)
    y_n1 = y_cc_top + CH_MARGIN_TOP                       # N1 ring outer bottom
    h_n1 = max(ring_h(BIAS), ring_h(["Mncasc1"]), ring_h(["Rnull"]),
               ring_h(CHIN_L), ring_h(CHOUT_L))
    y_cb_top = set_tracks("CB", y_n1 + h_n1 + CH_MARGIN)
    nw = R.NWELL_ENC_NTAP
    y_t = y_cb_top + CH_MARGIN_TOP + nw                   # T ring outer bottom
    h_t = ring_h(T_LEFT + T_RIGHT)
    y_ca_top = set_tracks("CA", y_t + h_t + nw + CH_MARGIN)
    y_p = y_ca_top + CH_MARGIN_TOP + nw                   # P ring outer bottom
    h_p = ring_h(P_ROW)
    y_p_top = y_p + h_p
    assert (y_p - nw) - (y_t + h_t + nw) >= R.NWELL_SP, "vdd and tail wells too close"

    # ---- T row: the pair in its tail well; defines x_c ---------------------------------
    x_t = X0 + LEFT_COL + nw                              # T ring outer left
    devs: Dict[str, Dev] = {}
    y_tc = y_t + h_t - RING_M                             # T core tops
    x = x_t + RING_M
    devs["Mpcasc1"] = Dev(top, "Mpcasc1", cell_of("Mpcasc1"), x, y_tc, True, False, "top", swap_sd=True)
    x = devs["Mpcasc1"].core.right + DUMMY_ROOM
    devs["Mpair1"] = Dev(top, "Mpair1", cell_of("Mpair1"), x, y_tc, True, False, "top")
    x = devs["Mpair1"].core.right + PAIR_GAP
    devs["Mpair2"] = Dev(top, "Mpair2", cell_of("Mpair2"), x, y_tc, True, True, "top")
    x = devs["Mpair2"].core.right + DUMMY_ROOM
    devs["Mpcasc2"] = Dev(top, "Mpcasc2", cell_of("Mpcasc2"), x, y_tc, True, True, "top", swap_sd=True)
    x_c = _g((devs["Mpair1"].core.right + devs["Mpair2"].core.left) // 2)
    x_t_right = devs["Mpcasc2"].core.right + RING_M        # T ring outer right

    # ---- P row (mirrored: S up into the ring under the vdd rail) -------------------------
    x = x_t + RING_M
    for n in P_ROW:
        devs[n] = Dev(top, n, cell_of(n), x, y_p_top - RING_M, True, False, "top")
        x = devs[n].core.right + IN_GAP

    # ---- N1 row (cores on y_n1 + RING_M) -----------------------------------------------
    y_c1 = y_n1 + RING_M

    def place_switches(left: Sequence[str], right: Sequence[str], x_inner: int) -> Tuple[Box, Box]:
        """switch footprints (core + D-bar extension) outer -> inner; left ones end at
        x_c - x_inner, right ones (x-mirrored) start at x_c + x_inner."""
        uni = []
        for side, names in ((-1, left), (1, right)):
            n = len(names)
            fps = []
            for i, nm in enumerate(names):
                k = n - 1 - i                     # 0 = innermost
                if side < 0:
                    xl = x_c - x_inner - CHOP_DEXT - k * CHOP_PITCH
                    d = Dev(top, nm, cell_of(nm), xl, y_c1, True, False, swap_sd=nm.startswith("Mchop_out"))
                    fp = Box(xl, d.core.bottom, xl + CHOP_DEXT, d.core.top)
                else:
                    xr = x_c + x_inner + CHOP_DEXT + k * CHOP_PITCH   # footprint right edge
                    cw = cell_of(nm).extra["core"].width()
                    d = Dev(top, nm, cell_of(nm), xr - cw, y_c1, True, True, swap_sd=nm.startswith("Mchop_out"))
                    fp = Box(xr - CHOP_DEXT, d.core.bottom, xr, d.core.top)
                devs[nm] = d
                b = cell_of(nm).box("D")                  # D bar carried out to CHOP_DEXT
                rect(top, "met1", Box(b.right - 10, b.bottom, CHOP_DEXT, b.top).transformed(d.t))
                fps.append(fp)
            uni.append(_union(fps))
        return uni[0], uni[1]

    rings: Dict[str, object] = {}
    ring_core: Dict[str, Box] = {}

    def ring_around(key: str, boxes: Sequence[Box], kind: str, imp_kind: Optional[str]):
        u = _union(boxes)
        if imp_kind:
            implant(top, imp_kind, u.enlarged(R.IMP_EXT, R.IMP_EXT))
        rings[key] = guard_ring(ly, top, u, kind)
        ring_core[key] = u
        return rings[key]

    # input chopper, centred on x_c
    half_gap = _g((CHOP_PITCH - CHOP_DEXT) // 2)
    fl, fr = place_switches(CHIN_L, CHIN_R, half_gap)
    ring_around("chop_in", [fl, fr], "ptap", "nfet")
    # output chopper: one ring each side of it
    x_in = x_c - rings["chop_in"].extra["outer"].left + RING_SP + RING_M
    fl, fr = place_switches(CHOUT_L, CHOUT_R, x_in)
    ring_around("chop_out_l", [fl], "ptap", "nfet")
    ring_around("chop_out_r", [fr], "ptap", "nfet")
    # nfet cascodes beside them (the x-mirror pair), jumpered down onto the loads
    c = cell_of("Mncasc1").extra["core"]
    xl = rings["chop_out_l"].extra["outer"].left - RING_SP - RING_M - c.width()
    devs["Mncasc1"] = Dev(top, "Mncasc1", cell_of("Mncasc1"), xl, y_c1, False, False)
    xr = rings["chop_out_r"].extra["outer"].right + RING_SP + RING_M
    devs["Mncasc2"] = Dev(top, "Mncasc2", cell_of("Mncasc2"), xr, y_c1, False, True)
    ring_around("ncasc1", [devs["Mncasc1"].core], "ptap", None)
    ring_around("ncasc2", [devs["Mncasc2"].core], "ptap", None)
    # bias group at the left end (under pcasc1), Rnull at the right end (under pcasc2)
    x = x_t + RING_M
    for n in BIAS:
        devs[n] = Dev(top, n, cell_of(n), x, y_c1, False, False)
        x = devs[n].core.right + IN_GAP
    ring_around("bias", [devs[n].core for n in BIAS], "ptap", "nfet")
    rc = cell_of("Rnull").extra["core"]
    devs["Rnull"] = Dev(top, "Rnull", cell_of("Rnull"), x_t_right - RING_M - rc.width(),
                        y_c1, False, False)
    ring_around("rnull", [devs["Rnull"].core], "ptap", "ptap")   # psdm over the whole inside

    # ---- N2 row: loads symmetric about x_c, degeneration outside, stage 2 right --------
    y_c2 = y_n2 + RING_M
    lc = cell_of("Mload1").extra["core"]
    dc = cell_of("Mdegen1").extra["core"]
    x_l1 = x_c - RING_SP // 2 - RING_M - lc.width()
    devs["Mload1"] = Dev(top, "Mload1", cell_of("Mload1"), x_l1, y_c2, False, False)
    devs["Mdegen1"] = Dev(top, "Mdegen1", cell_of("Mdegen1"), x_l1 - DEGEN_GAP - dc.width(),
                          y_c2, False, False)
    x_l2 = x_c + RING_SP // 2 + RING_M
    devs["Mload2"] = Dev(top, "Mload2", cell_of("Mload2"), x_l2, y_c2, False, True)
    devs["Mdegen2"] = Dev(top, "Mdegen2", cell_of("Mdegen2"), devs["Mload2"].core.right + DEGEN_GAP,
                          y_c2, False, True)
    ring_around("load1", [devs["Mdegen1"].core, devs["Mload1"].core], "ptap", "nfet")
    ring_around("load2", [devs["Mload2"].core, devs["Mdegen2"].core], "ptap", "nfet")
    x = rings["load2"].extra["outer"].right + RING_SP + RING_M
    devs["Mstage2"] = Dev(top, "Mstage2", cell_of("Mstage2"), x, y_c2, False, False)
    ring_around("stage2", [devs["Mstage2"].core], "ptap", None)

    # ---- well rings -----------------------------------------------------------------------
    ring_around("tail", [devs[n].core for n in T_LEFT + T_RIGHT], "ntap", "pfet")
    ring_around("vdd", [devs[n].core for n in P_ROW], "ntap", "pfet")

    # every ring where the plan put it; nothing wider than the tail well
    for k in ("bias", "ncasc1", "ncasc2", "chop_in", "chop_out_l", "chop_out_r", "rnull"):
        assert rings[k].extra["outer"].bottom == y_n1, k
    for k in ("load1", "load2", "stage2"):
        assert rings[k].extra["outer"].bottom == y_n2, k
    assert rings["tail"].extra["outer"].bottom == y_t and rings["tail"].extra["outer"].top == y_t + h_t
    assert rings["vdd"].extra["outer"].top == y_p_top
    x_right = max(r.bbox.right for r in rings.values())      # the right column starts here
    for a, b in (("bias", "ncasc1"), ("ncasc2", "rnull"), ("load2", "stage2")):
        assert rings[b].extra["outer"].left - rings[a].extra["outer"].right >= RING_SP, (a, b)

    placed = set(devs) | {"Cmiller"}
    assert placed == set(DEVICES), ("placed devices differ from the table", placed ^ set(DEVICES))

    # ---- met1 inside the rings: source straps, bridges ------------------------------------
    def strap_src(d: Dev, ring_key: str, net: str) -> None:
        assert d.nets["S"] == net, (d.name, d.nets["S"], net)
        s = d.bar("S")
        ti = rings[ring_key].extra["inner"]
        if s.center().y < d.core.center().y:
            rect(top, "met1", Box(s.left, ti.bottom - 100, s.right, s.top))
        else:
            rect(top, "met1", Box(s.left, s.bottom, s.right, ti.top + 100))

    for n in P_ROW:
        strap_src(devs[n], "vdd", "vdd")
    for n in ("Mpair1", "Mpair2"):
        strap_src(devs[n], "tail", "tail")
    for n in BIAS:
        strap_src(devs[n], "bias", "vss")
    strap_src(devs["Mdegen1"], "load1", "vss")
    strap_src(devs["Mdegen2"], "load2", "vss")
    strap_src(devs["Mstage2"], "stage2", "vss")

    def bridge(a: Box, b: Box, x_m: int, net: str) -> None:
        """met1 from bar a to bar b through x = x_m (a vertical jog between them)."""
        h = R.STRAP_W // 2
        for bar in (a, b):
            near = bar.left if abs(bar.left - x_m) < abs(bar.right - x_m) else bar.right
            rt.add("met1", Box(min(near, x_m - h), bar.bottom, max(near, x_m + h), bar.top), net)
        rt.add("met1", Box(x_m - h, min(a.bottom, b.bottom), x_m + h, max(a.top, b.top)), net)

    for pc, pr in (("Mpcasc1", "Mpair1"), ("Mpcasc2", "Mpair2")):
        a, b = devs[pc], devs[pr]
        assert a.nets["D"] == b.nets["D"], (pc, pr)
        gap = (min(a.core.right, b.core.right), max(a.core.left, b.core.left))
        bridge(b.bar("D"), a.bar("D"), _g((gap[0] + gap[1]) // 2), b.nets["D"])
    for dg, ld in (("Mdegen1", "Mload1"), ("Mdegen2", "Mload2")):
        a, b = devs[dg], devs[ld]
        assert a.nets["D"] == b.nets["S"], (dg, ld)
        gap = (min(a.core.right, b.core.right), max(a.core.left, b.core.left))
        bridge(b.bar("S"), a.bar("D"), _g((gap[0] + gap[1]) // 2), b.nets["S"])

    # ---- stubs ----------------------------------------------------------------------------
    def stub(name: str, term: str, ch: str, xs: Sequence[int]) -> None:
        d = devs[name]
        for x in xs:
            rt.stub(x, d.y(term), ch, d.nets[term])

    def fr(name: str, *fracs: float) -> List[int]:
        return [devs[name].at(f) for f in fracs]

    # P row -> CA (G and D bars face down)
    stub("Mbias_pref", "D", "CA", fr("Mbias_pref", 0.25))
    stub("Mbias_pref", "G", "CA", fr("Mbias_pref", 0.75))
    stub("Mcasc_bias_src", "D", "CA", fr("Mcasc_bias_src", 0.25))
    stub("Mcasc_bias_src", "G", "CA", fr("Mcasc_bias_src", 0.75))
    stub("Mtail", "D", "CA", fr("Mtail", 0.1, 0.3, 0.5, 0.7, 0.9))
    stub("Mtail", "G", "CA", fr("Mtail", 0.2))
    stub("Mstage2_load", "D", "CA", fr("Mstage2_load", 0.1, 0.3, 0.5, 0.7, 0.9))
    stub("Mstage2_load", "G", "CA", fr("Mstage2_load", 0.2))
    # tail ring (its met1 is `tail`) -> CA
    t_top = rings["tail"].box("B", 3)
    for f in (0.25, 0.4, 0.6, 0.75):
        rt.stub(_g(t_top.left + f * t_top.width()), t_top.center().y, "CA", "tail")

    # T row -> CB.  pcasc: gate (vss) jumpered down onto the ring below, S bar (the
    # schematic drain, casc_d) stubbed down across the device.
    for pc, ring_key in (("Mpcasc1", "bias"), ("Mpcasc2", "rnull")):
        d = devs[pc]
        assert d.nets["G"] == "vss"
        xg = d.lx(250)
        side = rings[ring_key].box("B", 3)
        assert side.left + 200 <= xg <= side.right - 200, (pc, ring_key)
        rt.jumper(xg, d.y("G"), side.center().y, "vss")
        stub(pc, "S", "CB", [d.lx(d.m.extra["core"].width() - 300)])

    # input chopper (mirrored: S up to CB; D, G down to CC); pair gates onto its tracks
    for n in CHIN_L + CHIN_R:
        d = devs[n]
        stub(n, "S", "CB", [d.lx(365)])
        stub(n, "D", "CC", [d.lx(745)])
        stub(n, "G", "CC", [d.lx(190)])
    for pr, sw in (("Mpair1", CHIN_L), ("Mpair2", CHIN_R)):
        d = devs[pr]
        xs = [devs[n].lx(365) for n in sw]
        assert all(devs[n].nets["S"] == d.nets["G"] for n in sw), (pr, sw)
        stub(pr, "G", "CB", [_g(sum(xs) // len(xs))])
    # output chopper (mirrored, S/D swapped: S bar = casc_d up to CB; D, G down to CC)
    for n in CHOUT_L + CHOUT_R:
        d = devs[n]
        stub(n, "S", "CB", [d.lx(365)])
        stub(n, "D", "CC", [d.lx(745)])
        stub(n, "G", "CC", [d.lx(190)])
    # nfet cascodes: D (casc_d), G (ncas) up to CB; S jumpered onto the load's D bar
    for nc, ld in (("Mncasc1", "Mload1"), ("Mncasc2", "Mload2")):
        d, l_ = devs[nc], devs[ld]
        stub(nc, "D", "CB", fr(nc, 0.2))
        stub(nc, "G", "CB", fr(nc, 0.8))
        assert d.nets["S"] == l_.nets["D"], (nc, ld)
        xj = d.at(0.5)
        assert l_.bar("D").left + 200 <= xj <= l_.bar("D").right - 200, (nc, ld)
        rt.jumper(xj, d.y("S"), l_.y("D"), d.nets["S"])
    # bias group: D, G up to CB (right parts: pcasc1's gate jumper lands left of them)
    stub("Mbias_diode", "D", "CB", fr("Mbias_diode", 0.8))
    stub("Mbias_diode", "G", "CB", fr("Mbias_diode", 0.45))
    stub("Mbias_copy", "D", "CB", fr("Mbias_copy", 0.8))
    stub("Mbias_copy", "G", "CB", fr("Mbias_copy", 0.35))
    stub("Mcasc_bias_diode", "D", "CB", fr("Mcasc_bias_diode", 0.8))
    stub("Mcasc_bias_diode", "G", "CB", fr("Mcasc_bias_diode", 0.3))
    # Rnull heads down to CC
    r = devs["Rnull"]
    for term in ("a", "b"):
        hb = r.bar(term)
        rt.stub(_g(hb.center().x), _g(hb.center().y), "CC", r.nets[term])
    # N2 -> CC: loads' gates (outer parts), degeneration gates (vdd), stage 2
    stub("Mload1", "G", "CC", fr("Mload1", 0.15))
    stub("Mload2", "G", "CC", fr("Mload2", 0.15))
    stub("Mdegen1", "G", "CC", fr("Mdegen1", 0.5))
    stub("Mdegen2", "G", "CC", fr("Mdegen2", 0.5))
    stub("Mstage2", "D", "CC", fr("Mstage2", 0.2, 0.5, 0.8))
    stub("Mstage2", "G", "CC", fr("Mstage2", 0.35))

    # ---- spines ---------------------------------------------------------------------------
    x_sp_l = [X0 + 1300 + i * SPINE_PITCH for i in range(2)]
    assert x_sp_l[-1] + STUB_W // 2 + R.M2_SP <= x_t - nw
    rt.spine(x_sp_l[0], "pbias", "CA", "CB")
    rt.spine(x_sp_l[1], "ncas", "CA", "CB")
    x_sp_r = [_g(x_right + 1000 + i * SPINE_PITCH) for i in range(2)]
    x_vdd, x_out = x_sp_r
    rt.spine(x_out, "out", "CA", "CC")
    # vdd: from the rail down to the CC track (degeneration gates)
    y_vdd_rail = y_p_top + RAIL_W // 2
    rt.stub(x_vdd, y_vdd_rail, "CC", "vdd")
    # the input shields: from the N1 vss rail, in the left column
    y_n1_rail = y_n1 - N1_RAIL_W // 2
    for i, name in enumerate(("vss@1", "vss@2")):
        rt.stub(X0 + 1300 + i * SPINE_PITCH, y_n1_rail, "CC", name)

    # ---- Miller capacitor: 2 x 2 on one plate, right of the spines ---------------------
    kind, cw, cl, cm, cnets = DEVICES["Cmiller"]
    nx = 2 if cm % 2 == 0 else 1
    cap = mim_cap(ly, f"mim_{cw:g}x{cl:g}_m{cm}", cw, cl, nx=nx, ny=cm // nx)
    x_v3 = x_out + SPINE_PITCH                          # out: via3 on the CA track
    tab_left = x_v3 + TRK_END + R.PAD["met3"] // 2 + CAP_CLEAR
    c1_0 = cap.box("c1")
    tc = db.Trans(_g(tab_left - c1_0.left), _g(0 - cap.extra["met3"].bottom))
    top.insert(db.CellInstArray(cap.cell.cell_index(), tc))
    capt = cap.transformed(tc)
    c1, c0 = capt.box("c1"), capt.box("c0")
    assert cnets == ("out", "miller_mid")
    y_out = rt.track("CA", "out")
    y_mm = rt.track("CC", "miller_mid")
    assert c0.bottom < y_out - 500 and c0.top > y_out + 500, "out strap misses the top plate"
    assert c1.bottom < y_mm - 500 and c1.top > y_mm + 500, "miller_mid misses the c1 tab"
    rt.cut("via3", R.VIA3, x_v3, y_out)
    rt.add("met4", Box(x_v3 - 250, y_out - 250, c0.left + 1000, y_out + 250), "out")
    extra: Dict[Tuple[str, str], List[int]] = defaultdict(list)
    extra[("CA", "out")].append(x_v3 + 100)
    extra[("CC", "miller_mid")].append(c1.left + 500)

    # ---- pins: tracks carried to the left edge; equal-length inp/inn -----------------------
    for net in ("inp", "inn", "phi1", "phi2", "out"):
        extra[("CC", net)].append(X0 + TRK_END)
    extra[("CB", "ibias")].append(X0 + TRK_END)
    x_in_end = max(rt.tracks[("CC", "inp")] + rt.tracks[("CC", "inn")])
    for name in ("inp", "inn", "vss@1", "vss@2"):
        extra[("CC", name)] += [X0 + TRK_END, x_in_end]
    for key in SYMMETRIC:
        xs = rt.tracks[key]
        extra[key] += [2 * x_c - min(xs), 2 * x_c - max(xs)]
    trk = rt.draw_tracks(extra)
    keep = capt.extra["capm"].enlarged(R.CAPM_M3_SP, R.CAPM_M3_SP)
    for (ch, net), t in trk.items():
        if net != "miller_mid":
            assert not t.overlaps(keep) and c1.left - t.right >= R.CAPM_BOT_SP, (ch, net)

    # ---- supplies (met1) -------------------------------------------------------------------
    n1_right = max(rings[k].extra["outer"].right for k in
                   ("bias", "ncasc1", "ncasc2", "chop_in", "chop_out_l", "chop_out_r", "rnull"))
    n2_right = max(rings[k].extra["outer"].right for k in ("load1", "load2", "stage2"))
    # N2's vss is a star ("Hand analysis of the chopper op-amp", section 13.6, in section 13,
    # the static offset of the RC view): the loads' rail meets the return only at the pair's
    # axis, so the two degeneration sources sit at one potential whatever flows past; stage
    # 2's 100 uA returns on a rail of its own below, which the loads' rail joins at that one
    # point. On one shared rail, stage 2's current ran past degen2 then degen1 and made a
    # +-60 uV static offset per phase, and through the output stage's g_ds a positive feedback
    # of loop gain 0.98 in phase 1.
    y_rail = y_n2 - RAIL_W + 100
    stage2_ring = rings["stage2"].extra["outer"]
    loads_right = max(rings[k].extra["outer"].right for k in ("load1", "load2"))
    ret = rect(top, "met1", Box(X0, y_rail - RAIL_GAP - RAIL_W, n2_right, y_rail - RAIL_GAP))  # return
    rect(top, "met1", Box(X0 + SPINE_W + RAIL_GAP, y_rail, loads_right, y_n2 + 100))         # loads' rail
    rect(top, "met1", Box(x_c - STAR_W // 2, ret.top - 100, x_c + STAR_W // 2, y_rail + 100))  # the star
    rect(top, "met1", Box(stage2_ring.left, y_rail, n2_right, y_n2 + 100))                    # stage 2's
    rect(top, "met1", Box(n2_right - STAR_W, ret.top - 100, n2_right, y_rail + 100))
    rect(top, "met1", Box(X0, y_n1 - N1_RAIL_W, n1_right, y_n1 + 100))       # N1 rail
    rect(top, "met1", Box(X0, ret.bottom, X0 + SPINE_W, y_n1))               # vss spine
    vdd_rail = rect(top, "met1", Box(X0, y_p_top - 100, x_vdd + 400, y_p_top + RAIL_W))
    label_pin(top, "met1", Box(X0, ret.bottom, X0 + SPINE_W, ret.bottom + 800), "vss")
    label_pin(top, "met1", Box(X0, vdd_rail.top - 800, X0 + 800, vdd_rail.top), "vdd")
    for ch, net in (("CC", "inp"), ("CC", "inn"), ("CC", "phi1"), ("CC", "phi2"),
                    ("CB", "ibias"), ("CC", "out")):
        t = trk[(ch, net)]
        label_pin(top, "met3", Box(t.left, t.bottom, t.left + 600, t.top), net)

    problems = rt.check()
    if problems:
        raise RuntimeError("routing self-check: " + "; ".join(problems))

    # internal nets: text only (no pin shape, so no port) for readable netlists
    lbl3 = ly.layer(*R.LAYERS["met3.label"])
    for (ch, net), t in sorted(trk.items()):
        if net in PINS or "@" in net or net in ("pbias", "ncas") and ch != "CA":
            continue
        top.shapes(lbl3).insert(db.Text(net, db.Trans(_g(t.left + 300), rt.track_y[(ch, net)])))
    lbl1 = ly.layer(*R.LAYERS["met1.label"])
    for n, term in (("Mpcasc1", "D"), ("Mpcasc2", "D"), ("Mload1", "D"), ("Mload2", "D"),
                    ("Mdegen1", "D"), ("Mdegen2", "D")):
        b = devs[n].bar(term)
        top.shapes(lbl1).insert(db.Text(devs[n].nets[term], db.Trans(_g(b.center().x), _g(b.center().y))))

    terminals = {n: {pin: _terminal(d.tm, pin, net) for pin, net in d.nets.items()} for n, d in devs.items()}
    terminals["Cmiller"] = {pin: _terminal(capt, pin, net) for pin, net in zip(("c0", "c1"), cnets)}

    top.flatten(-1, True)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    bb = top.bbox()
    w, h = bb.width() * R.DBU_UM, bb.height() * R.DBU_UM
    return {"cell": CELL, "gds": str(path),
            "bbox_um": (bb.left * R.DBU_UM, bb.bottom * R.DBU_UM,
                        bb.right * R.DBU_UM, bb.top * R.DBU_UM),
            "width_um": round(w, 3), "height_um": round(h, 3),
            "area_um2": round(w * h, 2), "terminals": terminals}


def main(argv: Optional[List[str]] = None) -> int:
    ap = argparse.ArgumentParser(description="draw the chopper_opamp layout")
    ap.add_argument("gds")
    ap.add_argument("--reference", type=Path,
                    help="LVS netlist or schematic the device table must match "
                         "(default: build/chopper_opamp/netlist/lvs, else the schematic)")
    a = ap.parse_args(argv)
    info = build(a.gds, a.reference)
    print(f"wrote {info['gds']} (cell {info['cell']})")
    print(f"bbox {info['width_um']} x {info['height_um']} um = {info['area_um2']} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
