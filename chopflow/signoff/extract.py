"""Magic extraction (own process): LVS netlist and parasitic-C netlist."""
from __future__ import annotations

import re
from pathlib import Path
from typing import Optional

from chopflow import kit
from chopflow.signoff.common import StepResult, run_tool

MARK = "CHOPFLOW_MAGIC_EXT"

_HEAD = r"""
set ::chop_cell {%(cell)s}
if {[catch {
    gds readonly true
    gds flatten true
    gds read {%(gds)s}
    if {[lsearch -exact [cellname list allcells] $::chop_cell] < 0} {
        puts "%(mark)s NOCELL $::chop_cell"
        quit -noprompt
    }
    load $::chop_cell
    select top cell
"""
# 'extract do local' would silently override 'extract path': never use it.
_LVS = r"""
    file mkdir {%(dir)s}
    extract path {%(dir)s}
    extract all
    ext2spice lvs
    ext2spice -p {%(dir)s} -o {%(out)s}
    puts "%(mark)s LVS_DONE"
"""
# ext2spice lvs resets cthresh, so cthresh 0 must come after it.
_PEX = r"""
    file mkdir {%(dir)s}
    extract path {%(dir)s}
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -p {%(dir)s} -o {%(out)s}
    puts "%(mark)s PEX_DONE"
"""
_TAIL = r"""
} err]} {
    puts "%(mark)s TCLERROR [string map {"\n" " "} $err]"
}
quit -noprompt
"""

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


def subckt_names(netlist) -> list:
    return _SUBCKT.findall(Path(netlist).read_text(errors="replace"))


def run(gds, top_cell: str, lvs_dir, pex_dir: Optional[str] = None, *,
        timeout: float = 1800) -> StepResult:
    """Extract `top_cell` from `gds`.

    Writes <lvs_dir>/<cell>.spice (ext2spice lvs) and, if pex_dir is given,
    <pex_dir>/<cell>.pex.spice (lvs + cthresh 0: all parasitic caps).
    details['lvs_netlist'] / details['pex_netlist'] hold the paths.
    """
    kit.require_kit()
    gds = Path(gds).resolve()
    lvs_dir = Path(lvs_dir).resolve()
    lvs_dir.mkdir(parents=True, exist_ok=True)
    outs = {"lvs_netlist": lvs_dir / f"{top_cell}.spice"}
    sub = {"cell": top_cell, "gds": gds, "mark": MARK}
    body = _HEAD % sub + _LVS % dict(sub, dir=lvs_dir, out=outs["lvs_netlist"])
    if pex_dir is not None:
        pex_dir = Path(pex_dir).resolve()
        pex_dir.mkdir(parents=True, exist_ok=True)
        outs["pex_netlist"] = pex_dir / f"{top_cell}.pex.spice"
        body += _PEX % dict(sub, dir=pex_dir, out=outs["pex_netlist"])
    body += _TAIL % sub
    for p in outs.values():
        if p.exists():
            p.unlink()
    script = lvs_dir / f"{top_cell}.extract.tcl"
    script.write_text(body)
    tr = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", kit.magicrc(),
                   script], lvs_dir, f"{top_cell}.extract", timeout=timeout)
    details = {"seconds": round(tr.seconds, 2), "returncode": tr.returncode,
               "log": str(tr.log), "gds": str(gds), "top_cell": top_cell}
    details.update({k: str(v) for k, v in outs.items()})
    text = tr.stdout + "\n" + tr.stderr
    problems = []
    bad = re.search(MARK + r" (NOCELL|TCLERROR).*", text)
    if bad:
        problems.append(bad.group(0))
    for key, done in (("lvs_netlist", "LVS_DONE"), ("pex_netlist", "PEX_DONE")):
        if key not in outs:
            continue
        if f"{MARK} {done}" not in text:
            problems.append(f"{key}: Magic did not finish this step")
        p = outs[key]
        if not p.is_file():
            problems.append(f"{key}: {p} missing")
        elif top_cell not in subckt_names(p):
            problems.append(f"{key}: no .subckt {top_cell} in {p}")
    if "pex_netlist" in outs and outs["pex_netlist"].is_file():
        details["pex_caps"] = sum(
            1 for l in outs["pex_netlist"].read_text().splitlines()
            if l[:1] in ("C", "c"))
    details["problems"] = problems
    return StepResult("extract", not problems, len(problems), details,
                      str(outs["lvs_netlist"]))
