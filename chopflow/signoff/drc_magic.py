"""Magic full DRC (drc(full) style), always in its own Magic process."""
from __future__ import annotations

import re
from pathlib import Path

from chopflow import kit
from chopflow.signoff.common import StepResult, run_tool

MARK = "CHOPFLOW_MAGIC_DRC"
# beyond every rule's reach (the widest spacing rule is a few um), so no error of the cell
# lies outside the listed box
HALO = "10um"

_TCL = r"""
set ::chop_gds {%(gds)s}
set ::chop_cell {%(cell)s}
set ::chop_out {%(out)s}
if {[catch {
    gds read $::chop_gds
    if {[lsearch -exact [cellname list allcells] $::chop_cell] < 0} {
        puts "%(mark)s NOCELL $::chop_cell"
    } else {
        load $::chop_cell
        select top cell
        drc style drc(full)
        drc check
        drc catchup
        # Magic marks a width error on the missing strip beside the narrow shape, which for a
        # shape on the cell's outer edge lies outside the cell's box: list over a halo, and
        # hold the listing to Magic's own count of the cell's errors
        set counted [drc listall count total]
        box grow c %(halo)s
        set res [drc listall why]
        set total 0
        set fh [open $::chop_out w]
        foreach {why boxes} $res {
            set n [llength $boxes]
            incr total $n
            puts $fh "[string map {"\n" " "} $why]\t$n"
        }
        close $fh
        puts "%(mark)s COUNTED [string trim $counted]"
        puts "%(mark)s TOTAL $total"
    }
} err]} {
    puts "%(mark)s TCLERROR [string map {"\n" " "} $err]"
}
quit -noprompt
"""


def run(gds, top_cell: str, run_dir) -> StepResult:
    kit.require_kit()
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{top_cell}.magic_drc.tsv"
    if out.exists():
        out.unlink()
    script = run_dir / f"{top_cell}.magic_drc.tcl"
    script.write_text(_TCL % {"gds": gds, "cell": top_cell, "out": out,
                              "mark": MARK, "halo": HALO})
    tr = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", kit.magicrc(),
                   script], run_dir, f"{top_cell}.magic_drc")
    details = {"seconds": round(tr.seconds, 2), "returncode": tr.returncode,
               "log": str(tr.log), "gds": str(gds), "top_cell": top_cell}
    if not tr.started:
        details["error"] = tr.not_started
        return StepResult("drc_magic", False, -1, details, None)
    text = tr.stdout + "\n" + tr.stderr
    m = re.search(MARK + r" TOTAL (\d+)", text)
    if not m:
        bad = re.search(MARK + r" (NOCELL|TCLERROR)(.*)", text)
        details["error"] = (bad.group(0) if bad else
                            "Magic did not finish (no DRC marker printed)")
        return StepResult("drc_magic", False, -1, details, None)
    total = int(m.group(1))
    # Magic's count (error areas) and the listing (error tiles) count differently; they must
    # agree on whether the cell has errors at all
    counted = re.search(MARK + r" COUNTED (\d+)", text)
    if not counted or (int(counted.group(1)) == 0) != (total == 0):
        details["error"] = (f"Magic counts {counted.group(1) if counted else 'no'} errors in the cell, "
                            f"its listing {total}: an error the listing missed is never a pass")
        return StepResult("drc_magic", False, max(total, 1), details, None)
    cats = {}
    try:
        for line in out.read_text().splitlines():
            why, _, n = line.rpartition("\t")
            cats[why] = cats.get(why, 0) + int(n)
    except OSError as e:
        details["error"] = f"rule list missing: {e}"
        return StepResult("drc_magic", False, max(total, 1), details, None)
    details["categories"] = cats
    return StepResult("drc_magic", total == 0, total, details, str(out))
