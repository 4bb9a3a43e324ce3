"""Sign-off wrapper tests: live tool runs on tiny klayout.db fixtures and
unit tests of the judges on stored netgen/xschem outputs (tests/cases)."""
from __future__ import annotations

import json
import sys
from pathlib import Path

import pytest

from tests.kit_guard import need_kit

from chopflow import kit, ngspice
from chopflow.signoff import (drc_klayout, drc_magic, extract, lvs,
                              xschem_netlist)
from chopflow.signoff.common import StepResult, run_tool

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "tests" / "signoff"




# ---------------------------------------------------------------- fixtures
def _write_gds(path: Path) -> Path:
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001

    def box(c, l, d, x1, y1, x2, y2):
        c.shapes(ly.layer(l, d)).insert(db.DBox(x1, y1, x2, y2))

    # met1 wire pairs: 0.10 um gap (< 0.14 um met1.2) and 0.30 um gap
    for name, gap in (("M1BAD", 0.10), ("M1GOOD", 0.30)):
        c = ly.create_cell(name)
        box(c, 68, 20, 0, 0, 1.0, 0.5)
        box(c, 68, 20, 1.0 + gap, 0, 2.0 + gap, 0.5)

    # one minimal nfet W=0.42 L=0.15 with a labelled p-tap as body
    c = ly.create_cell("NFET1")
    box(c, 65, 20, 0, 0, 0.755, 0.42)           # diff
    box(c, 66, 20, 0.32, -0.13, 0.47, 0.75)     # gate poly
    box(c, 66, 20, 0.23, 0.75, 0.56, 1.08)      # poly contact pad
    box(c, 95, 20, 0.21, 0.73, 0.58, 1.10)      # npc
    box(c, 93, 44, -0.125, -0.125, 0.88, 0.545)  # nsdm
    for x in (0.06, 0.525):                     # S/D licon + li1
        box(c, 66, 44, x, 0.125, x + 0.17, 0.295)
        box(c, 67, 20, x, 0.045, x + 0.17, 0.375)
    box(c, 66, 44, 0.31, 0.83, 0.48, 1.0)
    box(c, 67, 20, 0.31, 0.75, 0.48, 1.08)
    box(c, 65, 44, 1.1, 0, 1.44, 0.42)          # tap
    box(c, 94, 20, 0.975, -0.125, 1.565, 0.545)  # psdm
    box(c, 66, 44, 1.185, 0.125, 1.355, 0.295)
    box(c, 67, 20, 1.185, 0.045, 1.355, 0.375)
    for s, x, y in (("S", 0.145, 0.2), ("D", 0.61, 0.2),
                    ("G", 0.395, 0.9), ("B", 1.27, 0.2)):
        for purpose in (5, 16):
            c.shapes(ly.layer(67, purpose)).insert(db.DText(s, x, y))
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


@pytest.fixture(scope="module")
def gds():
    return _write_gds(BUILD / "fixtures.gds")


@pytest.fixture(scope="module")
def extracted(gds):
    need_kit("magic")
    # the reference's port order (D G S B), as the flow's extraction step asks for it
    return extract.run(gds, "NFET1", BUILD / "ext" / "lvs", BUILD / "ext" / "pex",
                       port_order=extract.reference_ports(CASES / "NFET1_ref.spice", "NFET1"))


# ---------------------------------------------------------------- kit
def test_kit_defaults_and_nokit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("PDK", raising=False)
    assert kit.pdk_root() == Path("/opt/pdk") and kit.pdk_name() == "sky130A"
    assert kit.kit_dir() == Path("/opt/pdk/sky130A")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.NoKitError) as e:
        kit.require_kit()
    assert str(e.value).startswith("nokit:")
    with pytest.raises(kit.NoKitError):
        drc_klayout.run(tmp_path / "x.gds", "X", tmp_path / "x.lyrdb")


def test_kit_paths_exist():
    need_kit()
    for p in (kit.magicrc(), kit.netgen_setup(), kit.klayout_drc_deck(),
              kit.xschemrc(), kit.ngspice_lib()):
        assert p.is_file(), p


def _no_tools(monkeypatch, tmp_path):
    """Every tool missing: the tools' PATH holds one empty folder."""
    empty = tmp_path / "no_tools"
    empty.mkdir()
    env = dict(kit.tool_env(), PATH=str(empty))
    monkeypatch.setattr(kit, "tool_env", lambda: env)


def test_run_tool_missing_executable_is_recorded(monkeypatch, tmp_path):
    _no_tools(monkeypatch, tmp_path)
    tr = run_tool(["klayout", "-v"], tmp_path / "run", "missing")
    assert tr.returncode is None and not tr.started
    assert "klayout could not be started" in tr.not_started
    assert "could not be started" in tr.log.read_text()


def test_run_tool_runs_a_tool_to_its_end(tmp_path):
    tr = run_tool([sys.executable, "-c", "import sys; print('out'); sys.exit(3)"], tmp_path, "ok")
    assert tr.started and tr.returncode == 3 and tr.stdout.strip() == "out"


def test_every_wrapper_fails_without_its_tool(monkeypatch, tmp_path, gds):
    """A missing executable is a failed step in every wrapper, never a pass or a silent zero."""
    need_kit()
    _no_tools(monkeypatch, tmp_path)
    kdrc = drc_klayout.run(gds, "M1GOOD", tmp_path / "kdrc" / "good.lyrdb")
    assert not kdrc.passed and "klayout could not be started" in kdrc.details["error"], kdrc.to_json()
    mdrc = drc_magic.run(gds, "M1GOOD", tmp_path / "mdrc")
    assert not mdrc.passed and "magic could not be started" in mdrc.details["error"], mdrc.to_json()
    ext = extract.run(gds, "NFET1", tmp_path / "ext" / "lvs", tmp_path / "ext" / "pex")
    assert not ext.passed and "magic could not be started" in ext.details["problems"][0], ext.to_json()
    ref = CASES / "NFET1_ref.spice"
    l = lvs.run(ref, ref, "NFET1", tmp_path / "lvs")
    assert not l.passed and "netgen could not be started" in l.details["problems"][0], l.to_json()
    with pytest.raises(xschem_netlist.NetlistError, match="xschem could not be started"):
        xschem_netlist.netlist(CASES / "NFET1.sch", tmp_path / "xschem")


def test_stepresult_json():
    r = StepResult("x", False, 3, {"a": Path("/p")}, "/r")
    d = json.loads(r.to_json())
    assert d == {"name": "x", "passed": False, "error_count": 3,
                 "details": {"a": "/p"}, "report": "/r"}


# ---------------------------------------------------------------- DRC
def test_klayout_drc_bad_good_missing(gds):
    need_kit("klayout")
    d = BUILD / "kdrc"
    bad = drc_klayout.run(gds, "M1BAD", d / "bad.lyrdb")
    assert not bad.passed and bad.error_count > 0
    assert bad.details["categories"].get("m1.2", 0) > 0
    good = drc_klayout.run(gds, "M1GOOD", d / "good.lyrdb")
    assert good.passed and good.error_count == 0, good.to_json()
    assert Path(good.report).is_file() and (d / "good.klayout_drc.log").is_file()
    # unknown top cell: klayout writes no report -> must fail
    nocell = drc_klayout.run(gds, "NOPE", d / "nope.lyrdb")
    assert not nocell.passed and "error" in nocell.details


def test_count_lyrdb_unreadable(tmp_path):
    p = tmp_path / "x.lyrdb"
    p.write_text("<report-database><items><item><category>'a.1'</category>"
                 "</item><item><category>a.1</category></item>"
                 "<item><category>b</category></item></items></report-database>")
    assert drc_klayout.count_lyrdb(p) == {"a.1": 2, "b": 1}
    p.write_text("garbage")
    with pytest.raises(Exception):
        drc_klayout.count_lyrdb(p)


def test_magic_drc_bad_good_nocell(gds):
    need_kit("magic")
    d = BUILD / "mdrc"
    bad = drc_magic.run(gds, "M1BAD", d)
    assert not bad.passed and bad.error_count > 0, bad.to_json()
    assert any("met1.2" in k for k in bad.details["categories"])
    good = drc_magic.run(gds, "M1GOOD", d)
    assert good.passed and good.error_count == 0, good.to_json()
    nfet = drc_magic.run(gds, "NFET1", d)
    assert nfet.passed, nfet.to_json()
    # a cell that is not in the GDS must not pass as an empty clean cell
    nocell = drc_magic.run(gds, "NOPE", d)
    assert not nocell.passed and "NOCELL" in nocell.details["error"]


# ---------------------------------------------------------------- extraction
def test_extract_netlists(extracted):
    assert extracted.passed, extracted.to_json()
    lay = Path(extracted.details["lvs_netlist"]).read_text()
    assert ".subckt NFET1" in lay and "sky130_fd_pr__nfet_01v8" in lay
    assert "w=0.42" in lay and "l=0.15" in lay
    pex = Path(extracted.details["pex_netlist"]).read_text()
    assert extracted.details["pex_caps"] > 0
    assert ".subckt NFET1" in pex


def test_extract_missing_cell(gds):
    need_kit("magic")
    r = extract.run(gds, "NOPE", BUILD / "ext_nope")
    assert not r.passed and r.details["problems"]


# ---------------------------------------------------------------- xschem
def test_xschem_netlist_lvs_and_plain():
    need_kit("xschem")
    out = xschem_netlist.netlist(CASES / "NFET1.sch", BUILD / "xschem")
    text = out.read_text()
    assert ".subckt NFET1" in text and "W=0.42" in text
    assert "ad=" not in text   # the LVS form drops the diffusion geometry
    # the simulation form: still a .subckt, with the kit's full device cards
    sim = xschem_netlist.netlist(CASES / "NFET1.sch", BUILD / "xschem_sim", lvs=False)
    sim_text = sim.read_text()
    assert ".subckt NFET1" in sim_text and "ad=" in sim_text


def test_xschem_check_finds_commented_subckt(tmp_path):
    f = tmp_path / "x.spice"
    f.write_text("** .subckt NFET1 a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 L=0.15 W=0.42\n")
    assert xschem_netlist.check_netlist(f, "NFET1")


def test_xschem_check_unresolved_lib():
    probs = xschem_netlist.check_netlist(CASES / "xschem_unresolved_lib.spice",
                                         "TB")
    assert probs and "unresolved" in probs[0]
    assert xschem_netlist.check_netlist(CASES / "NFET1_ref.spice", "NFET1") == []


# ---------------------------------------------------------------- LVS
def test_lvs_live_match_and_wrong_refs(extracted):
    need_kit("netgen", "xschem")
    assert extracted.passed
    lay = extracted.details["lvs_netlist"]
    ref = xschem_netlist.netlist(CASES / "NFET1.sch", BUILD / "lvs_ref")
    ok = lvs.run(lay, ref, "NFET1", BUILD / "lvs" / "ok")
    assert ok.passed, ok.to_json()
    ok2 = lvs.run(lay, CASES / "NFET1_ref.spice", "NFET1", BUILD / "lvs" / "ok2")
    assert ok2.passed, ok2.to_json()
    wrong_w = lvs.run(lay, CASES / "NFET1_ref_wrongW.spice", "NFET1",
                      BUILD / "lvs" / "wrongW")
    assert not wrong_w.passed
    assert "text: property errors" in wrong_w.details["problems"]
    wrong_net = lvs.run(lay, CASES / "NFET1_ref_wrongnet.spice", "NFET1",
                        BUILD / "lvs" / "wrongnet")
    assert not wrong_net.passed
    # Magic's own order (no port_order) is not the reference's: netgen passes, the step fails
    own = extract.run(extracted.details["gds"], "NFET1", BUILD / "ext_own_order")
    assert own.passed and ngspice.subckt_ports(own.details["lvs_netlist"], "NFET1") != ["D", "G", "S", "B"]
    own_order = lvs.run(own.details["lvs_netlist"], ref, "NFET1", BUILD / "lvs" / "own_order")
    assert not own_order.passed and own_order.details["failed_terms"] == ["pin"], own_order.details
    assert lvs.judge(own_order.report) == []
    nocell = lvs.run(lay, CASES / "NFET1_ref.spice", "NOPE", BUILD / "lvs" / "nope")
    assert not nocell.passed and "missing" in nocell.details["problems"][0]


@pytest.mark.parametrize("case,expect", [
    ("netgen_match", []),
    ("netgen_property_error", ["property errors", "properties"]),
    ("netgen_pin_mismatch", ["failed pin matching", "port errors", "unmatched pin"]),
    ("netgen_pin_renamed", ["failed pin matching", "unmatched pin"]),
    ("netgen_net_mismatch", ["do not match", "net counts differ", "badnets"]),
])
def test_lvs_judge_samples(case, expect):
    probs = lvs.judge(CASES / f"{case}.txt", CASES / f"{case}.json")
    if not expect:
        assert probs == []
    for word in expect:
        assert any(word in p for p in probs), (word, probs)


def test_lvs_judge_property_error_despite_unique_match():
    text = (CASES / "netgen_property_error.txt").read_text()
    assert "Final result: Circuits match uniquely." in text  # netgen's trap
    assert lvs.judge_text(text) == ["text: property errors"]


def test_lvs_judge_json_counts():
    base = json.loads((CASES / "netgen_match.json").read_text())
    assert lvs.judge_json(base) == []
    bad = json.loads(json.dumps(base))
    bad[-1]["devices"][1][0][1] = 2
    assert any("device counts" in p for p in lvs.judge_json(bad))
    bad = json.loads(json.dumps(base))
    bad[-1]["pins"][1][0] = "(no matching pin)"
    assert any("unmatched pin" in p for p in lvs.judge_json(bad))
    assert lvs.judge_json([]) and lvs.judge_json({})


def test_lvs_judge_missing_report(tmp_path):
    assert "missing" in lvs.judge(tmp_path / "none.txt")[0]


@pytest.mark.parametrize("counted, listed, passes", [
    (0, 0, True),        # both zero: clean
    (1, 0, False),       # Magic counts an error its listing missed (one outside the listed box)
    (0, 1, False),       # a listing beyond Magic's count is as wrong
    (1, 2, False),       # agreeing that there are errors (Magic counts areas, the listing tiles)
])
def test_magic_listing_short_of_its_count_fails(monkeypatch, tmp_path, counted, listed, passes):
    """drc_magic.run holds its listing (`drc listall why` over a halo) to Magic's own count
    of the cell's errors (`drc listall count total`): errors on one side alone fail the
    step, and a missing count is a failure, never a pass."""
    from chopflow.signoff import common, drc_magic
    monkeypatch.setattr(drc_magic.kit, "require_kit", lambda: None)
    monkeypatch.setattr(drc_magic.kit, "magicrc", lambda: "none")

    def fake(text):
        def run_tool(cmd, run_dir, log_name, **kw):
            out = Path(run_dir) / "cell.magic_drc.tsv"
            out.write_text("".join(f"rule {i}\t1\n" for i in range(listed)))
            return common.ToolRun(0, text, "", 0.0, tmp_path / "magic.log")
        return run_tool
    monkeypatch.setattr(drc_magic, "run_tool", fake(f"{drc_magic.MARK} COUNTED {counted}\n"
                                                    f"{drc_magic.MARK} TOTAL {listed}\n"))
    res = drc_magic.run(tmp_path / "cell.gds", "cell", tmp_path / "a")
    assert res.passed is passes, res.details
    assert ("error" in res.details) is ((counted == 0) != (listed == 0)), res.details
    monkeypatch.setattr(drc_magic, "run_tool", fake(f"{drc_magic.MARK} TOTAL {listed}\n"))
    res = drc_magic.run(tmp_path / "cell.gds", "cell", tmp_path / "b")
    assert res.passed is False and "error" in res.details, res.details
