"""Planted faults: each sign-off step must catch its fault, or CI fails."""
import re

import pytest

from chopflow import flow
from chopflow.signoff import drc_klayout, drc_magic, extract, lvs, xschem_netlist
from tests.kit_guard import need_kit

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


def test_spacing_cut_fails_both_drc_decks(block):
    gds = _planted_gds(block, "spacing")
    k = drc_klayout.run(gds, block.cell, block.path("drc_k", "x.lyrdb"))
    m = drc_magic.run(gds, block.cell, block.path("drc_m"))
    assert not k.passed and k.error_count > 0, k.details
    assert not m.passed and m.error_count > 0, m.details


def test_clean_layout_passes_both_drc_decks(block):
    """The control: the same script without the plant is clean, so the fault is what fails."""
    gds = block.path("layout", f"{block.cell}.gds")
    gds.parent.mkdir(parents=True, exist_ok=True)
    block.layout.build(gds)
    assert drc_klayout.run(gds, block.cell, block.path("drc_k0", "x.lyrdb")).passed
    assert drc_magic.run(gds, block.cell, block.path("drc_m0")).passed


def test_open_input_chopper_switch_fails_lvs(block):
    gds = _planted_gds(block, "open_chopper_switch")
    ref = xschem_netlist.netlist(block.sch, block.path("netlist", "lvs"), lvs=True)
    ex = extract.run(gds, block.cell, block.path("ex_open"))
    assert ex.passed, ex.details
    res = lvs.run(ex.details["lvs_netlist"], ref, block.cell, block.path("lvs_open"))
    assert not res.passed and res.error_count > 0, res.details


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
    assert not res.passed
    assert any(m.startswith("phase_margin_deg") for m in res.details["misses"]), res.details["misses"]
