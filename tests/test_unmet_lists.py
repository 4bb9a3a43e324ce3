"""The unmet list's three groups kept exact (chopflow.unmet), on the small synthetic table
of tests/cases/unmet_lists: each test breaks the exact case one way, the check must fail
saying why, and the mended case passes. Then the project's own list: every block, row,
option and fault of the brief that is not built or not met stands in it."""
import io
import json
import shutil
from pathlib import Path

import pytest
import yaml

from chopflow import spec, unmet

CASE = Path(__file__).parent / "cases" / "unmet_lists"


@pytest.fixture
def case(tmp_path):
    d = tmp_path / "case"
    shutil.copytree(CASE, d)
    return d


def check(d: Path, released=False):
    out = io.StringIO()
    rc = spec.check(d / "records", d / "spec.yaml", d / "unmet.yaml", released, out, root=d / "root")
    return rc, out.getvalue()


def edit(path: Path, change):
    data = yaml.safe_load(path.read_text())
    change(data)
    path.write_text(yaml.safe_dump(data))


def drop(group: str, name: str):
    return lambda data: data.update({group: [e for e in data[group] if e["name"] != name]})


def add(group: str, entry: dict):
    return lambda data: data[group].append(entry)


def assert_fails_with(d, phrase):
    rc, text = check(d)
    assert rc == 1 and phrase in text, text


def assert_passes(d):
    rc, text = check(d)
    assert rc == 0, text


def test_the_exact_case_passes_and_prints_three_groups(case):
    rc, text = check(case)
    assert rc == 0, text
    assert "UNMET LIST (spec/unmet.yaml), 8 entries in three groups" in text
    assert "1. binding rows not met or not measured (2)" in text
    assert "2. not_built (4)" in text and "- filt [block]" in text and "- noise_bench [bench rows noise_nv]" in text
    assert "3. faults_not_caught (2)" in text and "- amp_wide:" in text


# ------------------------------------------------------------------ not_built: a missing entry

@pytest.mark.parametrize("entry, phrase", [
    ("filt", "block filt is not built and does not stand in not_built"),
    ("rival", "block rival is not built and does not stand in not_built"),
    ("noise_bench", "row noise_nv: its bench is not built and no not_built entry names it"),
    ("chop_100khz", "chopping option 100000 Hz is not built and does not stand in not_built"),
])
def test_a_missing_not_built_entry_fails_and_passes_once_listed_again(case, entry, phrase):
    original = (case / "unmet.yaml").read_text()
    edit(case / "unmet.yaml", drop("not_built", entry))
    assert_fails_with(case, phrase)
    (case / "unmet.yaml").write_text(original)
    assert_passes(case)


# ------------------------------------------------------------------ not_built: an entry built now

def build_block(d: Path, name: str):
    (d / "root" / "blocks" / name).mkdir(parents=True, exist_ok=True)
    (d / "root" / "blocks" / name / "Makefile").write_text("signoff: ; true\n")
    mk = d / "root" / "Makefile"
    mk.write_text(mk.read_text().replace("BLOCKS := amp", f"BLOCKS := amp {name}"))


def test_an_entry_whose_block_now_exists_fails_and_passes_once_taken_off(case):
    build_block(case, "filt")
    assert_fails_with(case, "block filt is built now (blocks/filt/Makefile): take it off not_built")
    # mended: the block's entry off; its row, still without a bench, now needs an entry of its own
    edit(case / "unmet.yaml", drop("not_built", "filt"))
    assert_fails_with(case, "row ripple_mv: its bench is not built and no not_built entry names it")
    edit(case / "unmet.yaml", add("not_built", {"name": "filt_bench", "kind": "bench", "rows": ["ripple_mv"],
                                                "why": "the block exists, its bench not yet"}))
    assert_passes(case)


def test_a_block_folder_that_make_signoff_skips_fails(case):
    (case / "root" / "blocks" / "filt").mkdir()
    (case / "root" / "blocks" / "filt" / "Makefile").write_text("signoff: ; true\n")
    assert_fails_with(case, "block filt exists (blocks/filt/Makefile) but make signoff does not run it")
    (case / "root" / "Makefile").write_text("BLOCKS := amp filt\n")
    assert_fails_with(case, "block filt is built now")
    (case / "root" / "Makefile").write_text("BLOCKS := amp ghost\n")
    assert_fails_with(case, "make signoff runs block ghost, which has no blocks/ghost/Makefile")


def test_a_row_whose_bench_now_exists_fails_while_still_listed(case):
    edit(case / "spec.yaml", lambda d: d["rows"][1].update(bench="blocks/amp/noise.py (the noise bench)"))
    assert_fails_with(case, "noise_nv: its bench blocks/amp/noise.py does not exist")
    (case / "root" / "blocks" / "amp" / "noise.py").write_text("# the noise bench\n")
    assert_fails_with(case, "noise_nv has its bench now (blocks/amp/noise.py): take it off not_built entry noise_bench")
    edit(case / "unmet.yaml", drop("not_built", "noise_bench"))
    assert_passes(case)          # still unmet (not measured), and listed there


def test_an_option_built_now_fails_while_still_listed(case):
    edit(case / "spec.yaml", lambda d: d["conditions"].update(chop_hz_options=[100e3]))
    assert_fails_with(case, "chopping option 100000 Hz is built now")
    edit(case / "unmet.yaml", drop("not_built", "chop_100khz"))
    assert_passes(case)


@pytest.mark.parametrize("entry, phrase", [
    ({"name": "ghost", "kind": "block", "why": "x"}, "not_built names block ghost, which no row"),
    ({"name": "b2", "kind": "bench", "rows": ["noise_nv"], "why": "x"}, "row noise_nv stands in two not_built entries"),
    ({"name": "b3", "kind": "view", "rows": ["no_row"], "why": "x"}, "names no_row, which is not a row"),
    ({"name": "b4", "kind": "bench", "rows": ["ripple_mv"], "why": "x"}, "row ripple_mv belongs to block filt, not built"),
    ({"name": "o2", "kind": "option", "chop_hz": 50e3, "why": "x"}, "is no chopping option of the next release"),
])
def test_an_entry_the_brief_does_not_hold_fails(case, entry, phrase):
    edit(case / "unmet.yaml", add("not_built", entry))
    assert_fails_with(case, phrase)


@pytest.mark.parametrize("entry", [
    {"name": "x", "kind": "block"},                                    # no reason
    {"name": "x", "kind": "shelf", "why": "y"},                        # no such kind
    {"name": "x", "kind": "bench", "why": "y"},                        # a bench names its rows
    {"name": "x", "kind": "block", "rows": ["gain_db"], "why": "y"},   # a block does not
    {"name": "x", "kind": "option", "why": "y"},                       # an option names its frequency
    {"name": "filt", "kind": "block", "why": "twice"},                 # twice
])
def test_a_malformed_entry_is_refused(case, entry):
    edit(case / "unmet.yaml", add("not_built", entry))
    with pytest.raises(spec.SpecError):
        check(case)


# ------------------------------------------------------------------ faults_not_caught

def record(d: Path, name: str, caught: bool):
    (d / "records" / "planted_faults" / f"{name}.json").write_text(
        json.dumps({"name": name, "caught": caught, "story": "synthetic"}))


def test_a_caught_fault_still_listed_fails_and_passes_once_taken_off(case):
    record(case, "amp_wide", True)
    assert_fails_with(case, "planted fault amp_wide is caught now (synthetic): take it off faults_not_caught")
    edit(case / "unmet.yaml", drop("faults_not_caught", "amp_wide"))
    assert_passes(case)


def test_a_fault_not_caught_and_not_listed_fails_and_passes_once_listed(case):
    record(case, "amp_short", False)
    assert_fails_with(case, "planted fault amp_short is not caught (synthetic) and does not stand in faults_not_caught")
    edit(case / "unmet.yaml", add("faults_not_caught", {"name": "amp_short", "why": "the short is not seen"}))
    assert_passes(case)


def test_a_fault_without_its_check_must_stand_listed(case):
    """filt_open's block is not built: no test, no record. Off the list it fails; a record of
    it caught (its check built and run) lets it off."""
    edit(case / "unmet.yaml", drop("faults_not_caught", "filt_open"))
    assert_fails_with(case, "planted fault filt_open: no record that its check catches it")
    record(case, "filt_open", True)
    assert_passes(case)


def test_a_fault_the_inventory_lacks_fails(case):
    edit(case / "unmet.yaml", add("faults_not_caught", {"name": "ghost", "why": "x"}))
    assert_fails_with(case, "faults_not_caught names ghost, which is not a planted fault of the spec")
    edit(case / "unmet.yaml", drop("faults_not_caught", "ghost"))
    record(case, "ghost", True)
    assert_fails_with(case, "a record of fault ghost, which is not a planted fault of the spec")
    with pytest.raises(unmet.UnmetError, match="not in"):
        unmet.record_fault("ghost", True, "x", case / "records", case / "spec.yaml")


def test_record_fault_writes_what_the_check_reads(case):
    path = unmet.record_fault("amp_short", True, "LVS 2 errors", case / "records", case / "spec.yaml")
    assert json.loads(path.read_text()) == {"name": "amp_short", "caught": True, "story": "LVS 2 errors"}
    assert unmet.read_records(case / "records")["amp_short"]["caught"] is True
    path.write_text(json.dumps({"name": "other", "caught": True}))
    with pytest.raises(unmet.UnmetError):
        unmet.read_records(case / "records")


def test_a_fault_caught_by_an_unknown_gate_is_refused(case):
    edit(case / "spec.yaml", lambda d: d["planted_faults"][0].update(caught_by="no_such_row"))
    with pytest.raises(spec.SpecError, match="caught_by"):
        check(case)


# ------------------------------------------------------------------ release

def test_no_release_while_any_group_holds_an_entry(case, capsys):
    rc, text = check(case, released=True)
    assert rc == 1
    for phrase in ("every binding row must be met", "everything of the brief must be built",
                   "every planted fault must be caught"):
        assert phrase in text, text
    assert spec.release("test", case / "records", case / "unmet.yaml") == 1
    out = capsys.readouterr().out
    assert "release refused" in out and "2 not built" not in out and "4 not built" in out, out


@pytest.mark.parametrize("group", ["unmet", "not_built", "faults_not_caught"])
def test_release_refused_by_each_group_alone(case, capsys, group):
    lists = yaml.safe_load((case / "unmet.yaml").read_text())
    only = {g: (v if g == group else []) for g, v in lists.items()}
    (case / "unmet.yaml").write_text(yaml.safe_dump(only))
    assert spec.release("test", case / "records", case / "unmet.yaml") == 1
    assert "release refused" in capsys.readouterr().out


# ------------------------------------------------------------------ the project's own list

PROJECT = unmet.load()
ROWS = {r.name: r for r in spec.load_rows()}


def test_the_project_list_is_exact_against_the_repository():
    """The not-built group against the table and the repository (the records-based fault
    group and the figures-based row group are judged by the CI spec check, after the tests)."""
    inv = unmet.load_inventory(spec.SPEC, set(ROWS))
    assert unmet.not_built_problems(list(ROWS.values()), PROJECT, inv) == []


# Everything issue 14 names: each must be a row, a block, an option or a fault of the spec.
BRIEF_BLOCKS = {"chopper_opamp", "bias_reference", "chopper_clock", "sc_notch", "chopper_amplifier",
                "gmc_ripple_filter"}
BRIEF_ROWS = {
    "bias_reference": {"bias_current_min_ua", "bias_current_max_ua", "bias_line_sensitivity_pct_per_v",
                       "bias_startup_time_us", "bias_supply_current_ua", "bias_area_mm2"},
    "chopper_clock": {"clock_dead_time_min_ns", "clock_dead_time_max_ns", "clock_overlap_ns",
                      "clock_high_time_mismatch_ns", "clock_edge_time_ns", "clock_supply_current_ua"},
    "sc_notch": {"notch_depth_db", "notch_output_ripple_mv", "opamp_rows_missed_with_notch"},
    "chopper_amplifier": {"subsystem_supply_current_ua", "opamp_rows_missed_at_pins"},
}
USE_CASE_ROWS = {"input_current_noise_pa_rthz_g1", "input_current_noise_pa_rthz_g2", "input_current_noise_pa_rthz_g5",
                 "input_current_noise_pa_rthz_g10", "current_noise_tracking_db", "current_noise_gain_rise_db",
                 "xschem_symbol", "lef_on_track_grid", "verilog_a_match_db", "datasheet", "layout_rule_check"}
BRIEF_FAULTS = {"guard_ring_deleted", "startup_device_removed", "non_overlap_delay_bypassed"}


def test_the_table_holds_every_block_row_option_and_fault_of_the_brief():
    inv = unmet.load_inventory(spec.SPEC, set(ROWS))
    assert {r.block for r in ROWS.values()} | set(inv.next_release_blocks) == BRIEF_BLOCKS
    for block, names in BRIEF_ROWS.items():
        assert {n for n, r in ROWS.items() if r.block == block} == names, block
    assert USE_CASE_ROWS <= {n for n, r in ROWS.items() if r.block == "chopper_opamp"}
    assert set(inv.next_release_chop_hz) == {100e3, 400e3}
    assert BRIEF_FAULTS <= set(inv.faults)


def test_every_new_row_says_how_it_is_judged_and_why():
    """Each row: unit, compare, kind, block, corners, views, Monte Carlo flag, bench, and a
    reason for its limit; a row at its starting limit is not frozen yet."""
    data = yaml.safe_load(spec.SPEC.read_text())
    for r in data["rows"]:
        assert isinstance(r["monte_carlo"], bool) and str(r["bench"]).strip(), r["name"]
        assert str(r["milestone"]["reason"]).strip(), r["name"]
        assert (r["milestone"]["status"] == "starting") == (r["name"] not in data["frozen"]), r["name"]


def test_the_project_list_holds_what_is_not_built_or_not_met():
    """Rows of blocks not built and rows without a bench are binding misses (not measured)
    and stand in the first group; the faults whose check or block is not built, in the third."""
    for name, r in ROWS.items():
        unmeasurable = not r.bench_built or r.block not in unmet.blocks_built()
        if unmeasurable and r.kind == "binding":
            assert name in PROJECT.unmet, name
    inv = unmet.load_inventory(spec.SPEC, set(ROWS))
    built = unmet.blocks_built()
    for f in inv.faults.values():
        check_row = ROWS.get(f.caught_by)
        if f.block not in built or (check_row is not None and not check_row.bench_built):
            assert f.name in PROJECT.faults_not_caught, f.name


# ------------------------------------------------------------------ a fault test's own verdict

def _judge(case, name, caught):
    from tests.planted import judge
    judge(name, caught, "synthetic", build=case / "records", spec_path=case / "spec.yaml",
          unmet_path=case / "unmet.yaml")


@pytest.mark.planted_fault
@pytest.mark.parametrize("name, caught, outcome", [
    ("amp_short", True, "passes"),          # not listed, caught
    ("amp_short", False, "fails"),          # not listed, not caught
    ("amp_wide", False, "xfails"),          # listed, not caught
    ("amp_wide", True, "fails"),            # listed, caught: take it off
])
def test_a_fault_tests_verdict_follows_the_list_and_is_recorded(case, name, caught, outcome):
    try:
        _judge(case, name, caught)
        got = "passes"
    except pytest.xfail.Exception:
        got = "xfails"
    except AssertionError:
        got = "fails"
    assert got == outcome
    assert unmet.read_records(case / "records")[name]["caught"] is caught


def test_a_test_that_judges_a_fault_carries_the_marker(case):
    """make signoff runs the fault tests by their marker: judge() refuses a test without it,
    before it writes any record."""
    with pytest.raises(AssertionError, match="planted_fault"):
        _judge(case, "amp_short", True)
    assert unmet.read_records(case / "records")["amp_short"]["story"] == "LVS 1 error"
