"""Every row of spec/spec.yaml judged at its edge: a figure 0.1 % inside the limit passes,
0.1 % outside misses, on both gates that judge figures (the spec check of CI and the
flow step's own judgement), for max and min rows alike; a stretch row's miss gates
nothing; a report row is printed, never judged. Run on the project's own table, so a
row added later brings its edges with it."""
import io
import json

import pytest
import yaml

from chopflow import flow, spec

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
    return [dict(name=r.name, corner=c, view=v, unit=r.unit, value=values.get(r.name, comfortable_value(r)))
            for r in rows for v in r.views for c in r.corners]


def run_check(tmp_path, figures):
    """The spec check on the project's table, an empty unmet list, and these figures."""
    build = tmp_path / "build"
    by_block = {}
    for f in figures:
        by_block.setdefault(next(r.block for r in ROWS if r.name == f["name"]), []).append(f)
    for block, figs in by_block.items():
        (build / block).mkdir(parents=True, exist_ok=True)
        (build / block / "signoff.json").write_text(json.dumps({"block": block, "figures": figs}))
    unmet = tmp_path / "unmet.yaml"
    unmet.write_text(yaml.safe_dump(every_row_met_lists()))
    out = io.StringIO()
    rc = spec.check(build, spec.SPEC, unmet, released=False, out=out)
    return rc, out.getvalue()


def every_row_met_lists() -> dict:
    """The project's unmet list as it would stand with every row met: no binding row in the
    first group; the not-built group as it is (it follows the repository, not the figures);
    every planted fault listed, since these checks write no fault records."""
    data = yaml.safe_load(spec.UNMET.read_text())
    inventory = yaml.safe_load(spec.SPEC.read_text())["planted_faults"]
    return {"unmet": [], "not_built": data["not_built"],
            "faults_not_caught": [{"name": f["name"], "why": "no record in this check"} for f in inventory]}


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
    cell = dict(name=row.name, corner=row.corners[0], view=row.views[0], unit=row.unit)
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
