"""The bound on what the wires the current-noise bench leaves quiet leave out of use case 2's
input current noise (blocks/chopper_opamp/input_wires.py), read on the copy the bench plays
(noise.merged_netlist, then noise.quiet_wires with the bench's INPUT_PATH_NETS): the wires'
effective resistance and each wire's part of it against hand-worked networks, the worst path
in both orders, cases just inside and just past the allowance, one switch, one corner or one
net the bench does not play alone past it, a wire made 100 times more resistive quiet (fails)
and played (passes: it is in the figure), and a missing, garbled, disconnected or other
copy failing, never a zero. The real RC view and the switches' noise resistance (ngspice)
where the flow made them; what every wire quiet would leave out stays a reported, tested
number (the reason the paths' wires are played)."""
from __future__ import annotations

import math
import re
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

from blocks.chopper_opamp import benches
from blocks.chopper_opamp import current_noise_bench as cnb
from blocks.chopper_opamp import input_wires as iw
from blocks.chopper_opamp import noise
from tests.kit_guard import need_kit
from tests.test_block_imports import PACKAGES, closure, import_graph

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "input_wires"
RC_SMALL, SCH_SMALL = CASES / "rc.spice", CASES / "schematic.spice"
RC_VIEW = ROOT / "build" / "chopper_opamp" / "extract" / "rc" / "chopper_opamp.rc_reduced.spice"
SCHEMATIC = ROOT / "build" / "chopper_opamp" / "netlist" / "sim" / "chopper_opamp.spice"
# the small network's paths, worked by hand (tests/cases/input_wires/rc.spice): pin side, gate side
SMALL_PIN = {"xmchop_in1": 150.0, "xmchop_in2": 130.0, "xmchop_in3": 100.0, "xmchop_in4": 120.0}
SMALL_GATE = {"xmchop_in1": 1 / (1 / 100 + 1 / 1080), "xmchop_in2": 150.0, "xmchop_in3": 200.0,
              "xmchop_in4": 1 / (1 / 80 + 1 / 1100)}
SMALL_R_W = {s: SMALL_PIN[s] + SMALL_GATE[s] for s in SMALL_PIN}
CORNERS = ("tt", "ss", "ff")
# what every wire of the real view quiet leaves out (the bench's copy before the paths' wires
# were played): 216 ohm a path against the switches' 1175 (ff) to 1664 ohm (ss)
ALL_QUIET_DB = (0.53, 0.73)


@lru_cache(maxsize=None)
def interval(form_name: str) -> tuple:
    form = cnb.FORMS[form_name]
    lo, hi, _ = cnb.estimator_interval_db(form, periods=cnb.record_periods(form, "extracted"))
    return lo, hi


def ohms(r_noise: dict, corners=CORNERS) -> dict:
    """corner -> switch -> {r_noise_ohm, r_on_ohm}; r_noise: switch -> ohm or
    (switch, corner) -> ohm (the latter first)."""
    def rn(s, c):
        return r_noise.get((s, c), r_noise.get(s))
    return {c: {s: dict(r_noise_ohm=rn(s, c), r_on_ohm=1000.0) for s in iw.INPUT_SWITCHES} for c in corners}


def r_noise_for(left_out: float, r_quiet: float, r_played: float = 0.0) -> float:
    """The noise resistance at which r_quiet (beside r_played) leaves out left_out dB."""
    return r_quiet / (10 ** (left_out / 10) - 1) - r_played


def planted(src: Path, dst: Path, story: str, edit) -> Path:
    """A copy of a netlist with a deliberate test bug: its first line says so."""
    text = edit(src.read_text())
    assert text != src.read_text(), "the patch changed nothing"
    dst.write_text(f"* deliberate test bug: {story}\n" + text)
    return dst


def bench_copy(view: Path, root: Path, keep_nets) -> tuple[Path, int]:
    """The copy the current-noise bench plays of a view (current_noise_bench.measure's two
    lines): the parallel fingers merged, the wires off keep_nets quiet."""
    root.mkdir(parents=True, exist_ok=True)
    merged, _ = noise.merged_netlist(view, root)
    return noise.quiet_wires(merged, root, keep_nets=keep_nets)


_copies = iter(range(10 ** 6))


def small_copy(tmp_path, rc=RC_SMALL, keep_nets=()) -> Path:
    """The bench's copy of the small view; by default every wire quiet (keep_nets empty), so
    each path's R_w is all left out, as the bench played the RC view before its paths' wires."""
    return bench_copy(rc, tmp_path / f"copy{next(_copies)}", keep_nets)[0]


def small_bound(tmp_path, r_noise, rc=RC_SMALL, form="long", corners=CORNERS, itv=None, keep_nets=()):
    return iw.bound(small_copy(tmp_path, rc, keep_nets), SCH_SMALL, corners, form, itv or interval(form),
                    tmp_path, switch_ohm=ohms(r_noise, corners))


def with_noisy0(pattern: str):
    """An edit that quiets the one wire card matching pattern (a line start)."""
    def edit(text):
        rx = re.compile(rf"^({pattern}.*?)$", re.M)
        assert len(rx.findall(text)) == 1, pattern
        return rx.sub(lambda m: m.group(1) + " noisy=0", text)
    return edit


# ---------------------------------------------------------------- the effective resistance

@pytest.mark.parametrize("resistors, a, b, expected", [
    ([("a", "x", 100), ("x", "b", 200)], ["a"], ["b"], 300.0),                        # series
    ([("a", "b", 100), ("a", "b", 300)], ["a"], ["b"], 75.0),                         # parallel
    ([("a", "b", 100), ("b", "z", 50)], ["a"], ["b"], 100.0),                         # a dead end
    ([("a", "b", 100), ("p", "q", 7)], ["a"], ["b"], 100.0),                          # an island elsewhere
    ([("a", "c", 1), ("a", "d", 1), ("c", "b", 1), ("d", "b", 1), ("c", "d", 5)], ["a"], ["b"], 1.0),
    # unbalanced bridge: node equations give v_c = 4/7, v_d = 3/7, current 5/7
    ([("a", "c", 1), ("a", "d", 2), ("c", "b", 2), ("d", "b", 1), ("c", "d", 1)], ["a"], ["b"], 1.4),
    ([("a", "b1", 100), ("a", "b2", 100)], ["a"], ["b1", "b2"], 50.0),                # a set shorted
    ([("a1", "b", 100), ("a2", "b", 300), ("a1", "a2", 10)], ["a1", "a2"], ["b"], 75.0),
    ([("p", "t0", 104.659051929), ("p", "t1", 105.258463417), ("t0", "t1", 1629.34916369)], ["p"], ["t1"],
     105.258463417 * (104.659051929 + 1629.34916369) / (105.258463417 + 104.659051929 + 1629.34916369)),
    ([("a", "b", 100)], ["a", "b"], ["b"], 0.0),                                      # one node
])
def test_effective_resistance_against_hand_worked_networks(resistors, a, b, expected):
    assert iw.effective_resistance(resistors, a, b) == pytest.approx(expected, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("resistors, a, b, parts", [
    # two branches: 100 + 100 (i = 1/3 of the current) and 100 (2/3): R 200/3
    ([("a", "m", 100), ("m", "b", 100), ("a", "b", 100)], ["a"], ["b"], [100 / 9, 100 / 9, 400 / 9]),
    # unbalanced bridge (as above): branch currents 3/5, 2/5, 2/5, 3/5, 1/5 of the total
    ([("a", "c", 1), ("a", "d", 2), ("c", "b", 2), ("d", "b", 1), ("c", "d", 1)], ["a"], ["b"],
     [9 / 25, 8 / 25, 8 / 25, 9 / 25, 1 / 25]),
    # a dead end and a wire inside a shorted set carry nothing
    ([("a", "b1", 100), ("a", "b2", 100), ("b1", "b2", 30), ("b1", "z", 50)], ["a"], ["b1", "b2"],
     [25.0, 25.0, 0.0, 0.0]),
])
def test_each_wires_part_against_hand_worked_networks(resistors, a, b, parts):
    r, got = iw.wire_parts(resistors, a, b)
    assert got == pytest.approx(parts, rel=1e-9, abs=1e-12)
    assert r == pytest.approx(sum(parts), rel=1e-12)


def test_shorting_the_played_wires_would_read_the_quiet_part_low():
    """The reduction's argument, on numbers: branches 100 (quiet) + 100 (played) and 100
    (quiet). The quiet wires' part is 400/9 + 100/9 = 55.6 ohm; shorting the played wire
    leaves the quiet 100 || 100 = 50 ohm, short of it (the wrong side for a bound); the
    total less the played wire's own resistance with the quiet shorted (200/3 - 0) reads high."""
    net = [("a", "m", 100), ("m", "b", 100), ("a", "b", 100)]
    r, parts = iw.wire_parts(net, ["a"], ["b"])
    quiet = parts[0] + parts[2]
    assert quiet == pytest.approx(500 / 9)
    shorted = iw.effective_resistance([("a", "b", 100), ("a", "b", 100)], ["a"], ["b"])
    assert shorted == pytest.approx(50.0) and shorted < quiet < r


def test_no_resistor_path_fails_never_a_zero_or_infinity():
    with pytest.raises(iw.WireBoundError, match="no resistor path"):
        iw.effective_resistance([("a", "x", 100), ("y", "b", 100)], ["a"], ["b"])
    with pytest.raises(iw.WireBoundError, match="no resistor path"):
        iw.effective_resistance([("x", "y", 100)], ["a"], ["b"])
    with pytest.raises(iw.WireBoundError):
        iw.effective_resistance([("a", "b", 0.0)], ["a"], ["b"])
    with pytest.raises(iw.WireBoundError):
        iw.effective_resistance([("a", "b", 10.0)], [], ["b"])


def test_the_small_networks_paths_are_the_hand_worked_ones(tmp_path):
    """Every wire quiet: all of each path is left out."""
    copy = small_copy(tmp_path)
    assert iw.wire_counts(copy) == dict(quiet=13, played=0)
    paths = iw.wire_paths(copy, SCH_SMALL)
    assert set(paths) == set(iw.INPUT_SWITCHES)
    for name, r_w in SMALL_R_W.items():
        p = paths[name]
        assert p["r_w_ohm"] == pytest.approx(r_w, rel=1e-9), name
        assert p["r_w_quiet_ohm"] == pytest.approx(r_w, rel=1e-9) and p["r_w_played_ohm"] == 0.0, name
    two = paths["xmchop_in2"]
    assert two["fingers"] == 2 and two["pin_terminals"] == ["inn.t1", "inn.t2"]
    assert two["pair_gate_terminals"] == ["pair_g1.t5", "pair_g1.t6"]
    assert (paths["xmchop_in1"]["pin"], paths["xmchop_in1"]["gate_net"]) == ("inp", "pair_g2")


def test_the_small_networks_paths_with_inp_played(tmp_path):
    """The bench's rule with keep_nets (inp,): the inp side of xmchop_in1 and xmchop_in3
    played, every other side quiet."""
    copy = small_copy(tmp_path, keep_nets=("inp",))
    assert iw.wire_counts(copy) == dict(quiet=10, played=3)
    paths = iw.wire_paths(copy, SCH_SMALL)
    for name in iw.INPUT_SWITCHES:
        played = SMALL_PIN[name] if paths[name]["pin"] == "inp" else 0.0
        assert paths[name]["r_w_played_ohm"] == pytest.approx(played, rel=1e-9, abs=1e-12), name
        assert paths[name]["r_w_quiet_ohm"] == pytest.approx(SMALL_R_W[name] - played, rel=1e-9), name
    # the left-out part against the path's whole: R_n + R_w over R_n + R_w,played
    data, problems = small_bound(tmp_path, {s: 2000.0 for s in iw.INPUT_SWITCHES}, keep_nets=("inp",))
    for name in iw.INPUT_SWITCHES:
        played = SMALL_PIN[name] if paths[name]["pin"] == "inp" else 0.0
        assert data["switches"][name]["left_out_db"]["tt"] == pytest.approx(
            10 * math.log10((2000 + SMALL_R_W[name]) / (2000 + played)))
        assert data["switches"][name]["left_out_all_quiet_db"]["tt"] == pytest.approx(
            10 * math.log10(1 + SMALL_R_W[name] / 2000))


def test_one_quiet_wire_on_a_played_path_counts_its_part(tmp_path):
    """Every net played but R13 (pair_g2.t0 to pair_g2.t1, 1000 ohm) quiet: its part of
    xmchop_in1's gate side is 1000 (100/1180)^2, of xmchop_in4's 1000 (80/1180)^2; the
    others leave nothing out."""
    played = small_copy(tmp_path, keep_nets=cnb.INPUT_PATH_NETS)
    assert iw.wire_counts(played) == dict(quiet=0, played=13)
    one = planted(played, tmp_path / "r13_quiet.spice", "R13 quiet on a played path", with_noisy0("R13 "))
    paths = iw.wire_paths(one, SCH_SMALL)
    expected = {"xmchop_in1": 1000 * (100 / 1180) ** 2, "xmchop_in2": 0.0, "xmchop_in3": 0.0,
                "xmchop_in4": 1000 * (80 / 1180) ** 2}
    for name, q in expected.items():
        assert paths[name]["r_w_quiet_ohm"] == pytest.approx(q, rel=1e-9, abs=1e-12), name
        assert paths[name]["r_w_ohm"] == pytest.approx(SMALL_R_W[name], rel=1e-9), name
        assert [n for n, _ in paths[name]["quiet_wires"]] == (["r13"] if q else []), name


# ---------------------------------------------------------------- the worst path

def test_worst_path_in_both_orders():
    a = dict(switch="xmchop_in1", corner="tt", left_out_db=0.2)
    b = dict(switch="xmchop_in4", corner="ff", left_out_db=0.5)
    assert iw.worst_path([a, b]) is b and iw.worst_path([b, a]) is b
    with pytest.raises(iw.WireBoundError):
        iw.worst_path([])


def test_worst_switch_in_both_orders(tmp_path):
    """xmchop_in3's path the longest, then xmchop_in1's (checked before it) made longer."""
    data, _ = small_bound(tmp_path, {s: 1e6 for s in iw.INPUT_SWITCHES})
    assert data["worst"]["switch"] == "xmchop_in3"
    longer = planted(RC_SMALL, tmp_path / "in1_longer.spice", "xmchop_in1's pin-side wire 150 -> 1000 ohm",
                     lambda t: t.replace("R3 inp inp.t1 150", "R3 inp inp.t1 1000"))
    data, _ = small_bound(tmp_path, {s: 1e6 for s in iw.INPUT_SWITCHES}, rc=longer)
    assert data["worst"]["switch"] == "xmchop_in1"
    assert data["worst"]["r_w_quiet_ohm"] == pytest.approx(1000 + SMALL_R_W["xmchop_in1"] - 150)


def test_worst_corner_in_both_orders(tmp_path):
    base = {s: 2000.0 for s in iw.INPUT_SWITCHES}
    for low in ("ff", "tt"):
        r = {**base, **{(s, low): 1500.0 for s in iw.INPUT_SWITCHES}}
        data, _ = small_bound(tmp_path, r)
        assert (data["worst"]["switch"], data["worst"]["corner"]) == ("xmchop_in3", low)
        assert data["bound_db"] == pytest.approx(10 * math.log10(1 + 300 / 1500))


# ---------------------------------------------------------------- the allowance

@pytest.mark.parametrize("form", ["short", "long"])
@pytest.mark.parametrize("side, passes", [(0.99, True), (1.01, False)])
def test_just_inside_passes_just_past_fails(tmp_path, form, side, passes):
    lo, hi = interval(form)
    allow = iw.ALLOWANCE_SHARE * (hi - lo)
    r_n = r_noise_for(side * allow, SMALL_R_W["xmchop_in3"])
    data, problems = small_bound(tmp_path, {s: r_n for s in iw.INPUT_SWITCHES}, form=form)
    assert data["allowance_db"] == pytest.approx(allow)
    assert data["bound_db"] == pytest.approx(side * allow)
    assert (not problems) == passes, problems
    if not passes:
        assert len(problems) == 1 and "xmchop_in3" in problems[0] and f"{form} form" in problems[0]


@pytest.mark.parametrize("side, passes", [(0.99, True), (1.01, False)])
def test_just_inside_and_past_with_part_of_the_path_played(tmp_path, side, passes):
    """inp played: xmchop_in3 leaves out its gate side's 200 ohm beside its 100 ohm played;
    the R_n that puts it at the edge counts the played 100 ohm (the others' switches quiet
    enough to stay well inside)."""
    lo, hi = interval("long")
    allow = iw.ALLOWANCE_SHARE * (hi - lo)
    r = {s: 1e6 for s in iw.INPUT_SWITCHES}
    r["xmchop_in3"] = r_noise_for(side * allow, SMALL_GATE["xmchop_in3"], SMALL_PIN["xmchop_in3"])
    data, problems = small_bound(tmp_path, r, keep_nets=("inp",))
    assert data["worst"]["switch"] == "xmchop_in3"
    assert data["bound_db"] == pytest.approx(side * allow)
    # the same R_n with the 100 ohm counted as left out reads past in both cases
    assert data["worst"]["left_out_all_quiet_db"] > allow
    assert (not problems) == passes, problems
    assert passes or "xmchop_in3" in problems[0]


@pytest.mark.parametrize("side, passes", [(0.99, True), (1.01, False)])
def test_one_switch_alone_past_fails_for_it(tmp_path, side, passes):
    """Every path well inside but xmchop_in4's (the shortest), whose switch is quieter."""
    lo, hi = interval("long")
    allow = iw.ALLOWANCE_SHARE * (hi - lo)
    r = {s: 1e6 for s in iw.INPUT_SWITCHES}
    r["xmchop_in4"] = r_noise_for(side * allow, SMALL_R_W["xmchop_in4"])
    data, problems = small_bound(tmp_path, r)
    assert data["worst"]["switch"] == "xmchop_in4"
    assert (not problems) == passes, problems
    assert passes or "xmchop_in4" in problems[0]


@pytest.mark.parametrize("side, passes", [(0.99, True), (1.01, False)])
def test_one_corner_alone_past_fails_for_it(tmp_path, side, passes):
    lo, hi = interval("long")
    allow = iw.ALLOWANCE_SHARE * (hi - lo)
    r = {s: 1e6 for s in iw.INPUT_SWITCHES}
    r.update({(s, "ss"): r_noise_for(side * allow, SMALL_R_W["xmchop_in3"]) for s in iw.INPUT_SWITCHES})
    data, problems = small_bound(tmp_path, r)
    assert data["worst"]["corner"] == "ss"
    assert (not problems) == passes, problems
    assert passes or " ss " in problems[0]


@pytest.mark.parametrize("net", cnb.INPUT_PATH_NETS)
def test_one_net_the_bench_does_not_play_fails_for_its_switches(tmp_path, net):
    """The bench's keep_nets with one net left out, on the small view at 1.5 kOhm switches:
    the two switches on that net leave its side out, the others nothing."""
    r = {s: 1500.0 for s in iw.INPUT_SWITCHES}
    data, problems = small_bound(tmp_path, r, keep_nets=cnb.INPUT_PATH_NETS)
    assert not problems and data["bound_db"] == 0.0, problems
    keep = tuple(n for n in cnb.INPUT_PATH_NETS if n != net)
    data, problems = small_bound(tmp_path, r, keep_nets=keep)
    on_net = {s for s, p in data["switches"].items() if net in (p["pin"], p["gate_net"])}
    assert len(on_net) == 2
    for s, p in data["switches"].items():
        side = (SMALL_PIN if p["pin"] == net else SMALL_GATE)[s] if s in on_net else 0.0
        assert p["r_w_quiet_ohm"] == pytest.approx(side, rel=1e-9, abs=1e-12), (net, s)
    assert data["worst"]["switch"] in on_net
    assert len(problems) == 1 and data["worst"]["switch"] in problems[0], problems


def test_a_wire_100_times_more_resistive_fails_quiet_passes_played(tmp_path):
    """The small network passes with its switches at 20 kOhm; one input-path wire made 100
    times more resistive does not while it is quiet, and does while the bench plays it (its
    noise is in the figure: only the every-wire-quiet figure rises)."""
    r = {s: 20e3 for s in iw.INPUT_SWITCHES}
    data, problems = small_bound(tmp_path, r)
    assert not problems, problems
    bad = planted(RC_SMALL, tmp_path / "wire_x100.spice", "R4 (inn to xmchop_in4's pin side) 100 times more resistive",
                  lambda t: t.replace("R4 inn inn.t0 120", "R4 inn inn.t0 12000"))
    data, problems = small_bound(tmp_path, r, rc=bad)
    assert data["worst"]["switch"] == "xmchop_in4" and len(problems) == 1 and "xmchop_in4" in problems[0]
    data, problems = small_bound(tmp_path, r, rc=bad, keep_nets=cnb.INPUT_PATH_NETS)
    assert not problems and data["bound_db"] == 0.0, problems
    assert data["worst_all_quiet"]["switch"] == "xmchop_in4"
    assert data["bound_all_quiet_db"] > data["allowance_db"]


def test_a_narrower_interval_fails_what_a_wider_one_passes(tmp_path):
    r = {s: r_noise_for(0.15, SMALL_R_W["xmchop_in3"]) for s in iw.INPUT_SWITCHES}
    assert not small_bound(tmp_path, r, itv=(-0.8, 0.8))[1]
    assert small_bound(tmp_path, r, itv=(-0.7, 0.7))[1]
    for bad in ((0.5, 0.5), (0.5, -0.5), (math.nan, 1.0)):
        data, problems = small_bound(tmp_path, r, itv=bad)
        assert problems and "bound_db" not in data


# ---------------------------------------------------------------- inputs that must fail

def _fails(data, problems, words):
    assert problems and "bound_db" not in data, (data, problems)
    assert any(re.search(words, p) for p in problems), problems


@pytest.mark.parametrize("bad", [math.nan, 0.0, -1500.0, None, math.inf])
def test_a_switch_noise_resistance_not_a_positive_number_fails(tmp_path, bad):
    r = {s: 1500.0 for s in iw.INPUT_SWITCHES}
    r[("xmchop_in2", "ss")] = bad
    data, problems = small_bound(tmp_path, r)
    _fails(data, problems, r"xmchop_in2 ss: the switch's noise resistance")


def test_a_switch_missing_from_the_given_resistances_fails(tmp_path):
    given = ohms({s: 1500.0 for s in iw.INPUT_SWITCHES})
    del given["ff"]["xmchop_in1"]
    data, problems = iw.bound(small_copy(tmp_path), SCH_SMALL, CORNERS, "long", interval("long"), tmp_path,
                              switch_ohm=given)
    _fails(data, problems, r"xmchop_in1 ff")


def test_a_missing_copy_fails(tmp_path):
    data, problems = iw.bound(tmp_path / "none.spice", SCH_SMALL, CORNERS, "long", interval("long"), tmp_path,
                              switch_ohm=ohms({s: 1500.0 for s in iw.INPUT_SWITCHES}))
    _fails(data, problems, "missing")


def test_a_copy_other_than_the_one_played_fails(tmp_path):
    """The bench quieted every wire of the small view (13); the bound handed the view itself
    (every wire noisy) would read nothing left out: the count tells them apart."""
    r = ohms({s: 1500.0 for s in iw.INPUT_SWITCHES})
    copy = small_copy(tmp_path)
    data, problems = iw.bound(copy, SCH_SMALL, CORNERS, "long", interval("long"), tmp_path, switch_ohm=r,
                              quiet_count=13)
    assert "bound_db" in data and data["wires"] == dict(quiet=13, played=0)
    _fails(*iw.bound(RC_SMALL, SCH_SMALL, CORNERS, "long", interval("long"), tmp_path, switch_ohm=r,
                     quiet_count=13), "holds 0 quiet wires, the bench quieted 13")
    _fails(*iw.bound(copy, SCH_SMALL, CORNERS, "long", interval("long"), tmp_path, switch_ohm=r,
                     quiet_count=14), "holds 13 quiet wires, the bench quieted 14")
    # a wire the view holds quiet already is not in the bench's count: more quiet than counted reads on
    assert "bound_db" in iw.bound(copy, SCH_SMALL, CORNERS, "long", interval("long"), tmp_path, switch_ohm=r,
                                  quiet_count=12)[0]


def test_a_switch_not_in_the_copy_fails(tmp_path):
    bad = planted(RC_SMALL, tmp_path / "no_in4.spice", "xmchop_in4's card removed",
                  lambda t: t.replace("X5 pair_g2.t0 phi2.t2 inn.t0 vss.t4 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", ""))
    _fails(*small_bound(tmp_path, {s: 1500.0 for s in iw.INPUT_SWITCHES}, rc=bad), "xmchop_in4 .* not found")


def test_a_switch_not_in_the_schematic_fails(tmp_path):
    sch = planted(SCH_SMALL, tmp_path / "sch.spice", "xmchop_in3 renamed",
                  lambda t: t.replace("XMchop_in3", "XMchop_inx"))
    data, problems = iw.bound(small_copy(tmp_path), sch, CORNERS, "long", interval("long"), tmp_path,
                              switch_ohm=ohms({s: 1500.0 for s in iw.INPUT_SWITCHES}))
    _fails(data, problems, "0 devices named xmchop_in3")


def test_a_disconnected_pin_fails(tmp_path):
    bad = planted(RC_SMALL, tmp_path / "open.spice", "R3 (inp to xmchop_in1) removed: inp.t1 reached by no wire",
                  lambda t: t.replace("R3 inp inp.t1 150\n", ""))
    _fails(*small_bound(tmp_path, {s: 1500.0 for s in iw.INPUT_SWITCHES}, rc=bad), "xmchop_in1: no resistor path")


def test_no_pair_on_a_gate_net_fails(tmp_path):
    bad = planted(RC_SMALL, tmp_path / "no_pair2.spice", "the pair_g2 pair device removed",
                  lambda t: re.sub(r"^X8 .*\n", "", t, flags=re.M))
    _fails(*small_bound(tmp_path, {s: 1500.0 for s in iw.INPUT_SWITCHES}, rc=bad), "no pair device on pair_g2")


@pytest.mark.parametrize("story, edit, words", [
    ("cut before .ends", lambda t: t[:t.index("R7 ")], "no complete .subckt"),
    ("a resistor's value garbled", lambda t: t.replace("R12 pair_g2.t0 pair_g2.t5 80", "R12 pair_g2.t0 pair_g2.t5 abc"),
     "not a SPICE number"),
    ("a resistor without a value",
     lambda t: t.replace("R12 pair_g2.t0 pair_g2.t5 80 noisy=0", "R12 pair_g2.t0 pair_g2.t5"), "without a value"),
    ("every wire removed: not an RC view", lambda t: re.sub(r"^R\d+ .*\n", "", t, flags=re.M), "not an RC view"),
    ("the subcircuit renamed", lambda t: t.replace(".subckt chopper_opamp", ".subckt other"), "subckt chopper_opamp"),
    ("a wire's noise flag garbled", lambda t: t.replace("R12 pair_g2.t0 pair_g2.t5 80 noisy=0",
                                                        "R12 pair_g2.t0 pair_g2.t5 80 noisy=abc"), "noise flag"),
    ("a wire's noise flag neither 0 nor 1", lambda t: t.replace("R12 pair_g2.t0 pair_g2.t5 80 noisy=0",
                                                                "R12 pair_g2.t0 pair_g2.t5 80 noisy=2"), "noise flag"),
])
def test_a_garbled_copy_fails(tmp_path, story, edit, words):
    bad = planted(small_copy(tmp_path), tmp_path / "garbled.spice", story, edit)
    data, problems = iw.bound(bad, SCH_SMALL, CORNERS, "long", interval("long"), tmp_path,
                              switch_ohm=ohms({s: 1500.0 for s in iw.INPUT_SWITCHES}))
    _fails(data, problems, words)


def test_no_corner_fails(tmp_path):
    data, problems = iw.bound(small_copy(tmp_path), SCH_SMALL, [], "long", interval("long"), tmp_path, switch_ohm={})
    assert problems and "bound_db" not in data


def test_the_module_imports_no_step_that_will_call_it():
    """The current-noise bench is to call the bound: this module must not reach it."""
    graph = import_graph(ROOT, PACKAGES)
    reached = closure(graph, "blocks.chopper_opamp.input_wires")
    assert "blocks.chopper_opamp.benches" in reached        # the graph read the module
    assert "blocks.chopper_opamp.current_noise_bench" not in reached, sorted(reached)


# ---------------------------------------------------------------- reading ngspice's answers

GATES = {"xmchop_in1": "phi1", "xmchop_in2": "phi1", "xmchop_in3": "phi2", "xmchop_in4": "phi2"}


def _gds(on=1e-3, off=1e-12):
    return {f"{s}_gds_{p}": (on if iw.on_phase(g) == p else off) for s, g in GATES.items() for p in ("p1", "p2")}


def test_on_resistance_read_in_each_switchs_own_phase():
    r, problems = iw.read_on_resistance(_gds(), GATES)
    assert not problems and r == {s: pytest.approx(1000.0) for s in GATES}
    assert iw.on_phase("phi1") == "p1" and iw.on_phase("phi2") == "p2"


@pytest.mark.parametrize("edit, words", [
    (lambda f: f.pop("xmchop_in3_gds_p2"), "xmchop_in3: gds in p2 .on. is nan"),
    (lambda f: f.update(xmchop_in3_gds_p2=math.nan), "xmchop_in3: gds in p2"),
    (lambda f: f.update(xmchop_in3_gds_p2=0.0), "xmchop_in3: gds in p2"),
    (lambda f: f.update(xmchop_in3_gds_p2=-1e-3), "xmchop_in3: gds in p2"),
    (lambda f: f.pop("xmchop_in3_gds_p1"), "xmchop_in3: gds in .'p1'. .off. not read"),
    # the phases swapped for one switch: it reads its off conductance where it should be on
    (lambda f: f.update(xmchop_in3_gds_p1=1e-3, xmchop_in3_gds_p2=1e-12), "xmchop_in3: gds 1e-12"),
    (lambda f: f.update(xmchop_in3_gds_p1=2e-6), "not 1000 times more"),
])
def test_on_resistance_read_wrong_fails(edit, words):
    f = _gds()
    edit(f)
    r, problems = iw.read_on_resistance(f, GATES)
    assert "xmchop_in3" not in r and len(problems) == 1 and re.search(words, problems[0]), problems


def test_a_switch_gate_not_on_a_clock_fails():
    r, problems = iw.read_on_resistance(_gds(), dict(GATES, xmchop_in1="vdd"))
    assert "xmchop_in1" not in r and "not one of the clocks" in problems[0]


def test_noise_resistance_from_a_flat_ratio():
    f = np.logspace(5, 9, 41)
    rt = 1e-9 / np.sqrt(1 + (f / 5e7) ** 2)
    assert iw.noise_resistance(f, rt * math.sqrt(13.94), rt) == pytest.approx(13.94 * iw.R_TEST_OHM)


@pytest.mark.parametrize("spread, passes", [(0.045, True), (0.055, False)])
def test_noise_resistance_ratio_just_inside_and_past_flatness(spread, passes):
    f = np.logspace(5, 9, 41)
    rt = np.full(f.size, 1e-9)
    sw = rt * np.sqrt(np.linspace(1.0, 1.0 + spread, f.size) * 14)
    if passes:
        assert 14 * iw.R_TEST_OHM <= iw.noise_resistance(f, sw, rt) <= 14 * (1 + spread) * iw.R_TEST_OHM
    else:
        with pytest.raises(iw.WireBoundError, match="not one series noise"):
            iw.noise_resistance(f, sw, rt)


@pytest.mark.parametrize("edit", [
    lambda f, sw, rt: (f, sw, rt[:-1]),
    lambda f, sw, rt: (f, np.where(f > 1e8, np.nan, sw), rt),
    lambda f, sw, rt: (f, sw, np.zeros_like(rt)),
    lambda f, sw, rt: (f[::-1], sw, rt),
])
def test_noise_resistance_from_broken_columns_fails(edit):
    f = np.logspace(5, 9, 41)
    with pytest.raises(iw.WireBoundError):
        iw.noise_resistance(*edit(f, np.full(f.size, 3e-9), np.full(f.size, 1e-9)))


def _write_noise(run_dir: Path, phase: str, ratios: list, n: int = 21):
    f = np.logspace(5, 9, n)
    cols = []
    for k in ratios:
        cols += [f, np.full(n, 1e-9) * math.sqrt(k), f, np.full(n, 1e-9)]
    np.savetxt(run_dir / f"switch_noise_{phase}", np.column_stack(cols))


def test_noise_resistance_read_from_the_decks_files(tmp_path):
    _write_noise(tmp_path, "p1", [13.0, 14.0])
    _write_noise(tmp_path, "p2", [15.0, 16.0])
    r, problems = iw.read_noise_resistance(tmp_path, GATES)
    assert not problems
    assert r == {s: pytest.approx(k * iw.R_TEST_OHM) for s, k in zip(iw.INPUT_SWITCHES, (13, 14, 15, 16))}


def test_noise_files_missing_or_short_fail(tmp_path):
    _write_noise(tmp_path, "p1", [13.0])                        # one switch's columns for two
    r, problems = iw.read_noise_resistance(tmp_path, GATES)
    assert not r and len(problems) == 4
    assert sum("columns" in p for p in problems) == 2 and sum("no noise read in p2" in p for p in problems) == 2


def test_test_resistors_go_in_series_at_each_pin_side():
    switches, _ = iw.schematic_switches(SCH_SMALL)
    text = iw.with_test_resistors(SCH_SMALL.read_text(), switches)
    assert "XMchop_in1 inp_xmchop_in1 phi1 pair_g2 vss" in text
    assert "XMchop_in4 inn_xmchop_in4 phi2 pair_g2 vss" in text
    assert "rt_xmchop_in2 inn inn_xmchop_in2 100" in text
    assert text.index("rt_xmchop_in4") < text.index(".ends")
    with pytest.raises(iw.WireBoundError, match="no card"):
        iw.with_test_resistors(SCH_SMALL.read_text().replace("XMchop_in2 inn", "XMother inn"), switches)


# ---------------------------------------------------------------- the project's view

def test_the_switches_are_the_current_noise_benchs():
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} missing: the flow's netlist step writes it"
    assert iw.INPUT_SWITCHES == cnb.INPUT_SWITCHES
    switches, pairs = iw.schematic_switches(SCHEMATIC)
    assert {d.net_key for d, _, _ in switches.values()} == cnb.input_switch_keys(SCHEMATIC)
    assert set(pairs) == {"pair_g1", "pair_g2"}
    assert all(k.startswith("sky130_fd_pr__pfet_01v8:") for keys in pairs.values() for k in keys)
    # the bench plays the wires of exactly the switches' pins and gate-side nets
    assert set(cnb.INPUT_PATH_NETS) == {n for _, pin, gate in switches.values() for n in (pin, gate)}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """The switches' noise resistance and 1/gds at every corner (ngspice, the schematic)."""
    need_kit("ngspice")
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} missing: the flow's netlist step writes it"
    r, problems, cpu = iw.switch_resistance(SCHEMATIC, CORNERS, tmp_path_factory.mktemp("switches"))
    assert not problems, problems
    return r


def _rc_view() -> Path:
    assert RC_VIEW.is_file(), f"{RC_VIEW} missing: the flow's extract step writes it"
    return RC_VIEW


@pytest.fixture(scope="module")
def played_copy(tmp_path_factory) -> tuple[Path, int]:
    """The copy the current-noise bench plays of the real view, with its own keep_nets."""
    return bench_copy(_rc_view(), tmp_path_factory.mktemp("bench_copy"), cnb.INPUT_PATH_NETS)


def test_the_switches_noise_resistance_is_read_at_every_corner(measured):
    for c in CORNERS:
        for s in iw.INPUT_SWITCHES:
            rn, ron = measured[c][s]["r_noise_ohm"], measured[c][s]["r_on_ohm"]
            assert 300 < rn < 5000 and 300 < ron < 5000, (c, s, rn, ron)
    # a slow corner's switch is the more resistive
    assert measured["ss"]["xmchop_in1"]["r_noise_ohm"] > measured["tt"]["xmchop_in1"]["r_noise_ohm"] \
        > measured["ff"]["xmchop_in1"]["r_noise_ohm"]


def test_the_noise_resistance_does_not_depend_on_the_test_resistor(measured, tmp_path, monkeypatch):
    need_kit("ngspice")
    monkeypatch.setattr(iw, "R_TEST_OHM", 1000.0)
    r, problems, _ = iw.switch_resistance(SCHEMATIC, ["tt"], tmp_path)
    assert not problems, problems
    for s in iw.INPUT_SWITCHES:
        assert r["tt"][s]["r_noise_ohm"] == pytest.approx(measured["tt"][s]["r_noise_ohm"], rel=5e-3)


def test_the_real_views_paths_are_found(played_copy):
    paths = iw.wire_paths(played_copy[0], SCHEMATIC)
    assert set(paths) == set(iw.INPUT_SWITCHES)
    for s, p in paths.items():
        assert all(t.split(".")[0] == p["gate_net"] for t in p["pair_gate_terminals"]), p
        assert 0 < p["r_w_pin_ohm"] < 1e4 and 0 < p["r_w_gate_ohm"] < 1e4, p
    # the view itself (every wire noisy) has the same paths
    raw = iw.wire_paths(_rc_view(), SCHEMATIC)
    assert {s: p["r_w_ohm"] for s, p in raw.items()} == pytest.approx({s: p["r_w_ohm"] for s, p in paths.items()})


def _extracted_forms() -> list:
    return [f for f in cnb.FORMS if benches.step_corners("current_noise_extracted", f)]


@pytest.mark.parametrize("form", _extracted_forms())
def test_the_played_copy_of_the_real_view_is_within_the_allowance(measured, played_copy, tmp_path, form):
    """The bench plays the wires of every input path: no quiet wire carries a part of any
    path, nothing is left out."""
    corners = benches.step_corners("current_noise_extracted", form)
    quiet, quieted = played_copy
    data, problems = iw.bound(quiet, SCHEMATIC, corners, form, interval(form), tmp_path,
                              switch_ohm={c: measured[c] for c in corners}, quiet_count=quieted)
    assert not problems, problems
    assert data["wires"]["quiet"] == quieted > 1000 and data["wires"]["played"] > 0
    for s, p in data["switches"].items():
        assert p["r_w_quiet_ohm"] == 0.0 and p["quiet_wires"] == [], (s, p["quiet_wires"][:3])
        assert p["r_w_played_ohm"] == pytest.approx(p["r_w_ohm"], rel=1e-9)
    assert data["bound_db"] == 0.0 < data["allowance_db"]
    assert any("left out" in line for line in iw.summary(data))


def test_every_wire_quiet_would_leave_out_what_was_measured(measured, played_copy, tmp_path):
    """The reason the bench plays the paths' wires: with every wire of the view quiet (its copy
    before), 216 ohm a path leave out 0.53 (ss) to 0.73 dB (ff) of the switches' term, past
    the long form's allowance (a tenth of its records' 95 % width: 0.185 dB on the 160-period
    records since 85c4689, 0.137 on the 400 before); the played copy reports the same figure
    beside its bound."""
    data, problems = iw.bound(played_copy[0], SCHEMATIC, CORNERS, "long", interval("long"), tmp_path,
                              switch_ohm=measured)
    assert not problems, problems
    every = [v for p in data["switches"].values() for v in p["left_out_all_quiet_db"].values()]
    assert min(every) == pytest.approx(ALL_QUIET_DB[0], abs=0.01)
    assert max(every) == pytest.approx(ALL_QUIET_DB[1], abs=0.01)
    assert data["worst_all_quiet"]["corner"] == "ff"
    for p in data["switches"].values():
        assert 214 < p["r_w_ohm"] < 219, p["r_w_ohm"]
    all_quiet, quieted = bench_copy(_rc_view(), tmp_path / "all_quiet", ())
    old, problems = iw.bound(all_quiet, SCHEMATIC, CORNERS, "long", interval("long"), tmp_path,
                             switch_ohm=measured, quiet_count=quieted)
    assert old["bound_db"] == pytest.approx(data["bound_all_quiet_db"], rel=1e-9)
    assert old["bound_db"] > old["allowance_db"]
    assert len(problems) == 1 and "past 0.1 of the estimator's 95 % interval" in problems[0], problems


# what stands here fails since the long form's RC records were cut to 160 periods (a listed
# miss, kept as it was asked)
WIRE_MISSES = {
    "five_times": "the all-quiet copy's 0.73 dB was more than five times the long form's allowance on its "
                  "400-period records (0.137 dB); on the 160-period records since 85c4689 the allowance is "
                  "0.185 dB and the bound four times it. The copy still fails its bound "
                  "(test_every_wire_quiet_would_leave_out_what_was_measured)",
}


@pytest.mark.xfail(strict=True, reason=WIRE_MISSES["five_times"])
def test_every_wire_quiet_leaves_out_more_than_five_times_the_allowance(measured, tmp_path):
    all_quiet, quieted = bench_copy(_rc_view(), tmp_path / "all_quiet", ())
    old, _ = iw.bound(all_quiet, SCHEMATIC, CORNERS, "long", interval("long"), tmp_path,
                      switch_ohm=measured, quiet_count=quieted)
    assert old["bound_db"] > 5 * old["allowance_db"]


@pytest.mark.parametrize("net", cnb.INPUT_PATH_NETS)
def test_a_real_view_played_without_one_net_fails(measured, tmp_path, net):
    """The bench's keep_nets less one net: the two switches on it leave that side out."""
    keep = tuple(n for n in cnb.INPUT_PATH_NETS if n != net)
    quiet, quieted = bench_copy(_rc_view(), tmp_path / "copy", keep)
    data, problems = iw.bound(quiet, SCHEMATIC, CORNERS, "long", interval("long"), tmp_path,
                              switch_ohm=measured, quiet_count=quieted)
    on_net = {s for s, p in data["switches"].items() if net in (p["pin"], p["gate_net"])}
    assert len(on_net) == 2
    for s, p in data["switches"].items():
        side = (p["r_w_pin_ohm"] if p["pin"] == net else p["r_w_gate_ohm"]) if s in on_net else 0.0
        assert p["r_w_quiet_ohm"] == pytest.approx(side, rel=1e-9, abs=1e-12), (net, s)
    assert data["worst"]["switch"] in on_net and data["bound_db"] > data["allowance_db"]
    assert len(problems) == 1 and data["worst"]["switch"] in problems[0], problems


def _wire_to_in3(rc: Path, measured_paths: dict):
    term = measured_paths["xmchop_in3"]["pin_terminals"][0]
    pattern = re.compile(rf"^(R\S+ (?:inp {re.escape(term)}|{re.escape(term)} inp) )(\S+)$", re.M)
    assert len(pattern.findall(rc.read_text())) == 1, f"no single wire from inp to {term}"
    return term, pattern


@pytest.mark.parametrize("quiet, fails", [(True, True), (False, False)])
def test_a_real_views_input_wire_100_times_more_resistive(measured, played_copy, tmp_path, quiet, fails):
    """The wire from inp to xmchop_in3's pin-side terminal made 100 times more resistive in a
    copy of the view. Quiet (noisy=0 on its card: a wire the bench would not play), its part
    of the path is left out and the check fails; played (the bench's rule), its noise is in
    the figure and the check passes, the every-wire-quiet figure alone rising."""
    rc = _rc_view()
    healthy, _ = iw.bound(played_copy[0], SCHEMATIC, CORNERS, "long", interval("long"), tmp_path,
                          switch_ohm=measured)
    term, pattern = _wire_to_in3(rc, healthy["switches"])
    flag = " noisy=0" if quiet else ""
    bad = planted(rc, tmp_path / "rc_wire_x100.spice",
                  f"the wire from inp to {term} (xmchop_in3) 100 times more resistive" + (", quiet" if quiet else ""),
                  lambda t: pattern.sub(lambda m: f"{m.group(1)}{100 * float(m.group(2)):.9g}{flag}", t))
    copy, quieted = bench_copy(bad, tmp_path / "copy", cnb.INPUT_PATH_NETS)
    # the bench counts the wires it quiets, not one the view holds quiet already
    assert quieted == played_copy[1] and iw.wire_counts(copy)["quiet"] == quieted + quiet
    data, problems = iw.bound(copy, SCHEMATIC, CORNERS, "long", interval("long"), tmp_path, switch_ohm=measured,
                              quiet_count=quieted)
    in3 = data["switches"]["xmchop_in3"]
    assert in3["r_w_ohm"] > healthy["switches"]["xmchop_in3"]["r_w_ohm"] + 500
    assert data["worst_all_quiet"]["switch"] == "xmchop_in3"
    assert data["bound_all_quiet_db"] > healthy["bound_all_quiet_db"] + 1.0
    if fails:
        assert data["worst"]["switch"] == "xmchop_in3" and data["bound_db"] > data["allowance_db"]
        assert [n for n, _ in in3["quiet_wires"]] == [pattern.search(rc.read_text()).group(1).split()[0].lower()]
        assert len(problems) == 1 and "xmchop_in3" in problems[0], problems
    else:
        assert in3["r_w_quiet_ohm"] == 0.0 and data["bound_db"] == 0.0
        assert not problems, problems


def test_a_real_views_switch_missing_or_pin_disconnected_fails(measured, tmp_path):
    rc = _rc_view()
    paths = iw.wire_paths(rc, SCHEMATIC)
    t1 = paths["xmchop_in1"]["pin_terminals"][0]
    card = re.compile(rf"^X\S+ .*(?<= ){re.escape(t1)} .*nfet.*\n", re.M)
    assert len(card.findall(rc.read_text())) == 1
    gone = planted(rc, tmp_path / "rc_no_in1.spice", "xmchop_in1's card removed", lambda t: card.sub("", t))
    copy, _ = bench_copy(gone, tmp_path / "gone", cnb.INPUT_PATH_NETS)
    _fails(*iw.bound(copy, SCHEMATIC, CORNERS, "long", interval("long"), tmp_path, switch_ohm=measured),
           "xmchop_in1 .* not found")
    wires = re.compile(rf"^R\S+ (?:\S+ {re.escape(t1)}|{re.escape(t1)} \S+) \S+.*\n", re.M)
    assert wires.findall(rc.read_text())
    open_pin = planted(rc, tmp_path / "rc_open.spice", f"every wire to {t1} (xmchop_in1's pin side) removed",
                       lambda t: wires.sub("", t))
    copy, _ = bench_copy(open_pin, tmp_path / "open", cnb.INPUT_PATH_NETS)
    _fails(*iw.bound(copy, SCHEMATIC, CORNERS, "long", interval("long"), tmp_path, switch_ohm=measured),
           "xmchop_in1: no resistor path")
