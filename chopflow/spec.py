"""Specification check: every measured figure against the table, per corner and
per view; the unmet list's three groups kept exact (chopflow.unmet); release refused
while the unmet group holds a row not shown out of reach, or either other group holds an
entry.

A limit of the specification never changes: each row carries one `limit`, and the table's
`frozen` holds every row's limit once more; the loader refuses a table where the two differ,
a row is missing from `frozen` or `frozen` names no row, and a row that carries any key
beyond ROW_KEYS and OPTIONAL_ROW_KEYS (a second figure beside its limit, a way to move it)."""
from __future__ import annotations

import argparse
import json
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from chopflow import unmet as unmet_list

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "spec.yaml"
UNMET = ROOT / "spec" / "unmet.yaml"
BUILD = ROOT / "build"
KINDS = {"binding", "stretch"}
COMPARES = {"max", "min", "report"}


class SpecError(ValueError):
    pass


@dataclass
class Row:
    name: str
    kind: str
    unit: str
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


def check_frozen(data: dict) -> None:
    """Every row's limit is the frozen one: `frozen` names every row of the table and no
    other, each with the row's limit (null for a report row without one)."""
    frozen = data.get("frozen")
    if not isinstance(frozen, dict):
        raise SpecError("the table has no `frozen` limits: every row's limit stands there once more, "
                        "and a limit of the specification never changes")
    names = [r["name"] for r in data["rows"]]
    stray = set(frozen) - set(names)
    if stray:
        raise SpecError(f"frozen names {sorted(stray)}, which are not rows of the table")
    for r in data["rows"]:
        if r["name"] not in frozen:
            raise SpecError(f"{r['name']}: not in the frozen limits")
        if r.get("limit") != frozen[r["name"]]:
            raise SpecError(f"{r['name']}: limit {r.get('limit')} differs from the frozen {frozen[r['name']]}: "
                            f"a limit of the specification never changes")


ROW_KEYS = ("name", "kind", "unit", "compare", "block", "corners", "views", "monte_carlo", "bench", "analysis")
# what else a row may hold. Any other key is refused rather than ignored: a limit of the
# specification never changes, so no row keeps a second figure beside it or a way to move it
OPTIONAL_ROW_KEYS = ("limit", "what", "rows_judged")


def _check_rows_judged(data: dict) -> None:
    """A row that counts other rows' misses (rows_judged) names binding rows of the table."""
    kinds = {r["name"]: r.get("kind") for r in data["rows"]}
    for r in data["rows"]:
        for n in r.get("rows_judged") or []:
            if kinds.get(n) != "binding":
                raise SpecError(f"{r['name']}: rows_judged names {n}, which is not a binding row of the table")


def load_rows(path: Path = SPEC) -> list[Row]:
    data = unmet_list.read_yaml(path)
    rows, seen = [], set()
    for r in data["rows"]:
        for key in ROW_KEYS:
            if key not in r:
                raise SpecError(f"spec row {r.get('name', '?')} has no '{key}'")
        for key in sorted(set(r) - set(ROW_KEYS) - set(OPTIONAL_ROW_KEYS)):
            raise SpecError(f"spec row {r['name']} carries '{key}', which is no key of a row: a limit of the "
                            f"specification never changes, so a row holds its one limit and its analysis")
        if not isinstance(r["analysis"], str) or not r["analysis"].strip():
            raise SpecError(f"spec row {r['name']}: its analysis is empty (what the hand analysis of "
                            f"its block says of it, or that it is not written yet)")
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
        rows.append(Row(r["name"], r["kind"], r["unit"], r.get("limit"),
                        r["compare"], r["block"], list(r["corners"]), list(r["views"]), r))
    check_frozen(data)
    _check_rows_judged(data)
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
    data = unmet_list.read_yaml(path)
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


SKIP_KEYS = ("rows", "checks", "corners", "views", "why")


def _skip_entries(path: Path) -> list[dict]:
    """The table's `short_form_skips` entries, each with its reason and naming rows or checks
    (an entry naming neither, or a key misspelt, would skip nothing and pass unseen)."""
    entries = unmet_list.read_yaml(path).get("short_form_skips") or []
    for e in entries:
        stray = sorted(set(e) - set(SKIP_KEYS)) if isinstance(e, dict) else None
        if stray is None or stray:
            raise SpecError(f"short_form_skips: an entry with keys {stray} beside {list(SKIP_KEYS)}: {e!r}")
        if not str(e.get("why") or "").strip():
            raise SpecError(f"short_form_skips: an entry without a reason: {e!r}")
        if not (e.get("rows") or e.get("checks")):
            raise SpecError(f"short_form_skips: an entry naming no rows and no checks: {e!r}")
    return entries


def load_short_form_skips(path: Path = SPEC, rows: list | None = None) -> list[dict]:
    """The cells CI's short form does not measure (the table's `short_form_skips`): each
    entry names rows, corners, views and why. Only the short form skips them; the main
    job measures every cell."""
    entries = _skip_entries(path)
    by_name = {r.name: r for r in (rows if rows is not None else load_rows(path))}
    out = []
    for e in entries:
        why = str(e.get("why") or "").strip()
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


def load_short_form_check_skips(path: Path = SPEC, rows: list | None = None) -> list[dict]:
    """The cross-checks between steps' records that CI's short form does not hold, where a
    record is no cell of the table (the table's `short_form_skips` entries naming `checks`):
    check, corner, view and why. The test holding a check keeps its entries exact; the main
    job holds every check at every corner and view."""
    entries = _skip_entries(path)
    all_rows = rows if rows is not None else load_rows(path)
    corners = {c for r in all_rows for c in r.corners}
    views = {v for r in all_rows for v in r.views}
    out = []
    for e in entries:
        for name in e.get("checks") or []:
            bad = [c for c in e.get("corners") or [] if c not in corners] + \
                  [v for v in e.get("views") or [] if v not in views]
            if not str(name).strip() or bad or not e.get("corners") or not e.get("views"):
                raise SpecError(f"short_form_skips: check {name!r} has no cells "
                                f"{bad or '(corners and views needed)'}")
            out += [dict(check=name, corner=c, view=v, why=str(e["why"]).strip())
                    for c in e["corners"] for v in e["views"]]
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
    interval: dict | None = None  # the figure's 95 % interval as its step stated it (interval_text)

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
                cells.append(Cell(row, corner, view, None if f is None else float(f["value"]), why,
                                  None if f is None else f.get("interval")))
    return cells


def interval_text(iv) -> str:
    """A figure's 95 % interval as the table prints it. A step states it beside each figure:
    {"lo": x, "hi": y, "unit": u} where the figure is an estimate that scatters (x <= 0 <= y:
    how far 95 % of such estimates fall from what it estimates, in u), or {"exact": why} where
    the analysis gives one answer (an .op, an .ac, a noiseless transient, a geometry).
    Anything else raises: a stated interval that cannot be read is no interval."""
    if not isinstance(iv, dict):
        raise SpecError(f"interval {iv!r}: not stated")
    if "exact" in iv:
        if set(iv) != {"exact"} or not str(iv["exact"]).strip():
            raise SpecError(f"interval {iv!r}: an exact figure says why, and nothing else")
        return "exact"
    if set(iv) - {"lo", "hi", "unit", "how"} or not {"lo", "hi", "unit"} <= set(iv):
        raise SpecError(f"interval {iv!r}: lo, hi and unit (and how) wanted")
    lo, hi = iv["lo"], iv["hi"]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (lo, hi)) or not lo <= 0 <= hi \
            or not str(iv["unit"]).strip():
        raise SpecError(f"interval {iv!r}: lo <= 0 <= hi, finite, with a unit")
    return f"{lo:+.3g}/{hi:+.3g} {iv['unit']}"


def interval_problems(cells: list) -> list:
    """Every measured cell states its figure's 95 % interval (interval_text): one that does
    not, or cannot be read, is a problem of the check."""
    out = []
    for c in cells:
        if not c.measured:
            continue
        try:
            interval_text(c.interval)
        except SpecError as e:
            out.append(f"{c.row.name} {c.corner} {c.view}: {e} (the step that measures it states one)")
    return out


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
    # without the lists no entry can show its row out of reach: every listed row refuses
    plain = [u for u in unmet if lists is None or u not in lists.out_of_reach]
    if released and plain:
        problems.append(f"a release has been cut: every binding row must be met or shown out of reach, "
                        f"the unmet list holds {plain} without out_of_reach")
    if released and lists is not None and lists.not_built:
        problems.append(f"a release has been cut: everything the specification names must be built, "
                        f"not yet built: {[e.name for e in lists.not_built]}")
    if released and lists is not None and lists.faults_not_caught:
        problems.append(f"a release has been cut: every planted fault must be caught, "
                        f"not yet caught: {sorted(lists.faults_not_caught)}")
    return problems


def best_attempt(row: Row, attempts: list) -> tuple[int, float]:
    """The best figure of an out_of_reach entry's attempts by the row's compare: the least
    for a max row, the greatest for a min row; (its 1-based place, the figure). The first of
    equal figures is the one named."""
    if row.compare not in ("max", "min"):
        raise SpecError(f"{row.name}: a {row.compare} row has no best figure")
    if not attempts:
        raise SpecError(f"{row.name}: no attempts to take a best figure from")
    pick = min if row.compare == "max" else max
    figure = pick(a.figure for a in attempts)
    place = next(i for i, a in enumerate(attempts, 1) if a.figure == figure)
    return place, figure


def out_of_reach_problems(rows: list[Row], lists: "unmet_list.Lists") -> tuple[dict, list[str]]:
    """Each out_of_reach entry's best figure, worded for the unmet list (row -> text), and
    why an entry is not out of reach: a best attempt that meets the limit shows the row can
    be met. A row the table lacks, or a stretch row, is the verdict's to refuse."""
    by_name = {r.name: r for r in rows}
    best, problems = {}, []
    for name, o in lists.out_of_reach.items():
        row = by_name.get(name)
        if row is None or row.kind != "binding" or row.compare == "report":
            continue
        place, figure = best_attempt(row, o.attempts)
        lim = ("<= " if row.compare == "max" else ">= ") + _fmt(row.limit)
        best[name] = f"best {_fmt(figure)} {row.unit} (attempt {place} of {len(o.attempts)}), limit {lim}"
        if row.passes(figure):
            problems.append(f"unmet row {name}: its best attempt ({place} of {len(o.attempts)}, {_fmt(figure)} "
                            f"{row.unit}) meets the limit {lim}: the row is not out of reach")
    return best, problems


def _fmt(x: float | None) -> str:
    if x is None:
        return "-"
    return f"{x:.4g}"


def table(cells: list[Cell], predictions: dict | None = None) -> str:
    head = (f"{'row':34} {'kind':8} {'corner':9} {'view':10} {'value':>11} {'interval (95 %)':>20} {'limit':>11} "
            f"{'margin':>11} {'unit':10} status")
    lines = [head, "-" * len(head)]
    for c in cells:
        r = c.row
        lim = ("<= " if r.compare == "max" else ">= " if r.compare == "min" else "") + _fmt(r.limit)
        margin = r.margin(c.value) if c.measured else None
        if not c.measured and c.skipped:
            status = f"SKIPPED in the short form: {c.skipped}"
        elif not c.measured:
            status = "NOT MEASURED"
        elif r.compare == "report":
            status = "reported"
        else:
            status = "pass" if c.passed else "MISS"
        try:
            iv = interval_text(c.interval) if c.measured else "-"
        except SpecError:
            iv = "NOT STATED"
        lines.append(f"{r.name:34} {r.kind:8} {c.corner:9} {c.view:10} {_fmt(c.value):>11} {iv:>20} "
                     f"{lim:>11} {_fmt(margin):>11} {r.unit:10} {status}")
        p = (predictions or {}).get((r.block, r.name, c.corner, c.view))
        if p is not None:
            lines.append(f"{'  predicted, not measured':34} {'':8} {c.corner:9} {c.view:10} "
                         f"{_fmt(p['value']):>11} {'':>20} {'':>11} {'':>11} {p['unit']:10} ({p.get('what', '')})")
    return "\n".join(lines)


def released_tags(root: Path = ROOT) -> list[str]:
    """The release tags of the repository at root; a failing git is an error, never none."""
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
        released = bool(released_tags(root))
    best, reach_problems = out_of_reach_problems(rows, lists)
    print("SPECIFICATION TABLE", file=out)
    print(table(cells, load_predictions(build)), file=out)
    unmet_list.print_groups(lists, out, best, inventory)
    problems = verdict(rows, cells, unmet, released, lists) + reach_problems + stray_figures(rows, figures) + \
        interval_problems(cells) + \
        unmet_list.not_built_problems(rows, lists, inventory, root) + \
        unmet_list.fault_problems(lists, inventory, build)
    skipped = [c for c in cells if c.skipped]
    if skipped:
        print(f"\ncells the short form skips (the main job measures them): {len(skipped)}", file=out)
        for c in skipped:
            print(f"  - {c.row.name} {c.corner} {c.view}: {c.skipped}", file=out)
    check_skips = load_short_form_check_skips(spec, rows)
    if check_skips and SHORT_FORM in load_forms(build).values():
        # no cell shows these: said here, where CI's reader sees the skipped cells
        print(f"\ncross-checks the short form does not hold (the main job holds them): {len(check_skips)}",
              file=out)
        for k in check_skips:
            print(f"  - {k['check']} {k['corner']} {k['view']}: {k['why']}", file=out)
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


def release(tag: str, build: Path = BUILD, unmet_path: Path = UNMET, spec: Path = SPEC,
            root: Path = ROOT, out=None) -> int:
    """Tag the repository at root as a release: refused while the unmet group holds a row
    without out_of_reach or either other group holds an entry, and while the spec check of
    this table, list and build fails as a released one."""
    out = sys.stdout if out is None else out
    lists = unmet_list.load(unmet_path)
    plain = lists.plain_unmet()
    if lists.release_blockers():
        print(f"release refused: the unmet list holds {lists.release_blockers()} entries that stop a release: "
              f"{len(plain)} binding rows not met and not shown out of reach {plain}, "
              f"{len(lists.not_built)} not built {[e.name for e in lists.not_built]}, "
              f"{len(lists.faults_not_caught)} faults not caught {sorted(lists.faults_not_caught)}", file=out)
        return 1
    if check(build, spec, unmet_path, released=True, out=out, root=root) != 0:
        print("release refused: the spec check fails", file=out)
        return 1
    if lists.out_of_reach:
        print(f"releasing with {len(lists.out_of_reach)} binding rows out of reach, each listed with its "
              f"best figure: {sorted(lists.out_of_reach)}", file=out)
    subprocess.run(["git", "tag", f"release-{tag}"], cwd=root, check=True)
    print(f"released as release-{tag}", file=out)
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m chopflow.spec")
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("check")
    c.add_argument("--build", type=Path, default=BUILD)
    c.add_argument("--spec", type=Path, default=SPEC, help="the table (a copy, for the checks on copies)")
    c.add_argument("--unmet", type=Path, default=UNMET, help="the unmet list")
    r = sub.add_parser("release")
    r.add_argument("tag")
    args = ap.parse_args(argv)
    if args.cmd == "check":
        return check(args.build, args.spec, args.unmet)
    return release(args.tag)


if __name__ == "__main__":
    sys.exit(main())
