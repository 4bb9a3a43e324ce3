"""xschem netlisting with the kit's xschemrc (reference netlists for LVS)."""
from __future__ import annotations

import re
from pathlib import Path

from chopflow import kit
from chopflow.signoff.common import run_tool


class NetlistError(RuntimeError):
    pass


_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
# xschem writes '?' (exit 0) for a tcleval() it cannot expand, e.g. the
# corner/.lib line when PDK_ROOT/PDK are not exported.
_UNRESOLVED = re.compile(
    r"^\s*(\?|\.(lib|include|inc)\s+\S*\?\S*.*)\s*$", re.I | re.M)


def check_netlist(path, cell: str) -> list:
    """Problems found in an xschem netlist (empty list = fine)."""
    p = Path(path)
    if not p.is_file():
        return [f"netlist {p} missing"]
    text = p.read_text(errors="replace")
    problems = [f"unresolved line: {m.group(0).strip()!r}"
                for m in _UNRESOLVED.finditer(text)]
    if cell not in _SUBCKT.findall(text):
        problems.append(f"no .subckt {cell} line (lvs_netlist / top_is_subckt not applied?)")
    return problems


def netlist(sch_path, out_dir, lvs: bool = True) -> Path:
    """Netlist `sch_path` into out_dir/<cell>.spice; return that path.

    lvs=True sets lvs_netlist 1 (top level as .subckt, for netgen); lvs=False
    sets top_is_subckt 1 (simulation netlist with the kit's full device cards,
    as a .subckt the benches instantiate).
    Raises NetlistError if xschem produced no usable netlist.
    """
    kit.require_kit()
    sch = Path(sch_path).resolve()
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    cell = sch.stem
    out = out_dir / f"{cell}.spice"
    if out.exists():
        out.unlink()
    cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", kit.xschemrc()]
    cmd += ["--tcl", "set lvs_netlist 1" if lvs else "set top_is_subckt 1"]
    cmd += ["-o", out_dir, "-N", out.name, sch]
    tr = run_tool(cmd, out_dir, f"{cell}.xschem", cwd=sch.parent)
    problems = check_netlist(out, cell)
    if not tr.started:
        problems.insert(0, tr.not_started)
    if problems:
        raise NetlistError(f"xschem netlist of {sch}: " + "; ".join(problems)
                           + f" (log {tr.log})")
    return out
