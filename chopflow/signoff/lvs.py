"""netgen LVS with the kit setup, judged from the report text and JSON.

netgen exits 0 on a mismatch and prints "Circuits match uniquely." even when
"Property errors were found." follows: exit codes are never trusted. netgen matches
pins by name, so a `.subckt` line whose ports come in another order passes it; the
port order is compared here, because every SPICE instance connects by position.
"""
from __future__ import annotations

import json
import re
from pathlib import Path
from typing import Optional

from chopflow import kit, ngspice
from chopflow.signoff.common import StepResult, run_tool

_TEXT_BAD = [
    (re.compile(r"property errors", re.I), "property errors"),
    (re.compile(r"port errors", re.I), "port errors"),
    (re.compile(r"failed pin matching", re.I), "failed pin matching"),
    (re.compile(r"do not match", re.I), "netlists do not match"),
    (re.compile(r"\(no matching pin\)", re.I), "(no matching pin)"),
]
_FINAL = re.compile(r"^Final result:\s*(.*)$", re.M)
_PLACEHOLDER_PIN = re.compile(r"^\(no .*\)$")


def judge_text(text: str) -> list:
    """Problems in a netgen LVS text report (empty = clean)."""
    problems = []
    finals = _FINAL.findall(text)
    if not finals:
        problems.append("no 'Final result' line")
    elif finals[-1].strip() != "Circuits match uniquely.":
        problems.append(f"final result: {finals[-1].strip()}")
    for rx, what in _TEXT_BAD:
        if rx.search(text):
            problems.append(f"text: {what}")
    return problems


def judge_json(data) -> list:
    """Problems in netgen's -json output (a list of per-cell comparisons)."""
    problems = []
    if not isinstance(data, list) or not data:
        return ["json: empty or not a list"]
    named = [e for e in data if isinstance(e, dict) and "name" in e]
    if not named:
        problems.append("json: no circuit comparison entry")
    for e in data:
        if not isinstance(e, dict):
            problems.append("json: unexpected entry")
            continue
        cell = "/".join(map(str, e.get("name", ["?"])))
        if "devices" in e:
            a, b = e["devices"]
            if sorted(map(tuple, a)) != sorted(map(tuple, b)):
                problems.append(f"json {cell}: device counts differ {a} vs {b}")
        if "nets" in e and e["nets"][0] != e["nets"][1]:
            problems.append(f"json {cell}: net counts differ {e['nets']}")
        for key in ("badnets", "badelements", "properties"):
            if e.get(key):
                problems.append(f"json {cell}: {key} not empty")
        if "pins" in e:
            a, b = e["pins"]
            flat = [str(p) for p in list(a) + list(b)]
            if any(_PLACEHOLDER_PIN.match(p) for p in flat):
                problems.append(f"json {cell}: unmatched pin {a} vs {b}")
            elif [p.lower() for p in a] != [p.lower() for p in b]:
                problems.append(f"json {cell}: pins differ {a} vs {b}")
    return problems


def judge(report_txt, report_json=None) -> list:
    """Judge report files; missing files are problems."""
    report_txt = Path(report_txt)
    report_json = Path(report_json) if report_json else report_txt.with_suffix(".json")
    if not report_txt.is_file():
        return [f"report {report_txt} missing (top cell not found?)"]
    problems = judge_text(report_txt.read_text(errors="replace"))
    try:
        problems += judge_json(json.loads(report_json.read_text()))
    except (OSError, ValueError) as e:
        problems.append(f"json report unreadable: {e}")
    return problems


def port_order_problems(layout_spice, ref_spice, cell: str, ref_cell: Optional[str] = None) -> list:
    """The two `.subckt` lines' ports, compared in order (names case-blind, as netgen's)."""
    try:
        lay = ngspice.subckt_ports(Path(layout_spice), cell)
        ref = ngspice.subckt_ports(Path(ref_spice), ref_cell or cell)
    except (OSError, ngspice.DeckError) as e:
        return [f"pin order unreadable: {e}"]
    if [p.lower() for p in lay] == [p.lower() for p in ref]:
        return []
    moved = [f"{i + 1}: {a} / {b}" for i, (a, b) in enumerate(zip(lay, ref)) if a.lower() != b.lower()]
    return [f"pin order differs (layout / reference at {', '.join(moved) or 'the end'}): "
            f"layout {' '.join(lay)}, reference {' '.join(ref)}"]


# the term of the comparison each problem belongs to (the report names what failed)
_TERMS = (("property", ("property", "properties")),
          ("pin", ("pin", "port errors")),
          ("topology", ("do not match", "device counts", "net counts", "badnets", "badelements")))


def failed_terms(problems: list) -> list:
    """Which terms failed: property, pin, topology; anything else (no report, a final
    result that is not a unique match alone) is 'result'."""
    out = set()
    for p in problems:
        low = p.lower()
        term = next((t for t, keys in _TERMS if any(k in low for k in keys)), "result")
        out.add(term)
    return sorted(out)


def run(layout_spice, ref_spice, cell: str, run_dir,
        ref_cell: Optional[str] = None) -> StepResult:
    kit.require_kit()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{cell}.lvs.txt"
    out_json = out.with_suffix(".json")  # netgen replaces the extension
    for p in (out, out_json):
        if p.exists():
            p.unlink()
    lay, ref = Path(layout_spice).resolve(), Path(ref_spice).resolve()
    cmd = ["netgen", "-batch", "lvs", f"{lay} {cell}", f"{ref} {ref_cell or cell}",
           kit.netgen_setup(), out, "-json"]
    tr = run_tool(cmd, run_dir, f"{cell}.netgen")
    problems = judge(out, out_json) + port_order_problems(lay, ref, cell, ref_cell)
    if not tr.started:
        problems.insert(0, tr.not_started)
    details = {"seconds": round(tr.seconds, 2), "returncode": tr.returncode,
               "log": str(tr.log), "layout": str(lay), "reference": str(ref),
               "json": str(out_json), "problems": problems, "failed_terms": failed_terms(problems)}
    return StepResult("lvs", not problems, len(problems), details, str(out))
