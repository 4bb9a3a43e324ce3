"""Every DRC gate at its edge (issue 9): each rule drawn exactly at its limit must
pass both decks, and one 5 nm grid step past it must fail for that rule and no
other.  The cells are tests.faults.drc_edge_cells; two runs per deck (all "at"
cases in one cell, all "past" cases in another, 10 um apart)."""
from __future__ import annotations

import re

import pytest

from chopflow import kit
from chopflow.signoff import drc_klayout, drc_magic
from tests.faults import drc_edge_cells as E
from tests.kit_guard import need_kit

_MAGIC_TAG = re.compile(r"\(([^()]+)\)\s*$")


@pytest.fixture(scope="module")
def edges(tmp_path_factory):
    d = tmp_path_factory.mktemp("drc_edges")
    gds = d / "edges.gds"
    E.build(gds)
    return gds, d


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


# deck -> (tool, run, rules found, the rule names the past cell must show)
DECKS = {
    # poly.4 is absent from KLayout's: sky130A_mr.drc has no poly-to-diff check (Magic's covers it)
    "klayout": ("klayout", _klayout, _klayout_rules, {c.klayout for c in E.CASES if c.klayout}),
    "magic": ("magic", _magic, _magic_rules, {c.magic for c in E.CASES}),
}


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_at_rule_passes(edges, deck):
    tool, run, _, _ = DECKS[deck]
    need_kit(tool)
    gds, d = edges
    res = run(gds, E.CELL_AT, d)
    assert res.passed and res.error_count == 0, res.details


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_past_rule_fails_for_that_rule(edges, deck):
    tool, run, rules_of, expected = DECKS[deck]
    need_kit(tool)
    gds, d = edges
    res = run(gds, E.CELL_PAST, d)
    rules = rules_of(res)
    assert not res.passed and res.error_count == sum(rules.values()), res.details
    assert set(rules) == expected, rules
    assert all(n > 0 for n in rules.values()), rules
