"""The RC view's reduction (chopflow.signoff.rc_reduce): exact DC resistances between the
kept nodes, capacitance moved by the elimination's weights, parallel fingers joined but
those the block keeps apart, and clear errors on what it cannot reduce."""
from pathlib import Path

import numpy as np
import pytest

from chopflow import ngspice
from chopflow.signoff import rc_check, rc_reduce

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "chopper_opamp" / "extract" / "rc"
CELL = "chopper_opamp"
RES_EXT = BUILD / f"{CELL}.res.ext"


def _net(body: str, ports="a b g vss") -> str:
    return f"* test\n.subckt top {ports}\n{body}\n.ends\n"


FET = "sky130_fd_pr__nfet_01v8 w=1 l=1"


def _cards(text, kind):
    out = []
    for c in ngspice.cards(text):
        t = c.split()
        if t and t[0][0].lower() == kind:
            out.append((t[1], t[2], rc_reduce.spice_value(t[3])))
    return out


def _r_between(text, a, b):
    return rc_check.network_resistance(text, a, b)


@pytest.mark.parametrize("order", [0, 1])
def test_series_and_parallel_exact(order):
    """A wire a - x - y - b (1 + 2 + 3 ohm) with a 12 ohm branch x - b beside y: the device
    terminals a.t1 and b.t1 stay, x and y go; the one resistor left is the hand value."""
    rs = ["R1 a.t1 a.n1 1", "R2 a.n1 a.n2 2", "R3 a.n2 a.t2 3", "R4 a.n1 a.t2 12"]
    if order:
        rs = rs[::-1]
    body = "\n".join(rs + [f"X1 a.t1 g a.t1 vss {FET}", f"X2 a.t2 g b vss sky130_fd_pr__nfet_01v8 w=2 l=1"])
    red = rc_reduce.reduce(_net(body, "a.t1 a.t2 g vss b"), "top", {})
    r = _cards(red.text, "r")
    hand = 1 + (5 * 12) / (5 + 12)
    assert len(r) == 1 and r[0][2] == pytest.approx(hand, rel=1e-12, abs=0)
    assert red.resistors_in == 4 and red.nodes_out < red.nodes_in


def test_capacitance_moves_by_conductance_and_is_kept():
    """An internal node between two terminals through 1 and 3 ohm: its 4 fF to another
    net goes 3 fF to the near terminal and 1 fF to the far one; nothing is lost."""
    body = "\n".join(["R1 n.t1 n.n1 1", "R2 n.n1 n.t2 3", "C1 n.n1 vss 4f",
                      f"X1 n.t1 g vss vss {FET}", f"X2 vss g n.t2 vss sky130_fd_pr__nfet_01v8 w=3 l=1"])
    red = rc_reduce.reduce(_net(body, "g vss"), "top", {})
    caps = {tuple(sorted((a, b))): f for a, b, f in _cards(red.text, "c")}
    assert caps[("n.t1", "vss")] == pytest.approx(3e-15, rel=1e-9, abs=0)
    assert caps[("n.t2", "vss")] == pytest.approx(1e-15, rel=1e-9, abs=0)
    # the far terminal's share below CAP_WEIGHT_MIN goes to the near one, all of it kept
    red2 = rc_reduce.reduce(_net(body, "g vss"), "top", {}, cap_weight_min=0.3)
    caps2 = {tuple(sorted((a, b))): f for a, b, f in _cards(red2.text, "c")}
    assert caps2 == {("n.t1", "vss"): pytest.approx(4e-15, rel=1e-9, abs=0)}


def _two_fingers(gate_net):
    rs = ["R1 d.t1 d.n1 2", "R2 d.n1 d.t2 2", "R3 s.t1 s.n1 2", "R4 s.n1 s.t2 2", "R5 s.n1 s 1",
          "R6 d.n1 d 1", f"R7 {gate_net}.t1 {gate_net} 5", f"R8 {gate_net}.t2 {gate_net} 5"]
    xs = [f"X1 d.t1 {gate_net}.t1 s.t1 vss {FET}", f"X2 s.t2 {gate_net}.t2 d.t2 vss {FET}"]
    return _net("\n".join(rs + xs), f"d s {gate_net} vss")


# the two fingers' drain and source terminals sit this far apart
FINGER_PITCH_UM = 4.0


def _positions(pitch_um=FINGER_PITCH_UM):
    return {"d.t1": (0.0, 0.0), "s.t1": (1.0, 0.0), "d.t2": (pitch_um, 0.0), "s.t2": (1.0 + pitch_um, 0.0)}


def test_parallel_fingers_joined():
    """Two fingers of one device (drain and source swapped in the second), their
    terminals within the span: one node per terminal, both cards on it."""
    red = rc_reduce.reduce(_two_fingers("g"), "top", _positions(), span_um=FINGER_PITCH_UM + 0.01)
    x = [c.split()[1:5] for c in ngspice.cards(red.text) if c.startswith("X")]
    assert x[0][1] == x[1][1] and {x[0][0], x[0][2]} == {x[1][0], x[1][2]}
    assert red.merged_terminals == 3


@pytest.mark.parametrize("span,joined", [(FINGER_PITCH_UM - 0.01, 1), (FINGER_PITCH_UM + 0.01, 3),
                                         (0.0, 1), (float("inf"), 3)])
def test_terminals_join_within_the_span(span, joined):
    """Drains and sources join only within the span (just inside joins, just past stays
    apart); gates join whatever the span (no DC current on a gate net)."""
    red = rc_reduce.reduce(_two_fingers("g"), "top", _positions(), span_um=span)
    x = [c.split()[1:5] for c in ngspice.cards(red.text) if c.startswith("X")]
    assert x[0][1] == x[1][1]                                   # the gates joined
    assert red.merged_terminals == joined
    channel = {t for card in x for t in (card[0], card[2])}
    assert len(channel) == (4 if joined == 1 else 2), channel


def test_a_finger_without_position_is_an_error():
    pos = _positions()
    del pos["s.t2"]
    with pytest.raises(rc_reduce.ReductionError, match="no position"):
        rc_reduce.reduce(_two_fingers("g"), "top", pos, span_um=1.0)


@pytest.mark.parametrize("card,msg", [("R9 a.n1 b.n1 3", "joins two nets"), ("R9 a.n1 a.n2 0", "ohm"),
                                      ("R9 a.n1 a.n2 x1", "not a SPICE number"), ("L1 a b 1n", "not handled")])
def test_refuses_what_it_cannot_reduce(card, msg):
    body = "\n".join([f"X1 a.n1 g b.n1 vss {FET}", card])
    with pytest.raises(rc_reduce.ReductionError, match=msg):
        rc_reduce.reduce(_net(body, "g vss"), "top", {})


def test_no_subckt():
    with pytest.raises(rc_reduce.ReductionError, match="no .subckt"):
        rc_reduce.reduce("R1 a b 1\n", "top", {})


# ------------------------------------------------------------ on the op-amp's RC view
@pytest.fixture(scope="module")
def views():
    full, red = BUILD / f"{CELL}.rc.spice", BUILD / f"{CELL}.rc_reduced.spice"
    for p in (full, red):
        assert p.is_file(), f"{p} missing: the flow's extract step writes it"
    return full.read_text(), red.read_text()


def test_reduced_view_keeps_devices_ports_and_capacitance(views):
    full, red = views
    nf, nr = rc_reduce.parse(full, CELL), rc_reduce.parse(red, CELL)
    assert nr.ports == nf.ports
    assert [c.split()[0] for c in nf.devices] == [c.split()[0] for c in nr.devices]
    assert len(nr.resistors) < len(nf.resistors) / 3 and len(nr.capacitors) < len(nf.capacitors) / 3
    unit = rc_check.res_ext_unit_um(ROOT / "build" / CELL / "layout" / f"{CELL}.gds", CELL, RES_EXT.read_text())
    r = rc_reduce.reduce(full, CELL, rc_reduce.res_ext_positions(RES_EXT.read_text(), unit))
    total = sum(f for *_, f in nf.capacitors)
    kept = sum(f for *_, f in nr.capacitors)
    # a capacitor is lost only where both ends land on one node (inside one wire)
    assert r.dropped_floating_caps_f == 0
    assert abs(total - kept - r.dropped_internal_caps_f) <= 1e-9 * total
    assert r.dropped_internal_caps_f < 1e-3 * total, (r.dropped_internal_caps_f, total)
    assert ".options klu" in red.splitlines()[:5] or rc_reduce.KLU_OPTION in red


@pytest.mark.parametrize("net", ["inp", "inn"])
def test_reduced_view_keeps_dc_resistance_between_terminals(views, net):
    """On a net where no finger is joined (the input: one switch a terminal), the reduced
    view's resistance between the port and each switch terminal is the full network's."""
    full, red = views
    terms = sorted({t for c in ngspice.cards(red) if c.startswith("X")
                    for t in c.split()[1:4] if t.split(".")[0] == net and t != net})
    assert len(terms) == 2, terms
    for t in terms:
        r_full = _r_between(full, net, t)
        assert r_full > 1.0
        assert _r_between(red, net, t) == pytest.approx(r_full, rel=1e-9, abs=0)
