"""Deliberate test bug helpers, tests only: LVS damage in a copy of a GDS or reference netlist, never the product.

LVS damage of any block, by construction: from the block's healthy GDS and its
schematic (LVS reference) netlist alone, copies that LVS alone must fail, beside
copies just inside the tolerance that it must pass.

- One device's W, and one device's L, drawn one grid step past netgen's tolerance
  on each side (wider / narrower, longer / shorter), in an edited copy of the GDS;
  the same device one grid step inside it must pass. The tolerance is read from the
  kit's netgen setup, never kept here. The device is found from the netlist and
  the GDS together: a single-finger MOS that netgen cannot merge with another, whose
  gate (poly over diff) the GDS shows with the netlist's W and L; of those, the one
  whose grid step lands closest past the tolerance.
- Two ports swapped in the `.subckt` line of a copy of the reference netlist.

The edits keep the layout clean in both DRC decks (the caller proves it): W grows by
moving the diffusion's and the gate's end past the end cap together, shrinks by
cutting the diffusion's end (a source/drain contact the cut leaves too close to the
new edge goes with it); L grows by moving one source/drain strip's contacts outward
with the diffusion's edge (its li1 and met1 widen over them) and widening the gate over
the room left, shrinks by cutting the gate's side below its contact bar.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

import klayout.db as db

from chopflow import kit, ngspice
from chopflow.layout import rules as R
from tests.faults.gds import Copy

Box = db.Box
MOS_MODELS = {"sky130_fd_pr__nfet_01v8": "nsdm", "sky130_fd_pr__pfet_01v8": "psdm"}


class DamageError(RuntimeError):
    pass


# ------------------------------------------------------------------ the kit's tolerance

def netgen_tolerances(setup: Optional[Path] = None) -> Dict[str, Dict[str, float]]:
    """{model: {property: relative tolerance}} from the kit's netgen setup: each
    `set devices {}` block, its `lappend devices` names and its `tolerance {p x}`
    pairs (circuit1 and circuit2 must agree)."""
    text = Path(setup or kit.netgen_setup()).read_text()
    out: Dict[str, Dict[str, float]] = {}
    for block in re.split(r"^\s*set devices \{\}", text, flags=re.M)[1:]:
        names = re.findall(r"^\s*lappend devices (\S+)", block, re.M)
        tols = [dict((k, float(v)) for k, v in re.findall(r"\{(\w+)\s+([-+\d.eE]+)\}", line))
                for line in re.findall(r"^\s*property\s.*?\btolerance\s+(.*)$", block, re.M)]
        if not names or not tols:
            continue
        if any(t != tols[0] for t in tols):
            raise DamageError(f"netgen setup: tolerances differ within one device block {tols}")
        for n in names:
            out[n] = tols[0]
    if not out:
        raise DamageError(f"no tolerance found in {setup or kit.netgen_setup()}")
    return out


def steps_nm(size_nm: int, tol: float, grid_nm: int = R.GRID) -> Tuple[int, int]:
    """(just past, just inside): the smallest change on the grid above size x tol, and
    the largest below it. A change exactly at the tolerance is neither."""
    limit = size_nm * tol
    n = math.floor(limit / grid_nm + 1e-9)
    past = (n + 1) * grid_nm
    inside = (n if n * grid_nm < limit - 1e-9 else n - 1) * grid_nm
    if inside <= 0:
        raise DamageError(f"{size_nm} nm x {tol}: no grid step lies inside the tolerance")
    return past, inside


# ------------------------------------------------------------------ the reference netlist

@dataclass(frozen=True)
class RefDevice:
    name: str
    model: str
    nets: tuple          # D G S B
    w_nm: int
    l_nm: int
    nf: int
    mult: int


def _num(v: str) -> float:
    return float(v.strip("'\""))


def reference_mos(netlist: Path, cell: str) -> List[RefDevice]:
    """The MOS cards of `.subckt cell` (xschem's LVS netlist: total W, L, nf, m in um)."""
    out, inside = [], False
    for card in ngspice.cards(Path(netlist).read_text()):
        tok = card.split()
        head = tok[0].lower()
        if head == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == cell.lower()
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        par = {k.lower(): v for k, v in (t.split("=", 1) for t in tok if "=" in t)}
        pos = [t for t in tok[1:] if "=" not in t]
        model = pos[-1]
        if model not in MOS_MODELS:
            continue
        out.append(RefDevice(tok[0][1:], model, tuple(pos[:-1]), round(_num(par["w"]) * 1000),
                             round(_num(par["l"]) * 1000), int(_num(par.get("nf", "1"))),
                             int(_num(par.get("m", "1")) * _num(par.get("mult", "1")))))
    if not out:
        raise DamageError(f"no MOS device of {sorted(MOS_MODELS)} in .subckt {cell} of {netlist}")
    return out


def _merge_key(d: RefDevice) -> tuple:
    """What netgen combines in parallel (`parallel enable`, S/D permutable): same model,
    L and nets."""
    dr, g, s, b = d.nets
    return (d.model, d.l_nm, frozenset((dr, s)), g, b)


# ------------------------------------------------------------------ the GDS

def _layer(ly: db.Layout, name: str) -> int:
    return ly.layer(*R.LAYERS[name])


def _region(cell: db.Cell, ly: db.Layout, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(_layer(ly, name))).merged()


@dataclass(frozen=True)
class Gate:
    model: str
    box: Box             # poly over diff, drawn units (nm)
    w_along_y: bool

    @property
    def w_nm(self) -> int:
        return self.box.height() if self.w_along_y else self.box.width()

    @property
    def l_nm(self) -> int:
        return self.box.width() if self.w_along_y else self.box.height()


def gates(gds: Path, cell: str) -> List[Gate]:
    """Every MOS gate of the (flat) cell: poly over diff under an n or p implant."""
    ly = db.Layout()
    ly.read(str(gds))
    top = _top(ly, cell)
    poly, diff = _region(top, ly, "poly"), _region(top, ly, "diff")
    implants = {m: _region(top, ly, imp) for m, imp in MOS_MODELS.items()}
    out = []
    for p in (poly & diff).merged().each():
        if not p.is_box():
            raise DamageError(f"{cell}: a gate that is not a rectangle at {p.bbox()}")
        b = p.bbox()
        kinds = [m for m, imp in implants.items() if not (imp & db.Region(b)).is_empty()]
        if len(kinds) != 1:
            raise DamageError(f"{cell}: gate at {b} under {len(kinds)} implants")
        # the poly runs on past the gate along W, the diffusion along L
        up = not (poly & db.Region(Box(b.left, b.top, b.right, b.top + 1))).is_empty()
        out.append(Gate(kinds[0], b, up))
    return out


def _top(ly: db.Layout, cell: str) -> db.Cell:
    if not ly.has_cell(cell):
        raise DamageError(f"no cell {cell} in the GDS")
    return ly.cell(cell)


# ------------------------------------------------------------------ the choice

@dataclass(frozen=True)
class Target:
    prop: str            # "w" or "l"
    device: RefDevice
    gate: Gate
    tol: float
    past_nm: int
    inside_nm: int

    @property
    def size_nm(self) -> int:
        return self.device.w_nm if self.prop == "w" else self.device.l_nm

    def drawn_um(self, delta_nm: int) -> float:
        return (self.size_nm + delta_nm) / 1000


def choose(gds: Path, reference: Path, cell: str, prop: str) -> Target:
    """The device whose W (prop 'w') or L ('l') a grid step takes closest past netgen's
    tolerance. Only a gate that can stand for no other device will do: its size (model,
    W, L) is drawn by single-finger devices alone, none with a parallel partner, so that
    the edit changes one device's W or L and not a finger of a wider one. Ties go to the
    size fewer devices share, then to the name."""
    if prop not in ("w", "l"):
        raise ValueError("prop is 'w' or 'l'")
    tols = netgen_tolerances()
    devs = reference_mos(reference, cell)
    partners: Dict[tuple, int] = {}
    for d in devs:
        partners[_merge_key(d)] = partners.get(_merge_key(d), 0) + 1
    fingers: Dict[tuple, List[RefDevice]] = {}
    for d in devs:
        if d.w_nm % d.nf:
            raise DamageError(f"{d.name}: W {d.w_nm} nm over nf {d.nf} is off the nm grid")
        fingers.setdefault((d.model, d.w_nm // d.nf, d.l_nm), []).append(d)
    drawn = gates(gds, cell)
    ranked = []
    for size, owners in fingers.items():
        if any(d.nf != 1 or d.mult != 1 or partners[_merge_key(d)] != 1 for d in owners):
            continue
        model, w_nm, l_nm = size
        found = sorted((g for g in drawn if (g.model, g.w_nm, g.l_nm) == size),
                       key=lambda g: (g.box.bottom, g.box.left))
        if len(found) != len(owners):
            raise DamageError(f"{cell}: {len(owners)} {model} W={w_nm} L={l_nm} nm in the netlist, "
                              f"{len(found)} such gates in the GDS")
        if model not in tols or prop not in tols[model]:
            raise DamageError(f"the kit's netgen setup gives {model} no tolerance on {prop}")
        tol = tols[model][prop]
        try:
            past, inside = steps_nm(w_nm if prop == "w" else l_nm, tol)
        except DamageError:
            continue        # too small to hold a grid step inside the tolerance
        over = past / (w_nm if prop == "w" else l_nm) / tol
        first = min(owners, key=lambda d: d.name)
        # a gate of this size stands for any of its devices: the first by place is drawn
        ranked.append(((round(over, 12), len(owners), first.name), Target(prop, first, found[0], tol, past, inside)))
    if not ranked:
        raise DamageError(f"{cell}: no single-finger MOS size without a parallel partner to damage")
    return min(ranked, key=lambda r: r[0])[1]


# ------------------------------------------------------------------ the edits

def _to_frame(g: Gate) -> db.Trans:
    """A transformation that puts W along y (identity where it already is)."""
    return db.Trans.R0 if g.w_along_y else db.Trans.R90


def _edit(gds_in: Path, gds_out: Path, cell: str, g: Gate, fn) -> None:
    copy = Copy(gds_in, cell)
    t = _to_frame(g)
    ti = t.inverted()
    # work in the frame where W runs along y: each layer as a region, edited, put back
    names = ("diff", "poly", "licon1", "li1", "mcon", "met1")
    regions = {}
    for n in names:
        # each drawn shape on its own (a strip's met1 stays apart from the bar it touches)
        r = copy.region(n).transformed(t)
        r.merged_semantics = False
        regions[n] = r
    before = {n: r.dup() for n, r in regions.items()}
    fn(regions, g.box.transformed(t))
    for n in names:
        if (regions[n] ^ before[n]).is_empty():
            continue
        copy.shapes(n).clear()
        copy.shapes(n).insert(regions[n].transformed(ti).merged())
    copy.write(gds_out)


def _owner(region: db.Region, box: Box) -> db.Region:
    """The merged polygons of `region` that touch `box`."""
    return region.merged().interacting(db.Region(box))


def _endcap_side(poly: db.Region, gate: Box) -> int:
    """-1 when the gate's end cap (the short poly end, no contact bar) lies below the
    gate, +1 above: the side where the poly runs on less far."""
    col = _owner(poly, gate) & db.Region(Box(gate.left, gate.bottom - 10**7, gate.right, gate.top + 10**7))
    b = col.bbox()
    return -1 if gate.bottom - b.bottom < b.top - gate.top else 1


def widen(d_nm: int):
    """W + d: the diffusion and the gate's end cap move out together past the end cap."""
    def fn(r, gate):
        diff = _owner(r["diff"], gate).bbox()
        side = _endcap_side(r["poly"], gate)
        cap = _owner(r["poly"], gate) & db.Region(Box(gate.left, -10**8, gate.right, 10**8))
        cb = cap.bbox()
        if side < 0:
            r["diff"].insert(Box(diff.left, gate.bottom - d_nm, diff.right, gate.bottom))
            r["poly"].insert(Box(gate.left, cb.bottom - d_nm, gate.right, cb.bottom))
        else:
            r["diff"].insert(Box(diff.left, gate.top, diff.right, gate.top + d_nm))
            r["poly"].insert(Box(gate.left, cb.top, gate.right, cb.top + d_nm))
        r["diff"].merge()
        r["poly"].merge()
    return fn


def narrow(d_nm: int):
    """W - d: the diffusion cut at the end-cap end; a contact left closer than licon.5a
    to the new edge is removed (the strip's others still connect it)."""
    def fn(r, gate):
        diff = _owner(r["diff"], gate).bbox()
        side = _endcap_side(r["poly"], gate)
        cut = Box(diff.left, gate.bottom, diff.right, gate.bottom + d_nm) if side < 0 else \
            Box(diff.left, gate.top - d_nm, diff.right, gate.top)
        r["diff"] = (r["diff"] - db.Region(cut)).merged()
        new = _owner(r["diff"], gate.enlarged(0, -d_nm)).bbox()
        keep = Box(new.left, new.bottom + R.DIFF_ENC_LICON, new.right, new.top - R.DIFF_ENC_LICON)
        on_diff = r["licon1"].interacting(db.Region(diff))
        r["licon1"] = r["licon1"] - on_diff.not_inside(db.Region(keep))
    return fn


def _strip_side(r, gate: Box, diff: Box) -> Tuple[Box, int]:
    """The source/drain strip beside the gate that moves for L + d: the one with more
    room to the diffusion's end (on a single-finger device both are end strips)."""
    left, right = Box(diff.left, diff.bottom, gate.left, diff.top), Box(gate.right, diff.bottom, diff.right, diff.top)
    return (left, -1) if left.width() >= right.width() else (right, +1)


def lengthen(d_nm: int):
    """L + d: one source/drain strip's contacts (licon, mcon) and the diffusion's edge
    move out by d, its li1 and met1 widen over them, and the gate widens over the room
    left."""
    def fn(r, gate):
        diff = _owner(r["diff"], gate).bbox()
        strip, sign = _strip_side(r, gate, diff)
        shift = db.Trans(sign * d_nm, 0)
        for n in ("licon1", "li1", "mcon", "met1"):
            # the strip's own shapes: they touch its diffusion and stay within its x span
            mine = r[n].interacting(db.Region(strip))
            mine = db.Region([p for p in mine.each()
                              if p.bbox().left >= strip.left - 500 and p.bbox().right <= strip.right + 500
                              and (p.bbox().right <= gate.left if sign < 0 else p.bbox().left >= gate.right)])
            # the cuts move; li1 and met1 widen outward over them (a moved met1 strip would
            # meet its bar in a neck under met1.1)
            r[n] = (r[n] - mine) + mine.transformed(shift) if n in ("licon1", "mcon") else \
                r[n] + mine.transformed(shift)
        ext = Box(diff.left - d_nm, diff.bottom, diff.left, diff.top) if sign < 0 else \
            Box(diff.right, diff.bottom, diff.right + d_nm, diff.top)
        r["diff"].insert(ext)
        col = (_owner(r["poly"], gate) & db.Region(Box(gate.left, -10**8, gate.right, 10**8))).bbox()
        r["poly"].insert(Box(gate.left - d_nm, col.bottom, gate.left, col.top) if sign < 0 else
                         Box(gate.right, col.bottom, gate.right + d_nm, col.top))
        for n in r:
            r[n].merge()
    return fn


def shorten(d_nm: int):
    """L - d: the gate cut on one side, from its end cap to its contact bar (the bar and
    the poly contacts keep their enclosure)."""
    def fn(r, gate):
        side = _endcap_side(r["poly"], gate)
        poly = _owner(r["poly"], gate)
        pc = r["licon1"].interacting(poly)
        # the contact bar begins where the first poly contact's enclosure does
        if side < 0:
            bar = min((p.bbox().bottom for p in pc.each() if p.bbox().bottom >= gate.top), default=None)
            lo, hi = poly.bbox().bottom, (bar - R.POLY_ENC_PC if bar is not None else poly.bbox().top)
        else:
            bar = max((p.bbox().top for p in pc.each() if p.bbox().top <= gate.bottom), default=None)
            lo, hi = (bar + R.POLY_ENC_PC if bar is not None else poly.bbox().bottom), poly.bbox().top
        r["poly"] = (r["poly"] - db.Region(Box(gate.left, lo, gate.left + d_nm, hi))).merged()
    return fn


EDITS = {("w", +1): widen, ("w", -1): narrow, ("l", +1): lengthen, ("l", -1): shorten}


def damage(gds_in: Path, gds_out: Path, cell: str, target: Target, delta_nm: int) -> Path:
    """A copy of the GDS with the target's W or L changed by delta_nm (signed)."""
    if delta_nm == 0:
        raise ValueError("delta_nm is not 0")
    _edit(gds_in, gds_out, cell, target.gate, EDITS[(target.prop, 1 if delta_nm > 0 else -1)](abs(delta_nm)))
    return Path(gds_out)


# ------------------------------------------------------------------ port swaps

def swapped_reference(reference: Path, out: Path, cell: str, a: str, b: str) -> Path:
    """A copy of the reference netlist with ports a and b swapped in `.subckt cell`."""
    lines = Path(reference).read_text().splitlines(keepends=True)
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                j += 1
            head = " ".join(l.strip().lstrip("+") for l in lines[i:j]).split()
            ports = head[2:]
            if a not in ports or b not in ports or a == b:
                raise DamageError(f".subckt {cell} ports {ports}: cannot swap {a} and {b}")
            ia, ib = ports.index(a), ports.index(b)
            ports[ia], ports[ib] = ports[ib], ports[ia]
            lines[i:j] = [" ".join(head[:2] + ports) + "\n"]
            Path(out).parent.mkdir(parents=True, exist_ok=True)
            Path(out).write_text("".join(lines))
            return Path(out)
    raise DamageError(f"no .subckt {cell} in {reference}")


def adjacent_port_pairs(reference: Path, cell: str) -> List[Tuple[str, str]]:
    """Every pair of neighbouring ports of the `.subckt` line (on the op-amp inp/inn and
    phi1/phi2 among them): a swap of any two is invisible to a match by name."""
    ports = ngspice.subckt_ports(Path(reference), cell)
    return list(zip(ports, ports[1:]))
