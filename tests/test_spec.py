"""The spec check: misses, the unmet list kept exact, limits that never change, release refusal."""
import io
import json
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from chopflow import spec
from tests.amp_case import write_amp_case

# a figure of the tests' own: one answer, no scatter (chopflow.spec.interval_text)
EXACT = {"exact": "a test's figure"}

CASES = Path(__file__).parent / "cases"


def _rows(**over):
    row = dict(name="gbw_hz", kind="binding", unit="Hz", limit=2e6, compare="min",
               block="amp", corners=["tt", "ss"], views=["schematic"], monte_carlo=False,
               bench="blocks/amp/bench.spice", analysis="synthetic")
    row.update(over)
    return row


def _table(rows, frozen=None) -> dict:
    """A table whose `frozen` holds each row's own limit unless given."""
    return {"rows": rows, "frozen": {r["name"]: r.get("limit") for r in rows} if frozen is None else frozen}


def _write(tmp_path, rows, unmet, figures):
    """A table of block amp, built in a repository of its own (tmp_path/root) with its bench."""
    write_amp_case(tmp_path, _table(rows), {"unmet": [{"name": n, "why": "t"} for n in unmet]}, figures)


def _check(tmp_path, released=False):
    out = io.StringIO()
    rc = spec.check(tmp_path / "build", tmp_path / "spec.yaml", tmp_path / "unmet.yaml", released, out,
                    root=tmp_path / "root")
    return rc, out.getvalue()


def fig(corner, value, name="gbw_hz", unit="Hz"):
    return dict(name=name, corner=corner, view="schematic", value=value, unit=unit, interval=dict(EXACT))


def test_met_row_passes_and_prints_margin(tmp_path):
    _write(tmp_path, [_rows()], [], [fig("tt", 5e6), fig("ss", 4e6)])
    rc, text = _check(tmp_path)
    assert rc == 0, text
    assert "3e+06" in text and "pass" in text


def test_missing_measurement_is_a_miss(tmp_path):
    _write(tmp_path, [_rows()], [], [fig("tt", 5e6)])
    rc, text = _check(tmp_path)
    assert rc == 1
    assert "NOT MEASURED" in text and "gbw_hz misses" in text


def test_failing_corner_is_a_miss(tmp_path):
    _write(tmp_path, [_rows()], [], [fig("tt", 5e6), fig("ss", 1.9e6)])
    rc, text = _check(tmp_path)
    assert rc == 1 and "MISS" in text


def test_unmet_row_listed_passes_and_is_printed(tmp_path):
    _write(tmp_path, [_rows()], ["gbw_hz"], [fig("tt", 5e6)])
    rc, text = _check(tmp_path)
    assert rc == 0, text
    assert "1. binding rows not met or not measured (1)" in text and "- gbw_hz: t" in text


def test_met_row_left_in_unmet_list_fails(tmp_path):
    _write(tmp_path, [_rows()], ["gbw_hz"], [fig("tt", 5e6), fig("ss", 5e6)])
    rc, text = _check(tmp_path)
    assert rc == 1 and "take it off the unmet list" in text


def test_unknown_row_in_unmet_list_fails(tmp_path):
    _write(tmp_path, [_rows()], ["no_such_row"], [fig("tt", 5e6), fig("ss", 5e6)])
    rc, text = _check(tmp_path)
    assert rc == 1 and "not a row of the table" in text


def test_stretch_row_gates_nothing(tmp_path):
    rows = [_rows(), _rows(name="area_mm2", kind="stretch", unit="mm2", limit=0.1, compare="max")]
    _write(tmp_path, rows, [], [fig("tt", 5e6), fig("ss", 5e6), fig("tt", 0.5, "area_mm2", "mm2")])
    rc, text = _check(tmp_path)
    assert rc == 0, text
    assert "MISS" in text and "stretch rows not met" in text


def test_after_release_a_listed_miss_fails(tmp_path):
    _write(tmp_path, [_rows()], ["gbw_hz"], [fig("tt", 5e6)])
    rc, text = _check(tmp_path, released=True)
    assert rc == 1 and "release has been cut" in text


def test_wrong_unit_is_refused(tmp_path):
    _write(tmp_path, [_rows()], [], [fig("tt", 5, unit="MHz"), fig("ss", 5e6)])
    with pytest.raises(spec.SpecError):
        _check(tmp_path)


@pytest.mark.parametrize("limit", [1.5e6, 1.9e6, 2.1e6, 4e6])
def test_a_limit_other_than_the_frozen_one_is_refused_either_way(tmp_path, limit):
    """A limit of the specification never changes: looser or tighter, near or far, a row's
    limit that differs from its frozen value is refused, naming the row."""
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump(_table([_rows(limit=limit)], {"gbw_hz": 2e6})))
    with pytest.raises(spec.SpecError, match="gbw_hz: limit .* differs from the frozen"):
        spec.load_rows(tmp_path / "spec.yaml")


@pytest.mark.parametrize("over", [
    dict(limit=46, name="pm", unit="deg", compare="min"),           # phase margin moved within 10 degrees
    dict(limit=1.5e6, limit_change={"reason": "an engineering reason"}),
])
def test_a_moved_limit_with_a_reason_is_still_refused(tmp_path, over):
    frozen = {over.get("name", "gbw_hz"): 55 if over.get("unit") == "deg" else 2e6}
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump(_table([_rows(**over)], frozen)))
    with pytest.raises(spec.SpecError, match="limit_change|differs from the frozen"):
        spec.load_rows(tmp_path / "spec.yaml")


def test_a_binding_row_without_a_limit_is_refused(tmp_path):
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump(_table([_rows(compare="report", limit=None)])))
    with pytest.raises(spec.SpecError, match="binding row must have a limit"):
        spec.load_rows(tmp_path / "spec.yaml")


def test_project_table_is_valid_and_unmet_rows_are_binding():
    rows = {r.name: r for r in spec.load_rows()}
    for name in ("supply_current_ua", "input_noise_nv_rthz_1khz", "residual_offset_uv", "gbw_hz",
                 "phase_margin_deg", "input_current_noise_pa_rthz_g10"):
        assert rows[name].kind == "binding"
    for name in ("output_ripple_mv", "notch_depth_db", "area_mm2"):
        assert rows[name].kind == "stretch"
    for name in spec.load_unmet():
        assert rows[name].kind == "binding"
    cond = spec.load_conditions()
    for r in rows.values():
        # a row at corners is at all of them or at the typical one; a row of the layout or
        # of a hand-on view has that as its one corner and view
        assert set(r.corners) in ({*cond["corners"]}, {cond["typical_corner"]}) or r.corners == r.views, r.name


def test_release_refused_while_unmet_list_holds_rows(tmp_path, capsys):
    """The project's own list refuses a release; the tag would go to an empty repository in
    tmp, never to the project, were it ever allowed."""
    import subprocess
    assert spec.load_unmet(), "this test assumes rows are still unmet"
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    assert spec.release("test", root=tmp_path) == 1
    assert "release refused" in capsys.readouterr().out
    assert spec.released_tags(tmp_path) == []


def test_step_judging_spares_only_the_rows_the_unmet_list_holds(monkeypatch):
    """A step's miss of a row on the unmet list is recorded in the figure but is no step
    error (the spec check keeps that list exact); a miss of any other binding row is."""
    from chopflow import flow
    rows = [spec.Row("noise_nv", "binding", "nV/rtHz", 20, "max", "amp", ["tt"], ["schematic"], {}),
            spec.Row("gbw_hz", "binding", "Hz", 2e6, "min", "amp", ["tt"], ["schematic"], {})]
    monkeypatch.setattr(flow.spec, "load_rows", lambda: rows)
    monkeypatch.setattr(flow.spec, "load_unmet", lambda: ["noise_nv"])
    figs = [fig("tt", 20.02, name="noise_nv", unit="nV/rtHz"), fig("tt", 1.998e6)]
    judged, misses = flow.judge_figures("amp", figs, "schematic")
    assert [j["pass"] for j in judged] == [False, False]
    assert len(misses) == 1 and misses[0].startswith("gbw_hz tt schematic")
    judged, misses = flow.judge_figures("amp", [fig("tt", 19.98, name="noise_nv", unit="nV/rtHz"),
                                                fig("tt", 2.002e6)], "schematic")
    assert [j["pass"] for j in judged] == [True, True] and misses == []


# ------------------------------------------------------------------ the frozen table

def _frozen_file(tmp_path, rows, frozen):
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump(_table(rows, frozen)))
    return tmp_path / "spec.yaml"


def test_a_limit_that_differs_from_the_frozen_one_is_refused(tmp_path):
    ok = _frozen_file(tmp_path, [_rows()], {"gbw_hz": 2e6})
    spec.load_rows(ok)
    moved = _frozen_file(tmp_path, [_rows(limit=1.9e6)], {"gbw_hz": 2e6})
    with pytest.raises(spec.SpecError, match="gbw_hz: limit 1900000.0 differs from the frozen"):
        spec.load_rows(moved)
    with pytest.raises(spec.SpecError, match="gbw_hz: not in the frozen"):
        spec.load_rows(_frozen_file(tmp_path, [_rows()], {}))
    with pytest.raises(spec.SpecError, match=r"frozen names \['gone'\], which are not rows"):
        spec.load_rows(_frozen_file(tmp_path, [_rows()], {"gbw_hz": 2e6, "gone": 1}))
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump({"rows": [_rows()]}))
    with pytest.raises(spec.SpecError, match="no `frozen` limits"):
        spec.load_rows(tmp_path / "spec.yaml")


def test_a_report_row_is_frozen_at_null(tmp_path):
    report = _rows(name="depth_db", kind="stretch", unit="dB", compare="report", limit=None)
    spec.load_rows(_frozen_file(tmp_path, [_rows(), report], {"gbw_hz": 2e6, "depth_db": None}))
    with pytest.raises(spec.SpecError, match="depth_db: limit None differs from the frozen 30"):
        spec.load_rows(_frozen_file(tmp_path, [_rows(), report], {"gbw_hz": 2e6, "depth_db": 30}))


@pytest.mark.parametrize("key, value", [
    ("former_limit", 2e6),
    ("limit_change", {"reason": "x"}),
    ("milestone", {"status": "confirmed", "reason": "hand analysis section 4"}),
])
def test_a_row_that_carries_a_way_to_move_its_limit_is_refused(tmp_path, key, value):
    """Even with its limit equal to the frozen one: the key itself is refused, by name."""
    with pytest.raises(spec.SpecError, match=f"gbw_hz carries '{key}'.*never changes"):
        spec.load_rows(_frozen_file(tmp_path, [_rows(**{key: value})], {"gbw_hz": 2e6}))


@pytest.mark.parametrize("analysis", ["", "  ", None, ["a list"]])
def test_a_row_without_an_analysis_text_is_refused(tmp_path, analysis):
    with pytest.raises(spec.SpecError, match="analysis"):
        spec.load_rows(_frozen_file(tmp_path, [_rows(analysis=analysis)], {"gbw_hz": 2e6}))


# the specification's limits, a third copy beside the rows and `frozen`: a change made to a
# row and its frozen value together still fails here
SPECIFICATION_LIMITS = {
    "supply_current_ua": 250, "input_noise_nv_rthz_1khz": 20, "residual_offset_uv": 20, "gbw_hz": 2e6,
    "phase_margin_deg": 55, "input_current_noise_pa_rthz_g10": 0.3, "closed_loop_gain_error_pct": 2,
    "output_ripple_mv": 1, "notch_depth_db": None, "area_mm2": 0.1, "input_current_noise_pa_rthz_g1": None,
    "input_current_noise_pa_rthz_g2": None, "input_current_noise_pa_rthz_g5": None,
    "current_noise_tracking_db": 3, "current_noise_gain_rise_db": 0, "current_noise_methods_db": 1.5,
    "current_noise_tracking_1meg_50p_g10_db": None, "current_noise_tracking_10k_g5_db": None,
    "dynamic_input_conductance_us": None, "input_bias_current_pa": 100, "residual_offset_uv_rs100k": 20,
    "xschem_symbol": 0, "lef_on_track_grid": 0, "verilog_a_match_db": 1, "datasheet": 0, "layout_rule_check": 0,
    "bias_current_min_ua": 8, "bias_current_max_ua": 12, "bias_line_sensitivity_pct_per_v": 5,
    "bias_startup_time_us": 20, "bias_supply_current_ua": 40, "bias_area_mm2": 0.01,
    "clock_dead_time_min_ns": 10, "clock_dead_time_max_ns": 50, "clock_overlap_ns": 0,
    "clock_high_time_mismatch_ns": 1, "clock_edge_time_ns": 5, "clock_supply_current_ua": 10,
    "notch_output_ripple_mv": 1, "opamp_rows_missed_with_notch": 0, "subsystem_supply_current_ua": 300,
    "opamp_rows_missed_at_pins": 0,
}


def test_project_table_is_frozen_and_every_row_has_its_analysis():
    """Every row stands in `frozen` with its limit, which is the specification's; each row
    says what its block's hand analysis finds (or that it is not written yet), and the rows
    the op-amp's hand analysis covers cite it."""
    data = yaml.safe_load(spec.SPEC.read_text())
    assert set(data["frozen"]) == {r["name"] for r in data["rows"]}
    assert data["frozen"] == SPECIFICATION_LIMITS
    assert {r["name"]: r.get("limit") for r in data["rows"]} == SPECIFICATION_LIMITS
    for r in data["rows"]:
        assert set(r) <= set(spec.ROW_KEYS) | set(spec.OPTIONAL_ROW_KEYS), r["name"]
        assert isinstance(r["analysis"], str) and r["analysis"].strip(), r["name"]
    for name in ("supply_current_ua", "input_noise_nv_rthz_1khz", "residual_offset_uv", "gbw_hz",
                 "phase_margin_deg", "input_current_noise_pa_rthz_g10", "closed_loop_gain_error_pct",
                 "output_ripple_mv", "notch_depth_db", "area_mm2"):
        row = next(r for r in data["rows"] if r["name"] == name)
        assert row["analysis"].startswith('"Hand analysis of the chopper op-amp", section'), name
    cond = spec.load_conditions()
    assert cond["temperature_c"] == 27
    lo, hi = cond["input_common_mode_v"]["min"], cond["input_common_mode_v"]["max"]
    assert 0 <= lo < hi <= cond["vdd_v"]


def _project_copy(tmp_path, change) -> Path:
    """A copy of spec/spec.yaml with one change applied to its parsed form."""
    data = yaml.safe_load(spec.SPEC.read_text())
    change(data)
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def _row(data, name):
    return next(r for r in data["rows"] if r["name"] == name)


def _check_copy(tmp_path, path):
    """The whole spec check on a copy of the table (an empty build: the table is refused
    before any figure is read)."""
    out = io.StringIO()
    return spec.check(tmp_path / "build", path, spec.UNMET, released=False, out=out)


def test_an_unchanged_copy_of_the_project_table_loads(tmp_path):
    path = _project_copy(tmp_path, lambda data: None)
    assert len(spec.load_rows(path)) == len(spec.load_rows())


@pytest.mark.parametrize("name, compare, factor", [
    ("supply_current_ua", "max", 1.04),        # a max row loosened
    ("supply_current_ua", "max", 0.96),        # and tightened
    ("gbw_hz", "min", 0.95),                   # a min row loosened
    ("gbw_hz", "min", 1.05),                   # and tightened
    ("phase_margin_deg", "min", 54 / 55),      # phase margin, one degree either way
    ("phase_margin_deg", "min", 56 / 55),
])
def test_a_copy_of_the_project_table_with_one_limit_changed_is_refused(tmp_path, name, compare, factor):
    def change(data):
        row = _row(data, name)
        assert row["compare"] == compare
        row["limit"] = row["limit"] * factor
    path = _project_copy(tmp_path, change)
    with pytest.raises(spec.SpecError, match=f"^{name}: limit .* differs from the frozen"):
        spec.load_rows(path)
    with pytest.raises(spec.SpecError, match=f"^{name}: limit"):
        _check_copy(tmp_path, path)


@pytest.mark.parametrize("change, phrase", [
    (lambda d: d["frozen"].pop("clock_overlap_ns"), "clock_overlap_ns: not in the frozen"),
    (lambda d: d["frozen"].update(gbw_hz_typo=2e6), "frozen names ['gbw_hz_typo'], which are not rows"),
    (lambda d: _row(d, "residual_offset_uv").update(former_limit=20), "residual_offset_uv carries 'former_limit'"),
    (lambda d: _row(d, "residual_offset_uv").update(limit_change={"reason": "x"}),
     "residual_offset_uv carries 'limit_change'"),
    (lambda d: _row(d, "bias_current_min_ua").update(milestone={"status": "starting", "reason": "x"}),
     "bias_current_min_ua carries 'milestone'"),
    (lambda d: d.pop("frozen"), "no `frozen` limits"),
])
def test_a_copy_of_the_project_table_broken_one_way_is_refused(tmp_path, change, phrase):
    path = _project_copy(tmp_path, change)
    with pytest.raises(spec.SpecError) as e:
        spec.load_rows(path)
    assert phrase in str(e.value)
    with pytest.raises(spec.SpecError):
        _check_copy(tmp_path, path)


def test_the_spec_check_on_the_command_line_exits_1_on_a_changed_limit(tmp_path):
    """`python -m chopflow.spec check` on a copy with one limit changed stops with the error
    (exit status 1), naming the row; the unchanged copy gets past the table."""
    def run(path):
        return subprocess.run([sys.executable, "-m", "chopflow.spec", "check", "--spec", str(path),
                               "--build", str(tmp_path / "build")], capture_output=True, text=True, cwd=spec.ROOT)
    moved = run(_project_copy(tmp_path, lambda d: _row(d, "residual_offset_uv").update(limit=21)))
    assert moved.returncode == 1, moved.stdout + moved.stderr
    assert "residual_offset_uv: limit 21 differs from the frozen 20" in moved.stderr
    assert "SPECIFICATION TABLE" not in moved.stdout
    unchanged = run(_project_copy(tmp_path, lambda d: None))
    # an empty build: every binding row is NOT MEASURED, so the check fails, but past the table
    assert "SPECIFICATION TABLE" in unchanged.stdout and "differs from the frozen" not in unchanged.stderr


def test_conditions_refuse_a_short_monte_carlo_longer_than_the_long(tmp_path):
    data = yaml.safe_load(spec.SPEC.read_text())
    data["conditions"]["monte_carlo_runs_short"] = data["conditions"]["monte_carlo_runs"] + 1
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump(data))
    with pytest.raises(spec.SpecError):
        spec.load_conditions(tmp_path / "spec.yaml")
    del data["conditions"]["temperature_c"]
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump(data))
    with pytest.raises(spec.SpecError, match="temperature_c"):
        spec.load_conditions(tmp_path / "spec.yaml")


def test_faults_not_caught_are_printed_and_block_a_release(tmp_path):
    _write(tmp_path, [_rows()], [], [fig("tt", 5e6), fig("ss", 5e6)])
    data = yaml.safe_load((tmp_path / "spec.yaml").read_text())
    data["planted_faults"] = [{"name": "wide_switch", "block": "amp", "caught_by": "gbw_hz", "what": "x"}]
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump(data))
    (tmp_path / "unmet.yaml").write_text(yaml.safe_dump({"unmet": [], "faults_not_caught": [
        {"name": "wide_switch", "why": "the healthy block misses the row"}]}))
    rc, text = _check(tmp_path)
    assert rc == 0 and "3. faults_not_caught (1)" in text and "wide_switch" in text, text
    rc, text = _check(tmp_path, released=True)
    assert rc == 1 and "every planted fault must be caught" in text
    (tmp_path / "unmet.yaml").write_text(yaml.safe_dump({"faults_not_caught": [{"name": "x", "why": ""}]}))
    with pytest.raises(spec.SpecError):
        spec.load_faults_not_caught(tmp_path / "unmet.yaml")


@pytest.mark.parametrize("key", ["monte_carlo", "bench", "analysis"])
def test_a_row_without_its_monte_carlo_flag_bench_or_analysis_is_refused(tmp_path, key):
    row = _rows()
    del row[key]
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump(_table([row])))
    with pytest.raises(spec.SpecError, match=key):
        spec.load_rows(tmp_path / "spec.yaml")


@pytest.mark.parametrize("judged, ok", [(["gbw_hz"], True), (["area"], False), (["no_row"], False)])
def test_rows_judged_names_binding_rows_of_the_table(tmp_path, judged, ok):
    rows = [_rows(), _rows(name="area", kind="stretch"),
            _rows(name="rows_missed", unit="rows", limit=0, compare="max", rows_judged=judged)]
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump(_table(rows)))
    if ok:
        spec.load_rows(tmp_path / "spec.yaml")
    else:
        with pytest.raises(spec.SpecError, match="rows_judged"):
            spec.load_rows(tmp_path / "spec.yaml")


# ------------------------------------------------------------------ cells CI's short form skips

def _write_form(tmp_path, form, skips, figures, unmet=()):
    _write(tmp_path, [_rows()], list(unmet), figures)
    data = yaml.safe_load((tmp_path / "spec.yaml").read_text())
    data["short_form_skips"] = skips
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump(data))
    s = tmp_path / "build" / "amp" / "signoff.json"
    s.write_text(json.dumps(dict(json.loads(s.read_text()), form=form)))


SKIP_SS = [dict(rows=["gbw_hz"], corners=["ss"], views=["schematic"], why="ss costs too much in CI")]


def test_a_skipped_cell_of_the_short_form_is_printed_with_its_reason_and_not_a_miss(tmp_path):
    _write_form(tmp_path, "short", SKIP_SS, [fig("tt", 5e6)])
    rc, text = _check(tmp_path)
    assert rc == 0, text
    assert "SKIPPED in the short form: ss costs too much in CI" in text
    assert "cells the short form skips" in text


def test_the_long_form_skips_nothing(tmp_path):
    _write_form(tmp_path, "long", SKIP_SS, [fig("tt", 5e6)])
    rc, text = _check(tmp_path)
    assert rc == 1 and "NOT MEASURED" in text and "SKIPPED" not in text


@pytest.mark.parametrize("tt, ok", [(2.01e6, True), (1.99e6, False)])
def test_a_short_form_row_is_still_judged_on_the_cells_it_measures(tmp_path, tt, ok):
    _write_form(tmp_path, "short", SKIP_SS, [fig("tt", tt)])
    rc, text = _check(tmp_path)
    assert (rc == 0) is ok, text


def test_a_skipped_cell_that_was_measured_anyway_is_judged(tmp_path):
    _write_form(tmp_path, "short", SKIP_SS, [fig("tt", 5e6), fig("ss", 1.9e6)])
    rc, text = _check(tmp_path)
    assert rc == 1 and "MISS" in text


def test_a_row_whose_every_cell_is_skipped_is_not_met(tmp_path):
    skip = [dict(rows=["gbw_hz"], corners=["tt", "ss"], views=["schematic"], why="none in CI")]
    _write_form(tmp_path, "short", skip, [])
    rc, text = _check(tmp_path)
    assert rc == 1 and "gbw_hz misses" in text


@pytest.mark.parametrize("entry", [
    dict(rows=["gbw_hz"], corners=["ss"], views=["schematic"]),                   # no reason
    dict(rows=["nokit_row"], corners=["ss"], views=["schematic"], why="x"),       # no such row
    dict(rows=["gbw_hz"], corners=["ff"], views=["schematic"], why="x"),          # no such cell
    dict(rows=["gbw_hz"], corners=["ss"], views=[], why="x"),                     # no view
    dict(corners=["ss"], views=["schematic"], why="x"),                           # names nothing
    dict(rows=[], checks=[], corners=["ss"], views=["schematic"], why="x"),       # names nothing
    dict(row=["gbw_hz"], corners=["ss"], views=["schematic"], why="x"),           # a key misspelt
    dict(checks=["gbw_against_x"], corners=["ff"], views=["schematic"], why="x"), # a corner no row has
    dict(checks=["gbw_against_x"], corners=["ss"], views=["layout"], why="x"),    # a view no row has
    dict(checks=["gbw_against_x"], corners=["ss"], views=[], why="x"),            # no view
    dict(checks=["gbw_against_x"], corners=["ss"], views=["schematic"]),          # no reason
    dict(checks=[" "], corners=["ss"], views=["schematic"], why="x"),             # no name
])
def test_a_bad_skip_entry_is_refused(tmp_path, entry):
    _write_form(tmp_path, "short", [entry], [fig("tt", 5e6)])
    with pytest.raises(spec.SpecError):
        _check(tmp_path)


def test_the_project_tables_skips_name_only_cells_of_the_rows():
    skips = spec.load_short_form_skips()
    assert skips and all(s["why"] for s in skips)


CHECK_SKIP = [dict(checks=["gbw_against_x"], corners=["ss"], views=["schematic"], why="x runs at tt in CI")]


def test_a_cross_check_the_short_form_leaves_is_printed_and_skips_no_cell(tmp_path):
    _write_form(tmp_path, "short", CHECK_SKIP, [fig("tt", 5e6)])
    assert spec.load_short_form_check_skips(tmp_path / "spec.yaml") == [
        dict(check="gbw_against_x", corner="ss", view="schematic", why="x runs at tt in CI")]
    assert spec.load_short_form_skips(tmp_path / "spec.yaml") == []
    rc, text = _check(tmp_path)
    # the ss cell is not measured and no row's skip names it: a miss, whatever the check says
    assert rc == 1 and "SKIPPED" not in text, text
    assert "cross-checks the short form does not hold" in text and "gbw_against_x ss schematic: x runs at tt" in text


def test_the_long_form_prints_no_cross_check_left(tmp_path):
    _write_form(tmp_path, "long", CHECK_SKIP, [fig("tt", 5e6), fig("ss", 5e6)])
    rc, text = _check(tmp_path)
    assert rc == 0 and "cross-checks the short form" not in text, text


def test_the_project_tables_cross_check_skips_have_reasons_and_cells():
    skips = spec.load_short_form_check_skips()
    assert all(s["why"] and s["corner"] and s["view"] for s in skips)


# ------------------------------------------------------------------ each figure's interval

SCATTERS = dict(lo=-0.8, hi=0.6, unit="dB", how="a test's estimator")


@pytest.mark.parametrize("where", ["tt", "ss"])
@pytest.mark.parametrize("interval", [None, {}, {"exact": ""}, {"exact": "x", "lo": -1.0},
                                      dict(SCATTERS, lo=0.1), dict(SCATTERS, hi=-0.1), dict(SCATTERS, lo=float("nan")),
                                      dict(SCATTERS, unit=""), {"lo": -1.0, "hi": 1.0}, "-1/+1 dB"])
def test_a_figure_whose_interval_is_missing_or_unreadable_fails_the_check_one_cell_alone(tmp_path, where, interval):
    """Every measured cell states its figure's 95 % interval beside it: one cell alone without
    one, or with one that cannot be read, fails the check and is printed NOT STATED; its
    neighbour's is printed."""
    figs = [fig("tt", 5e6), fig("ss", 4e6)]
    bad = next(f for f in figs if f["corner"] == where)
    if interval is None:
        del bad["interval"]
    else:
        bad["interval"] = interval
    _write(tmp_path, [_rows()], [], figs)
    rc, text = _check(tmp_path)
    assert rc == 1 and f"gbw_hz {where} schematic: interval" in text, text
    table = [ln for ln in text.splitlines() if ln.startswith("gbw_hz ")]
    assert len(table) == 2 and sum("NOT STATED" in ln for ln in table) == 1 and sum(" exact " in ln for ln in table) == 1


@pytest.mark.parametrize("interval, shown", [(dict(SCATTERS), "-0.8/+0.6 dB"), ({"exact": "an .ac"}, "exact"),
                                             (dict(lo=0.0, hi=0.0, unit="uV"), "+0/+0 uV")])
def test_a_stated_interval_is_printed_beside_its_figure(tmp_path, interval, shown):
    _write(tmp_path, [_rows()], [], [dict(fig("tt", 5e6), interval=interval), fig("ss", 4e6)])
    rc, text = _check(tmp_path)
    assert rc == 0, text
    line = next(ln for ln in text.splitlines() if ln.startswith("gbw_hz") and " tt " in ln)
    assert shown in line
