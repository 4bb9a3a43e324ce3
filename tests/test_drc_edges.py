"""Every DRC gate at its edge: each rule drawn exactly at its limit must pass both
decks, and one 5 nm grid step past it must fail for that rule and no other.  The
cells are tests.faults.drc_edge_cells: one cell with every case at its limit, and
per case one cell with that case alone past its limit beside every other case at
its limit, so that each deck's verdict on a single rule is read with all the
others at their edges around it.  One run per deck and cell."""
from __future__ import annotations

import re

import klayout.db as db
import pytest

from chopflow import kit
from chopflow.layout import rules as R
from chopflow.signoff import drc_klayout, drc_magic
from tests.faults import drc_edge_cells as E
from tests.kit_guard import need_kit

_MAGIC_TAG = re.compile(r"\(([^()]+)\)\s*$")


@pytest.fixture(scope="module")
def edges(tmp_path_factory):
    d = tmp_path_factory.mktemp("drc_edges")
    gds = d / "edges.gds"
    info = E.build(gds)
    return gds, d, info


def _magic_statements(tech: str) -> list:
    """The tech file's lines with backslash continuations joined."""
    return re.sub(r"\\\n", " ", tech).splitlines()


def test_edge_values_are_the_kit_decks():
    """rules.py holds the numbers the decks check: a kit update that moves a rule
    must move the edge cells with it."""
    need_kit()
    deck = kit.klayout_drc_deck().read_text()
    tech = (kit.kit_dir() / "libs.tech" / "magic" / f"{kit.pdk_name()}.tech").read_text()
    for case in E.CASES:
        if case.klayout:
            hits = re.findall(r"\(([\d.]+),[^)]*\)\s*\.output\(\"%s\"" % re.escape(case.klayout), deck)
            assert hits and {round(float(h) * 1000) for h in hits} == {case.rule_nm}, (case.name, hits)
        else:
            # the sign-off deck cannot see this rule: once the kit adds it, name its category
            assert '.output("%s"' % case.magic not in deck, f"{case.name}: set Case.klayout"
        nums = [int(next(t for t in st.split() if t.isdigit()))
                for st in _magic_statements(tech) if f"({case.magic})\"" in st]
        assert nums and set(nums) == {case.rule_nm}, (case.name, nums)
        assert E.value(case, "past") == case.rule_nm - 5 and E.value(case, "at") == case.rule_nm


def _region(ly: db.Layout, cell: db.Cell, layer: str, box: db.Box) -> db.Region:
    li = ly.find_layer(*R.LAYERS[layer])
    if li is None:
        return db.Region()
    return (db.Region(cell.begin_shapes_rec(li)) & db.Region(box)).merged()


def test_each_past_cell_holds_one_case_past_and_the_rest_at(edges):
    """Read back from the GDS: in each combined cell every case's slot holds exactly
    the shapes of that case's own cell, past its limit in the one cell named for it
    and at its limit everywhere else. A cell with two cases past, or none, would let
    a deck's miss on one rule hide behind another's flag."""
    gds, _, info = edges
    assert set(E.cells()) == {E.CELL_AT} | {E.past_cell(c) for c in E.CASES}
    ly = db.Layout()
    ly.read(str(gds))
    layers = [n for n in R.LAYERS if ly.find_layer(*R.LAYERS[n]) is not None]
    assert {"met1", "met2", "poly", "diff", "tap"} <= set(layers), layers
    for combined, past in E.cells().items():
        want = {c.name: ("past" if c is past else "at") for c in E.CASES}
        assert info[combined] == want
        assert list(want.values()).count("past") == (0 if past is None else 1)
        top = ly.cell(combined)
        for i, case in enumerate(E.CASES):
            slot = db.Box(i * E.PITCH - E.PITCH // 2, -E.PITCH // 2, (i + 1) * E.PITCH - E.PITCH // 2, E.PITCH // 2)
            own = ly.cell(f"{case.name}_{want[case.name]}")
            assert info[own.name]["nm"] == E.value(case, want[case.name])
            for layer in layers:
                drawn = _region(ly, top, layer, slot)
                expected = db.Region(own.begin_shapes_rec(ly.find_layer(*R.LAYERS[layer]))).moved(i * E.PITCH, 0).merged()
                assert (drawn ^ expected).is_empty(), (combined, case.name, layer)


def _klayout(gds, cell, d):
    return drc_klayout.run(gds, cell, d / f"k_{cell}.lyrdb")


def _magic(gds, cell, d):
    return drc_magic.run(gds, cell, d / f"m_{cell}")


def _klayout_rules(res) -> dict:
    return dict(res.details.get("categories", {}))


def _magic_rules(res) -> dict:
    """Magic's rule texts end in the rule's name in brackets: name -> count."""
    tags = {}
    for why, n in res.details.get("categories", {}).items():
        m = _MAGIC_TAG.search(why)
        assert m, f"Magic rule text without a rule name: {why!r}"
        tags[m.group(1)] = tags.get(m.group(1), 0) + n
    return tags


# deck -> (tool, run, rules found, the rule name a case past its limit must show; None: none)
DECKS = {
    # poly.4 is absent from KLayout's: sky130A_mr.drc has no poly-to-diff check (Magic's covers it)
    "klayout": ("klayout", _klayout, _klayout_rules, lambda c: c.klayout),
    "magic": ("magic", _magic, _magic_rules, lambda c: c.magic),
}


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_every_rule_at_its_limit_passes(edges, deck):
    tool, run, rules_of, _ = DECKS[deck]
    need_kit(tool)
    gds, d, _ = edges
    res = run(gds, E.CELL_AT, d)
    assert "error" not in res.details, res.details
    assert res.passed and res.error_count == 0 and rules_of(res) == {}, res.details


# Listed misses: (deck, case) pairs the sign-off path does not catch yet. Each is a strict
# expected failure, so that the test fails once the miss is mended and the entry stands.
MISSES: dict = {}
# Mended: ("magic", "met2_width") stood here while chopflow/signoff/drc_magic.py listed errors
# inside the cell's box alone; Magic marks a width error on the missing strip beside the narrow
# shape, outside the box for a shape on the cell's edge. The wrapper now lists over a halo and
# fails when its listing and Magic's own count disagree on whether the cell has errors
# (tests/test_signoff_wrappers.py::test_magic_listing_short_of_its_count_fails).


@pytest.mark.parametrize("deck, case", [
    pytest.param(deck, c.name, marks=[pytest.mark.xfail(strict=True, reason=MISSES[deck, c.name])]
                 if (deck, c.name) in MISSES else [])
    for deck in sorted(DECKS) for c in E.CASES])
def test_one_rule_past_fails_for_that_rule_alone(edges, deck, case):
    """One case 5 nm past its limit, every other case at its limit in the same cell:
    the deck flags that case's rule and no other. A rule the deck has no check for
    (poly.4 in KLayout's) leaves the cell clean: the gap is the deck's, and
    test_edge_values_are_the_kit_decks says when the kit closes it."""
    tool, run, rules_of, rule_of = DECKS[deck]
    need_kit(tool)
    gds, d, _ = edges
    c = next(c for c in E.CASES if c.name == case)
    res = run(gds, E.past_cell(c), d)
    assert "error" not in res.details, res.details
    rules = rules_of(res)
    expected = rule_of(c)
    if expected is None:
        assert res.passed and res.error_count == 0 and rules == {}, res.details
        return
    assert not res.passed and res.error_count == sum(rules.values()), res.details
    assert set(rules) == {expected}, rules
    assert rules[expected] > 0, rules
