"""Planted faults: each sign-off step must catch its fault, or CI fails. A fault is a patch
applied to a copy of the healthy block (tests/faults): the flow's GDS edited with
klayout.db, or a copy of the schematic patched from tests/cases/faults; the block's own
files never draw a fault. Each damaged copy is checked to differ from the healthy block
where the fault means it to, and nowhere else, before its gate is judged. Each verdict
goes through tests/planted.py into build/planted_faults/, which the spec check reads to
keep spec/unmet.yaml's faults_not_caught exact."""
import json
from pathlib import Path

import numpy as np
import pytest

from chopflow import flow
from chopflow.signoff import drc_klayout, drc_magic, extract, lvs, xschem_netlist
from tests.faults import gds, netlist, patch
from tests.kit_guard import need_kit
from tests.planted import judge

BLOCK = "chopper_opamp"
# the flow's own build (make signoff-short writes it): the healthy GDS, its netlists and its
# step records, against which every copy is damaged and compared
HEALTHY = flow.Block(BLOCK)

# m2.2 asks 0.14 um: the square sits 0.10 um off, a miss no rounding can hide; 0.4 um a
# side clears met2's width and area rules, and 1 um around it holds no other met2
SPACING_GAP_NM, SPACING_SQUARE_NM, SPACING_CLEAR_NM = 100, 400, 1000
# the input-chopper switch left open: its source bar's via1 up to the pair-gate track
OPEN_SWITCH, OPEN_TERMINAL = "Mchop_in3", "S"
BRIDGE_NM = 400                 # the met3 tracks' own width (met3.1 asks 0.3 um)


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    need_kit("klayout", "magic", "netgen", "xschem", "ngspice")
    return flow.Block(BLOCK, build_root=tmp_path_factory.mktemp("faults"))


def _healthy(path: Path) -> Path:
    assert path.is_file(), f"{path} missing: the flow's steps write it (make signoff-short)"
    return path


def _terminals() -> dict:
    """What the layout step reported it drew, checked to describe the GDS on disk."""
    rec = json.loads(_healthy(HEALTHY.path("steps", "layout.json")).read_text())["details"]
    assert Path(rec["gds"]).resolve() == HEALTHY.gds.resolve(), rec["gds"]
    healthy = gds.Copy(_healthy(HEALTHY.gds), HEALTHY.cell)
    box = healthy.top.dbbox()
    assert [round(v, 3) for v in (box.left, box.bottom, box.right, box.top)] == \
        [round(v, 3) for v in rec["bbox_um"]], "the layout record does not describe the GDS on disk"
    return rec["terminals"]


def _damage(block, name: str, edit):
    """The healthy GDS copied, edited by edit(copy) and written under the test's build:
    (damaged GDS, its changes against the healthy one by layer, what edit returned)."""
    copy = gds.Copy(_healthy(HEALTHY.gds), block.cell)
    what = edit(copy)
    out = copy.write(block.path("layout", f"{block.cell}_{name}.gds"))
    return out, gds.changes(HEALTHY.gds, out, block.cell), what


def _extract_and_compare(block, layout: Path, name: str):
    """Extract the damaged copy (Magic) and compare it with the flow's schematic netlist
    (netgen): (the lvs StepResult, the extracted netlist)."""
    # the schematic's port order, as the flow's extraction: the fault alone makes LVS fail
    ex = extract.run(layout, block.cell, block.path(f"ex_{name}"),
                     port_order=extract.reference_ports(_healthy(HEALTHY.lvs_ref), block.cell))
    # a short merges two ports into one, which the extraction names as a port order it could
    # not write; anything else is a broken extraction, not the fault
    assert Path(ex.details["lvs_netlist"]).is_file() and \
        all("not in the order asked" in p for p in ex.details["problems"]), ex.details
    res = lvs.run(ex.details["lvs_netlist"], _healthy(HEALTHY.lvs_ref), block.cell, block.path(f"lvs_{name}"))
    return res, Path(ex.details["lvs_netlist"])


def _patched_netlist(block, tmp_path, fault: str, instance: str) -> tuple:
    """The schematic copied and patched with the fault's diff, netlisted for simulation:
    (netlist, the instance's card there). The patch must have reached the netlist: the
    instance's card changed, no other card."""
    sch = patch.apply(fault, block.sch, tmp_path / "sch")
    net = xschem_netlist.netlist(sch, tmp_path / "sim", lvs=False)
    removed, added = netlist.card_changes(_healthy(HEALTHY.sim_netlist), net)
    assert len(removed) == len(added) == 1, (removed, added)
    assert removed[0].split()[0] == added[0].split()[0] == f"X{instance}", (removed, added)
    return net, added[0]


@pytest.mark.planted_fault
def test_spacing_cut_fails_both_drc_decks(block):
    layout, changed, square = _damage(block, "spacing", lambda c: gds.cut_spacing(
        c, "met2", SPACING_GAP_NM, SPACING_SQUARE_NM, SPACING_CLEAR_NM))
    assert set(changed) == {"met2"} and changed["met2"].removed.is_empty(), changed
    assert gds.same_area(changed["met2"].added, [square]), changed["met2"].added
    k = drc_klayout.run(layout, block.cell, block.path("drc_k", "x.lyrdb"))
    m = drc_magic.run(layout, block.cell, block.path("drc_m"))
    k_rules, m_rules = k.details.get("categories", {}), m.details.get("categories", {})
    # caught means each deck fails on the met2 spacing rule, and on nothing else
    judge("spacing", not k.passed and not m.passed and set(k_rules) == {"m2.2"} and bool(m_rules)
          and all(why.endswith("(met2.2)") for why in m_rules),
          f"met2 square {SPACING_GAP_NM} nm off a met2 shape at {square}: KLayout {k.error_count} errors "
          f"{k_rules}, Magic {m.error_count} errors {m_rules}")


def test_clean_layout_passes_drc_and_lvs():
    """The control: the healthy GDS every fault copies is clean in both decks and matches
    the schematic. The flow's own steps ran them on that GDS (make test runs them first):
    their records are read, not run again."""
    need_kit()
    records = {s: json.loads(_healthy(HEALTHY.path("steps", f"{s}.json")).read_text())
               for s in ("drc_klayout", "drc_magic", "lvs")}
    for step, rec in records.items():
        assert rec["passed"] and rec["error_count"] == 0, (step, rec)
    for step in ("drc_klayout", "drc_magic"):
        assert Path(records[step]["details"]["gds"]).resolve() == HEALTHY.gds.resolve(), records[step]["details"]


@pytest.mark.planted_fault
def test_open_input_chopper_switch_fails_lvs(block):
    term = _terminals()[OPEN_SWITCH][OPEN_TERMINAL]
    layout, changed, cuts = _damage(block, "open_chopper_switch",
                                    lambda c: gds.delete_cuts(c, "via", c.box(term["box_um"])))
    assert len(cuts) == 1 and set(changed) == {"via"}, (cuts, changed)
    assert gds.same_area(changed["via"].removed, cuts) and changed["via"].added.is_empty()
    res, ext = _extract_and_compare(block, layout, "open_chopper_switch")
    # reached the netlist: the switch's card alone moved, its source off its net onto a new one
    removed, added = netlist.card_changes(_healthy(HEALTHY.lvs_netlist), ext, named=False)
    new = netlist.nets(ext) - netlist.nets(HEALTHY.lvs_netlist)
    assert len(removed) == len(added) == 1 and term["net"] in removed[0].split(), (removed, added)
    assert term["net"] not in added[0].split() and len(new) == 1 and new <= set(added[0].split()), (added, new)
    judge("open_chopper_switch", not res.passed and res.error_count > 0,
          f"{OPEN_SWITCH} {OPEN_TERMINAL} ({term['net']}) without its via1: LVS {res.error_count} errors: "
          f"{res.details.get('problems')}")


@pytest.mark.planted_fault
def test_short_between_signal_nets_fails_lvs(block):
    """A met3 bridge from inp to inn: one net fewer in the layout, a topology mismatch."""
    layout, changed, strip = _damage(block, "short_signal_nets",
                                     lambda c: gds.bridge(c, "met3", "inp", "inn", BRIDGE_NM))
    assert set(changed) == {"met3"} and changed["met3"].removed.is_empty(), changed
    added = changed["met3"].added
    assert added.count() == 1 and added.bbox().inside(strip), (added, strip)
    res, ext = _extract_and_compare(block, layout, "short_signal_nets")
    # reached the netlist: inp and inn are one net, and no net is new
    lost = netlist.nets(_healthy(HEALTHY.lvs_netlist)) - netlist.nets(ext)
    assert len(lost) == 1 and lost <= {"inp", "inn"} and netlist.nets(ext) <= netlist.nets(HEALTHY.lvs_netlist), lost
    probs = res.details["problems"]
    judge("short_signal_nets", not res.passed and "text: netlists do not match" in probs and
          any("net counts differ" in p for p in probs), f"met3 bridge at {strip}: LVS problems {probs}")


@pytest.mark.planted_fault
def test_quarter_miller_cap_fails_phase_margin(block, tmp_path):
    net, card = _patched_netlist(block, tmp_path, "quarter_miller_cap", "Cmiller")
    assert " W=25 L=25 " in card, card
    figures, res = flow.simulate(block, net, "schematic", "short", tmp_path / "runs")
    pm = [m for m in res.details["misses"] if m.startswith("phase_margin_deg")]
    judge("quarter_miller_cap", not res.passed and bool(pm), f"misses {res.details['misses']}")


# one input-chopper switch four times wider, on either input: Mchop_in1 carries inp (the
# bench's ideal source), Mchop_in2 carries inn (R_F || R_G = 9 kOhm behind it). Every fault
# here must be caught, or stand in spec/unmet.yaml's faults_not_caught with its reason.
WIDE_SWITCH_FAULTS = {"input_chopper_switch_4x": "Mchop_in1", "input_chopper_switch_4x_inn_side": "Mchop_in2"}


@pytest.mark.planted_fault
@pytest.mark.parametrize("fault", sorted(WIDE_SWITCH_FAULTS))
def test_wide_input_chopper_switch_fails_residual_offset(block, tmp_path, healthy_offset_tt, fault):
    """One input-chopper switch widened fourfold unbalances the charge the switches inject
    at every edge: the residual offset row must fail. Caught means the row passes the
    healthy amplifier and misses the faulted one (same seeds, short Monte Carlo, tt,
    schematic). While the fault stands in spec/unmet.yaml's faults_not_caught, the test
    is an expected failure that says why; once caught, it must come off that list."""
    from blocks.chopper_opamp import offset
    from chopflow import spec

    row = next(r for r in spec.load_rows() if r.name == offset.ROW)
    switch = WIDE_SWITCH_FAULTS[fault]
    fault_net, card = _patched_netlist(block, tmp_path, fault, switch)
    assert " W=4 " in card, card
    data, problems = offset.measure(fault_net, "schematic", "short", tmp_path / "runs_fault", corners=["tt"])
    assert not problems, problems
    h, f = healthy_offset_tt["corners"]["tt"], data["corners"]["tt"]
    shift = np.subtract(f["per_seed"]["chopped_uv"], h["per_seed"]["chopped_uv"])
    stderr = np.std(shift, ddof=1) / np.sqrt(shift.size)
    # the bench sees the fault at all: the paired shift stands clear of its own scatter
    assert abs(shift.mean()) > 4 * stderr, (shift.mean(), stderr)
    # the static offsets do not move: the fault acts only through the switching edges
    assert abs(f["static_phase_mean"]["mean"] - h["static_phase_mean"]["mean"]) < 0.1 * abs(shift.mean())
    caught = row.passes(h["chopped"]["value"]) and not row.passes(f["chopped"]["value"])
    story = (f"residual offset row (<= {row.limit:g} uV): healthy {h['chopped']['value']:.1f} uV, "
             f"fault {f['chopped']['value']:.1f} uV; the fault moves the mean by {shift.mean():+.2f} uV "
             f"(+- {stderr:.2f}), systematic {h['systematic']['chopped_uv']:+.2f} -> {f['systematic']['chopped_uv']:+.2f} uV")
    judge(fault, caught, story)
