"""KLayout DRC with the kit's sky130A_mr.drc deck (feol, beol, offgrid on)."""
from __future__ import annotations

import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path
from typing import Optional

from chopflow import kit
from chopflow.signoff.common import StepResult, run_tool


def count_lyrdb(report_path) -> Counter:
    """Count <item> entries per category in a KLayout report database.

    Raises OSError / ET.ParseError if the report is missing or unreadable.
    """
    root = ET.parse(str(report_path)).getroot()
    if root.tag != "report-database":
        raise ET.ParseError(f"not a report-database: <{root.tag}>")
    counts: Counter = Counter()
    items = root.find("items")
    for item in (items if items is not None else []):
        cat = (item.findtext("category") or "?").strip().strip("'")
        counts[cat] += 1
    return counts


def run(gds, top_cell: Optional[str], report_path, *, threads: int = 1) -> StepResult:
    kit.require_kit()
    gds = Path(gds).resolve()
    report = Path(report_path).resolve()
    run_dir = report.parent
    run_dir.mkdir(parents=True, exist_ok=True)
    if report.exists():
        report.unlink()  # never judge a stale report
    cmd = ["klayout", "-b", "-r", kit.klayout_drc_deck(),
           "-rd", f"input={gds}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
           "-rd", f"thr={threads}"]
    if top_cell:
        cmd += ["-rd", f"top_cell={top_cell}"]
    tr = run_tool(cmd, run_dir, f"{report.stem}.klayout_drc")
    details = {"seconds": round(tr.seconds, 2), "returncode": tr.returncode,
               "log": str(tr.log), "gds": str(gds), "top_cell": top_cell}
    if not tr.started:
        details["error"] = tr.not_started
        return StepResult("drc_klayout", False, -1, details, str(report))
    try:
        counts = count_lyrdb(report)
    except (OSError, ET.ParseError) as e:
        details["error"] = f"report missing or unreadable: {e}"
        return StepResult("drc_klayout", False, -1, details, str(report))
    n = sum(counts.values())
    try:
        rep_top = ET.parse(str(report)).getroot().findtext("top-cell")
    except ET.ParseError:
        rep_top = None
    details["report_top_cell"] = rep_top
    if top_cell and rep_top != top_cell:
        details["error"] = f"report is for cell {rep_top!r}, not {top_cell!r}"
        return StepResult("drc_klayout", False, max(n, 1), details, str(report))
    details["categories"] = dict(sorted(counts.items()))
    return StepResult("drc_klayout", n == 0, n,
                      details, str(report))
