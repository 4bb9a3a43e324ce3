"""Magic extraction (own process): the LVS netlist, the parasitic-C netlist and the RC
netlist (wire resistance as well), their `.subckt` ports in the order the caller gives
(the schematic's).

A GDS read flat gives the ports Magic's own order (on the op-amp `vss vdd inp inn phi1 phi2
ibias out` against the schematic's `inp inn ibias phi1 phi2 out vdd vss`); netgen matches
pins by name and passes, while anyone who instantiates the extracted netlist by position
(every SPICE X card does) would put vss on inp. Magic's port indices set the order.
"""
from __future__ import annotations

import re
from pathlib import Path
from typing import Optional, Sequence

from chopflow import kit, ngspice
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
%(ports)s"""
# every port named once: first out of the way (indices above any Magic gave), then 1..n in
# the order given; a name that is no port of the layout stops the script
_PORTS = r"""
    set ::chop_ports {%(names)s}
    set ::chop_have {}
    for {set i [port first]} {$i >= 0} {set i [port $i next]} {
        lappend ::chop_have [port $i name]
        if {[port $i next] < 0} break
    }
    foreach p $::chop_ports {
        if {[lsearch -exact $::chop_have $p] < 0} {
            puts "%(mark)s NOPORT $p (layout ports: $::chop_have)"
            quit -noprompt
        }
    }
    set k 0
    foreach p $::chop_ports { incr k; port $p index [expr {100000 + $k}] }
    set k 0
    foreach p $::chop_ports { incr k; port $p index $k }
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
# Magic's resistance extraction: `extract do resistance` keeps what extresist needs in the
# .ext, ext2sim writes the .sim and .nodes extresist reads from the working folder (hence
# the cd), `extresist all` writes <cell>.res.ext (every subnode with its position and every
# resistor), and `ext2spice extresist on` merges it into the netlist. lvs first, then
# cthresh 0 (lvs resets it), as for the C-only netlist: the same device lines and
# substrate/well ties as the LVS netlist, every parasitic capacitor kept.
_RC = r"""
    file mkdir {%(dir)s}
    cd {%(dir)s}
    extract path {%(dir)s}
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim -p {%(dir)s}
    extresist tolerance %(tolerance)s
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -p {%(dir)s} -o {%(out)s}
    extract no resistance
    ext2spice extresist off
    puts "%(mark)s RC_DONE"
"""
# extresist's tolerance (ratio of a net's resistance to its drivers' below which a net is
# left lumped): on the op-amp 1, 10, 100 and 1000 all give every net and the same 21,716
# resistors, so the view is Magic's whole resistor network; the reduction is ours
# (chopflow.signoff.rc_reduce) and proven against it.
EXTRESIST_TOLERANCE = 10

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
        rc_dir: Optional[str] = None, port_order: Optional[Sequence[str]] = None) -> StepResult:
    """Extract `top_cell` from `gds`.

    Writes <lvs_dir>/<cell>.spice (ext2spice lvs); if pex_dir is given,
    <pex_dir>/<cell>.pex.magic.spice (lvs + cthresh 0: all parasitic caps); if rc_dir is
    given, <rc_dir>/<cell>.rc.magic.spice (the same with every wire resistor, extresist).
    These are Magic's netlists as written: the flow (step_extract) makes the views from
    them. details['lvs_netlist'] / ['pex_netlist'] / ['rc_netlist'] hold the paths.
    port_order: the `.subckt` ports in this order (the schematic's: `reference_ports`);
    a name the layout lacks, a layout port left out, or a netlist written in another
    order is a problem. Without it the ports come in Magic's order.
    """
    kit.require_kit()
    if port_order is not None:
        port_order = [str(p) for p in port_order]
        if not port_order or len(set(port_order)) != len(port_order) or \
                any(not re.fullmatch(r"[A-Za-z_][\w\[\]<>.]*", p) for p in port_order):
            raise ValueError(f"port_order {port_order}: one or more port names, each once")
    gds = Path(gds).resolve()
    lvs_dir = Path(lvs_dir).resolve()
    lvs_dir.mkdir(parents=True, exist_ok=True)
    outs = {"lvs_netlist": lvs_dir / f"{top_cell}.spice"}
    sub = {"cell": top_cell, "gds": gds, "mark": MARK,
           "ports": "" if port_order is None else _PORTS % {"names": " ".join(port_order), "mark": MARK}}
    body = _HEAD % sub + _LVS % dict(sub, dir=lvs_dir, out=outs["lvs_netlist"])
    if pex_dir is not None:
        pex_dir = Path(pex_dir).resolve()
        pex_dir.mkdir(parents=True, exist_ok=True)
        outs["pex_netlist"] = pex_dir / f"{top_cell}.pex.magic.spice"
        body += _PEX % dict(sub, dir=pex_dir, out=outs["pex_netlist"])
    if rc_dir is not None:
        rc_dir = Path(rc_dir).resolve()
        rc_dir.mkdir(parents=True, exist_ok=True)
        outs["rc_netlist"] = rc_dir / f"{top_cell}.rc.magic.spice"
        outs["rc_res_ext"] = rc_dir / f"{top_cell}.res.ext"
        body += _RC % dict(sub, dir=rc_dir, out=outs["rc_netlist"], tolerance=EXTRESIST_TOLERANCE)
    body += _TAIL % sub
    for p in outs.values():
        if p.exists():
            p.unlink()
    script = lvs_dir / f"{top_cell}.extract.tcl"
    script.write_text(body)
    tr = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", kit.magicrc(),
                   script], lvs_dir, f"{top_cell}.extract")
    details = {"seconds": round(tr.seconds, 2), "returncode": tr.returncode,
               "log": str(tr.log), "gds": str(gds), "top_cell": top_cell}
    details.update({k: str(v) for k, v in outs.items()})
    details["port_order"] = None if port_order is None else list(port_order)
    text = tr.stdout + "\n" + tr.stderr
    problems = [] if tr.started else [tr.not_started]
    bad = re.search(MARK + r" (NOCELL|NOPORT|TCLERROR).*", text)
    if bad:
        problems.append(bad.group(0))
    for key, done in (("lvs_netlist", "LVS_DONE"), ("pex_netlist", "PEX_DONE"), ("rc_netlist", "RC_DONE")):
        if key not in outs:
            continue
        if f"{MARK} {done}" not in text:
            problems.append(f"{key}: Magic did not finish this step")
        p = outs[key]
        if not p.is_file():
            problems.append(f"{key}: {p} missing")
        elif top_cell not in subckt_names(p):
            problems.append(f"{key}: no .subckt {top_cell} in {p}")
        elif port_order is not None:
            got = ngspice.subckt_ports(p, top_cell)
            if got != list(port_order):
                problems.append(f"{key}: ports {' '.join(got)}, not in the order asked "
                                f"({' '.join(port_order)})")
    if "pex_netlist" in outs and outs["pex_netlist"].is_file():
        details["pex_caps"] = sum(
            1 for l in outs["pex_netlist"].read_text().splitlines()
            if l[:1] in ("C", "c"))
    if "rc_netlist" in outs and outs["rc_netlist"].is_file():
        cards = outs["rc_netlist"].read_text().splitlines()
        details["rc_resistors"] = sum(1 for l in cards if l[:1] in ("R", "r"))
        details["rc_caps"] = sum(1 for l in cards if l[:1] in ("C", "c"))
        if not outs["rc_res_ext"].is_file():
            problems.append(f"rc_netlist: {outs['rc_res_ext']} missing (extresist wrote no network)")
    details["problems"] = problems
    return StepResult("extract", not problems, len(problems), details,
                      str(outs["lvs_netlist"]))


def port_problems(netlist, cell: str, ports: Sequence[str]) -> list:
    """A view whose `.subckt` ports are not `ports` in that order (or that has no such
    subcircuit) is a problem: every bench instantiates the views by position."""
    netlist = Path(netlist)
    if not netlist.is_file():
        return [f"{netlist.name}: missing"]
    try:
        got = ngspice.subckt_ports(netlist, cell)
    except (ValueError, KeyError) as e:
        return [f"{netlist.name}: {e}"]
    if got != list(ports):
        return [f"{netlist.name}: ports {' '.join(got)}, not the schematic's {' '.join(ports)}"]
    return []


def reference_ports(reference_netlist, cell: str) -> list:
    """The ports of `cell` in the reference (schematic) netlist, in its order."""
    return ngspice.subckt_ports(Path(reference_netlist), cell)
