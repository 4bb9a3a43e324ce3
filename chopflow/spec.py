"""Specification check: every measured figure against the table, per corner and
per view; the unmet list's three groups kept exact (chopflow.unmet); release refused
while any of them holds an entry."""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from chopflow import unmet as unmet_list

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "spec.yaml"
UNMET = ROOT / "spec" / "unmet.yaml"
BUILD = ROOT / "build"
KINDS = {"binding", "stretch"}
COMPARES = {"max", "min", "report"}
# a limit may move by a factor of 2 at most, phase margin by 10 degrees (DEVELOPERS.md)
MAX_LIMIT_FACTOR = 2.0
MAX_PHASE_STEP_DEG = 10.0


class SpecError(ValueError):
    pass


@dataclass
class Row:
    name: str
    kind: str
    unit: str
    brief: float | None
    limit: float | None
    compare: str
    block: str
    corners: list
    views: list
    raw: dict

    @property
    def bench_built(self) -> bool:
        return unmet_list.bench_built(self)

    def passes(self, value: float) -> bool:
        if self.compare == "max":
            return value <= self.limit
        if self.compare == "min":
            return value >= self.limit
        return True

    def margin(self, value: float) -> float | None:
        """Signed distance to the limit in the row's unit: positive means inside."""
        if self.compare == "max":
            return self.limit - value
        if self.compare == "min":
            return value - self.limit
        return None


def _check_limit_change(r: dict) -> None:
    brief, limit = r.get("brief"), r.get("limit")
    if brief == limit:
        if "limit_change" in r:
            raise SpecError(f"{r['name']}: limit_change given but limit equals brief")
        return
    change = r.get("limit_change")
    if not change or not str(change.get("reason", "")).strip():
        raise SpecError(f"{r['name']}: limit {limit} differs from brief {brief} without a written reason")
    if r["unit"] == "deg":
        if abs(limit - brief) > MAX_PHASE_STEP_DEG:
            raise SpecError(f"{r['name']}: phase limit moved more than {MAX_PHASE_STEP_DEG} deg")
    else:
        ratio = max(limit / brief, brief / limit)
        if ratio > MAX_LIMIT_FACTOR * (1 + 1e-9):
            raise SpecError(f"{r['name']}: limit moved by x{ratio:.2f}, more than x{MAX_LIMIT_FACTOR}")


# confirmed / revised: reviewed by its block's hand analysis, the limit frozen. starting: the
# limit the whole-brief table (issue 14) set, before its block's hand analysis confirms or
# revises it once; such a row is not frozen yet.
FROZEN_STATUS = {"confirmed", "revised"}
MILESTONE_STATUS = FROZEN_STATUS | {"starting"}


def _check_milestone(r: dict) -> None:
    """Milestone 1 (issue 7): each row confirmed or revised from docs/hand_analysis.md,
    the reason written in the row; a row of a later block starts with its starting limit
    and reason."""
    m = r.get("milestone")
    if m is None:
        return
    if m.get("status") not in MILESTONE_STATUS or not str(m.get("reason", "")).strip():
        raise SpecError(f"{r['name']}: milestone needs a status ({sorted(MILESTONE_STATUS)}) and a reason")
    if r.get("limit") != r.get("brief") and m["status"] != "revised":
        raise SpecError(f"{r['name']}: the limit differs from the brief, so the row is revised, not {m['status']}")


def _starting(r: dict) -> bool:
    return (r.get("milestone") or {}).get("status") == "starting"


def check_frozen(data: dict) -> None:
    """Once `frozen` stands in the table, every reviewed row's limit must be the frozen one;
    a row still at its starting limit must not be frozen yet."""
    frozen = data.get("frozen")
    if frozen is None:
        return
    names = {r["name"] for r in data["rows"]}
    stray = set(frozen) - names
    if stray:
        raise SpecError(f"frozen names {sorted(stray)}, which are not rows of the table")
    for r in data["rows"]:
        if _starting(r):
            if r["name"] in frozen:
                raise SpecError(f"{r['name']}: frozen while its milestone says starting")
            continue
        if r["name"] not in frozen:
            raise SpecError(f"{r['name']}: not in the frozen limits")
        if r.get("limit") != frozen[r["name"]]:
            raise SpecError(f"{r['name']}: limit {r.get('limit')} differs from the frozen {frozen[r['name']]}")


ROW_KEYS = ("name", "kind", "unit", "compare", "block", "corners", "views", "monte_carlo", "bench")


def _check_rows_judged(data: dict) -> None:
    """A row that counts other rows' misses (rows_judged) names binding rows of the table."""
    kinds = {r["name"]: r.get("kind") for r in data["rows"]}
    for r in data["rows"]:
        for n in r.get("rows_judged") or []:
            if kinds.get(n) != "binding":
                raise SpecError(f"{r['name']}: rows_judged names {n}, which is not a binding row of the table")


def load_rows(path: Path = SPEC) -> list[Row]:
    data = yaml.safe_load(Path(path).read_text())
    check_frozen(data)
    _check_rows_judged(data)
    rows, seen = [], set()
    for r in data["rows"]:
        for key in ROW_KEYS:
            if key not in r:
                raise SpecError(f"spec row {r.get('name', '?')} has no '{key}'")
        if r["name"] in seen:
            raise SpecError(f"spec row {r['name']} appears twice")
        seen.add(r["name"])
        if r["kind"] not in KINDS:
            raise SpecError(f"{r['name']}: kind must be one of {sorted(KINDS)}")
        if r["compare"] not in COMPARES:
            raise SpecError(f"{r['name']}: compare must be one of {sorted(COMPARES)}")
        if r["compare"] != "report" and r.get("limit") is None:
            raise SpecError(f"{r['name']}: a {r['compare']} row needs a limit")
        if r["kind"] == "binding" and r["compare"] == "report":
            raise SpecError(f"{r['name']}: a binding row must have a limit")
        if r["compare"] != "report":
            _check_limit_change(r)
        _check_milestone(r)
        rows.append(Row(r["name"], r["kind"], r["unit"], r.get("brief"), r.get("limit"),
                        r["compare"], r["block"], list(r["corners"]), list(r["views"]), r))
    return rows


def load_unmet(path: Path = UNMET) -> list[str]:
    """The binding rows of the unmet list's first group."""
    try:
        return list(unmet_list.load(path).unmet)
    except unmet_list.UnmetError as e:
        raise SpecError(str(e)) from e


def load_faults_not_caught(path: Path = UNMET) -> dict:
    """Planted faults whose check does not catch them yet: name -> why (the third group)."""
    try:
        return unmet_list.load(path).faults_not_caught
    except unmet_list.UnmetError as e:
        raise SpecError(str(e)) from e


# conditions every bench takes from the table (chopflow.conditions reads them for the benches)
CONDITION_KEYS = ("vdd_v", "chop_hz", "load_f", "corners", "typical_corner", "temperature_c",
                  "monte_carlo_runs", "monte_carlo_runs_short", "current_noise_source")


def load_conditions(path: Path = SPEC) -> dict:
    data = yaml.safe_load(Path(path).read_text())
    cond = data.get("conditions") or {}
    missing = [k for k in CONDITION_KEYS if k not in cond]
    if missing:
        raise SpecError(f"spec conditions lack {missing}")
    if not 0 < cond["monte_carlo_runs_short"] <= cond["monte_carlo_runs"]:
        raise SpecError("the short Monte Carlo must run between 1 and monte_carlo_runs seeds")
    return cond


def load_figures(build: Path = BUILD) -> list[dict]:
    """All figures the blocks' sign-off wrote (build/<block>/signoff.json)."""
    figures = []
    for f in sorted(Path(build).glob("*/signoff.json")):
        data = json.loads(f.read_text())
        for fig in data.get("figures", []):
            figures.append(dict(fig, block=data.get("block", f.parent.name)))
    return figures


def load_predictions(build: Path = BUILD) -> dict:
    """Predictions a block wrote (build/<block>/predictions.json), keyed like the table's
    cells. Printed beside their row; never judged, never a measurement."""
    out = {}
    for f in sorted(Path(build).glob("*/predictions.json")):
        data = json.loads(f.read_text())
        for p in data.get("predictions", []):
            out[(data.get("block", f.parent.name), p["name"], p["corner"], p["view"])] = p
    return out


SHORT_FORM = "short"


def load_short_form_skips(path: Path = SPEC, rows: list | None = None) -> list[dict]:
    """The cells CI's short form does not measure (the table's `short_form_skips`): each
    entry names rows, corners, views and why. Only the short form skips them; the main
    job measures every cell."""
    data = yaml.safe_load(Path(path).read_text())
    entries = data.get("short_form_skips") or []
    by_name = {r.name: r for r in (rows if rows is not None else load_rows(path))}
    out = []
    for e in entries:
        why = str(e.get("why") or "").strip()
        if not why:
            raise SpecError(f"short_form_skips: an entry without a reason: {e!r}")
        for name in e.get("rows") or []:
            r = by_name.get(name)
            if r is None:
                raise SpecError(f"short_form_skips names {name}, which is not a row of the table")
            bad = [c for c in e.get("corners") or [] if c not in r.corners] + \
                  [v for v in e.get("views") or [] if v not in r.views]
            if bad or not e.get("corners") or not e.get("views"):
                raise SpecError(f"short_form_skips: {name} has no cells {bad or '(corners and views needed)'}")
            for c in e["corners"]:
                for v in e["views"]:
                    out.append(dict(row=name, corner=c, view=v, why=why))
    return out


def load_forms(build: Path = BUILD) -> dict:
    """block -> the form its sign-off ran in (build/<block>/signoff.json)."""
    out = {}
    for f in sorted(Path(build).glob("*/signoff.json")):
        data = json.loads(f.read_text())
        out[data.get("block", f.parent.name)] = data.get("form")
    return out


@dataclass
class Cell:
    row: Row
    corner: str
    view: str
    value: float | None
    skipped: str | None = None    # why the short form does not measure this cell

    @property
    def measured(self) -> bool:
        return self.value is not None

    @property
    def passed(self) -> bool:
        # a row with no measurement is a miss, never a pass
        return self.measured and self.row.passes(self.value)


def evaluate(rows: list[Row], figures: list[dict], skips: list | None = None,
             forms: dict | None = None) -> list[Cell]:
    """The table's cells with their figures. A cell without a figure that the short form
    skips (skips, load_short_form_skips) in a block signed off in the short form (forms)
    is marked skipped, with its reason; every other cell without a figure is a miss."""
    skip = {(k["row"], k["corner"], k["view"]): k["why"] for k in (skips or [])}
    index = {}
    for f in figures:
        key = (f["block"], f["name"], f["corner"], f["view"])
        if key in index:
            raise SpecError(f"figure {key} measured twice")
        index[key] = f
    cells = []
    for row in rows:
        for view in row.views:
            for corner in row.corners:
                f = index.get((row.block, row.name, corner, view))
                if f is not None and f.get("unit") != row.unit:
                    raise SpecError(f"{row.name}: figure unit {f.get('unit')} is not the table's {row.unit}")
                why = None
                if f is None and (forms or {}).get(row.block) == SHORT_FORM:
                    why = skip.get((row.name, corner, view))
                cells.append(Cell(row, corner, view, None if f is None else float(f["value"]), why))
    return cells


def stray_figures(rows: list[Row], figures: list[dict]) -> list[str]:
    """Figures of a row measured at a (block, corner, view) the row does not name: a bench
    that covers more cells than the table (another corner, a view the row has not) is as
    wrong as one that covers fewer, which the table shows as NOT MEASURED."""
    by_name = {r.name: r for r in rows}
    out = []
    for f in figures:
        r = by_name.get(f["name"])
        if r is None:
            continue
        if f["block"] != r.block or f["corner"] not in r.corners or f["view"] not in r.views:
            out.append(f"{r.name} measured at {f['block']}/{f['corner']}/{f['view']}, a cell the table "
                       f"does not name (block {r.block}, corners {r.corners}, views {r.views})")
    return out


def row_met(cells: list[Cell], name: str) -> bool:
    """Every cell measured and passing; cells the short form skips are left out, but at
    least one cell must be measured."""
    mine = [c for c in cells if c.row.name == name and c.skipped is None]
    return bool(mine) and all(c.passed for c in mine)


def verdict(rows: list[Row], cells: list[Cell], unmet: list[str], released: bool,
            lists: "unmet_list.Lists | None" = None) -> list[str]:
    """The reasons the binding rows' group fails (and, once released, any entry of any
    group); empty when it passes."""
    problems = []
    names = {r.name for r in rows}
    for u in unmet:
        if u not in names:
            problems.append(f"unmet list names {u}, which is not a row of the table")
    for row in rows:
        if row.kind != "binding":
            continue
        met = row_met(cells, row.name)
        if not met and row.name not in unmet:
            problems.append(f"binding row {row.name} misses and is not in the unmet list")
        if met and row.name in unmet:
            problems.append(f"row {row.name} is met now: take it off the unmet list")
    for u in unmet:
        r = next((r for r in rows if r.name == u), None)
        if r is not None and r.kind != "binding":
            problems.append(f"unmet list names stretch row {u}: only binding rows stand there")
    if released and unmet:
        problems.append(f"a release has been cut: every binding row must be met, the unmet list holds {unmet}")
    if released and lists is not None and lists.not_built:
        problems.append(f"a release has been cut: everything of the brief must be built, "
                        f"not yet built: {[e.name for e in lists.not_built]}")
    if released and lists is not None and lists.faults_not_caught:
        problems.append(f"a release has been cut: every planted fault must be caught, "
                        f"not yet caught: {sorted(lists.faults_not_caught)}")
    return problems


def _fmt(x: float | None) -> str:
    if x is None:
        return "-"
    return f"{x:.4g}"


def table(cells: list[Cell], predictions: dict | None = None) -> str:
    head = f"{'row':34} {'kind':8} {'corner':9} {'view':10} {'value':>11} {'limit':>11} {'margin':>11} {'unit':10} status"
    lines = [head, "-" * len(head)]
    for c in cells:
        r = c.row
        lim = ("<= " if r.compare == "max" else ">= " if r.compare == "min" else "") + _fmt(r.limit)
        if r.brief != r.limit:
            lim += f" (brief {_fmt(r.brief)})"
        margin = r.margin(c.value) if c.measured else None
        if not c.measured and c.skipped:
            status = f"SKIPPED in the short form: {c.skipped}"
        elif not c.measured:
            status = "NOT MEASURED"
        elif r.compare == "report":
            status = "reported"
        else:
            status = "pass" if c.passed else "MISS"
        lines.append(f"{r.name:34} {r.kind:8} {c.corner:9} {c.view:10} {_fmt(c.value):>11} "
                     f"{lim:>11} {_fmt(margin):>11} {r.unit:10} {status}")
        p = (predictions or {}).get((r.block, r.name, c.corner, c.view))
        if p is not None:
            lines.append(f"{'  predicted, not measured':34} {'':8} {c.corner:9} {c.view:10} "
                         f"{_fmt(p['value']):>11} {'':>11} {'':>11} {p['unit']:10} ({p.get('what', '')})")
    return "\n".join(lines)


def released_tags(root: Path = ROOT) -> list[str]:
    out = subprocess.run(["git", "tag", "--list", "release-*"], cwd=root,
                         capture_output=True, text=True)
    if out.returncode != 0:
        raise SpecError(f"git tag failed: {out.stderr.strip()}")
    return out.stdout.split()


def check(build: Path = BUILD, spec: Path = SPEC, unmet_path: Path = UNMET,
          released: bool | None = None, out=sys.stdout, root: Path = ROOT) -> int:
    """The table judged against the figures in `build`, and the unmet list's three groups
    against the table, the repository at `root` and the planted-fault records in `build`."""
    rows = load_rows(spec)
    try:
        lists = unmet_list.load(unmet_path)
        inventory = unmet_list.load_inventory(spec, {r.name for r in rows})
    except unmet_list.UnmetError as e:
        raise SpecError(str(e)) from e
    unmet = list(lists.unmet)
    figures = load_figures(build)
    cells = evaluate(rows, figures, load_short_form_skips(spec, rows), load_forms(build))
    if released is None:
        released = bool(released_tags())
    print("SPECIFICATION TABLE", file=out)
    print(table(cells, load_predictions(build)), file=out)
    unmet_list.print_groups(lists, out)
    problems = verdict(rows, cells, unmet, released, lists) + stray_figures(rows, figures) + \
        unmet_list.not_built_problems(rows, lists, inventory, root) + \
        unmet_list.fault_problems(lists, inventory, build)
    skipped = [c for c in cells if c.skipped]
    if skipped:
        print(f"\ncells the short form skips (the main job measures them): {len(skipped)}", file=out)
        for c in skipped:
            print(f"  - {c.row.name} {c.corner} {c.view}: {c.skipped}", file=out)
    stretch_miss = [c for c in cells if c.row.kind == "stretch" and c.row.compare != "report" and not c.passed
                    and not c.skipped]
    if stretch_miss:
        print(f"\nstretch rows not met or not measured (gate nothing): "
              f"{sorted({c.row.name for c in stretch_miss})}", file=out)
    if problems:
        print("\nSPEC CHECK FAILED:", file=out)
        for p in problems:
            print(f"  - {p}", file=out)
        return 1
    print("\nSPEC CHECK PASSED (binding rows met or listed as unmet; not_built and faults_not_caught exact)",
          file=out)
    return 0


def release(tag: str, build: Path = BUILD, unmet_path: Path = UNMET) -> int:
    lists = unmet_list.load(unmet_path)
    if lists.entries():
        print(f"release refused: the unmet list holds {lists.entries()} entries: "
              f"{len(lists.unmet)} binding rows not met {list(lists.unmet)}, "
              f"{len(lists.not_built)} not built {[e.name for e in lists.not_built]}, "
              f"{len(lists.faults_not_caught)} faults not caught {sorted(lists.faults_not_caught)}")
        return 1
    if check(build, released=True) != 0:
        print("release refused: the spec check fails")
        return 1
    subprocess.run(["git", "tag", f"release-{tag}"], cwd=ROOT, check=True)
    print(f"released as release-{tag}")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m chopflow.spec")
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("check")
    c.add_argument("--build", type=Path, default=BUILD)
    r = sub.add_parser("release")
    r.add_argument("tag")
    args = ap.parse_args(argv)
    if args.cmd == "check":
        return check(args.build)
    return release(args.tag)


if __name__ == "__main__":
    sys.exit(main())
