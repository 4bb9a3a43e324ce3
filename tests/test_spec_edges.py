"""Every row of spec/spec.yaml judged at its edge: a figure 0.1 % inside the limit passes,
0.1 % outside misses, on both gates that judge figures (the spec check of CI and the
flow step's own judgement), for max and min rows alike; a stretch row's miss gates
nothing; a report row is printed, never judged. Run on the project's own table, so a
row added later brings its edges with it."""
import functools
import io
import json

import pytest
import yaml

from chopflow import flow, spec
from tests.amp_case import write_amp_case

# a figure of the tests' own: one answer, no scatter (chopflow.spec.interval_text)
EXACT = {"exact": "a test's figure"}

EDGE = 1e-3                    # 0.1 % of the limit; of the row's unit where the limit is 0
PM_EDGE_DEG = 0.01             # phase margin: also 0.01 degree either side, in the row's unit
# a count (errors, violations, rows missed): at the limit passes, one more misses, and there
# is nothing inside a limit of 0
COUNT_UNITS = {"errors", "violations", "rows"}
ROWS = spec.load_rows()
LIMITED = [r for r in ROWS if r.compare != "report"]
REPORTED = [r for r in ROWS if r.compare == "report"]


def edge_value(row: spec.Row, inside: bool, rel: float = EDGE) -> float:
    """The limit moved by `rel` of itself (of the unit, for a limit of 0) into (inside) or
    out of the passing side; a count moves by one, and a count's inside is its limit."""
    toward_pass = -1.0 if row.compare == "max" else 1.0
    if row.unit in COUNT_UNITS:
        return float(row.limit) if inside else row.limit - toward_pass
    step = rel * abs(row.limit) if row.limit else rel
    return row.limit + (toward_pass if inside else -toward_pass) * step


def comfortable_value(row: spec.Row) -> float:
    """Well inside the limit (or any number for a report row)."""
    if row.compare == "report":
        return 1.0
    return edge_value(row, inside=True, rel=0.5)


def figures_for(rows, values: dict) -> list:
    """A figure for every cell of every row: values[name] where given, else a comfortable one."""
    return [dict(name=r.name, corner=c, view=v, unit=r.unit, interval=dict(EXACT), value=values.get(r.name, comfortable_value(r)))
            for r in rows for v in r.views for c in r.corners]


def run_check(tmp_path, figures, listed=()):
    """The spec check on the project's table, these figures, and an unmet list that holds
    these binding rows alone."""
    build = tmp_path / "build"
    by_block = {}
    for f in figures:
        by_block.setdefault(next(r.block for r in ROWS if r.name == f["name"]), []).append(f)
    for block, figs in by_block.items():
        (build / block).mkdir(parents=True, exist_ok=True)
        (build / block / "signoff.json").write_text(json.dumps({"block": block, "figures": figs}))
    unmet = tmp_path / "unmet.yaml"
    lists = every_row_met_lists()
    lists["unmet"] = [{"name": n, "why": "listed by the test"} for n in listed]
    unmet.write_text(yaml.safe_dump(lists))
    out = io.StringIO()
    rc = spec.check(build, spec.SPEC, unmet, released=False, out=out)
    return rc, out.getvalue()


@functools.lru_cache(maxsize=1)
def _every_row_met_lists() -> str:
    data = yaml.safe_load(spec.UNMET.read_text())
    inventory = yaml.safe_load(spec.SPEC.read_text())["planted_faults"]
    return json.dumps({"unmet": [], "not_built": data["not_built"],
                       "faults_not_caught": [dict({"name": f["name"], "why": "no record in this check"},
                                                  **({"kind": f["kind"]} if "kind" in f else {}))
                                             for f in inventory]})


def every_row_met_lists() -> dict:
    """The project's unmet list as it would stand with every row met: no binding row in the
    first group; the not-built group as it is (it follows the repository, not the figures);
    every planted fault listed, since these checks write no fault records. Read once, a
    fresh copy each call."""
    return json.loads(_every_row_met_lists())


def statuses(text: str, name: str) -> set:
    return {line.split()[-1] for line in text.splitlines() if line.startswith(name + " ")}


def test_every_row_is_covered():
    assert LIMITED and REPORTED
    assert {r.compare for r in LIMITED} == {"max", "min"}
    assert {r.kind for r in LIMITED} == {"binding", "stretch"}


@pytest.mark.parametrize("row", LIMITED, ids=lambda r: r.name)
def test_row_passes_at_and_just_inside_its_limit_and_misses_just_outside(tmp_path, row):
    inside, outside = edge_value(row, True), edge_value(row, False)
    assert row.passes(inside) and row.passes(row.limit) and not row.passes(outside)
    rc, text = run_check(tmp_path / "inside", figures_for(ROWS, {row.name: inside}))
    assert rc == 0, text
    assert statuses(text, row.name) == {"pass"}, text
    rc, text = run_check(tmp_path / "at", figures_for(ROWS, {row.name: row.limit}))
    assert rc == 0 and statuses(text, row.name) == {"pass"}, text
    rc, text = run_check(tmp_path / "outside", figures_for(ROWS, {row.name: outside}))
    assert statuses(text, row.name) == {"MISS"}, text
    if row.kind == "binding":
        assert rc == 1 and f"binding row {row.name} misses" in text, text
    else:
        # a stretch row's miss is printed and gates nothing
        assert rc == 0 and "stretch rows not met" in text and row.name in text, text


@pytest.mark.parametrize("row", [r for r in LIMITED if r.unit == "deg"], ids=lambda r: r.name)
def test_phase_margin_edge_in_degrees(tmp_path, row):
    toward_pass = -1.0 if row.compare == "max" else 1.0
    inside, outside = row.limit + toward_pass * PM_EDGE_DEG, row.limit - toward_pass * PM_EDGE_DEG
    rc, text = run_check(tmp_path / "inside", figures_for(ROWS, {row.name: inside}))
    assert rc == 0 and statuses(text, row.name) == {"pass"}, text
    rc, text = run_check(tmp_path / "outside", figures_for(ROWS, {row.name: outside}))
    assert rc == 1 and statuses(text, row.name) == {"MISS"}, text


@pytest.mark.parametrize("row", REPORTED, ids=lambda r: r.name)
def test_report_row_gates_nothing(tmp_path, row):
    for value in (-1e9, 0.0, 1e9):
        rc, text = run_check(tmp_path / f"v{value:g}", figures_for(ROWS, {row.name: value}))
        assert rc == 0, text
        assert statuses(text, row.name) == {"reported"}, text
        assert row.passes(value)


def test_one_corner_just_outside_is_a_miss_of_the_row(tmp_path):
    """The row misses when a single cell is past its limit (min and max rows)."""
    for row in [r for r in LIMITED if r.kind == "binding"]:
        figs = figures_for(ROWS, {row.name: edge_value(row, True)})
        cell = next(f for f in figs if f["name"] == row.name and f["corner"] == row.corners[-1])
        cell["value"] = edge_value(row, False)
        rc, text = run_check(tmp_path / row.name, figs)
        assert rc == 1 and f"binding row {row.name} misses" in text, text


@pytest.mark.parametrize("row", LIMITED + REPORTED, ids=lambda r: r.name)
def test_the_flow_step_judges_the_same_edges(monkeypatch, row):
    """chopflow.flow.judge_figures (a step's own pass and its errors) on the same edges:
    a binding row's miss is a step error, a stretch row's miss is recorded and no error,
    a report row is never judged."""
    monkeypatch.setattr(flow.spec, "load_unmet", lambda: [])
    cell = dict(name=row.name, corner=row.corners[0], view=row.views[0], unit=row.unit, interval=dict(EXACT))
    if row.compare == "report":
        judged, misses = flow.judge_figures(row.block, [dict(cell, value=1e9)], row.views[0])
        assert judged[0]["pass"] is None and misses == []
        return
    judged, misses = flow.judge_figures(row.block, [dict(cell, value=edge_value(row, True))], row.views[0])
    assert judged[0]["pass"] is True and judged[0]["limit"] == row.limit and misses == []
    judged, misses = flow.judge_figures(row.block, [dict(cell, value=edge_value(row, False))], row.views[0])
    assert judged[0]["pass"] is False
    assert len(misses) == (1 if row.kind == "binding" else 0), misses


def test_a_figure_at_a_cell_the_table_does_not_name_fails_the_check(tmp_path):
    """Coverage both ways: a missing cell is NOT MEASURED (a miss); an extra one (a corner
    or view the row does not name) fails the check too."""
    row = next(r for r in LIMITED if r.kind == "binding")
    figs = figures_for(ROWS, {})
    rc, text = run_check(tmp_path / "exact", figs)
    assert rc == 0, text
    extra = dict(next(f for f in figs if f["name"] == row.name), corner="sf")
    rc, text = run_check(tmp_path / "extra_corner", figs + [extra])
    assert rc == 1 and "a cell the table does not name" in text, text
    layout_row = next(r for r in ROWS if r.views == ["layout"])
    extra = dict(next(f for f in figs if f["name"] == layout_row.name), view="extracted")
    rc, text = run_check(tmp_path / "extra_view", figs + [extra])
    assert rc == 1 and "a cell the table does not name" in text, text
    fewer = [f for f in figs if not (f["name"] == row.name and f["corner"] == row.corners[0])]
    rc, text = run_check(tmp_path / "fewer", fewer)
    assert rc == 1 and "NOT MEASURED" in text, text


# ------------------------------------------------------------------ one cell alone, each term of the verdict
# Every cell of every row measured and comfortably passing, then ONE cell of one row moved:
# just past its limit, just inside it (the healthy neighbour), or not measured at all. The
# cell is an extracted one where the row has that view (the view a layout change moves), at
# the row's last corner.

BINDING = [r for r in LIMITED if r.kind == "binding"]
STRETCH = [r for r in LIMITED if r.kind == "stretch"]


def one_cell(row: spec.Row) -> tuple:
    view = "extracted" if "extracted" in row.views else row.views[-1]
    return row.corners[-1], view


def with_one_cell(row: spec.Row, value) -> list:
    """figures_for the whole table, the row's one cell at value (None: that cell left out)."""
    corner, view = one_cell(row)
    figs = figures_for(ROWS, {})
    cell = next(f for f in figs if (f["name"], f["corner"], f["view"]) == (row.name, corner, view))
    if value is None:
        figs.remove(cell)
    else:
        cell["value"] = value
    return figs


def cell_status(text: str, row: spec.Row, corner: str, view: str) -> str:
    """The status column of one cell's line in the printed table."""
    for line in text.splitlines():
        words = line.split()
        if words[:4] == [row.name, row.kind, corner, view]:
            return "NOT MEASURED" if line.endswith("NOT MEASURED") else words[-1]
    raise AssertionError(f"no line for {row.name} {corner} {view}")


def other_statuses(text: str, row: spec.Row) -> set:
    corner, view = one_cell(row)
    return {cell_status(text, row, c, v) for v in row.views for c in row.corners if (c, v) != (corner, view)}


def stretch_line(text: str) -> str:
    return next((line for line in text.splitlines() if line.startswith("stretch rows not met")), "")


def test_the_single_cell_rows_cover_both_sides_and_the_extracted_view():
    assert {r.compare for r in BINDING} == {"max", "min"}
    assert {r.compare for r in BINDING if "extracted" in r.views} == {"max", "min"}
    assert STRETCH


@pytest.mark.parametrize("row", BINDING, ids=lambda r: r.name)
def test_one_cell_alone_past_its_limit_misses_the_row_and_its_neighbour_passes(tmp_path, row):
    """(a) A binding row not in the unmet list fails the check on one cell just past its limit
    (a max row above, a min row below) while every other cell passes; the same cell just
    inside passes. The verdict's other term: listed in the unmet list, the miss passes the
    check, and the healthy row listed there fails it (take it off)."""
    corner, view = one_cell(row)
    rc, text = run_check(tmp_path / "outside", with_one_cell(row, edge_value(row, False)))
    assert cell_status(text, row, corner, view) == "MISS", text
    assert other_statuses(text, row) <= {"pass"}, text
    assert rc == 1 and f"binding row {row.name} misses and is not in the unmet list" in text, text
    rc, text = run_check(tmp_path / "inside", with_one_cell(row, edge_value(row, True)))
    assert rc == 0 and cell_status(text, row, corner, view) == "pass", text
    rc, text = run_check(tmp_path / "outside_listed", with_one_cell(row, edge_value(row, False)), listed=[row.name])
    assert rc == 0 and cell_status(text, row, corner, view) == "MISS", text
    rc, text = run_check(tmp_path / "inside_listed", with_one_cell(row, edge_value(row, True)), listed=[row.name])
    assert rc == 1 and f"row {row.name} is met now: take it off the unmet list" in text, text


@pytest.mark.parametrize("row", BINDING, ids=lambda r: r.name)
def test_one_cell_alone_not_measured_misses_the_row_and_its_neighbour_passes(tmp_path, row):
    """(b) One cell without its figure is a miss of the row (never a pass or a skip); with
    the figure there, just inside the limit, the row passes. Listed, the unmeasured row
    passes the check."""
    corner, view = one_cell(row)
    rc, text = run_check(tmp_path / "absent", with_one_cell(row, None))
    assert cell_status(text, row, corner, view) == "NOT MEASURED", text
    assert other_statuses(text, row) <= {"pass"}, text
    assert rc == 1 and f"binding row {row.name} misses and is not in the unmet list" in text, text
    rc, text = run_check(tmp_path / "present", with_one_cell(row, edge_value(row, True)))
    assert rc == 0 and cell_status(text, row, corner, view) == "pass", text
    rc, text = run_check(tmp_path / "absent_listed", with_one_cell(row, None), listed=[row.name])
    assert rc == 0, text


@pytest.mark.parametrize("row", STRETCH, ids=lambda r: r.name)
@pytest.mark.parametrize("value", ["outside", "absent"])
def test_one_stretch_cell_alone_is_printed_and_gates_nothing(tmp_path, row, value):
    """(c) One cell of a stretch row past its limit, or not measured, stands among the stretch
    rows not met, by name, and the check passes; the healthy neighbour prints nothing there."""
    corner, view = one_cell(row)
    rc, text = run_check(tmp_path / value, with_one_cell(row, None if value == "absent" else edge_value(row, False)))
    assert rc == 0, text
    assert cell_status(text, row, corner, view) == ("NOT MEASURED" if value == "absent" else "MISS"), text
    assert stretch_line(text).endswith(f"['{row.name}']"), text
    rc, text = run_check(tmp_path / "inside", with_one_cell(row, edge_value(row, True)))
    assert rc == 0 and cell_status(text, row, corner, view) == "pass", text
    assert stretch_line(text) == "", text


# The project's stretch rows are all max rows; a min stretch row, on a table of its own
# (block amp, its bench in a repository of its own), shows the other side.

def _stretch_case(tmp_path, values: dict) -> tuple:
    rows = [dict(name=n, kind="stretch", unit="u", limit=10.0, compare=c, block="amp", corners=["tt", "ss"],
                 views=["schematic", "extracted"], monte_carlo=False, bench="blocks/amp/bench.spice",
                 analysis="synthetic") for n, c in (("stretch_max_u", "max"), ("stretch_min_u", "min"))]
    figs = [dict(name=r["name"], corner=c, view=v, unit="u", interval=dict(EXACT), value=values.get((r["name"], c, v), 10.0))
            for r in rows for v in r["views"] for c in r["corners"]]
    write_amp_case(tmp_path, {"rows": rows, "frozen": {r["name"]: 10.0 for r in rows}}, {"unmet": []}, figs)
    out = io.StringIO()
    rc = spec.check(tmp_path / "build", tmp_path / "spec.yaml", tmp_path / "unmet.yaml", False, out,
                    root=tmp_path / "root")
    return rc, out.getvalue()


@pytest.mark.parametrize("name, outside, inside", [("stretch_max_u", 10.01, 9.99), ("stretch_min_u", 9.99, 10.01)])
def test_one_stretch_cell_past_either_side_is_printed_and_gates_nothing(tmp_path, name, outside, inside):
    cell = (name, "ss", "extracted")
    rc, text = _stretch_case(tmp_path / "outside", {cell: outside})
    assert rc == 0 and stretch_line(text).endswith(f"['{name}']"), text
    rc, text = _stretch_case(tmp_path / "inside", {cell: inside})
    assert rc == 0 and stretch_line(text) == "", text
