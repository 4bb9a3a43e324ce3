"""Primitive test cell + sign-off runners (KLayout DRC, Magic DRC, Magic
extraction, netgen LVS).

    python -m chopflow.layout.testcell OUT.gds [--signoff DIR]

Draws, flat in cell TOP_CELL:
  XM1 nfet_01v8 W=2 L=0.5 nf=2 in a ptap ring   (DN GN SN VSS)
  XM2 pfet_01v8 W=4 L=0.5 nf=4 in an ntap ring  (DP GP SP VDD)
  XC1 cap_mim_m3_1 10 x 10 um                   (C0 = met4 top, C1 = met3 bottom)
The matching reference netlist is tests/cases/primitives_ref.spice.
With --signoff every check runs and writes its output under DIR; the exit
code is 0 only when all of them pass.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import Dict, List, Optional

import klayout.db as db

from . import rules as R
from .primitives import guard_ring, label_pin, mim_cap, mos

TOP_CELL = "primitives_test"
REPO = Path(__file__).resolve().parents[2]
REF_SPICE = REPO / "tests" / "cases" / "primitives_ref.spice"
# devices Magic should extract: (model, W per card in um, L in um, count)
EXPECTED_DEVICES = [
    ("sky130_fd_pr__nfet_01v8", 1.0, 0.5, 2),
    ("sky130_fd_pr__pfet_01v8", 1.0, 0.5, 4),
    ("sky130_fd_pr__cap_mim_m3_1", 10.0, 10.0, 1),
]


def pdk_dir() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")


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
    ("sky130_fd_pr__cap_mim_m3_1", 20.0, 5.0, 1),
    ("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1),
    ("sky130_fd_pr__nfet_01v8", 1.0, 0.5, 2),
    ("sky130_fd_pr__nfet_01v8", 2.0, 1.0, 4),
    ("sky130_fd_pr__pfet_01v8", 0.42, 0.15, 3),
    ("sky130_fd_pr__pfet_01v8", 3.0, 2.0, 1),
]


def build_variants(gds_path: Path | str) -> db.Layout:
    """DRC/extraction stress cell: extreme finger sizes, two devices sharing
    one ring, via stacks and wires, two more MIM sizes (no LVS reference)."""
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
    a = via_stack(top, 0, y0, "li1", "met4")
    b = via_stack(top, 4000, y0, "met1", "met3")
    wire(top, "met2", [(0, y0), (4000, y0)])
    wire(top, "met3", [(4000, y0), (4000, y0 + 2000), (0, y0 + 2000), (0, y0)])
    wire(top, "met1", [(4000, y0), (4000, y0 - 1500)], 200)
    # MIM caps, > 1.34 um from the stacks' met3
    c1 = mim_cap(ly, "mim2x2", 2.0, 2.0)
    top.insert(db.CellInstArray(c1.cell.cell_index(), db.Trans(8000, y0)))
    c2 = mim_cap(ly, "mim20x5", 20.0, 5.0, tab_um=0.6)
    top.insert(db.CellInstArray(c2.cell.cell_index(), db.Trans(14000, y0)))
    top.flatten(-1, True)
    ly.write(str(gds_path))
    return ly


# --------------------------------------------------------------------------
# sign-off runners (tool exit codes are never trusted: reports are parsed)
# --------------------------------------------------------------------------
def _run(cmd: List[str], out: Path, name: str, timeout: float = 300) -> subprocess.CompletedProcess:
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", str(pdk_dir().parent))
    env.setdefault("PDK", pdk_dir().name)
    p = subprocess.run(cmd, cwd=str(out), env=env, stdin=subprocess.DEVNULL,
                       capture_output=True, text=True, errors="replace", timeout=timeout)
    (out / f"{name}.log").write_text(f"$ {' '.join(cmd)}\nrc={p.returncode}\n"
                                     f"---- stdout ----\n{p.stdout}\n---- stderr ----\n{p.stderr}\n")
    return p


def klayout_drc(gds: Path, out: Path, top: str = TOP_CELL) -> Dict[str, int]:
    """Run sky130A_mr.drc (feol, beol, offgrid on). Returns {category: items};
    raises if no report was written."""
    gds, out = Path(gds).resolve(), Path(out).resolve()
    rep = out / "klayout_drc.lyrdb"
    if rep.exists():
        rep.unlink()
    deck = pdk_dir() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    _run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={rep}",
          "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"top_cell={top}"],
         out, "klayout_drc")
    if not rep.exists():
        raise RuntimeError(f"KLayout DRC wrote no report ({out}/klayout_drc.log)")
    txt = rep.read_text()
    counts: Dict[str, int] = {}
    for item in re.findall(r"<item>(.*?)</item>", txt, re.S):
        m = re.search(r"<category>'?([^<']*)'?</category>", item)
        k = m.group(1) if m else "?"
        counts[k] = counts.get(k, 0) + 1
    return counts


def _magic(script: str, out: Path, name: str, timeout: float = 300) -> subprocess.CompletedProcess:
    rc = pdk_dir() / "libs.tech" / "magic" / f"{pdk_dir().name}.magicrc"
    sp = out / f"{name}.tcl"
    out.mkdir(parents=True, exist_ok=True)
    sp.write_text(script + "\nquit -noprompt\n")
    return _run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(sp)], out, name, timeout)


def magic_drc(gds: Path, out: Path, top: str = TOP_CELL) -> List[str]:
    """Magic full DRC; returns one line per error box ("why: box")."""
    gds, out = Path(gds).resolve(), Path(out).resolve()
    res = out / "magic_drc.txt"
    if res.exists():
        res.unlink()
    script = f"""
gds readonly true
gds flatten true
gds read {gds}
load {top}
select top cell
drc style drc(full)
drc check
drc catchup
set fh [open {res} w]
set n 0
foreach {{why boxes}} [drc listall why] {{
  foreach b $boxes {{ puts $fh "$why: $b"; incr n }}
}}
puts $fh "TOTAL $n"
close $fh
"""
    _magic(script, out, "magic_drc")
    if not res.exists():
        raise RuntimeError(f"Magic DRC wrote no result ({out}/magic_drc.log)")
    lines = res.read_text().splitlines()
    if not lines or not lines[-1].startswith("TOTAL"):
        raise RuntimeError("Magic DRC result truncated")
    return lines[:-1]


def magic_extract(gds: Path, out: Path, top: str = TOP_CELL) -> Path:
    gds, out = Path(gds).resolve(), Path(out).resolve()
    ext = out / "ext"
    ext.mkdir(parents=True, exist_ok=True)
    sp = out / f"{top}.spice"
    if sp.exists():
        sp.unlink()
    script = f"""
gds readonly true
gds flatten true
gds read {gds}
load {top}
select top cell
extract path {ext}
extract all
ext2spice lvs
ext2spice -p {ext} -o {sp}
"""
    _magic(script, out, "magic_extract")
    if not sp.exists():
        raise RuntimeError(f"extraction wrote no netlist ({out}/magic_extract.log)")
    return sp


def parse_devices(spice: Path) -> List[tuple]:
    """[(model, W, L, terminals...)] from an ext2spice netlist (continuations joined)."""
    lines: List[str] = []
    for ln in Path(spice).read_text().splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    devs = []
    for ln in lines:
        if not ln[:1].upper() == "X":
            continue
        toks = ln.split()
        params = {k.lower(): v for k, v in (t.split("=", 1) for t in toks if "=" in t)}
        pos = [t for t in toks[1:] if "=" not in t]
        model, nodes = pos[-1], pos[:-1]
        devs.append((model, float(params.get("w", "nan")), float(params.get("l", "nan")),
                     tuple(nodes)))
    return devs


def device_summary(spice: Path) -> List[tuple]:
    """Sorted [(model, W, L, count)]."""
    cnt: Dict[tuple, int] = {}
    for model, w, l, _ in parse_devices(spice):
        k = (model, round(w, 4), round(l, 4))
        cnt[k] = cnt.get(k, 0) + 1
    return sorted((k[0], k[1], k[2], n) for k, n in cnt.items())


def netgen_lvs(lay: Path, ref: Path, out: Path, top: str = TOP_CELL) -> Dict[str, object]:
    lay, ref, out = Path(lay).resolve(), Path(ref).resolve(), Path(out).resolve()
    rep = out / "lvs.txt"
    js = out / "lvs.json"
    for f in (rep, js):
        if f.exists():
            f.unlink()
    setup = pdk_dir() / "libs.tech" / "netgen" / f"{pdk_dir().name}_setup.tcl"
    p = _run(["netgen", "-batch", "lvs", f"{lay} {top}", f"{ref} {top}", str(setup),
              str(rep), "-json"], out, "netgen_lvs")
    problems: List[str] = []
    if not rep.exists():
        return {"pass": False, "problems": ["no LVS report written"]}
    txt = rep.read_text()
    log = p.stdout + txt
    if "Circuits match uniquely" not in log:
        problems.append("no unique match")
    for bad in ("Property errors", "property errors", "port errors", "failed pin matching",
                "do not match", "(no matching pin)"):
        if bad in log:
            problems.append(f"text contains {bad!r}")
    if js.exists():
        data = json.loads(js.read_text())
        for entry in data if isinstance(data, list) else [data]:
            dev = entry.get("devices")
            nets = entry.get("nets")
            if dev and dev[0] != dev[1]:
                problems.append(f"device counts {dev}")
            if nets and nets[0] != nets[1]:
                problems.append(f"net counts {nets}")
            for k in ("badnets", "badelements", "properties"):
                if entry.get(k):
                    problems.append(f"{k}: {entry[k]}")
            for pins in entry.get("pins", []) or []:
                if any("(no matching pin)" in str(x) for x in pins):
                    problems.append(f"pins: {pins}")
    else:
        problems.append("no JSON report")
    return {"pass": not problems, "problems": problems}


def signoff(gds: Path, out: Path) -> Dict[str, object]:
    out = Path(out)
    res: Dict[str, object] = {}
    kd = klayout_drc(gds, out)
    res["klayout_drc"] = kd
    md = magic_drc(gds, out)
    res["magic_drc"] = len(md)
    res["magic_drc_lines"] = md[:50]
    sp = magic_extract(gds, out)
    res["devices"] = device_summary(sp)
    res["devices_ok"] = res["devices"] == sorted(EXPECTED_DEVICES)
    res["lvs"] = netgen_lvs(sp, REF_SPICE, out)
    res["pass"] = (not kd and not md and res["devices_ok"] and res["lvs"]["pass"])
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
