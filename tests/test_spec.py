"""The spec check: misses, the unmet list kept exact, limit changes, release refusal."""
import io
import json
from pathlib import Path

import pytest
import yaml

from chopflow import spec

CASES = Path(__file__).parent / "cases"


def _rows(**over):
    row = dict(name="gbw_hz", kind="binding", unit="Hz", brief=2e6, limit=2e6, compare="min",
               block="amp", corners=["tt", "ss"], views=["schematic"], monte_carlo=False,
               bench="blocks/amp/bench.spice")
    row.update(over)
    return row


def _write(tmp_path, rows, unmet, figures):
    """A table of block amp, built in a repository of its own (tmp_path/root) with its bench."""
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump({"rows": rows}))
    (tmp_path / "unmet.yaml").write_text(yaml.safe_dump({"unmet": [{"name": n, "why": "t"} for n in unmet]}))
    (tmp_path / "build" / "amp").mkdir(parents=True)
    (tmp_path / "build" / "amp" / "signoff.json").write_text(json.dumps({"block": "amp", "figures": figures}))
    (tmp_path / "root" / "blocks" / "amp").mkdir(parents=True)
    (tmp_path / "root" / "Makefile").write_text("BLOCKS := amp\n")
    (tmp_path / "root" / "blocks" / "amp" / "Makefile").write_text("signoff: ; true\n")
    (tmp_path / "root" / "blocks" / "amp" / "bench.spice").write_text("* bench\n.end\n")


def _check(tmp_path, released=False):
    out = io.StringIO()
    rc = spec.check(tmp_path / "build", tmp_path / "spec.yaml", tmp_path / "unmet.yaml", released, out,
                    root=tmp_path / "root")
    return rc, out.getvalue()


def fig(corner, value, name="gbw_hz", unit="Hz"):
    return dict(name=name, corner=corner, view="schematic", value=value, unit=unit)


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
    rows = [_rows(), _rows(name="area_mm2", kind="stretch", unit="mm2", brief=0.1, limit=0.1, compare="max")]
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


@pytest.mark.parametrize("over,ok", [
    (dict(limit=1.5e6), False),                                            # no written reason
    (dict(limit=1.5e6, limit_change={"reason": "x"}), True),
    (dict(limit=0.9e6, limit_change={"reason": "x"}), False),              # more than a factor 2
    (dict(name="pm", unit="deg", brief=55, limit=46, compare="min", limit_change={"reason": "x"}), True),
    (dict(name="pm", unit="deg", brief=55, limit=44, compare="min", limit_change={"reason": "x"}), False),
    (dict(kind="binding", compare="report", limit=None), False),
])
def test_limit_rules(tmp_path, over, ok):
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump({"rows": [_rows(**over)]}))
    if ok:
        spec.load_rows(tmp_path / "spec.yaml")
    else:
        with pytest.raises(spec.SpecError):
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


def test_release_refused_while_unmet_list_holds_rows(capsys):
    assert spec.load_unmet(), "this test assumes rows are still unmet"
    assert spec.release("test") == 1
    assert "release refused" in capsys.readouterr().out


def test_step_judging_spares_only_the_rows_the_unmet_list_holds(monkeypatch):
    """A step's miss of a row on the unmet list is recorded in the figure but is no step
    error (the spec check keeps that list exact); a miss of any other binding row is."""
    from chopflow import flow
    rows = [spec.Row("noise_nv", "binding", "nV/rtHz", 20, 20, "max", "amp", ["tt"], ["schematic"], {}),
            spec.Row("gbw_hz", "binding", "Hz", 2e6, 2e6, "min", "amp", ["tt"], ["schematic"], {})]
    monkeypatch.setattr(flow.spec, "load_rows", lambda: rows)
    monkeypatch.setattr(flow.spec, "load_unmet", lambda: ["noise_nv"])
    figs = [fig("tt", 20.02, name="noise_nv", unit="nV/rtHz"), fig("tt", 1.998e6)]
    judged, misses = flow.judge_figures("amp", figs, "schematic")
    assert [j["pass"] for j in judged] == [False, False]
    assert len(misses) == 1 and misses[0].startswith("gbw_hz tt schematic")
    judged, misses = flow.judge_figures("amp", [fig("tt", 19.98, name="noise_nv", unit="nV/rtHz"),
                                                fig("tt", 2.002e6)], "schematic")
    assert [j["pass"] for j in judged] == [True, True] and misses == []


# ------------------------------------------------------------------ milestone 1: the frozen table

def _frozen_file(tmp_path, rows, frozen):
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump({"rows": rows, "frozen": frozen}))
    return tmp_path / "spec.yaml"


def test_a_limit_that_differs_from_the_frozen_one_is_refused(tmp_path):
    ok = _frozen_file(tmp_path, [_rows()], {"gbw_hz": 2e6})
    spec.load_rows(ok)
    moved = _frozen_file(tmp_path, [_rows(limit=1.9e6, limit_change={"reason": "x"})], {"gbw_hz": 2e6})
    with pytest.raises(spec.SpecError, match="frozen"):
        spec.load_rows(moved)
    with pytest.raises(spec.SpecError, match="not in the frozen"):
        spec.load_rows(_frozen_file(tmp_path, [_rows()], {}))
    with pytest.raises(spec.SpecError, match="not rows"):
        spec.load_rows(_frozen_file(tmp_path, [_rows()], {"gbw_hz": 2e6, "gone": 1}))


@pytest.mark.parametrize("milestone, ok", [
    ({"status": "confirmed", "reason": "hand analysis section 4"}, True),
    ({"status": "confirmed", "reason": " "}, False),
    ({"status": "maybe", "reason": "x"}, False),
    ({"reason": "x"}, False),
])
def test_milestone_needs_a_status_and_a_reason(tmp_path, milestone, ok):
    path = _frozen_file(tmp_path, [_rows(milestone=milestone)], {"gbw_hz": 2e6})
    if ok:
        spec.load_rows(path)
    else:
        with pytest.raises(spec.SpecError):
            spec.load_rows(path)


def test_a_moved_limit_is_a_revised_row(tmp_path):
    row = _rows(limit=1.5e6, limit_change={"reason": "x"}, milestone={"status": "confirmed", "reason": "x"})
    with pytest.raises(spec.SpecError, match="revised"):
        spec.load_rows(_frozen_file(tmp_path, [row], {"gbw_hz": 1.5e6}))


def test_project_table_is_frozen_and_every_row_was_reviewed():
    """Milestone 1 (issue 7): from here on a limit moves only with its frozen value, and each
    row says whether docs/hand_analysis.md confirmed or revised it, and why. The rows of the
    whole brief (issue 14) stand at their starting limits until their block's issue."""
    data = yaml.safe_load(spec.SPEC.read_text())
    reviewed = [r for r in data["rows"] if r["milestone"]["status"] != "starting"]
    assert set(data["frozen"]) == {r["name"] for r in reviewed}
    assert {r["block"] for r in reviewed} == {"chopper_opamp", "sc_notch"}   # notch_depth_db, a report row
    for r in reviewed:
        assert r["limit"] == data["frozen"][r["name"]], r["name"]
        assert r["milestone"]["status"] in spec.FROZEN_STATUS, r["name"]
        assert "hand_analysis" in r["milestone"]["reason"] or "hand analysis" in r["milestone"]["reason"], r["name"]
    for r in data["rows"]:
        if r["milestone"]["status"] == "starting":
            assert r["limit"] == r["brief"] and "limit_change" not in r, r["name"]
    cond = spec.load_conditions()
    assert cond["temperature_c"] == 27
    lo, hi = cond["input_common_mode_v"]["min"], cond["input_common_mode_v"]["max"]
    assert 0 <= lo < hi <= cond["vdd_v"]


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


@pytest.mark.parametrize("key", ["monte_carlo", "bench"])
def test_a_row_without_its_monte_carlo_flag_or_bench_is_refused(tmp_path, key):
    row = _rows()
    del row[key]
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump({"rows": [row]}))
    with pytest.raises(spec.SpecError, match=key):
        spec.load_rows(tmp_path / "spec.yaml")


def test_a_starting_row_is_not_frozen_and_a_reviewed_one_is(tmp_path):
    starting = _rows(name="clock_ns", milestone={"status": "starting", "reason": "x"})
    reviewed = _rows(milestone={"status": "confirmed", "reason": "x"})
    spec.load_rows(_frozen_file(tmp_path, [reviewed, starting], {"gbw_hz": 2e6}))
    with pytest.raises(spec.SpecError, match="frozen while its milestone says starting"):
        spec.load_rows(_frozen_file(tmp_path, [reviewed, starting], {"gbw_hz": 2e6, "clock_ns": 2e6}))
    with pytest.raises(spec.SpecError, match="not in the frozen"):
        spec.load_rows(_frozen_file(tmp_path, [reviewed, starting], {}))


@pytest.mark.parametrize("judged, ok", [(["gbw_hz"], True), (["area"], False), (["no_row"], False)])
def test_rows_judged_names_binding_rows_of_the_table(tmp_path, judged, ok):
    rows = [_rows(), _rows(name="area", kind="stretch"),
            _rows(name="rows_missed", unit="rows", brief=0, limit=0, compare="max", rows_judged=judged)]
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump({"rows": rows}))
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
])
def test_a_bad_skip_entry_is_refused(tmp_path, entry):
    _write_form(tmp_path, "short", [entry], [fig("tt", 5e6)])
    with pytest.raises(spec.SpecError):
        _check(tmp_path)


def test_the_project_tables_skips_name_only_cells_of_the_rows():
    skips = spec.load_short_form_skips()
    assert skips and all(s["why"] for s in skips)
