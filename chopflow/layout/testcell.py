"""Primitive test cell + sign-off runners (KLayout DRC, Magic DRC, Magic
extraction, netgen LVS).

    python -m chopflow.layout.testcell OUT.gds [--signoff DIR]

Draws, flat in cell TOP_CELL:
  XM1 nfet_01v8 W=2 L=0.5 nf=2 in a ptap ring   (DN GN SN VSS)
  XM2 pfet_01v8 W=4 L=0.5 nf=4 in an ntap ring  (DP GP SP VDD)
  XC1 cap_mim_m3_1 10 x 10 um                   (C0 = met4 top, C1 = met3 bottom)
  XR1 res_xhigh_po W=2 L=3.5 in a ptap ring     (RA RB, body VSS: the substrate)
The matching reference netlist is tests/cases/primitives_ref.spice.
With --signoff every check runs and writes its output under DIR; the exit
code is 0 only when all of them pass.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path
from typing import Dict, List, Optional

import klayout.db as db

from chopflow import ngspice
from chopflow.signoff import drc_klayout, drc_magic, extract, lvs
from chopflow.signoff.common import StepResult

from . import rules as R
from .primitives import guard_ring, implant, label_pin, mim_cap, mos, res_xhigh_po

TOP_CELL = "primitives_test"
REPO = Path(__file__).resolve().parents[2]
REF_SPICE = REPO / "tests" / "cases" / "primitives_ref.spice"
# devices Magic should extract: (model, W per card in um, L in um, count)
EXPECTED_DEVICES = [
    ("sky130_fd_pr__nfet_01v8", 1.0, 0.5, 2),
    ("sky130_fd_pr__pfet_01v8", 1.0, 0.5, 4),
    ("sky130_fd_pr__cap_mim_m3_1", 10.0, 10.0, 1),
    ("sky130_fd_pr__res_xhigh_po", 2.0, 3.5, 1),
]


# --------------------------------------------------------------------------
# layout
# --------------------------------------------------------------------------
def build(gds_path: Path | str) -> db.Layout:
    ly = db.Layout()
    ly.dbu = R.DBU_UM
    top = ly.create_cell(TOP_CELL)

    # NMOS in a p-tap ring at the origin
    mn = mos(ly, "nmos_w2_l0p5_nf2", "nfet_01v8", 2.0, 0.5, 2)
    tn = db.Trans(0, 0)
    top.insert(db.CellInstArray(mn.cell.cell_index(), tn))
    mn_t = mn.transformed(tn)
    rn = guard_ring(ly, top, mn_t.core, "ptap")

    # PMOS in an n-tap ring to the right
    mp = mos(ly, "pmos_w4_l0p5_nf4", "pfet_01v8", 4.0, 0.5, 4)
    gap = 1500
    ring_margin = R.RING_GAP + R.TAP_W + R.NWELL_ENC_NTAP
    dx = rn.bbox.right + gap + ring_margin - mp.core.left
    dx = (dx // R.GRID) * R.GRID
    tp = db.Trans(dx, 0)
    top.insert(db.CellInstArray(mp.cell.cell_index(), tp))
    mp_t = mp.transformed(tp)
    rp = guard_ring(ly, top, mp_t.core, "ntap")

    # MIM cap, > 1.34 um (capm.11) from any other met3, right of the pfet
    cap = mim_cap(ly, "mim_10x10", 10.0, 10.0)
    cx = rp.bbox.right + 2000 - cap.bbox.left
    cx = (cx // R.GRID) * R.GRID
    tc = db.Trans(cx, 0)
    top.insert(db.CellInstArray(cap.cell.cell_index(), tc))
    cap_t = cap.transformed(tc)

    # res_xhigh_po W=2 (not a standard width: the generic device) in its own p-tap
    # ring, right of the capacitor
    rs = res_xhigh_po(ly, "xres_w2_l3p5", 2.0, 3.5)
    rx = cap_t.bbox.right + 2000 + R.RING_GAP + R.TAP_W + R.IMP_EXT - rs.core.left
    tr = db.Trans((rx // R.GRID) * R.GRID, 0)
    top.insert(db.CellInstArray(rs.cell.cell_index(), tr))
    rs_t = rs.transformed(tr)
    rr = guard_ring(ly, top, rs_t.core, "ptap")
    # psdm over the whole ring inside: the resistor's psdm (+0.11) would sit < 0.38
    # (psdm.1) from the ring's
    implant(top, "ptap", rs_t.core.enlarged(R.IMP_EXT, R.IMP_EXT))
    label_pin(top, "met1", rs_t.box("a"), "RA")
    label_pin(top, "met1", rs_t.box("b"), "RB")
    label_pin(top, "met1", rr.box("B", 2), "VSS")

    for t, nets in ((mn_t, ("SN", "DN", "GN")), (mp_t, ("SP", "DP", "GP"))):
        for term, net in zip("SDG", nets):
            label_pin(top, "met1", t.box(term), net)
    label_pin(top, "met1", rn.box("B", 2), "VSS")
    label_pin(top, "met1", rp.box("B", 2), "VDD")
    label_pin(top, "met4", cap_t.box("c0"), "C0")
    label_pin(top, "met3", cap_t.box("c1"), "C1")

    top.flatten(-1, True)
    ly.write(str(gds_path))
    return ly


VARIANTS_CELL = "primitives_variants"
# (model, W per finger, L, count) Magic should extract from build_variants()
EXPECTED_VARIANT_DEVICES = [
    ("sky130_fd_pr__cap_mim_m3_1", 2.0, 2.0, 1),
    ("sky130_fd_pr__cap_mim_m3_1", 3.0, 3.0, 2),
    ("sky130_fd_pr__cap_mim_m3_1", 20.0, 5.0, 1),
    ("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1),
    ("sky130_fd_pr__nfet_01v8", 1.0, 0.5, 2),
    ("sky130_fd_pr__nfet_01v8", 2.0, 1.0, 4),
    ("sky130_fd_pr__pfet_01v8", 0.42, 0.15, 3),
    ("sky130_fd_pr__pfet_01v8", 3.0, 2.0, 1),
    ("sky130_fd_pr__res_xhigh_po_0p35", 0.35, 2.0, 1),
]


def build_variants(gds_path: Path | str) -> db.Layout:
    """DRC/extraction stress cell: extreme finger sizes, two devices sharing
    one ring, via stacks and wires, two more MIM sizes (one a 2 x 1 array on one
    plate), a standard-width res_xhigh_po (no LVS reference)."""
    from .primitives import implant, via_stack, wire
    ly = db.Layout()
    ly.dbu = R.DBU_UM
    top = ly.create_cell(VARIANTS_CELL)
    x = 0
    specs = [("nfet_01v8", 0.42, 0.15, 1, "ptap"), ("pfet_01v8", 1.26, 0.15, 3, "ntap"),
             ("nfet_01v8", 8.0, 1.0, 4, "ptap"), ("pfet_01v8", 3.0, 2.0, 1, "ntap")]
    for i, (kind, w, l, nf, ring) in enumerate(specs):
        m = mos(ly, f"v{i}", kind, w, l, nf)
        t = db.Trans(x - m.core.left, 0)
        top.insert(db.CellInstArray(m.cell.cell_index(), t))
        r = guard_ring(ly, top, m.transformed(t).core, ring)
        x = ((r.bbox.right + 2000) // R.GRID) * R.GRID
    # two nfets (W=1 L=0.5) in one p-tap ring, cores 0.6 um apart, implant merged
    cores = []
    for j in range(2):
        m = mos(ly, f"pair{j}", "nfet_01v8", 1.0, 0.5, 1)
        t = db.Trans(x - m.core.left, 0)
        top.insert(db.CellInstArray(m.cell.cell_index(), t))
        c = m.transformed(t).core
        cores.append(c)
        x = c.right + 600
    u = cores[0] + cores[1]
    implant(top, "nfet", u.enlarged(R.IMP_EXT, R.IMP_EXT))
    r = guard_ring(ly, top, u, "ptap", met1_sides="lrb")   # top side open on met1
    wire(top, "met1", [(cores[0].center().x // 10 * 10, cores[0].top - 100),
                       (cores[0].center().x // 10 * 10, r.extra["outer"].top + 800)])
    # via stacks joined by wires (met2 horizontal, met1/met3 vertical)
    y0 = r.bbox.top + 3000
    via_stack(top, 0, y0, "li1", "met4")
    via_stack(top, 4000, y0, "met1", "met3")
    wire(top, "met2", [(0, y0), (4000, y0)])
    wire(top, "met3", [(4000, y0), (4000, y0 + 2000), (0, y0 + 2000), (0, y0)])
    wire(top, "met1", [(4000, y0), (4000, y0 - 1500)], 200)
    # MIM caps, > 1.34 um from the stacks' met3
    c1 = mim_cap(ly, "mim2x2", 2.0, 2.0)
    top.insert(db.CellInstArray(c1.cell.cell_index(), db.Trans(8000, y0)))
    c2 = mim_cap(ly, "mim20x5", 20.0, 5.0, tab_um=0.6)
    top.insert(db.CellInstArray(c2.cell.cell_index(), db.Trans(14000, y0)))
    # two 3 x 3 um capacitors on one bottom plate, 0.9 um apart
    c3 = mim_cap(ly, "mim3x3_2x1", 3.0, 3.0, nx=2, space_um=0.9)
    top.insert(db.CellInstArray(c3.cell.cell_index(), db.Trans(38000, y0)))
    # res_xhigh_po_0p35 (urpm grown to its 1.27 um minimum width) in a p-tap ring
    rs = res_xhigh_po(ly, "xres_0p35", 0.35, 2.0)
    t = db.Trans(48000 - rs.core.left, y0)
    top.insert(db.CellInstArray(rs.cell.cell_index(), t))
    core = rs.transformed(t).core
    guard_ring(ly, top, core, "ptap")
    implant(top, "ptap", core.enlarged(R.IMP_EXT, R.IMP_EXT))
    top.flatten(-1, True)
    ly.write(str(gds_path))
    return ly


# --------------------------------------------------------------------------
# sign-off: the project's shared wrappers (chopflow.signoff)
# --------------------------------------------------------------------------
def klayout_drc(gds: Path, out: Path, top: str = TOP_CELL) -> Dict[str, int]:
    """{category: items}; raises when KLayout wrote no usable report."""
    res = drc_klayout.run(gds, top, Path(out) / "klayout_drc.lyrdb")
    if "categories" not in res.details:
        raise RuntimeError(f"KLayout DRC did not run: {res.details}")
    return dict(res.details["categories"])


def magic_drc(gds: Path, out: Path, top: str = TOP_CELL) -> StepResult:
    return drc_magic.run(gds, top, out)


def magic_extract(gds: Path, out: Path, top: str = TOP_CELL) -> Path:
    # the reference's port order for the cell LVS compares (the variants cell has no reference)
    order = extract.reference_ports(REF_SPICE, top) if top == TOP_CELL else None
    res = extract.run(gds, top, out, port_order=order)
    if not res.passed:
        raise RuntimeError(f"extraction failed: {res.details.get('problems')}")
    return Path(res.details["lvs_netlist"])


def parse_devices(spice: Path) -> List[tuple]:
    """[(model, W, L, terminals...)] from an ext2spice netlist (continuations joined)."""
    lines = ngspice.cards(Path(spice).read_text())
    devs = []
    for ln in lines:
        if not ln[:1].upper() == "X":
            continue
        toks = ln.split()
        params = {k.lower(): v for k, v in (t.split("=", 1) for t in toks if "=" in t)}
        pos = [t for t in toks[1:] if "=" not in t]
        model, nodes = pos[-1], pos[:-1]
        w = params.get("w")
        std = re.search(r"_(\d+)p(\d\d)$", model)
        if w is None and std:   # res_xhigh_po_0p35 ...: the width is in the name, no w=
            w = f"{std.group(1)}.{std.group(2)}"
        devs.append((model, float(w or "nan"), float(params.get("l", "nan")), tuple(nodes)))
    return devs


def device_summary(spice: Path) -> List[tuple]:
    """Sorted [(model, W, L, count)]."""
    cnt: Dict[tuple, int] = {}
    for model, w, l, _ in parse_devices(spice):
        k = (model, round(w, 4), round(l, 4))
        cnt[k] = cnt.get(k, 0) + 1
    return sorted((k[0], k[1], k[2], n) for k, n in cnt.items())


def netgen_lvs(lay: Path, ref: Path, out: Path, top: str = TOP_CELL) -> StepResult:
    return lvs.run(lay, ref, top, out)


def signoff(gds: Path, out: Path) -> Dict[str, object]:
    out = Path(out)
    res: Dict[str, object] = {}
    kd = klayout_drc(gds, out)
    res["klayout_drc"] = kd
    md = magic_drc(gds, out / "magic_drc")
    res["magic_drc"] = md.error_count
    sp = magic_extract(gds, out)
    res["devices"] = device_summary(sp)
    res["devices_ok"] = res["devices"] == sorted(EXPECTED_DEVICES)
    lv = netgen_lvs(sp, REF_SPICE, out / "lvs")
    res["lvs"] = {"pass": lv.passed, "problems": lv.details.get("problems")}
    res["pass"] = (not kd and md.passed and res["devices_ok"] and lv.passed)
    return res


def main(argv: Optional[List[str]] = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--signoff", metavar="DIR")
    a = ap.parse_args(argv)
    gds = Path(a.gds).resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    build(gds)
    print(f"wrote {gds}")
    if not a.signoff:
        return 0
    res = signoff(gds, Path(a.signoff))
    print(json.dumps(res, indent=1, default=str))
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
