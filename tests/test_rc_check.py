"""Magic's RC netlist against the GDS (chopflow.signoff.rc_check): the wire-resistance
cross-check and the resistor-count gate on the op-amp's RC extraction, healthy and on
planted copies of the netlist that these tests write to tmp (the module has no such option)."""
from __future__ import annotations

from pathlib import Path
from types import SimpleNamespace

import pytest

from chopflow import kit
from chopflow.signoff import rc_check
from tests.kit_guard import need_kit

# The extraction under test, the three paths in one place: the flow's layout and extract
# steps write them (Magic's RC netlist as written, and its .res.ext).
BUILD = Path(__file__).resolve().parent.parent / "build" / "chopper_opamp"
RC_GDS = BUILD / "layout" / "chopper_opamp.gds"
RC_NETLIST = BUILD / "extract" / "rc" / "chopper_opamp.rc.magic.spice"
RC_RES_EXT = BUILD / "extract" / "rc" / "chopper_opamp.res.ext"
CELL = "chopper_opamp"

TOL = rc_check.WIRE_TOLERANCE_REL


# ---------------------------------------------------------------- fixtures
@pytest.fixture(scope="session")
def rc_inputs():
    for p in (RC_GDS, RC_NETLIST, RC_RES_EXT):
        assert p.is_file(), f"{p} missing: Magic's RC extraction of {CELL} (the flow's extract step)"
    return SimpleNamespace(gds=RC_GDS, netlist=RC_NETLIST, res_ext=RC_RES_EXT,
                           text=RC_NETLIST.read_text())


@pytest.fixture(scope="session")
def tech():
    need_kit()
    return kit.magic_tech()


@pytest.fixture(scope="session")
def healthy(rc_inputs, tech):
    """The healthy netlist's wire rows, and every rnode's position in um."""
    rows, problems = rc_check.compare_wires(rc_inputs.gds, CELL, rc_inputs.netlist,
                                            rc_inputs.res_ext, tech)
    res_text = rc_inputs.res_ext.read_text()
    unit = rc_check.res_ext_unit_um(rc_inputs.gds, CELL, res_text)
    nodes = {k: (x * unit, y * unit) for k, (x, y) in rc_check.res_ext_nodes(res_text).items()}
    return SimpleNamespace(rows={r["wire"]: r for r in rows}, problems=problems, nodes_um=nodes)


@pytest.fixture(scope="session")
def wire_count(rc_inputs):
    return rc_check.count_wires(rc_inputs.gds, CELL)


# ---------------------------------------------------------------- planted copies
def _write(tmp_path: Path, text: str) -> Path:
    p = tmp_path / f"{CELL}.rc.magic.spice"
    p.write_text(text)
    return p


def _map_resistors(text: str, new_ohm) -> str:
    """The netlist with R card values replaced where new_ohm(name, a, b, ohm) is not None."""
    out = []
    for line in text.splitlines(keepends=True):
        if line[:1] in ("R", "r"):
            f = line.split()
            v = new_ohm(f[0], f[1], f[2], float(f[3]))
            if v is not None:
                line = " ".join([f[0], f[1], f[2], repr(v)] + f[4:]) + "\n"
        out.append(line)
    return "".join(out)


def _at_1_milliohm(text: str, cards) -> str:
    return _map_resistors(text, lambda n, a, b, r: 1e-3 if n in cards else None)


def _scale_net(text: str, net: str, factor: float) -> str:
    return _map_resistors(text, lambda n, a, b, r: r * factor if rc_check.net_of(a) == net else None)


def _delete_shorting(text: str, delete) -> str:
    """The netlist without the R cards named in `delete`, each one's two nodes made one (a
    port keeps its name) on every card."""
    parent, find = rc_check.union_find()

    for name, a, b, _ in rc_check.resistor_cards(text):
        if name in delete:
            ra, rb = find(a), find(b)
            if ra != rb:
                if "." not in rb:
                    ra, rb = rb, ra
                parent[rb] = ra
    out = []
    for line in text.splitlines(keepends=True):
        f = line.split()
        if line[:1] in ("R", "r") and f[0] in delete:
            continue
        if line[:1] in ("R", "r", "C", "c", "X", "x"):
            line = " ".join([f[0]] + [find(t) if t in parent else t for t in f[1:]]) + "\n"
        out.append(line)
    return "".join(out)


def _inside(xy, box, slack_um=0.25) -> bool:
    x1, y1, x2, y2 = box
    return x1 - slack_um <= xy[0] <= x2 + slack_um and y1 - slack_um <= xy[1] <= y2 + slack_um


def _met3_cards(text, healthy, wire):
    """R cards of the wire's net with both nodes on the path's met3 piece."""
    box = next(p.box_um for p in healthy.rows[wire]["path"].pieces if p.layer == "met3")
    pos = healthy.nodes_um
    return {n for n, a, b, _ in rc_check.resistor_cards(text)
            if rc_check.net_of(a) == wire and a in pos and b in pos
            and _inside(pos[a], box) and _inside(pos[b], box)}


def _drop_cards(text, healthy, wire):
    """R cards from the path's end node up to a node on its met3 piece (via2, met2, via)."""
    row = healthy.rows[wire]
    box = next(p.box_um for p in row["path"].pieces if p.layer == "met3")
    pos, end = healthy.nodes_um, row["node_b"]
    return {n for n, a, b, _ in rc_check.resistor_cards(text)
            if end in (a, b) and _inside(pos[b if a == end else a], box)}


def _wires_failing(problems) -> set:
    return {w for w in ("inp", "ibias") if any(p.startswith(f"wire {w}") for p in problems)}


# ---------------------------------------------------------------- units (no files)
def test_network_resistance_by_hand():
    net = "\n".join([
        "* series 1 + 2, then 4 || 4, a bridge, another net and a 0-Ohm card",
        "R1 a a.n1 1", "R2 a.n1 a.n2 2",          # a -> a.n2: 3
        "R3 a.n2 a.n3 4", "R4 a.n2 a.n3 4",        # a.n2 -> a.n3: 2
        "R5 a.n3 a.t0 0",                           # a.t0 is a.n3
        "R6 b b.n1 1", "R7 b.n1 b.n9 7",
        "R8 a.n3 a.p 1", "R9 a.n3 a.q 1", "R10 a.p a.q 5", "R11 a.p a.r 1", "R12 a.q a.r 1",
        "C1 a.n1 b 1f",
    ])
    assert rc_check.network_resistance(net, "a", "a.n2") == pytest.approx(3.0)
    assert rc_check.network_resistance(net, "a", "a.t0") == pytest.approx(5.0)
    assert rc_check.network_resistance(net, "a.n3", "a.r") == pytest.approx(1.0)  # balanced bridge
    assert rc_check.network_resistance(net, "a.t0", "a.n3") == 0.0
    assert rc_check.network_resistance(net, "b", "b.n9") == pytest.approx(8.0)
    with pytest.raises(ValueError):
        rc_check.network_resistance(net, "a", "b.n1")     # another net
    with pytest.raises(ValueError):
        rc_check.network_resistance(net, "a", "a.n7")     # no such node
    with pytest.raises(ValueError):
        rc_check.network_resistance(net + "\nR13 a.x a.y 1\n", "a", "a.x")  # not connected


def test_tech_resistances_default_variant_only(tmp_path):
    t = tmp_path / "t.tech"
    t.write_text("\n".join([
        "tech", " format 35", "end", "extract",
        " style ngspice variants (),(hrhc)",
        " variants (),(orig)",
        " resist (allli)/locali 12800", " resist (allm1)/metal1 125", " resist (allm2)/metal2 125",
        " resist (allm3)/metal3 47", " resist (allm4)/metal4 47", " resist blocktypes None",
        " contact mcon 9300", " contact m2c 4500", " contact m3c 3410", " contact via3,x 3410",
        "variants (hrhc)", " resist (allm3)/metal3 56", " contact m3c 8000",
        " style other", " resist (allm3)/metal3 1", "end",
    ]) + "\n")
    r = rc_check.tech_resistances(t)
    assert r.sheet_ohm_per_sq["met3"] == pytest.approx(0.047)
    assert r.sheet_ohm_per_sq["li1"] == pytest.approx(12.8)
    assert r.via_ohm_per_cut["via2"] == pytest.approx(3.41)
    assert r.via_ohm_per_cut["via3"] == pytest.approx(3.41)


def test_tech_resistances_kit(tech):
    r = rc_check.tech_resistances(tech)
    assert r.sheet_ohm_per_sq == pytest.approx({"li1": 12.8, "met1": 0.125, "met2": 0.125,
                                                "met3": 0.047, "met4": 0.047})
    assert r.via_ohm_per_cut == pytest.approx({"mcon": 9.3, "via": 4.5, "via2": 3.41, "via3": 3.41})


# ---------------------------------------------------------------- 1. wire resistance
def test_res_ext_unit(rc_inputs):
    unit = rc_check.res_ext_unit_um(rc_inputs.gds, CELL, rc_inputs.res_ext.read_text())
    assert unit == pytest.approx(0.005)


def test_wires_agree(healthy):
    assert healthy.problems == []
    assert set(healthy.rows) == {"inp", "ibias"}
    for w, r in healthy.rows.items():
        pieces = ", ".join(f"{p.layer} {p.length_um:g}/{p.width_um:g} um = {p.squares:.2f} sq {p.ohm:.4f} Ohm"
                           for p in r["path"].pieces)
        vias = ", ".join(f"{v.layer} {v.cuts} cut {v.ohm:.3f} Ohm" for v in r["path"].vias)
        print(f"{w}: {r['node_a']} -> {r['node_b']}: GDS {r['gds_ohm']:.4f} Ohm ({pieces}"
              f"{'; ' + vias if vias else ''}), netlist {r['netlist_ohm']:.4f} Ohm, "
              f"{r['difference_rel']:+.3%}")
    assert healthy.rows["inp"]["path"].vias == []
    assert [v.layer for v in healthy.rows["ibias"]["path"].vias] == ["via2", "via"]
    assert [p.layer for p in healthy.rows["ibias"]["path"].pieces] == ["met3", "met2"]


@pytest.mark.parametrize("wire", ["inp", "ibias"])
def test_net_doubled_fails(rc_inputs, tech, tmp_path, wire):
    planted = _write(tmp_path, _scale_net(rc_inputs.text, wire, 2.0))
    problems = rc_check.cross_check(rc_inputs.gds, CELL, planted, rc_inputs.res_ext, tech)
    assert _wires_failing(problems) == {wire}, problems


def test_inp_met3_at_1_milliohm_fails(rc_inputs, tech, healthy, tmp_path):
    cards = _met3_cards(rc_inputs.text, healthy, "inp")
    assert cards
    planted = _write(tmp_path, _at_1_milliohm(rc_inputs.text, cards))
    problems = rc_check.cross_check(rc_inputs.gds, CELL, planted, rc_inputs.res_ext, tech)
    assert _wires_failing(problems) == {"inp"}, problems


def test_ibias_drop_at_1_milliohm_fails(rc_inputs, tech, healthy, tmp_path):
    cards = _drop_cards(rc_inputs.text, healthy, "ibias")
    assert len(cards) == 1
    planted = _write(tmp_path, _at_1_milliohm(rc_inputs.text, cards))
    problems = rc_check.cross_check(rc_inputs.gds, CELL, planted, rc_inputs.res_ext, tech)
    assert _wires_failing(problems) == {"ibias"}, problems


def test_ibias_drop_removed_nodes_merged_fails(rc_inputs, tech, healthy, tmp_path):
    cards = _drop_cards(rc_inputs.text, healthy, "ibias")
    planted = _write(tmp_path, _delete_shorting(rc_inputs.text, cards))
    problems = rc_check.cross_check(rc_inputs.gds, CELL, planted, rc_inputs.res_ext, tech)
    assert _wires_failing(problems) == {"ibias"}, problems


def test_met3_gone_on_both_wires_fails_through_inp(rc_inputs, tech, healthy, tmp_path):
    """The limit the two-wire choice covers: ibias's met3 resistors are 8 % of it (inside the
    tolerance); inp, met3 alone, is the wire that fails."""
    cards = _met3_cards(rc_inputs.text, healthy, "inp") | _met3_cards(rc_inputs.text, healthy, "ibias")
    planted = _write(tmp_path, _at_1_milliohm(rc_inputs.text, cards))
    rows, problems = rc_check.compare_wires(rc_inputs.gds, CELL, planted, rc_inputs.res_ext, tech)
    assert _wires_failing(problems) == {"inp"}, problems
    ibias = next(r for r in rows if r["wire"] == "ibias")
    assert -0.10 < ibias["difference_rel"] < -0.05


@pytest.mark.parametrize("wire", ["inp", "ibias"])
@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
@pytest.mark.parametrize("margin,passes", [(-0.01, True), (+0.01, False)], ids=["inside", "past"])
def test_tolerance_edges(rc_inputs, tech, healthy, tmp_path, wire, side, margin, passes):
    row = healthy.rows[wire]
    target = row["gds_ohm"] * (1 + side * (TOL + margin))
    planted = _write(tmp_path, _scale_net(rc_inputs.text, wire, target / row["netlist_ohm"]))
    problems = rc_check.cross_check(rc_inputs.gds, CELL, planted, rc_inputs.res_ext, tech)
    assert _wires_failing(problems) == (set() if passes else {wire}), problems
    if passes:
        assert problems == []


# ---------------------------------------------------------------- 2. resistor count
def test_count_healthy(rc_inputs, wire_count):
    bound = rc_check.resistor_bound(wire_count)
    cards = len(rc_check.resistor_cards(rc_inputs.text))
    print(f"wires {wire_count.wires} {wire_count.wires_by_layer}; bound {bound} = 4 x "
          f"{wire_count.mos_gates} gates + {wire_count.ports} ports - "
          f"{wire_count.conductor_groups} groups; R cards {cards}")
    assert rc_check.count_check(rc_inputs.gds, CELL, rc_inputs.netlist, wires=wire_count) == []
    assert 0 < bound <= cards
    assert wire_count.ports == 8


def test_count_every_card_removed_fails(rc_inputs, wire_count, tmp_path):
    cards = {c[0] for c in rc_check.resistor_cards(rc_inputs.text)}
    planted = _write(tmp_path, _delete_shorting(rc_inputs.text, cards))
    assert rc_check.resistor_cards(planted.read_text()) == []
    problems = rc_check.count_check(rc_inputs.gds, CELL, planted, wires=wire_count)
    assert len(problems) == 1 and "0 R cards" in problems[0], problems


@pytest.mark.parametrize("below,passes", [(0, True), (1, False)], ids=["bound", "bound-1"])
def test_count_at_the_bound(rc_inputs, wire_count, tmp_path, below, passes):
    keep = rc_check.resistor_bound(wire_count) - below
    cards = [c[0] for c in rc_check.resistor_cards(rc_inputs.text)]
    planted = _write(tmp_path, _delete_shorting(rc_inputs.text, set(cards[keep:])))
    assert len(rc_check.resistor_cards(planted.read_text())) == keep
    problems = rc_check.count_check(rc_inputs.gds, CELL, planted, wires=wire_count)
    assert (problems == []) == passes, problems
