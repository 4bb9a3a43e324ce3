"""The proof's verdict (chopflow.rc_proof.compare) on made-up measurements: each term just
inside its limit passes and just past fails, on either side and in either phase, one term
failing alone while every other passes; a quantity missing on either view fails; and the
raw reader refuses what is no operating point."""
import struct

import pytest

from blocks.chopper_opamp import benches
from chopflow import rc_proof as P

PHASES = tuple(benches.STATIC_PHASES)
NODES = {"tail.t1": 1.55, "out": 0.5, "vss.t3": 0.0007}


def _view():
    v = {f"static_{p}": {"offset_uv": 24.8 if p == "p1" else -26.4, "nodes": dict(NODES)} for p in PHASES}
    v["open_loop"] = {}
    for p in PHASES:
        v["open_loop"].update({f"dc_gain_db_{p}": 122.9, f"gbw_hz_{p}": 4.15e6, f"phase_margin_deg_{p}": 74.9})
    return v


# term -> (how to move the reduced view by a fraction x of the limit, on one side)
def _move(v, term, phase, x, side):
    if term == "node":
        v[f"static_{phase}"]["nodes"]["tail.t1"] += side * x * P.NODE_TOL_V
    elif term == "offset":
        v[f"static_{phase}"]["offset_uv"] += side * x * P.OFFSET_TOL_UV
    elif term == "gain":
        import math
        v["open_loop"][f"dc_gain_db_{phase}"] += 20 * math.log10(1 + side * x * P.GAIN_TOL_REL)
    elif term == "gbw":
        v["open_loop"][f"gbw_hz_{phase}"] *= 1 + side * x * P.GBW_TOL_REL
    elif term == "pm":
        v["open_loop"][f"phase_margin_deg_{phase}"] += side * x * P.PM_TOL_DEG


TERMS = ["node", "offset", "gain", "gbw", "pm"]


def test_identical_views_pass():
    rows, problems = P.compare(benches, _view(), _view())
    assert problems == [] and len(rows) == len(PHASES) * 5 and all(r["ok"] for r in rows)


@pytest.mark.parametrize("term", TERMS)
@pytest.mark.parametrize("phase", PHASES)
@pytest.mark.parametrize("side", [+1, -1])
def test_each_term_inside_passes_past_fails(term, phase, side):
    full = _view()
    inside, past = _view(), _view()
    _move(inside, term, phase, 0.99, side)
    _move(past, term, phase, 1.01, side)
    assert P.compare(benches, full, inside)[1] == []
    rows, problems = P.compare(benches, full, past)
    assert len(problems) == 1, problems                 # this term in this phase, alone
    bad = [r for r in rows if not r["ok"]]
    assert len(bad) == 1 and bad[0]["name"].endswith(phase) or phase in bad[0]["name"], bad


@pytest.mark.parametrize("missing", ["static_p1", "static_p2", "open_loop"])
@pytest.mark.parametrize("which", ["full", "reduced"])
def test_a_view_missing_a_measurement_fails(missing, which):
    a, b = _view(), _view()
    (a if which == "full" else b).pop(missing)
    assert P.compare(benches, a, b)[1]


def test_reduced_nodes_the_full_view_lacks_fail():
    a, b = _view(), _view()
    b["static_p1"]["nodes"]["nowhere.t9"] = 0.1
    assert any("missing from the full view" in p for p in P.compare(benches, a, b)[1])


def test_worst_node_is_the_largest_difference_either_order():
    """The node judged is the one furthest off, whichever is listed first."""
    for order in (["a", "b"], ["b", "a"]):
        full = {"static_p1": {"offset_uv": 0, "nodes": {n: 0.0 for n in order}},
                "static_p2": {"offset_uv": 0, "nodes": {n: 0.0 for n in order}}, "open_loop": _view()["open_loop"]}
        red = {"static_p1": {"offset_uv": 0, "nodes": {"a": 2e-5, "b": -5e-5}},
               "static_p2": {"offset_uv": 0, "nodes": {"a": 5e-5, "b": 1e-5}}, "open_loop": _view()["open_loop"]}
        rows, _ = P.compare(benches, full, red)
        nodes = {r["name"].split()[0]: r for r in rows if r["name"].startswith("node_v")}
        assert "b)" in nodes["node_v_p1"]["name"] and nodes["node_v_p1"]["difference"] == pytest.approx(5e-5, abs=0, rel=1e-12)
        assert "a)" in nodes["node_v_p2"]["name"] and nodes["node_v_p2"]["difference"] == pytest.approx(5e-5, abs=0, rel=1e-12)


def _raw(tmp_path, names, values, points=1, flags="real"):
    head = ["Title: t", "Date: x", "Plotname: Operating Point", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{k}\t{n}\tvoltage" for k, n in enumerate(names)]
    p = tmp_path / "op.raw"
    p.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + struct.pack(f"<{len(values)}d", *values))
    return p


def test_op_raw_reader(tmp_path):
    got = P.read_op_raw(_raw(tmp_path, ["v(out)", "v(xdut.tail.t1)", "xdut.vss.n2"], [0.5, 1.55, 1e-3]))
    assert got == {"v(out)": 0.5, "v(xdut.tail.t1)": 1.55, "xdut.vss.n2": 1e-3}
    assert P.node_voltages(got) == {"tail.t1": 1.55, "vss.n2": 1e-3}
    with pytest.raises(ValueError, match="points"):
        P.read_op_raw(_raw(tmp_path, ["v(out)"], [0.5, 0.6], points=2))
    with pytest.raises(ValueError, match="values"):
        P.read_op_raw(_raw(tmp_path, ["v(out)", "v(in)"], [0.5]))
