"""The unmet list's three groups kept exact (chopflow.unmet), on the small synthetic table
of tests/cases/unmet_lists: each test breaks the exact case one way, the check must fail
saying why, and the mended case passes. The out_of_reach entries on tests/cases/out_of_reach:
their attempts, their best figure, and the release they allow. Then the project's own list:
every block, row, option and fault the specification names that is not built or not met
stands in it."""
import io
import json
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from chopflow import spec, unmet

CASE = Path(__file__).parent / "cases" / "unmet_lists"
REACH_CASE = Path(__file__).parent / "cases" / "out_of_reach"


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
def test_an_entry_the_specification_does_not_name_fails(case, entry, phrase):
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


# ------------------------------------------------------------------ bench checks

# a bench check of the synthetic table: a part played on a copy that amp's gain bench must read back
BENCH_CHECK = {"name": "gain_read_back", "block": "amp", "kind": "bench_check", "checked_by": "gain_db",
               "what": "a known gain step played on a copy of the bench's deck"}


def with_bench_check(d: Path, **over) -> None:
    entry = {k: v for k, v in dict(BENCH_CHECK, **over).items() if v is not None}
    edit(d / "spec.yaml", add("planted_faults", entry))


def test_a_bench_check_loads_with_its_kind_and_the_bench_that_reads_it(case):
    with_bench_check(case)
    inv = unmet.load_inventory(case / "spec.yaml", {"gain_db", "noise_nv", "ripple_mv"})
    f = inv.faults["gain_read_back"]
    assert (f.kind, f.gate, f.inventory_key) == ("bench_check", "gain_db", "checked_by")
    # an entry without a kind is a fault, judged by its caught_by
    assert (inv.faults["amp_short"].kind, inv.faults["amp_short"].inventory_key) == ("fault", "caught_by")
    record(case, "gain_read_back", True)
    assert_passes(case)


@pytest.mark.parametrize("over, phrase", [
    (dict(kind="probe"), "kind 'probe'"),                                    # no such kind
    (dict(checked_by=None), "has no checked_by"),                           # a bench check names its bench's row
    (dict(checked_by=None, caught_by="gain_db"), "has no checked_by"),      # not a fault's key
    (dict(caught_by="gain_db"), "carries ['caught_by']"),                   # both keys
    (dict(checked_by="lvs"), "not a row of the table"),                     # a gate reads nothing back
    (dict(checked_by="no_such_row"), "not a row of the table"),
])
def test_a_bench_check_of_an_unknown_kind_or_without_its_bench_is_refused(case, over, phrase):
    with_bench_check(case, **over)
    record(case, "gain_read_back", True)
    with pytest.raises(spec.SpecError) as e:
        check(case)
    assert phrase in str(e.value), str(e.value)


def test_a_fault_named_by_checked_by_is_refused(case):
    edit(case / "spec.yaml", lambda d: d["planted_faults"][0].update(checked_by="gain_db"))
    with pytest.raises(spec.SpecError, match="carries \\['checked_by'\\]"):
        check(case)


def test_an_unknown_kind_in_the_list_is_refused(case):
    edit(case / "unmet.yaml", lambda d: d["faults_not_caught"][0].update(kind="probe"))
    with pytest.raises(spec.SpecError, match="kind 'probe'"):
        check(case)


def test_a_failed_bench_check_must_stand_listed_with_its_kind_and_prints_apart(case):
    with_bench_check(case)
    record(case, "gain_read_back", False)
    assert_fails_with(case, "bench check gain_read_back failed, a broken bench (synthetic), and does not stand "
                            "in faults_not_caught")
    # listed without its kind: a fault to the list, a bench check to the inventory
    edit(case / "unmet.yaml", add("faults_not_caught", {"name": "gain_read_back", "why": "the bench reads 2 dB low"}))
    assert_fails_with(case, "faults_not_caught lists gain_read_back as kind fault, the spec's planted_faults as "
                            "kind bench_check")
    edit(case / "unmet.yaml", lambda d: d["faults_not_caught"][-1].update(kind="bench_check"))
    rc, text = check(case)
    assert rc == 0, text
    group = text[text.index("3. faults_not_caught (3):"):]
    faults, checks = group.split("  bench checks failing (1); ")
    assert "- amp_wide:" in faults and "gain_read_back" not in faults, group
    assert checks.startswith(unmet.BENCH_CHECKS_SAY + ":\n  - gain_read_back [bench check]: "
                             "the bench reads 2 dB low"), group
    # it stops a release as a fault does
    rc, text = check(case, released=True)
    assert rc == 1 and "gain_read_back" in text


def test_a_bench_check_read_back_comes_off_and_one_without_a_record_stands(case):
    with_bench_check(case)
    assert_fails_with(case, "bench check gain_read_back: no record that the bench reads it back")
    edit(case / "unmet.yaml", add("faults_not_caught", {"name": "gain_read_back", "kind": "bench_check",
                                                        "why": "its test has not run"}))
    assert_passes(case)
    record(case, "gain_read_back", True)
    assert_fails_with(case, "bench check gain_read_back reads back now (synthetic): take it off faults_not_caught")
    edit(case / "unmet.yaml", drop("faults_not_caught", "gain_read_back"))
    assert_passes(case)


def test_the_inventory_s_bench_checks_print_in_a_group_of_their_own(case):
    """With the inventory, every bench check prints in its group, failed or not, in plain words."""
    with_bench_check(case)
    with_bench_check(case, name="gain_zeroed", what="the bench's records zeroed in a copy")
    edit(case / "unmet.yaml", add("faults_not_caught", {"name": "gain_zeroed", "kind": "bench_check",
                                                        "why": "the floor reads 3 dB under, 20 asked"}))
    out = io.StringIO()
    unmet.print_groups(unmet.load(case / "unmet.yaml"), out, inventory=unmet.load_inventory(case / "spec.yaml"))
    text = out.getvalue()
    tail = text[text.index("Bench checks: patches on copies the bench must read back; a failed one is a broken "
                           "bench, not a caught fault (2 in the spec's planted_faults):"):]
    assert "- gain_read_back [read by gain_db's bench; not listed]: a known gain step" in tail, tail
    assert "- gain_zeroed [read by gain_db's bench; FAILING, listed in faults_not_caught]" in tail, tail
    assert "amp_short" not in tail and "amp_wide" not in tail


# ------------------------------------------------------------------ release

def test_no_release_while_any_group_holds_an_entry(case, capsys):
    rc, text = check(case, released=True)
    assert rc == 1
    for phrase in ("every binding row must be met", "everything the specification names must be built",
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


# ------------------------------------------------------------------ out_of_reach

@pytest.fixture
def reach(tmp_path):
    d = tmp_path / "reach"
    shutil.copytree(REACH_CASE, d)
    return d


def entry(d: Path, name: str) -> dict:
    return next(e for e in yaml.safe_load((d / "unmet.yaml").read_text())["unmet"] if e["name"] == name)


def set_attempts(d: Path, name: str, values: list, **over):
    """The row's out_of_reach attempts replaced by attempts of these figures (each attempt's
    run and what kept from the case where it has one), keys of the first changed by over
    (None: the key removed)."""
    def change(data):
        e = next(e for e in data["unmet"] if e["name"] == name)
        old = e["out_of_reach"]["attempts"]
        e["out_of_reach"]["attempts"] = [
            dict(run=f"000000{i} long", what=f"try {i}", figure=f) if i > len(old) else dict(old[i - 1], figure=f)
            for i, f in enumerate(values, 1)]
        for key, value in over.items():
            if value is None:
                e["out_of_reach"]["attempts"][0].pop(key)
            else:
                e["out_of_reach"]["attempts"][0][key] = value
    edit(d / "unmet.yaml", change)


def test_the_out_of_reach_case_passes_and_prints_each_best_figure(reach):
    rc, text = check(reach)
    assert rc == 0, text
    assert "1. binding rows not met or not measured (2; 2 of them out of reach)" in text
    assert "- noise_nv [out of reach, best 25 nV/rtHz (attempt 2 of 3), limit <= 20]" in text, text
    assert "- gain_db [out of reach, best 35 dB (attempt 2 of 3), limit >= 40]" in text, text
    assert "attempt 3 of 3 (0000003 long): 29, the mirror degenerated" in text, text
    assert "analysis: synthetic, the argument why the noise cannot reach 20 nV/rtHz" in text


@pytest.mark.parametrize("figures, ok", [([25.0, 27.0], False), ([25.0, 27.0, 29.0], True),
                                         ([25.0], False), ([], False)])
def test_out_of_reach_needs_three_attempts(reach, figures, ok):
    set_attempts(reach, "noise_nv", figures)
    if ok:
        assert_passes(reach)
        return
    with pytest.raises(spec.SpecError, match=f"noise_nv: out_of_reach records {len(figures)} attempts, at least 3"):
        check(reach)


@pytest.mark.parametrize("over, phrase", [
    (dict(figure=None), "no numeric figure"),
    (dict(figure="25 nV/rtHz"), "no numeric figure"),
    (dict(figure=True), "no numeric figure"),
    (dict(figure=float("nan")), "no numeric figure"),
    (dict(run=None), "has no run"),
    (dict(run=" "), "has no run"),
    (dict(what=None), "has no what"),
    (dict(figures=25.0), "unknown keys ['figures']"),
])
def test_an_attempt_without_its_run_what_or_figure_is_refused(reach, over, phrase):
    set_attempts(reach, "noise_nv", [25.0, 27.0, 29.0], **over)
    with pytest.raises(spec.SpecError, match="noise_nv: out_of_reach attempt 1") as e:
        check(reach)
    assert phrase in str(e.value)


@pytest.mark.parametrize("change, phrase", [
    (lambda o: o.pop("analysis"), "without an analysis"),
    (lambda o: o.update(analysis="  "), "without an analysis"),
    (lambda o: o.pop("attempts"), "records 0 attempts"),
    (lambda o: o.update(best=25.0), "unknown keys ['best']"),
])
def test_an_out_of_reach_entry_without_its_analysis_or_attempts_is_refused(reach, change, phrase):
    edit(reach / "unmet.yaml", lambda d: change(d["unmet"][1]["out_of_reach"]))
    with pytest.raises(spec.SpecError, match="noise_nv: out_of_reach") as e:
        check(reach)
    assert phrase in str(e.value)


def test_out_of_reach_stands_only_in_the_unmet_group(reach):
    o = entry(reach, "noise_nv")["out_of_reach"]
    edit(reach / "unmet.yaml", lambda d: d.update(not_built=[{"name": "x", "kind": "block", "why": "y",
                                                             "out_of_reach": o}]))
    with pytest.raises(spec.SpecError, match="only a binding row of the unmet group"):
        check(reach)


def _row(name, compare, limit):
    return spec.Row(name, "binding", "u", limit, compare, "amp", ["tt"], ["schematic"], {})


def _attempts(figures):
    return [unmet.Attempt(f"000000{i} long", f"try {i}", f) for i, f in enumerate(figures, 1)]


@pytest.mark.parametrize("figures, place", [([1.7, 1.56, 1.9], 2), ([1.9, 1.56, 1.7], 2),
                                            ([1.56, 1.7, 1.9], 1), ([1.9, 1.7, 1.56], 3)])
def test_the_best_of_a_max_row_is_the_least(figures, place):
    assert spec.best_attempt(_row("methods_db", "max", 1.5), _attempts(figures)) == (place, 1.56)


@pytest.mark.parametrize("figures, place", [([33.0, 35.0, 31.0], 2), ([31.0, 35.0, 33.0], 2),
                                            ([35.0, 33.0, 31.0], 1), ([31.0, 33.0, 35.0], 3)])
def test_the_best_of_a_min_row_is_the_greatest(figures, place):
    assert spec.best_attempt(_row("gain_db", "min", 40), _attempts(figures)) == (place, 35.0)


def test_the_first_of_equal_best_attempts_is_named():
    assert spec.best_attempt(_row("m", "max", 1.5), _attempts([1.7, 1.6, 1.6])) == (2, 1.6)


@pytest.mark.parametrize("figures", [[27.0, 25.0, 29.0], [29.0, 25.0, 27.0]])
def test_the_check_prints_the_least_for_a_max_row_in_either_order(reach, figures):
    set_attempts(reach, "noise_nv", figures)
    rc, text = check(reach)
    assert rc == 0 and "- noise_nv [out of reach, best 25 nV/rtHz (attempt 2 of 3)" in text, text


@pytest.mark.parametrize("figures", [[33.0, 35.0, 31.0], [31.0, 35.0, 33.0]])
def test_the_check_prints_the_greatest_for_a_min_row_in_either_order(reach, figures):
    set_attempts(reach, "gain_db", figures)
    rc, text = check(reach)
    assert rc == 0 and "- gain_db [out of reach, best 35 dB (attempt 2 of 3)" in text, text


# the best attempt at the limit meets it (<= for a max row, >= for a min row): that row is
# not out of reach; 0.1 % past the limit it still misses and the entry stands
@pytest.mark.parametrize("name, best, ok", [
    ("noise_nv", 20.02, True),      # max row, just past: misses, out of reach
    ("noise_nv", 20.0, False),      # at the limit: meets
    ("noise_nv", 19.98, False),     # just inside: meets
    ("gain_db", 39.96, True),       # min row, just past: misses
    ("gain_db", 40.0, False),
    ("gain_db", 40.04, False),
])
def test_a_best_attempt_that_meets_the_limit_is_refused(reach, name, best, ok):
    worse = 1.0 if name == "noise_nv" else -1.0      # the other attempts on the missing side
    set_attempts(reach, name, [best + 2 * worse, best, best + worse])
    rc, text = check(reach)
    if ok:
        assert rc == 0, text
    else:
        assert rc == 1 and f"unmet row {name}: its best attempt (2 of 3, {best:.4g}" in text, text
        assert "the row is not out of reach" in text


def git_repo(root: Path):
    """root as a repository of its own with one commit, so a release can tag it."""
    for args in (["init", "-q"], ["add", "-A"],
                 ["-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "synthetic"]):
        subprocess.run(["git", *args], cwd=root, check=True, capture_output=True)


def tags(root: Path) -> list:
    return subprocess.run(["git", "tag", "--list"], cwd=root, check=True, capture_output=True,
                          text=True).stdout.split()


def release(d: Path, capsys) -> tuple:
    rc = spec.release("test", d / "records", d / "unmet.yaml", d / "spec.yaml", d / "root")
    return rc, capsys.readouterr().out


def test_a_release_is_allowed_with_only_out_of_reach_rows(reach, capsys):
    project_tags = spec.released_tags()
    rc, text = check(reach, released=True)
    assert rc == 0, text
    git_repo(reach / "root")
    rc, out = release(reach, capsys)
    assert rc == 0, out
    assert "2 binding rows out of reach" in out and "released as release-test" in out, out
    assert tags(reach / "root") == ["release-test"]
    assert spec.released_tags() == project_tags


def test_a_release_is_refused_with_one_plain_unmet_row(reach, capsys):
    edit(reach / "unmet.yaml", lambda d: d["unmet"][1].pop("out_of_reach"))
    rc, text = check(reach, released=True)
    assert rc == 1 and "every binding row must be met or shown out of reach" in text, text
    assert "['noise_nv'] without out_of_reach" in text
    git_repo(reach / "root")
    rc, out = release(reach, capsys)
    assert rc == 1 and "1 binding rows not met and not shown out of reach ['noise_nv']" in out, out
    assert tags(reach / "root") == []


@pytest.mark.parametrize("group, item", [
    ("not_built", {"name": "filt", "kind": "block", "why": "x"}),
    ("faults_not_caught", {"name": "amp_short", "why": "x"}),
])
def test_a_release_is_refused_by_another_group_beside_out_of_reach_rows(reach, capsys, group, item):
    edit(reach / "unmet.yaml", add(group, item))
    git_repo(reach / "root")
    rc, out = release(reach, capsys)
    assert rc == 1 and "release refused" in out and "1 " + ("not built" if group == "not_built" else
                                                          "faults not caught") in out, out
    assert tags(reach / "root") == []


def test_a_release_is_refused_when_a_best_attempt_meets_the_limit(reach, capsys):
    set_attempts(reach, "noise_nv", [22.0, 20.0, 21.0])
    git_repo(reach / "root")
    rc, out = release(reach, capsys)
    assert rc == 1 and "the row is not out of reach" in out and "release refused: the spec check fails" in out
    assert tags(reach / "root") == []


def test_a_met_row_with_out_of_reach_must_come_off(reach):
    (reach / "records" / "amp" / "signoff.json").write_text(json.dumps({"block": "amp", "figures": [
        {"name": "gain_db", "corner": "tt", "view": "schematic", "value": 36.0, "unit": "dB", "interval": {"exact": "test"}},
        {"name": "noise_nv", "corner": "tt", "view": "schematic", "value": 19.0, "unit": "nV/rtHz", "interval": {"exact": "test"}}]}))
    assert_fails_with(reach, "row noise_nv is met now: take it off the unmet list")


# ------------------------------------------------------------------ the project's own list

PROJECT = unmet.load()
ROWS = {r.name: r for r in spec.load_rows()}


def test_the_project_list_is_exact_against_the_repository():
    """The not-built group against the table and the repository (the records-based fault
    group and the figures-based row group are judged by the CI spec check, after the tests)."""
    inv = unmet.load_inventory(spec.SPEC, set(ROWS))
    assert unmet.not_built_problems(list(ROWS.values()), PROJECT, inv) == []


# Everything the specification names: each must be a row, a block, an option or a fault of the table.
NAMED_BLOCKS = {"chopper_opamp", "bias_reference", "chopper_clock", "sc_notch", "chopper_amplifier",
                "gmc_ripple_filter"}
NAMED_ROWS = {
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
NAMED_FAULTS = {"guard_ring_deleted", "startup_device_removed", "non_overlap_delay_bypassed"}


# use case 2's checks on copies: bench checks, each read by the current-noise bench
CURRENT_NOISE_BENCH_CHECKS = {"current_noise_records_zeroed", "current_noise_switches_only", "input_pair_twice_as_wide",
                              "current_noise_injected"}


def test_use_case_2s_checks_on_copies_are_bench_checks_and_nothing_else_is_one():
    inv = unmet.load_inventory(spec.SPEC, set(ROWS))
    checks = {n: f for n, f in inv.faults.items() if f.kind == "bench_check"}
    assert set(checks) == CURRENT_NOISE_BENCH_CHECKS
    assert {f.gate for f in checks.values()} == {"input_current_noise_pa_rthz_g10"}
    assert all(PROJECT.fault_kinds.get(n, "fault") == inv.faults[n].kind for n in PROJECT.faults_not_caught)


def test_the_table_holds_every_block_row_option_and_fault_the_specification_names():
    inv = unmet.load_inventory(spec.SPEC, set(ROWS))
    assert {r.block for r in ROWS.values()} | set(inv.next_release_blocks) == NAMED_BLOCKS
    for block, names in NAMED_ROWS.items():
        assert {n for n, r in ROWS.items() if r.block == block} == names, block
    assert USE_CASE_ROWS <= {n for n, r in ROWS.items() if r.block == "chopper_opamp"}
    assert set(inv.next_release_chop_hz) == {100e3, 400e3}
    assert NAMED_FAULTS <= set(inv.faults)


def test_every_row_says_how_it_is_judged_and_why():
    """Each row: unit, compare, kind, block, corners, views, Monte Carlo flag, bench, and its
    analysis; every row is frozen, a row of a block not built as much as a reviewed one."""
    data = yaml.safe_load(spec.SPEC.read_text())
    built = unmet.blocks_built()
    for r in data["rows"]:
        assert isinstance(r["monte_carlo"], bool) and str(r["bench"]).strip(), r["name"]
        assert str(r["analysis"]).strip(), r["name"]
        assert data["frozen"][r["name"]] == r.get("limit"), r["name"]
        if r["block"] not in built:
            # the op-amp's hand analysis says what its rows need of a later block (the notch)
            assert r["analysis"].startswith(("no hand analysis of ", '"Hand analysis of the chopper op-amp"')), \
                r["name"]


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
        check_row = ROWS.get(f.gate)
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


@pytest.mark.planted_fault
@pytest.mark.parametrize("listed, read_back, outcome, phrase", [
    (False, True, "passes", ""),
    (False, False, "fails", "bench check gain_read_back failed: a broken bench"),
    (True, False, "xfails", "bench check gain_read_back not yet read back (a broken bench)"),
    (True, True, "fails", "bench check gain_read_back is read back now: take it off"),
])
def test_a_bench_checks_verdict_follows_the_list_and_says_what_a_failure_means(case, listed, read_back, outcome,
                                                                               phrase):
    with_bench_check(case)
    if listed:
        edit(case / "unmet.yaml", add("faults_not_caught", {"name": "gain_read_back", "kind": "bench_check",
                                                            "why": "x"}))
    try:
        _judge(case, "gain_read_back", read_back)
        got, said = "passes", ""
    except pytest.xfail.Exception as e:
        got, said = "xfails", str(e)
    except AssertionError as e:
        got, said = "fails", str(e)
    assert got == outcome and phrase in said, said
    assert unmet.read_records(case / "records")["gain_read_back"]["caught"] is read_back


def test_a_test_that_judges_a_fault_carries_the_marker(case):
    """make signoff runs the fault tests by their marker: judge() refuses a test without it,
    before it writes any record."""
    with pytest.raises(AssertionError, match="planted_fault"):
        _judge(case, "amp_short", True)
    assert unmet.read_records(case / "records")["amp_short"]["story"] == "LVS 1 error"


def test_a_fault_entry_cut_at_a_comma_is_refused_not_truncated(tmp_path):
    """An unquoted value with a comma inside a {...} entry splits into a stray key: the loader
    refuses it, so a fault's text is never silently cut short."""
    spec = tmp_path / "spec.yaml"
    spec.write_text("planted_faults:\n"
                    "  - {name: f1, block: b, caught_by: drc, what: one part, another part}\n")
    with pytest.raises(unmet.UnmetError, match="beyond name"):
        unmet.load_inventory(spec)
    spec.write_text("planted_faults:\n"
                    "  - {name: f1, block: b, caught_by: drc, what: \"one part, another part\"}\n")
    assert unmet.load_inventory(spec).faults["f1"].what == "one part, another part"
