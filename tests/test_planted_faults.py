"""Planted faults: each sign-off step must catch its fault, or CI fails. Each verdict goes
through tests/planted.py into build/planted_faults/, which the spec check reads to keep
spec/unmet.yaml's faults_not_caught exact."""
import json
import re
from pathlib import Path

import numpy as np
import pytest

from chopflow import flow
from chopflow.signoff import drc_klayout, drc_magic, extract, lvs, xschem_netlist
from tests.kit_guard import need_kit
from tests.planted import judge

BLOCK = "chopper_opamp"


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    need_kit("klayout", "magic", "netgen", "xschem", "ngspice")
    return flow.Block(BLOCK, build_root=tmp_path_factory.mktemp("faults"))


def _planted_gds(block, plant):
    gds = block.path("layout", f"{block.cell}_{plant}.gds")
    gds.parent.mkdir(parents=True, exist_ok=True)
    block.layout.build(gds, plant=plant)
    return gds


@pytest.mark.planted_fault
def test_spacing_cut_fails_both_drc_decks(block):
    gds = _planted_gds(block, "spacing")
    k = drc_klayout.run(gds, block.cell, block.path("drc_k", "x.lyrdb"))
    m = drc_magic.run(gds, block.cell, block.path("drc_m"))
    judge("spacing", not k.passed and k.error_count > 0 and not m.passed and m.error_count > 0,
          f"KLayout {k.error_count} errors, Magic {m.error_count} errors")


def test_clean_layout_passes_both_drc_decks():
    """The control: the same script without the plant is clean, so the fault is what fails.
    The flow's own DRC steps ran both decks on that layout (make test runs them first):
    their records are read, not run again."""
    need_kit()
    records = flow.ROOT / "build" / BLOCK / "steps"
    for step in ("drc_klayout", "drc_magic"):
        path = records / f"{step}.json"
        assert path.is_file(), f"{path} missing: the flow's {step} step writes it"
        rec = json.loads(path.read_text())
        assert rec["passed"] and rec["error_count"] == 0, rec
        assert Path(rec["details"]["gds"]).resolve() == flow.Block(BLOCK).gds.resolve(), rec["details"]["gds"]


@pytest.fixture(scope="module")
def lvs_ref(block):
    """The schematic's LVS netlist, made once for every LVS plant."""
    return xschem_netlist.netlist(block.sch, block.path("netlist", "lvs"), lvs=True)


def _planted_lvs(block, lvs_ref, plant):
    """Draw the plant, extract it (Magic) and compare it with the schematic (netgen):
    (the lvs StepResult, the extracted netlist)."""
    gds = _planted_gds(block, plant)
    ex = extract.run(gds, block.cell, block.path(f"ex_{plant}"))
    assert ex.passed, ex.details
    res = lvs.run(ex.details["lvs_netlist"], lvs_ref, block.cell, block.path(f"lvs_{plant}"))
    return res, Path(ex.details["lvs_netlist"])


@pytest.mark.planted_fault
def test_open_input_chopper_switch_fails_lvs(block, lvs_ref):
    res, _ = _planted_lvs(block, lvs_ref, "open_chopper_switch")
    judge("open_chopper_switch", not res.passed and res.error_count > 0,
          f"LVS {res.error_count} errors: {res.details.get('problems')}")


def _drawn_w(netlist: Path, plant: str, block) -> list:
    """The W Magic extracted for the W plant's device: its cards matched by nets."""
    name, _w = block.layout.W_PLANTS[plant]
    nets = " ".join(block.layout.DEVICES[name][-1])
    return re.findall(r"^X\S* %s sky130_fd_pr__nfet_01v8 .*\bw=([\d.]+)" % re.escape(nets),
                      netlist.read_text(), re.M)


@pytest.mark.planted_fault
@pytest.mark.parametrize("plant", ["w_plus_2pct", "w_minus_2pct"])
def test_w_past_tolerance_fails_lvs_on_property_only(block, lvs_ref, plant):
    """A device drawn 2 % wide or narrow (netgen's kit setup allows 1 % on W) fails LVS as
    a property error of that device, with the topology matched: no other problem."""
    name, w = block.layout.W_PLANTS[plant]
    res, net = _planted_lvs(block, lvs_ref, plant)
    assert _drawn_w(net, plant, block) == [f"{w:g}"]
    probs = res.details["problems"]
    text = Path(res.report).read_text()
    property_only = "text: property errors" in probs and all("propert" in p for p in probs) and \
        "Final result: Circuits match uniquely." in text and \
        bool(re.search(r":%s:\s*\n\s*w circuit1: %g\s+circuit2: %g\s" % (name, w, block.layout.DEVICES[name][1]), text))
    judge(plant, not res.passed and property_only,
          f"{name} drawn {w:g} um: LVS passed {res.passed}, problems {probs}, "
          f"a property error of that device's W alone: {property_only}")


@pytest.mark.parametrize("plant", ["w_plus_0p5pct", "w_minus_0p5pct"])
def test_w_inside_tolerance_passes_lvs(block, lvs_ref, plant):
    """The same device drawn 0.5 % wide or narrow is inside netgen's 1 %: LVS must pass,
    with the changed W really in the extracted netlist."""
    _name, w = block.layout.W_PLANTS[plant]
    res, net = _planted_lvs(block, lvs_ref, plant)
    assert _drawn_w(net, plant, block) == [f"{w:g}"]
    assert res.passed and res.error_count == 0, res.details


@pytest.mark.planted_fault
def test_short_between_signal_nets_fails_lvs(block, lvs_ref):
    """A met3 bridge from inp to inn: one net fewer in the layout, a topology mismatch."""
    res, _ = _planted_lvs(block, lvs_ref, "short_signal_nets")
    probs = res.details["problems"]
    judge("short_signal_nets", not res.passed and "text: netlists do not match" in probs and
          any("net counts differ" in p for p in probs), f"LVS problems {probs}")


@pytest.mark.planted_fault
def test_quarter_miller_cap_fails_phase_margin(block, tmp_path):
    text = block.sch.read_text()
    quarter, n = re.subn(r"(name=Cmiller model=cap_mim_m3_1) W=(\S+) L=(\S+)",
                         lambda m: f"{m.group(1)} W={float(m.group(2)) / 2:g} L={float(m.group(3)) / 2:g}", text)
    assert n == 1, "Miller capacitor not found in the schematic"
    sch = tmp_path / f"{block.cell}.sch"
    sch.write_text(quarter)
    net = xschem_netlist.netlist(sch, tmp_path / "sim", lvs=False)
    assert "W=25 L=25" in net.read_text()
    figures, res = flow.simulate(block, net, "schematic", "short", tmp_path / "runs")
    pm = [m for m in res.details["misses"] if m.startswith("phase_margin_deg")]
    judge("quarter_miller_cap", not res.passed and bool(pm), f"misses {res.details['misses']}")


# one input-chopper switch four times wider, on either input: Mchop_in1 carries inp (the
# bench's ideal source), Mchop_in2 carries inn (R_F || R_G = 9 kOhm behind it). Every fault
# here must be caught, or stand in spec/unmet.yaml's faults_not_caught with its reason.
WIDE_SWITCH_FAULTS = {"input_chopper_switch_4x": "Mchop_in1", "input_chopper_switch_4x_inn_side": "Mchop_in2"}


def _wide_switch_schematic(block, tmp_path, switch: str) -> "Path":
    """A copy of the schematic with one input-chopper switch four times wider."""
    text = block.sch.read_text()
    wide, n = re.subn(r"(name=%s\nL=\S+\nW=)(\S+)" % switch, lambda m: f"{m.group(1)}{4 * float(m.group(2)):g}", text)
    assert n == 1, f"input-chopper switch {switch} not found in the schematic"
    sch = tmp_path / f"{block.cell}.sch"
    sch.write_text(wide)
    return sch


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
    fault_net = xschem_netlist.netlist(_wide_switch_schematic(block, tmp_path, switch), tmp_path / "fault", lvs=False)
    assert re.search(rf"X{switch} .* W=4 ", fault_net.read_text()), "the fault did not reach the netlist"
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
