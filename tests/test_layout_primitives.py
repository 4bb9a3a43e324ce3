"""Layout primitives: DRC clean (KLayout + Magic), expected devices, LVS."""
from __future__ import annotations


import pytest

from tests.kit_guard import need_kit

from chopflow.layout import testcell as T





@pytest.fixture(scope="module")
def testcell(tmp_path_factory):
    d = tmp_path_factory.mktemp("primitives")
    gds = d / "primitives_test.gds"
    T.build(gds)
    return gds, d


@pytest.fixture(scope="module")
def variants(tmp_path_factory):
    d = tmp_path_factory.mktemp("variants")
    gds = d / "primitives_variants.gds"
    T.build_variants(gds)
    return gds, d


def test_klayout_drc_testcell(testcell):
    need_kit("klayout")
    gds, d = testcell
    assert T.klayout_drc(gds, d / "kdrc") == {}


def test_klayout_drc_variants(variants):
    need_kit("klayout")
    gds, d = variants
    assert T.klayout_drc(gds, d / "kdrc", T.VARIANTS_CELL) == {}


def test_magic_drc_testcell(testcell):
    need_kit("magic")
    gds, d = testcell
    res = T.magic_drc(gds, d / "mdrc")
    assert res.passed and res.error_count == 0, res.details


def test_extraction_and_lvs_testcell(testcell):
    need_kit("magic", "netgen")
    gds, d = testcell
    sp = T.magic_extract(gds, d / "ext")
    assert T.device_summary(sp) == sorted(T.EXPECTED_DEVICES)
    # every device terminal lands on its labelled net
    nets = {m: set() for m, *_ in T.EXPECTED_DEVICES}
    for model, _w, _l, nodes in T.parse_devices(sp):
        nets[model].add(frozenset(nodes))
    assert nets["sky130_fd_pr__nfet_01v8"] == {frozenset({"DN", "GN", "SN", "VSS"})}
    assert nets["sky130_fd_pr__pfet_01v8"] == {frozenset({"DP", "GP", "SP", "VDD"})}
    assert nets["sky130_fd_pr__cap_mim_m3_1"] == {frozenset({"C0", "C1"})}
    # res_xhigh_po: both heads on their labels, the body on the substrate (VSS)
    assert nets["sky130_fd_pr__res_xhigh_po"] == {frozenset({"RA", "RB", "VSS"})}
    res = T.netgen_lvs(sp, T.REF_SPICE, d / "lvs")
    assert res.passed, res.details


@pytest.mark.parametrize("wrong", ["W=2 L=4", "W=2.5 L=3.5"])
def test_lvs_catches_wrong_resistor_size(testcell, tmp_path, wrong):
    """The same layout against a reference whose res_xhigh_po is longer or wider:
    netgen must report the property error (its tolerance is 1 %)."""
    need_kit("magic", "netgen")
    gds, d = testcell
    sp = T.magic_extract(gds, d / "ext_wrong")
    ref = T.REF_SPICE.read_text()
    assert " W=2 L=3.5 " in ref
    bad = tmp_path / "primitives_ref_wrong_res.spice"
    bad.write_text(ref.replace(" W=2 L=3.5 ", f" {wrong} "))
    res = T.netgen_lvs(sp, bad, tmp_path / "lvs")
    assert not res.passed and res.error_count > 0, res.details
    assert any("propert" in p for p in res.details["problems"]), res.details["problems"]


def test_extraction_variants(variants):
    need_kit("magic")
    gds, d = variants
    sp = T.magic_extract(gds, d / "ext", T.VARIANTS_CELL)
    assert T.device_summary(sp) == sorted(T.EXPECTED_VARIANT_DEVICES)
